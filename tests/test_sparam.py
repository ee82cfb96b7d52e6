"""Tests of the mixed-mode conversion, mu, mu' and gain on networks solved by hand."""

import math

import numpy as np
import pytest

from measure.sparam import gain_db, mixed_mode_diff_se, mu, mu_prime, read_two_port, worst_mu

ROOT_HALF = 1 / math.sqrt(2)


def repeat(matrix, count=3):
    return np.repeat(np.asarray(matrix, dtype=complex)[None], count, axis=0)


def test_ideal_balun_is_a_through():
    # ngspice 45 gives exactly this matrix for a 2:1 coupled-inductor balun with k = 1
    balun = [[0.5, 0.5, ROOT_HALF],
             [0.5, 0.5, -ROOT_HALF],
             [ROOT_HALF, -ROOT_HALF, 0.0]]
    through = mixed_mode_diff_se(repeat(balun))
    assert through.shape == (3, 2, 2)
    assert through == pytest.approx(repeat([[0, 1], [1, 0]]), abs=1e-12)

    # swapping the + and - inputs inverts the transmission
    swapped = np.asarray(balun)[[1, 0, 2]][:, [1, 0, 2]]
    inverted = repeat([[0, -1], [-1, 0]])
    assert mixed_mode_diff_se(repeat(swapped)) == pytest.approx(inverted, abs=1e-12)


def test_differential_reference_is_twice_z0():
    # 100 ohm across ports 1 and 2 (z0 = 50) matches the 100 ohm differential port
    series = [[0.5, 0.5, 0.0],
              [0.5, 0.5, 0.0],
              [0.0, 0.0, 0.3]]
    result = mixed_mode_diff_se(repeat(series, 1))[0]
    assert result == pytest.approx(np.array([[0, 0], [0, 0.3]]), abs=1e-12)


def test_single_side_attenuator():
    # matched 3 dB path from port 1 to port 3, port 2 matched and isolated
    network = np.zeros((3, 3))
    network[0, 2] = network[2, 0] = ROOT_HALF
    result = mixed_mode_diff_se(repeat(network, 1))[0]
    assert result == pytest.approx(np.array([[0, 0.5], [0.5, 0]]), abs=1e-12)


def test_mu_of_matched_attenuator():
    attenuator = repeat([[0, ROOT_HALF], [ROOT_HALF, 0]])
    assert mu(attenuator) == pytest.approx([2.0] * 3)
    assert mu_prime(attenuator) == pytest.approx([2.0] * 3)


def test_mu_of_unilateral_networks():
    stable = repeat([[0.5, 0], [10, 0.25]], 1)
    assert mu(stable) == pytest.approx([4.0])
    assert mu_prime(stable) == pytest.approx([2.0])

    unstable = repeat([[0.5, 0], [10, 2.0]], 1)
    assert mu(unstable) == pytest.approx([0.5])
    assert mu_prime(unstable) == pytest.approx([-2.0])


def test_mu_of_bilateral_network():
    # D = -0.4, mu = 0.75 / (0.2 + 0.4), mu' = 1 / (0.5 + 0.4)
    network = repeat([[0.5, 0.2], [2.0, 0.0]], 1)
    assert mu(network) == pytest.approx([1.25])
    assert mu_prime(network) == pytest.approx([1 / 0.9])


def test_worst_mu_takes_least_of_both_sides():
    forward = [[0.5, 0.2], [2.0, 0.0]]
    reverse = [[0.0, 2.0], [0.2, 0.5]]
    attenuator = [[0, ROOT_HALF], [ROOT_HALF, 0]]
    freqs = [1e9, 2e9, 3e9]

    for network in (forward, reverse):
        s2 = np.stack([np.asarray(attenuator, complex), np.asarray(network, complex),
                       np.asarray(attenuator, complex)])
        assert worst_mu(freqs, s2) == pytest.approx((1 / 0.9, 2e9))


def test_worst_mu_finds_the_unstable_frequency():
    stable = np.asarray([[0, ROOT_HALF], [ROOT_HALF, 0]], complex)
    unstable = np.asarray([[0.5, 0], [10, 2.0]], complex)
    freqs = [1e9, 2e9, 3e9]

    assert worst_mu(freqs, np.stack([unstable, stable, stable])) == pytest.approx((-2.0, 1e9))
    assert worst_mu(freqs, np.stack([stable, stable, unstable])) == pytest.approx((-2.0, 3e9))


def test_gain_interpolates_in_db():
    s2 = np.zeros((2, 2, 2), complex)
    s2[:, 1, 0] = [10, -100j]
    freqs = [2e9, 3e9]

    assert gain_db(s2, freqs, 2e9) == pytest.approx(20.0)
    assert gain_db(s2, freqs, 3e9) == pytest.approx(40.0)
    assert gain_db(s2, freqs, 2.5e9) == pytest.approx(30.0)


def test_bad_inputs():
    s2 = repeat([[0, 0.5], [0.5, 0]], 2)
    with pytest.raises(ValueError, match="outside the sweep"):
        gain_db(s2, [2e9, 3e9], 3.1e9)
    with pytest.raises(ValueError, match="increasing"):
        gain_db(s2, [3e9, 2e9], 2.5e9)
    with pytest.raises(ValueError, match="frequencies for"):
        worst_mu([1e9], s2)
    with pytest.raises(ValueError, match="shape"):
        mixed_mode_diff_se(s2)

    s2[1, 0, 0] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        mu(s2)


def test_read_two_port_of_ideal_balun(tmp_path):
    # The table of an ideal balun from the differential input to port 3, written as
    # bench/sparam.sp writes it (real and imaginary column per vector)
    root = 1 / math.sqrt(2)
    s3 = np.array([[0, 0, root], [0, 0, -root], [root, -root, 0]], dtype=complex)
    names = [f"s_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3)]
    path = tmp_path / "sparam.txt"
    header = ["frequency"] + [name for name in names for _ in range(2)]
    lines = [" ".join(header)]
    for freq in (1e9, 2e9):
        values = [freq]
        for row in range(3):
            for column in range(3):
                values += [s3[row, column].real, s3[row, column].imag]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")

    freqs, s2 = read_two_port(path)
    assert freqs == pytest.approx([1e9, 2e9])
    assert s2[:, 1, 0] == pytest.approx([1, 1])
    assert s2[:, 0, 0] == pytest.approx([0, 0])


def test_read_two_port_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_two_port(tmp_path / "sparam.txt")
