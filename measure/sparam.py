"""Mixed-mode conversion, stability factors and gain from S-parameters."""

import math

import numpy as np

from measure.spicedata import read_wrdata

# Single-ended waves (1, 2, 3) to (differential, common, 3), orthogonal
_MIXED = np.array([[1.0, -1.0, 0.0],
                   [1.0, 1.0, 0.0],
                   [0.0, 0.0, math.sqrt(2.0)]]) / math.sqrt(2.0)


def _stack(s, ports):
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (ports, ports) or s.shape[0] < 1:
        raise ValueError(f"expected S of shape (nfreq, {ports}, {ports}), got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise ValueError("S holds a non-finite value")
    return s


def mixed_mode_diff_se(s3):
    """Two-port S with the differential pair (ports 1+, 2-) as port 1 and port 3 as port 2.

    The differential port is referred to 2 z0, and the common mode is terminated in its
    own reference impedance (z0 / 2).
    """
    s3 = _stack(s3, 3)
    mixed = _MIXED @ s3 @ _MIXED.T
    return mixed[:, [0, 2]][:, :, [0, 2]]


def read_two_port(path):
    """Frequencies and the mixed-mode two-port of the table that bench/sparam.sp writes."""
    names = ["frequency"] + [f"s_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3)]
    table = read_wrdata(path, names)
    freqs = np.real(table["frequency"])
    s3 = np.empty((freqs.size, 3, 3), dtype=complex)
    for row in range(3):
        for column in range(3):
            s3[:, row, column] = table[f"s_{row + 1}_{column + 1}"]
    return freqs, mixed_mode_diff_se(s3)


def mu(s2):
    """Edwards-Sinsky stability factor of the output side, one value per frequency."""
    s2 = _stack(s2, 2)
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def mu_prime(s2):
    """Edwards-Sinsky stability factor of the input side (mu with the ports exchanged)."""
    s2 = _stack(s2, 2)
    return mu(s2[:, ::-1, ::-1])


def gain_db(s2, freqs, f):
    """20 log10 |S21| at f, interpolated linearly in dB between the given frequencies."""
    s2 = _stack(s2, 2)
    freqs = np.asarray(freqs, dtype=float)
    if freqs.shape != (s2.shape[0],):
        raise ValueError(f"{freqs.size} frequencies for {s2.shape[0]} S matrices")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("frequencies must be strictly increasing")
    if not freqs[0] <= f <= freqs[-1]:
        raise ValueError(f"{f} Hz is outside the sweep {freqs[0]} to {freqs[-1]} Hz")

    magnitude = abs(s2[:, 1, 0])
    if np.any(magnitude == 0):
        raise ValueError("S21 is zero at some frequency")
    return float(np.interp(f, freqs, 20.0 * np.log10(magnitude)))


def worst_mu(freqs, s2):
    """Least of mu and mu' over the sweep, as (mu_min, frequency of the minimum)."""
    s2 = _stack(s2, 2)
    freqs = np.asarray(freqs, dtype=float)
    if freqs.shape != (s2.shape[0],):
        raise ValueError(f"{freqs.size} frequencies for {s2.shape[0]} S matrices")
    least = np.minimum(mu(s2), mu_prime(s2))
    index = int(np.argmin(least))
    return float(least[index]), float(freqs[index])
