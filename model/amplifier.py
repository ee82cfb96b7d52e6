"""Driver and both cells as one nonlinear block, from its drive sweep at the primaries.

The sweep gives, at each available input power Pin, the phasor Vin of the source EMF, the
phasors V of the drain voltages and the DC power Pdc of the supplies. The network's H and Y
carry V to the load:

    Vout(Pin)   = H V(Pin)
    G(Pin)      = Pout(Pin) / Pin                            AM-AM, as gain in dB
    phi(Pin)    = arg(Vout / Vin) - arg at the lowest drive  AM-PM
    PAE(Pin)    = (Pout - Pin) / Pdc
    eta_n(Pin)  = Pout / (1/2 Re(V^H Y V))                   network efficiency

Between sweep points every curve is a shape-preserving cubic (PCHIP) in dB or degrees against
Pin in dBm, which passes through each point and adds no overshoot. The 1 dB compression point
is where G first falls 1 dB under its value at the lowest drive.
"""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq


def dbm(p_w):
    return 10.0 * np.log10(np.asarray(p_w, dtype=float) / 1e-3)


def watts(p_dbm):
    return 1e-3 * 10.0 ** (np.asarray(p_dbm, dtype=float) / 10.0)


class Curve:
    """PCHIP of values against Pin in dBm, held to the swept range."""

    def __init__(self, pin_dbm, values):
        pin = np.asarray(pin_dbm, dtype=float)
        values = np.asarray(values, dtype=float)
        if pin.ndim != 1 or pin.size < 2 or values.shape != pin.shape:
            raise ValueError(f"need two or more points of Pin and value, got {pin.shape} and {values.shape}")
        if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(values))):
            raise ValueError("a sweep point is not finite")
        if np.any(np.diff(pin) <= 0):
            raise ValueError("Pin must rise strictly through the sweep")
        self.pin = pin
        self.values = values
        self._fit = PchipInterpolator(pin, values, extrapolate=False)

    def __call__(self, pin_dbm):
        pin = np.asarray(pin_dbm, dtype=float)
        if np.any(pin < self.pin[0] - 1e-9) or np.any(pin > self.pin[-1] + 1e-9):
            raise ValueError(f"Pin {pin_dbm} dBm is outside the sweep, {self.pin[0]:.2f} to {self.pin[-1]:.2f} dBm")
        result = self._fit(np.clip(pin, self.pin[0], self.pin[-1]))
        return float(result) if np.ndim(result) == 0 else result


def compression_point(pin_dbm, gain_db, drop_db=1.0):
    """Pin and gain where the gain first falls drop_db under its value at the lowest drive."""
    curve = Curve(pin_dbm, gain_db)
    target = curve.values[0] - drop_db
    below = np.nonzero(curve.values <= target)[0]
    if below.size == 0:
        raise ValueError(f"the sweep ends at {curve.pin[-1]:.2f} dBm before {drop_db:g} dB of compression")
    upper = int(below[0])
    pin = brentq(lambda p: curve(p) - target, curve.pin[upper - 1], curve.pin[upper], xtol=1e-6)
    return pin, target


def unwrap_deg(phase_rad):
    return np.degrees(np.unwrap(np.asarray(phase_rad, dtype=float)))


class Sweep:
    """The block's drive sweep, cascaded with the network.

    pin_dbm: available input power at each point. v_in: source EMF phasors. v_drain: drain
    phasors, one row per point. p_dc_w: DC power of all supplies.
    """

    def __init__(self, pin_dbm, v_in, v_drain, p_dc_w, network):
        self.pin_dbm = np.asarray(pin_dbm, dtype=float)
        v_in = np.asarray(v_in, dtype=complex)
        v_drain = np.asarray(v_drain, dtype=complex)
        self.p_dc_w = np.asarray(p_dc_w, dtype=float)
        points = self.pin_dbm.size
        if v_in.shape != (points,) or v_drain.shape != (points, network.ports) or self.p_dc_w.shape != (points,):
            raise ValueError(f"sweep of {points} points has Vin {v_in.shape}, drains {v_drain.shape} "
                             f"and Pdc {self.p_dc_w.shape}")
        if np.any(self.p_dc_w <= 0):
            raise ValueError("a sweep point draws no DC power")
        if np.any(v_in == 0):
            raise ValueError("a sweep point has no drive")

        v_out = network.output_voltage(v_drain)
        self.pout_w = network.output_power_w(v_drain)
        if np.any(self.pout_w <= 0):
            raise ValueError("a sweep point delivers no output power")
        self.pout_dbm = dbm(self.pout_w)
        self.gain_db = self.pout_dbm - self.pin_dbm
        phase = unwrap_deg(np.angle(v_out / v_in))
        self.am_pm_deg = phase - phase[0]
        self.pae_pct = 100.0 * (self.pout_w - watts(self.pin_dbm)) / self.p_dc_w
        self.network_eff_pct = 100.0 * network.efficiency(v_drain)

        self.pout = Curve(self.pin_dbm, self.pout_dbm)
        self.pae = Curve(self.pin_dbm, self.pae_pct)

    def compression(self):
        """(Pin, gain) at 1 dB compression."""
        return compression_point(self.pin_dbm, self.gain_db)

    def at(self, pin_dbm):
        """Output power in dBm and PAE in % at one drive."""
        return self.pout(pin_dbm), self.pae(pin_dbm)


def spread_db(values_db):
    """Largest difference among the values, in dB."""
    values = [float(value) for value in values_db]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise ValueError(f"need two or more finite values, got {values_db}")
    return max(values) - min(values)
