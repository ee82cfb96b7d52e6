"""Tests of the schematic netlist that the KLayout LVS flow hands to netgen."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lvs_klayout", ROOT / "layout" / "lvs_klayout.py")
lvs_klayout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lvs_klayout)
CASE = ROOT / "tests" / "cases" / "lvs_string.spice"


def resistors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("R"):
            words = line.split()
            values = dict(word.split("=") for word in words[5:])
            found[tuple(words[1:3])] = (float(values["w"]), float(values["l"]))
    return found


def test_a_string_of_equal_resistors_becomes_one_of_their_summed_length():
    found = resistors(lvs_klayout.schematic_netlist(CASE, "lvs_string"))
    assert found[("A", "B")] == pytest.approx((10e-6, 6e-6))


def test_a_port_and_a_transistor_node_end_a_string():
    found = resistors(lvs_klayout.schematic_netlist(CASE, "lvs_string"))
    assert found[("C", "D")] == pytest.approx((10e-6, 2e-6))
    assert found[("D", "n3")] == pytest.approx((10e-6, 2e-6))
    assert found[("n3", "VSS")] == pytest.approx((5e-6, 2e-6))


def test_resistors_of_unequal_width_stay_apart():
    found = resistors(lvs_klayout.schematic_netlist(CASE, "lvs_string"))
    assert found[("E", "n4")] == pytest.approx((10e-6, 2e-6))
    assert found[("n4", "VSS")] == pytest.approx((5e-6, 3e-6))
    assert len(found) == 6


def test_the_inline_comment_is_not_read_as_a_model():
    text = lvs_klayout.schematic_netlist(CASE, "lvs_string")
    assert "reason" not in text
    assert "M1 n3 A VSS VSS sg13_lv_nmos" in text


def test_a_resistor_without_its_substrate_terminal_fails(tmp_path):
    case = tmp_path / "bad.spice"
    case.write_text(".subckt bad A B\nXR1 A B rppd w=10u l=2u\n.ends bad\n")
    with pytest.raises(lvs_klayout.LvsError):
        lvs_klayout.schematic_netlist(case, "bad")


def test_a_missing_subcircuit_fails():
    with pytest.raises(lvs_klayout.LvsError):
        lvs_klayout.schematic_netlist(CASE, "absent_string")


def test_a_dummy_with_every_terminal_on_one_net_leaves_the_layout_netlist(tmp_path):
    case = tmp_path / "layout.cir"
    case.write_text(".SUBCKT cell A VSS\n"
                    "M$1 VSS VSS VSS VSS sg13_lv_nmos L=2u W=4u\n"
                    "M$2 A A VSS VSS sg13_lv_nmos L=2u W=4u\n"
                    "R$3 VSS VSS VSS rppd w=10u l=2u ps=0u b=0 m=1\n"
                    ".ENDS cell\n")
    text = lvs_klayout.layout_netlist(case, "cell")
    assert "Mn2 A A VSS VSS" in text
    assert "Mn1" not in text and "Rn3" not in text
