"""Efficiency, primary impedances and common-mode impedances of the combiner network and the
interstage tanks from their AC tables."""

import math
from pathlib import Path

import numpy as np

DRAINS = ("p1p", "p1n", "p2p", "p2n")
GATES = ("gpa", "gna", "gpb", "gnb")

# Vectors that bench/network.sp writes, in this order
NAMES = (["frequency"] + [f"v({drain})" for drain in DRAINS]
         + [f"i(vd{drain[1:]})" for drain in DRAINS] + ["v(out)"])
GATE_NAMES = (["frequency"] + [f"v({gate})" for gate in GATES]
              + [f"i(v{gate})" for gate in GATES])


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


def check_vectors(table, names):
    for name in names:
        if name not in table:
            raise ValueError(f"the table has no vector {name}")
        if not np.all(np.isfinite(table[name])):
            raise ValueError(f"vector {name} holds a non-finite value")


def network_figures(table, f0, r_load):
    """Figures at f0 from the table of NAMES (as read_wrdata returns it), as a dict.

    The table holds ngspice source currents, which flow from the drain into the source,
    so the current into the network is their negative.
    """
    if not r_load > 0:
        raise ValueError(f"load resistance must be positive, got {r_load}")
    check_vectors(table, NAMES)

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


# Common mode

def node_impedances(table, nodes, sources):
    """V / I at each node, with I the current into the network (the source current's negative)."""
    check_vectors(table, ["frequency"] + [f"v({node})" for node in nodes]
                  + [f"i({source})" for source in sources])
    impedances = {}
    for node, source in zip(nodes, sources):
        current = -np.asarray(table[f"i({source})"])
        if np.any(current == 0):
            raise ValueError(f"no current into {node}")
        impedances[node] = np.asarray(table[f"v({node})"]) / current
    return impedances


def drain_impedances(table):
    return node_impedances(table, DRAINS, [f"vd{drain[1:]}" for drain in DRAINS])


def gate_impedances(table):
    return node_impedances(table, GATES, [f"v{gate}" for gate in GATES])


def capacitor_admittance(freq, capacitance):
    return 2j * np.pi * np.asarray(freq) * capacitance


def series_rc_admittance(freq, resistance, capacitance):
    return 1.0 / (resistance + 1.0 / capacitor_admittance(freq, capacitance))


def in_parallel(z, *admittances):
    """z with the given admittances across it."""
    return 1.0 / (1.0 / np.asarray(z) + sum(admittances))


def resonance_hz(freq, z):
    """Parallel resonance of z: where its phase falls through zero, from inductive to capacitive.

    Of several such crossings the one with the highest |z| is taken. Between the two points
    around it we interpolate f Im(1/z) linearly in f^2, which is exact for a parallel L and C,
    so a coarse sweep still places it well.
    """
    freq = np.real(np.asarray(freq))
    admittance = 1.0 / np.asarray(z)
    susceptance = np.imag(admittance)
    crossings = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(crossings) == 0:
        raise ValueError(f"no parallel resonance from {freq[0]:.4g} to {freq[-1]:.4g} Hz")

    # at a crossing |z| is 1 / |Re(1/z)|, so the highest peak has the least conductance
    best = None
    for lower in crossings:
        pair = [lower, lower + 1]
        x = freq[pair] ** 2
        y = freq[pair] * susceptance[pair]
        root = math.sqrt(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0]))
        conductance = abs(np.interp(root, freq[pair], np.real(admittance[pair])))
        if best is None or conductance < best[1]:
            best = (root, conductance)
    return best[0]


def impedance_peak(freq, z):
    """Frequency and magnitude of the largest |z| in the sweep.

    A well damped tank has no phase crossing and may have no peak inside the sweep at all, so
    the largest value can lie at either end. Inside the sweep a parabola through the largest
    point and its neighbours places it between sweep points.
    """
    freq = np.real(np.asarray(freq))
    magnitude = np.abs(np.asarray(z))
    if freq.shape != magnitude.shape or freq.size < 3:
        raise ValueError("need at least three points of z over freq")
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("z holds a non-finite value")
    best = int(np.argmax(magnitude))
    if best in (0, freq.size - 1):
        return float(freq[best]), float(magnitude[best])

    below, at, above = magnitude[best - 1:best + 2]
    step = (freq[best + 1] - freq[best - 1]) / 2
    offset = 0.5 * (below - above) / (below - 2 * at + above) if below - 2 * at + above < 0 else 0.0
    return float(freq[best] + offset * step), float(at - 0.25 * (below - above) * offset)


def common_mode_figures(freq, impedances, f0, resonance=True):
    """Worst common-mode figures over the nodes of impedances (name -> Z over freq).

    At f0 and 2 f0 the worst node is the one of highest |Z|. The worst resonance is the one
    nearest f0, because the impedance at 2 f0 is given on its own. Returns a dict with
    f0_re, f0_im, 2f0_re, 2f0_im in ohm and, unless resonance is False, resonance in Hz.
    """
    if not impedances:
        raise ValueError("no nodes")
    table = {"frequency": np.asarray(freq)}
    figures = {}
    for name, harmonic in (("f0", 1), ("2f0", 2)):
        index = point_at(table, harmonic * f0)
        worst = max((complex(z[index]) for z in impedances.values()), key=abs)
        figures[f"{name}_re"] = worst.real
        figures[f"{name}_im"] = worst.imag
    if resonance:
        resonances = [resonance_hz(freq, z) for z in impedances.values()]
        figures["resonance"] = min(resonances, key=lambda value: abs(value - f0))
    return figures


# Device tables of sizing/gmid.py

def corner_table(folder, stem, corner):
    """Path of the gmid table STEM_CORNER.csv in folder, which must exist."""
    if not corner:
        raise ValueError("no corner given (SIGNOFF_CORNER)")
    path = Path(folder) / f"{stem}_{corner}.csv"
    if not path.is_file():
        raise ValueError(f"{path}: no such table (make gmid)")
    return path


def read_csv_table(path, columns):
    """Columns of a gmid table (comment lines, a header line, comma-separated rows) by name."""
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not an ASCII table") from None
    lines = [line for line in lines if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows")

    header = lines[0].split(",")
    missing = [column for column in columns if column not in header]
    if missing:
        raise ValueError(f"{path}: no column {missing[0]}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise ValueError(f"{path}: row {number} has {len(fields)} fields, the header {len(header)}")
        try:
            rows.append([float(fields[header.index(column)]) for column in columns])
        except ValueError:
            raise ValueError(f"{path}: row {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return {column: data[:, index] for index, column in enumerate(columns)}


def table_value(path, columns, at):
    """Second column of the table interpolated at a value of the first, inside its range."""
    table = read_csv_table(path, columns)
    x, y = table[columns[0]], table[columns[1]]
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{path}: {columns[0]} does not rise")
    if not x[0] - 1e-9 <= at <= x[-1] + 1e-9:
        raise ValueError(f"{path}: {columns[0]} = {at:g} is outside {x[0]:g} to {x[-1]:g}")
    value = float(np.interp(at, x, y))
    if not value > 0:
        raise ValueError(f"{path}: {columns[1]} is not positive at {columns[0]} = {at:g}")
    return value


def drain_capacitance(path, vdrain):
    return table_value(path, ("vdrain_v", "cdrain_f"), vdrain)


def gate_capacitance_per_um(path, vgs):
    return table_value(path, ("vgs_v", "cgg_per_um_f"), vgs)
