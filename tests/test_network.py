"""Tests of the combiner network figures on R, L and C networks solved by hand."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from measure.network import (GATE_NAMES, NAMES, capacitor_admittance, common_mode_figures,
                             corner_table, differential_impedance, drain_capacitance,
                             drain_impedances, efficiency_limit_pct, gate_capacitance_per_um,
                             gate_impedances, in_parallel, network_figures, read_csv_table,
                             resonance_hz, series_rc_admittance, shunt_equivalent,
                             impedance_peak)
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


# network_c.sp by hand, common mode: each drain is R and C to ground across L with 1 ohm in
# series, (R, L, C) below, and each gate is 2.7 nH in series with 2.1 pF, with 0.2 pF across.
F_CENTRE = 2.4417e9
DRAIN_PARTS = {"p1p": (200, 0.8e-9, 2e-12), "p1n": (250, 0.9e-9, 1.8e-12),
               "p2p": (300, 0.8e-9, 2.5e-12), "p2n": (150, 1e-9, 2e-12)}
R_SERIES = 1.0
# network_lv_nmos.csv at VB = 0.55 V, 1.1 fF/um over 600 um
C_GATE = 0.66e-12


def drain_z(drain, freq, c_extra):
    r, inductance, capacitance = DRAIN_PARTS[drain]
    omega = 2 * math.pi * freq
    return 1 / (1 / r + 1 / (R_SERIES + 1j * omega * inductance) + 1j * omega * (capacitance + c_extra))


def drain_resonance(drain, c_extra):
    # Im(Y) = 0 where w^2 = 1 / (L C) - (r / L)^2
    _, inductance, capacitance = DRAIN_PARTS[drain]
    return math.sqrt(1 / (inductance * (capacitance + c_extra)) - (R_SERIES / inductance) ** 2) / (2 * math.pi)


def gate_y(freq):
    omega = 2 * math.pi * freq
    return (1 / (1j * omega * 2.7e-9 + 1 / (1j * omega * 2.1e-12)) + 1j * omega * (0.2e-12 + C_GATE)
            + 1 / (85 + 1 / (1j * omega * 0.44e-12)))


def gate_resonance():
    return brentq(lambda freq: gate_y(freq).imag, 2.5e9, 5e9)


def case(name):
    return read_wrdata(CASES / f"network_{name}.txt", NAMES)


def loaded_drains(table, c_extra):
    freq = table["frequency"].real
    return freq, {drain: in_parallel(z, capacitor_admittance(freq, c_extra))
                  for drain, z in drain_impedances(table).items()}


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


def test_drain_common_mode():
    for c_extra in (0.0, 1.2e-12):
        freq, loaded = loaded_drains(case("c"), c_extra)
        figures = common_mode_figures(freq, loaded, F_CENTRE)

        # the worst drain by hand, highest |Z| at each frequency, resonance nearest f0
        for name, harmonic in (("f0", 1), ("2f0", 2)):
            worst = max((drain_z(drain, harmonic * F_CENTRE, c_extra) for drain in DRAIN_PARTS), key=abs)
            assert complex(figures[f"{name}_re"], figures[f"{name}_im"]) == pytest.approx(worst, rel=1e-6)
        nearest = min((drain_resonance(drain, c_extra) for drain in DRAIN_PARTS),
                      key=lambda value: abs(value - F_CENTRE))
        assert figures["resonance"] == pytest.approx(nearest, rel=1e-5)

    # with 1.2 pF the worst are p2n at f0, p1n at 2 f0 and p2n's resonance, 2.81 GHz
    assert complex(figures["f0_re"], figures["f0_im"]) == pytest.approx(drain_z("p2n", F_CENTRE, 1.2e-12), rel=1e-6)
    assert complex(figures["2f0_re"], figures["2f0_im"]) == pytest.approx(
        drain_z("p1n", 2 * F_CENTRE, 1.2e-12), rel=1e-6)
    assert figures["resonance"] == pytest.approx(2.809e9, rel=1e-3)
    assert figures["f0_im"] > 0 > figures["2f0_im"]


def test_worst_drain_in_both_orders():
    table = case("c")
    swapped = dict(table)
    for first, second in (("p1p", "p2n"), ("p1n", "p2p")):
        for one, two in ((f"v({first})", f"v({second})"), (f"i(vd{first[1:]})", f"i(vd{second[1:]})")):
            swapped[one], swapped[two] = table[two], table[one]

    freq, straight = loaded_drains(table, 1.2e-12)
    _, reordered = loaded_drains(swapped, 1.2e-12)
    assert reordered["p1p"] == pytest.approx(straight["p2n"])
    assert common_mode_figures(freq, reordered, F_CENTRE) == pytest.approx(
        common_mode_figures(freq, straight, F_CENTRE), rel=1e-12)


def test_gate_common_mode():
    table = read_wrdata(CASES / "network_c_gates.txt", GATE_NAMES)
    freq = table["frequency"].real
    load = capacitor_admittance(freq, C_GATE) + series_rc_admittance(freq, 85.0, 0.44e-12)
    loaded = {gate: in_parallel(z, load) for gate, z in gate_impedances(table).items()}
    figures = common_mode_figures(freq, loaded, F_CENTRE)

    assert complex(figures["f0_re"], figures["f0_im"]) == pytest.approx(1 / gate_y(F_CENTRE), rel=1e-6)
    assert complex(figures["2f0_re"], figures["2f0_im"]) == pytest.approx(1 / gate_y(2 * F_CENTRE), rel=1e-6)

    # the series resonance near 2.4 GHz is passed over, and the sweep's steps of f0 / 20
    # place the damped parallel one within 0.1 %
    assert figures["resonance"] == pytest.approx(gate_resonance(), rel=1e-3)
    assert figures["resonance"] > 3e9


def test_admittances():
    assert capacitor_admittance(1 / (2 * math.pi), 1e-12) == pytest.approx(1e-12j)
    # 1 / (w C) equal to R
    freq = 1 / (2 * math.pi * 50 * 1e-12)
    assert series_rc_admittance(freq, 50.0, 1e-12) == pytest.approx((1 + 1j) / 100)
    assert in_parallel(100.0, 0.01, 0.02j) == pytest.approx(1 / (0.02 + 0.02j))


def test_resonance_picks_the_highest_peak():
    freq = np.linspace(1e9, 6e9, 501)
    omega = 2 * np.pi * freq

    def tank(r, f_resonance):
        inductance = 1e-9
        capacitance = 1 / ((2 * math.pi * f_resonance) ** 2 * inductance)
        return 1 / (1 / r + 1 / (1j * omega * inductance) + 1j * omega * capacitance)

    # two tanks in series, one peak each, and a series resonance between them
    assert resonance_hz(freq, tank(100, 2e9) + tank(500, 4e9)) == pytest.approx(4e9, rel=0.05)
    assert resonance_hz(freq, tank(500, 2e9) + tank(100, 4e9)) == pytest.approx(2e9, rel=0.05)

    with pytest.raises(ValueError, match="no parallel resonance"):
        resonance_hz(freq, 1j * omega * 1e-9)
    with pytest.raises(ValueError, match="no point at"):
        common_mode_figures(freq, {"a": tank(100, 4e9)}, F_CENTRE)


def test_device_tables(tmp_path):
    drains = CASES / "network_cdrain.csv"
    assert drain_capacitance(drains, 1.5) == pytest.approx(1.2e-12)
    assert drain_capacitance(drains, 3.0) == pytest.approx(0.9e-12)
    assert drain_capacitance(drains, 2.25) == pytest.approx(1.05e-12)
    assert gate_capacitance_per_um(CASES / "network_lv_nmos.csv", 0.55) == pytest.approx(1.1e-15)
    with pytest.raises(ValueError, match="outside"):
        drain_capacitance(drains, 3.3)
    with pytest.raises(ValueError, match="outside"):
        gate_capacitance_per_um(CASES / "network_lv_nmos.csv", 0.45)

    (tmp_path / "cdrain_typ.csv").write_text(drains.read_text())
    assert corner_table(tmp_path, "cdrain", "typ") == tmp_path / "cdrain_typ.csv"
    with pytest.raises(ValueError, match="SIGNOFF_CORNER"):
        corner_table(tmp_path, "cdrain", "")
    with pytest.raises(ValueError, match="no such table"):
        corner_table(tmp_path, "cdrain", "slow_hot")

    lines = drains.read_text().splitlines()
    columns = ("vdrain_v", "cdrain_f")
    garbled = {
        "nan": ("non-finite", lines[:-1] + ["3,nan"]),
        "inf": ("non-finite", lines[:-1] + ["3,inf"]),
        "text": ("not numeric", lines[:-1] + ["3,0.9 pF"]),
        "short": ("fields", lines[:-1] + ["3"]),
        "header": ("no column cdrain_f", [line.replace("cdrain_f", "c_f") for line in lines]),
        "empty": ("no rows", lines[:3]),
        "falling": ("does not rise", lines[:3] + lines[4:2:-1] + lines[5:]),
    }
    for name, (message, text) in garbled.items():
        path = tmp_path / f"{name}.csv"
        path.write_text("\n".join(text) + "\n")
        with pytest.raises(ValueError, match=message):
            drain_capacitance(path, 1.5)
    with pytest.raises(ValueError, match="cannot read"):
        read_csv_table(tmp_path / "missing.csv", columns)


def run_post(folder, corner="typ", root=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_CORNER", None)
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, str(POST)], env=environment, cwd=root or folder,
                          capture_output=True, text=True, check=False)


def post_folder(root):
    gmid = root / "build" / "gmid"
    gmid.mkdir(parents=True)
    (gmid / "cdrain_typ.csv").write_text((CASES / "network_cdrain.csv").read_text())
    (gmid / "sg13_lv_nmos_typ.csv").write_text((CASES / "network_lv_nmos.csv").read_text())
    folder = root / "run"
    folder.mkdir()
    for target, source in (("network.txt", "network_a.txt"), ("network_cm.txt", "network_c.txt"),
                           ("network_gates.txt", "network_c_gates.txt"), ("network_op.txt", "network_c_op.txt")):
        (folder / target).write_text((CASES / source).read_text())
    return folder


def test_post_script(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "post_network" in result.stderr

    folder = post_folder(tmp_path)
    result = run_post(folder, root=tmp_path)
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert printed["eff_pct"] == pytest.approx(EFFICIENCY_PCT, abs=1e-3)
    assert printed["rp1_ohm"] == pytest.approx(80.0, abs=1e-3)
    assert printed["eff_limit_pct"] == pytest.approx(66.119, abs=1e-3)

    # drains with 1.2 pF at 1.5 V and 0.9 pF at 3 V
    for suffix, c_drain in (("1v5", 1.2e-12), ("3v0", 0.9e-12)):
        assert printed[f"cdrain_pf_{suffix}"] == pytest.approx(c_drain * 1e12)
        for name, harmonic in (("f0", 1), ("2f0", 2)):
            worst = max((drain_z(drain, harmonic * F_CENTRE, c_drain) for drain in DRAIN_PARTS), key=abs)
            assert printed[f"zcm_{name}_re_ohm_{suffix}"] == pytest.approx(worst.real, abs=2e-3)
            assert printed[f"zcm_{name}_im_ohm_{suffix}"] == pytest.approx(worst.imag, abs=2e-3)
        nearest = min((drain_resonance(drain, c_drain) for drain in DRAIN_PARTS),
                      key=lambda value: abs(value - F_CENTRE))
        assert printed[f"fcm_ghz_{suffix}"] == pytest.approx(nearest / 1e9, abs=2e-4)

    assert printed["vb_v"] == pytest.approx(0.55)
    assert printed["cgate_pf"] == pytest.approx(C_GATE * 1e12)
    for name, harmonic in (("f0", 1), ("2f0", 2)):
        z = 1 / gate_y(harmonic * F_CENTRE)
        assert printed[f"zgcm_{name}_re_ohm"] == pytest.approx(z.real, abs=2e-3)
        assert printed[f"zgcm_{name}_im_ohm"] == pytest.approx(z.imag, abs=2e-3)
    # the gates' figure is the peak of |Z|, found by hand here on gate_y
    peak = minimize_scalar(lambda f: -abs(1 / gate_y(f)), bounds=(3e9, 4.5e9), method="bounded",
                           options={"xatol": 1e3})
    assert printed["zgcm_max_ghz"] == pytest.approx(peak.x / 1e9, rel=1e-2)
    assert printed["zgcm_max_ohm"] == pytest.approx(-peak.fun, rel=1e-2)


def test_post_script_needs_its_corner(tmp_path):
    folder = post_folder(tmp_path)

    result = run_post(folder, corner=None, root=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_CORNER" in result.stderr

    result = run_post(folder, corner="slow_hot", root=tmp_path)
    assert result.returncode != 0
    assert "cdrain_slow_hot.csv" in result.stderr

    # the lv table alone missing fails too
    (tmp_path / "build" / "gmid" / "sg13_lv_nmos_typ.csv").unlink()
    result = run_post(folder, root=tmp_path)
    assert result.returncode != 0
    assert "sg13_lv_nmos_typ.csv" in result.stderr

    # a dead bias core leaves VB near 0 V
    post_folder(tmp_path / "dead")
    op = tmp_path / "dead" / "run" / "network_op.txt"
    op.write_text(op.read_text().replace("5.50000000e-01", "2.00000000e-03"))
    result = run_post(tmp_path / "dead" / "run", root=tmp_path / "dead")
    assert result.returncode != 0
    assert "not running" in result.stderr


def parallel_tank(freq, r, l, f_resonance):
    omega = 2 * np.pi * freq
    c = 1 / ((2 * np.pi * f_resonance) ** 2 * l)
    return 1 / (1 / r + 1 / (1j * omega * l) + 1j * omega * c)


def test_impedance_peak_of_a_tank():
    freq = np.linspace(1e9, 6e9, 5001)

    # a parallel R, L and C peaks at R exactly at 1 / (2 pi sqrt(L C))
    peak_hz, peak_ohm = impedance_peak(freq, parallel_tank(freq, 120.0, 1e-9, 3.1e9))
    assert peak_hz == pytest.approx(3.1e9, abs=1e6)
    assert peak_ohm == pytest.approx(120.0, rel=1e-4)


@pytest.mark.parametrize("resistances", [(200.0, 80.0), (80.0, 200.0)])
def test_impedance_peak_takes_the_highest(resistances):
    freq = np.linspace(1e9, 6e9, 5001)
    z = parallel_tank(freq, resistances[0], 1e-9, 2.0e9) + parallel_tank(freq, resistances[1], 0.5e-9, 5.0e9)

    # the tanks sit far apart, so each peak keeps its own R and frequency within a few %
    peak_hz, peak_ohm = impedance_peak(freq, z)
    assert peak_hz == pytest.approx(2.0e9 if resistances[0] > resistances[1] else 5.0e9, rel=0.03)
    assert peak_ohm == pytest.approx(max(resistances), rel=0.03)


def test_impedance_peak_at_an_end_and_bad_input():
    freq = np.linspace(1e9, 6e9, 501)

    # a capacitor alone is largest at the lowest frequency
    peak_hz, peak_ohm = impedance_peak(freq, 1 / (2j * np.pi * freq * 1e-12))
    assert peak_hz == pytest.approx(1e9)
    assert peak_ohm == pytest.approx(1 / (2 * np.pi * 1e9 * 1e-12))

    with pytest.raises(ValueError, match="three points"):
        impedance_peak(freq[:2], freq[:2])
    with pytest.raises(ValueError, match="non-finite"):
        impedance_peak(freq, np.where(freq > 3e9, np.inf, 1.0))
