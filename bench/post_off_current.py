#!/usr/bin/env python3
"""Supply current with EN low, from the operating point that bench/off_current.sp writes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.spicedata import read_wrdata, single_value  # noqa: E402

SUPPLIES = {"vdd": "i(vvdd)", "vdd_pa": "i(vvdd_pa)"}
MIDDLES = ["v(xdut.xcella.sp)", "v(xdut.xcella.sn)", "v(xdut.xcellb.sp)", "v(xdut.xcellb.sn)"]


def main(folder):
    table = read_wrdata(os.path.join(folder, "off_current_op.txt"), list(SUPPLIES.values()) + MIDDLES)

    # ngspice counts a source's current into its + terminal, so a supply that delivers shows negative
    currents = {name: -single_value(table, vector, "off_current_op.txt") for name, vector in SUPPLIES.items()}
    middle = max(single_value(table, name, "off_current_op.txt") for name in MIDDLES)

    for name, current in currents.items():
        print(f"off_{name}_ua = {1e6 * current:.5f}")
    print(f"off_current_ua = {1e6 * sum(currents.values()):.5f}")
    print(f"off_vmid_max_v = {middle:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except ValueError as error:
        sys.exit(f"post_off_current: {error}")
