#!/usr/bin/env python3
"""Bias settling error 2 us after EN, and VB at the bottom of the drain-supply control range."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure.settle import settle_from_records  # noqa: E402
from measure.spicedata import read_wrdata, single_value  # noqa: E402
from measure.supply import deck_param, shift_pct  # noqa: E402

EN_RISE = 1e-6          # the EN edge in bench/bias.sp
SETTLE = 2e-6
# Every bias output sits near a gate-source voltage (0.5 to 1 V) when the core runs.
RUNNING_FLOOR = 0.25
NETS = {"vb": "v(xdut.vb)", "vbn": "v(xdut.vbn)", "vbin": "v(xdut.vbin)"}
DECK = os.path.join(ROOT, "bench", "bias.sp")
SUPPLY_TOLERANCE = 1e-3


def vb_at_supply(folder, name, supply):
    """VB of one operating point, after checking that it ran at the intended VDD_PA."""
    table = read_wrdata(os.path.join(folder, name), ["v(vdd_pa)", "v(xdut.vb)"])
    actual = single_value(table, "v(vdd_pa)", name)
    if abs(actual - supply) > SUPPLY_TOLERANCE:
        raise ValueError(f"{name} is at VDD_PA {actual:.4f} V, not {supply:g} V")
    return single_value(table, "v(xdut.vb)", name)


def main(folder):
    final, error, _ = settle_from_records(folder, NETS, EN_RISE + SETTLE, RUNNING_FLOOR)
    for name, value in final.items():
        print(f"{name}_v = {value:.4f}")
    print(f"settle_error_pct = {error:.5f}")

    # power control
    reference = deck_param(DECK, "vdd_pa_ref")
    low = deck_param(DECK, "vdd_pa_low")
    vb_reference = vb_at_supply(folder, "bias_pc_ref.txt", reference)
    vb_low = vb_at_supply(folder, "bias_pc_low.txt", low)
    shift = shift_pct(vb_reference, vb_low, RUNNING_FLOOR)
    print(f"vdd_pa_low_v = {low:.4f}")
    print(f"vb_pc_ref_v = {vb_reference:.4f}")
    print(f"vb_pc_low_v = {vb_low:.4f}")
    print(f"vb_pc_shift_pct = {shift:.4f}")
    print(f"vb_pc_dev_pct = {abs(shift):.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except ValueError as error:
        sys.exit(f"post_bias: {error}")
