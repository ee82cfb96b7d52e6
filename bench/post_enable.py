#!/usr/bin/env python3
"""Figures of the enable bench, from the three tables that bench/enable.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.enable import rising_edge, settling_time  # noqa: E402
from measure.power import checked_drive_dbm, fundamental_power_dbm  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

F0_DEFAULT = 2.4e9      # f0 of bench/enable.sp, unless a row sets it
PAV_DBM = 5.0
PERIODS = 12
R_LOAD = 50.0
R_SOURCE = 100.0
TOLERANCE_DB = 0.2
# The output must stay within the tolerance over the last 100 ns, 40 % of the record after the edge.
HOLD = 100e-9
# VB sits near 0.5 V once the bias runs.
RUNNING_FLOOR = 0.25

MIDDLES = ["v(xdut.xcella.sp)", "v(xdut.xcella.sn)", "v(xdut.xcellb.sp)", "v(xdut.xcellb.sn)"]
ORDER = ["time", "v(vdd)", "v(en)", "v(xdut.vb)"] + MIDDLES


def highest_middle(table, keep=None):
    """Largest drain-source voltage of the four lv devices, over the whole record or where keep is set."""
    if keep is None:
        keep = np.ones(table["time"].shape, dtype=bool)
    if not np.any(keep):
        raise ValueError("no samples in the part of the record asked for")
    return max(float(np.max(table[name][keep])) for name in MIDDLES)


def supply_order(table, name):
    """Highest middle node of a record in which VDD and EN rise together after VDD_PA, and VB at its end."""
    vdd, en = table["v(vdd)"], table["v(en)"]
    if not vdd[0] < 0.01 * vdd[-1]:
        raise ValueError(f"VDD starts at {vdd[0]:.3f} V in {name}")
    if not np.max(np.abs(en - vdd)) < 0.05 * vdd[-1]:
        raise ValueError(f"EN parts from VDD by {np.max(np.abs(en - vdd)):.3f} V in {name}")
    vb_end = float(table["v(xdut.vb)"][-1])
    if not vb_end > RUNNING_FLOOR:
        raise ValueError(f"VB ends at {vb_end:.3f} V in {name}, the bias never ran")
    return highest_middle(table), vb_end


def main(folder, f0):
    on = read_wrdata(os.path.join(folder, "enable_on.txt"),
                     ["time", "v(sp)", "v(sn)", "v(rfout)", "v(en)", "v(xdut.vb)"] + MIDDLES)
    order = read_wrdata(os.path.join(folder, "enable_order.txt"), ORDER)
    order_fast = read_wrdata(os.path.join(folder, "enable_order_fast.txt"), ORDER)

    t = on["time"]
    emf = on["v(sp)"] - on["v(sn)"]
    start, edge = rising_edge(t, on["v(en)"])
    low = t <= start

    # EN low under drive: the last periods before EN starts to rise
    pin_dbm = checked_drive_dbm(t[low], emf[low], f0, PERIODS, R_SOURCE, PAV_DBM)
    off_pout = fundamental_power_dbm(t[low], on["v(rfout)"][low], f0, PERIODS, R_LOAD)

    # EN edge under drive
    checked_drive_dbm(t, emf, f0, PERIODS, R_SOURCE, PAV_DBM)
    ton, on_pout = settling_time(t, on["v(rfout)"], f0, edge, R_LOAD, TOLERANCE_DB, PERIODS, HOLD)

    # VDD_PA before VDD, EN with VDD
    order_peak, vb_end = supply_order(order, "enable_order.txt")
    order_fast_peak, _ = supply_order(order_fast, "enable_order_fast.txt")

    stress = {"low": highest_middle(on, low), "on": highest_middle(on, ~low),
              "order": max(order_peak, order_fast_peak)}

    for name, value in stress.items():
        print(f"vds_lv_{name}_v = {value:.4f}")
    print(f"vds_lv_max_v = {max(stress.values()):.4f}")
    print(f"ton_ns = {1e9 * ton:.2f}")
    print(f"on_pout_dbm = {on_pout:.4f}")
    print(f"off_pout_dbm = {off_pout:.3f}")
    print(f"off_gain_db = {off_pout - pin_dbm:.3f}")
    print(f"order_vb_v = {vb_end:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_F0", F0_DEFAULT)))
    except ValueError as error:
        sys.exit(f"post_enable: {error}")
