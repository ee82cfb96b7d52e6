#!/usr/bin/env python3
"""LEF abstract of each drawn cell named, build/lef/CELL.lef from build/gds/CELL.gds."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from shared import GRID, METAL_LAYER, ROOT

# LEF name, GDS layer, minimum width and spacing in um (the kit's sg13g2_tech.lef)
METALS = [
    ("Metal1", METAL_LAYER["M1"][0], 0.16, 0.18),
    ("Metal2", METAL_LAYER["M2"][0], 0.20, 0.21),
    ("Metal3", METAL_LAYER["M3"][0], 0.20, 0.21),
    ("Metal4", METAL_LAYER["M4"][0], 0.20, 0.21),
    ("Metal5", METAL_LAYER["M5"][0], 0.20, 0.21),
    ("TopMetal1", METAL_LAYER["TM1"][0], 1.64, 1.64),
    ("TopMetal2", METAL_LAYER["TM2"][0], 2.00, 2.00),
]
DRAWN, PIN = 0, 2
TEXT = (25, 0)

ROLES = {
    "pa_cell": {
        "INP": "input", "INN": "input", "GP": "inout", "GN": "inout", "DP": "output", "DN": "output",
        "VDD_PA": "power", "VSS": "ground",
    },
    "pa_driver": {
        "INP": "input", "INN": "input", "OUTP": "output", "OUTN": "output", "VBN": "input", "VBIN": "input",
        "VDD": "power", "VSS": "ground",
    },
    "pa_bias": {
        "EN": "logic", "VB": "output", "VBN": "output", "VBIN": "output",
        "VDD": "power", "VDD_PA": "power", "VSS": "ground",
    },
}

# DIRECTION and USE of each role
LEF_ROLE = {
    "input": ("INPUT", "ANALOG"),
    "logic": ("INPUT", "SIGNAL"),
    "output": ("OUTPUT", "ANALOG"),
    "inout": ("INOUT", "ANALOG"),
    "power": ("INOUT", "POWER"),
    "ground": ("INOUT", "GROUND"),
}


class LefError(Exception):
    pass


def read_cell(path, name):
    if not path.is_file():
        raise LefError(f"{name}: no layout {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{name}: {path} can't be read: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{name}: {path} holds no cell {name}")
    if cell.bbox().empty():
        raise LefError(f"{name}: cell {name} in {path} is empty")
    return layout, cell


def region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def labels(layout, cell, layer):
    """Labels of the top cell on a metal, as (text, point) pairs."""
    found = []
    for datatype in TEXT:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            found.append((shape.text_string, shape.text_pos))
    return found


def pin_shapes(layout, cell, layer, point):
    """Pin polygons (datatype 2) of the top cell that hold a label's point, edges included.

    Subcells are left out because the kit's PCells mark their own terminals on datatype 2.
    """
    shapes = kdb.Region()
    index = layout.find_layer(layer, PIN)
    if index is None:
        return shapes
    for polygon in kdb.Region(cell.shapes(index)).each():
        if polygon.inside(point):
            shapes.insert(polygon)
    return shapes


def rectangles(shapes, where):
    boxes = []
    for polygon in shapes.merged().decompose_convex_to_region(kdb.Polygon.PO_any).each():
        if not polygon.is_box():
            raise LefError(f"{where}: shape {polygon} is not rectilinear")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def abstract(layout, cell, roles):
    """Frame, pins (port: [(metal, boxes)]) and obstructions ([(metal, boxes)]) in database units."""
    name = cell.name
    step = round(GRID / layout.dbu)
    bbox = cell.bbox()
    frame = kdb.Box(bbox.left // step * step, bbox.bottom // step * step,
                    -(-bbox.right // step) * step, -(-bbox.top // step) * step)

    pins = {port: {} for port in roles}
    others = set()
    obstructions = []
    for metal, layer, width, space in METALS:
        drawn = region(layout, cell, layer, DRAWN)
        marked = region(layout, cell, layer, PIN)
        pinned = kdb.Region()
        for text, point in labels(layout, cell, layer):
            if text not in roles:
                others.add(text)
                continue
            shapes = pin_shapes(layout, cell, layer, point)
            if shapes.is_empty():
                raise LefError(f"{name}: label {text} on {metal} at {point.to_dtype(layout.dbu)} "
                               "lies on no pin shape of the top cell")
            if not (shapes - drawn).is_empty():
                raise LefError(f"{name}: pin shape of {text} on {metal} is not all drawn metal")
            pins[text][metal] = (pins[text].get(metal, kdb.Region()) + shapes).merged()
            pinned += shapes

        ports = [port for port in pins if metal in pins[port]]
        for number, port in enumerate(ports):
            for other in ports[number + 1:]:
                if not pins[port][metal].interacting(pins[other][metal]).is_empty():
                    raise LefError(f"{name}: pin shapes of {port} and {other} touch on {metal}")

        # Gaps too narrow for a wire are filled, so the OBS takes fewer rectangles.
        metal_all = (drawn + marked).merged()
        if metal_all.is_empty():
            continue
        reach = round((width + 2 * space) / 2 / layout.dbu) - 1
        closed = metal_all.sized(reach).sized(-reach)
        blocked = (closed + metal_all).merged() - pinned
        if not blocked.is_empty():
            obstructions.append((metal, rectangles(blocked, f"{name} {metal}")))

    missing = [port for port, found in pins.items() if not found]
    if missing:
        raise LefError(f"{name}: no label on metal for {' '.join(missing)}")
    pins = {port: [(metal, rectangles(shapes, f"{name} {port}")) for metal, shapes in found.items()]
            for port, found in pins.items()}
    return frame, pins, obstructions, sorted(others)


def write_lef(path, name, layout, frame, pins, obstructions, roles):
    def um(value):
        text = f"{value * layout.dbu:.3f}".rstrip("0").rstrip(".")
        return "0" if text == "-0" else text

    def rect(box):
        return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"

    # Geometry keeps the GDS coordinates, in which the cells are drawn about x = 0, and ORIGIN
    # moves the lower-left corner to the placement point.
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {um(-frame.left)} {um(-frame.bottom)} ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(frame.width())} BY {um(frame.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for port, found in pins.items():
        direction, use = LEF_ROLE[roles[port]]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, boxes in found:
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {rect(box)}" for box in boxes]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal, boxes in obstructions:
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {rect(box)}" for box in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY"]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def parse_roles(words):
    roles = {}
    for word in words:
        port, _, role = word.partition("=")
        if not port or role not in LEF_ROLE:
            raise LefError(f"--port {word}: give NAME=ROLE, ROLE one of {' '.join(LEF_ROLE)}")
        roles[port] = role
    return roles


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds", help="folder of CELL.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "lef", help="folder of CELL.lef")
    parser.add_argument("--port", action="append", default=[], metavar="NAME=ROLE",
                        help="ports of a cell that has no entry here (input, output, inout, power, ground)")
    args = parser.parse_args()

    given = parse_roles(args.port)
    if given and len(args.cells) != 1:
        raise LefError("--port needs exactly one cell")
    for name in args.cells:
        roles = given or ROLES.get(name)
        if not roles:
            raise LefError(f"{name}: no port roles known, give them with --port")
        layout, cell = read_cell(args.gds / f"{name}.gds", name)
        frame, pins, obstructions, others = abstract(layout, cell, roles)
        path = args.out / f"{name}.lef"
        write_lef(path, name, layout, frame, pins, obstructions, roles)
        count = sum(len(boxes) for _, boxes in obstructions)
        print(f"{name}: {frame.width() * layout.dbu:.3f} x {frame.height() * layout.dbu:.3f} um, "
              f"{len(pins)} pins, {count} OBS rectangles -> {path}")
        if others:
            print(f"{name}: labels that are no port, left under OBS: {' '.join(others)}")


if __name__ == "__main__":
    try:
        main()
    except LefError as error:
        sys.exit(f"lef: {error}")
