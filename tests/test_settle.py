"""Tests of the bias settling error."""

import math

import numpy as np
import pytest

from measure.settle import settle_error_pct, settle_from_records

TIME = np.linspace(0, 4e-6, 4001)


def test_exponential_settling():
    tau = 0.5e-6
    outputs = {"vbias": 0.8 * (1 - np.exp(-TIME / tau))}
    t_check = 2.0005e-6

    error, name = settle_error_pct(TIME, outputs, {"vbias": 0.8}, t_check)
    assert name == "vbias"
    assert error == pytest.approx(100 * math.exp(-t_check / tau), rel=1e-4)


def test_negative_final_value():
    outputs = {"vneg": np.full_like(TIME, -0.49)}
    error, name = settle_error_pct(TIME, outputs, {"vneg": -0.5}, 2e-6)
    assert (error, name) == (pytest.approx(2.0), "vneg")


def test_drift_after_check_fails():
    # settled at t_check, then pulled to 0.9 V by the end of the record
    drifting = np.where(TIME < 3e-6, 1.0, 1.0 - 0.1 * (TIME - 3e-6) / 1e-6)
    error, _ = settle_error_pct(TIME, {"vcas": drifting}, {"vcas": 1.0}, 2e-6)
    assert error == pytest.approx(10.0)


def test_worst_output_in_both_orders():
    small = np.full_like(TIME, 0.98)
    large = np.full_like(TIME, 0.95)
    final = {"va": 1.0, "vb": 1.0}

    error, name = settle_error_pct(TIME, {"va": small, "vb": large}, final, 2e-6)
    assert (error, name) == (pytest.approx(5.0), "vb")

    error, name = settle_error_pct(TIME, {"va": large, "vb": small}, final, 2e-6)
    assert (error, name) == (pytest.approx(5.0), "va")


@pytest.mark.parametrize("final", [0.0, 5e-4, -5e-4])
def test_no_running_state(final):
    with pytest.raises(ValueError, match="no running state"):
        settle_error_pct(TIME, {"vbias": np.zeros_like(TIME)}, {"vbias": final}, 2e-6)


def test_dead_core_under_the_floor():
    # a core that never starts: VB sits at 4 mV in the operating point and in the transient
    dead = {"vb": np.full_like(TIME, 4e-3)}
    assert settle_error_pct(TIME, dead, {"vb": 4e-3}, 2e-6)[0] == pytest.approx(0.0)
    with pytest.raises(ValueError, match="no running state"):
        settle_error_pct(TIME, dead, {"vb": 4e-3}, 2e-6, floor=0.25)


def test_bad_inputs():
    good = {"vbias": np.full_like(TIME, 0.5)}

    with pytest.raises(ValueError, match="outside the record"):
        settle_error_pct(TIME, good, {"vbias": 0.5}, 5e-6)
    with pytest.raises(ValueError, match="differ"):
        settle_error_pct(TIME, good, {"vbias": 0.5, "vcas": 0.9}, 2e-6)
    with pytest.raises(ValueError, match="non-finite"):
        settle_error_pct(TIME, good, {"vbias": math.nan}, 2e-6)

    broken = good["vbias"].copy()
    broken[-1] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        settle_error_pct(TIME, {"vbias": broken}, {"vbias": 0.5}, 2e-6)
    with pytest.raises(ValueError, match="values for"):
        settle_error_pct(TIME, {"vbias": broken[:-1]}, {"vbias": 0.5}, 2e-6)


def write_records(folder, final, tran):
    """bias_op.txt with one row and bias_tran.txt, as ngspice's wrdata writes them."""
    (folder / "bias_op.txt").write_text(" vdd              v(vb)            v(vbn)\n"
                                        f" 1.20000000e+00  {final[0]:.8e}  {final[1]:.8e}\n")
    rows = "".join(f" {t:.8e}  {a:.8e}  {b:.8e}\n" for t, a, b in tran)
    (folder / "bias_tran.txt").write_text(" time             v(vb)            v(vbn)\n" + rows)


def test_settling_from_the_records_of_a_bias_bench(tmp_path):
    # VB settled, VBN 3 % low at the check: the worst output is VBN, and both finals are read
    write_records(tmp_path, (0.6, 0.5), [(0.0, 0.0, 0.0), (3e-6, 0.6, 0.485), (4e-6, 0.6, 0.5)])
    final, error, name = settle_from_records(tmp_path, {"vb": "v(vb)", "vbn": "v(vbn)"}, 3e-6, 0.25)
    assert final == pytest.approx({"vb": 0.6, "vbn": 0.5})
    assert (name, error) == ("vbn", pytest.approx(3.0))


def test_settling_without_the_transient_record_fails(tmp_path):
    write_records(tmp_path, (0.6, 0.5), [(0.0, 0.0, 0.0), (4e-6, 0.6, 0.5)])
    (tmp_path / "bias_tran.txt").unlink()
    with pytest.raises((OSError, ValueError)):
        settle_from_records(tmp_path, {"vb": "v(vb)", "vbn": "v(vbn)"}, 3e-6, 0.25)
