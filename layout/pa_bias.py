#!/usr/bin/env python3
"""pa_bias, the constant-gm bias with its start-up, enable and VB replica, drawn from the SG13G2 PCells.

python3 layout/pa_bias.py draws it alone into build/gds/pa_bias.gds; layout/draw.py draws every drawn
cell. Needs $PYTHON_EXE (KLayout's module and gdstk).
"""

from shared import (GATPOLY, GDS_DIR, METAL1, MIM, MOS, NTAP, NWELL, POLY_RES, PTAP, THICKOX, Drawing,
                    LayoutError, make_pcells, run)

PORTS = ["EN", "VBN", "VBIN", "VB", "VDD", "VDD_PA", "VSS"]


class Bias:
    """Floor plan of pa_bias, in um, from its lower left corner.

    The PMOS mirrors sit in one well at the upper left over the core's PMOS row, the NMOS row
    and its two channels. The MIM is at the upper right, and the reference string runs along the
    bottom between two VSS straps.
    """
    width = 162.0
    vss_low = (0.0, 3.0)
    vss_mid = (21.6, 24.6)
    top = (112.1, 115.1)

    # reference string, 5 rows of 11 units from the top
    # The units abut, so that their SalBlock, EXTBlock and pSD merge. Kept apart they would need
    # 0.42 um of SalBlock space, 0.52 um more a unit.
    string_x = 42.0
    unit_pitch = 10.3
    string_rows = [18.4, 14.8, 11.2, 7.6, 4.0]
    core_res = (8.0, 12.7)        # left end and top of the core resistor's body, laid along x

    # NMOS row, channel B (Metal2 below it) and channel A (Metal3 above it)
    nmos_x = 9.0
    nmos_y = 28.0
    hv_y = 27.0
    low = {"SRC": 25.2, "D2": 25.8, "Q": 26.4, "VBM": 26.4, "T": 27.0}
    high = {"VBIN": 0, "G": 0, "VBN": 1, "VGP": 1, "EN": 2, "ENB": 3, "SUP": 4, "P": 4, "VGN": 5,
            "VB": 6, "VDD_PA": 7}
    high_base = 34.55
    track_pitch = 0.6

    # PMOS core row and the mirror rows above it
    core_y = 40.0
    row_height = 5.0
    bus = 2.6
    channel = 4.1
    rows_x = 9.0
    # device, drain and gate of each row, symmetric about the middle
    # VB's drain straps face P's across a channel rather than another bias net. P holds the gates
    # of three 400 um mirrors, so VB's ripple does not move it.
    rows = [("pbn", "VBN", "P"), ("pbin", "VBIN", "P"), ("pp", "P", "P"), ("pvb", "VB", "VGP"),
            ("pvb", "VB", "VGP"), ("pp", "P", "P"), ("pbin", "VBIN", "P"), ("pbn", "VBN", "P")]

    # trunks on Metal4, VDD's on Metal3
    trunk = {"VBN": 1.5, "VBIN": 3.3, "P": 79.8, "VGP": 81.6, "VB": 83.4}
    vdd_trunks = [(5.0, 6.5), (77.0, 78.5)]

    mim = (86.0, 39.5)
    vss_riser = (85.4, 87.4)      # Metal5 from the MIM's bottom plate down to the middle strap
    vb_stack = (99.0, 101.0)

    @classmethod
    def level(cls, net):
        return cls.high_base + cls.track_pitch * cls.high[net]


# Devices

