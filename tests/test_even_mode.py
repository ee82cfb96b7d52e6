"""Tests of the common-mode disturbance decay and the common-mode share of a pair of drains."""

import numpy as np
import pytest

from measure.even_mode import common_mode_pct, disturbance_decay

F0 = 2.4e9
OMEGA = 2 * np.pi * F0
KICK = 10e-9
SEED_START = 10.5e-9


def record(end=25e-9, step=1e-12):
    return np.arange(0.0, end + step / 2, step)


def kicked(t, rate_per_ns, steady=0.01, seed=0.2, kick=KICK):
    """A steady common-mode tone, plus from the kick a tone that changes by rate each ns."""
    after = t >= kick
    envelope = np.where(after, seed * rate_per_ns ** ((t - kick) / 1e-9), 0.0)
    return 1.5 + steady * np.cos(OMEGA * t + 0.3) + envelope * np.sin(OMEGA * t) + 0.1 * np.cos(2 * OMEGA * t)


def test_decaying_disturbance():
    t = record()
    ratio, seed = disturbance_decay(t, kicked(t, 0.7), F0, KICK, SEED_START, 10e-9, 2)

    # the steady tone is taken away, so the ratio is that of the envelope over 10 ns
    assert ratio == pytest.approx(0.7 ** 10, rel=0.02)
    # the seed window runs from 0.5 ns to 0.92 ns after the kick
    assert seed == pytest.approx(0.2 * 0.7 ** (0.5 + 1 / 2.4), rel=0.02)


def test_growing_disturbance_reads_above_one():
    t = record()
    ratio, _ = disturbance_decay(t, kicked(t, 1.14), F0, KICK, SEED_START, 10e-9, 2)
    assert ratio == pytest.approx(1.14 ** 10, rel=0.02)
    assert ratio > 1


def test_steady_tone_alone_is_no_disturbance():
    t = record()
    with pytest.raises(ValueError, match="no common-mode"):
        disturbance_decay(t, kicked(t, 0.7, seed=0.0), F0, KICK, SEED_START, 10e-9, 2)


def test_windows_must_fit_and_follow():
    t = record(end=15e-9)
    common = kicked(t, 0.7)
    with pytest.raises(ValueError, match="outside the record"):
        disturbance_decay(t, common, F0, KICK, SEED_START, 10e-9, 2)
    with pytest.raises(ValueError, match="before the steady window"):
        disturbance_decay(t, common, F0, KICK, KICK - 1e-9, 1e-9, 2)
    with pytest.raises(ValueError, match="delay"):
        disturbance_decay(t, common, F0, KICK, SEED_START, 0.0, 2)
    broken = common.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        disturbance_decay(t, broken, F0, KICK, SEED_START, 1e-9, 2)


def test_common_mode_share():
    t = record(end=5e-9)
    positive = 1.5 + 1.0 * np.sin(OMEGA * t) + 0.02 * np.cos(OMEGA * t)
    negative = 1.5 - 1.0 * np.sin(OMEGA * t) + 0.02 * np.cos(OMEGA * t)

    # 20 mV of common mode against 2 V of differential swing
    assert common_mode_pct(t, positive, negative, F0, 4, 1e-9) == pytest.approx(1.0, rel=1e-3)
    assert common_mode_pct(t, negative, positive, F0, 4, 1e-9) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(ValueError, match="no differential"):
        common_mode_pct(t, positive, positive, F0, 4, 1e-9)
