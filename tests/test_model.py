"""Tests of the model's fitting and cascading on curves and networks with known answers."""

import math

import numpy as np
import pytest

from model.amplifier import Curve, Sweep, compression_point, spread_db
from model.network import Network

F0 = 2.4e9


def tanh_gain_db(pin_dbm):
    """Gain of a tanh limiter, Vout = tanh(Vin), with Pin = Vin^2 in a 1 ohm frame."""
    amplitude = np.sqrt(10 ** (np.asarray(pin_dbm) / 10))
    return 20 * np.log10(np.tanh(amplitude) / amplitude)


def tanh_1db_point(pin_reference_dbm):
    """Pin at which tanh(x)/x falls 1 dB under its value at the reference drive, by bisection."""
    x0 = math.sqrt(10 ** (pin_reference_dbm / 10))
    target = math.tanh(x0) / x0 * 10 ** (-1 / 20)
    low, high = 0.1, 2.0
    for _ in range(200):
        middle = (low + high) / 2
        if math.tanh(middle) / middle > target:
            low = middle
        else:
            high = middle
    return 20 * math.log10(low)


# compression

def test_tanh_compression_point():
    pin = np.arange(-25.0, 8.5, 1.5)
    pin_1db, gain = compression_point(pin, tanh_gain_db(pin))

    assert pin_1db == pytest.approx(tanh_1db_point(pin[0]), abs=0.03)
    assert gain == pytest.approx(tanh_gain_db(pin[:1])[0] - 1, abs=1e-9)


def test_compression_tracks_gain_offset():
    pin = np.arange(-25.0, 8.5, 1.5)
    pin_1db, gain = compression_point(pin, tanh_gain_db(pin) + 18.0)

    assert pin_1db == pytest.approx(tanh_1db_point(pin[0]), abs=0.03)
    assert gain == pytest.approx(17.0, abs=0.02)


def test_compression_after_expansion():
    # Class AB: gain rises 1.5 dB before it falls, and the 1 dB point is the first crossing
    # of the low-drive gain less 1 dB, on the falling side
    pin = np.array([-15.0, -10, -6, -3, -1, 1, 3, 5])
    gain = np.array([19.0, 19.8, 20.5, 19.9, 18.7, 17.4, 15.6, 13.7])
    pin_1db, value = compression_point(pin, gain)

    assert -1.0 < pin_1db < 1.0
    assert value == pytest.approx(18.0)


def test_no_compression_in_sweep_fails():
    pin = np.arange(-20.0, 0.0, 2.0)
    with pytest.raises(ValueError, match="before 1 dB"):
        compression_point(pin, np.full(pin.size, 20.0))


def test_curve_refuses_garbled_sweeps():
    with pytest.raises(ValueError, match="rise strictly"):
        Curve([0.0, 2.0, 1.0], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="not finite"):
        Curve([0.0, 1.0, 2.0], [1.0, float("nan"), 3.0])
    with pytest.raises(ValueError, match="two or more"):
        Curve([0.0], [1.0])
    with pytest.raises(ValueError, match="outside the sweep"):
        Curve([0.0, 1.0, 2.0], [1.0, 2.0, 3.0])(2.5)


def test_curve_passes_through_points():
    pin = np.array([-5.0, 0.0, 3.0, 5.0, 8.0])
    values = np.array([10.0, 14.0, 15.5, 16.0, 16.2])
    curve = Curve(pin, values)

    assert curve(5.0) == pytest.approx(16.0)
    assert 15.5 < curve(4.0) < 16.0


# network

def attenuator(loss_db, r_load=50.0):
    """One-port network: a matched resistive pad of loss_db into r_load, seen from a 50 ohm source.

    Input resistance is r_load, and the load voltage is a fraction 10^(-loss/20) of the input.
    """
    ratio = 10 ** (-loss_db / 20)
    # Series R1 and shunt R2 of an L-pad seen into a matched load would not stay matched, so
    # define the port by its admittance and transfer: all of the input power that the
    # transfer does not deliver is lost.
    return Network(F0, [[1 / r_load]], [ratio], r_load)


def test_network_known_loss():
    network = attenuator(3.0)
    v = np.array([[2.0 + 0j]])

    assert network.input_power_w(v)[0] == pytest.approx(0.5 * 4 / 50)
    assert network.efficiency(v)[0] == pytest.approx(10 ** (-0.3), rel=1e-9)
    assert 10 * math.log10(network.efficiency(v)[0]) == pytest.approx(-3.0, abs=1e-9)


