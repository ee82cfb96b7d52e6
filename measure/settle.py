"""Bias settling error against the running operating point."""

import os

import numpy as np

from measure.spicedata import read_wrdata, single_value

# Smallest final value that still defines a running state
_MIN_FINAL = 1e-3


def settle_error_pct(time, outputs, final, t_check, floor=_MIN_FINAL):
    """Worst settling error in percent, as (error, name), at t_check and at the record end.

    Each output is judged by the larger of its relative errors at t_check (interpolated)
    and at the last point, so a record that drifts off after t_check also fails. A final
    value below floor in magnitude means the operating point is not the running state.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be a 1-D record of at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ValueError("time must be finite and strictly increasing")
    if not time[0] <= t_check <= time[-1]:
        raise ValueError(f"t_check {t_check} s is outside the record {time[0]} to {time[-1]} s")
    if not outputs:
        raise ValueError("no outputs given")
    if set(outputs) != set(final):
        raise ValueError(f"outputs {sorted(outputs)} and final values {sorted(final)} differ")

    worst = (-1.0, "")
    for name in sorted(outputs):
        error = _error_pct(name, time, outputs[name], final[name], t_check, floor)
        if error > worst[0]:
            worst = (error, name)
    return worst


def _error_pct(name, time, values, target, t_check, floor):
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise ValueError(f"{name}: {values.shape} values for {time.size} time points")
    if not np.all(np.isfinite(values)) or not np.isfinite(target):
        raise ValueError(f"{name}: non-finite value")
    if abs(target) < floor:
        raise ValueError(f"{name}: final value {target} V is below {floor} V, no running state")

    at_check = float(np.interp(t_check, time, values))
    error = max(abs(at_check - target), abs(float(values[-1]) - target))
    return 100.0 * error / abs(target)


def settle_from_records(folder, nets, t_check, floor=_MIN_FINAL):
    """Running values and the worst settling error of a bias bench's two records.

    folder holds bias_op.txt (the running operating point) and bias_tran.txt (the start from EN
    low); nets maps each output's name to its vector in both. Returns (final values, error, name).
    """
    running = read_wrdata(os.path.join(folder, "bias_op.txt"), list(nets.values()))
    record = read_wrdata(os.path.join(folder, "bias_tran.txt"), ["time"] + list(nets.values()))
    final = {name: single_value(running, vector.lower(), "bias_op.txt") for name, vector in nets.items()}
    outputs = {name: record[vector.lower()] for name, vector in nets.items()}
    error, worst = settle_error_pct(record["time"], outputs, final, t_check, floor)
    return final, error, worst
