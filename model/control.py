"""Drain supply or drive for a wanted output power, from the model's curves."""

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model.amplifier import Curve


def _points(x, y, x_name, y_name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.size < 2 or y.shape != x.shape:
        raise ValueError(f"need two or more points of {x_name} and {y_name}, got {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"a point of {x_name} or {y_name} is not finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{x_name} must rise strictly")
    return x, y


def supply_for_power(supplies_v, psat_dbm, target_dbm):
    """VDD_PA at which Psat reaches target_dbm, or None when the target lies under the lowest supply.

    Psat must rise strictly with the supply, so that one supply gives each power.
    """
    supplies, psat = _points(supplies_v, psat_dbm, "VDD_PA", "Psat")
    if np.any(np.diff(psat) <= 0):
        raise ValueError("Psat does not rise strictly with VDD_PA")
    if target_dbm < psat[0]:
        return None
    if target_dbm > psat[-1]:
        raise ValueError(f"{target_dbm:g} dBm is over the {psat[-1]:.2f} dBm of the highest supply")
    fit = PchipInterpolator(supplies, psat)
    if target_dbm == psat[0]:
        return float(supplies[0])
    return float(brentq(lambda v: fit(v) - target_dbm, supplies[0], supplies[-1], xtol=1e-6))


def drive_for_power(pin_dbm, pout_dbm, target_dbm):
    """Available drive in dBm that gives target_dbm, and whether it lies under the sweep.

    Under the lowest drive the block is taken as linear, at the gain of that drive. Pout must
    rise strictly up to the first point that reaches the target.
    """
    pin, pout = _points(pin_dbm, pout_dbm, "Pin", "Pout")
    if target_dbm < pout[0]:
        return float(target_dbm - (pout[0] - pin[0])), True
    reached = np.nonzero(pout >= target_dbm)[0]
    if reached.size == 0:
        raise ValueError(f"{target_dbm:g} dBm is over the {pout.max():.2f} dBm of the sweep")
    upper = int(reached[0])
    if np.any(np.diff(pout[:upper + 1]) <= 0):
        raise ValueError("Pout does not rise strictly with Pin up to the target")
    if upper == 0:
        return float(pin[0]), False
    curve = Curve(pin, pout)
    return float(brentq(lambda p: curve(p) - target_dbm, pin[upper - 1], pin[upper], xtol=1e-6)), False
