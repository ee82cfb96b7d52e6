"""Tests of the finger merge applied to Magic's extraction."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)
CASE = ROOT / "tests" / "cases" / "fingers.spice"


def merged_lines():
    return merge_fingers.merge(merge_fingers.joined(CASE.read_text()))


def instance(line):
    words = line.split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_fingers_merge_in_tens_with_areas_per_node():
    lines = [line for line in merged_lines() if line.startswith("XM")]
    assert len(lines) == 3
    nodes, values = instance(lines[0])
    assert nodes == ["D", "G", "S", "B", "sg13_hv_nmos"]
    assert float(values["w"]) == pytest.approx(100e-6)
    assert values["ng"] == "10"
    # X1 is drawn the other way round, so its 3.4 pF source area lands on D
    assert float(values["ad"]) == pytest.approx(9 * 1.9e-12 + 3.4e-12)
    assert float(values["as"]) == pytest.approx(10 * 1.9e-12)
    assert float(values["pd"]) == pytest.approx(9 * 10.38e-6 + 20.68e-6)

    nodes, values = instance(lines[1])
    assert values["ng"] == "2" and float(values["w"]) == pytest.approx(20e-6)
    nodes, values = instance(lines[2])
    assert nodes[-1] == "sg13_lv_nmos" and values["ng"] == "1"


def test_other_elements_are_kept():
    lines = merged_lines()
    assert "Cw0 D S 1.5e-13" in lines
    assert lines[0].startswith("*") and lines[1].startswith(".subckt")
    assert lines[-1].startswith(".ends")


def test_total_width_is_kept():
    total = sum(float(instance(line)[1]["w"]) for line in merged_lines()
                if line.startswith("XM") and "hv" in line)
    assert total == pytest.approx(120e-6)


@pytest.mark.parametrize("bad", [
    "X0 D G S sg13_hv_nmos ad=1.9p pd=10u as=1.9p ps=10u w=10u l=0.45u",
    "X0 D G S B sg13_hv_nmos ad=1.9p pd=10u as=1.9p w=10u l=0.45u",
    "X0 D G S B sg13_hv_nmos ad=1.9x pd=10u as=1.9p ps=10u w=10u l=0.45u",
    "X0 D G S B sg13_hv_nmos ad=1.9p pd=10u as=1.9p ps=10u w=10u l=0.45u ng=4",
])
def test_garbled_fingers_fail(bad):
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt cell D G S B", bad, ".ends cell"])


def test_no_transistors_fail():
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt cell A B", "C1 A B 1p", ".ends cell"])