class Mos:
    """A placed transistor: stripe centres and active edges, with helpers for its gate and stripes."""

    def __init__(self, d, pcell, x0, y0, length, fingers, width):
        d.place(pcell, x0, y0)
        self.d = d
        self.length = length
        self.fingers = fingers
        self.pitch = length + 0.38
        self.x0, self.y0, self.y1 = x0, y0, y0 + width
        self.x1 = x0 + fingers * self.pitch + 0.3
        self.stripes = [x0 + 0.15 + self.pitch * k for k in range(fingers + 1)]
        for sx in self.stripes:
            d.box(METAL1, sx - 0.11, y0, sx + 0.11, self.y1)

    def edge(self, side):
        return (self.y1, 1) if side == "top" else (self.y0, -1)

    def bar(self, side, first=0, last=None):
        """Poly bar, contacts and Metal1 over the gates of fingers first to last; returns the bar's centre."""
        last = self.fingers - 1 if last is None else last
        g0 = self.x0 + 0.34 + self.pitch * first
        g1 = self.x0 + 0.34 + self.pitch * last + self.length
        if g1 - g0 < 0.41:
            middle = (g0 + g1) / 2
            g0, g1 = middle - 0.205, middle + 0.205
        y, sign = self.edge(side)
        self.d.box(GATPOLY, g0, y + sign * 0.18, g1, y + sign * 0.62)
        self.d.cuts("cont", g0 + 0.07, min(y + sign * 0.32, y + sign * 0.48), g1 - 0.07,
                    max(y + sign * 0.32, y + sign * 0.48))
        self.d.box(METAL1, self.stripes[first] - 0.11, y + sign * 0.25, self.stripes[last + 1] + 0.11,
                   y + sign * 0.55)
        return y + sign * 0.40

    def tie(self, finger, side):
        """Ties a dummy finger's gate to its own stripes, which carry the supply on that side."""
        y, sign = self.edge(side)
        g0 = self.x0 + 0.34 + self.pitch * finger
        self.d.box(GATPOLY, g0, y + sign * 0.18, g0 + self.length, y + sign * 0.62)
        self.d.cuts("cont", g0 + 0.07, min(y + sign * 0.32, y + sign * 0.48), g0 + self.length - 0.07,
                    max(y + sign * 0.32, y + sign * 0.48))
        self.d.box(METAL1, self.stripes[finger] - 0.11, y + sign * 0.25, self.stripes[finger + 1] + 0.11,
                   y + sign * 0.55)

    def metal1(self, k, y):
        """Metal1 from the nearer active edge of stripe k out to y."""
        sx = self.stripes[k]
        start = self.y1 if y > self.y1 else self.y0
        self.d.box(METAL1, sx - 0.11, start, sx + 0.11, y)

    def metal2(self, k, y):
        """Via1 along stripe k and Metal2 from the far end of the finger out to y."""
        sx = self.stripes[k]
        self.d.cuts("via1", sx - 0.095, self.y0 + 0.1, sx + 0.095, self.y1 - 0.1)
        start = self.y0 + 0.05 if y > self.y1 else self.y1 - 0.05
        self.d.metal("M2", sx - 0.11, start, sx + 0.11, y)


class Channel:
    """Horizontal tracks, one net to a level, reached by vertical stubs of the layer below.

    Stubs closer than the spacing rule and nets that overlap on a shared level stop the drawing,
    so a clash is found here rather than as a short in LVS.
    """

    def __init__(self, d, levels, track, stub, via):
        self.d = d
        self.levels = levels
        self.track, self.stub_metal, self.via = track, stub, via
        self.spans = {}
        self.stubs = []

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def stub(self, net, x, y):
        """A stub from y to the net's track, with the via onto the track."""
        level = self.levels[net]
        y0, y1 = sorted((y, level + (0.15 if level > y else -0.15)))
        self.d.metal(self.stub_metal, x - 0.11, y0, x + 0.11, y1)
        self.d.cuts(self.via, x - 0.095, level - 0.095, x + 0.095, level + 0.095)
        self.stubs.append((net, x, y0, y1))
        self.reach(net, x)

    def draw(self):
        clashes = []
        for index, (net, x, y0, y1) in enumerate(self.stubs):
            for other, ox, oy0, oy1 in self.stubs[index + 1:]:
                if net == other and abs(ox - x) < 0.001:
                    continue
                if abs(ox - x) < 0.44 and oy0 < y1 + 0.21 and y0 < oy1 + 0.21:
                    clashes.append(f"{net} at {x:.2f} and {other} at {ox:.2f}")
        if clashes:
            raise LayoutError("pa_bias: stubs clash: " + ", ".join(clashes))
        nets = sorted(self.spans)
        for index, net in enumerate(nets):
            for other in nets[index + 1:]:
                if self.levels[net] == self.levels[other]:
                    a, b = self.spans[net], self.spans[other]
                    if a[0] < b[1] + 0.6 and b[0] < a[1] + 0.6:
                        raise LayoutError(f"pa_bias: {net} and {other} overlap on one level")
        for net, (x0, x1) in self.spans.items():
            level = self.levels[net]
            self.d.metal(self.track, x0 - 0.3, level - 0.15, x1 + 0.3, level + 0.15)


