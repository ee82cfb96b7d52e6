#!/usr/bin/env python3
"""What the drawn cells of Jabex share: the kit's layers and cut rules, its PCells, the drawing
helpers, the strap arithmetic and the writing of circuit/pa_straps.spice.

Each drawn cell has a file of its own (layout/pa_cell.py, layout/pa_driver.py, layout/pa_bias.py);
layout/draw.py draws them all. Needs the Python that carries KLayout's module ($PYTHON_EXE), with
gdstk installed in it.
"""

import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
GDS_DIR = ROOT / "build" / "gds"
STRAPS = ROOT / "circuit" / "pa_straps.spice"

# GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
THICKOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
METAL_LAYER = dict(zip(METALS, [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]))

# Cuts: layer, size, space, space in arrays of more than 3 x 3, enclosure used here
CUTS = {
    "cont": (CONT, 0.16, 0.18, 0.20, 0.07),
    "via1": (VIA1, 0.19, 0.22, 0.29, 0.05),
    "via2": (VIA2, 0.19, 0.22, 0.29, 0.05),
    "via3": (VIA3, 0.19, 0.22, 0.29, 0.05),
    "via4": (VIA4, 0.19, 0.22, 0.29, 0.05),
    "tv1": (TOPVIA1, 0.42, 0.42, 0.42, 0.42),
    "tv2": (TOPVIA2, 0.90, 1.06, 1.06, 0.50),
}
CUT_BETWEEN = dict(zip(METALS[:-1], ["via1", "via2", "via3", "via4", "tv1", "tv2"]))

