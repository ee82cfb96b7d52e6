"""Tests of the power, efficiency and window measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from measure.power import (available_power_w, checked_drive_dbm, dc_power_w, density_at, fundamental_amplitude,
                           fundamental_power_dbm, mean_over_window, noise_dbm_per_hz, pae_pct,
                           parting_pct, resistor_power_w, stack_peaks, tone_amplitude,
                           tone_power_dbm, value_at_peaks)
from measure.spicedata import read_wrdata

F0 = 2.4e9
OMEGA = 2 * np.pi * F0


def uneven_time(periods=20, seed=7):
    """Time points with steps drawn between 0.2 and 1.8 ps, ending exactly at the last period."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 1.8e-12, size=int(periods / F0 / 1e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < periods / F0]
    return np.append(t, periods / F0)


def test_fundamental_with_harmonic_and_offset():
    t = uneven_time()
    v = 0.3 + 0.5 * np.sin(OMEGA * t + 0.4) + 0.2 * np.sin(3 * OMEGA * t)

    amplitude = fundamental_amplitude(t, v, F0, 10)
    assert amplitude == pytest.approx(0.5 * np.exp(1j * (0.4 - np.pi / 2)), abs=1e-4)

    # 0.5 V peak in 50 ohm is 2.5 mW
    expected = 10 * math.log10(2.5)
    assert fundamental_power_dbm(t, v, F0, 10, 50.0) == pytest.approx(expected, abs=0.002)


def test_fundamental_uses_the_last_periods():
    t = uneven_time()
    amplitude = np.where(t < 10 / F0, 1.0, 0.25)
    v = amplitude * np.cos(OMEGA * t)

    assert abs(fundamental_amplitude(t, v, F0, 10)) == pytest.approx(0.25, rel=1e-3)
    assert abs(fundamental_amplitude(t, v, F0, 20)) == pytest.approx(0.625, rel=1e-3)


def test_no_tone_is_minus_infinity():
    t = uneven_time(periods=2)
    assert fundamental_power_dbm(t, np.zeros_like(t), F0, 1, 50.0) == -math.inf


def test_mean_over_window():
    t = uneven_time()
    wave = 0.3 + 0.5 * np.sin(OMEGA * t + 0.4)
    assert mean_over_window(t, wave, F0, 10) == pytest.approx(0.3, abs=1e-5)

    # a ramp averages to its value at the middle of the window
    middle = t[-1] - 5 / F0
    assert mean_over_window(t, t, F0, 10) == pytest.approx(middle, rel=1e-12)


def test_dc_power_with_ngspice_sign():
    t = uneven_time()
    ripple = np.sin(2 * OMEGA * t)
    supplies = {
        "vdd": (1.2, np.full_like(t, -0.01)),
        "vdd_pa": (1.5 + 0.1 * ripple, -(0.1 + 0.02 * ripple)),
    }

    # 12 mW plus 150 mW plus the ripple product 0.1 * 0.02 / 2
    assert dc_power_w(t, supplies, F0, 10) == pytest.approx(0.163, rel=1e-4)


def test_dc_power_from_ngspice_table():
    data = read_wrdata(Path(__file__).parent / "cases" / "wrdata_tran.txt")
    supplies = {"vdd": (data["v(vdd)"], data["i(vdd)"])}

    assert dc_power_w(data["time"], supplies, F0, 1) == pytest.approx(2.4e-3, rel=1e-6)


def test_pae_and_available_power():
    assert pae_pct(0.05, 0.005, 0.15) == pytest.approx(30.0)
    assert pae_pct(0.005, 0.05, 0.15) == pytest.approx(-30.0)

    assert available_power_w(1.0, 50.0) == pytest.approx(2.5e-3)
    emf_for_5dbm = math.sqrt(8 * 50 * 10 ** (5 / 10) * 1e-3)
    assert 10 * math.log10(available_power_w(emf_for_5dbm, 50.0) / 1e-3) == pytest.approx(5.0)


@pytest.mark.parametrize("p_dc", [0.0, -0.1])
def test_pae_rejects_no_dc_power(p_dc):
    with pytest.raises(ValueError, match="DC power"):
        pae_pct(0.05, 0.005, p_dc)


def test_bad_resistances():
    t = uneven_time(periods=2)
    with pytest.raises(ValueError, match="source resistance"):
        available_power_w(1.0, 0.0)
    with pytest.raises(ValueError, match="load resistance"):
        fundamental_power_dbm(t, np.sin(OMEGA * t), F0, 1, -50.0)


def test_bad_records():
    t = uneven_time(periods=4)
    v = np.sin(OMEGA * t)

    with pytest.raises(ValueError, match="shorter than 5 periods"):
        fundamental_amplitude(t, v, F0, 5)
    with pytest.raises(ValueError, match="at least 1"):
        fundamental_amplitude(t, v, F0, 0)
    with pytest.raises(ValueError, match="whole number"):
        mean_over_window(t, v, F0, 1.5)

    repeated = t.copy()
    repeated[100] = repeated[99]
    with pytest.raises(ValueError, match="increasing"):
        fundamental_amplitude(repeated, v, F0, 2)

    broken = v.copy()
    broken[-3] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        fundamental_power_dbm(t, broken, F0, 2, 50.0)
    with pytest.raises(ValueError, match="supply vdd: signal holds a non-finite"):
        dc_power_w(t, {"vdd": (1.2, broken)}, F0, 2)
    with pytest.raises(ValueError, match="shape"):
        mean_over_window(t, v[:-1], F0, 2)


