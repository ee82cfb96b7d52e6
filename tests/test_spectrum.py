"""Tests of the search for the largest line that is not a harmonic."""

import numpy as np
import pytest

from measure.spectrum import largest_nonharmonic_dbc

F0 = 2.4e9
OMEGA = 2 * np.pi * F0


def uneven_time(periods=30, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 1.5e-12, size=int(periods / F0 / 1e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < periods / F0]
    return np.append(t, periods / F0)


def harmonics(t):
    return 0.2 + np.sin(OMEGA * t) + 0.3 * np.sin(2 * OMEGA * t + 1) + 0.1 * np.sin(3 * OMEGA * t)


def test_line_between_harmonics():
    t = uneven_time()
    spur = 10 ** (-50 / 20) * np.cos(1.5 * OMEGA * t)

    level, frequency = largest_nonharmonic_dbc(t, harmonics(t) + spur, F0, 24)
    assert level == pytest.approx(-50.0, abs=0.1)
    assert frequency == pytest.approx(1.5 * F0)


def test_harmonics_alone_are_no_line():
    t = uneven_time()
    level, _ = largest_nonharmonic_dbc(t, harmonics(t), F0, 24)
    assert level < -70


@pytest.mark.parametrize("first, second", [(-40, -55), (-55, -40)])
def test_largest_of_two_lines(first, second):
    t = uneven_time()
    spurs = 10 ** (first / 20) * np.sin(0.5 * OMEGA * t) + 10 ** (second / 20) * np.sin(2.5 * OMEGA * t)

    level, frequency = largest_nonharmonic_dbc(t, harmonics(t) + spurs, F0, 24)
    assert level == pytest.approx(max(first, second), abs=0.1)
    assert frequency == pytest.approx((0.5 if first > second else 2.5) * F0)


def test_bad_input():
    t = uneven_time()
    with pytest.raises(ValueError, match="at least 4 periods"):
        largest_nonharmonic_dbc(t, harmonics(t), F0, 2)
    with pytest.raises(ValueError, match="shorter than"):
        largest_nonharmonic_dbc(t, harmonics(t), F0, 40)
    with pytest.raises(ValueError, match="no line at f0"):
        largest_nonharmonic_dbc(t, np.zeros_like(t), F0, 24)
    broken = harmonics(t)
    broken[10] = np.inf
    with pytest.raises(ValueError, match="non-finite"):
        largest_nonharmonic_dbc(t, broken, F0, 24)
