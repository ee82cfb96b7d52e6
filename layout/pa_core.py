#!/usr/bin/env python3
"""Jabex drawn core: pa_cell and pa_driver from the SG13G2 PCells, and their strap resistances.

Needs the Python that carries KLayout's module ($PYTHON_EXE), with gdstk installed in it.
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

# Peak currents that the straps are sized for, in mA
CELL_PEAK = 85.0
DRIVER_PEAK = 15.0

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class LayoutError(Exception):
    pass


# Kit PCells

def make_pcells(specs):
    """Draws each PCell with KLayout and returns gdstk cells by our own names."""
    python = KIT / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
    import klayout.db as kdb
    sys.modules["pya"] = kdb
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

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


def pcell_specs():
    mos = [ACTIV, GATPOLY, CONT, METAL1]
    return {
        "lv_cs": ("nmos", {"w": "40u", "l": "0.13u", "ng": 8}, mos),
        "hv_cg": ("nmosHV", {"w": "100u", "l": "0.45u", "ng": 10}, mos + [THICKOX]),
        "lv_pair": ("nmos", {"w": "120u", "l": "0.13u", "ng": 24}, mos),
        "lv_tail": ("nmos", {"w": "575u", "l": "0.26u", "ng": 115}, mos),
        "mim_couple": ("cmim", {"w": f"{Cell.couple_side:g}u", "l": f"{Cell.couple_side:g}u"},
                       [(36, 0), METAL5, TOPMETAL1]),
        "mim_60": ("cmim", {"w": "60u", "l": "60u"}, [(36, 0), METAL5, TOPMETAL1]),
        "mim_75": ("cmim", {"w": "75u", "l": "75u"}, [(36, 0), METAL5, TOPMETAL1]),
        "rhigh_gc": ("rhigh", {"w": "1u", "l": "3.3u"}, [(128, 0), GATPOLY, CONT]),
        "hv_hold": ("pmosHV", {"w": "0.3u", "l": "10u", "ng": 1}, mos + [THICKOX, NWELL]),
        "rhigh_hold": ("rhigh", {"w": "0.5u", "l": "17u"}, [(128, 0), GATPOLY, CONT]),
        "tap_hold": ("ntap1", {"w": "1u", "l": "1u"}, [ACTIV, CONT, NWELL]),
        "rppd_term": ("rppd", {"w": "10u", "l": "1.65u"}, [(128, 0), GATPOLY, CONT]),
        "rppd_load": ("rppd", {"w": "10u", "l": "3u"}, [(128, 0), GATPOLY, CONT]),
        "tap_row": ("ptap1", {"w": "8u", "l": "0.8u"}, [ACTIV, CONT, PSD]),
        "tap_bus": ("ptap1", {"w": "8u", "l": "3u"}, [ACTIV, CONT, PSD]),
        "tap_side": ("ptap1", {"w": "2u", "l": "22u"}, [ACTIV, CONT, PSD]),
    }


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


# pa_cell

class Cell:
    """Floor plan of pa_cell, in um, with the vertical axis at x = 0."""
    pitch = 10.0            # one column: a common-source unit under two cascode units
    columns = 15            # per half
    channel = 10.0          # half-width of the central channel where the paired nets cross
    edge = channel + columns * pitch

    # common-source row
    lv_width = 4.38
    lv_stripes = 9
    lv_pitch = 0.51
    vss = (-11.0, -1.0)
    vss_tm1 = (-9.5, -1.5)
    gate_bar = (5.27, 5.53)
    gate_poly = (5.18, 5.62)
    gate_cont = (5.32, 5.48)
    gate_pad = (5.2, 5.8)
    gate_m5 = (0.2, 3.2)
    gate_tm1 = (4.85, 6.6)
    bar_a = (3.0, 5.82)
    bar_b = (5.2, 5.82)
    sp = (6.3, 7.5)

    # cascode rows
    hv_width = 8.6
    hv_pitch = 0.83
    hv_y = (8.3, 23.4)
    hv_length = 10.0
    inner_m5 = (10.3, 11.3)
    inner_tm1 = (13.2, 16.0)
    inner_island = (13.6, 15.6)
    tap = (19.1, 19.9)
    tap_m1 = (19.05, 19.95)
    drain1 = (18.7, 20.7)
    sp2 = (21.3, 22.5)
    drain2 = (33.8, 35.8)
    inner_strap = (3.1, 4.7)     # column-local x of the M4 straps that join sp, both sides
    drain_m4 = 2.7
    column_tm1 = 3.0

    # drain buses
    band1 = (37.0, 49.0)         # TopMetal2
    band2 = (51.0, 63.0)         # TopMetal1
    top = 65.0
    pin_x = (12.0, 20.0)

    # around the array
    gc_stack = (168.0, 176.0)
    couple_x = 186.0             # inner edge of the coupling capacitors
    couple_side = 17.0           # 0.44 pF, the interstage's series element
    couple_y = -4.5
    mim_pitch = 77.0
    bypass_top = -11.0
    rhigh_y = -252.0

    # hold-down of sp, between the gate band and the coupling capacitor on the left (mirrored for sn)
    hold_x = -181.2               # left edge of the pmos active, drawn upright
    hold_top = 23.0               # top of its active, the source end
    hold_drain = (11.8, 12.6)     # drain pad and its M2 line to the VSS strap
    hold_gate = (21.3, 21.66)     # gate contact row, level with the rhigh's upper head
    hold_tap = 23.6               # bottom of the well tap above the source
    hold_sp = (-180.6, -179.6)    # M5 riser from the sp line to the source
    rhigh_hold = (-184.5, 4.2)    # lower corner of the rhigh body, lower head over the GP band
    vss_strap = (-162.9, -160.9)  # the M2 and M3 VSS strap at the left end of the array

    # drain crossing in the channel
    riser = (0.0, 8.0)           # DP on TopMetal1 from band 2 down to band 1
    bridge = (-10.0, 20.0)       # DN on TopMetal2 from band 2 on the left over to band 1 on the right
    landing = (-10.0, -2.0)      # DN's TopVia2 from band 2 up to the bridge
    drop = (10.0, 20.0)          # the bridge's way down to band 1

    @classmethod
    def column_x(cls, index):
        """Centre of column 0 (far left) to 2 * columns - 1 (far right)."""
        right = index >= cls.columns
        steps = index - cls.columns if right else cls.columns - 1 - index
        offset = cls.channel + cls.pitch / 2 + cls.pitch * steps
        return offset if right else -offset


def column_nets(index):
    """Side of a column and where its gate, inner node and drain connect."""
    side = "P" if index % 2 == 0 else "N"
    left = index < Cell.columns
    # on the left the P units use the lower layer of each pair, on the right the N units do
    lower = (side == "P") == left
    return side, left, lower


def draw_lv_unit(d, pcell, xc, lower):
    c = Cell
    x0 = xc - c.lv_width / 2
    d.place(pcell, x0, 0.0)
    for k in range(c.lv_stripes):
        sx = x0 + 0.15 + c.lv_pitch * k
        if k % 2 == 0:
            # source: down into the VSS bus on M1, M2 and M3
            d.box(METAL1, sx - 0.11, c.vss[1] - 0.5, sx + 0.11, 5.0)
            d.box(METAL2, sx - 0.11, c.vss[1] - 0.5, sx + 0.11, 4.95)
            d.box(METAL3, sx - 0.11, c.vss[1] - 0.5, sx + 0.11, 4.95)
            d.cuts("via1", sx - 0.095, 0.1, sx + 0.095, 4.85)
            d.cuts("via2", sx - 0.095, 0.1, sx + 0.095, 4.85)
            # gate stack from the bar to M4, then M5
            d.cuts("via1", sx - 0.095, 5.305, sx + 0.095, 5.495)
            for metal in ("M2", "M3", "M4"):
                d.metal(metal, sx - 0.13, c.gate_pad[0], sx + 0.13, c.gate_pad[1])
            for kind in ("via2", "via3", "via4"):
                d.cuts(kind, sx - 0.095, 5.405, sx + 0.095, 5.595)
        else:
            # drain: up over the gate bar into the inner strap on M2, M3 and M4
            d.box(METAL1, sx - 0.11, 0.0, sx + 0.11, 5.0)
            for metal in ("M2", "M3", "M4"):
                d.metal(metal, sx - 0.11, 0.05, sx + 0.11, c.sp[0] + 0.5)
            for kind in ("via1", "via2", "via3"):
                d.cuts(kind, sx - 0.095, 0.1, sx + 0.095, 4.85)

    # gate bar
    d.box(GATPOLY, x0 + 0.34, c.gate_poly[0], x0 + c.lv_width - 0.34, c.gate_poly[1])
    d.cuts("cont", x0 + 0.41, c.gate_cont[0], x0 + c.lv_width - 0.41, c.gate_cont[1])
    d.box(METAL1, x0, c.gate_bar[0], x0 + c.lv_width, c.gate_bar[1])

    # M5 bar: joins the M5 band of its half, or lands a TopVia1 row under the TopMetal1 band
    if lower:
        d.box(METAL5, x0, c.bar_a[0], x0 + c.lv_width, c.bar_a[1])
    else:
        d.box(METAL5, x0, c.bar_b[0], x0 + c.lv_width, c.bar_b[1])
        d.cuts("tv1", x0 + 0.1, c.bar_b[0] + 0.1, x0 + c.lv_width - 0.1, c.bar_b[1] - 0.1)


def draw_hv_unit(d, pcell, xc, y0):
    """One cascode unit: sources down to the strap below, drains up to the strap above.

    The stripes stay on M1 and M2 because every further layer adds drain to source coupling.
    """
    c = Cell
    x0 = xc - c.hv_width / 2
    d.place(pcell, x0, y0)
    below = c.sp if y0 == c.hv_y[0] else c.sp2
    above = c.drain1 if y0 == c.hv_y[0] else c.drain2
    for k in range(11):
        sx = x0 + 0.15 + c.hv_pitch * k
        d.box(METAL1, sx - 0.11, y0, sx + 0.11, y0 + c.hv_length)
        if k % 2 == 0:
            low, high = below[1] - 0.5, y0 + c.hv_length - 0.05
        else:
            low, high = y0 + 0.05, above[0] + 0.5
        d.metal("M2", sx - 0.11, low, sx + 0.11, high)
        d.cuts("via1", sx - 0.095, y0 + 0.1, sx + 0.095, y0 + c.hv_length - 0.1)

    # gate bar on gc
    d.box(GATPOLY, x0 + 0.34, y0 - 0.64, x0 + c.hv_width - 0.34, y0 - 0.18)
    d.cuts("cont", x0 + 0.41, y0 - 0.50, x0 + c.hv_width - 0.41, y0 - 0.34)


def draw_column(d, cells, index, record):
    c = Cell
    xc = c.column_x(index)
    side, left, lower = column_nets(index)
    draw_lv_unit(d, cells["lv_cs"], xc, lower)
    half = c.pitch / 2 - 0.3

    # inner straps, both on sp (or sn) of this column
    inner_counts = []
    for y0, y1 in (c.sp, c.sp2):
        for metal in ("M2", "M3", "M4"):
            d.metal(metal, xc - half, y0, xc + half, y1)
        inner_counts.append({kind: d.cuts(kind, xc - half + 0.05, y0 + 0.05, xc + half - 0.05, y1 - 0.05)
                             for kind in ("via2", "via3")})
    for sign in (-1, 1):
        a, b = sorted((xc + sign * c.inner_strap[0], xc + sign * c.inner_strap[1]))
        d.metal("M4", a, c.sp[0], b, c.sp2[1])
        # join the other columns of this side: M5 line on the lower layer, M5 island and TopVia1 otherwise
        if lower:
            d.cuts("via4", a + 0.05, c.inner_m5[0] + 0.05, b - 0.05, c.inner_m5[1] - 0.05)
        else:
            d.cuts("via4", a + 0.05, c.inner_island[0] + 0.05, b - 0.05, c.inner_island[1] - 0.05)
    if not lower:
        d.box(METAL5, xc - half, c.inner_island[0], xc + half, c.inner_island[1])
        d.cuts("tv1", xc - half + 0.1, c.inner_island[0] + 0.1, xc + half - 0.1, c.inner_island[1] - 0.1)

    for y0 in c.hv_y:
        draw_hv_unit(d, cells["hv_cg"], xc, y0)

    # drain straps, up to the column's TopMetal1 strap
    drain_counts = []
    for y0, y1 in (c.drain1, c.drain2):
        for metal in ("M2", "M3", "M5"):
            d.metal(metal, xc - half, y0, xc + half, y1)
        d.metal("M4", xc - c.drain_m4, y0, xc + c.drain_m4, y1)
        d.cuts("via2", xc - half + 0.05, y0 + 0.05, xc + half - 0.05, y1 - 0.05)
        counts = {
            "via3": d.cuts("via3", xc - c.drain_m4 + 0.05, y0 + 0.05, xc + c.drain_m4 - 0.05, y1 - 0.05),
            "via4": d.cuts("via4", xc - c.drain_m4 + 0.05, y0 + 0.05, xc + c.drain_m4 - 0.05, y1 - 0.05),
            "tv1": d.cuts("tv1", xc - c.column_tm1 + 0.42, y0 + 0.1, xc + c.column_tm1 - 0.42, y1 - 0.1),
        }
        drain_counts.append(counts)

    # column strap on TopMetal1, to band 1 (TopMetal2) or through to band 2 (TopMetal1)
    band1 = lower
    top = c.band1[1] if band1 else c.band2[1]
    d.metal("TM1", xc - c.column_tm1, c.drain1[0] - 0.4, xc + c.column_tm1, top)
    via_top = {}
    if band1:
        via_top["tv2"] = d.cuts("tv2", xc - c.column_tm1 + 0.5, c.band1[0] + 0.5,
                                xc + c.column_tm1 - 0.5, c.band1[1] - 0.5)
    record["columns"].append({"x": xc, "side": side, "left": left, "band1": band1,
                              "inner": inner_counts, "drain": drain_counts, "top": via_top})


def draw_cell(cells):
    c = Cell
    d = Drawing("pa_cell")
    record = {"columns": []}
    for index in range(2 * c.columns):
        draw_column(d, cells, index, record)

    # VSS bus: M1 to TopMetal1, with taps under it
    vss_cuts = d.stack("M1", "M5", -c.edge - 5, c.vss[0], c.edge + 5, c.vss[1], pitch=(1.0, 1.0))
    d.metal("TM1", -c.edge - 5, c.vss_tm1[0], c.edge + 5, c.vss_tm1[1])
    vss_cuts["tv1"] = d.cuts("tv1", -c.edge - 5 + 0.42, c.vss_tm1[0] + 0.42, c.edge + 5 - 0.42,
                             c.vss_tm1[1] - 0.42, pitch=(1.2, 1.2))
    tap_centres = [c.column_x(i) for i in range(2 * c.columns)] + [0.0]
    for x in tap_centres:
        d.place(cells["tap_bus"], x - 4.0, -8.5)
        d.place(cells["tap_row"], x - 4.0, c.tap[0])
    d.box(METAL1, -c.edge - 3, c.tap_m1[0], c.edge + 3, c.tap_m1[1])
    for x in (-c.edge - 2, 0.0, c.edge + 2):
        for metal in ("M2", "M3"):
            d.metal(metal, x - 1, c.vss[1] - 1, x + 1, c.tap_m1[1])
        d.cuts("via1", x - 0.95, c.tap_m1[0] + 0.05, x + 0.95, c.tap_m1[1] - 0.05)
        d.cuts("via2", x - 0.95, c.vss[1] + 0.05, x + 0.95, c.tap_m1[1] - 0.05)

    draw_gate_bands(d)
    draw_inner_lines(d)
    hold = draw_hold_down(cells)
    d.place(hold.cell, 0.0, 0.0)
    d.place(hold.cell, 0.0, 0.0, mirror=True)
    draw_drain_bands(d, record)
    draw_cascode_gate(d, cells)

    # coupling capacitors, bottom plate on the gate band
    for sign, port, gate in ((-1, "INP", "GP"), (1, "INN", "GN")):
        half = c.couple_side / 2
        x = sign * (c.couple_x + half) - half
        d.place(cells["mim_couple"], x, c.couple_y)
        inner = sign * (c.couple_x - 0.6)
        d.metal("M5", sign * (c.edge - 1), c.gate_m5[0], inner, c.gate_m5[1])
        d.pin("TM1", port, x + 3.0, c.couple_y + 3.0, x + c.couple_side - 3.0, c.couple_y + c.couple_side - 3.0)
        d.pin("M5", gate, sign * (c.couple_x - 4.0), c.gate_m5[0], sign * (c.couple_x - 2.0), c.gate_m5[1])

    d.pin("TM1", "VSS", -5.0, c.vss_tm1[0], 5.0, c.vss_tm1[1])
    return d, record, vss_cuts


def draw_gate_bands(d):
    """GP and GN: an M5 band and a TopMetal1 band over the common-source row, swapping in the channel."""
    c = Cell
    m5, tm1 = c.gate_m5, c.gate_tm1
    for sign in (-1, 1):
        # left: GP on M5, GN on TopMetal1; right: the reverse
        d.metal("M5", sign * c.channel, m5[0], sign * c.edge, m5[1])
        d.metal("TM1", sign * c.channel, tm1[0], sign * c.edge, tm1[1])
    # GP: M5 band on to a riser at the axis, TopVia1 to the TopMetal1 band on the right
    d.metal("M5", -c.channel, m5[0], 2.2, m5[1])
    d.metal("M5", -2.2, m5[0], 2.2, tm1[1] - 0.1)
    d.metal("TM1", -2.6, tm1[0], c.channel, tm1[1])
    d.cuts("tv1", -2.1, tm1[0] + 0.42, 2.1, tm1[1] - 0.2)
    # GN: TopMetal1 band drops over the GP band, runs low over the riser, TopVia1 to M5 on the right
    d.metal("TM1", -c.channel, tm1[0], -4.3, tm1[1])
    d.metal("TM1", -6.6, m5[0], -4.3, tm1[1])
    d.metal("TM1", -6.6, m5[0], 8.92, m5[0] + 2.0)
    d.metal("M5", 4.2, m5[0], c.channel, m5[1])
    d.cuts("tv1", 4.3, m5[0] + 0.42, 8.5, m5[0] + 2.0 - 0.42)


def draw_inner_lines(d):
    """sp and sn: an M5 line and a TopMetal1 line over the lower cascode row, swapping in the channel."""
    c = Cell
    for sign in (-1, 1):
        d.metal("M5", sign * c.channel, c.inner_m5[0], sign * c.edge, c.inner_m5[1])
        d.metal("TM1", sign * c.channel, c.inner_tm1[0], sign * c.edge, c.inner_tm1[1])
    # sp: M5 line on the left rises to a landing, TopVia1 to the TopMetal1 line on the right
    d.metal("M5", -c.channel, c.inner_m5[0], 3.0, c.inner_m5[1])
    d.metal("M5", 2.0, c.inner_m5[0], 4.0, c.inner_island[1])
    d.metal("M5", 2.0, c.inner_island[0], 6.0, c.inner_island[1])
    d.metal("TM1", 1.5, c.inner_tm1[0], c.channel, c.inner_tm1[1])
    d.cuts("tv1", 2.1, c.inner_island[0] + 0.1, 5.9, c.inner_island[1] - 0.1)
    # sn: TopMetal1 line on the left drops over the sp line, TopVia1 to M5 below it, M5 to the right
    d.metal("TM1", -c.channel, c.inner_tm1[0], -1.5, c.inner_tm1[1])
    d.metal("TM1", -5.0, 8.3, -1.5, c.inner_tm1[1])
    d.metal("M5", -5.0, 8.6, 8.0, 9.8)
    d.metal("M5", 6.5, 8.6, 8.0, c.inner_m5[1])
    d.metal("M5", 6.5, c.inner_m5[0], c.channel, c.inner_m5[1])
    d.cuts("tv1", -4.58, 8.72, -1.92, 9.7)


def draw_hold_down(cells):
    """Hold-down of sp: the pmos sink with its well tap, and the rhigh from GP to its gate.

    Drawn on the left, where sp and GP are on M5, and mirrored onto sn and GN on the right.
    """
    c = Cell
    h = Drawing("pa_cell_hold")
    x0, x1 = c.hold_x, c.hold_x + 0.3

    # pmos upright, source at the top: the PCell turned a quarter clockwise
    h.place(cells["hv_hold"], x0, c.hold_top, rotation=-math.pi / 2)
    # well tap above the source, in one well and thick-oxide area with the device and its gate pad
    h.place(cells["tap_hold"], x0 - 0.35, c.hold_tap)
    # a tap in thick oxide needs 0.62 um of well around it (NW.e1)
    for layer in (NWELL, THICKOX):
        h.box(layer, x0 - 1.5, c.hold_top - 11.3, x0 + 1.3, c.hold_tap + 1.7)

    # gate contact on a poly tab to the left of the channel
    gate = c.hold_gate
    h.box(GATPOLY, x0 - 0.9, gate[0], x0 - 0.1, gate[1])
    h.box(PSD, x0 - 1.1, gate[0] - 0.2, x0, gate[1] + 0.2)
    h.cuts("cont", x0 - 0.8, gate[0] + 0.1, x0 - 0.6, gate[1] - 0.1)

    # rhigh: lower head down to the GP band on M5, upper head along the gate row on M1
    rx, ry = c.rhigh_hold
    h.place(cells["rhigh_hold"], rx, ry)
    h.box(METAL1, rx - 0.25, c.gate_m5[0] + 0.8, rx + 0.75, ry - 0.15)
    h.stack("M1", "M5", rx - 0.25, c.gate_m5[0] + 0.8, rx + 0.75, c.gate_m5[1] - 0.2)
    h.box(METAL1, rx + 0.02, gate[0], x0 - 0.5, gate[1])

    # source and tap up to M5, then over to the riser that the sp line feeds
    h.box(METAL1, x0 - 0.05, c.hold_top - 0.3, x1 + 0.05, c.hold_tap + 0.1)
    h.stack("M1", "M5", x0 - 0.35, c.hold_tap, x0 + 0.65, c.hold_tap + 1.0)
    h.metal("M5", x0 - 0.35, c.hold_tap, c.hold_sp[1], c.hold_tap + 1.0)
    h.metal("M5", c.hold_sp[0], c.inner_m5[0], c.hold_sp[1], c.hold_tap + 1.0)
    h.metal("M5", c.hold_sp[0], c.inner_m5[0], -c.edge + 1.0, c.inner_m5[1])

    # drain down to a pad, M2 over to the VSS strap
    low, high = c.hold_drain
    h.box(METAL1, x0 - 0.1, low, x1 + 0.1, c.hold_top - 10.38)
    h.metal("M2", x0 - 0.1, low, c.vss_strap[1], high)
    h.cuts("via1", x0 - 0.05, low + 0.05, x1 + 0.05, high - 0.1)
    return h


def draw_drain_bands(d, record):
    """DP and DN: band 1 on TopMetal2 and band 2 on TopMetal1, each net on one band per half."""
    c = Cell
    b1, b2 = c.band1, c.band2
    # band 1: DP on the left, DN on the right; band 2: DN on the left, DP on the right
    d.metal("TM2", -c.edge, b1[0], c.riser[1], b1[1])
    d.metal("TM2", c.drop[0], b1[0], c.edge, b1[1])
    d.metal("TM1", -c.edge, b2[0], c.landing[1], b2[1])
    d.metal("TM1", c.riser[0], b2[0], c.edge, b2[1])
    # DP crosses on a TopMetal1 riser, DN on a TopMetal2 bridge over it
    d.metal("TM1", c.riser[0], b1[0], c.riser[1], b2[1])
    riser = d.cuts("tv2", c.riser[0] + 0.5, b1[0] + 0.5, c.riser[1] - 0.5, b1[1] - 0.5)
    d.metal("TM2", c.bridge[0], b2[0], c.bridge[1], b2[1])
    d.metal("TM2", c.drop[0], b1[1] - 1.0, c.drop[1], b2[0] + 1.0)
    landing = d.cuts("tv2", c.landing[0] + 0.5, b2[0] + 0.5, c.landing[1] - 0.5, b2[1] - 0.5)
    d.pin("TM2", "DP", -c.pin_x[1], b1[1] - 1.0, -c.pin_x[0], c.top)
    d.pin("TM2", "DN", c.pin_x[0], b1[1] - 1.0, c.pin_x[1], c.top)
    record["crossing"] = {"riser": riser, "landing": landing}


def draw_cascode_gate(d, cells):
    """gc: M1 lines under both cascode rows, stacks at both ends, bypass capacitors and rhigh."""
    c = Cell
    for y0 in c.hv_y:
        d.box(METAL1, -c.gc_stack[1], y0 - 0.55, c.gc_stack[1], y0 - 0.29)
        d.box(THICKOX, -c.edge, y0 - 0.95, c.edge, y0 + c.hv_length + 0.52)
        for sign in (-1, 1):
            a, b = sorted((sign * c.gc_stack[0], sign * c.gc_stack[1]))
            d.stack("M1", "TM2", a, y0 - 1.4, b, y0 + 0.6)
    for sign in (-1, 1):
        a, b = sorted((sign * c.gc_stack[0], sign * c.gc_stack[1]))
        d.metal("TM2", a, -30.0, b, c.hv_y[1] + 0.6)

    # bypass capacitors, 4 x 3, bottom plates joined on M5 to the VSS bus, top plates by TopMetal2 strips
    span = 4 * 75.0 + 3 * 2.0
    rows = 3
    bottom = c.bypass_top - 0.6 - rows * c.mim_pitch + 2.0
    for i in range(4):
        for j in range(rows):
            x = -span / 2 + i * c.mim_pitch
            y = bottom + j * c.mim_pitch
            d.place(cells["mim_75"], x, y)
            for strip in (12.5, 45.0):
                d.cuts("tv2", x + strip + 1.0, y + 5.0, x + strip + 16.5, y + 70.0, pitch=(5.0, 5.0))
    d.metal("M5", -span / 2 - 0.6, bottom - 0.6, span / 2 + 0.6, c.bypass_top)
    # TopMetal2 needs slits past 30 um, so the plane is drawn as strips
    for i in range(4):
        x = -span / 2 + i * c.mim_pitch
        for strip in (12.5, 45.0):
            d.metal("TM2", x + strip, bottom - 0.6, x + strip + 17.5, c.bypass_top - 2.0)
    d.metal("TM2", -c.gc_stack[1], -30.0, c.gc_stack[1], -20.0)

    # rhigh from VDD_PA to gc, on the axis below the capacitors
    d.place(cells["rhigh_gc"], -0.5, c.rhigh_y)
    head = c.rhigh_y + 3.45
    d.box(METAL1, -1.5, head, 1.5, head + 3.0)
    d.stack("M1", "TM2", -1.5, head + 0.4, 1.5, head + 3.0)
    d.metal("TM2", -31.0, head + 0.4, 31.0, bottom + 0.4)
    foot = c.rhigh_y - 0.15
    d.box(METAL1, -1.5, foot - 2.5, 1.5, foot)
    d.metal("M2", -1.5, foot - 2.5, 1.5, foot - 0.5)
    d.cuts("via1", -1.45, foot - 2.45, 1.45, foot - 0.55)
    d.pin("M2", "VDD_PA", -1.5, foot - 2.5, 1.5, foot - 0.5)


def along(length):
    """Cuts in one row of via1 to via4 along a stripe of this length."""
    return int((length - 0.19) / 0.41 + 1e-6) + 1


def cell_straps(record, vss_cuts):
    """Drain and source resistance of one side of pa_cell, from the drawn geometry.

    Each figure is the loss of the side's current in the metal and cuts, over that current squared,
    so a piece that carries half of it counts a quarter.
    """
    c = Cell
    columns = record["columns"]
    crossing = record["crossing"]
    per_column = CELL_PEAK / c.columns

    def column_drain(entry):
        # common-source drain stripes (M1 to M4), their via1 rows and the step up to the inner strap
        lv = (finger_stripe(5.0, ["M1", "M2", "M3", "M4"], [0.22] * 4, 4)
              + (c.sp[0] - 5.0 + 0.3) / (0.22 * 4) * parallel_sheet(["M2", "M3", "M4"])
              + CUT_OHM["via1"] / (4 * along(4.75)))
        # inner straps: half the current down to the lower cascode's M2, half over the M4 straps to the upper
        lower, upper = entry["inner"]
        length = (sum(c.sp2) - sum(c.sp)) / 2
        straps_m4 = length / (2 * (c.inner_strap[1] - c.inner_strap[0])) * SHEET["M4"]
        inner = (cut_ohm(lower) + straps_m4 + cut_ohm(upper)) * 0.25
        # cascode stripes (M1 and M2) and their via1 rows, two units sharing the current
        rows = along(c.hv_length - 0.2)
        unit = (finger_stripe(c.hv_length, ["M1", "M2"], [0.22] * 2, 6)
                + finger_stripe(c.hv_length, ["M1", "M2"], [0.22] * 2, 5)
                + CUT_OHM["via1"] / (6 * rows) + CUT_OHM["via1"] / (5 * rows))
        cascode = unit / 2
        # drain straps to the column strap, then the column strap to its band
        straps = sum(cut_ohm(counts) for counts in entry["drain"]) * 0.25
        width = 2 * c.column_tm1
        band = c.band1 if entry["band1"] else c.band2
        rise = ((sum(c.drain2) - sum(c.drain1)) / 2 * 0.25 + (sum(band) - sum(c.drain2)) / 2) / width * SHEET["TM1"]
        top = cut_ohm(entry["top"])
        for counts in entry["drain"]:
            check_cuts("pa_cell drain strap", counts, per_column / 2)
        check_cuts("pa_cell inner strap", upper, per_column / 2)
        check_cuts("pa_cell column top", entry["top"], per_column)
        check_width("pa_cell inner straps", ["M4"], 2 * (c.inner_strap[1] - c.inner_strap[0]), per_column / 2)
        check_width("pa_cell column strap", ["TM1"], width, per_column)
        return lv + inner + cascode + straps + rise + top

    def columns_of(side):
        chosen = [column_drain(entry) for entry in columns if entry["side"] == side]
        return sum(chosen) / len(chosen) / c.columns

    def taps(side, left):
        return [(entry["x"], 1 / c.columns) for entry in columns if entry["side"] == side and entry["left"] == left]

    # buses: the near half on band 1 (TopMetal2), the far half on band 2 (TopMetal1) and across the channel
    b1, b2 = c.band1[1] - c.band1[0], c.band2[1] - c.band2[0]
    step = (sum(c.band2) - sum(c.band1)) / 2
    pin = sum(c.pin_x) / 2
    lift = (c.top - sum(c.band1) / 2) / (c.pin_x[1] - c.pin_x[0]) * SHEET["TM2"]
    riser_x, landing_x, drop_x = sum(c.riser) / 2, sum(c.landing) / 2, sum(c.drop) / 2
    p_near, p_far = taps("P", True), taps("P", False)
    n_near, n_far = taps("N", False), taps("N", True)
    far_p, far_n = len(p_far) / c.columns, len(n_far) / c.columns
    dp_bus = (ladder(p_near + [(riser_x, far_p)], -pin, SHEET["TM2"], b1)
              + ladder(p_far, riser_x, SHEET["TM1"], b2)
              + (step / (c.riser[1] - c.riser[0]) * SHEET["TM1"] + CUT_OHM["tv2"] / crossing["riser"]) * far_p ** 2
              + lift)
    dn_bus = (ladder(n_near + [(drop_x, far_n)], pin, SHEET["TM2"], b1)
              + ladder(n_far, landing_x, SHEET["TM1"], b2)
              + (CUT_OHM["tv2"] / crossing["landing"] + (drop_x - landing_x) / b2 * SHEET["TM2"]
                 + step / (c.drop[1] - c.drop[0]) * SHEET["TM2"]) * far_n ** 2
              + lift)
    check_width("pa_cell band 1", ["TM2"], b1, CELL_PEAK)
    check_width("pa_cell band 2", ["TM1"], b2, CELL_PEAK * max(far_p, far_n))
    check_width("pa_cell drain pin", ["TM2"], c.pin_x[1] - c.pin_x[0], CELL_PEAK)
    check_width("pa_cell drain crossing", ["TM1"], c.riser[1] - c.riser[0], CELL_PEAK * far_p)
    check_cuts("pa_cell drain crossing", {"tv2": crossing["riser"]}, CELL_PEAK * far_p)
    check_cuts("pa_cell drain crossing", {"tv2": crossing["landing"]}, CELL_PEAK * far_n)

    # source: stripes (M1 to M3) into the bus, the cuts under each column up to TopMetal1, the bus to the pin
    stripes = (finger_stripe(5.0, ["M1", "M2", "M3"], [0.22] * 3, 5)
               + 1.5 / (0.22 * 5) * parallel_sheet(["M1", "M2", "M3"])) / c.columns
    footprint = c.pitch / (2 * c.edge + 10.0)
    lift_cuts = {kind: int(vss_cuts[kind] * footprint) for kind in ("via3", "via4", "tv1")}
    stripes += cut_ohm(lift_cuts) / c.columns
    metals = ["M1", "M2", "M3", "M4", "M5", "TM1"]
    height = c.vss_tm1[1] - c.vss_tm1[0]
    bus = ladder(p_near + p_far, 0.0, parallel_sheet(metals), height)
    check_cuts("pa_cell VSS bus, one column", lift_cuts, per_column)
    check_width("pa_cell VSS bus", metals, height, CELL_PEAK)

    # finger stripes and their exits against the limits for narrow lines (0.36 mA on M1, 0.6 mA above)
    narrow = {"M1": 0.36, "M2": 0.6, "M3": 0.6, "M4": 0.6}
    for where, metals, current in (("common-source drain", ["M2", "M3", "M4"], per_column / 4),
                                   ("common-source source", ["M1", "M2", "M3"], per_column / 5),
                                   ("cascode drain", ["M2"], per_column / 2 / 5),
                                   ("cascode source", ["M2"], per_column / 2 / 6)):
        if sum(narrow[metal] for metal in metals) < current:
            raise LayoutError(f"pa_cell {where} stripe: {current:.2f} mA on {'+'.join(metals)}")

    return {
        "DP": columns_of("P") + dp_bus,
        "DN": columns_of("N") + dn_bus,
        "VSS": stripes + bus,
        "parts": {"dp_columns": columns_of("P"), "dp_bus": dp_bus, "dn_columns": columns_of("N"),
                  "dn_bus": dn_bus, "vss_stripes": stripes, "vss_bus": bus},
    }


# pa_driver

class Driver:
    """Floor plan of pa_driver, in um, with the vertical axis at x = 0.

    The pair is a cross-coupled quad: XMp (A) top left and bottom right, XMn (B) top right
    and bottom left, so each device is common-centroid and the halves mirror each other.
    """
    vss = (-9.0, -1.0)
    tail_gap = 1.0
    tail_width = 73.9
    tail_pitch = 0.64
    tail_bar = (5.27, 5.53)
    tail_strap = (6.0, 8.0)
    link = (17.0, 19.0)          # tail links to the middle of the quad, both sides

    channel = 3.0
    unit_width = 12.54
    pitch = 0.51
    band = (9.0, 17.0)           # bottom drain band: M2 and M3 under the bottom row, M5 to the side straps
    split = (12.85, 13.15)
    bottom_row = 18.0
    middle = 25.0
    top_row = 27.0
    gate_m4 = (24.3, 26.8)
    gate_m5 = (23.2, 26.8)
    tail_mid = (24.3, 25.7)
    tail_m1 = (23.76, 26.22)
    drain_top = (33.0, 36.0)
    side = (17.0, 21.0)
    tie = (22.25, 24.25)
    load_y = 37.5
    vdd = (40.63, 47.0)

    couple = (26.0, 10.0)        # inner edge and bottom of the input capacitors
    term = (90.0, 20.0)          # inner edge and bottom of the terminations
    vbin_line = (-20.0, -12.0)


def driver_stripes(x0, count, pitch):
    return [x0 + 0.15 + pitch * k for k in range(count)]


def draw_pair_unit(d, pcell, x0, y0, mirror, top):
    """One quarter of the quad; x0 is its left edge, drawn as the left-hand version then mirrored."""
    t = Driver
    sign = -1 if mirror else 1
    if mirror:
        d.place(pcell, -x0, y0, mirror=True)
    else:
        d.place(pcell, x0, y0)
    xs = [sign * x for x in driver_stripes(x0, 25, t.pitch)]
    for k, sx in enumerate(xs):
        d.box(METAL1, sx - 0.11, y0, sx + 0.11, y0 + 5.0)
        source = k % 2 == 0
        if top:
            low, high = (t.tail_mid[1] - 0.5, y0 + 4.95) if source else (y0 + 0.05, t.drain_top[0] + 0.5)
        else:
            low, high = (y0 + 0.05, t.tail_mid[0] + 0.5) if source else (t.band[1] - 0.5, y0 + 4.95)
        for metal in ("M2", "M3"):
            d.metal(metal, sx - 0.11, low, sx + 0.11, high)
        for kind in ("via1", "via2"):
            d.cuts(kind, sx - 0.095, y0 + 0.1, sx + 0.095, y0 + 4.9)

    # gate bar on the middle side, stacks at the drain positions (free on that side)
    if top:
        poly, cont, bar, pad, via = (y0 - 0.62, y0 - 0.18), (y0 - 0.50, y0 - 0.34), (y0 - 0.55, y0 - 0.29), \
            (y0 - 1.0, y0 - 0.2), y0 - 0.42
    else:
        y1 = y0 + 5.0
        poly, cont, bar, pad, via = (y1 + 0.18, y1 + 0.62), (y1 + 0.32, y1 + 0.48), (y1 + 0.27, y1 + 0.53), \
            (y1 + 0.2, y1 + 1.0), y1 + 0.40
    a, b = sorted((sign * (x0 + 0.34), sign * (x0 + t.unit_width - 0.34)))
    d.box(GATPOLY, a, poly[0], b, poly[1])
    a, b = sorted((sign * (x0 + 0.41), sign * (x0 + t.unit_width - 0.41)))
    d.cuts("cont", a, cont[0], b, cont[1])
    a, b = sorted((sign * x0, sign * (x0 + t.unit_width)))
    d.box(METAL1, a, bar[0], b, bar[1])
    centre = (pad[0] + pad[1]) / 2
    for k, sx in enumerate(xs):
        if k % 2 == 1:
            d.cuts("via1", sx - 0.095, via - 0.095, sx + 0.095, via + 0.095)
            for metal in ("M2", "M3", "M4"):
                d.metal(metal, sx - 0.13, pad[0], sx + 0.13, pad[1])
            kinds = ("via2", "via3") if top else ("via2", "via3", "via4")
            for kind in kinds:
                d.cuts(kind, sx - 0.095, centre - 0.095, sx + 0.095, centre + 0.095)


def draw_driver(cells):
    t = Driver
    d = Drawing("pa_driver")
    record = {}

    # tail: two mirrored halves of 115 fingers, sources down into the VSS bus, drains up to the tail strap
    left = -t.tail_gap - t.tail_width
    d.place(cells["lv_tail"], left, 0.0)
    d.place(cells["lv_tail"], -left, 0.0, mirror=True)
    for sign in (1, -1):
        for k, x in enumerate(driver_stripes(left, 116, t.tail_pitch)):
            sx = sign * x
            if k % 2 == 0:
                d.box(METAL1, sx - 0.11, t.vss[1] - 0.5, sx + 0.11, 5.0)
                for metal in ("M2", "M3"):
                    d.metal(metal, sx - 0.11, t.vss[1] - 0.5, sx + 0.11, 4.95)
            else:
                d.box(METAL1, sx - 0.11, 0.0, sx + 0.11, 5.0)
                for metal in ("M2", "M3"):
                    d.metal(metal, sx - 0.11, 0.05, sx + 0.11, t.tail_strap[0] + 0.5)
            for kind in ("via1", "via2"):
                d.cuts(kind, sx - 0.095, 0.1, sx + 0.095, 4.85)
        a, b = sorted((sign * (left + 0.34), sign * (left + t.tail_width - 0.34)))
        d.box(GATPOLY, a, 5.18, b, 5.62)
        a, b = sorted((sign * (left + 0.41), sign * (left + t.tail_width - 0.41)))
        d.cuts("cont", a, 5.32, b, 5.48)
    edge = -left + 1.0
    d.box(METAL1, -edge - 2.0, t.tail_bar[0], edge + 2.0, t.tail_bar[1])
    for sign in (-1, 1):
        a, b = sorted((sign * edge, sign * (edge + 2.0)))
        d.box(METAL1, a, 4.0, b, 5.6)
        d.metal("M2", a, 4.0, b, 5.6)
        d.cuts("via1", a + 0.05, 4.05, b - 0.05, 5.55)
    d.pin("M2", "VBN", -edge - 2.0, 4.0, -edge, 5.6)

    for metal in ("M2", "M3"):
        d.metal(metal, -edge, t.tail_strap[0], edge, t.tail_strap[1])
    d.cuts("via2", -edge + 0.05, t.tail_strap[0] + 0.05, edge - 0.05, t.tail_strap[1] - 0.05)

    # VSS bus with taps
    record["vss"] = d.stack("M1", "M5", -edge - 4.0, t.vss[0], edge + 4.0, t.vss[1], pitch=(1.0, 1.0))
    for i in range(-7, 8):
        d.place(cells["tap_bus"], 10.0 * i - 4.0, -7.5)
    d.pin("M1", "VSS", -3.0, t.vss[0], 3.0, t.vss[1])

    # substrate ties beside the quad, within 20 um of its active (LU.b), joined to the bus on M4
    for sign in (-1, 1):
        a, b = sorted((sign * t.tie[0], sign * t.tie[1]))
        d.place(cells["tap_side"], a, t.band[0] + 1.0)
        d.stack("M1", "M4", a, t.band[0] + 1.0, b, t.band[0] + 11.0)
        d.metal("M4", a, t.vss[1] - 0.5, b, t.band[0] + 11.0)

    # tail links up both sides to the strap between the quad rows
    for sign in (-1, 1):
        a, b = sorted((sign * t.link[0], sign * t.link[1]))
        for metal in ("M2", "M3"):
            d.metal(metal, a, t.tail_strap[0], b, t.tail_mid[1])
    for metal in ("M2", "M3"):
        d.metal(metal, -t.link[1], t.tail_mid[0], t.link[1], t.tail_mid[1])
    d.cuts("via2", -t.link[1] + 0.05, t.tail_mid[0] + 0.05, t.link[1] - 0.05, t.tail_mid[1] - 0.05)
    # M1 between the two gate bars as well, because the strap is held to 1.4 um by the gate stacks
    d.box(METAL1, -t.link[1], t.tail_m1[0], t.link[1], t.tail_m1[1])
    d.cuts("via1", -t.link[1] + 0.05, t.tail_mid[0] + 0.05, t.link[1] - 0.05, t.tail_mid[1] - 0.05)

    # quad
    x0 = -t.channel - t.unit_width
    for mirror in (False, True):
        draw_pair_unit(d, cells["lv_pair"], x0, t.top_row, mirror, top=True)
        draw_pair_unit(d, cells["lv_pair"], x0, t.bottom_row, mirror, top=False)
    draw_driver_gates(d)
    record.update(draw_driver_drains(d, cells))
    draw_driver_inputs(d, cells)
    return d, record


def draw_driver_gates(d):
    """gp and gn: M4 for the top row, M5 for the bottom row, swapping in the channel."""
    t = Driver
    m4, m5 = t.gate_m4, t.gate_m5
    inner = t.channel
    outer = t.channel + t.unit_width + 0.5
    for sign in (-1, 1):
        a, b = sorted((sign * inner, sign * outer))
        d.metal("M4", a, m4[0], b, m4[1])
        d.metal("M5", a, m5[0], b, m5[1])
        a, b = sorted((sign * outer, sign * (t.couple[0] + 4.0)))
        d.metal("M4", a, m4[0], b, m4[1])
        a, b = sorted((sign * (t.couple[0] + 0.6), sign * (t.couple[0] + 4.0)))
        d.cuts("via4", a + 0.05, m4[0] + 0.05, b - 0.05, m4[1] - 0.05)
    low = (m4[0], t.middle + 0.4)
    high = (t.middle + 0.7, m4[1])
    # gp: M4 on the left to M5 on the right, in the lower half
    d.metal("M4", -inner, low[0], 0.5, low[1])
    d.metal("M5", -1.0, m5[0], inner, low[1])
    d.cuts("via4", -0.95, low[0] + 0.05, 0.45, low[1] - 0.05)
    # gn: M5 on the left to M4 on the right, in the upper half
    d.metal("M5", -inner, high[0], 0.5, high[1])
    d.metal("M4", -1.0, high[0], inner, high[1])
    d.cuts("via4", -0.95, high[0] + 0.05, 0.45, high[1] - 0.05)


def draw_driver_drains(d, cells):
    """OUTN and OUTP: top strap per half, side straps on M5, and a bottom band that swaps in the channel."""
    t = Driver
    inner = t.channel
    outer = t.channel + t.unit_width + 0.96
    counts = {}
    for sign in (-1, 1):
        a, b = sorted((sign * 1.5, sign * t.side[1]))
        d.box(METAL1, a, t.drain_top[0], b, t.load_y - 0.13)
        counts["top"] = d.stack("M1", "M5", a, t.drain_top[0], b, t.drain_top[1])
        a, b = sorted((sign * t.side[0], sign * t.side[1]))
        d.metal("M5", a, t.band[0], b, t.drain_top[1])
        # bottom band: M2 and M3 for the bottom row here, M5 from the side strap
        a, b = sorted((sign * inner, sign * outer))
        for metal in ("M2", "M3"):
            d.metal(metal, a, t.band[0], b, t.band[1])
        counts["band"] = d.cuts("via2", a + 0.05, t.band[0] + 0.05, b - 0.05, t.band[1] - 0.05)
        a, b = sorted((sign * inner, sign * t.side[1]))
        d.metal("M5", a, t.band[0], b, t.band[1])
    # OUTP: M3 on the left to M5 on the right, lower half; OUTN: M5 on the left to M3 on the right, upper half
    low = (t.band[0], t.split[0])
    high = (t.split[1], t.band[1])
    d.metal("M3", -inner, low[0], 0.5, low[1])
    d.metal("M4", -1.0, low[0], 0.5, low[1])
    d.metal("M5", -1.0, low[0], inner, low[1])
    d.metal("M5", -inner, high[0], 0.5, high[1])
    d.metal("M4", -1.0, high[0], 0.5, high[1])
    d.metal("M3", -1.0, high[0], inner, high[1])
    swap = {}
    for y0, y1 in (low, high):
        for kind in ("via3", "via4"):
            swap[kind] = d.cuts(kind, -0.95, y0 + 0.05, 0.45, y1 - 0.05)
    counts["swap"] = swap

    # loads from VDD to each top strap
    x_load = t.channel + t.unit_width / 2 + 5.0
    d.place(cells["rppd_load"], -x_load, t.load_y)
    d.place(cells["rppd_load"], x_load, t.load_y, mirror=True)
    counts["vdd"] = d.stack("M1", "M5", -t.side[1], t.vdd[0], t.side[1], t.vdd[1], pitch=(1.0, 1.0))
    d.pin("M1", "VDD", -3.0, t.vdd[0], 3.0, t.vdd[1])
    d.pin("M5", "OUTN", -t.side[1], t.drain_top[0], -t.side[0], t.drain_top[1])
    d.pin("M5", "OUTP", t.side[0], t.drain_top[0], t.side[1], t.drain_top[1])
    return counts


def draw_driver_inputs(d, cells):
    """Input capacitors, terminations to VBIN and the VBIN capacitor."""
    t = Driver
    for sign, port in ((-1, "INP"), (1, "INN")):
        x = -t.couple[0] - 60.0 if sign < 0 else t.couple[0]
        d.place(cells["mim_60"], x, t.couple[1])
        d.pin("TM1", port, x + 25.0, t.couple[1] + 25.0, x + 35.0, t.couple[1] + 35.0)
        # termination: top terminal to the capacitor's bottom plate, bottom terminal up to TopMetal2
        x_term = -t.term[0] - 10.0 if sign < 0 else t.term[0]
        d.place(cells["rppd_term"], x_term, t.term[1])
        head = t.term[1] + 1.78
        d.box(METAL1, x_term, head, x_term + 10.0, head + 2.7)
        d.stack("M1", "M5", x_term, head, x_term + 10.0, head + 2.7)
        a, b = sorted((sign * t.term[0], sign * (t.couple[0] + 60.0)))
        d.metal("M5", a, head, b, head + 2.7)
        foot = t.term[1] - 0.13
        d.box(METAL1, x_term, foot - 3.5, x_term + 10.0, foot)
        d.stack("M1", "TM2", x_term, foot - 3.5, x_term + 10.0, foot - 0.4)
        a, b = sorted((sign * t.term[0], sign * (t.term[0] + 8.0)))
        d.metal("TM2", a, t.vbin_line[0], b, foot - 0.4)
    d.metal("TM2", -t.term[0] - 8.0, t.vbin_line[0], t.term[0] + 8.0, t.vbin_line[1])

    # VBIN capacitor under the VSS bus, bottom plate joined to it on M5
    top = t.vss[0] - 0.6
    d.place(cells["mim_75"], -37.5, top - 75.0)
    d.metal("M5", -38.1, top - 75.6, 38.1, t.vss[0])
    d.cuts("tv2", -30.0, t.vbin_line[0] + 0.5, 30.0, t.vbin_line[1] - 0.5, pitch=(3.0, 3.0))
    d.pin("TM2", "VBIN", -4.0, t.vbin_line[0], 4.0, t.vbin_line[1])


def driver_straps(record):
    """Supply resistance of pa_driver: the VSS bus under the tail and the VDD bus over the loads."""
    t = Driver
    tail_ma = 14.0
    stripes = (finger_stripe(5.0, ["M1", "M2", "M3"], [0.22] * 3, 116)
               + 1.5 / (0.22 * 116) * parallel_sheet(["M1", "M2", "M3"]))
    taps = []
    for sign in (-1, 1):
        for k, x in enumerate(driver_stripes(-t.tail_gap - t.tail_width, 116, t.tail_pitch)):
            if k % 2 == 0:
                taps.append((sign * x, 1 / 116))
    # the pins are on M1 and the upper layers of each bus are left out, so these are upper bounds
    height = t.vss[1] - t.vss[0]
    vss = stripes + ladder(taps, 0.0, SHEET["M1"], height)
    inner_edge = t.channel + t.unit_width / 2 - 5.0
    load = [(inner_edge + 0.5 + i, 0.1) for i in range(10)]
    vdd = ladder(load, 0.0, SHEET["M1"], t.vdd[1] - t.vdd[0])

    check_width("pa_driver VSS bus", ["M1", "M2", "M3", "M4", "M5"], height, tail_ma)
    check_width("pa_driver VDD bus", ["M1", "M2", "M3", "M4", "M5"], t.vdd[1] - t.vdd[0], DRIVER_PEAK)
    check_width("pa_driver drain strap", ["M1", "M2", "M3", "M4", "M5"], t.drain_top[1] - t.drain_top[0],
                DRIVER_PEAK)
    check_width("pa_driver side strap", ["M5"], t.side[1] - t.side[0], DRIVER_PEAK / 2)
    check_width("pa_driver drain band", ["M3"], t.split[0] - t.band[0], DRIVER_PEAK / 2)
    check_width("pa_driver drain band", ["M5"], t.band[1] - t.split[1], DRIVER_PEAK / 2)
    check_width("pa_driver tail strap", ["M2", "M3"], t.tail_strap[1] - t.tail_strap[0], tail_ma / 2)
    check_width("pa_driver tail link", ["M2", "M3"], t.link[1] - t.link[0], tail_ma / 2)
    middle = (t.tail_m1[1] - t.tail_m1[0]) * DENSITY["M1"] + (t.tail_mid[1] - t.tail_mid[0]) * 2 * DENSITY["M2"]
    if middle < tail_ma / 2:
        raise LayoutError(f"pa_driver middle strap carries {middle:.1f} mA, needs {tail_ma / 2:.1f}")
    check_cuts("pa_driver drain swap", record["swap"], DRIVER_PEAK / 2)
    return {"VSS": vss, "VDD": vdd}


def write_straps(cell, driver):
    lines = [
        "* pa_straps: generated by layout/pa_core.py from the drawn pa_cell and pa_driver; do not edit",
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


CELL_PORTS = ["INP", "INN", "GP", "GN", "DP", "DN", "VDD_PA", "VSS"]
DRIVER_PORTS = ["INP", "INN", "OUTP", "OUTN", "VBN", "VBIN", "VDD", "VSS"]


def main():
    cells = make_pcells(pcell_specs())

    cell, record, vss_cuts = draw_cell(cells)
    cell.write(GDS_DIR / "pa_cell.gds", CELL_PORTS)
    driver, driver_record = draw_driver(cells)
    driver.write(GDS_DIR / "pa_driver.gds", DRIVER_PORTS)

    cell_ohm = cell_straps(record, vss_cuts)
    driver_ohm = driver_straps(driver_record)
    write_straps(cell_ohm, driver_ohm)

    for name, drawing in (("pa_cell", cell), ("pa_driver", driver)):
        (x0, y0), (x1, y1) = drawing.cell.bounding_box()
        print(f"{name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    parts = cell_ohm["parts"]
    print(f"pa_cell drain DP {cell_ohm['DP']:.4f} ohm (columns {parts['dp_columns']:.4f}, "
          f"buses {parts['dp_bus']:.4f}), DN {cell_ohm['DN']:.4f} ohm")
    print(f"pa_cell source {cell_ohm['VSS']:.4f} ohm (stripes {parts['vss_stripes']:.4f}, bus {parts['vss_bus']:.4f})")
    print(f"pa_cell drain and source per side {max(cell_ohm['DP'], cell_ohm['DN']) + cell_ohm['VSS']:.4f} ohm")
    print(f"pa_driver VSS {driver_ohm['VSS']:.4f} ohm, VDD {driver_ohm['VDD']:.4f} ohm")
    print(f"wrote {STRAPS.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (LayoutError, ImportError, OSError) as error:
        sys.exit(f"pa_core: {error}")
