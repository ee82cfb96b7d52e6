"""Tests of the netlist comparison behind make extract, on tables with known differences."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.equivalence import compare, current_error_pct, read_supplies, s_error_db

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OP = CASES / "equivalence_op.txt"
SP = CASES / "equivalence_sp.txt"


def scaled_op(tmp_path, name, vdd=1.0, vdd_pa=1.0):
    header, row = OP.read_text().splitlines()
    values = row.split()
    values[1] = f"{float(values[1]) * vdd:.10e}"
    values[2] = f"{float(values[2]) * vdd_pa:.10e}"
    path = tmp_path / name
    path.write_text(header + "\n " + "  ".join(values) + "\n")
    return path


def scaled_sp(tmp_path, name, columns, factor):
    """The S table with the named single-ended entries multiplied by a complex factor."""
    lines = SP.read_text().splitlines()
    header = lines[0].split()
    out = [lines[0]]
    for line in lines[1:]:
        values = [float(word) for word in line.split()]
        for column in columns:
            index = header.index(column)
            value = complex(values[index], values[index + 1]) * factor
            values[index], values[index + 1] = value.real, value.imag
        out.append(" " + "  ".join(f"{value:.10e}" for value in values))
    path = tmp_path / name
    path.write_text("\n".join(out) + "\n")
    return path


def test_identical_runs_agree_exactly():
    (current, _), (s_error, _, _) = compare(OP, SP, OP, SP)
    assert current == 0.0 and s_error == 0.0


def test_current_error_known_answer_in_both_orders(tmp_path):
    other = scaled_op(tmp_path, "a.txt", vdd_pa=1.002)
    current, supply = compare(OP, SP, other, SP)[0]
    assert current == pytest.approx(0.2, rel=1e-6) and supply == "i(vvdd_pa)"

    other = scaled_op(tmp_path, "b.txt", vdd=1.003, vdd_pa=1.001)
    current, supply = compare(OP, SP, other, SP)[0]
    assert current == pytest.approx(0.3, rel=1e-6) and supply == "i(vvdd)"

    other = scaled_op(tmp_path, "c.txt", vdd=0.5)
    assert compare(OP, SP, other, SP)[0][0] == pytest.approx(50.0, rel=1e-9)


def test_gain_error_known_answer(tmp_path):
    # s_3_1 and s_3_2 together scale the mixed-mode gain Ssd21 and nothing else
    other = scaled_sp(tmp_path, "gain.txt", ["s_3_1", "s_3_2"], 10 ** (0.1 / 20))
    s_error, name, _ = compare(OP, SP, OP, other)[1]
    assert s_error == pytest.approx(0.1, abs=1e-6) and name == "ssd21"

    other = scaled_sp(tmp_path, "double.txt", ["s_3_1", "s_3_2"], 2.0)
    assert compare(OP, SP, OP, other)[1][0] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_phase_counts_too():
    reference = np.array([[[0.5 + 0.0j]]])
    turned = reference * np.exp(1j * math.radians(1.0))
    expected = 20 * math.log10(1 + 2 * math.sin(math.radians(0.5)))
    assert s_error_db(reference, turned)[0, 0, 0] == pytest.approx(expected, rel=1e-9)


def test_worst_entry_is_picked_in_both_orders(tmp_path):
    both = scaled_sp(tmp_path, "one.txt", ["s_3_3"], 1.01)
    s_error, name, _ = compare(OP, SP, OP, both)[1]
    assert name == "sss22"
    both = scaled_sp(tmp_path, "two.txt", ["s_3_1", "s_3_2"], 1.03)
    s_error_two, name, _ = compare(OP, SP, OP, both)[1]
    assert name == "ssd21" and s_error_two > s_error

    reference = np.array([[[1.0, 1.0], [1.0, 1.0]]], dtype=complex)
    low_first = reference * np.array([[[1.01, 1.0], [1.0, 1.02]]])
    high_first = reference * np.array([[[1.02, 1.0], [1.0, 1.01]]])
    assert s_error_db(reference, low_first).max() == pytest.approx(s_error_db(reference, high_first).max())


def test_missing_garbled_and_mismatched_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        compare(OP, SP, tmp_path / "none.txt", SP)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(OP.read_text().replace("-5.8", "-5,8"))
    with pytest.raises(ValueError):
        read_supplies(garbled)
    two_rows = tmp_path / "two_rows.txt"
    two_rows.write_text(OP.read_text() + OP.read_text().splitlines()[1] + "\n")
    with pytest.raises(ValueError):
        read_supplies(two_rows)
    shorter = tmp_path / "short.txt"
    shorter.write_text("\n".join(SP.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(ValueError):
        compare(OP, SP, OP, shorter)
    with pytest.raises(ValueError):
        current_error_pct({"i(vvdd)": 0.0}, {"i(vvdd)": 1.0})


def test_command_fails_over_the_limit(tmp_path):
    for run, (op, sp) in {"same": (OP, SP), "off": (OP, scaled_sp(tmp_path, "x.txt", ["s_3_1", "s_3_2"],
                                                                    10 ** (0.06 / 20)))}.items():
        folder = tmp_path / run
        folder.mkdir()
        (folder / "equivalence_op.txt").write_text(op.read_text())
        (folder / "equivalence_sp.txt").write_text(sp.read_text())
    command = [sys.executable, str(ROOT / "bench" / "equivalence.py"), str(tmp_path / "same")]
    assert subprocess.run(command + [str(tmp_path / "same")], capture_output=True).returncode == 0
    assert subprocess.run(command + [str(tmp_path / "off")], capture_output=True).returncode != 0
    assert subprocess.run(command + [str(tmp_path / "missing")], capture_output=True).returncode != 0
