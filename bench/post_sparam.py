#!/usr/bin/env python3
"""Gain and stability of the sparam bench, from the table that bench/sparam.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.sparam import gain_db, mixed_mode_diff_se, worst_mu  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

F0 = 2.4e9
SWEEP = (0.1e9, 10e9)


def main(folder):
    names = ["frequency"] + [f"s_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3)]
    table = read_wrdata(os.path.join(folder, "sparam.txt"), names)
    freqs = np.real(table["frequency"])
    if freqs[0] > SWEEP[0] * 1.001 or freqs[-1] < SWEEP[1] * 0.999:
        raise ValueError(f"sweep {freqs[0]:.4g} to {freqs[-1]:.4g} Hz does not cover 0.1 to 10 GHz")

    s3 = np.empty((freqs.size, 3, 3), dtype=complex)
    for row in range(3):
        for column in range(3):
            s3[:, row, column] = table[f"s_{row + 1}_{column + 1}"]
    s2 = mixed_mode_diff_se(s3)
    mu_min, f_min = worst_mu(freqs, s2)

    print(f"gain_db = {gain_db(s2, freqs, F0):.4f}")
    print(f"mu_min = {mu_min:.5f}")
    print(f"mu_min_ghz = {f_min / 1e9:.4f}")
    print(f"s11_dd_db = {20 * np.log10(abs(np.interp(F0, freqs, s2[:, 0, 0]))):.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except ValueError as error:
        sys.exit(f"post_sparam: {error}")
