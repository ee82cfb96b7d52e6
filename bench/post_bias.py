#!/usr/bin/env python3
"""Bias settling error 2 us after EN, against the running operating point."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.settle import settle_error_pct  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

EN_RISE = 1e-6          # the EN edge in bench/bias.sp
SETTLE = 2e-6
# Every bias output sits near a gate-source voltage (0.5 to 1 V) when the core runs.
RUNNING_FLOOR = 0.25
NETS = {"vb": "v(xdut.vb)", "vbn": "v(xdut.vbn)", "vbin": "v(xdut.vbin)"}


def main(folder):
    running = read_wrdata(os.path.join(folder, "bias_op.txt"), list(NETS.values()))
    record = read_wrdata(os.path.join(folder, "bias_tran.txt"), ["time"] + list(NETS.values()))
    final = {}
    for name, vector in NETS.items():
        if running[vector].size != 1:
            raise ValueError(f"bias_op.txt holds {running[vector].size} rows, one expected")
        final[name] = float(running[vector][0])
    outputs = {name: record[vector] for name, vector in NETS.items()}

    for name, value in final.items():
        print(f"{name}_v = {value:.4f}")
    error, _ = settle_error_pct(record["time"], outputs, final, EN_RISE + SETTLE, RUNNING_FLOOR)
    print(f"settle_error_pct = {error:.5f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except ValueError as error:
        sys.exit(f"post_bias: {error}")
