"""Tests of the LEF writer (layout/lef.py) on a small GDS written here."""

import os
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
WRITER = ROOT / "layout" / "lef.py"
# The writer needs KLayout's module, which the project's venv lacks.
LAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")

M1, M2, M3 = 8, 10, 30
LEF_NAME = {M1: "Metal1", M2: "Metal2", M3: "Metal3"}
PORTS = ["--port", "A=input", "--port", "VSS=ground"]


# GDSII by hand

def record(kind, kind_of_data, data=b""):
    return struct.pack(">HBB", len(data) + 4, kind, kind_of_data) + data


def integers(*values):
    return struct.pack(f">{len(values)}h", *values)


def coordinates(*values):
    return struct.pack(f">{len(values)}i", *values)


def text(value):
    data = value.encode()
    return data + b"\0" * (len(data) % 2)


def real8(value):
    exponent = 0
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent + 64]) + int(round(value * 2 ** 56)).to_bytes(7, "big")


def nm(value):
    return int(round(value * 1000))


def boundary(layer, datatype, box):
    x0, y0, x1, y1 = (nm(value) for value in box)
    return (record(0x08, 0) + record(0x0D, 2, integers(layer)) + record(0x0E, 2, integers(datatype))
            + record(0x10, 3, coordinates(x0, y0, x1, y0, x1, y1, x0, y1, x0, y0)) + record(0x11, 0))


def label(layer, name, x, y):
    return (record(0x0C, 0) + record(0x0D, 2, integers(layer)) + record(0x16, 2, integers(25))
            + record(0x10, 3, coordinates(nm(x), nm(y))) + record(0x19, 6, text(name)) + record(0x11, 0))


def reference(name, x, y):
    return record(0x0A, 0) + record(0x12, 6, text(name)) + record(0x10, 3, coordinates(nm(x), nm(y))) + record(0x11, 0)


def structure(name, elements):
    date = integers(2024, 1, 1, 0, 0, 0) * 2
    return record(0x05, 2, date) + record(0x06, 6, text(name)) + b"".join(elements) + record(0x07, 0)


def library(structures):
    date = integers(2024, 1, 1, 0, 0, 0) * 2
    return (record(0x00, 2, integers(600)) + record(0x01, 2, date) + record(0x02, 6, text("test"))
            + record(0x03, 5, real8(1e-3) + real8(1e-9)) + b"".join(structures) + record(0x04, 0))


# The test cell: lower-left corner at (-5, -3), two pins, other metal in the top cell and in a subcell

PIN_VSS = (M1, (-5, -3, -3, -1))
PIN_A = (M2, (-1, 5, 1, 7))
OTHER = [
    (M1, (-5, -3, 5, -1)),       # VSS rail, the pin at its left end
    (M2, (-1, -1, 1, 7)),        # A's wire, the pin at its top
    (M3, (-4, 1, 4, 3)),
]
SUB = (M1, (0, 0, 2, 1))
SUB_AT = (2, 2)


def small_cell(with_label_a=True, with_pin_a=True):
    elements = [boundary(layer, 0, box) for layer, box in OTHER]
    elements += [boundary(PIN_VSS[0], 2, PIN_VSS[1]), label(M1, "VSS", -4, -2)]
    if with_pin_a:
        elements.append(boundary(PIN_A[0], 2, PIN_A[1]))
    if with_label_a:
        elements.append(label(M2, "A", 0, 6))
    elements.append(reference("sub", *SUB_AT))
    sub = [boundary(SUB[0], 0, SUB[1]), boundary(SUB[0], 2, SUB[1])]
    return library([structure("sub", sub), structure("tc", elements)])


def write(folder, data, name="tc"):
    (folder / f"{name}.gds").write_bytes(data)


def run(folder, *words):
    return subprocess.run([LAYOUT_PYTHON, str(WRITER), "--gds", str(folder), "--out", str(folder), *words],
                          capture_output=True, text=True)


# LEF reading

