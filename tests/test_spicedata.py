"""Tests of the wrdata reader on tables written by ngspice 45 (tests/cases/wrdata_cases.sp)."""

from pathlib import Path

import numpy as np
import pytest

from measure.spicedata import read_wrdata, single_value

CASES = Path(__file__).parent / "cases"


def test_transient_table():
    data = read_wrdata(CASES / "wrdata_tran.txt")

    assert list(data) == ["time", "v(rfout)", "v(vdd)", "i(vdd)"]
    assert data["time"].shape == (59,)
    assert data["time"][0] == 0.0 and data["time"][-1] == pytest.approx(0.5e-9)
    assert np.all(np.diff(data["time"]) > 0)
    assert data["v(vdd)"] == pytest.approx(np.full(59, 1.2))
    assert data["i(vdd)"] == pytest.approx(np.full(59, -2e-3))
    sine = 0.5 * np.sin(2 * np.pi * 2.4e9 * data["time"])
    assert np.max(abs(data["v(rfout)"] - sine)) < 1e-7


def test_op_table_has_dummy_scale():
    data = read_wrdata(CASES / "wrdata_op.txt")

    assert list(data) == ["vdd", "v(vdd)", "v(bias)", "i(vdd)"]
    assert data["v(bias)"] == pytest.approx([0.6])
    assert data["i(vdd)"] == pytest.approx([-2e-3])


def test_complex_table():
    data = read_wrdata(CASES / "wrdata_ac.txt")

    assert list(data) == ["frequency", "v(out)", "i(vin)"]
    assert data["frequency"].dtype == float
    assert data["v(out)"].dtype == complex
    lowpass = 1 / (1 + 2j * np.pi * data["frequency"] * 1e3 * 1e-9)
    assert data["v(out)"] == pytest.approx(lowpass, rel=1e-6)
    assert data["i(vin)"] == pytest.approx(-(1 - lowpass) / 1e3, rel=1e-6)


def test_names_are_selected_without_case():
    data = read_wrdata(CASES / "wrdata_tran.txt", ["I(VDD)", "time"])

    assert list(data) == ["i(vdd)", "time"]


def test_missing_vector():
    with pytest.raises(ValueError, match=r"wrdata_tran.txt:1: no vector v\(rfin\)"):
        read_wrdata(CASES / "wrdata_tran.txt", ["time", "v(rfin)"])


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def _garble(tmp_path, line_number, edit):
    """Copy the transient case with one line changed by edit."""
    lines = (CASES / "wrdata_tran.txt").read_text().splitlines()
    lines[line_number - 1] = edit(lines[line_number - 1])
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("line_number, edit, message", [
    (7, lambda line: line.replace("1.20000000e+00", "1.2O000000e+00"),
     r":7: '1.2O000000e\+00' is not a number"),
    (12, lambda line: line + " 0.0", ":12: 5 fields, the header has 4"),
    (3, lambda line: " ".join(line.split()[:3]), ":3: 3 fields, the header has 4"),
    (20, lambda line: line.replace("-2.00000000e-03", "nan"), ":20: 'nan' is not finite"),
    (60, lambda line: line.replace("-2.00000000e-03", "-inf"), ":60: '-inf' is not finite"),
    (1, lambda line: "0.0 1.0 2.0 3.0", ":1: no header"),
])
def test_garbled_table(tmp_path, line_number, edit, message):
    path = _garble(tmp_path, line_number, edit)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path)


def test_empty_and_header_only(tmp_path):
    empty = tmp_path / "empty.txt"
    for text in ("", "\n \n"):
        empty.write_text(text)
        with pytest.raises(ValueError, match="empty.txt:1: empty file"):
            read_wrdata(empty)

    header_only = tmp_path / "header.txt"
    header_only.write_text(" time v(out)\n")
    with pytest.raises(ValueError, match="header without data"):
        read_wrdata(header_only)


def test_repeated_name(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(" time v(a) v(b) v(a)\n 0.0 1.0 2.0 3.0\n")
    with pytest.raises(ValueError, match=r":1: vector v\(a\) appears twice"):
        read_wrdata(path)


def test_table_without_single_scale(tmp_path):
    # ngspice repeats the scale before every vector when wr_singlescale is not set
    path = tmp_path / "scales.txt"
    path.write_text(" frequency v(a) v(a) frequency v(b) v(b)\n"
                    " 1e9 0.5 -0.5 1e9 2.0 0.0\n"
                    " 2e9 0.25 0.0 2e9 1.0 1.0\n")
    data = read_wrdata(path)
    assert data["v(a)"] == pytest.approx([0.5 - 0.5j, 0.25])
    assert data["v(b)"] == pytest.approx([2.0, 1.0 + 1.0j])

    path.write_text(" time v(a) time v(b)\n 0.0 1.0 0.0 2.0\n 1.0 1.0 2.0 2.0\n")
    with pytest.raises(ValueError, match="differs from the scale"):
        read_wrdata(path)


def test_single_value_of_an_operating_point():
    table = {"v(vb)": np.array([0.5962]), "i(vvdd)": np.array([-2.5e-7])}
    assert single_value(table, "v(vb)", "op.txt") == pytest.approx(0.5962)
    assert single_value(table, "i(vvdd)", "op.txt") == pytest.approx(-2.5e-7)


@pytest.mark.parametrize("values", [np.array([]), np.array([0.59, 0.60])])
def test_single_value_of_a_sweep_or_empty_table_fails(values):
    with pytest.raises(ValueError, match="one expected"):
        single_value({"v(vb)": values}, "v(vb)", "op.txt")
