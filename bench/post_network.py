#!/usr/bin/env python3
"""Efficiency and primary impedances of pa_xfmr from the table that bench/network.sp writes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.network import NAMES, efficiency_limit_pct, network_figures  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

F0 = 2.4e9
R_LOAD = 50.0

# kw and qw of circuit/pa_xfmr.spice, which the specification fixes
K_WINDING = 0.6
Q_WINDING = 8.0


def main(folder):
    table = read_wrdata(os.path.join(folder, "network.txt"), NAMES)
    figures = network_figures(table, F0, R_LOAD)

    print(f"eff_pct = {figures['eff_pct']:.3f}")
    print(f"eff_limit_pct = {efficiency_limit_pct(K_WINDING, Q_WINDING):.3f}")
    for name in ("z1_re_ohm", "z1_im_ohm", "z2_re_ohm", "z2_im_ohm", "rp1_ohm", "rp2_ohm"):
        print(f"{name} = {figures[name]:.3f}")
    for name in ("ctune1_pf", "ctune2_pf"):
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except ValueError as error:
        sys.exit(f"post_network: {error}")