def parse(path):
    macro = {"pins": {}, "obs": {}}
    block, layer = None, None
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key in ("ORIGIN", "FOREIGN", "CLASS", "SYMMETRY"):
            macro[key] = words[1:]
        elif key == "SIZE":
            macro["SIZE"] = (float(words[1]), float(words[3]))
        elif key == "PIN":
            block = macro["pins"].setdefault(words[1], {"rects": {}})
        elif key in ("DIRECTION", "USE") and block is not None:
            block[key] = words[1]
        elif key == "OBS":
            block = {"rects": macro["obs"]}
        elif key == "LAYER":
            layer = block["rects"].setdefault(words[1], [])
        elif key == "RECT":
            layer.append(tuple(float(word) for word in words[1:5]))
    return macro


def covered(box, rects):
    """Whether the union of rects covers box, tested on every cell of their common grid."""
    xs = sorted({box[0], box[2], *(r[0] for r in rects), *(r[2] for r in rects)})
    ys = sorted({box[1], box[3], *(r[1] for r in rects), *(r[3] for r in rects)})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            x, y = (x0 + x1) / 2, (y0 + y1) / 2
            if not (box[0] < x < box[2] and box[1] < y < box[3]):
                continue
            if not any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in rects):
                return False
    return True


def overlap(a, b):
    return min(a[2], b[2]) - max(a[0], b[0]) > 0 and min(a[3], b[3]) - max(a[1], b[1]) > 0


@pytest.fixture
def macro(tmp_path):
    write(tmp_path, small_cell())
    result = run(tmp_path, "tc", *PORTS)
    assert result.returncode == 0, result.stderr
    return parse(tmp_path / "tc.lef")


def test_frame(macro):
    assert macro["CLASS"] == ["BLOCK"]
    assert macro["SIZE"] == (10.0, 10.0)
    assert macro["ORIGIN"] == ["5", "3"]
    assert macro["FOREIGN"] == ["tc", "0", "0"]


def test_pins_and_roles(macro):
    pins = macro["pins"]
    assert sorted(pins) == ["A", "VSS"]
    assert pins["VSS"]["rects"] == {"Metal1": [PIN_VSS[1]]}
    assert pins["A"]["rects"] == {"Metal2": [PIN_A[1]]}
    assert (pins["VSS"]["DIRECTION"], pins["VSS"]["USE"]) == ("INOUT", "GROUND")
    assert (pins["A"]["DIRECTION"], pins["A"]["USE"]) == ("INPUT", "ANALOG")


def test_obs_covers_other_metal_and_leaves_pins_free(macro):
    pins = {metal: rects for pin in macro["pins"].values() for metal, rects in pin["rects"].items()}
    sub = (SUB[1][0] + SUB_AT[0], SUB[1][1] + SUB_AT[1], SUB[1][2] + SUB_AT[0], SUB[1][3] + SUB_AT[1])
    for layer, box in OTHER + [(SUB[0], sub)]:
        metal = LEF_NAME[layer]
        assert covered(box, macro["obs"].get(metal, []) + pins.get(metal, [])), (metal, box)
    for metal, rects in pins.items():
        assert not any(overlap(pin, obs) for pin in rects for obs in macro["obs"].get(metal, []))
    assert set(macro["obs"]) == {"Metal1", "Metal2", "Metal3"}


def test_missing_label_fails(tmp_path):
    write(tmp_path, small_cell(with_label_a=False))
    result = run(tmp_path, "tc", *PORTS)
    assert result.returncode != 0
    assert "no label" in result.stderr and "A" in result.stderr
    assert not (tmp_path / "tc.lef").exists()


def test_label_without_pin_shape_fails(tmp_path):
    write(tmp_path, small_cell(with_pin_a=False))
    result = run(tmp_path, "tc", *PORTS)
    assert result.returncode != 0
    assert "label A" in result.stderr and "no pin shape" in result.stderr


def test_garbled_gds_fails(tmp_path):
    data = small_cell()
    write(tmp_path, data[:len(data) // 2])
    result = run(tmp_path, "tc", *PORTS)
    assert result.returncode != 0
    assert "can't be read" in result.stderr


def test_missing_gds_and_unknown_cell_fail(tmp_path):
    result = run(tmp_path, "tc", *PORTS)
    assert result.returncode != 0 and "no layout" in result.stderr
    write(tmp_path, small_cell())
    result = run(tmp_path, "tc")
    assert result.returncode != 0 and "no port roles" in result.stderr
    write(tmp_path, small_cell(), name="other")
    result = run(tmp_path, "other", *PORTS)
    assert result.returncode != 0 and "holds no cell other" in result.stderr