def stack(d, bottom, top, x, y, half=(0.25, 0.2)):
    """Small via stack centred on (x, y), with a pad on each metal between."""
    metals = ["M1", "M2", "M3", "M4", "M5"]
    levels = metals[metals.index(bottom):metals.index(top) + 1]
    for metal in levels[1:-1]:
        d.metal(metal, x - half[0], y - half[1], x + half[0], y + half[1])
    for lower in levels[:-1]:
        kind = {"M1": "via1", "M2": "via2", "M3": "via3", "M4": "via4"}[lower]
        d.cuts(kind, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# Mirror rows

def row_base(index):
    """Active bottom of mirror row index (0 at the bottom); rows pair up around a VDD bus."""
    b = Bias
    y = b.core_y + b.row_height + b.bus
    for k in range(index):
        y += b.row_height + (b.channel if k % 2 == 0 else b.bus)
    return y


def draw_mirrors(d, cells):
    """The PMOS mirrors: rows pair up around VDD buses, gates and drains face each other across channels."""
    b = Bias
    land = {net: [] for net in b.trunk}
    for index, (device, drain, gate) in enumerate(b.rows):
        y0 = row_base(index)
        fingers = 48 if device == "pvb" else 40
        x0 = b.rows_x + (48 - fingers) * 1.38 / 2
        mos = Mos(d, cells[f"p_{fingers}"], x0, y0, 1.0, fingers, b.row_height)
        # even rows face up, odd rows face down
        up = index % 2 == 0
        side = "top" if up else "bottom"
        centre = mos.bar(side)
        strap = (y0 + 5.85, y0 + 6.85) if up else (y0 - 1.85, y0 - 0.85)
        source = y0 - 0.4 if up else mos.y1 + 0.4
        for k in range(fingers + 1):
            if k % 2 == 0:
                mos.metal1(k, source)
            else:
                mos.metal2(k, strap[1] - 0.3 if up else strap[0] + 0.3)

        # gate bar and drain strap out to their trunks
        gate_x, drain_x = b.trunk[gate], b.trunk[drain]
        d.box(METAL1, min(x0, gate_x - 0.5), centre - 0.15, max(mos.x1, gate_x + 0.5), centre + 0.15)
        stack(d, "M1", "M4", gate_x, centre)
        land[gate].append(centre)
        d.metal("M2", min(x0, drain_x - 0.5), strap[0], max(mos.x1, drain_x + 0.5), strap[1])
        stack(d, "M2", "M4", drain_x, (strap[0] + strap[1]) / 2)
        land[drain].append((strap[0] + strap[1]) / 2)
    return land


def draw_buses(d, cells):
    """VDD buses with well taps between the row pairs, the top strap, and the VDD trunks."""
    b = Bias
    buses = [b.core_y + b.row_height]
    for index in range(1, 8, 2):
        buses.append(row_base(index) + b.row_height)
    left, right = b.vdd_trunks[0][0], b.vdd_trunks[1][1]
    for y in buses[:-1]:
        d.box(METAL1, left, y + 0.3, right, y + 2.3)
        d.place(cells["ntap_bus"], b.rows_x + 1.0, y + 0.8)
        for x0, x1 in b.vdd_trunks:
            d.metal("M2", x0, y + 0.5, x1, y + 2.1)
            d.cuts("via1", x0 + 0.05, y + 0.55, x1 - 0.05, y + 2.05)
            d.cuts("via2", x0 + 0.05, y + 0.55, x1 - 0.05, y + 2.05)

    # top strap over the last row
    y = buses[-1]
    if abs(y + 0.3 - b.top[0]) > 0.01:
        raise LayoutError(f"pa_bias: the top strap is at {y + 0.3:.2f}, the plan says {b.top[0]}")
    d.place(cells["ntap_bus"], b.rows_x + 1.0, y + 0.8)
    d.stack("M1", "M3", 0.0, b.top[0], b.width, b.top[1], pitch=(1.0, 1.0))
    for x0, x1 in b.vdd_trunks:
        d.metal("M3", x0, buses[0] + 0.5, x1, b.top[1])

    # one well for the core row and the mirrors
    d.box(NWELL, b.rows_x - 0.5, b.core_y - 0.5, b.rows_x + 48 * 1.38 + 0.8, b.top[0] + 1.9)
    d.pin("M3", "VDD", 30.0, b.top[0], 50.0, b.top[1])


# Core PMOS row

# name, PCell, length, fingers, width, left edge, stripes (VDD up, or a net down), gate, and where
# along the device the gate leaves if not at its first stripe (XMsup's clears the NMOS stubs below)
CORE_ROW = [
    ("XMenp", "p_switch", 0.13, 1, 1.0, 10.0, ["VDD", "ENB"], "EN", None),
    ("XMsup", "p_sup", 10.0, 1, 0.5, 12.6, ["VDD", "SUP"], "ENB", 3.9),
    ("XMgpoff", "p_switch", 0.13, 1, 1.0, 24.9, ["VDD", "VGP"], "EN", None),
    ("XMppoff", "p_switch", 0.13, 1, 1.0, 47.4, ["VDD", "P"], "EN", None),
]

# XMp1 (A), XMp2 (B) and XMpg (C) share one row of fingers as A B C C B A, with a dummy at each end
CORE_MIRROR = ["VDD", "VDD", "VGN", "VDD", "VGP", "VDD", "G", "VDD", "G", "VDD", "VGP", "VDD", "VGN",
               "VDD", "VDD"]
CORE_MIRROR_X = 26.4


def draw_core_row(d, cells, channel):
    b = Bias
    top = b.core_y + b.row_height
    for name, pcell, length, fingers, width, x0, stripes, gate, along in CORE_ROW:
        mos = Mos(d, cells[pcell], x0, top - width, length, fingers, width)
        centre = mos.bar("bottom")
        routes(mos, stripes, channel, top + 0.4)
        x = mos.stripes[0] if along is None else x0 + along
        d.cuts("via1", x - 0.095, centre - 0.095, x + 0.095, centre + 0.095)
        channel.stub(gate, x, centre + 0.15)

    mos = Mos(d, cells["p_core"], CORE_MIRROR_X, b.core_y, 1.0, 14, b.row_height)
    centre = mos.bar("bottom", 1, 12)
    mos.tie(0, "top")
    mos.tie(13, "top")
    routes(mos, CORE_MIRROR, channel, top + 0.4)
    for k in (3, 7, 11):
        x = mos.stripes[k]
        d.cuts("via1", x - 0.095, centre - 0.095, x + 0.095, centre + 0.095)
        channel.stub("VGP", x, centre + 0.15)


def routes(mos, stripes, channel, supply):
    """Stripes to the supply on Metal1, or on Metal2 across the gate bar to their channel tracks."""
    for k, net in enumerate(stripes):
        if net == "VDD":
            mos.metal1(k, supply)
        else:
            sx = mos.stripes[k]
            mos.d.cuts("via1", sx - 0.095, mos.y0 + 0.1, sx + 0.095, mos.y1 - 0.1)
            channel.stub(net, sx, mos.y1 - 0.05 if channel.levels[net] < mos.y0 else mos.y0 + 0.05)


# NMOS row

# name, PCell, length, fingers, width, stripes, gate. A stripe goes down to VSS or to a track of
# channel B on Metal1, up to channel A on Metal2 (^NET), or to its own gate bar (bar, bar+NET).
NMOS_LEFT = [
    ("XMbn", "n_bn", 0.26, 1, 5.0, ["VSS", "bar"], "VBN"),
    ("XMbnoff", "n_off2", 0.13, 1, 2.0, ["VSS", "^VBN"], "ENB"),
    ("XMbin", "n_bin", 0.13, 1, 5.0, ["VSS", "bar"], "VBIN"),
    ("XMbinoff", "n_off2", 0.13, 1, 2.0, ["VSS", "^VBIN"], "ENB"),
    ("XMenn", "n_off05", 0.13, 1, 0.5, ["VSS", "^ENB"], "EN"),
    ("XMsoff", "n_off05", 0.13, 1, 0.5, ["VSS", "^SUP"], "ENB"),
    ("XMsense", "n_sense", 0.5, 1, 4.0, ["VSS", "^SUP"], "VGN"),
    ("XMinj", "n_inj", 0.5, 1, 1.0, ["VSS", "^VGP"], "SUP"),
    ("XMgnoff", "n_off1", 0.13, 1, 1.0, ["VSS", "^VGN"], "ENB"),
]
NMOS_RIGHT = [
    ("XMn2c", "n_2c", 1.0, 2, 4.0, ["D2", "^VGP", "D2"], "G"),
    ("XMc", "n_c", 1.0, 1, 4.0, ["bar", "Q"], "G"),
    ("XMa", "n_a", 0.26, 1, 2.0, ["bar+Q", "VSS"], None),
    ("XMgoff", "n_off1", 0.13, 1, 1.0, ["VSS", "^G"], "ENB"),
    ("XMf", "n_f", 1.0, 10, 5.4, ["T", "^P"] * 5 + ["T"], "G"),
    ("XMvbl", "n_vbl", 0.13, 2, 5.0, ["VSS", "VBM", "VSS"], "VB"),
    ("XMvboff", "n_off2", 0.13, 1, 2.0, ["VSS", "^VB"], "ENB"),
]
NMOS_GAP = 1.2
ARRAY_GAP = 0.8


def nmos_stripes(mos, stripes, high, low, bar):
    b = Bias
    for k, role in enumerate(stripes):
        sx = mos.stripes[k]
        if role.startswith("bar"):
            mos.metal1(k, bar + 0.13)
            role = role[4:]
            if not role:
                continue
        if role == "VSS":
            mos.metal1(k, b.vss_mid[1] - 0.3)
        elif role.startswith("^"):
            mos.d.cuts("via1", sx - 0.095, mos.y0 + 0.1, sx + 0.095, mos.y1 - 0.1)
            high.stub(role[1:], sx, mos.y0 + 0.05)
        else:
            level = b.low[role]
            mos.metal1(k, level - 0.15)
            mos.d.cuts("via1", sx - 0.095, level - 0.095, sx + 0.095, level + 0.095)
            low.reach(role, sx)


def gate_stub(mos, stripes, high, bar, net):
    """Via1 on the gate bar at a stripe that leaves downwards, and a stub up to the net's track."""
    free = [k for k, role in enumerate(stripes) if not role.startswith("^")]
    x = mos.stripes[free[0]]
    mos.d.cuts("via1", x - 0.095, bar - 0.095, x + 0.095, bar + 0.095)
    high.stub(net, x, bar - 0.15)


def draw_nmos_row(d, cells, high, low):
    b = Bias
    x = b.nmos_x
    for name, pcell, length, fingers, width, stripes, gate in NMOS_LEFT:
        mos = Mos(d, cells[pcell], x, b.nmos_y, length, fingers, width)
        bar = mos.bar("top")
        nmos_stripes(mos, stripes, high, low, bar)
        gate_stub(mos, stripes, high, bar, gate)
        x = mos.x1 + NMOS_GAP

    x = draw_pair(d, cells, x, high, low) + NMOS_GAP

    for name, pcell, length, fingers, width, stripes, gate in NMOS_RIGHT:
        mos = Mos(d, cells[pcell], x, b.nmos_y, length, fingers, width)
        bar = mos.bar("top")
        nmos_stripes(mos, stripes, high, low, bar)
        if gate:
            gate_stub(mos, stripes, high, bar, gate)
        x = mos.x1 + NMOS_GAP
    return draw_cascode(d, cells, x + 0.6, high, low)


def draw_pair(d, cells, x, high, low):
    """XMn1 and XMn2 in one row, D B A B D with 4 um units: XMn2 as two halves of four fingers round
    XMn1's two, so that both have their centroid in the middle, and a tied-off dummy at each end."""
    b = Bias
    units = [("dummy", 1), ("XMn2", 4), ("XMn1", 2), ("XMn2", 4), ("dummy", 1)]
    bars = []
    for name, fingers in units:
        pcell = {"dummy": "n_unit", "XMn1": "n_n1", "XMn2": "n_n2"}[name]
        mos = Mos(d, cells[pcell], x, b.nmos_y, 2.0, fingers, 4.0)
        if name == "dummy":
            mos.tie(0, "bottom")
            stripes = ["VSS", "VSS"]
        elif name == "XMn1":
            stripes = ["VSS", "bar", "VSS"]
        else:
            stripes = ["SRC", "D2"] * 2 + ["SRC"]
        bar = mos.bar("top") if name != "dummy" else None
        if bar is not None:
            bars.append((mos, bar))
        nmos_stripes(mos, stripes, high, low, bar or 0.0)
        x = mos.x1 + ARRAY_GAP
    first, last = bars[0][0], bars[-1][0]
    bar = bars[0][1]
    d.box(METAL1, first.stripes[-1], bar - 0.15, last.stripes[0], bar + 0.15)
    middle = bars[1][0]
    gate_stub(middle, ["VSS"], high, bar, "VGN")
    return x - ARRAY_GAP


def draw_cascode(d, cells, x, high, low):
    """XMvbh, the replica's cascode unit, in thick oxide with its gate bar on top.

    It hangs 1 um lower than the row, so that its 10 um fingers end under the top tracks of channel A.
    """
    b = Bias
    mos = Mos(d, cells["hv_vbh"], x + 0.27, b.hv_y, 0.45, 5, 10.0)
    bar = mos.bar("top")
    d.box(THICKOX, mos.x0 - 0.27, mos.y0 - 0.52, mos.x1 + 0.27, mos.y1 + 0.95)
    stripes = ["VBM", "^VB"] * 2 + ["VBM", "^VB"]
    nmos_stripes(mos, stripes, high, low, bar)
    gate_stub(mos, stripes, high, bar, "VDD_PA")
    return mos.x1 + 0.27


# Reference string

def unit_x(column):
    return Bias.string_x + Bias.unit_pitch * column


def head(row, column, end):
    """Metal1 head of a string unit: (x0, y0, x1, y1); end is 'top' or 'bottom'."""
    y = Bias.string_rows[row]
    x = unit_x(column)
    if end == "top":
        return x + 0.02, y + 2.13, x + 9.98, y + 2.43
    return x + 0.02, y - 0.43, x + 9.98, y - 0.13


def string_order():
    """(row, column) of XRref1 to XRref53 along the string, and of the two dummies."""
    order = []
    for row in range(5):
        columns = list(range(11)) if row % 2 == 0 else list(range(10, -1, -1))
        order += [(row, column) for column in columns]
    return order[1:-1], [order[0], order[-1]]


def draw_string(d, cells):
    """53 units in series, entered at the top of XRref1; each unit's free end meets the next."""
    b = Bias
    units, dummies = string_order()
    for row, column in units + dummies:
        d.place(cells["r_unit"], unit_x(column), b.string_rows[row])

    # series links, from each unit's free head to the next unit
    enter = "top"
    for index, (row, column) in enumerate(units):
        leave = "bottom" if enter == "top" else "top"
        if index + 1 == len(units):
            # XRref53 to the bottom strap on Metal2, over its other head
            x0, y0, x1, y1 = head(row, column, leave)
            x = x1 - 1.0
            d.cuts("via1", x - 0.095, y0 + 0.055, x + 0.095, y1 - 0.055)
            d.metal("M2", x - 0.15, b.vss_low[1] - 1.0, x + 0.15, y1)
            d.cuts("via1", x - 0.095, b.vss_low[1] - 0.8, x + 0.095, b.vss_low[1] - 0.2)
            break
        next_row, next_column = units[index + 1]
        here = head(row, column, leave)
        if next_row == row:
            there = head(next_row, next_column, leave)
            d.box(METAL1, min(here[0], there[0]), here[1], max(here[2], there[2]), here[3])
            enter = leave
        elif leave == "bottom":
            # the next row's top head faces this bottom head
            there = head(next_row, next_column, "top")
            d.box(METAL1, here[0], there[1], here[2], here[3])
            enter = "top"
        else:
            # Metal2 over this unit's bottom head to the next row's top head
            there = head(next_row, next_column, "top")
            x = here[2] - 1.0
            for y0, y1 in ((here[1], here[3]), (there[1], there[3])):
                d.cuts("via1", x - 0.095, y0 + 0.055, x + 0.095, y1 - 0.055)
            d.metal("M2", x - 0.15, there[1], x + 0.15, here[3])
            enter = "top"

    # dummies tied to the nearer strap
    for (row, column), strap in zip(dummies, (b.vss_mid[0], b.vss_low[1])):
        top, bottom = head(row, column, "top"), head(row, column, "bottom")
        d.box(METAL1, top[0], bottom[1], top[0] + 0.6, top[3])
        a, z = sorted((strap, top[3] if strap > top[3] else bottom[1]))
        d.box(METAL1, top[0], a, top[0] + 0.6, z)

    # T down to XRref1
    row, column = units[0]
    x0, y0, x1, y1 = head(row, column, "top")
    x = (x0 + x1) / 2
    stack(d, "M1", "M3", x, (y0 + y1) / 2, half=(0.25, 0.15))
    d.metal("M3", x - 0.15, y0, x + 0.15, b.low["T"] + 0.15)
    d.cuts("via2", x - 0.095, b.low["T"] - 0.095, x + 0.095, b.low["T"] + 0.095)
    return x


def draw_core_resistor(d, cells):
    """XRcore laid along x in the string band, its VSS end on the bottom strap.

    The SRC end rises on Metal3, which crosses the middle strap and channel B's Metal2 tracks.
    """
    b = Bias
    x, y = b.core_res
    d.place(cells["r_core"], x, y, rotation=-1.5707963267948966)
    # after the turn the heads lie across x - 0.43 to x - 0.13 and x + 30.13 to x + 30.43
    d.box(METAL1, x - 0.43, b.vss_low[1] - 0.5, x - 0.13, y - 0.02)
    riser = x + 30.28
    d.box(METAL1, x + 30.13, y - 0.98, x + 30.43, y - 0.02)
    stack(d, "M1", "M3", riser, y - 0.5, half=(0.15, 0.25))
    d.metal("M3", riser - 0.15, y - 0.75, riser + 0.15, b.low["SRC"] + 0.15)
    d.cuts("via2", riser - 0.095, b.low["SRC"] - 0.095, riser + 0.095, b.low["SRC"] + 0.095)
    return riser


# Supplies, MIM and pins

def draw_straps(d, cells):
    """The two VSS straps with substrate taps, joined at both ends."""
    b = Bias
    for y0, y1 in (b.vss_low, b.vss_mid):
        d.box(METAL1, 0.0, y0, b.width, y1)
        for k in range(7):
            d.place(cells["ptap_strap"], 2.0 + 22.5 * k, (y0 + y1) / 2 - 0.5)
    for x0, x1 in ((0.0, 1.6), (b.width - 1.6, b.width)):
        d.box(METAL1, x0, b.vss_low[0], x1, b.vss_mid[1])
    d.pin("M1", "VSS", 60.0, b.vss_low[0], 80.0, b.vss_low[1])


def draw_mim(d, cells, high):
    """XCvb: top plate to VB through a stack under its lower edge, bottom plate to the middle strap."""
    b = Bias
    x, y = b.mim
    d.place(cells["mim"], x, y)

    # bottom plate down to the middle strap on Metal5
    r0, r1 = b.vss_riser
    d.metal("M5", r0, b.vss_mid[0] + 0.2, r1, y)
    for level in ("M4", "M3", "M2"):
        d.metal(level, r0, b.vss_mid[0] + 0.2, r1, b.vss_mid[1] - 0.2)
    for kind in ("via1", "via2", "via3", "via4"):
        d.cuts(kind, r0 + 0.1, b.vss_mid[0] + 0.3, r1 - 0.1, b.vss_mid[1] - 0.3)

    # VB stack and pin
    s0, s1 = b.vb_stack
    level = b.level("VB")
    high.reach("VB", s1 - 0.3)
    d.metal("M4", s0, level - 0.6, s1, level + 0.25)
    d.cuts("via3", s0 + 0.1, level - 0.095, s1 - 0.1, level + 0.095)
    d.metal("M5", s0, level - 0.95, s1, level + 0.25)
    d.cuts("via4", s0 + 0.1, level - 0.5, s1 - 0.1, level + 0.15)
    d.cuts("tv1", s0 + 0.42, level - 0.95 + 0.1, s1 - 0.42, level + 0.25 - 0.1)
    d.metal("TM1", s0, level - 1.3, s1, y + 2.0)
    d.pin("TM1", "VB", b.width - 2.0, y + 30.0, b.width, y + 40.0)
    d.metal("TM1", x + 70.0, y + 30.0, b.width, y + 40.0)


def draw_trunks(d, land, high):
    b = Bias
    for net, x in b.trunk.items():
        level = b.level(net)
        top = max(land.get(net, [level]))
        d.metal("M4", x - 0.5, level - 0.3, x + 0.5, top + 0.3)
        d.cuts("via3", x - 0.095, level - 0.095, x + 0.095, level + 0.095)
        high.reach(net, x)
    d.pin("M4", "VBN", b.trunk["VBN"] - 0.5, 40.0, b.trunk["VBN"] + 0.5, 44.0)
    d.pin("M4", "VBIN", b.trunk["VBIN"] - 0.5, 40.0, b.trunk["VBIN"] + 0.5, 44.0)

    # EN and VDD_PA run out to the edges on their tracks
    high.reach("EN", 0.3)
    d.pin("M3", "EN", 0.0, b.level("EN") - 0.15, 2.0, b.level("EN") + 0.15)
    high.reach("VDD_PA", b.width - 0.3)
    d.pin("M3", "VDD_PA", b.width - 2.0, b.level("VDD_PA") - 0.15, b.width, b.level("VDD_PA") + 0.15)


def draw_bias(cells):
    b = Bias
    d = Drawing("pa_bias")
    high = Channel(d, {net: b.level(net) for net in b.high}, "M3", "M2", "via2")
    low = Channel(d, b.low, "M2", "M1", "via1")

    draw_straps(d, cells)
    low.reach("T", draw_string(d, cells))
    low.reach("SRC", draw_core_resistor(d, cells))
    draw_nmos_row(d, cells, high, low)
    draw_core_row(d, cells, high)
    land = draw_mirrors(d, cells)
    draw_buses(d, cells)
    draw_trunks(d, land, high)
    draw_mim(d, cells, high)
    high.draw()
    low.draw()
    return d


def pcell_specs():
    def mos(device, width, length, fingers):
        return (device, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}, MOS)

    return {
        "p_40": mos("pmos", 200, 1, 40),
        "p_48": mos("pmos", 240, 1, 48),
        "p_core": mos("pmos", 70, 1, 14),
        "p_sup": mos("pmos", 0.5, 10, 1),
        "p_switch": mos("pmos", 1, 0.13, 1),
        "n_unit": mos("nmos", 4, 2, 1),
        "n_n1": mos("nmos", 8, 2, 2),
        "n_n2": mos("nmos", 16, 2, 4),
        "n_2c": mos("nmos", 8, 1, 2),
        "n_c": mos("nmos", 4, 1, 1),
        "n_a": mos("nmos", 2, 0.26, 1),
        "n_f": mos("nmos", 54, 1, 10),
        "n_bn": mos("nmos", 5, 0.26, 1),
        "n_bin": mos("nmos", 5, 0.13, 1),
        "n_off2": mos("nmos", 2, 0.13, 1),
        "n_off1": mos("nmos", 1, 0.13, 1),
        "n_off05": mos("nmos", 0.5, 0.13, 1),
        "n_sense": mos("nmos", 4, 0.5, 1),
        "n_inj": mos("nmos", 1, 0.5, 1),
        "n_vbl": mos("nmos", 10, 0.13, 2),
        "hv_vbh": ("nmosHV", {"w": "50u", "l": "0.45u", "ng": 5}, MOS + [THICKOX]),
        "r_unit": ("rppd", {"w": "10u", "l": "2u"}, POLY_RES),
        "r_core": ("rppd", {"w": "1u", "l": "30u"}, POLY_RES),
        "mim": ("cmim", {"w": "75u", "l": "75u"}, MIM),
        "ntap_bus": ("ntap1", {"w": "64u", "l": "1u"}, NTAP),
        "ptap_strap": ("ptap1", {"w": "20u", "l": "1u"}, PTAP),
    }


def draw():
    """Draws pa_bias and writes its GDS."""
    drawing = draw_bias(make_pcells(pcell_specs()))
    drawing.write(GDS_DIR / "pa_bias.gds", PORTS)


if __name__ == "__main__":
    run("pa_bias", draw)
