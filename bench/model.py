#!/usr/bin/env python3
"""Behavioural model of Jabex at one corner, from block runs at that corner.

With --control it sweeps the drain supply over its control range instead, at the corner's own
temperature, and checks the model against the psat deck at the two lowest supplies.
"""

import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.network import efficiency_limit_pct, point_at  # noqa: E402
from measure.ngspice import run_deck  # noqa: E402
from measure.power import (available_power_w, dc_power_w, density_at,  # noqa: E402
                           fundamental_amplitude, noise_dbm_per_hz)
from measure.spicedata import read_wrdata  # noqa: E402
from measure.supply import deck_param  # noqa: E402
from model.amplifier import Sweep, spread_db  # noqa: E402
from model.network import Network  # noqa: E402

F0 = 2.4e9
R_LOAD = 50.0
R_SOURCE = 100.0
PSAT_DRIVE_DBM = 5.0
DRAINS = ("dpa", "dna", "dpb", "dnb")
# kw and qw of circuit/pa_xfmr.spice, which the specification fixes
K_WINDING = 0.6
Q_WINDING = 8.0

# Drive staircase, available dBm, 20 dB under to 3 dB over the Psat drive
LEVELS_DBM = (-15.0, -10.0, -6.0, -3.0, -1.0, 1.0, 3.0, 5.0, 6.5, 8.0)
QUIET = 2e-9
FIRST_STEP = 4e-9       # the tanks and the network start from rest
STEP = 3e-9             # 7 periods, of which the last 2 are measured
EDGE = 0.1e-9
MEASURED_PERIODS = 2

# Extra runs at the typical corner for the spread row
SPREAD_TEMPS = (-40.0, 27.0, 125.0)
SPREAD_VDD_PA = 1.5

# Power control: the drain supply from the bottom of its control range to the top of its
# specified range, and the psat deck at the two lowest points
CONTROL_FLOOR = deck_param(ROOT / "bench" / "bias.sp", "vdd_pa_low")
CONTROL_SUPPLIES = (CONTROL_FLOOR, 1.2, 1.35, 1.5, 1.65)
CONTROL_CHECKS = (CONTROL_FLOOR, 1.2)

WORKERS = 3
TIMEOUT = 1800


class Condition:
    """One temperature and drain supply, with its own copy of the corner's header."""

    def __init__(self, temp, vdd_pa):
        self.temp = float(temp)
        self.vdd_pa = float(vdd_pa)
        self.name = f"t{self.temp:g}_vpa{self.vdd_pa:g}".replace("-", "m").replace(".", "p")

    def header(self, text):
        text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {self.temp:g}", text)
        text, supplies = re.subn(r"(?m)^\.param\s+vdd_pa\s*=\s*\S+\s*$", f".param vdd_pa={self.vdd_pa:g}", text)
        if temps != 1 or supplies != 1:
            raise ValueError(f"the corner header has {temps} .temp and {supplies} vdd_pa lines, expected one of each")
        return text


def inline(path):
    """Text of a SPICE file with the relative .include lines that it holds made absolute."""
    def absolute(match):
        target = Path(match.group(2))
        if not target.is_absolute():
            target = path.parent / target
        if not target.is_file():
            raise ValueError(f"{path}: include {match.group(2)} not found")
        return f"{match.group(1)}{target}"
    return re.sub(r"(?im)^(\.include\s+)(\S+)", absolute, path.read_text())


def circuit_includes(header, netlist):
    return f".include {header}\n.include {netlist}\n" + inline(ROOT / "circuit" / "jabex_pa.spice")


def bench_deck(name, includes):
    """A product bench with its include of the top level replaced by the corner's circuit."""
    text = (ROOT / "bench" / name).read_text()
    text, count = re.subn(r"(?m)^\.include\s+circuit/jabex_pa\.spice\s*$", lambda _: includes, text)
    if count != 1:
        raise ValueError(f"bench/{name} does not include circuit/jabex_pa.spice once")
    return text


def staircase():
    """PWL points of the source EMF amplitude per side, and the end time of each level."""
    points, ends = [(0.0, 0.0), (QUIET, 0.0)], []
    start = QUIET
    for index, level in enumerate(LEVELS_DBM):
        amplitude = math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (level / 10)) / 2
        end = start + (FIRST_STEP if index == 0 else STEP)
        points += [(start + EDGE, amplitude), (end, amplitude)]
        ends.append(end)
        start = end
    return points, ends


