"""Tests of the supply and the drive for a wanted output power."""

import math

import numpy as np
import pytest

from model.control import drive_for_power, supply_for_power

SUPPLIES = [1.05, 1.2, 1.35, 1.5, 1.65]


def psat_of(supply):
    # Psat of an ideal stage follows 20 log of its drain supply
    return 18.0 + 20 * math.log10(supply / 1.5)


def test_supply_known_answer():
    psat = [psat_of(supply) for supply in SUPPLIES]
    assert supply_for_power(SUPPLIES, psat, psat_of(1.3)) == pytest.approx(1.3, abs=2e-3)
    assert supply_for_power(SUPPLIES, psat, psat_of(1.5)) == pytest.approx(1.5, abs=1e-6)
    assert supply_for_power(SUPPLIES, psat, psat[0]) == pytest.approx(1.05)


def test_supply_under_and_over_the_range():
    psat = [psat_of(supply) for supply in SUPPLIES]
    assert supply_for_power(SUPPLIES, psat, psat[0] - 0.01) is None
    with pytest.raises(ValueError, match="over"):
        supply_for_power(SUPPLIES, psat, psat[-1] + 0.01)


@pytest.mark.parametrize("supplies, psat", [
    (SUPPLIES, [14.0, 16.0, 15.0, 18.0, 19.0]),             # Psat falls once
    (SUPPLIES[::-1], [14.0, 16.0, 17.0, 18.0, 19.0]),       # supplies in the wrong order
    (SUPPLIES, [14.0, 16.0, math.nan, 18.0, 19.0]),
    (SUPPLIES, [14.0, 16.0, 17.0]),
    ([1.5], [18.0]),
])
def test_supply_garbled_fails(supplies, psat):
    with pytest.raises(ValueError):
        supply_for_power(supplies, psat, 16.5)


PIN = np.array([-15.0, -10.0, -6.0, -3.0, -1.0, 1.0, 3.0, 5.0, 6.5, 8.0])


def compressing(pin):
    # 20 dB of gain, soft limit at 18 dBm
    linear = 1e-3 * 10 ** ((pin + 20) / 10)
    limit = 1e-3 * 10 ** (18 / 10)
    return 10 * np.log10(linear / (1 + linear / limit) / 1e-3)


def test_drive_inside_the_sweep():
    pout = compressing(PIN)
    drive, extrapolated = drive_for_power(PIN, pout, 10.0)
    assert not extrapolated
    # 10 mW out under a 63.1 mW limit asks for 11.88 mW linear, so -9.25 dBm in
    target, limit = 1e-2, 1e-3 * 10 ** (18 / 10)
    assert drive == pytest.approx(10 * math.log10(target / (1 - target / limit) / 1e-3) - 20, abs=0.02)
    # the sweep points themselves
    assert drive_for_power(PIN, pout, pout[3])[0] == pytest.approx(-3.0, abs=1e-6)
    assert drive_for_power(PIN, pout, pout[0]) == (pytest.approx(-15.0), False)


def test_drive_under_the_sweep_from_the_small_signal_gain():
    pout = PIN + 20.0
    assert drive_for_power(PIN, pout, 0.0) == (pytest.approx(-20.0), True)
    # a gain of 17 dB at the lowest drive, whatever follows
    pout = compressing(PIN) - 3.0
    gain = pout[0] - PIN[0]
    assert drive_for_power(PIN, pout, -5.0) == (pytest.approx(-5.0 - gain), True)


def test_drive_over_the_sweep_fails():
    with pytest.raises(ValueError, match="over"):
        drive_for_power(PIN, compressing(PIN), 18.5)


@pytest.mark.parametrize("pin, pout", [
    (PIN, np.r_[5.0, 4.0, PIN[2:] + 20]),                    # Pout falls before the target
    (PIN[::-1], PIN[::-1] + 20),
    (PIN, np.r_[PIN[:-1] + 20, math.inf]),
    (PIN, PIN[:-2] + 20),
])
def test_drive_garbled_fails(pin, pout):
    with pytest.raises(ValueError):
        drive_for_power(pin, pout, 10.0)
