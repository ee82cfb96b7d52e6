#!/usr/bin/env python3
"""Figures of the psat bench, from the table that bench/psat.sp writes."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.power import (checked_drive_dbm, dc_power_w, fundamental_amplitude,  # noqa: E402
                           fundamental_power_dbm, mean_over_window, pae_pct, parting_pct,
                           resistor_power_w, stack_peaks, tone_power_dbm, value_at_peaks)
from measure.spicedata import read_wrdata  # noqa: E402

F0_DEFAULT = 2.4e9      # f0 of bench/psat.sp, unless a row sets it
PAV_DBM = 5.0
PERIODS = 12            # steady-state window at the end of the record
DRIFT_LIMIT_DB = 0.1    # the window before it must agree this well
QUIET_END = 1.9e-9      # drive starts at 2 ns
R_LOAD = 50.0
R_SOURCE = 100.0
R_ISOLATION = 50.0      # pa_xfmr's isolation resistors between the cells, nominal
R_CENTRE_TAP = 30.0     # pa_tank's centre-tap resistors to VB, nominal

CELLS = ("a", "b")
SIDES = (("p", "sp"), ("n", "sn"))


def last(table, end, names):
    """The named records cut at time end."""
    keep = table["time"] <= end
    return table["time"][keep], [table[name][keep] for name in names]


def main(folder, f0):
    names = ["time", "v(sp)", "v(sn)", "v(rfout)", "i(vvdd)", "i(vvdd_pa)", "v(vdd)", "v(vdd_pa)",
             "v(xdut.drv_p)", "v(xdut.drv_n)"]
    for cell in CELLS:
        for side, source in SIDES:
            names += [f"v(xdut.g{side}{cell})", f"v(xdut.d{side}{cell}_c)", f"v(xdut.xcell{cell}.{source})"]
    names += [f"v(xdut.xtank{cell}.ct)" for cell in CELLS] + ["v(xdut.vb)"]
    table = read_wrdata(os.path.join(folder, "psat_tran.txt"), names)
    t = table["time"]

    pout_dbm = fundamental_power_dbm(t, table["v(rfout)"], f0, PERIODS, R_LOAD)
    earlier_t, (earlier_v,) = last(table, t[-1] - PERIODS / f0, ["v(rfout)"])
    drift_db = pout_dbm - fundamental_power_dbm(earlier_t, earlier_v, f0, PERIODS, R_LOAD)
    if not abs(drift_db) <= DRIFT_LIMIT_DB:
        sys.exit(f"post_psat: output still moving by {drift_db:.3f} dB between the last two windows")

    pin_dbm = checked_drive_dbm(t, table["v(sp)"] - table["v(sn)"], f0, PERIODS, R_SOURCE, PAV_DBM)
    p_in = 1e-3 * 10 ** (pin_dbm / 10)
    supplies = {"vdd": (table["v(vdd)"], table["i(vvdd)"]),
                "vdd_pa": (table["v(vdd_pa)"], table["i(vvdd_pa)"])}
    p_dc = dc_power_w(t, supplies, f0, PERIODS)
    p_vdd = dc_power_w(t, {"vdd": supplies["vdd"]}, f0, PERIODS)
    p_out = 1e-3 * 10 ** (pout_dbm / 10)

    quiet_t, (i_vdd, i_vdd_pa) = last(table, QUIET_END, ["i(vvdd)", "i(vvdd_pa)"])
    iq_vdd = -mean_over_window(quiet_t, i_vdd, f0, 2)
    iq_vdd_pa = -mean_over_window(quiet_t, i_vdd_pa, f0, 2)

    drive_p, drive_n = table["v(xdut.drv_p)"], table["v(xdut.drv_n)"]
    drv_cm = mean_over_window(t, (drive_p + drive_n) / 2, f0, PERIODS)
    drv_swing = abs(fundamental_amplitude(t, drive_p - drive_n, f0, PERIODS))

    window = t >= t[-1] - PERIODS / f0
    drv_min = float(min(np.min(drive_p[window]), np.min(drive_n[window])))

    # The common-source device is in triode at the current peak, so its current peaks
    # with its gate, and the stack voltage there is the knee.
    knee = -math.inf
    gate_swing = drain_swing = math.inf
    stacks = []
    for cell in CELLS:
        for side, source in SIDES:
            gate = table[f"v(xdut.g{side}{cell})"]
            drain = table[f"v(xdut.d{side}{cell}_c)"]
            stacks.append((drain, table[f"v(xdut.xcell{cell}.{source})"]))
            knee = max(knee, value_at_peaks(t, gate, drain, f0, PERIODS))
            gate_swing = min(gate_swing, abs(fundamental_amplitude(t, gate, f0, PERIODS)))
            drain_swing = min(drain_swing, abs(fundamental_amplitude(t, drain, f0, PERIODS)))

    vds_lv, vds_hv = stack_peaks(t, stacks, f0, PERIODS)

    # The straps between these nodes and the resistors carry equal currents in balanced cells.
    isolation = sum(resistor_power_w(t, table[f"v(xdut.d{side}a_c)"], table[f"v(xdut.d{side}b_c)"],
                                     R_ISOLATION, f0, PERIODS) for side, _ in SIDES)

    damping = sum(resistor_power_w(t, table[f"v(xdut.xtank{cell}.ct)"], table["v(xdut.vb)"], R_CENTRE_TAP,
                                   f0, PERIODS) for cell in CELLS)

    parting = parting_pct(t, [(table[f"v(xdut.dp{cell}_c)"], table[f"v(xdut.dn{cell}_c)"]) for cell in CELLS],
                          f0, PERIODS)

    harmonics = {order: tone_power_dbm(t, table["v(rfout)"], f0, PERIODS, R_LOAD, order) for order in (2, 3)}

    print(f"f0_ghz = {f0 / 1e9:.4f}")
    print(f"pout_dbm = {pout_dbm:.4f}")
    print(f"pae_pct = {pae_pct(p_out, p_in, p_dc):.4f}")
    print(f"pdc_mw = {1e3 * p_dc:.4f}")
    print(f"pdc_vdd_mw = {1e3 * p_vdd:.4f}")
    print(f"pin_avail_dbm = {pin_dbm:.4f}")
    print(f"pout_drift_db = {drift_db:.4f}")
    print(f"iq_vdd_ma = {1e3 * iq_vdd:.4f}")
    print(f"iq_vdd_pa_ma = {1e3 * iq_vdd_pa:.4f}")
    print(f"drv_cm_v = {drv_cm:.4f}")
    print(f"drv_swing_v = {drv_swing:.4f}")
    print(f"drv_min_v = {drv_min:.4f}")
    print(f"gate_swing_v = {gate_swing:.4f}")
    print(f"drain_swing_v = {drain_swing:.4f}")
    print(f"knee_v = {knee:.4f}")
    print(f"vds_lv_max_v = {vds_lv:.4f}")
    print(f"vds_hv_max_v = {vds_hv:.4f}")
    print(f"isolation_mw = {1e3 * isolation:.5f}")
    print(f"centre_tap_mw = {1e3 * damping:.5f}")
    print(f"parting_pct = {parting:.4f}")
    for order, level in harmonics.items():
        print(f"h{order}_dbm = {level:.3f}")
        print(f"h{order}_dbc = {level - pout_dbm:.3f}")
    print(f"harmonics_dbm = {max(harmonics.values()):.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_F0", F0_DEFAULT)))
    except ValueError as error:
        sys.exit(f"post_psat: {error}")
