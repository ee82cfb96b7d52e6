"""Two netlists of one circuit compared: supply currents and mixed-mode S-parameters."""

import numpy as np

from measure.sparam import read_two_port
from measure.spicedata import read_wrdata

SUPPLIES = ("i(vvdd)", "i(vvdd_pa)")
NAMES = {(0, 0): "sdd11", (0, 1): "sds12", (1, 0): "ssd21", (1, 1): "sss22"}


def read_supplies(path):
    """Supply currents of an operating-point table, in A, by vector name."""
    table = read_wrdata(path, SUPPLIES)
    currents = {}
    for name in SUPPLIES:
        values = np.real(table[name])
        if values.size != 1:
            raise ValueError(f"{path}: {name} has {values.size} values, an operating point has one")
        currents[name] = float(values[0])
    return currents


def current_error_pct(reference, other):
    """Largest difference of the supply currents, in % of the reference, and its supply."""
    if set(reference) != set(other):
        raise ValueError(f"supplies differ: {sorted(reference)} and {sorted(other)}")
    worst, where = -1.0, None
    for name in sorted(reference):
        if reference[name] == 0:
            raise ValueError(f"{name} is zero in the reference")
        error = 100.0 * abs(other[name] - reference[name]) / abs(reference[name])
        if error > worst:
            worst, where = error, name
    return worst, where


def s_error_db(reference, other):
    """Error of each S-parameter in dB: 20 log10(1 + |other - reference| / |reference|).

    It bounds the difference of the magnitudes in dB, and phase as well, so two netlists
    that meet 0.05 dB agree within 0.05 dB and about 0.33 degrees.
    """
    reference = np.asarray(reference, dtype=complex)
    other = np.asarray(other, dtype=complex)
    if reference.shape != other.shape:
        raise ValueError(f"S shapes differ: {reference.shape} and {other.shape}")
    size = np.abs(reference)
    if np.any(size == 0) or not np.all(np.isfinite(other)):
        raise ValueError("an S-parameter is zero in the reference or not finite in the other")
    return 20.0 * np.log10(1.0 + np.abs(other - reference) / size)


def compare(reference_op, reference_sp, other_op, other_sp):
    """Worst current error (%, supply) and worst S error (dB, name, Hz) of other against reference."""
    current = current_error_pct(read_supplies(reference_op), read_supplies(other_op))
    freqs, s_reference = read_two_port(reference_sp)
    other_freqs, s_other = read_two_port(other_sp)
    if freqs.shape != other_freqs.shape or not np.allclose(freqs, other_freqs, rtol=1e-9, atol=0):
        raise ValueError("the two sweeps have different frequencies")
    errors = s_error_db(s_reference, s_other)
    index = np.unravel_index(int(np.argmax(errors)), errors.shape)
    return current, (float(errors[index]), NAMES[(int(index[1]), int(index[2]))], float(freqs[index[0]]))
