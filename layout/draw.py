#!/usr/bin/env python3
"""Draws every drawn cell of Jabex into build/gds/ and writes circuit/pa_straps.spice.

One file a cell: layout/pa_cell.py, layout/pa_driver.py and layout/pa_bias.py; what they share is in
layout/shared.py. Needs $PYTHON_EXE (KLayout's module and gdstk).
"""

import pa_bias
import pa_cell
import pa_driver
from shared import ROOT, STRAPS, run, write_straps


def main():
    cell = pa_cell.draw()
    driver = pa_driver.draw()
    write_straps(cell, driver)
    print(f"wrote {STRAPS.relative_to(ROOT)}")
    pa_bias.draw()


if __name__ == "__main__":
    run("draw", main)