def block_deck(includes, table):
    points, ends = staircase()
    envelope = ", ".join(f"{t:.6g}, {a:.6g}" for t, a in points)
    probes = "v(sp) v(sn) i(Vvdd) i(Vvdd_pa) " + " ".join(f"v(xdut.{drain})" for drain in DRAINS)
    return f"""* Jabex driver and cells into the network: drive staircase at the primaries
{includes}
* 100 ohm differential source, sine under a stepped envelope
Bsp sp 0 V = pwl(time, {envelope}) * sin({2 * math.pi * F0:.10g} * time)
Bsn sn 0 V = -pwl(time, {envelope}) * sin({2 * math.pi * F0:.10g} * time)
Rsp sp RFIN_P 50
Rsn sn RFIN_N 50

Vvdd VDD 0 {{vdd}}
Vvdd_pa VDD_PA 0 {{vdd_pa}}
Ven en_drv 0 {{vdd}}
Ren en_drv EN 1k

XDUT RFIN_P RFIN_N RFOUT EN VDD VDD_PA 0 jabex_pa
Rload RFOUT 0 50

.options klu method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save {probes}
tran 2p {ends[-1]:.6g} 0 2p
wrdata {table} {probes}
.endc
.end
""", ends


def network_deck(includes_cells, vdd_pa):
    """pa_xfmr alone: one ac run at the fundamental and two harmonics per driven drain."""
    ports = ["p1p", "p1n", "p2p", "p2n"]
    sources = "\n".join(f"Vd{index} {port} 0 dc {vdd_pa:g} ac 0" for index, port in enumerate(ports))
    currents = " ".join(f"i(vd{index})" for index in range(len(ports)))
    runs = []
    for driven in range(len(ports)):
        runs += [f"alter @vd{index}[acmag] = {1 if index == driven else 0}" for index in range(len(ports))]
        runs += [f"ac lin 3 {F0:g} {3 * F0:g}", f"wrdata network_{driven}.txt {currents} v(out)", "destroy all"]
    control = "\n".join(runs)
    return f"""* Jabex combiner network alone, one drain driven at a time
{includes_cells}
{sources}
Vvdd VDD 0 {{vdd}}
Vvdd_pa VDD_PA 0 {{vdd_pa}}
Rload OUT 0 50
XDUT p1p p1n p2p p2n VDD_PA OUT 0 pa_xfmr

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{control}
.endc
.end
"""


def read_network(folder):
    """The network at the fundamental from the four driven runs."""
    columns = []
    for driven in range(len(DRAINS)):
        names = ["frequency"] + [f"i(vd{index})" for index in range(len(DRAINS))] + ["v(out)"]
        table = read_wrdata(folder / f"network_{driven}.txt", names)
        index = point_at(table, F0)
        # ngspice's source current flows into the network as its negative
        currents = [-complex(table[f"i(vd{port})"][index]) for port in range(len(DRAINS))]
        columns.append((currents, complex(table["v(out)"][index])))
    return Network.from_columns(F0, columns, R_LOAD)


def read_block(path, ends, vdd, vdd_pa):
    """Available drive, source EMF, drain phasors and DC power at the end of each level."""
    drains = [f"v(xdut.{drain})" for drain in DRAINS]
    table = read_wrdata(path, ["time", "v(sp)", "v(sn)", "i(vvdd)", "i(vvdd_pa)"] + drains)
    time = table["time"]
    if time[-1] < ends[-1] * (1 - 1e-6):
        raise ValueError(f"{path} ends at {time[-1]:.4g} s, before the last level")
    pin, v_in, v_drain, p_dc = [], [], [], []
    for end in ends:
        keep = time <= end * (1 + 1e-9)
        t = time[keep]
        emf = fundamental_amplitude(t, table["v(sp)"][keep] - table["v(sn)"][keep], F0, MEASURED_PERIODS)
        pin.append(10 * math.log10(available_power_w(abs(emf), R_SOURCE) / 1e-3))
        v_in.append(emf)
        v_drain.append([fundamental_amplitude(t, table[name][keep], F0, MEASURED_PERIODS) for name in drains])
        supplies = {"vdd": (vdd, table["i(vvdd)"][keep]), "vdd_pa": (vdd_pa, table["i(vvdd_pa)"][keep])}
        p_dc.append(dc_power_w(t, supplies, F0, MEASURED_PERIODS))
    return np.array(pin), np.array(v_in), np.array(v_drain), np.array(p_dc)


