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


def instances(lines=None):
    merged = merged_lines() if lines is None else merge_fingers.merge(lines)
    return [instance(line) for line in merged if line.startswith("XM")]


def test_identical_fingers_become_one_instance_of_m_single_fingers():
    nodes, values = instances()[0]
    assert nodes == ["D", "G", "S", "B", "sg13_hv_nmos"]
    assert values["m"] == "11" and values["ng"] == "1"
    assert float(merge_fingers.number(values["w"])) == pytest.approx(10e-6)
    # each finger keeps its own junction areas; m multiplies them in the model
    assert merge_fingers.number(values["ad"]) == pytest.approx(1.9e-12)
    assert merge_fingers.number(values["ps"]) == pytest.approx(10.38e-6)
    assert values["pre_layout"] == "0"


def test_a_finger_drawn_the_other_way_round_exchanges_its_areas_with_its_terminals():
    nodes, values = instances()[1]
    assert nodes == ["D", "G", "S", "B", "sg13_hv_nmos"]
    assert values["m"] == "1"
    assert merge_fingers.number(values["ad"]) == pytest.approx(3.4e-12)
    assert merge_fingers.number(values["pd"]) == pytest.approx(20.68e-6)
    assert merge_fingers.number(values["as"]) == pytest.approx(1.9e-12)
    assert merge_fingers.number(values["ps"]) == pytest.approx(10.38e-6)


def test_a_reversed_finger_with_the_same_areas_joins_the_others():
    merged = instances([
        ".subckt cell D G S B",
        "X0 D G S B sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u",
        "X1 S G D B sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u",
        ".ends cell",
    ])
    assert len(merged) == 1
    nodes, values = merged[0]
    assert nodes == ["D", "G", "S", "B", "sg13_hv_nmos"] and values["m"] == "2"
    assert merge_fingers.number(values["ad"]) == pytest.approx(1.9e-12)


def test_a_dummy_with_every_terminal_on_one_net_is_left_out():
    merged = instances([
        ".subckt cell D G S B",
        "X0 B B B B sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u",
        "X1 D G S B sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u",
        ".ends cell",
    ])
    assert [nodes for nodes, _ in merged] == [["D", "G", "S", "B", "sg13_lv_nmos"]]


def test_other_models_and_sizes_stay_apart():
    nodes, values = instances()[2]
    assert nodes == ["B", "G", "S", "B", "sg13_lv_nmos"]
    assert values["m"] == "1" and values["l"] == "0.13u"
    assert len(instances()) == 3


def test_total_width_is_kept():
    total = sum(merge_fingers.number(values["w"]) * int(values["m"])
                for nodes, values in instances() if nodes[-1] == "sg13_hv_nmos")
    assert total == pytest.approx(120e-6)


def test_no_merge_into_ng():
    assert all(values["ng"] == "1" for _, values in instances())


def test_other_elements_are_kept():
    lines = merged_lines()
    assert "Cw0 D S 1.5e-13" in lines
    assert lines[0].startswith("*") and lines[1].startswith(".subckt")
    assert lines[-1].startswith(".ends")


@pytest.mark.parametrize("bad", [
    "X0 D G S sg13_hv_nmos ad=1.9p pd=10u as=1.9p ps=10u w=10u l=0.45u",
    "X0 D G S B sg13_hv_nmos ad=1.9p pd=10u as=1.9p w=10u l=0.45u",
    "X0 D G S B sg13_hv_nmos ad=1.9x pd=10u as=1.9p ps=10u w=10u l=0.45u",
    "X0 D G S B sg13_hv_nmos ad=1.9p pd=10u as=1.9p ps=10u w=10u l=0.45u ng=4",
    "X0 D G S B sg13_hv_nmos ad=1.9p pd=10u as=1.9p ps=10u w=10u l=0.45u m=2",
])
def test_garbled_fingers_fail(bad):
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt cell D G S B", bad, ".ends cell"])


def test_no_transistors_fail():
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt cell A B", "C1 A B 1p", ".ends cell"])
