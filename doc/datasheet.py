#!/usr/bin/env python3
"""Curves and generated tables of doc/datasheet.rst, from a signoff run of signoff/jabex.toml."""

import argparse
import csv
import datetime
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.sparam import mu, mu_prime, read_two_port  # noqa: E402
from measure.supply import deck_param  # noqa: E402
from model.amplifier import Curve  # noqa: E402
from model.control import drive_for_power, supply_for_power  # noqa: E402

CORNERS = ("typ", "slow_hot", "fast_cold", "slow_cold")
COLORS = {"typ": "black", "slow_hot": "tab:red", "fast_cold": "tab:blue", "slow_cold": "tab:purple"}
PSAT_DRIVE_DBM = 5.0
GAIN_BAND = (1e9, 4e9)

# 2.4 GHz ISM band
BAND = (2.4e9, 2.4835e9)
BAND_POINTS = (2.4e9, 2.4417e9, 2.4835e9)
EDGES = (BAND_POINTS[0], BAND_POINTS[-1])
BAND_SWEEP = (2.3e9, 2.6e9)
PHASES = (0, 45, 90, 135, 180, 225, 270, 315)
RUGGED_CORNER = "fast_cold"

# Drain supply: the specified range, and power control below it
SUPPLY_RANGE = (1.35, 1.65)
CONTROL_CORNERS = ("typ", "slow_hot")
CONTROL_LEVELS_DBM = (0.0, 5.0, 10.0, 15.0)
CONTROL_CHECK_VDD_PA = 1.2

# Enable: the enable_stress row's supplies, and the runs of the two off-current rows
ENABLE_SUPPLIES = "vdd_1.32_vdd_pa_1.65"
OFF_CURRENT_RUNS = (("typ", f"typ_{ENABLE_SUPPLIES}"), ("fast_cold at 125 C", f"fast_cold_temp_125_{ENABLE_SUPPLIES}"))

# Rows in the order of the table, with their source and the symbol of the datasheet
ROWS = [
    ("psat", "Saturated output power, 5 dBm available drive", "Psat", "extraction"),
    ("psat_mismatch", "Psat over 10 mismatch samples, typ", "Psat", "extraction"),
    ("parting", "Parting of the halves and cells over 10 mismatch samples, typ", "", "extraction"),
    ("pae", "Power-added efficiency at Psat", "PAE", "extraction"),
    ("pae_supply_cross", "PAE at Psat, supplies at opposite ends, slow_hot", "PAE", "extraction"),
    ("gain", "Small-signal gain at 2.4 GHz", "S21", "extraction"),
    ("gain_p1db", "Gain at 1 dB compression", "G1dB", "model"),
    ("psat_spread", "Psat spread, -40 to 125 C, typ process, VDD_PA 1.5 V", "dPsat", "model"),
    ("model_agreement", "Model Psat against the transistors", "dPsat", "model"),
    ("pdc", "DC power at Psat, all supplies, typ, up to the top of both supplies", "Pdc", "extraction"),
    ("stability", "Least mu, 0.1 to 10 GHz", "mu", "extraction"),
    ("bias_settle", "Bias error 2 us after enable", "", "extraction"),
    ("bias_running", "VB in the running operating point", "VB", "extraction"),
    ("lv_stress", "Peak drain-source voltage, sg13_lv_nmos, at Psat", "", "extraction"),
    ("hv_stress", "Peak drain-source voltage, sg13_hv_nmos, at Psat", "", "extraction"),
    ("psat_band", "Psat at 2.400, 2.4417 and 2.4835 GHz, 5 dBm available drive", "Psat", "extraction"),
    ("pae_band", "PAE at Psat, 2.400, 2.4417 and 2.4835 GHz", "PAE", "extraction"),
    ("gain_band", "Least small-signal gain, 2.400 to 2.4835 GHz", "S21", "extraction"),
    ("h2_band", "Second harmonic at Psat, 2.400, 2.4417 and 2.4835 GHz", "H2", "extraction"),
    ("harmonics", "Larger of H2 and H3 at RFOUT at Psat, 2.400 and 2.4835 GHz", "H2, H3", "extraction"),
    ("even_mode", "Common-mode decay 10 ns after a kick, 2.400 and 2.4835 GHz", "", "extraction"),
    ("ruggedness_lv", "Peak drain-source voltage, sg13_lv_nmos, 3:1 load, fast_cold", "", "extraction"),
    ("ruggedness_hv", "Peak drain-source voltage, sg13_hv_nmos, 3:1 load, fast_cold", "", "extraction"),
    ("ruggedness_spur", "Largest line that is not a harmonic, 3:1 load, fast_cold", "", "extraction"),
    ("pc_bias", "Change of VB from VDD_PA 1.5 V to the lowest control supply", "dVB", "extraction"),
    ("pc_pae", "PAE at VDD_PA 1.2 V, 5 dBm available drive, typ", "PAE", "extraction"),
    ("pc_agreement", "Model Psat against the transistors, lowest control supply and 1.2 V, typ and slow_hot", "dPsat",
     "model"),
    ("enable_stress", "Peak lv drain-source voltage with EN low, through enable and in either supply order",
     "", "extraction"),
    ("off_current", "Supply current with EN low, typ, supplies at their maximum", "Ioff", "extraction"),
    ("off_current_hot", "Supply current with EN low, fast process at 125 C, supplies at their maximum", "Ioff",
     "extraction"),
]

