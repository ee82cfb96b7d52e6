"""Tests of the turn-on time from the per-period fundamental, and of the enable edge."""

import math

import numpy as np
import pytest

from measure.enable import period_power_dbm, rising_edge, settling_time

F0 = 2.4e9
PERIOD = 1 / F0
EDGE = 5e-9
TAU = 20e-9
END = 300e-9


def record(envelope, step=1e-12):
    """A tone of the given envelope (a function of the time since EDGE), silent before EDGE."""
    t = np.arange(0.0, END + step / 2, step)
    since = np.maximum(t - EDGE, 0.0)
    v = np.where(t >= EDGE, envelope(since), 0.0) * np.cos(2 * np.pi * F0 * t + 0.3)
    return t, v


def test_period_power_of_a_steady_tone():
    t, v = record(lambda since: np.full_like(since, 0.5))
    starts, power = period_power_dbm(t, v, F0, EDGE, 50.0)

    # 0.5 V peak in 50 ohm is 2.5 mW
    assert power == pytest.approx(np.full(power.size, 10 * math.log10(2.5)), abs=1e-3)
    assert starts[1] - starts[0] == pytest.approx(PERIOD)
    assert starts[-1] + PERIOD <= END * (1 + 1e-9)

    # a period before the edge holds no tone
    _, before = period_power_dbm(t, v, F0, EDGE - 2 * PERIOD, 50.0)
    assert before[0] == -math.inf


def test_rising_envelope():
    # 20 log10(1 - exp(-x / tau)) reaches -0.2 dB at x = 3.781 tau, and a period averages
    # its envelope, so the first period inside starts half a period earlier
    t, v = record(lambda since: 0.5 * (1 - np.exp(-since / TAU)))
    time, final = settling_time(t, v, F0, EDGE, 50.0, 0.2, 12, 50e-9)

    expected = TAU * math.log(1 / (1 - 10 ** (-0.2 / 20))) - PERIOD / 2
    assert time == pytest.approx(expected, abs=PERIOD)
    assert final == pytest.approx(10 * math.log10(2.5), abs=1e-3)


def test_falling_envelope():
    # 20 log10(1 + 0.5 exp(-x / tau)) falls to 0.2 dB at x = 3.066 tau
    t, v = record(lambda since: 0.5 * (1 + 0.5 * np.exp(-since / TAU)))
    time, _ = settling_time(t, v, F0, EDGE, 50.0, 0.2, 12, 50e-9)

    expected = TAU * math.log(0.5 / (10 ** (0.2 / 20) - 1)) - PERIOD / 2
    assert time == pytest.approx(expected, abs=PERIOD)


def test_late_dip_counts():
    # in tolerance from 80 ns, then 0.5 dB low for 10 ns from 150 ns after the edge
    def envelope(since):
        level = 0.5 * (1 - np.exp(-since / TAU))
        return np.where((since >= 150e-9) & (since < 160e-9), 0.5 * 10 ** (-0.5 / 20), level)

    t, v = record(envelope)
    time, _ = settling_time(t, v, F0, EDGE, 50.0, 0.2, 12, 50e-9)
    assert time == pytest.approx(160e-9, abs=PERIOD)


def test_settled_from_the_edge():
    t, v = record(lambda since: np.full_like(since, 0.2))
    time, _ = settling_time(t, v, F0, EDGE, 50.0, 0.2, 12, 50e-9)
    assert time == 0.0


def test_record_too_short():
    slow = 200e-9
    t, v = record(lambda since: 0.5 * (1 - np.exp(-since / slow)))
    with pytest.raises(ValueError, match="needed"):
        settling_time(t, v, F0, EDGE, 50.0, 0.2, 12, 50e-9)


def test_bad_inputs():
    t, v = record(lambda since: np.full_like(since, 0.5))

    with pytest.raises(ValueError, match="no tone"):
        settling_time(t, np.zeros_like(v), F0, EDGE, 50.0, 0.2, 12, 50e-9)
    with pytest.raises(ValueError, match="outside the record"):
        settling_time(t, v, F0, END + 1e-9, 50.0, 0.2, 12, 50e-9)
    with pytest.raises(ValueError, match="tolerance"):
        settling_time(t, v, F0, EDGE, 50.0, -0.2, 12, 50e-9)
    with pytest.raises(ValueError, match="shape"):
        settling_time(t, v[:-1], F0, EDGE, 50.0, 0.2, 12, 50e-9)

    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        settling_time(t, broken, F0, EDGE, 50.0, 0.2, 12, 50e-9)

    backwards = t.copy()
    backwards[[10, 11]] = backwards[[11, 10]]
    with pytest.raises(ValueError, match="increasing"):
        settling_time(backwards, v, F0, EDGE, 50.0, 0.2, 12, 50e-9)


def ramp(start, rise, high, end=40e-9, step=10e-12):
    t = np.arange(0.0, end + step / 2, step)
    return t, high * np.clip((t - start) / rise, 0.0, 1.0)


def test_rising_edge():
    # a 1 ns ramp to 1.32 V from 10 ns leaves 2 % after 20 ps and crosses half at 10.5 ns
    t, en = ramp(10e-9, 1e-9, 1.32)
    start, edge = rising_edge(t, en)
    assert start == pytest.approx(10.02e-9, abs=1e-12)
    assert edge == pytest.approx(10.5e-9, abs=1e-12)

    # a slower ramp moves the half crossing, not the start
    t, en = ramp(10e-9, 4e-9, 1.32)
    start, edge = rising_edge(t, en)
    assert start == pytest.approx(10.08e-9, abs=1e-12)
    assert edge == pytest.approx(12e-9, abs=1e-12)


def test_rising_edge_bad_inputs():
    t, en = ramp(10e-9, 1e-9, 1.32)

    with pytest.raises(ValueError, match="never rose"):
        rising_edge(t, 0.01 * en)
    with pytest.raises(ValueError, match="high from the start"):
        rising_edge(t, np.full_like(en, 1.32))
    with pytest.raises(ValueError, match="shape"):
        rising_edge(t, en[:-1])

    broken = en.copy()
    broken[-1] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        rising_edge(t, broken)