def test_record_exactly_one_window():
    t = uneven_time(periods=3)
    assert abs(fundamental_amplitude(t, np.cos(OMEGA * t), F0, 3)) == pytest.approx(1.0, rel=1e-3)


def test_noise_density_in_dbm_per_hz():
    # 1 nV/rtHz across 50 ohm is 2e-20 W/Hz, -167.0 dBm/Hz; 2 nV/rtHz is 6.02 dB more
    assert noise_dbm_per_hz(1e-9, 50.0) == pytest.approx(-166.990, abs=1e-3)
    assert noise_dbm_per_hz(2e-9, 50.0) - noise_dbm_per_hz(1e-9, 50.0) == pytest.approx(6.0206, abs=1e-4)
    assert noise_dbm_per_hz(1e-9, 25.0) == pytest.approx(-163.980, abs=1e-3)


@pytest.mark.parametrize("density, r_load", [(0.0, 50.0), (-1e-9, 50.0), (math.nan, 50.0), (1e-9, 0.0)])
def test_noise_density_rejects_bad_input(density, r_load):
    with pytest.raises(ValueError):
        noise_dbm_per_hz(density, r_load)


def test_value_at_peaks_follows_the_reference():
    t = uneven_time()
    gate = 0.55 + 0.6 * np.cos(OMEGA * t - 1.0)
    drain = 1.35 - 0.9 * np.cos(OMEGA * t - 1.0) + 0.1 * np.cos(2 * OMEGA * t)
    # the gate peaks at phase 1.0, where the drain is 1.35 - 0.9 + 0.1 cos(2.0)
    expected = 1.35 - 0.9 + 0.1 * np.cos(2.0)
    assert value_at_peaks(t, gate, drain, F0, 10) == pytest.approx(expected, abs=2e-3)

    # a reference of the opposite sign picks the other end of the swing
    assert value_at_peaks(t, -gate, drain, F0, 10) == pytest.approx(1.35 + 0.9 + 0.1 * np.cos(2.0), abs=2e-3)


def test_value_at_peaks_uses_the_last_periods():
    t = uneven_time()
    gate = np.cos(OMEGA * t)
    drain = np.where(t < 10 / F0, 2.0, 0.4) + 0 * t
    assert value_at_peaks(t, gate, drain, F0, 8) == pytest.approx(0.4, abs=1e-9)


def test_value_at_peaks_rejects_bad_records():
    t = uneven_time()
    with pytest.raises(ValueError):
        value_at_peaks(t, np.cos(OMEGA * t)[:-1], np.cos(OMEGA * t), F0, 4)
    with pytest.raises(ValueError):
        value_at_peaks(t, np.cos(OMEGA * t), np.full(t.shape, np.nan), F0, 4)
    with pytest.raises(ValueError):
        value_at_peaks(t[:50], np.cos(OMEGA * t[:50]), np.cos(OMEGA * t[:50]), F0, 4)


def test_noise_density_at_f0():
    freqs = np.array([2.3e9, 2.4e9, 2.5e9])
    density = np.array([1e-9, 3e-9, 5e-9]) * np.exp(1j * 0.7)

    assert density_at(freqs, density, 2.4e9) == pytest.approx(3e-9)
    assert density_at(freqs, density, 2.45e9) == pytest.approx(4e-9)
    with pytest.raises(ValueError, match="misses"):
        density_at(freqs, density, 2.6e9)


def test_resistor_power_of_a_known_difference():
    t = uneven_time()
    common = 1.5 + 1.2 * np.sin(OMEGA * t) + 0.3 * np.sin(2 * OMEGA * t)
    twin = common + 0.1 * np.sin(OMEGA * t + 0.7)
    # 0.1 V peak across 50 ohm is 0.1 mW, whichever node comes first
    assert resistor_power_w(t, twin, common, 50.0, F0, 12) == pytest.approx(1e-4, rel=1e-3)
    assert resistor_power_w(t, common, twin, 50.0, F0, 12) == pytest.approx(1e-4, rel=1e-3)
    assert resistor_power_w(t, twin, common, 25.0, F0, 12) == pytest.approx(2e-4, rel=1e-3)
    assert resistor_power_w(t, common, common, 50.0, F0, 12) == 0.0


def test_resistor_power_rejects_bad_input():
    t = uneven_time()
    v = np.sin(OMEGA * t)
    with pytest.raises(ValueError):
        resistor_power_w(t, v, v, 0.0, F0, 12)
    with pytest.raises(ValueError):
        resistor_power_w(t[:10], v[:10], v[:10], 50.0, F0, 12)


