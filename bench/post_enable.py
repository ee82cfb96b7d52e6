#!/usr/bin/env python3
"""Figures of the enable bench, from the three tables that bench/enable.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.enable import settling_time  # noqa: E402
from measure.power import checked_drive_dbm, fundamental_power_dbm  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

F0_DEFAULT = 2.4e9      # f0 of bench/enable.sp, unless a row sets it
PAV_DBM = 5.0
PERIODS = 12
R_LOAD = 50.0
R_SOURCE = 100.0
TOLERANCE_DB = 0.2
# The output must stay within the tolerance over the last 100 ns, a quarter of the record after the edge.
HOLD = 100e-9
# VB sits near 0.5 V once the bias runs.
RUNNING_FLOOR = 0.25

MIDDLES = ["v(xdut.xcella.sp)", "v(xdut.xcella.sn)", "v(xdut.xcellb.sp)", "v(xdut.xcellb.sn)"]


def highest_middle(table):
    """Largest drain-source voltage of the four lv devices over the whole record."""
    return max(float(np.max(table[name])) for name in MIDDLES)


def rising_edge(t, en):
    """Time at which EN first crosses half of its final value."""
    final = float(en[-1])
    if not final > RUNNING_FLOOR:
        raise ValueError(f"EN ends at {final:.3f} V, it never rose")
    above = np.flatnonzero(en >= final / 2)
    index = int(above[0])
    if index == 0:
        raise ValueError("EN is high from the start of the turn-on record")
    return float(np.interp(final / 2, en[index - 1:index + 1], t[index - 1:index + 1]))


def main(folder, f0):
    low = read_wrdata(os.path.join(folder, "enable_low.txt"), ["time", "v(sp)", "v(sn)", "v(rfout)"] + MIDDLES)
    on = read_wrdata(os.path.join(folder, "enable_on.txt"),
                     ["time", "v(sp)", "v(sn)", "v(rfout)", "v(en)", "v(xdut.vb)"] + MIDDLES)
    order = read_wrdata(os.path.join(folder, "enable_order.txt"), ["time", "v(vdd)", "v(xdut.vb)"] + MIDDLES)

    # EN low under drive
    pin_dbm = checked_drive_dbm(low["time"], low["v(sp)"] - low["v(sn)"], f0, PERIODS, R_SOURCE, PAV_DBM)
    off_pout = fundamental_power_dbm(low["time"], low["v(rfout)"], f0, PERIODS, R_LOAD)

    # EN edge under drive
    checked_drive_dbm(on["time"], on["v(sp)"] - on["v(sn)"], f0, PERIODS, R_SOURCE, PAV_DBM)
    edge = rising_edge(on["time"], on["v(en)"])
    ton, on_pout = settling_time(on["time"], on["v(rfout)"], f0, edge, R_LOAD, TOLERANCE_DB, PERIODS, HOLD)

    # VDD_PA before VDD
    if not order["v(vdd)"][0] < 0.01 * order["v(vdd)"][-1]:
        raise ValueError(f"VDD starts at {order['v(vdd)'][0]:.3f} V in the supply-order record")
    vb_end = float(order["v(xdut.vb)"][-1])
    if not vb_end > RUNNING_FLOOR:
        raise ValueError(f"VB ends at {vb_end:.3f} V in the supply-order record, the bias never ran")

    stress = {"low": highest_middle(low), "on": highest_middle(on), "order": highest_middle(order)}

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
