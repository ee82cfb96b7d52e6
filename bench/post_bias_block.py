#!/usr/bin/env python3
"""Settling error of the bias block's outputs 2 us after EN, against its running operating point."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure.settle import settle_error_pct  # noqa: E402
from measure.spicedata import read_wrdata, single_value  # noqa: E402

EN_RISE = 1e-6          # the EN edge in bench/bias_block.sp
SETTLE = 2e-6
RUNNING_FLOOR = 0.25
NETS = {"vb": "v(vb)", "vbn": "v(vbn)", "vbin": "v(vbin)"}


def main(folder):
    running = read_wrdata(os.path.join(folder, "bias_op.txt"), list(NETS.values()))
    record = read_wrdata(os.path.join(folder, "bias_tran.txt"), ["time"] + list(NETS.values()))
    final = {name: single_value(running, vector, "bias_op.txt") for name, vector in NETS.items()}
    outputs = {name: record[vector] for name, vector in NETS.items()}

    for name, value in final.items():
        print(f"{name}_v = {value:.4f}")
    error, _ = settle_error_pct(record["time"], outputs, final, EN_RISE + SETTLE, RUNNING_FLOOR)
    print(f"settle_error_pct = {error:.5f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except ValueError as error:
        sys.exit(f"post_bias_block: {error}")
