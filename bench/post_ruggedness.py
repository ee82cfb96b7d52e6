#!/usr/bin/env python3
"""Device peaks, load power and spurious lines under a 3:1 load, from bench/ruggedness.sp."""

import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.power import checked_drive_dbm, parting_pct, stack_peaks, tone_amplitude  # noqa: E402
from measure.spectrum import largest_nonharmonic_dbc  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

# defaults of bench/ruggedness.sp, which a row's parameters replace
F0_DEFAULT = 2.4417e9
PHASE_DEFAULT = 0.0
GAMMA = 0.5
Z0 = 50.0
PAV_DBM = 5.0
R_SOURCE = 100.0

PERIODS = 12            # device peaks and power
SPECTRUM_PERIODS = 24   # spurious lines, 0.1 GHz apart

CELLS = ("a", "b")
SIDES = (("p", "sp"), ("n", "sn"))


def load_resistance(phase_deg):
    gamma = cmath.rect(GAMMA, math.radians(phase_deg))
    return (Z0 * (1 + gamma) / (1 - gamma)).real


def main(folder, f0, phase_deg):
    names = ["time", "v(sp)", "v(sn)", "v(rfout)", "v(load_r)"]
    for cell in CELLS:
        for side, source in SIDES:
            names += [f"v(xdut.d{side}{cell}_c)", f"v(xdut.xcell{cell}.{source})"]
    table = read_wrdata(os.path.join(folder, "ruggedness_tran.txt"), names)
    t = table["time"]

    checked_drive_dbm(t, table["v(sp)"] - table["v(sn)"], f0, PERIODS, R_SOURCE, PAV_DBM)

    # the load the run saw, against the one that the phase asks for
    resistance = load_resistance(phase_deg)
    v_out = tone_amplitude(t, table["v(rfout)"], f0, PERIODS)
    current = (v_out - tone_amplitude(t, table["v(load_r)"], f0, PERIODS)) / resistance
    z_load = v_out / current
    gamma = (z_load - Z0) / (z_load + Z0)
    if abs(gamma - cmath.rect(GAMMA, math.radians(phase_deg))) > 0.01:
        raise ValueError(f"the load reflects {abs(gamma):.3f} at {math.degrees(cmath.phase(gamma)):.1f} "
                         f"degrees, not {GAMMA} at {phase_deg} degrees")
    p_load = 0.5 * abs(current) ** 2 * resistance

    stacks = [(table[f"v(xdut.d{side}{cell}_c)"], table[f"v(xdut.xcell{cell}.{source})"])
              for cell in CELLS for side, source in SIDES]
    vds_lv, vds_hv = stack_peaks(t, stacks, f0, PERIODS)
    parting = parting_pct(t, [(table[f"v(xdut.dp{cell}_c)"], table[f"v(xdut.dn{cell}_c)"]) for cell in CELLS],
                          f0, PERIODS)
    spur_dbc, spur_hz = largest_nonharmonic_dbc(t, table["v(rfout)"] - table["v(load_r)"], f0,
                                                SPECTRUM_PERIODS)

    print(f"f0_ghz = {f0 / 1e9:.4f}")
    print(f"phase_deg = {phase_deg:.1f}")
    print(f"pout_dbm = {10 * math.log10(p_load / 1e-3):.4f}")
    print(f"vds_lv_max_v = {vds_lv:.4f}")
    print(f"vds_hv_max_v = {vds_hv:.4f}")
    print(f"parting_pct = {parting:.4f}")
    print(f"spur_dbc = {spur_dbc:.2f}")
    print(f"spur_ghz = {spur_hz / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_F0", F0_DEFAULT)),
             float(os.environ.get("SIGNOFF_PHASE", PHASE_DEFAULT)))
    except ValueError as error:
        sys.exit(f"post_ruggedness: {error}")