def read_noise(path):
    table = read_wrdata(path, ["frequency", "onoise_spectrum"])
    return noise_dbm_per_hz(density_at(table["frequency"], table["onoise_spectrum"], F0), R_LOAD)


def read_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"{source}: unexpected line {line!r}")
        figures[match.group(1)] = float(match.group(2))
    return figures


def psat_circuit(folder):
    """Psat of the whole-circuit psat deck, through its own post-processing."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "post_psat.py")], env=env,
                            capture_output=True, text=True, timeout=TIMEOUT)
    (Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"post_psat failed: {result.stderr.strip()}")
    figures = read_figures(result.stdout, "post_psat")
    for name in ("pout_dbm", "pin_avail_dbm", "pae_pct"):
        if name not in figures:
            raise ValueError(f"post_psat printed no {name}")
    return figures


def circuit_or_none(folder):
    try:
        return psat_circuit(folder)
    except (RuntimeError, ValueError) as error:
        print(f"model: no Psat from the psat deck in {Path(folder).name}: {error}", file=sys.stderr)
        return None


def supply_label(vdd_pa):
    return f"{vdd_pa:g}".replace(".", "p")


def write_table(path, condition, corner, sweep, noise_dbm_hz):
    """Model curves over the drive sweep, for the datasheet."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# Jabex model, corner {corner}, {condition.temp:g} C, VDD_PA {condition.vdd_pa:g} V; "
                     f"written by bench/model.py\n")
        writer = csv.writer(handle)
        writer.writerow(["pin_dbm", "pout_dbm", "gain_db", "am_pm_deg", "pae_pct", "pdc_mw",
                         "network_eff_pct", "noise_dbm_hz"])
        # The amplifier's share of the output noise follows its large-signal gain; the
        # network's thermal share does not, so this is an upper estimate under compression.
        noise = noise_dbm_hz + (sweep.gain_db - sweep.gain_db[0])
        for row in zip(sweep.pin_dbm, sweep.pout_dbm, sweep.gain_db, sweep.am_pm_deg, sweep.pae_pct,
                       1e3 * sweep.p_dc_w, sweep.network_eff_pct, noise):
            writer.writerow([f"{value:.4f}" for value in row])


