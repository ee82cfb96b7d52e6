"""Efficiency and primary impedances of the combiner network from its AC table."""

import math

import numpy as np

DRAINS = ("p1p", "p1n", "p2p", "p2n")

# Vectors that bench/network.sp writes, in this order
NAMES = (["frequency"] + [f"v({drain})" for drain in DRAINS]
         + [f"i(vd{drain[1:]})" for drain in DRAINS] + ["v(out)"])


def efficiency_limit_pct(k, q):
    """Highest efficiency of a transformer with coupling k and winding quality factor q, in %.

    x / (1 + sqrt(1 + x))^2 with x = k^2 q^2, for equal Q in primary and secondary.
    """
    if not 0 < k <= 1 or not q > 0:
        raise ValueError(f"need 0 < k <= 1 and q > 0, got k = {k}, q = {q}")
    x = (k * q) ** 2
    return 100.0 * x / (1.0 + math.sqrt(1.0 + x)) ** 2


def real_power_w(voltage, current):
    """Real power that flows into a node, 0.5 Re(V I*) for peak phasors."""
    return 0.5 * np.real(np.asarray(voltage) * np.conj(current))


def differential_impedance(v_plus, v_minus, i_plus, i_minus):
    """(V+ - V-) over the differential current (I+ - I-) / 2, currents into the network."""
    current = (np.asarray(i_plus) - np.asarray(i_minus)) / 2.0
    if np.any(current == 0):
        raise ValueError("no differential current into a primary")
    return (np.asarray(v_plus) - np.asarray(v_minus)) / current


def shunt_equivalent(z, freq):
    """Parallel resistance 1/Re(Y) of a differential impedance, and the capacitance per drain
    to VSS that would make it real.

    Equal capacitors from both drains to VSS act across the port as half of one, so the
    capacitance per drain is twice the differential one. A negative value means the port is
    already capacitive.
    """
    admittance = 1.0 / np.asarray(z)
    if np.any(np.real(admittance) <= 0):
        raise ValueError("a primary takes no real power")
    c_per_drain = -2.0 * np.imag(admittance) / (2.0 * np.pi * np.asarray(freq))
    return 1.0 / np.real(admittance), c_per_drain


def point_at(table, f0):
    """Index of the sweep point at f0."""
    freqs = np.real(np.asarray(table["frequency"]))
    index = int(np.argmin(abs(freqs - f0)))
    if abs(freqs[index] - f0) > 1e-6 * f0:
        raise ValueError(f"the sweep {freqs[0]:.4g} to {freqs[-1]:.4g} Hz has no point "
                         f"at {f0:.4g} Hz")
    return index


def network_figures(table, f0, r_load):
    """Figures at f0 from the table of NAMES (as read_wrdata returns it), as a dict.

    The table holds ngspice source currents, which flow from the drain into the source,
    so the current into the network is their negative.
    """
    if not r_load > 0:
        raise ValueError(f"load resistance must be positive, got {r_load}")
    for name in NAMES:
        if name not in table:
            raise ValueError(f"the table has no vector {name}")
        if not np.all(np.isfinite(table[name])):
            raise ValueError(f"vector {name} holds a non-finite value")

    index = point_at(table, f0)
    voltage = {drain: complex(table[f"v({drain})"][index]) for drain in DRAINS}
    current = {drain: -complex(table[f"i(vd{drain[1:]})"][index]) for drain in DRAINS}
    v_out = complex(table["v(out)"][index])

    # efficiency
    p_in = sum(real_power_w(voltage[drain], current[drain]) for drain in DRAINS)
    if not p_in > 0:
        raise ValueError(f"the drains deliver {p_in:.4g} W, no power into the network")
    p_load = 0.5 * abs(v_out) ** 2 / r_load
    figures = {"eff_pct": float(100.0 * p_load / p_in)}

    # primaries
    for number in (1, 2):
        plus, minus = f"p{number}p", f"p{number}n"
        z = complex(differential_impedance(voltage[plus], voltage[minus],
                                           current[plus], current[minus]))
        rp, c_tune = shunt_equivalent(z, f0)
        figures[f"z{number}_re_ohm"] = z.real
        figures[f"z{number}_im_ohm"] = z.imag
        figures[f"rp{number}_ohm"] = float(rp)
        figures[f"ctune{number}_pf"] = float(c_tune) * 1e12
    return figures
