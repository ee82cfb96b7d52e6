"""Power, PAE and window averages from transient records."""

import math

import numpy as np

# Least resampling density, points per period
_SAMPLES_PER_PERIOD = 256


def _window(t, f0, periods):
    """Check the record and return the start time of the last whole periods."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time must be a 1-D record of at least two points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ValueError("time must be finite and strictly increasing")
    if not f0 > 0:
        raise ValueError(f"f0 must be positive, got {f0}")
    if periods < 1 or periods != int(periods):
        raise ValueError(f"periods must be a whole number of at least 1, got {periods}")

    length = int(periods) / f0
    start = t[-1] - length
    # Allow for rounding when the record is exactly as long as the window
    if start < t[0] - 1e-9 * length:
        raise ValueError(f"record of {t[-1] - t[0]:.4g} s is shorter than {int(periods)} periods "
                         f"({length:.4g} s)")
    return max(start, t[0])


def _signal(t, y):
    y = np.asarray(y, dtype=float)
    if y.shape != np.shape(t):
        raise ValueError(f"signal has shape {y.shape}, time has {np.shape(t)}")
    if not np.all(np.isfinite(y)):
        raise ValueError("signal holds a non-finite value")
    return y


def _inside(t, f0, start, periods):
    """Check that a window of whole periods from start lies in the record."""
    t = np.asarray(t, dtype=float)
    _window(t, f0, periods)
    length = int(periods) / f0
    slack = 1e-9 * length
    if start < t[0] - slack or start + length > t[-1] + slack:
        raise ValueError(f"window {start:.4g} to {start + length:.4g} s lies outside the record "
                         f"{t[0]:.4g} to {t[-1]:.4g} s")
    return min(max(start, t[0]), t[-1] - length)


def tone_amplitude(t, y, f0, periods, order=1, start=None):
    """Complex peak amplitude A of the tone at order * f0 over whole periods of f0.

    The window is the last periods of the record, or the periods from start. The phase
    refers to t = 0, so the tone is Re(A exp(j 2 pi order f0 t)), and amplitudes of two
    windows can be subtracted.
    """
    if order < 1 or order != int(order):
        raise ValueError(f"order must be a whole number of at least 1, got {order}")
    if start is None:
        start = _window(t, f0, periods)
    else:
        start = _inside(t, f0, start, periods)
    y = _signal(t, y)
    t = np.asarray(t, dtype=float)

    end = start + int(periods) / f0
    raw_points = np.count_nonzero((t >= start) & (t <= end))
    count = max(_SAMPLES_PER_PERIOD * int(periods) * int(order), 2 * raw_points)
    grid = start + np.arange(count) * (int(periods) / f0 / count)
    samples = np.interp(grid, t, y)
    return complex(2.0 * np.mean(samples * np.exp(-2j * np.pi * order * f0 * grid)))


def fundamental_amplitude(t, y, f0, periods):
    """Complex peak amplitude A of the f0 tone over the last whole periods.

    The phase refers to t = 0, so the tone is Re(A exp(j 2 pi f0 t)).
    """
    return tone_amplitude(t, y, f0, periods)


def tone_power_dbm(t, v, f0, periods, r_load, order=1):
    """Power of the tone at order * f0 of voltage v in the resistor r_load, in dBm (-inf for none)."""
    if not r_load > 0:
        raise ValueError(f"load resistance must be positive, got {r_load}")
    amplitude = abs(tone_amplitude(t, v, f0, periods, order))
    if amplitude == 0:
        return -math.inf
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * r_load) / 1e-3)


def fundamental_power_dbm(t, v, f0, periods, r_load):
    """Power of the f0 tone of voltage v in the resistor r_load, in dBm (-inf for no tone)."""
    return tone_power_dbm(t, v, f0, periods, r_load)


def mean_over_window(t, y, f0, periods):
    """Time average of y over the last whole periods, trapezoid on the raw points."""
    start = _window(t, f0, periods)
    y = _signal(t, y)
    t = np.asarray(t, dtype=float)

    inside = t > start
    times = np.concatenate(([start], t[inside]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside]))
    area = np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2.0
    return float(area / (times[-1] - times[0]))


def resistor_power_w(t, v_a, v_b, resistance, f0, periods):
    """Mean power in a resistor between nodes a and b over the last whole periods."""
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, got {resistance}")
    difference = _signal(t, v_a) - _signal(t, v_b)
    return mean_over_window(t, difference ** 2, f0, periods) / resistance


def parting_pct(t, cells, f0, periods):
    """How far the halves and the cells of a push-pull stage part, in % of the wanted swing.

    cells holds one (positive drain, negative drain) pair of records per cell. The result is
    the largest of each cell's common-mode fundamental against its differential one, and the
    difference between the cells' differential fundamentals (as phasors) against their mean.
    """
    if len(cells) < 1:
        raise ValueError("no cells given")
    differential = []
    worst = 0.0
    for positive, negative in cells:
        positive, negative = _signal(t, positive), _signal(t, negative)
        wanted = fundamental_amplitude(t, positive - negative, f0, periods)
        if abs(wanted) == 0:
            raise ValueError("a cell has no differential fundamental")
        common = fundamental_amplitude(t, (positive + negative) / 2, f0, periods)
        worst = max(worst, 100.0 * abs(common) / abs(wanted))
        differential.append(wanted)
    mean = sum(abs(value) for value in differential) / len(differential)
    for first in differential:
        for second in differential:
            worst = max(worst, 100.0 * abs(first - second) / mean)
    return worst


def value_at_peaks(t, reference, signal, f0, periods):
    """Mean of signal at the maximum of reference in each of the last whole periods.

    The records are resampled on the same grid as fundamental_amplitude, so a peak
    between two time points is found to within a 256th of a period.
    """
    start = _window(t, f0, periods)
    reference = _signal(t, reference)
    signal = _signal(t, signal)
    t = np.asarray(t, dtype=float)

    count = _SAMPLES_PER_PERIOD
    values = []
    for period in range(int(periods)):
        grid = start + (period + np.arange(count) / count) / f0
        peak = int(np.argmax(np.interp(grid, t, reference)))
        values.append(float(np.interp(grid[peak], t, signal)))
    return float(np.mean(values))


def stack_peaks(t, stacks, f0, periods):
    """Peak drain-source voltages of the lower and upper devices of cascode stacks.

    stacks holds one (drain, middle) pair of records per stack, with the lower device's
    source at 0 V. Returns the highest middle voltage and the highest drain less middle
    over the last whole periods.
    """
    if len(stacks) < 1:
        raise ValueError("no stacks given")
    start = _window(t, f0, periods)
    inside = np.asarray(t, dtype=float) >= start
    lower = upper = -math.inf
    for drain, middle in stacks:
        drain, middle = _signal(t, drain), _signal(t, middle)
        lower = max(lower, float(np.max(middle[inside])))
        upper = max(upper, float(np.max(drain[inside] - middle[inside])))
    return lower, upper


def dc_power_w(t, supplies, f0, periods):
    """Summed DC power of the supplies over the last whole periods, the mean of -v*i for each.

    supplies maps a name to (voltage, current), with the current as ngspice's i(vname).
    ngspice counts it into the + terminal, so a supply that delivers power shows a
    negative current. The voltage can be a record or a constant.
    """
    if not supplies:
        raise ValueError("no supplies given")
    total = 0.0
    for name, (voltage, current) in supplies.items():
        try:
            current = _signal(t, current)
            voltage = _signal(t, np.broadcast_to(np.asarray(voltage, dtype=float), current.shape))
            total += mean_over_window(t, -voltage * current, f0, periods)
        except ValueError as error:
            raise ValueError(f"supply {name}: {error}") from None
    return total


def pae_pct(p_out_w, p_in_w, p_dc_w):
    """Power-added efficiency in percent, 100 (Pout - Pin) / Pdc."""
    if not p_dc_w > 0:
        raise ValueError(f"DC power must be positive, got {p_dc_w} W")
    return 100.0 * (p_out_w - p_in_w) / p_dc_w


def checked_drive_dbm(t, emf, f0, periods, r_source, expected_dbm, start=None):
    """Available power of the source EMF's f0 tone in dBm, which must read expected_dbm.

    A drive at another frequency than f0 reads low, so this also checks that a bench ran at
    the frequency its script assumes.
    """
    amplitude = abs(tone_amplitude(t, emf, f0, periods, start=start))
    if amplitude == 0:
        raise ValueError(f"no drive at {f0:.6g} Hz")
    level = 10.0 * math.log10(available_power_w(amplitude, r_source) / 1e-3)
    if abs(level - expected_dbm) > 0.05:
        raise ValueError(f"drive reads {level:.3f} dBm at {f0:.6g} Hz, not {expected_dbm} dBm")
    return level


def available_power_w(v_emf_peak, r_source):
    """Available power of a sinusoid of peak EMF v behind r_source, v^2 / (8 R)."""
    if not r_source > 0:
        raise ValueError(f"source resistance must be positive, got {r_source}")
    return v_emf_peak ** 2 / (8.0 * r_source)


def density_at(freqs, density, f0):
    """Magnitude of a .noise density at f0, linear between the sweep points around it."""
    freqs = np.real(np.asarray(freqs))
    if not freqs[0] <= f0 <= freqs[-1]:
        raise ValueError(f"noise sweep {freqs[0]:.4g} to {freqs[-1]:.4g} Hz misses {f0:.4g} Hz")
    return float(np.interp(f0, freqs, np.abs(density)))


def noise_dbm_per_hz(v_rms_per_rthz, r_load):
    """Noise density in dBm/Hz of a voltage density (V/sqrt(Hz)) across r_load."""
    if not r_load > 0:
        raise ValueError(f"load resistance must be positive, got {r_load}")
    if not v_rms_per_rthz > 0 or not math.isfinite(v_rms_per_rthz):
        raise ValueError(f"noise density must be positive and finite, got {v_rms_per_rthz}")
    return 10.0 * math.log10(v_rms_per_rthz ** 2 / r_load / 1e-3)
