"""Differences between the two halves of a differential cell."""

import math


def half_difference_pct(first, second):
    """100 |a - b| / mean(|a|, |b|) for two magnitudes of the same quantity."""
    a, b = abs(first), abs(second)
    if not (math.isfinite(a) and math.isfinite(b)):
        raise ValueError(f"non-finite value: {first}, {second}")
    if a == 0 and b == 0:
        raise ValueError("both halves are zero")
    return 100.0 * abs(a - b) / ((a + b) / 2.0)


def worst_half_difference(pairs):
    """The largest half difference over named pairs, as (percent, name)."""
    if not pairs:
        raise ValueError("no pairs given")
    worst = max(((half_difference_pct(a, b), name) for name, (a, b) in pairs.items()),
                key=lambda item: item[0])
    return worst
