"""Drain-supply points of a deck, and a bias voltage's shift between two of them."""

import math
import re
from pathlib import Path


def deck_param(path, name):
    """The number that a .param line of a SPICE deck gives to name, which must be set once."""
    text = Path(path).read_text()
    values = []
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        values += [value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line) if key.lower() == name.lower()]
    if len(values) != 1:
        raise ValueError(f"{path}: {name} is set {len(values)} times by .param, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"{path}: {name} = {values[0]} is not a plain number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} = {values[0]} is not finite")
    return value


def shift_pct(reference, value, floor):
    """Signed change of value against reference in percent, from a reference above floor."""
    for label, number in (("reference", reference), ("value", value)):
        if not math.isfinite(number):
            raise ValueError(f"the {label} {number} is not finite")
    if reference <= floor:
        raise ValueError(f"the reference {reference:.4g} V is at or under {floor:g} V, no running state")
    return 100.0 * (value / reference - 1.0)
