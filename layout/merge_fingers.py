#!/usr/bin/env python3
"""Merge the parallel single fingers of Magic's extraction into m-multiplied instances."""

import re
import sys
from collections import OrderedDict

# Only fingers that are the same in every respect, terminals and junction areas included, share
# an instance, and the instance is m single fingers. Never ng: the kit's lv model divides its
# outer fringe capacitance (cfrw) by ng, so an ng merge drops most of that gate capacitance.
# The kit's transistor is one symmetric PSP device, so a finger drawn the other way round is the
# same finger with drain and source exchanged along with their junction areas and perimeters, and
# each finger is written with its drain and source in one order before it is grouped. A dummy
# with all four terminals on one net carries no current and no charge, and is left out.
MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.I)
NUMBER = re.compile(r"([-+0-9.eE]+)(meg|[tgkmunpfa]?)$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18, "": 1.0}
GEOMETRY = ("w", "l", "ad", "pd", "as", "ps")


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def finger(line):
    """(name, drain, gate, source, body, model, values) of a single-finger transistor."""
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 5:
        raise ValueError(f"expected four nodes and a model: {line}")
    for key in GEOMETRY:
        if key not in values:
            raise ValueError(f"no {key} on: {line}")
        number(values[key])
    if values.get("ng", "1") not in ("1", "1.0") or values.get("m", "1") not in ("1", "1.0"):
        raise ValueError(f"not a single finger: {line}")
    return (words[0], *nodes, values)


def merge(lines):
    """The subcircuit's lines with identical parallel fingers merged into m-multiplied instances."""
    groups = OrderedDict()
    kept = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and any(MOS.fullmatch(word) for word in words[1:6]):
            _, drain, gate, source, body, model, values = finger(line)
            if drain == gate == source == body:
                continue
            if source < drain:
                drain, source = source, drain
                values = dict(values)
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            others = tuple(sorted((key, value) for key, value in values.items()
                                  if key not in GEOMETRY + ("ng", "m")))
            key = (model, drain, gate, source, body,
                   tuple(number(values[name]) for name in GEOMETRY), others)
            if key not in groups:
                groups[key] = {"count": 0, "values": values}
                kept.append(key)
            groups[key]["count"] += 1
        else:
            kept.append(line)
    if not groups:
        raise ValueError("no transistor fingers found")

    out, count = [], 0
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, drain, gate, source, body, _, others = item
        values = groups[item]["values"]
        geometry = " ".join(f"{name}={values[name]}" for name in GEOMETRY)
        extra = "".join(f" {name}={value}" for name, value in others)
        out.append(f"XM{count} {drain} {gate} {source} {body} {model} {geometry} ng=1 "
                   f"m={groups[item]['count']}{extra}")
        count += 1
    return out


def main(source, target):
    lines = joined(open(source).read())
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{source} holds no .subckt")
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.write("* fingers merged by m, by layout/merge_fingers.py\n" + "\n".join(merged) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