def test_network_from_columns():
    # Two drains, 100 ohm each to ground and 200 ohm between them, load voltage halves each
    y = np.array([[1 / 100 + 1 / 200, -1 / 200], [-1 / 200, 1 / 100 + 1 / 200]])
    network = Network.from_columns(F0, [(y[:, 0], 0.5), (y[:, 1], -0.5)], 50.0)

    assert np.allclose(network.y, y)
    assert network.output_voltage(np.array([1.0, -1.0])) == pytest.approx(1.0)


def test_swapped_inputs_cancel():
    # Secondaries in series: reversing the second one's dots turns the sum into a difference
    right = Network(F0, np.diag([0.02, 0.02]), [0.5, 0.5], 50.0)
    reversed_dots = Network(F0, np.diag([0.02, 0.02]), [0.5, -0.5], 50.0)
    drive = np.array([1.0, 1.0])

    assert right.output_voltage(drive) == pytest.approx(1.0)
    assert abs(reversed_dots.output_voltage(drive)) == pytest.approx(0.0, abs=1e-12)


def test_unequal_inputs_in_both_orders():
    network = Network(F0, np.diag([0.02, 0.01]), [0.5, 0.25], 50.0)
    forward = network.output_voltage(np.array([1.0, 2.0]))
    backward = network.output_voltage(np.array([2.0, 1.0]))

    assert forward == pytest.approx(1.0)
    assert backward == pytest.approx(1.25)


def test_network_refuses_bad_shapes():
    with pytest.raises(ValueError, match="square"):
        Network(F0, [[1.0, 2.0]], [1.0], 50.0)
    with pytest.raises(ValueError, match="one element per port"):
        Network(F0, np.eye(2), [1.0], 50.0)
    with pytest.raises(ValueError, match="non-finite"):
        Network(F0, [[float("nan")]], [1.0], 50.0)
    with pytest.raises(ValueError, match="drain voltages"):
        Network(F0, np.eye(2), [1.0, 1.0], 50.0).output_voltage(np.ones(3))
    with pytest.raises(ValueError, match="no power"):
        Network(F0, [[0.0]], [1.0], 50.0).efficiency(np.array([1.0]))


# cascade

def test_sweep_cascade():
    # One drain behind the 3 dB network, driven 20 dB above the input with a 30 degree lag at the top
    network = attenuator(3.0)
    pin = np.array([-10.0, 0.0, 5.0])
    v_in = np.sqrt(8 * 100 * 1e-3 * 10 ** (pin / 10)) * np.exp(0j)
    v_drain = (10 * v_in * np.exp(-1j * np.radians([0.0, 10.0, 30.0])))[:, None]
    p_dc = np.full(3, 0.5)
    sweep = Sweep(pin, v_in, v_drain, p_dc, network)

    # |Vout| = 10 |Vin| 10^(-3/20) into 50 ohm, against |Vin|^2 / 800 available
    expected_gain = 10 * math.log10(100 * 10 ** (-0.3) * 800 / 100)
    assert sweep.gain_db == pytest.approx(np.full(3, expected_gain))
    assert sweep.am_pm_deg == pytest.approx([0.0, -10.0, -30.0])
    assert sweep.network_eff_pct == pytest.approx(np.full(3, 100 * 10 ** (-0.3)))
    pout_w = 1e-3 * 10 ** (sweep.pout_dbm / 10)
    pin_w = 1e-3 * 10 ** (pin / 10)
    assert sweep.pae_pct == pytest.approx(100 * (pout_w - pin_w) / 0.5)


def test_sweep_refuses_mismatched_tables():
    network = attenuator(1.0)
    pin = np.array([-10.0, 0.0])
    with pytest.raises(ValueError, match="sweep of 2 points"):
        Sweep(pin, np.ones(2), np.ones((3, 1)), np.ones(2), network)
    with pytest.raises(ValueError, match="no DC power"):
        Sweep(pin, np.ones(2), np.ones((2, 1)), np.array([1.0, 0.0]), network)
    with pytest.raises(ValueError, match="no drive"):
        Sweep(pin, np.array([1.0, 0.0]), np.ones((2, 1)), np.ones(2), network)


# spread

def test_spread_in_both_orders():
    assert spread_db([18.2, 17.1, 18.9]) == pytest.approx(1.8)
    assert spread_db([18.9, 17.1, 18.2]) == pytest.approx(1.8)
    assert spread_db([17.1, 18.9]) == pytest.approx(1.8)


def test_spread_refuses_missing_values():
    with pytest.raises(ValueError):
        spread_db([18.0])
    with pytest.raises(ValueError):
        spread_db([18.0, float("nan")])
