#!/usr/bin/env python3
"""Settling error of the bias block's outputs 2 us after EN, against its running operating point."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure.settle import settle_from_records  # noqa: E402

EN_RISE = 1e-6          # the EN edge in bench/bias_block.sp
SETTLE = 2e-6
RUNNING_FLOOR = 0.25
NETS = {"vb": "v(vb)", "vbn": "v(vbn)", "vbin": "v(vbin)"}


def main(folder):
    final, error, _ = settle_from_records(folder, NETS, EN_RISE + SETTLE, RUNNING_FLOOR)
    for name, value in final.items():
        print(f"{name}_v = {value:.4f}")
    print(f"settle_error_pct = {error:.5f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except ValueError as error:
        sys.exit(f"post_bias_block: {error}")