# A row over the band gives as typical its value at the typical corner and the band centre.
# Rows with other points at typ (samples, supplies, the band edges alone) leave Typ empty.
TYPICAL = ("typ", f"typ f0={BAND_POINTS[1]}")

SOURCES = {
    "extraction": "extracted core",
    "model": "model",
}


class Run:
    """One signoff run of signoff/jabex.toml: its values, its label and its run folders."""

    def __init__(self, folder):
        self.folder = Path(folder)
        report = self.folder / "report.json"
        values = self.folder / "spec" / "values.csv"
        for path in (report, values):
            if not path.is_file():
                raise ValueError(f"{path} is missing; run signoff run signoff/jabex.toml first")
        data = json.loads(report.read_text())
        if "verdict" not in data:
            raise ValueError(f"{report} has no verdict")
        when = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
        kind = "release run" if data.get("release") else "run"
        self.label = f"signoff {kind} of signoff/jabex.toml, {data['verdict']}, {when:%Y-%m-%d}"
        self.values = self._values(values)

    @staticmethod
    def _values(path):
        rows = {}
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
            if missing:
                raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
            for line in reader:
                try:
                    value = float(line["value"])
                except ValueError:
                    raise ValueError(f"{path}: {line['row']} at {line['where']} is not a number") from None
                rows.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
        return rows

    def bench(self, name, corner):
        return self.folder / "spec" / name / corner


