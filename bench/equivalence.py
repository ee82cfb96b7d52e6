#!/usr/bin/env python3
"""Compare the equivalence runs of Magic's own netlist and the merged one (make extract)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.equivalence import compare  # noqa: E402

CURRENT_LIMIT_PCT = 0.1
S_LIMIT_DB = 0.05


def main(reference, other):
    (current, supply), (s_error, name, freq) = compare(
        os.path.join(reference, "equivalence_op.txt"), os.path.join(reference, "equivalence_sp.txt"),
        os.path.join(other, "equivalence_op.txt"), os.path.join(other, "equivalence_sp.txt"))
    print(f"equivalence: supply currents within {current:.2g} % (worst {supply}), limit {CURRENT_LIMIT_PCT} %")
    print(f"equivalence: S-parameters within {s_error:.2g} dB (worst {name} at {freq / 1e9:.2f} GHz), "
          f"limit {S_LIMIT_DB} dB")
    if current > CURRENT_LIMIT_PCT or s_error > S_LIMIT_DB:
        sys.exit("equivalence: the merged netlist differs from Magic's own")
    print("equivalence: the merged netlist equals Magic's own within the limits")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: equivalence.py REFERENCE_RUN MERGED_RUN")
    try:
        main(*sys.argv[1:])
    except ValueError as error:
        sys.exit(f"equivalence: {error}")
