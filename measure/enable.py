"""Turn-on time of an RF output, from its fundamental power period by period, and the enable edge."""

import math

import numpy as np

from measure.power import fundamental_power_dbm, tone_amplitude

# An enable below this fraction of its final value has not started to rise
_START_FRACTION = 0.02
# and one that ends below this voltage never rose
_HIGH_FLOOR = 0.25


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time must be a 1-D record of at least two points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ValueError("time must be finite and strictly increasing")
    if v.shape != t.shape:
        raise ValueError(f"signal has shape {v.shape}, time has {t.shape}")
    if not np.all(np.isfinite(v)):
        raise ValueError("signal holds a non-finite value")
    return t, v


def period_power_dbm(t, v, f0, start, r_load):
    """Power of the f0 tone of v in r_load for each whole period from start to the record's end.

    Returns the periods' start times and their powers in dBm (-inf for a period without tone).
    """
    t, v = _record(t, v)
    if not f0 > 0:
        raise ValueError(f"f0 must be positive, got {f0}")
    if not r_load > 0:
        raise ValueError(f"load resistance must be positive, got {r_load}")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")

    # allow for rounding when the record ends exactly on a period
    count = int(math.floor((t[-1] - start) * f0 * (1 + 1e-9)))
    if count < 1:
        raise ValueError(f"less than one period of {1 / f0:.4g} s after {start:.4g} s")

    starts = start + np.arange(count) / f0
    amplitude = np.array([abs(tone_amplitude(t, v, f0, 1, start=begin)) for begin in starts])
    with np.errstate(divide="ignore"):
        power = 10.0 * np.log10(amplitude ** 2 / (2.0 * r_load) / 1e-3)
    return starts, power


def settling_time(t, v, f0, t_edge, r_load, tolerance_db, final_periods, hold):
    """Time from t_edge until the fundamental power of v stays within tolerance_db of its final value.

    The final value is the power over the last final_periods of the record, and the power is
    judged one period at a time from t_edge. Returns (settling time, final power in dBm). The
    power must have held within the tolerance for at least hold seconds at the end of the
    record, or the record is too short to tell.
    """
    if not tolerance_db > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance_db} dB")
    starts, powers = period_power_dbm(t, v, f0, t_edge, r_load)
    final = fundamental_power_dbm(t, v, f0, final_periods, r_load)
    if not math.isfinite(final):
        raise ValueError("no tone at the end of the record")

    outside = np.flatnonzero(~(np.abs(powers - final) <= tolerance_db))
    settled = t_edge if outside.size == 0 else starts[outside[-1]] + 1.0 / f0
    end = starts[-1] + 1.0 / f0
    if end - settled < hold:
        raise ValueError(f"within {tolerance_db} dB for only the last {end - settled:.4g} s, "
                         f"{hold:.4g} s needed")
    return settled - t_edge, final


def _crossing(t, v, level):
    above = np.flatnonzero(v >= level)
    index = int(above[0])
    if index == 0:
        raise ValueError("EN is high from the start of the record")
    return float(np.interp(level, v[index - 1:index + 1], t[index - 1:index + 1]))


def rising_edge(t, en):
    """Times at which EN first leaves its low level (2 % of its final value) and crosses half of it.

    EN must start low and end high, its final value being the last sample.
    """
    t, en = _record(t, en)
    final = float(en[-1])
    if not final > _HIGH_FLOOR:
        raise ValueError(f"EN ends at {final:.3f} V, it never rose")
    return _crossing(t, en, _START_FRACTION * final), _crossing(t, en, final / 2)