# Sheet resistance in ohm per square (SG13G2 Process Specification, section 2.13, target)
SHEET = {"M1": 0.110, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088, "TM1": 0.018, "TM2": 0.011}
# Resistance of one cut in ohm (section 2.14, target)
CUT_OHM = {"cont": 17.0, "via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "tv1": 2.2, "tv2": 1.1}
# Largest current in mA per um of width, or per cut (section 2.15)
DENSITY = {"M1": 1.0, "M2": 2.0, "M3": 2.0, "M4": 2.0, "M5": 2.0, "TM1": 15.0, "TM2": 16.0}
CUT_MA = {"cont": 0.3, "via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "tv1": 1.4, "tv2": 10.0}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class LayoutError(Exception):
    pass


# Kit PCells

# what a drawn device must hold for its PCell to count as drawn
MOS = [ACTIV, GATPOLY, CONT, METAL1]
MIM = [(36, 0), METAL5, TOPMETAL1]
POLY_RES = [(128, 0), GATPOLY, CONT]
PTAP = [ACTIV, CONT, PSD]
NTAP = [ACTIV, CONT, NWELL]


def load_kit():
    """Imports the kit's PCell library once and returns KLayout's db module.

    The library writes a preprocessed copy of its via-stack code into the temporary folder as it
    is imported, under a fixed name, so two layout runs at once on one machine would share that
    file. The import therefore runs with a temporary folder of this run's own.
    """
    python = KIT / "libs.tech" / "klayout" / "python"
    for folder in (python / "pycell4klayout-api" / "source" / "python", python):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import klayout.db as kdb
    sys.modules["pya"] = kdb
    if "sg13g2_pycell_lib" not in sys.modules:
        saved = tempfile.tempdir
        with tempfile.TemporaryDirectory(prefix="jabex-pcell-") as private:
            tempfile.tempdir = private
            try:
                import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
            finally:
                tempfile.tempdir = saved
    return kdb


def make_pcells(specs):
    """Draws each PCell with KLayout and returns gdstk cells by our own names.

    specs maps our name to (kit device, PCell parameters, layers that it must hold).
    """
    kdb = load_kit()

    layout = kdb.Layout()
    layout.dbu = 0.001
    for name, (device, params, needed) in specs.items():
        proxy = layout.create_cell(device, "SG13_dev", params)
        if proxy is None or proxy.bbox().empty():
            raise LayoutError(f"PCell {device} {params} drew nothing")
        for layer in needed:
            index = layout.find_layer(*layer)
            if index is None or kdb.Region(proxy.begin_shapes_rec(index)).is_empty():
                raise LayoutError(f"PCell {device} {params} has no {layer[0]}/{layer[1]}")
        fixed = layout.create_cell(name)
        fixed.copy_tree(proxy)

    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "pcells.gds"
        options = kdb.SaveLayoutOptions()
        options.select_all_cells()
        layout.write(str(path), options)
        library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    missing = [name for name in specs if name not in cells]
    if missing:
        raise LayoutError(f"PCells not written: {missing}")
    return cells



# Drawing

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise LayoutError(f"empty box on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, name, x0, y0, x1, y1):
        self.box(METAL_LAYER[name], x0, y0, x1, y1)

    def cuts(self, kind, x0, y0, x1, y1, pitch=None):
        """Centred array of cuts whose outlines lie inside the box; returns the count."""
        layer, size, space, dense, _ = CUTS[kind]
        width, height = x1 - x0, y1 - y0
        if pitch:
            px, py = pitch
        else:
            px = py = size + space
        nx = int((width - size) / px + 1e-6) + 1 if width >= size - 1e-6 else 0
        ny = int((height - size) / py + 1e-6) + 1 if height >= size - 1e-6 else 0
        if not pitch and nx > 3 and ny > 3 and dense > space:
            py = size + dense
            ny = int((height - size) / py + 1e-6) + 1
        if nx == 0 or ny == 0:
            raise LayoutError(f"no room for {kind} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        sx = snap((x0 + x1) / 2 - ((nx - 1) * px + size) / 2)
        sy = snap((y0 + y1) / 2 - ((ny - 1) * py + size) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * px, sy + j * py
                self.cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=layer[0], datatype=layer[1]))
        return nx * ny

    def stack(self, bottom, top, x0, y0, x1, y1, pitch=None):
        """Metal from bottom to top on one box, with every via array between; returns cut counts."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for level in levels:
            self.metal(level, x0, y0, x1, y1)
        counts = {}
        for lower in levels[:-1]:
            kind = CUT_BETWEEN[lower]
            margin = CUTS[kind][4]
            counts[kind] = self.cuts(kind, x0 + margin, y0 + margin, x1 - margin, y1 - margin, pitch)
        return counts

    def place(self, cell, x, y, mirror=False, rotation=0.0):
        if mirror:
            self.cell.add(gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(cell, (x, y), rotation=rotation))

    def pin(self, metal, name, x0, y0, x1, y1):
        layer = METAL_LAYER[metal]
        self.box(layer, x0, y0, x1, y1)
        self.box((layer[0], 2), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=25))
        self.labels.append(name)

    def write(self, path, ports):
        missing = sorted(set(ports) - set(self.labels))
        if missing:
            raise LayoutError(f"{self.cell.name}: ports without a label: {missing}")
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))
        if not path.exists() or path.stat().st_size == 0:
            raise LayoutError(f"{path} was not written")
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        print(f"{self.cell.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


# Resistance bookkeeping

def cut_ohm(counts):
    return sum(CUT_OHM[kind] / number for kind, number in counts.items())


def check_cuts(where, counts, current_ma):
    for kind, number in counts.items():
        if number * CUT_MA[kind] < current_ma:
            raise LayoutError(f"{where}: {number} {kind} for {current_ma:.1f} mA")


def check_width(where, metals, width, current_ma):
    capacity = sum(DENSITY[metal] for metal in metals) * width
    if capacity < current_ma:
        raise LayoutError(f"{where}: {width:.2f} um of {'+'.join(metals)} for {current_ma:.1f} mA")


def parallel_sheet(metals):
    return 1.0 / sum(1.0 / SHEET[metal] for metal in metals)


def ladder(taps, pin, sheet, width):
    """Power-equivalent resistance of a straight bus.

    taps are (position, share of the current) along the bus, pin the position where it leaves.
    Each segment carries the shares beyond it; the result is sum(R I^2) / I^2.
    """
    total = 0.0
    for side in (-1, 1):
        points = sorted((x for x, _ in taps if (x - pin) * side > 0), key=lambda x: abs(x - pin))
        position = pin
        for x in points:
            beyond = sum(share for tap, share in taps if (tap - pin) * side >= (x - pin) * side)
            total += abs(x - position) / width * sheet * beyond ** 2
            position = x
    return total


def finger_stripe(length, metals, widths, stripes):
    """A finger's source or drain stripes, fed along their length and left at one end."""
    conductance = sum(width / SHEET[metal] for metal, width in zip(metals, widths))
    return length / 3 / conductance / stripes


def write_straps(cell, driver):
    """Writes circuit/pa_straps.spice from the strap figures of pa_cell and pa_driver."""
    lines = [
        "* pa_straps: generated by layout/draw.py from the drawn pa_cell and pa_driver; do not edit",
        "* Strap and via resistance of the drawn cells, which the capacitance-only extraction leaves out.",
        "* Kit wire resistors (Rparasitic), R at 27 C from the SG13G2 Process Specification, sections 2.13",
        "* and 2.14 (target sheet and via values). Both power cells use the one layout. A drain element runs",
        "* from the fingers to the drain pin and includes the strap between the two devices of the stack.",
        "* The driver's bus figures count their M1 alone, so they are upper bounds.",
        ".subckt pa_straps DPA_CELL DNA_CELL DPB_CELL DNB_CELL DPA DNA DPB DNB VSSA_CELL VSSB_CELL VSSD_CELL "
        "VDDD_CELL VDD VSS",
    ]
    elements = [
        ("XRdpa", "DPA_CELL", "DPA", cell["DP"]),
        ("XRdna", "DNA_CELL", "DNA", cell["DN"]),
        ("XRdpb", "DPB_CELL", "DPB", cell["DP"]),
        ("XRdnb", "DNB_CELL", "DNB", cell["DN"]),
        ("XRssa", "VSSA_CELL", "VSS", cell["VSS"]),
        ("XRssb", "VSSB_CELL", "VSS", cell["VSS"]),
        ("XRssd", "VSSD_CELL", "VSS", driver["VSS"]),
        ("XRddd", "VDDD_CELL", "VDD", driver["VDD"]),
    ]
    for name, plus, minus, ohm in elements:
        if not 0 < ohm < 10:
            raise LayoutError(f"{name}: {ohm} ohm is out of range")
        lines.append(f"{name} {plus} {minus} Rparasitic R={ohm:.4f}")
    lines.append(".ends pa_straps")
    STRAPS.write_text("\n".join(lines) + "\n")


def run(name, draw):
    """Runs a layout script's entry, turning a layout, import or file error into its exit message."""
    try:
        draw()
    except (LayoutError, ImportError, OSError) as error:
        sys.exit(f"{name}: {error}")
