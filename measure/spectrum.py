"""Spurious lines of a driven output, from its transient record."""

import math

import numpy as np

from measure.power import _signal, _window

# Least resampling density, points per period of f0
_SAMPLES_PER_PERIOD = 256


def largest_nonharmonic_dbc(t, y, f0, periods, highest=10):
    """Largest line of y that is not a harmonic of f0, in dB against the f0 line.

    The last whole periods are resampled and taken through a periodic Hann window, so a
    tone on a harmonic of f0 falls into its own bin and the two beside it alone. Those
    bins and the DC bins are left out, and the rest up to highest * f0 are searched.
    Returns the level and the frequency of the largest line.
    """
    if periods < 4:
        raise ValueError(f"need at least 4 periods to part lines from harmonics, got {periods}")
    if highest < 1 or highest != int(highest):
        raise ValueError(f"highest must be a whole harmonic number, got {highest}")
    start = _window(t, f0, periods)
    y = _signal(t, y)
    t = np.asarray(t, dtype=float)
    periods = int(periods)

    count = _SAMPLES_PER_PERIOD * periods
    if count // 2 <= highest * periods + 1:
        raise ValueError(f"{_SAMPLES_PER_PERIOD} points a period cannot reach harmonic {highest}")
    grid = start + np.arange(count) * (periods / f0 / count)
    samples = np.interp(grid, t, y)
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.abs(np.fft.rfft((samples - np.mean(samples)) * hann))

    fundamental = spectrum[periods]
    if fundamental == 0:
        raise ValueError("the record has no line at f0")
    bins = np.arange(highest * periods + 2)
    offset = np.abs((bins + periods // 2) % periods - periods // 2)
    candidates = bins[offset > 1]
    worst = int(candidates[np.argmax(spectrum[candidates])])
    level = spectrum[worst] / fundamental
    if level == 0:
        return -math.inf, worst * f0 / periods
    return 20.0 * math.log10(level), worst * f0 / periods
