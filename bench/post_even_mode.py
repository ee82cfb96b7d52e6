#!/usr/bin/env python3
"""Decay of the drains' common-mode kick, from the table that bench/even_mode.sp writes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.even_mode import common_mode_pct, disturbance_decay  # noqa: E402
from measure.power import checked_drive_dbm  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

# timing of bench/even_mode.sp: kick from 12 ns to 12.2 ns
F0_DEFAULT = 2.4417e9
KICK = 12e-9
SEED_START = 12.4e-9
DELAY = 10e-9
PERIODS = 2
PAV_DBM = 5.0
R_SOURCE = 100.0

CELLS = ("a", "b")


def main(folder, f0):
    names = ["time", "v(sp)", "v(sn)"]
    for cell in CELLS:
        names += [f"v(xdut.dp{cell}_c)", f"v(xdut.dn{cell}_c)", f"v(xdut.gp{cell})", f"v(xdut.gn{cell})"]
    table = read_wrdata(os.path.join(folder, "even_mode_tran.txt"), names)
    t = table["time"]

    checked_drive_dbm(t, table["v(sp)"] - table["v(sn)"], f0, PERIODS, R_SOURCE, PAV_DBM,
                      start=KICK - PERIODS / f0)

    decay = seed = gate_decay = steady = 0.0
    for cell in CELLS:
        drain_p, drain_n = table[f"v(xdut.dp{cell}_c)"], table[f"v(xdut.dn{cell}_c)"]
        gate_p, gate_n = table[f"v(xdut.gp{cell})"], table[f"v(xdut.gn{cell})"]
        ratio, amplitude = disturbance_decay(t, (drain_p + drain_n) / 2, f0, KICK, SEED_START,
                                             DELAY, PERIODS)
        decay, seed = max(decay, ratio), max(seed, amplitude)
        ratio, _ = disturbance_decay(t, (gate_p + gate_n) / 2, f0, KICK, SEED_START, DELAY, PERIODS)
        gate_decay = max(gate_decay, ratio)
        steady = max(steady, common_mode_pct(t, drain_p, drain_n, f0, PERIODS, KICK - PERIODS / f0))

    print(f"f0_ghz = {f0 / 1e9:.4f}")
    print(f"cm_decay = {decay:.5f}")
    print(f"cm_seed_mv = {1e3 * seed:.3f}")
    print(f"cm_gate_decay = {gate_decay:.5f}")
    print(f"cm_steady_pct = {steady:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_F0", F0_DEFAULT)))
    except ValueError as error:
        sys.exit(f"post_even_mode: {error}")
