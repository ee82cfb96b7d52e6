#!/usr/bin/env python3
"""pa_cell, the cascode push-pull power cell, drawn from the SG13G2 PCells; and its strap figures.

python3 layout/pa_cell.py draws it alone into build/gds/pa_cell.gds; layout/draw.py draws every
drawn cell and writes circuit/pa_straps.spice. Needs $PYTHON_EXE (KLayout's module and gdstk).
"""

import math

from shared import (CUT_OHM, GATPOLY, GDS_DIR, METAL1, METAL2, METAL3, METAL5, MIM, MOS, NTAP, NWELL,
                    POLY_RES, PSD, PTAP, SHEET, THICKOX, Drawing, LayoutError, check_cuts, check_width,
                    cut_ohm, finger_stripe, ladder, make_pcells, parallel_sheet, run)

# Peak drain current of one side that the straps are sized for, in mA
CELL_PEAK = 85.0

PORTS = ["INP", "INN", "GP", "GN", "DP", "DN", "VDD_PA", "VSS"]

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


def pcell_specs():
    return {
        "lv_cs": ("nmos", {"w": "40u", "l": "0.13u", "ng": 8}, MOS),
        "hv_cg": ("nmosHV", {"w": "100u", "l": "0.45u", "ng": 10}, MOS + [THICKOX]),
        "mim_couple": ("cmim", {"w": f"{Cell.couple_side:g}u", "l": f"{Cell.couple_side:g}u"}, MIM),
        "mim_75": ("cmim", {"w": "75u", "l": "75u"}, MIM),
        "rhigh_gc": ("rhigh", {"w": "1u", "l": "3.3u"}, POLY_RES),
        "hv_hold": ("pmosHV", {"w": "0.3u", "l": "10u", "ng": 1}, MOS + [THICKOX, NWELL]),
        "rhigh_hold": ("rhigh", {"w": "0.5u", "l": "17u"}, POLY_RES),
        "tap_hold": ("ntap1", {"w": "1u", "l": "1u"}, NTAP),
        "tap_row": ("ptap1", {"w": "8u", "l": "0.8u"}, PTAP),
        "tap_bus": ("ptap1", {"w": "8u", "l": "3u"}, PTAP),
    }


def draw():
    """Draws pa_cell, writes its GDS and returns its strap figures in ohm."""
    drawing, record, vss_cuts = draw_cell(make_pcells(pcell_specs()))
    drawing.write(GDS_DIR / "pa_cell.gds", PORTS)
    straps = cell_straps(record, vss_cuts)
    parts = straps["parts"]
    print(f"pa_cell drain DP {straps['DP']:.4f} ohm (columns {parts['dp_columns']:.4f}, "
          f"buses {parts['dp_bus']:.4f}), DN {straps['DN']:.4f} ohm")
    print(f"pa_cell source {straps['VSS']:.4f} ohm (stripes {parts['vss_stripes']:.4f}, bus {parts['vss_bus']:.4f})")
    print(f"pa_cell drain and source per side {max(straps['DP'], straps['DN']) + straps['VSS']:.4f} ohm")
    return straps


if __name__ == "__main__":
    run("pa_cell", draw)