def model_table(path):
    """Columns of one table that bench/model.py writes, and its comment line."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise ValueError(f"{path}: not a model table")
    reader = csv.DictReader(lines[1:])
    columns = {name: [] for name in reader.fieldnames}
    for row in reader:
        for name in columns:
            columns[name].append(float(row[name]))
    return lines[0], {name: np.array(values) for name, values in columns.items()}


def own_table(run, corner):
    """The model table of a corner at its own temperature and drain supply."""
    folder = run.bench("model", corner)
    for path in sorted(folder.glob("model_*.csv")):
        comment, table = model_table(path)
        if f"corner {corner}," in comment and _condition(comment) == _corner_condition(folder):
            return table
    raise ValueError(f"{folder}: no model table at the corner's own condition")


def _condition(comment):
    match = re.search(r"(-?[\d.]+) C, VDD_PA ([\d.]+) V", comment)
    if not match:
        raise ValueError(f"model table comment {comment!r} has no condition")
    return float(match.group(1)), float(match.group(2))


def _corner_condition(folder):
    header = (folder / "header.spice").read_text()
    temp = re.search(r"(?m)^\.temp\s+(\S+)", header)
    vdd_pa = re.search(r"(?m)^\.param\s+vdd_pa\s*=\s*(\S+)", header)
    if not (temp and vdd_pa):
        raise ValueError(f"{folder}/header.spice has no .temp or vdd_pa")
    return float(temp.group(1)), float(vdd_pa.group(1))


def footer(figure, run):
    figure.text(0.99, 0.01, f"doc/datasheet.py, {run.label}", ha="right", va="bottom", fontsize=7, color="gray")


def plot_drive(run, out):
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    for corner in CORNERS:
        table = own_table(run, corner)
        power.plot(table["pin_dbm"], table["pout_dbm"], "o-", ms=3, color=COLORS[corner], label=corner)
        efficiency.plot(table["pin_dbm"], table["pae_pct"], "o-", ms=3, color=COLORS[corner], label=corner)
    power.set(xlabel="Available input power (dBm)", ylabel="Output power (dBm)", title="Pout")
    efficiency.set(xlabel="Available input power (dBm)", ylabel="PAE (%)", title="PAE")
    for axes in (power, efficiency):
        axes.axvline(PSAT_DRIVE_DBM, color="gray", lw=0.8, ls=":")
        axes.grid(alpha=0.3)
    efficiency.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run)
    figure.savefig(out, dpi=100)
    plt.close(figure)


def plot_gain(run, out):
    figure, (gain, stability) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    for corner in CORNERS:
        freqs, s2 = read_two_port(run.bench("sparam", corner) / "sparam.txt")
        band = (freqs >= GAIN_BAND[0] * 0.999) & (freqs <= GAIN_BAND[1] * 1.001)
        gain.plot(freqs[band] / 1e9, 20 * np.log10(np.abs(s2[band, 1, 0])), color=COLORS[corner], label=corner)
        least = np.minimum(mu(s2), mu_prime(s2))
        stability.semilogx(freqs / 1e9, least, color=COLORS[corner], label=corner)
    gain.set(xlabel="Frequency (GHz)", ylabel="Gain, |S21| (dB)", title="Gain, 1 to 4 GHz")
    stability.set(xlabel="Frequency (GHz)", ylabel="Least of mu and mu'", title="Stability, 0.1 to 10 GHz")
    stability.axhline(1.0, color="gray", lw=0.8, ls=":")
    for axes in (gain, stability):
        axes.grid(alpha=0.3, which="both")
    gain.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run)
    figure.savefig(out, dpi=100)
    plt.close(figure)


def post_figures(folder, names, f0):
    """Figures that a bench's post script printed in one run folder at the frequency f0."""
    figures = printed_figures(folder, ("f0_ghz",) + tuple(names))
    if abs(figures["f0_ghz"] * 1e9 - f0) > 1e5:
        raise ValueError(f"{folder / 'post.log'} is at {figures['f0_ghz']} GHz, not {ghz(f0)} GHz")
    return figures