def main(control):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    own = Condition(float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD_PA"]))

    if control:
        conditions = {condition.name: condition for condition in
                      (Condition(own.temp, vdd_pa) for vdd_pa in CONTROL_SUPPLIES)}
        checks = [Condition(own.temp, vdd_pa) for vdd_pa in CONTROL_CHECKS]
    else:
        conditions = {own.name: own}
        if corner == "typ":
            for temp in SPREAD_TEMPS:
                condition = Condition(temp, SPREAD_VDD_PA)
                conditions.setdefault(condition.name, condition)
        checks = []

    # decks
    header_text = header.read_text()
    jobs, ends = [], None
    for condition in conditions.values():
        base = folder / condition.name
        base.mkdir(parents=True, exist_ok=True)
        condition_header = base / "header.spice"
        condition_header.write_text(condition.header(header_text))
        includes = circuit_includes(condition_header, netlist)
        block, ends = block_deck(includes, "block.txt")
        jobs.append((base / "block", "block", block))
        jobs.append((base / "network", "network",
                     network_deck(f".include {condition_header}\n.include {netlist}", condition.vdd_pa)))
        jobs.append((base / "noise", "noise", bench_deck("noise.sp", includes)))
    if not control:
        jobs.append((folder / "psat", "psat", bench_deck("psat.sp", circuit_includes(header, netlist))))
    for condition in checks:
        includes = circuit_includes(folder / condition.name / "header.spice", netlist)
        jobs.append((folder / f"psat_{condition.name}", "psat", bench_deck("psat.sp", includes)))

    # The long transients first, so that the pool ends together
    jobs.sort(key=lambda job: job[1] not in ("block", "psat"))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for future in [pool.submit(run_deck, *job, TIMEOUT) for job in jobs]:
            future.result()

    # model at each condition
    psat_model, pae_condition = {}, {}
    for name, condition in conditions.items():
        base = folder / name
        network = read_network(base / "network")
        sweep = Sweep(*read_block(base / "block" / "block.txt", ends, vdd, condition.vdd_pa), network)
        noise = read_noise(base / "noise" / "noise.txt")
        write_table(folder / f"model_{name}.csv", condition, corner, sweep, noise)
        psat_model[name], pae_condition[name] = sweep.at(PSAT_DRIVE_DBM)
        if name == own.name:
            own_sweep, own_noise = sweep, noise

    if control:
        report_control(folder, conditions, checks, psat_model, pae_condition)
        return

    pin_1db, gain_1db = own_sweep.compression()
    pout_model, pae_model = own_sweep.at(PSAT_DRIVE_DBM)
    at_psat = LEVELS_DBM.index(PSAT_DRIVE_DBM)
    print(f"gain_p1db_db = {gain_1db:.4f}")
    print(f"p1db_in_dbm = {pin_1db:.4f}")
    print(f"p1db_out_dbm = {pin_1db + gain_1db:.4f}")
    print(f"gain_low_drive_db = {own_sweep.gain_db[0]:.4f}")
    print(f"psat_model_dbm = {pout_model:.4f}")
    print(f"pae_model_pct = {pae_model:.4f}")
    print(f"network_eff_pct = {own_sweep.network_eff_pct[at_psat]:.4f}")
    print(f"network_eff_limit_pct = {efficiency_limit_pct(K_WINDING, Q_WINDING):.4f}")
    print(f"am_pm_psat_deg = {own_sweep.am_pm_deg[at_psat]:.4f}")
    print(f"noise_out_dbm_hz = {own_noise:.4f}")
    if corner == "typ":
        temps = [psat_model[Condition(temp, SPREAD_VDD_PA).name] for temp in SPREAD_TEMPS]
        for temp, value in zip(SPREAD_TEMPS, temps):
            print(f"psat_model_{'m' if temp < 0 else ''}{abs(temp):g}c_dbm = {value:.4f}")
        print(f"psat_spread_db = {spread_db(temps):.4f}")

    # Agreement with the psat deck. When its own checks refuse the record, no figure is
    # printed, so the agreement row has no value and fails, while the model's figures stand.
    circuit = circuit_or_none(folder / "psat")
    if circuit:
        offset = pout_model - circuit["pout_dbm"]
        print(f"psat_circuit_dbm = {circuit['pout_dbm']:.4f}")
        print(f"psat_offset_db = {offset:.4f}")
        print(f"psat_error_db = {abs(offset):.4f}")


def report_control(folder, conditions, checks, psat_model, pae_condition):
    """Psat and PAE over the control range, and the model against the psat deck at its checks.

    pc_error_db is printed only when every check ran, so that a refused record leaves the row
    without a value.
    """
    for name, condition in conditions.items():
        label = supply_label(condition.vdd_pa)
        print(f"psat_model_vdd_pa_{label}_dbm = {psat_model[name]:.4f}")
        print(f"pae_model_vdd_pa_{label}_pct = {pae_condition[name]:.4f}")
    offsets = []
    for condition in checks:
        circuit = circuit_or_none(folder / f"psat_{condition.name}")
        if not circuit:
            continue
        label = supply_label(condition.vdd_pa)
        offset = psat_model[condition.name] - circuit["pout_dbm"]
        offsets.append(offset)
        print(f"psat_circuit_vdd_pa_{label}_dbm = {circuit['pout_dbm']:.4f}")
        print(f"pae_circuit_vdd_pa_{label}_pct = {circuit['pae_pct']:.4f}")
        print(f"pc_offset_vdd_pa_{label}_db = {offset:.4f}")
    if len(offsets) == len(checks):
        print(f"pc_error_db = {max(abs(offset) for offset in offsets):.4f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["--control"]):
            raise ValueError(f"unknown arguments {' '.join(sys.argv[1:])}; the only option is --control")
        main(sys.argv[1:] == ["--control"])
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        sys.exit(f"model: {error}")
