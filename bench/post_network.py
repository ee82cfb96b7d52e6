#!/usr/bin/env python3
"""Efficiency, primary impedances and common-mode impedances of pa_xfmr and pa_tank from the
tables that bench/network.sp writes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.network import (GATE_NAMES, NAMES, capacitor_admittance, common_mode_figures,  # noqa: E402
                             corner_table, drain_capacitance, drain_impedances,
                             efficiency_limit_pct, gate_capacitance_per_um, gate_impedances, impedance_peak,
                             in_parallel, network_figures, series_rc_admittance)
from measure.spicedata import read_wrdata  # noqa: E402

F0 = 2.4e9
R_LOAD = 50.0

# kw and qw of circuit/pa_xfmr.spice, which the specification fixes
K_WINDING = 0.6
Q_WINDING = 8.0

# common mode
F_CENTRE = 2.4417e9
GMID = "build/gmid"
DRAIN_VOLTAGES = {"1v5": 1.5, "3v0": 3.0}

# gate loads: the 600 um common-source device, and pa_cell's 0.44 pF series capacitor into the
# driver's 85 ohm load, whose far end is VDD
LV_WIDTH_UM = 600.0
C_SERIES = 0.44e-12
R_DRIVER = 85.0

# VB sits near a gate-source voltage when the bias core runs
RUNNING_FLOOR = 0.25


def print_common_mode(prefix, suffix, figures):
    for name in ("f0_re", "f0_im", "2f0_re", "2f0_im"):
        part, sign = name.split("_")
        print(f"{prefix}_{part}_{sign}_ohm{suffix} = {figures[name]:.3f}")


def main(folder, corner):
    table = read_wrdata(os.path.join(folder, "network.txt"), NAMES)
    figures = network_figures(table, F0, R_LOAD)

    print(f"eff_pct = {figures['eff_pct']:.3f}")
    print(f"eff_limit_pct = {efficiency_limit_pct(K_WINDING, Q_WINDING):.3f}")
    for name in ("z1_re_ohm", "z1_im_ohm", "z2_re_ohm", "z2_im_ohm", "rp1_ohm", "rp2_ohm"):
        print(f"{name} = {figures[name]:.3f}")
    for name in ("ctune1_pf", "ctune2_pf"):
        print(f"{name} = {figures[name]:.4f}")

    # drains, with the cascode's own capacitance at each end of the swing
    drain_table = corner_table(GMID, "cdrain", corner)
    table = read_wrdata(os.path.join(folder, "network_cm.txt"), NAMES)
    freq = table["frequency"].real
    drains = drain_impedances(table)
    for suffix, vdrain in DRAIN_VOLTAGES.items():
        c_drain = drain_capacitance(drain_table, vdrain)
        loaded = {drain: in_parallel(z, capacitor_admittance(freq, c_drain))
                  for drain, z in drains.items()}
        figures = common_mode_figures(freq, loaded, F_CENTRE)
        print(f"cdrain_pf_{suffix} = {c_drain * 1e12:.4f}")
        print_common_mode("zcm", f"_{suffix}", figures)
        print(f"fcm_ghz_{suffix} = {figures['resonance'] / 1e9:.4f}")

    # gates at the quiescent VB
    gate_table = corner_table(GMID, "sg13_lv_nmos", corner)
    operating_point = read_wrdata(os.path.join(folder, "network_op.txt"), ["v(vb)"])["v(vb)"]
    if operating_point.size != 1:
        raise ValueError(f"network_op.txt holds {operating_point.size} rows, one expected")
    vb = float(operating_point[0].real)
    if vb < RUNNING_FLOOR:
        raise ValueError(f"VB is {vb:.3f} V, the bias core is not running")
    c_gate = gate_capacitance_per_um(gate_table, vb) * LV_WIDTH_UM

    table = read_wrdata(os.path.join(folder, "network_gates.txt"), GATE_NAMES)
    freq = table["frequency"].real
    load = capacitor_admittance(freq, c_gate) + series_rc_admittance(freq, R_DRIVER, C_SERIES)
    loaded = {gate: in_parallel(z, load) for gate, z in gate_impedances(table).items()}
    figures = common_mode_figures(freq, loaded, F_CENTRE, resonance=False)

    # pa_tank's centre-tap resistor damps the gates so far that the phase need not cross zero,
    # so the gates' figure is the largest |Z| of any gate over the sweep
    peak_hz, peak_ohm = max((impedance_peak(freq, z) for z in loaded.values()), key=lambda peak: peak[1])
    print(f"vb_v = {vb:.4f}")
    print(f"cgate_pf = {c_gate * 1e12:.4f}")
    print_common_mode("zgcm", "", figures)
    print(f"zgcm_max_ohm = {peak_ohm:.3f}")
    print(f"zgcm_max_ghz = {peak_hz / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), os.environ.get("SIGNOFF_CORNER", ""))
    except ValueError as error:
        sys.exit(f"post_network: {error}")