def push_pull(t, swing, common=0.0, phase=0.0):
    wanted = swing / 2 * np.sin(OMEGA * t + phase)
    shared = common * np.sin(OMEGA * t + 1.1) + 0.2 * np.cos(2 * OMEGA * t)
    return 1.5 + wanted + shared, 1.5 - wanted + shared


def test_parting_of_balanced_cells_is_zero():
    t = uneven_time()
    cell = push_pull(t, 2.0)
    assert parting_pct(t, [cell, cell], F0, 12) == pytest.approx(0.0, abs=1e-3)


def test_parting_sees_common_mode_in_either_cell():
    t = uneven_time()
    # 0.1 V of common mode on a 2 V differential swing is 5 %
    quiet, noisy = push_pull(t, 2.0), push_pull(t, 2.0, common=0.1)
    assert parting_pct(t, [noisy, quiet], F0, 12) == pytest.approx(5.0, rel=1e-3)
    assert parting_pct(t, [quiet, noisy], F0, 12) == pytest.approx(5.0, rel=1e-3)
    louder = push_pull(t, 2.0, common=0.2)
    assert parting_pct(t, [noisy, louder], F0, 12) == pytest.approx(10.0, rel=1e-3)


def test_parting_sees_cells_that_differ_in_swing_or_phase():
    t = uneven_time()
    # 2.2 V against 1.8 V is 0.4 V on a mean of 2 V, 20 %, in both orders
    assert parting_pct(t, [push_pull(t, 2.2), push_pull(t, 1.8)], F0, 12) == pytest.approx(20.0, rel=1e-3)
    assert parting_pct(t, [push_pull(t, 1.8), push_pull(t, 2.2)], F0, 12) == pytest.approx(20.0, rel=1e-3)
    # equal swings 0.1 rad apart differ by 2 sin(0.05) of the swing
    turned = parting_pct(t, [push_pull(t, 2.0), push_pull(t, 2.0, phase=0.1)], F0, 12)
    assert turned == pytest.approx(100 * 2 * math.sin(0.05), rel=1e-3)


def test_parting_rejects_bad_input():
    t = uneven_time()
    with pytest.raises(ValueError):
        parting_pct(t, [], F0, 12)
    flat = (np.full(t.size, 1.5), np.full(t.size, 1.5))
    with pytest.raises(ValueError):
        parting_pct(t, [flat], F0, 12)
    with pytest.raises(ValueError):
        parting_pct(t[:10], [push_pull(t[:10], 2.0)], F0, 12)


def test_harmonic_power_and_window_from_a_start():
    t = uneven_time()
    v = 0.3 + 1.0 * np.sin(OMEGA * t) + np.where(t < 10 / F0, 0.1, 0.05) * np.cos(3 * OMEGA * t + 0.2)

    # 0.05 V peak of the third harmonic in 50 ohm is 25 uW, -16.0 dBm, 26 dB under 1 V
    assert tone_power_dbm(t, v, F0, 10, 50.0, order=3) == pytest.approx(-16.021, abs=0.01)
    assert tone_power_dbm(t, v, F0, 10, 50.0, order=2) < -80
    assert tone_amplitude(t, v, F0, 4, order=3, start=2 / F0) == pytest.approx(0.1 * np.exp(0.2j), abs=1e-4)
    with pytest.raises(ValueError, match="outside the record"):
        tone_amplitude(t, v, F0, 4, start=17 / F0)
    with pytest.raises(ValueError, match="order"):
        tone_amplitude(t, v, F0, 4, order=0)


@pytest.mark.parametrize("swap", [False, True])
def test_stack_peaks(swap):
    t = uneven_time()
    wave = np.sin(OMEGA * t)
    first = (1.5 + 1.2 * wave, 0.6 + 0.3 * np.clip(wave, 0, None))
    second = (1.5 + 1.0 * wave, 0.5 + 0.5 * np.clip(wave, 0, None))
    stacks = [second, first] if swap else [first, second]

    lower, upper = stack_peaks(t, stacks, F0, 10)
    assert lower == pytest.approx(1.0, abs=1e-3)
    assert upper == pytest.approx(1.8, abs=1e-3)
    with pytest.raises(ValueError, match="no stacks"):
        stack_peaks(t, [], F0, 10)


def test_checked_drive():
    t = uneven_time()
    # 1 V peak EMF behind 100 ohm is 1.25 mW available, 0.97 dBm
    emf = np.sin(OMEGA * t)
    assert checked_drive_dbm(t, emf, F0, 10, 100.0, 0.97) == pytest.approx(0.9691, abs=1e-3)

    # the same drive read at the wrong frequency, or no drive, fails
    with pytest.raises(ValueError, match="drive reads"):
        checked_drive_dbm(t, emf, F0 * 1.035, 10, 100.0, 0.97)
    with pytest.raises(ValueError, match="drive reads"):
        checked_drive_dbm(t, 2 * emf, F0, 10, 100.0, 0.97)
    with pytest.raises(ValueError, match="no drive"):
        checked_drive_dbm(t, np.zeros_like(t), F0, 10, 100.0, 0.97)
