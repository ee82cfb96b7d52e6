#!/usr/bin/env python3
"""Gain and stability of the sparam bench, from the table that bench/sparam.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.sparam import gain_db, read_two_port, worst_mu  # noqa: E402

F0 = 2.4e9
SWEEP = (0.1e9, 10e9)
BAND = (2.4e9, 2.4835e9)
BAND_SWEEP = (2.3e9, 2.6e9)


def main(folder):
    freqs, s2 = read_two_port(os.path.join(folder, "sparam.txt"))
    if freqs[0] > SWEEP[0] * 1.001 or freqs[-1] < SWEEP[1] * 0.999:
        raise ValueError(f"sweep {freqs[0]:.4g} to {freqs[-1]:.4g} Hz does not cover 0.1 to 10 GHz")

    mu_min, f_min = worst_mu(freqs, s2)

    band_freqs, band_s2 = read_two_port(os.path.join(folder, "sparam_band.txt"))
    if band_freqs[0] > BAND_SWEEP[0] * 1.001 or band_freqs[-1] < BAND_SWEEP[1] * 0.999:
        raise ValueError(f"sweep {band_freqs[0]:.4g} to {band_freqs[-1]:.4g} Hz does not cover 2.3 to 2.6 GHz")
    inside = band_freqs[(band_freqs > BAND[0]) & (band_freqs < BAND[1])]
    band_gains = [gain_db(band_s2, band_freqs, f) for f in [BAND[0], *inside, BAND[1]]]
    peak = int(np.argmax(abs(band_s2[:, 1, 0])))

    # gain from the fine sweep, because the gain curve bends too much between the wide sweep's
    # points (6 % apart) for a straight line in dB
    print(f"gain_db = {gain_db(band_s2, band_freqs, F0):.4f}")
    print(f"mu_min = {mu_min:.5f}")
    print(f"mu_min_ghz = {f_min / 1e9:.4f}")
    print(f"gain_high_db = {gain_db(band_s2, band_freqs, BAND[1]):.4f}")
    print(f"gain_band_min_db = {min(band_gains):.4f}")
    print(f"gain_peak_ghz = {band_freqs[peak] / 1e9:.4f}")
    print(f"s11_dd_db = {20 * np.log10(abs(np.interp(F0, band_freqs, band_s2[:, 0, 0]))):.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except ValueError as error:
        sys.exit(f"post_sparam: {error}")
