#!/usr/bin/env python3
"""Merge the single-finger transistors of Magic's extraction into ten-finger instances."""

import re
import sys
from collections import OrderedDict

# Ten fingers is the drawn cascode unit. The kit's hv model adds its gate resistance once per
# instance, so each merged instance carries the resistance of one drawn unit.
FINGERS = 10
MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.I)
NUMBER = re.compile(r"([-+0-9.eE]+)(meg|[tgkmunpfa]?)$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18, "": 1.0}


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
    for key in ("w", "l", "as", "ad", "ps", "pd"):
        if key not in values:
            raise ValueError(f"no {key} on: {line}")
    if values.get("ng", "1") not in ("1", "1.0") or values.get("m", "1") not in ("1", "1.0"):
        raise ValueError(f"not a single finger: {line}")
    return (words[0], *nodes, values)


def merge(lines):
    """The subcircuit's lines with parallel fingers merged into ten-finger instances."""
    groups = OrderedDict()
    kept = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and any(MOS.fullmatch(word) for word in words[1:6]):
            name, drain, gate, source, body, model, values = finger(line)
            key = (model.lower(), values["l"], values["w"], values.get("pre_layout", ""),
                   gate, body, frozenset((drain, source)))
            groups.setdefault(key, []).append((drain, source, values))
            if len(groups[key]) == 1:
                kept.append(key)
        else:
            kept.append(line)
    if not groups:
        raise ValueError("no transistor fingers found")

    out, count = [], 0
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, length, width, pre_layout, gate, body, _ = item
        fingers = groups[item]
        for start in range(0, len(fingers), FINGERS):
            chunk = fingers[start:start + FINGERS]
            drain = chunk[0][0]
            source = chunk[0][1]
            area = {drain: 0.0, source: 0.0}
            perimeter = {drain: 0.0, source: 0.0}
            for this_drain, this_source, values in chunk:
                area[this_drain] += number(values["ad"])
                perimeter[this_drain] += number(values["pd"])
                area[this_source] += number(values["as"])
                perimeter[this_source] += number(values["ps"])
            total = number(width) * len(chunk)
            extra = f" pre_layout={pre_layout}" if pre_layout else ""
            out.append(f"XM{count} {drain} {gate} {source} {body} {model} w={total:.6g} l={length} "
                       f"ng={len(chunk)} ad={area[drain]:.6g} pd={perimeter[drain]:.6g} "
                       f"as={area[source]:.6g} ps={perimeter[source]:.6g}{extra}")
            count += 1
    return out


def main(source, target):
    lines = joined(open(source).read())
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{source} holds no .subckt")
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.write("* fingers merged by layout/merge_fingers.py\n" + "\n".join(merged) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
