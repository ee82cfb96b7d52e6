"""Tests of the combiner network figures on R, L and C networks solved by hand."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.network import (NAMES, differential_impedance, efficiency_limit_pct,
                             network_figures, shunt_equivalent)
from measure.spicedata import read_wrdata

CASES = Path(__file__).parent / "cases"
POST = Path(__file__).parent.parent / "bench" / "post_network.py"
F0 = 2.4e9
OMEGA = 2 * math.pi * F0

# network_a.sp by hand, 1 V differential at each primary.
# Primary 1: 100 ohm across, 1 pF per drain (0.5 pF across), and 50 ohm from P1P into the
# 50 ohm load, which draws 5 mA at P1P alone, so 2.5 mA of differential current.
Y_RC = 1 / 100 + 0.0025 + 1j * OMEGA * 0.5e-12
# Primary 2: 60 ohm and 2 nH across
Y_RL = 1 / 60 + 1 / (1j * OMEGA * 2e-9)
# 0.25 V on the load is 0.625 mW, against 6.25 mW and 8.333 mW into the primaries
EFFICIENCY_PCT = 100 * 0.625 / (6.25 + 25 / 3)


def case(name):
    return read_wrdata(CASES / f"network_{name}.txt", NAMES)


def test_resistor_network():
    figures = network_figures(case("a"), F0, 50.0)

    assert figures["eff_pct"] == pytest.approx(EFFICIENCY_PCT, rel=1e-6)
    assert complex(figures["z1_re_ohm"], figures["z1_im_ohm"]) == pytest.approx(1 / Y_RC, rel=1e-6)
    assert complex(figures["z2_re_ohm"], figures["z2_im_ohm"]) == pytest.approx(1 / Y_RL, rel=1e-6)
    assert figures["rp1_ohm"] == pytest.approx(80.0, rel=1e-6)
    assert figures["rp2_ohm"] == pytest.approx(60.0, rel=1e-6)

    # primary 1 is already capacitive by its own 1 pF per drain; 2 nH wants 2 / (w^2 L) per drain
    assert figures["ctune1_pf"] == pytest.approx(-1.0, rel=1e-6)
    assert figures["ctune2_pf"] == pytest.approx(2e12 / (OMEGA ** 2 * 2e-9), rel=1e-6)


def test_primaries_are_not_mixed_up():
    first = network_figures(case("a"), F0, 50.0)
    second = network_figures(case("b"), F0, 50.0)

    assert second["eff_pct"] == pytest.approx(first["eff_pct"], rel=1e-6)
    for quantity in ("z{}_re_ohm", "z{}_im_ohm", "rp{}_ohm", "ctune{}_pf"):
        assert second[quantity.format(1)] == pytest.approx(first[quantity.format(2)], rel=1e-6)
        assert second[quantity.format(2)] == pytest.approx(first[quantity.format(1)], rel=1e-6)
    assert first["z1_im_ohm"] < 0 < first["z2_im_ohm"]


def test_load_resistance_scales_efficiency():
    table = case("a")
    assert network_figures(table, F0, 25.0)["eff_pct"] == pytest.approx(2 * EFFICIENCY_PCT)


def test_differential_impedance_and_shunt_form():
    # 100 ohm across, fed +0.5 V and -0.5 V, is 100 ohm differential
    assert differential_impedance(0.5, -0.5, 0.01, -0.01) == pytest.approx(100.0)

    # 2 pF per drain is 1 pF across the port
    z = 1 / (1 / 50 + 1j * OMEGA * 1e-12)
    rp, c_tune = shunt_equivalent(z, F0)
    assert rp == pytest.approx(50.0)
    assert c_tune == pytest.approx(-2e-12)

    with pytest.raises(ValueError, match="no real power"):
        shunt_equivalent(1j * 50, F0)
    with pytest.raises(ValueError, match="no differential current"):
        differential_impedance(0.5, -0.5, 0.01, 0.01)


def test_efficiency_limit():
    # x = 3 gives 3 / (1 + 2)^2, x = 8 gives 8 / (1 + 3)^2
    assert efficiency_limit_pct(1.0, math.sqrt(3)) == pytest.approx(100 / 3)
    assert efficiency_limit_pct(0.5, math.sqrt(32)) == pytest.approx(50.0)
    assert efficiency_limit_pct(0.6, 8) == pytest.approx(66.119, abs=1e-3)
    with pytest.raises(ValueError):
        efficiency_limit_pct(1.2, 8)


def test_bad_tables(tmp_path):
    lines = (CASES / "network_a.txt").read_text().splitlines()

    missing = tmp_path / "missing.txt"
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(missing, NAMES)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:2] + [lines[2].replace("2.50000000e-01", "nan?")]) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        read_wrdata(garbled, NAMES)

    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:2] + [lines[2][:100]]) + "\n")
    with pytest.raises(ValueError, match="fields"):
        read_wrdata(cut, NAMES)

    no_output = tmp_path / "no_output.txt"
    no_output.write_text("\n".join(" ".join(line.split()[:-2]) for line in lines) + "\n")
    with pytest.raises(ValueError, match="v\\(out\\)"):
        read_wrdata(no_output, NAMES)


def test_bad_figures():
    table = case("a")

    off_frequency = {name: vector[[0, 2]] for name, vector in table.items()}
    with pytest.raises(ValueError, match="no point at"):
        network_figures(off_frequency, F0, 50.0)

    reversed_currents = {name: (-vector if name.startswith("i(") else vector)
                         for name, vector in table.items()}
    with pytest.raises(ValueError, match="no power into the network"):
        network_figures(reversed_currents, F0, 50.0)

    partial = dict(table)
    del partial["i(vd2n)"]
    with pytest.raises(ValueError, match="no vector"):
        network_figures(partial, F0, 50.0)

    broken = dict(table)
    broken["v(out)"] = np.full_like(table["v(out)"], np.nan)
    with pytest.raises(ValueError, match="non-finite"):
        network_figures(broken, F0, 50.0)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True,
                          text=True, check=False)


def test_post_script(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "post_network" in result.stderr

    (tmp_path / "network.txt").write_text((CASES / "network_a.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["eff_pct"]) == pytest.approx(EFFICIENCY_PCT, abs=1e-3)
    assert float(printed["rp1_ohm"]) == pytest.approx(80.0, abs=1e-3)
    assert float(printed["eff_limit_pct"]) == pytest.approx(66.119, abs=1e-3)
