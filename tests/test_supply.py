"""Tests of the deck parameter reader and the bias shift."""

import pytest

from measure.supply import deck_param, shift_pct


def write(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    return path


def test_param_among_others(tmp_path):
    path = write(tmp_path, "* title\n.param en_init=1\n.PARAM vdd_pa_ref=1.5 vdd_pa_low = 1.05\nV1 a 0 {vdd_pa}\n")
    assert deck_param(path, "vdd_pa_low") == pytest.approx(1.05)
    assert deck_param(path, "vdd_pa_ref") == pytest.approx(1.5)


@pytest.mark.parametrize("text", [
    "* title\n.param vdd_pa_ref=1.5\n",                                # missing
    "* title\n.param vdd_pa_low=1.05\n.param vdd_pa_low=1.1\n",         # twice
    "* title\n.param vdd_pa_low={vdd_pa-0.4}\n",                       # an expression
    "* title\n* .param vdd_pa_low=1.05\n",                             # a comment
])
def test_param_missing_or_garbled_fails(tmp_path, text):
    with pytest.raises(ValueError):
        deck_param(write(tmp_path, text), "vdd_pa_low")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(OSError):
        deck_param(tmp_path / "none.sp", "vdd_pa_low")


def test_shift_sign_and_size():
    assert shift_pct(0.6, 0.66, 0.25) == pytest.approx(10.0)
    assert shift_pct(0.6, 0.54, 0.25) == pytest.approx(-10.0)
    # a dead core at the low supply reads as a full shift, never as none
    assert shift_pct(0.6, 0.004, 0.25) == pytest.approx(-99.33, abs=0.01)


@pytest.mark.parametrize("reference, value", [(0.004, 0.6), (0.0, 0.6), (float("nan"), 0.6), (0.6, float("nan"))])
def test_shift_without_running_reference_fails(reference, value):
    with pytest.raises(ValueError):
        shift_pct(reference, value, 0.25)
