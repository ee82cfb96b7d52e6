#!/usr/bin/env python3
"""Symmetry of the drawn cells: each half of pa_cell and pa_driver against the other."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.ngspice import run_deck  # noqa: E402
from measure.power import fundamental_amplitude  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from measure.symmetry import worst_half_difference  # noqa: E402

F0 = 2.4e9
PERIODS = 4
TIMEOUT = 600

# Quiescent points near those of the running amplifier
VB_CELL = 0.55
VBN_DRIVER = 0.54
VBIN_DRIVER = 0.60
GATE_SWING = 0.3
INPUT_SWING = 0.4
OUTPUT_HOLD = 0.45      # below VDD, the drop of the loads at the quiescent point

CELL_CIRCUIT = """Vpa VDD_PA 0 {vdd_pa}
Vdp DP 0 {vdd_pa}
Vdn DN 0 {vdd_pa}
Vinp INP 0 0
Vinn INN 0 0
Vgp GP 0 dc {vb} sin({vb} {swing} {f0})
Vgn GN 0 dc {vb} sin({vb} {minus_swing} {f0})
Xcell INP INN GP GN DP DN VDD_PA 0 pa_cell
"""

DRIVER_CIRCUIT = """Vdd VDD 0 {vdd}
Vbn VBN 0 {vbn}
Vbin VBIN 0 {vbin}
Vop OUTP 0 {vout}
Von OUTN 0 {vout}
Vinp INP 0 dc 0 sin(0 {swing} {f0})
Vinn INN 0 dc 0 sin(0 {minus_swing} {f0})
Xdriver INP INN OUTP OUTN VBN VBIN VDD 0 pa_driver
"""


def deck(title, header, netlist, circuit, name, outputs, sources, tstop):
    """A transient of the two outputs, then one 2.4 GHz ac run per source with only it driven."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             ".options method=gear reltol=1e-4", "", circuit, ".control", "set num_threads=1",
             "set wr_vecnames", "set wr_singlescale", f"tran 1p {tstop}",
             f"wrdata {name}_tran.txt {' '.join(f'i({output})' for output in outputs)}",
             "destroy all", "set appendwrite"]
    for driven in sources:
        lines += [f"alter @{source}[acmag] = {1 if source == driven else 0}" for source in sources]
        lines += [f"ac lin 1 {F0:g} {F0:g}", f"wrdata {name}_ac.txt i({driven})", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def fundamentals(path, names):
    table = read_wrdata(path, ["time"] + names)
    return [abs(fundamental_amplitude(table["time"], table[name], F0, PERIODS)) for name in names]


def capacitances(path, sources):
    """Capacitance at each driven net, Im(Y) / omega, from the appended ac tables."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    values = []
    for row in rows:
        try:
            numbers = [float(word) for word in row]
        except ValueError:
            continue
        if len(numbers) != 3:
            raise ValueError(f"{path}: expected frequency, real and imaginary, got {row}")
        values.append(numbers)
    if len(values) != len(sources):
        raise ValueError(f"{path}: {len(values)} ac points for {len(sources)} nets")
    # ngspice counts the current into the source's + terminal, so the net draws -i
    return [-imag / (2 * math.pi * freq) for freq, _, imag in values]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_pa = float(os.environ["SIGNOFF_VDD_PA"])
    tstop = f"{(PERIODS + 4) / F0:.4g}"

    cell_sources = ["vdp", "vdn", "vgp", "vgn"]
    cell = CELL_CIRCUIT.format(vdd_pa=vdd_pa, vb=VB_CELL, swing=GATE_SWING, minus_swing=-GATE_SWING, f0=F0)
    run_deck(folder, "cell", deck("pa_cell halves under a differential gate drive", header, netlist,
                                  cell, "cell", ["vdp", "vdn"], cell_sources, tstop), TIMEOUT)
    driver_sources = ["vop", "von", "vinp", "vinn"]
    driver = DRIVER_CIRCUIT.format(vdd=vdd, vbn=VBN_DRIVER, vbin=VBIN_DRIVER, vout=vdd - OUTPUT_HOLD,
                                   swing=INPUT_SWING, minus_swing=-INPUT_SWING, f0=F0)
    run_deck(folder, "driver", deck("pa_driver halves under a differential input drive", header,
                                    netlist, driver, "driver", ["vop", "von"], driver_sources, tstop), TIMEOUT)

    cell_current = fundamentals(folder / "cell_tran.txt", ["i(vdp)", "i(vdn)"])
    cell_cap = capacitances(folder / "cell_ac.txt", cell_sources)
    driver_current = fundamentals(folder / "driver_tran.txt", ["i(vop)", "i(von)"])
    driver_cap = capacitances(folder / "driver_ac.txt", driver_sources)
    pairs = {
        "cell_drain_current": cell_current,
        "cell_drain_cap": cell_cap[0:2],
        "cell_gate_cap": cell_cap[2:4],
        "driver_drain_current": driver_current,
        "driver_drain_cap": driver_cap[0:2],
        "driver_input_cap": driver_cap[2:4],
    }
    for name, (first, second) in pairs.items():
        scale, unit = (1e3, "ma") if "current" in name else (1e15, "ff")
        print(f"{name}_p_{unit} = {scale * first:.4f}")
        print(f"{name}_n_{unit} = {scale * second:.4f}")
    worst, _ = worst_half_difference(pairs)
    print(f"asymmetry_pct = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        sys.exit(f"symmetry: {error}")