def printed_figures(folder, names):
    """Figures that a bench's post script printed in one run folder."""
    if not folder.is_dir():
        raise ValueError(f"run folder {folder} is missing")
    log = folder / "post.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
    figures = {}
    for name in names:
        if name not in printed:
            raise ValueError(f"{log} has no {name}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise ValueError(f"{log}: {name} = {printed[name]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{log}: {name} = {printed[name]} is not finite")
    return figures


def ghz(f0):
    text = f"{f0 / 1e9:.4f}"
    return text[:-1] if text.endswith("0") else text


BAND_PSAT = ("pout_dbm", "pae_pct", "h2_dbc", "h2_dbm", "h3_dbc", "h3_dbm")
RUGGED = ("pout_dbm", "vds_lv_max_v", "vds_hv_max_v", "parting_pct", "spur_dbc", "spur_ghz")


def band_psat(run, corner, f0):
    return post_figures(run.bench("psat", f"{corner}_f0_{f0}"), BAND_PSAT, f0)


def band_gain(run, corner):
    """Frequencies and |S21| in dB of the sparam bench's sweep around the band."""
    path = run.bench("sparam", corner) / "sparam_band.txt"
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    freqs, s2 = read_two_port(path)
    if freqs[0] > BAND_SWEEP[0] * 1.001 or freqs[-1] < BAND_SWEEP[1] * 0.999:
        raise ValueError(f"{path} covers {freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz, "
                         f"not {BAND_SWEEP[0] / 1e9} to {BAND_SWEEP[1] / 1e9} GHz")
    magnitude = np.abs(s2[:, 1, 0])
    if np.any(magnitude == 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError(f"{path}: S21 is zero or not finite at some frequency")
    return freqs, 20 * np.log10(magnitude)


def plot_band(run, out):
    figure, (gain, harmonics) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    points = np.array(BAND_POINTS) / 1e9
    for corner in CORNERS:
        freqs, gain_db = band_gain(run, corner)
        gain.plot(freqs / 1e9, gain_db, color=COLORS[corner], label=corner)
        figures = [band_psat(run, corner, f0) for f0 in BAND_POINTS]
        harmonics.plot(points, [entry["h2_dbc"] for entry in figures], "o-", ms=3, color=COLORS[corner])
        harmonics.plot(points, [entry["h3_dbc"] for entry in figures], "s--", ms=3, color=COLORS[corner])
    gain.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="tab:green", alpha=0.12, lw=0)
    gain.set(xlabel="Frequency (GHz)", ylabel="Gain, |S21| (dB)", title="Gain, 2.400 to 2.4835 GHz shaded",
             xlim=(BAND_SWEEP[0] / 1e9, BAND_SWEEP[1] / 1e9))
    harmonics.set(xlabel="Frequency (GHz)", ylabel="Harmonic at RFOUT (dBc)", title="H2 and H3 at Psat")
    harmonics.set_xticks(points, [ghz(f0) for f0 in BAND_POINTS])
    harmonics.set_xlim(points[0] - 0.01, points[-1] + 0.01)
    for axes in (gain, harmonics):
        axes.grid(alpha=0.3)
    gain.legend(fontsize=8, loc="upper left")
    styles = [Line2D([], [], color="gray", marker="o", ms=3, label="H2"),
              Line2D([], [], color="gray", marker="s", ms=3, ls="--", label="H3")]
    harmonics.legend(handles=styles, fontsize=8, loc="center right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run)
    figure.savefig(out, dpi=100)
    plt.close(figure)


def list_table(title, header, rows):
    lines = ["", f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def band_rst(run, out):
    """Psat, PAE and harmonics at the band points, and the even mode at the band edges."""
    rows = []
    for corner in CORNERS:
        for f0 in BAND_POINTS:
            entry = band_psat(run, corner, f0)
            rows.append([corner if f0 == BAND_POINTS[0] else "", ghz(f0),
                         f"{entry['pout_dbm']:.2f}", f"{entry['pae_pct']:.1f}",
                         f"{entry['h2_dbc']:.1f}", f"{entry['h2_dbm']:.1f}",
                         f"{entry['h3_dbc']:.1f}", f"{entry['h3_dbm']:.1f}"])
    lines = [f".. Generated by doc/datasheet.py from the {run.label}; do not edit."]
    lines += list_table("Psat, PAE and harmonics at RFOUT, 5 dBm available drive",
                        ["Corner", "Frequency (GHz)", "Psat (dBm)", "PAE (%)", "H2 (dBc)", "H2 (dBm)",
                         "H3 (dBc)", "H3 (dBm)"], rows)

    rows = []
    for corner in CORNERS:
        decay = [post_figures(run.bench("even_mode", f"{corner}_f0_{f0}"), ("cm_decay",), f0)["cm_decay"]
                 for f0 in EDGES]
        rows.append([corner] + [f"{value:.2g}" for value in decay])
    lines += list_table("Common-mode decay at the drains, 10 ns after a kick, 5 dBm available drive",
                        ["Corner"] + [f"{ghz(f0)} GHz" for f0 in EDGES], rows)
    Path(out).write_text("\n".join(lines) + "\n")


def ruggedness_rst(run, out):
    """The 3:1 load at eight phases and three frequencies, and the worst of its figures."""
    lines = [f".. Generated by doc/datasheet.py from the {run.label}; do not edit."]
    cases = []
    for f0 in BAND_POINTS:
        rows = []
        for phase in PHASES:
            folder = run.bench("ruggedness", f"{RUGGED_CORNER}_f0_{f0}_phase_{phase}")
            entry = post_figures(folder, RUGGED, f0)
            cases.append((f0, phase, entry))
            rows.append([str(phase), f"{entry['pout_dbm']:.2f}", f"{entry['vds_lv_max_v']:.3f}",
                         f"{entry['vds_hv_max_v']:.3f}"])
        lines += list_table(f"3:1 load at {ghz(f0)} GHz, {RUGGED_CORNER}, supplies at their maximum",
                            ["Phase (deg)", "Pout (dBm)", "lv peak (V)", "hv peak (V)"], rows)

    def worst(name, pick=max):
        f0, phase, entry = pick(cases, key=lambda case: case[2][name])
        return entry, f"{ghz(f0)} GHz, {phase} deg"

    rows = []
    entry, where = worst("vds_lv_max_v")
    rows.append(["Peak drain-source voltage, sg13_lv_nmos", f"{entry['vds_lv_max_v']:.3f} V", where])
    entry, where = worst("vds_hv_max_v")
    rows.append(["Peak drain-source voltage, sg13_hv_nmos", f"{entry['vds_hv_max_v']:.3f} V", where])
    entry, where = worst("pout_dbm", min)
    rows.append(["Least power into the load", f"{entry['pout_dbm']:.2f} dBm", where])
    entry, where = worst("spur_dbc")
    rows.append(["Largest line that is not a harmonic",
                 f"{entry['spur_dbc']:.1f} dBc at {entry['spur_ghz']:.3f} GHz", where])
    entry, where = worst("parting_pct")
    rows.append(["Parting of the halves and cells", f"{entry['parting_pct']:.3f} %", where])
    lines += list_table(f"Worst of the {len(cases)} loads", ["Figure", "Worst", "Frequency, phase"], rows)
    Path(out).write_text("\n".join(lines) + "\n")


def plot_supply(run, out):
    folder = run.bench("control", "typ")
    points = []
    for path in sorted(folder.glob("model_*.csv")):
        comment, table = model_table(path)
        temp, vdd_pa = _condition(comment)
        if temp == 27.0 and SUPPLY_RANGE[0] <= vdd_pa <= SUPPLY_RANGE[1]:
            points.append((vdd_pa, Curve(table["pin_dbm"], table["pout_dbm"])(PSAT_DRIVE_DBM),
                           Curve(table["pin_dbm"], table["pae_pct"])(PSAT_DRIVE_DBM)))
    if len(points) < 3:
        raise ValueError(f"{folder}: model tables at {len(points)} drain supplies, expected 3")
    points.sort()
    supply, pout, pae = (np.array(column) for column in zip(*points))

    # transistor points of the same run: typ itself, and the pdc row's 1.65 V run
    transistors = []
    for name, vdd_pa in (("typ", 1.5), ("typ_vdd_1.2_vdd_pa_1.65", 1.65)):
        figures = post_figures(run.bench("psat", name), ("pout_dbm", "pae_pct"), 2.4e9)
        transistors.append((vdd_pa, figures["pout_dbm"], figures["pae_pct"]))

    figure, power = plt.subplots(figsize=(5.0, 3.4))
    efficiency = power.twinx()
    power.plot(supply, pout, "o-", color="black", label="Psat, model")
    efficiency.plot(supply, pae, "s--", color="tab:green", label="PAE, model")
    vdd_pa, pout_t, pae_t = zip(*transistors)
    power.plot(vdd_pa, pout_t, "x", ms=9, color="black", label="Psat, transistors")
    efficiency.plot(vdd_pa, pae_t, "x", ms=9, color="tab:green", label="PAE, transistors")
    power.set(xlabel="VDD_PA (V)", ylabel="Psat (dBm)", title="Typical process, 27 C, 5 dBm drive", ylim=(14, 22))
    efficiency.set(ylabel="PAE (%)", ylim=(20, 40))
    power.grid(alpha=0.3)
    handles = power.get_legend_handles_labels()
    more = efficiency.get_legend_handles_labels()
    power.legend(handles[0] + more[0], handles[1] + more[1], fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, run)
    figure.savefig(out, dpi=100)
    plt.close(figure)


def control_floor():
    return deck_param(ROOT / "bench" / "bias.sp", "vdd_pa_low")


def supply_sweep(run, corner):
    """Model tables of a corner at its own temperature, one for each drain supply, from the lowest."""
    folder = run.bench("control", corner)
    own_temp = _corner_condition(folder)[0]
    tables = {}
    for path in sorted(folder.glob("model_*.csv")):
        comment, table = model_table(path)
        temp, vdd_pa = _condition(comment)
        if temp == own_temp:
            tables[vdd_pa] = table
    floor = control_floor()
    if floor not in tables or max(tables) < SUPPLY_RANGE[1]:
        raise ValueError(f"{folder}: model tables at VDD_PA {sorted(tables)} V do not span "
                         f"{floor:g} to {SUPPLY_RANGE[1]:g} V")
    return own_temp, sorted(tables.items())


def at_psat_drive(table):
    return (Curve(table["pin_dbm"], table["pout_dbm"])(PSAT_DRIVE_DBM),
            Curve(table["pin_dbm"], table["pae_pct"])(PSAT_DRIVE_DBM))


def control_transistors(run, corner):
    """(VDD_PA, Psat, PAE) of the whole-circuit psat runs of the run at the corner."""
    points = []
    printed = command_figures(run, "control", corner)
    for vdd_pa in (control_floor(), CONTROL_CHECK_VDD_PA):
        label = f"{vdd_pa:g}".replace(".", "p")
        names = (f"psat_circuit_vdd_pa_{label}_dbm", f"pae_circuit_vdd_pa_{label}_pct")
        for name in names:
            if name not in printed:
                raise ValueError(f"the control sweep printed no {name} at {corner}")
        points.append((vdd_pa, printed[names[0]], printed[names[1]]))
    # the corner itself, and the pdc or pae_supply_cross run at the top of the supply range
    header = (run.bench("model", corner) / "header.spice").read_text()
    vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", header)
    if not vdd:
        raise ValueError(f"{run.bench('model', corner)}/header.spice has no vdd")
    top = f"{corner}_vdd_{float(vdd.group(1)):g}_vdd_pa_{SUPPLY_RANGE[1]:g}"
    own_vdd_pa = _corner_condition(run.bench("model", corner))[1]
    for name, vdd_pa in ((corner, own_vdd_pa), (top, SUPPLY_RANGE[1])):
        figures = post_figures(run.bench("psat", name), ("pout_dbm", "pae_pct"), 2.4e9)
        points.append((vdd_pa, figures["pout_dbm"], figures["pae_pct"]))
    return sorted(points)


def plot_power_control(run, out):
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    floor = control_floor()
    for corner in CONTROL_CORNERS:
        temp, sweep = supply_sweep(run, corner)
        supply = [vdd_pa for vdd_pa, _ in sweep]
        pout, pae = zip(*(at_psat_drive(table) for _, table in sweep))
        label = f"{corner}, {temp:g} C"
        power.plot(supply, pout, "o-", ms=3, color=COLORS[corner], label=f"{label}, model")
        efficiency.plot(supply, pae, "o-", ms=3, color=COLORS[corner])
        vdd_pa, pout_t, pae_t = zip(*control_transistors(run, corner))
        power.plot(vdd_pa, pout_t, "x", ms=8, color=COLORS[corner], label=f"{label}, transistors")
        efficiency.plot(vdd_pa, pae_t, "x", ms=8, color=COLORS[corner])
    power.set(xlabel="VDD_PA (V)", ylabel="Psat (dBm)", title="Psat, 5 dBm drive")
    efficiency.set(xlabel="VDD_PA (V)", ylabel="PAE (%)", title="PAE, 5 dBm drive")
    for axes in (power, efficiency):
        axes.axvspan(*SUPPLY_RANGE, color="tab:green", alpha=0.10, lw=0)
        axes.axvline(floor, color="gray", lw=0.8, ls=":")
        axes.grid(alpha=0.3)
    power.legend(fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run)
    figure.savefig(out, dpi=100)
    plt.close(figure)


def power_control_rst(run, out):
    """VDD_PA for each output level at typ, and the drive at the lowest supply for the levels under it."""
    floor = control_floor()
    temp, sweep = supply_sweep(run, "typ")
    supply = [vdd_pa for vdd_pa, _ in sweep]
    psat = [at_psat_drive(table)[0] for _, table in sweep]
    lowest = sweep[0][1]
    gain = lowest["gain_db"][0]
    rows = []
    for level in CONTROL_LEVELS_DBM:
        vdd_pa = supply_for_power(supply, psat, level)
        if vdd_pa is not None:
            rows.append([f"{level:g}", f"{vdd_pa:.3f}", f"{PSAT_DRIVE_DBM:g}", "VDD_PA"])
            continue
        drive, extrapolated = drive_for_power(lowest["pin_dbm"], lowest["pout_dbm"], level)
        how = (f"drive, extrapolated under {lowest['pin_dbm'][0]:.0f} dBm with the small-signal gain of {gain:.1f} dB"
               if extrapolated else "drive")
        rows.append([f"{level:g}", f"{floor:g}", f"{drive:.1f}", how])
    lines = [f".. Generated by doc/datasheet.py from the {run.label}; do not edit."]
    lines += list_table(f"Output power set by VDD_PA and by the drive, typ, {temp:g} C (model)",
                        ["Output power (dBm)", "VDD_PA (V)", "Available drive (dBm)", "Set by"], rows)
    Path(out).write_text("\n".join(lines) + "\n")


def enable_rst(run, out):
    """Turn-on time, isolation and the lv device's peak through enable at every corner, and the
    supply current with EN low where a row runs it."""
    rows = []
    for corner in CORNERS:
        entry = printed_figures(run.bench("enable", f"{corner}_{ENABLE_SUPPLIES}"),
                                ("ton_ns", "off_gain_db", "vds_lv_low_v", "vds_lv_on_v", "vds_lv_max_v"))
        rows.append([corner, f"{entry['ton_ns']:.0f}", f"{entry['off_gain_db']:.1f}",
                     f"{entry['vds_lv_low_v']:.3f}", f"{entry['vds_lv_max_v']:.3f}"])
    lines = [f".. Generated by doc/datasheet.py from the {run.label}; do not edit."]
    lines += list_table("Enable, supplies at their maximum (VDD 1.32 V, VDD_PA 1.65 V), 5 dBm available drive",
                        ["Corner", "Turn-on to 0.2 dB (ns)", "Gain with EN low (dB)",
                         "lv drain with EN low (V)", "lv drain, highest through enable (V)"], rows)

    rows = []
    for corner, folder in OFF_CURRENT_RUNS:
        entry = printed_figures(run.bench("off_current", folder), ("off_vdd_ua", "off_vdd_pa_ua", "off_current_ua"))
        rows.append([corner, f"{entry['off_vdd_ua']:.3f}", f"{entry['off_vdd_pa_ua']:.3f}",
                     f"{entry['off_current_ua']:.3f}"])
    lines += list_table("Supply current with EN low, supplies at their maximum",
                        ["Corner", "VDD (uA)", "VDD_PA (uA)", "Sum (uA)"], rows)
    Path(out).write_text("\n".join(lines) + "\n")


def table_rst(run, out):
    """Electrical characteristics: least, typical and greatest over every corner and point."""
    lines = [
        f".. Generated by doc/datasheet.py from the {run.label}; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 9 9 9 7 14",
        "",
        "   * - Characteristic",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Source",
    ]
    for row, text, _, source in ROWS:
        if row not in run.values:
            raise ValueError(f"the run has no values of row {row}")
        entries = run.values[row]
        numbers = [value for _, value, _ in entries]
        typical = [value for where, value, _ in entries if where in TYPICAL]
        unit = entries[0][2]
        lines += [
            f"   * - {text}",
            f"     - {min(numbers):.4g}",
            f"     - {typical[0]:.4g}" if typical else "     - ",
            f"     - {max(numbers):.4g}",
            f"     - {unit}",
            f"     - {SOURCES[source]}",
        ]
    Path(out).write_text("\n".join(lines) + "\n")


MODEL_FIGURES = [
    ("gain_low_drive_db", "Gain at -15 dBm drive", "dB"),
    ("p1db_in_dbm", "Input power at 1 dB compression", "dBm"),
    ("p1db_out_dbm", "Output power at 1 dB compression", "dBm"),
    ("gain_p1db_db", "Gain at 1 dB compression", "dB"),
    ("psat_model_dbm", "Output power at 5 dBm drive", "dBm"),
    ("pae_model_pct", "PAE at 5 dBm drive", "%"),
    ("am_pm_psat_deg", "AM-PM, 5 dBm against -15 dBm drive", "deg"),
    ("network_eff_pct", "Network efficiency, primaries to load, at 5 dBm drive", "%"),
    ("noise_out_dbm_hz", "Output noise density, small signal (.noise estimate)", "dBm/Hz"),
]


def model_figures(run, corner):
    """Figures that bench/model.py printed at one corner."""
    return command_figures(run, "model", corner)


def command_figures(run, bench, corner):
    """Figures that a command bench printed at one corner."""
    log = run.bench(bench, corner) / "command.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())}


def model_rst(run, out):
    """The model's figures at each corner."""
    figures = {corner: model_figures(run, corner) for corner in CORNERS}
    lines = [
        f".. Generated by doc/datasheet.py from the {run.label}; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure (model)",
    ] + [f"     - {corner}" for corner in CORNERS] + ["     - Unit"]
    for name, text, unit in MODEL_FIGURES:
        lines.append(f"   * - {text}")
        for corner in CORNERS:
            if name not in figures[corner]:
                raise ValueError(f"the model printed no {name} at {corner}")
            lines.append(f"     - {figures[corner][name]:.2f}")
        lines.append(f"     - {unit}")
    Path(out).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "jabex"),
                        help="folder of a signoff run of signoff/jabex.toml")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args()

    run = Run(options.run)
    out = Path(options.out)
    plot_drive(run, out / "datasheet_drive.png")
    plot_gain(run, out / "datasheet_gain.png")
    plot_supply(run, out / "datasheet_supply.png")
    plot_band(run, out / "datasheet_band.png")
    plot_power_control(run, out / "datasheet_power_control.png")
    table_rst(run, out / "datasheet_table.rst")
    model_rst(run, out / "datasheet_model.rst")
    band_rst(run, out / "datasheet_band.rst")
    ruggedness_rst(run, out / "datasheet_ruggedness.rst")
    power_control_rst(run, out / "datasheet_power_control.rst")
    enable_rst(run, out / "datasheet_enable.rst")
    print(f"datasheet: curves and tables from the {run.label}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"datasheet: {error}")
