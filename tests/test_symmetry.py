"""Tests of the half-difference measurement."""

import math

import pytest

from measure.symmetry import half_difference_pct, worst_half_difference


def test_known_difference():
    # 102 against 98 is 4 % of their mean
    assert half_difference_pct(102.0, 98.0) == pytest.approx(4.0, abs=1e-12)
    # a factor of two between the halves is 66.7 %
    assert half_difference_pct(2.0, 1.0) == pytest.approx(200.0 / 3.0, abs=1e-9)


def test_order_and_sign_do_not_matter():
    assert half_difference_pct(1.0, 1.1) == pytest.approx(half_difference_pct(1.1, 1.0))
    # currents of the two halves are in antiphase, so their signs differ
    assert half_difference_pct(-0.05, 0.051) == pytest.approx(half_difference_pct(0.05, 0.051))
    assert half_difference_pct(complex(0, 3e-3), complex(0, -3.03e-3)) == pytest.approx(
        100 * 0.03e-3 / 3.015e-3)


def test_worst_pair_in_both_orders():
    pairs = {"drain_current": (1.00, 1.01), "drain_cap": (2.0, 2.1)}
    assert worst_half_difference(pairs) == (pytest.approx(100 * 0.1 / 2.05), "drain_cap")
    pairs = {"drain_cap": (2.0, 2.1), "drain_current": (1.00, 1.01)}
    assert worst_half_difference(pairs)[1] == "drain_cap"
    pairs = {"drain_cap": (2.0, 2.01), "drain_current": (1.0, 1.2)}
    assert worst_half_difference(pairs)[1] == "drain_current"


@pytest.mark.parametrize("a, b", [(math.nan, 1.0), (1.0, math.inf), (0.0, 0.0)])
def test_bad_values_fail(a, b):
    with pytest.raises(ValueError):
        half_difference_pct(a, b)


def test_no_pairs_fail():
    with pytest.raises(ValueError):
        worst_half_difference({})
