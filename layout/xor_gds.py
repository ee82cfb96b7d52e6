#!/usr/bin/env python3
"""Compares two GDS files of one cell, flattened: the XOR of every layer and the port labels.

    $PYTHON_EXE layout/xor_gds.py OLD.gds NEW.gds

Prints each layer whose XOR is not empty, with its area, and each label found in one file only.
Exits 0 only when every XOR is empty and the labels agree. Used to show that a change to a layout
script moved nothing (or to list what moved).
"""

import sys

import klayout.db as kdb


def read(path):
    layout = kdb.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"xor_gds: {path} has {len(tops)} top cells")
    top = tops[0]
    shapes, labels = {}, set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = kdb.Region(top.begin_shapes_rec(index))
        region.merge()
        shapes[(info.layer, info.datatype)] = region
        for text in kdb.Texts(top.begin_shapes_rec(index)).each():
            labels.add((info.layer, info.datatype, text.string, text.x * layout.dbu, text.y * layout.dbu))
    return top.name, shapes, labels


def main(old, new):
    name_old, shapes_old, labels_old = read(old)
    name_new, shapes_new, labels_new = read(new)
    moved = 0
    if name_old != name_new:
        print(f"top cell {name_old} against {name_new}")
        moved += 1
    for key in sorted(set(shapes_old) | set(shapes_new)):
        xor = shapes_old.get(key, kdb.Region()) ^ shapes_new.get(key, kdb.Region())
        if not xor.is_empty():
            print(f"layer {key[0]}/{key[1]}: XOR area {xor.area() * 1e-6:.6f} um2")
            moved += 1
    for label in sorted(labels_old ^ labels_new):
        where = "old" if label in labels_old else "new"
        print(f"label {label[2]} on {label[0]}/{label[1]} at ({label[3]:.3f}, {label[4]:.3f}) only in the {where} file")
        moved += 1
    layers = len(set(shapes_old) | set(shapes_new))
    if moved:
        print(f"{name_new}: {moved} differences")
        return 1
    print(f"{name_new}: XOR empty on {layers} layers, {len(labels_new)} labels the same")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2]))
