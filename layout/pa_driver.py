#!/usr/bin/env python3
"""pa_driver, the resistive-load differential driver, drawn from the SG13G2 PCells; and its strap figures.

python3 layout/pa_driver.py draws it alone into build/gds/pa_driver.gds; layout/draw.py draws every
drawn cell and writes circuit/pa_straps.spice. Needs $PYTHON_EXE (KLayout's module and gdstk).
"""

from shared import (DENSITY, GATPOLY, GDS_DIR, METAL1, MIM, MOS, POLY_RES, PTAP, SHEET, Drawing, LayoutError,
                    check_cuts, check_width, finger_stripe, ladder, make_pcells, parallel_sheet, run)

# Peak current of one load that the straps are sized for, in mA
DRIVER_PEAK = 15.0

PORTS = ["INP", "INN", "OUTP", "OUTN", "VBN", "VBIN", "VDD", "VSS"]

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
    d.pin("M5", "VSS", -3.0, t.vss[0], 3.0, t.vss[1])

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
    d.pin("M5", "VDD", -3.0, t.vdd[0], 3.0, t.vdd[1])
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
    # each bus is counted on its M1 alone, although it is a full M1 to M5 stack, so these are upper bounds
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


def pcell_specs():
    return {
        "lv_pair": ("nmos", {"w": "120u", "l": "0.13u", "ng": 24}, MOS),
        "lv_tail": ("nmos", {"w": "575u", "l": "0.26u", "ng": 115}, MOS),
        "mim_60": ("cmim", {"w": "60u", "l": "60u"}, MIM),
        "mim_75": ("cmim", {"w": "75u", "l": "75u"}, MIM),
        "rppd_term": ("rppd", {"w": "10u", "l": "1.65u"}, POLY_RES),
        "rppd_load": ("rppd", {"w": "10u", "l": "3u"}, POLY_RES),
        "tap_bus": ("ptap1", {"w": "8u", "l": "3u"}, PTAP),
        "tap_side": ("ptap1", {"w": "2u", "l": "22u"}, PTAP),
    }


def draw():
    """Draws pa_driver, writes its GDS and returns its strap figures in ohm."""
    drawing, record = draw_driver(make_pcells(pcell_specs()))
    drawing.write(GDS_DIR / "pa_driver.gds", PORTS)
    straps = driver_straps(record)
    print(f"pa_driver VSS {straps['VSS']:.4f} ohm, VDD {straps['VDD']:.4f} ohm")
    return straps


if __name__ == "__main__":
    run("pa_driver", draw)
