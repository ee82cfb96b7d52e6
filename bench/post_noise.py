#!/usr/bin/env python3
"""Output noise density at 2.4 GHz from the .noise estimate of bench/noise.sp."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.power import density_at, noise_dbm_per_hz  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

F0 = 2.4e9
R_LOAD = 50.0


def main(folder):
    table = read_wrdata(os.path.join(folder, "noise.txt"), ["frequency", "onoise_spectrum"])
    density = density_at(table["frequency"], table["onoise_spectrum"], F0)
    print(f"out_noise_nv_rthz = {1e9 * density:.4f}")
    print(f"out_noise_dbm_hz = {noise_dbm_per_hz(density, R_LOAD):.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except ValueError as error:
        sys.exit(f"post_noise: {error}")
