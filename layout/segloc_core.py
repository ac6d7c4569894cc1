# Drawn Segloc core and injector, placed from the kit's PCells with klayout.db

import os
import sys

import klayout.db as db

# device sizes, by schematic instance (um)
PAIR = dict(w=12, l=0.13, ng=6)              # xm1, xm2
VARACTOR = dict(w=22, l=0.5, ng=12)          # xv1, xv2
TAIL = dict(w=52, l=1, ng=26)                # xmt
TAIL_ADDED = dict(w=20, l=1, ng=10)          # xmt2
TAIL_REFERENCE = dict(w=4, l=1, ng=2)        # xmd
TAIL_SWITCH = dict(w=20, l=0.13, ng=10)      # xsw
BANK_SWITCH = dict(w=70, l=0.13, ng=35)      # xms
BANK_HOLD = dict(w=2, l=0.13, ng=1)          # xpd1, xpd2
BANK_CAP = dict(w=9.3, l=9.3)                # xcb1, xcb2
BANK_RESISTOR = dict(w=0.5, l=77)            # xrb1, xrb2
BANK_RETURN = dict(w=0.5, l=154)             # xrb3, xrb4
INVERTER_P = dict(w=1, l=0.13, ng=1)         # xip
INVERTER_N = dict(w=0.5, l=0.13, ng=1)       # xin

# injector sizes, by schematic instance (um)
INJ_REFERENCE = dict(w=1, l=0.3, ng=1)       # xmd
INJ_MIRROR = dict(w=1, l=0.3, ng=1)          # xmr
PMOS_REFERENCE = dict(w=8, l=0.5, ng=4)      # xmpd
CASCODE_MIRROR = dict(w=4, l=0.5, ng=2)      # xmpb
GATE_RESISTOR = dict(w=0.5, l=7.8)           # xrg1
CASCODE_RESISTOR = dict(w=0.5, l=34)         # xrg2
REPLICA = dict(w=0.5, l=0.13, ng=1)          # xmc
CASCODE_CAP = dict(w=16, l=16)               # xcc
GATE_CAP = dict(w=10, l=10)                  # xcg
SOURCE_TAIL = dict(w=288, l=0.5, ng=144)     # xmt
INPUT_PAIR = dict(w=20, l=0.13, ng=10)       # xm1, xm2
INPUT_RESISTOR = dict(w=0.5, l=20)           # xrb1, xrb2
FOLD_SINK = dict(w=45, l=0.3, ng=15)         # xms1, xms2
CASCODE = dict(w=28, l=0.2, ng=7)            # xm3, xm4

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def nm(value):
    return int(round(value * 200)) * 5


class Drawing:
    """A cell with plain shapes in um, and the kit's PCells placed one at a time."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def label(self, layer, text, x, y, half=0.1):
        number, _ = LAYERS[layer]
        self.box(layer, x - half, y - half, x + half, y + half)
        self.cell.shapes(self.layout.layer(number, 2)).insert(db.Box(nm(x - half), nm(y - half), nm(x + half), nm(y + half)))
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))

    def pcell(self, kind, params, x, y):
        text = {key: (f"{value:g}u" if isinstance(value, (int, float)) else value) for key, value in params.items()}
        cell = self.layout.create_cell(kind, "SG13_dev", text)
        if cell is None:
            sys.exit(f"no PCell {kind} in SG13_dev; set KLAYOUT_PATH to the kit's klayout folder")
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))
        return cell

    def via(self, lower, upper, x, y, pad=0.29):
        """A stack of single vias from one metal to another, with square pads."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            self.box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(first, last + 1):
            half = pad / 2 if level in (first, last) else max(pad, 0.4) / 2
            self.box(METALS[level], x - half, y - half, x + half, y + half)

    def wire(self, layer, points, width):
        """Manhattan path of rectangles with square ends half a width long."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def shapes(cell, layer):
    index = cell.layout().layer(*LAYERS[layer])
    return sorted({(s.box.left, s.box.bottom, s.box.right, s.box.top) for s in cell.shapes(index).each() if s.is_box()})


class Mos:
    """One nmos or pmos PCell, its finger stripes and gates, drawn at (x, y), the lower left of its Activ."""

    def __init__(self, drawing, kind, w, l, ng, x, y):
        self.drawing, self.x, self.y = drawing, x, y
        cell = drawing.pcell(kind, {"w": w, "l": l, "ng": str(ng)}, x, y)
        self.finger = w / ng
        self.width = max(box[2] for box in shapes(cell, "Activ")) / 1000
        self.top = y + self.finger
        self.stripes = [x + (box[0] + box[2]) / 2000 for box in shapes(cell, "Metal1") if box[1] == 0]
        self.gates = [(x + box[0] / 1000, x + box[2] / 1000) for box in shapes(cell, "GatPoly")]
        self.left, self.right = x, x + self.width

    @staticmethod
    def width_of(size):
        """Activ width of the kit's PCell, whose finger pitch is l + 0.38 um."""
        return round(size["ng"] * (size["l"] + 0.38) + 0.3, 3)

    def inner(self):
        """The gate contact nearest the axis x = 0."""
        centres = [(a + b) / 2 for a, b in self.gates]
        return min(centres, key=abs)

    def outer(self):
        centres = [(a + b) / 2 for a, b in self.gates]
        return max(centres, key=abs)

    def strap(self, side="top"):
        """Poly bar over every gate with a contact on each, and a Metal1 bar; returns the bar's centre line."""
        d = self.drawing
        centres = [(a + b) / 2 for a, b in self.gates]
        left, right = min(self.gates[0][0], centres[0] - 0.15), max(self.gates[-1][1], centres[-1] + 0.15)
        if side == "top":
            low = self.top + 0.18
            centre = low + 0.18
        else:
            low = self.y - 0.54
            centre = low + 0.18
        d.box("GatPoly", left, low, right, low + 0.36)
        for c in centres:
            d.box("Cont", c - 0.08, centre - 0.08, c + 0.08, centre + 0.08)
        d.box("Metal1", centres[0] - 0.13, centre - 0.13, centres[-1] + 0.13, centre + 0.13)
        return centre

    def bar(self, which, centre, height=0.36, left=None, right=None):
        """Metal2 bar across the device at height centre, with a Via1 on each selected stripe."""
        d = self.drawing
        picked = [s for i, s in enumerate(self.stripes) if which == "all" or (i % 2 == 0) == (which == "s")]
        for s in picked:
            d.box("Via1", s - 0.095, centre - 0.095, s + 0.095, centre + 0.095)
            d.box("Metal1", s - 0.105, centre - 0.145, s + 0.105, centre + 0.145)
        x1 = min(picked[0] - 0.145, left if left is not None else picked[0])
        x2 = max(picked[-1] + 0.145, right if right is not None else picked[-1])
        d.box("Metal2", x1, centre - height / 2, x2, centre + height / 2)
        return picked


def split(size, fingers):
    finger = size["w"] / size["ng"]
    return dict(w=finger * fingers, l=size["l"], ng=fingers)


def tap(drawing, kind, x, y, length, width=1.0):
    """A substrate or well tie of the kit, its Metal1 returned as a box."""
    drawing.pcell(kind, {"w": width, "l": length}, x, y)
    return (x + 0.14, y + 0.21, x + width - 0.14, y + length - 0.21)


def draw_core(layout):
    d = Drawing(layout, "segloc_core")
    spine = 4.3
    slots = (0.35, 1.0, 1.65)

    # cross-coupled pair, a cross-quad of half devices
    # Each half ends in a drain stripe, so a drawn device has six drain stripes where the
    # schematic's ad counts five. The extracted netlist carries the drawn areas.
    half = split(PAIR, PAIR["ng"] // 2)
    width = Mos.width_of(half)
    low, high = 0.0, 3.0
    bl = Mos(d, "nmos", **half, x=-1.0 - width, y=low)    # xm2
    br = Mos(d, "nmos", **half, x=1.0, y=low)             # xm1
    tl = Mos(d, "nmos", **half, x=-1.0 - width, y=high)   # xm1
    tr = Mos(d, "nmos", **half, x=1.0, y=high)            # xm2

    # pair sources to tail, drains to the spines
    for row, slot in ((low, slots[1]), (high, slots[0])):
        left, right = (bl, br) if row == low else (tl, tr)
        left.bar("s", row + slot, right=0.0)
        right.bar("s", row + slot, left=0.0)
    tl.bar("d", high + slots[2], left=-spine)
    tr.bar("d", high + slots[2], right=spine)
    bl.bar("d", low + slots[0], right=spine)
    br.bar("d", low + slots[2], left=-spine)
    tank = {-1: [low + slots[2], high + slots[2]], 1: [low + slots[0], high + slots[2]]}

    # pair gates: the bottom row's go to the near spine, the top row's cross over
    for device, sign in ((bl, -1), (br, 1)):
        y = device.strap("bottom")
        x = device.outer()
        d.via("Metal1", "Metal2", x, y)
        d.wire("Metal2", [(x, y), (sign * spine, y)], 0.36)
        tank[sign].append(y)
    y = tl.strap("top")
    x = tl.inner()
    d.via("Metal1", "Metal2", x, y)
    d.wire("Metal2", [(x, y), (spine, y)], 0.36)
    tank[1].append(y)
    y = tr.strap("top")
    x = tr.inner()
    d.wire("Metal1", [(x, y), (x, y + 0.7)], 0.26)
    d.via("Metal1", "Metal2", x, y + 0.7)
    d.wire("Metal2", [(x, y + 0.7), (-spine, y + 0.7)], 0.36)
    tank[-1].append(y + 0.7)
    pair_gate_top = y + 0.7

    # pair substrate ties
    for x in (-5.38, 4.6):
        box = tap(d, "ptap1", x, -1.6, 6.6, width=0.78)
        d.via("Metal1", "Metal2", (box[0] + box[2]) / 2, -1.2)

    # varactors, a cross-quad with the gates on the tank and the channel on tune
    # 22 um has no twelve equal fingers on the 10 nm grid, so the top row's fingers are
    # 1.84 um and the bottom row's 1.83 um (22.02 um a device). Each varactor has one
    # half in each row, so both centroids sit on the array's centre.
    upper = dict(w=11.04, l=VARACTOR["l"], ng=VARACTOR["ng"] // 2)
    lower = dict(w=10.98, l=VARACTOR["l"], ng=VARACTOR["ng"] // 2)
    vlow, vhigh = 8.5, 11.2
    vbl = Mos(d, "pmos", **lower, x=-1.0 - Mos.width_of(lower), y=vlow)   # xv2
    vbr = Mos(d, "pmos", **lower, x=1.0, y=vlow)                          # xv1
    vtl = Mos(d, "pmos", **upper, x=-1.0 - Mos.width_of(upper), y=vhigh)  # xv1
    vtr = Mos(d, "pmos", **upper, x=1.0, y=vhigh)                         # xv2
    tie = vtr.right + 1.32
    well = tie + 0.9
    d.box("NWell", -well, vlow - 1.6, well, vhigh + upper["w"] / upper["ng"] + 1.2)
    d.box("pSD", vtl.left - 0.18, vlow - 0.3, vtr.right + 0.18, vhigh + upper["w"] / upper["ng"] + 0.3)
    for x in (-tie - 0.5, tie - 0.5):
        tap(d, "ntap1", x, vlow, vhigh + 2.0 - vlow, width=1.0)
    for row, (left, right) in ((vlow, (vbl, vbr)), (vhigh, (vtl, vtr))):
        # the upper bar sits 0.1 um low, clear of the gate strap's via pad on the 1.84 um fingers
        for slot in (slots[0], slots[2] - 0.1):
            left.bar("all", row + slot, left=-tie, right=0.0)
            right.bar("all", row + slot, left=0.0, right=tie)
            for x in (-tie, tie):
                d.via("Metal1", "Metal2", x, row + slot)
            d.via("Metal2", "Metal3", 0.0, row + slot)
    d.wire("Metal3", [(0.0, vlow + slots[0]), (0.0, vhigh + slots[2])], 0.5)
    d.label("Metal3", "tune", 0.0, (vlow + vhigh) / 2 + 1.0)

    # varactor gates: the top row's drop onto the spines, the bottom row's cross over
    for device, sign in ((vtl, -1), (vtr, 1)):
        y = device.strap("top")
        d.via("Metal1", "Metal2", sign * spine, y)
        d.box("Metal2", sign * spine - 0.2, y - 0.2, sign * spine + 0.2, y + 0.2)
        tank[sign].append(y)
    y = vbl.strap("bottom")
    x = vbl.inner()
    d.via("Metal1", "Metal2", x, y)
    d.wire("Metal2", [(x, y), (spine, y)], 0.36)
    tank[1].append(y)
    y = vbr.strap("bottom")
    x = vbr.inner()
    d.wire("Metal1", [(x, y), (x, y - 0.7)], 0.26)
    d.via("Metal1", "Metal2", x, y - 0.7)
    d.wire("Metal2", [(x, y - 0.7), (-spine, y - 0.7)], 0.36)
    tank[-1].append(y - 0.7)
    assert y - 0.7 - 0.18 - (pair_gate_top + 0.18) >= 0.3

    # tail mirror row: added-tail switch, added tail, reference, tail
    row = -6.0
    reference_width = Mos.width_of(TAIL_REFERENCE)
    xmd = Mos(d, "nmos", **TAIL_REFERENCE, x=-reference_width / 2, y=row)
    xmt = Mos(d, "nmos", **TAIL, x=xmd.right + 0.5, y=row)
    xmt2 = Mos(d, "nmos", **TAIL_ADDED, x=xmd.left - 0.5 - Mos.width_of(TAIL_ADDED), y=row)
    xsw = Mos(d, "nmos", **TAIL_SWITCH, x=xmt2.left - 0.5 - Mos.width_of(TAIL_SWITCH), y=row)
    row_left, row_right = xsw.left - 0.89, xmt.right + 0.89
    for device in (xsw, xmd, xmt):
        device.bar("s", row + slots[0], left=row_left, right=row_right)
    xsw.bar("d", row + slots[1], right=xmt2.right)
    xmt2.bar("s", row + slots[1], left=xsw.left)
    xmt2.bar("d", row + slots[2], right=xmt.right)
    xmt.bar("d", row + slots[2], left=xmt2.left)
    bias = xmt2.strap("top")
    xmd.strap("top")
    xmt.strap("top")
    d.box("Metal1", xmt2.gates[0][0], bias - 0.13, xmt.gates[-1][1], bias + 0.13)
    drain = xmd.stripes[1]
    d.box("Metal1", drain - 0.08, row + xmd.finger - 0.01, drain + 0.08, bias)
    d.label("Metal1", "ibias", (xmd.left + xmd.right) / 2, bias)
    switch_gate = xsw.strap("top")

    # tail to the pair sources
    d.via("Metal2", "Metal3", 0.0, row + slots[2])
    d.via("Metal2", "Metal3", 0.0, low + slots[1])
    d.via("Metal2", "Metal3", 0.0, high + slots[0])
    d.wire("Metal3", [(0.0, row + slots[2]), (0.0, high + slots[0])], 0.5)
    d.label("Metal3", "tail", 0.0, -2.5)

    # ground: tail row ties and the line under the pair
    for x in (row_left - 0.39, row_right - 0.39):
        box = tap(d, "ptap1", x, row, 5.0, width=0.78)
        centre = (box[0] + box[2]) / 2
        d.via("Metal1", "Metal2", centre, row + slots[0])
        d.via("Metal1", "Metal2", centre, -1.2)
    d.label("Metal2", "vss", 10.0, -1.2)

    # bank switch under the bank capacitors
    bank = 16.0
    xms = Mos(d, "nmos", **BANK_SWITCH, x=-Mos.width_of(BANK_SWITCH) / 2, y=bank)
    bank_n = bank + slots[0]
    bank_p = bank + slots[2]
    # The bias resistors are folded into 19.25 um bars beside the bank capacitors.
    gap = 3.0
    side = BANK_CAP["w"]
    first = gap + side + 1.0
    xms.bar("s", bank_n, right=first)
    xms.bar("d", bank_p, left=-first)
    bank_gate = xms.strap("top")
    ties = []
    for x in (xms.left - 1.28, xms.right + 0.5):
        ties.append(tap(d, "ptap1", x, bank, 2.0, width=0.78))
    # bank holds, one finger each beyond the ties, mirrored: the outer stripe on the bank
    # node's bar, the inner one to the tie, the gate on the switch's gate strap
    hold = Mos.width_of(BANK_HOLD)
    xpd1 = Mos(d, "nmos", **BANK_HOLD, x=xms.left - 1.78 - hold, y=bank)
    xpd2 = Mos(d, "nmos", **BANK_HOLD, x=xms.right + 1.78, y=bank)
    xpd1.bar("s", bank_p)
    xpd2.bar("d", bank_n)
    for stripe, box in ((xpd1.stripes[1], ties[0]), (xpd2.stripes[0], ties[1])):
        d.box("Metal1", min(stripe, box[0]) - 0.1, bank + 0.4, max(stripe, box[2]) + 0.1, bank + 0.7)
    for device in (xpd1, xpd2):
        device.strap("top")
    # the ties down to the ground line, under the bank node's bars
    for box in ties:
        centre = (box[0] + box[2]) / 2
        d.box("Metal1", box[0], bank - 0.7, box[2], box[1] + 0.1)
        d.via("Metal1", "Metal2", centre, bank - 0.45)
        d.wire("Metal2", [(centre, bank - 0.45), (centre, -1.2)], 0.36)
    d.box("Metal1", xpd1.gates[0][0], bank_gate - 0.13, xms.gates[0][1], bank_gate + 0.13)
    d.box("Metal1", xms.gates[-1][0], bank_gate - 0.13, xpd2.gates[-1][1], bank_gate + 0.13)

    # bank capacitors, mirrored about the tank's axis
    # The schematic names the top plate first, so the tank connects to TopMetal1.
    cap_low = 16.9
    d.pcell("cmim", BANK_CAP, -gap - side, cap_low)
    d.pcell("cmim", BANK_CAP, gap, cap_low)
    for k in range(int((side - 1.7) / 0.95) + 1):
        x = gap + 0.8 + k * 0.95
        d.via("Metal2", "Metal5", -x, bank_p)
        d.via("Metal2", "Metal5", x, bank_n)
    # top plates down to the spines in TopMetal1, beside the bank switch
    drop = vhigh + 3.4
    for sign in (-1, 1):
        x = sign * spine
        d.box("TopMetal1", x - 0.82, drop - 0.7, x + 0.82, cap_low + 0.5)
        d.box("TopVia1", x - 0.21, drop - 0.21, x + 0.21, drop + 0.21)
        for layer in ("Metal5", "Metal4"):
            d.box(layer, x - 0.55, drop - 0.4, x + 0.55, drop + 0.4)
        for dx in (-0.21, 0.21):
            for layer in ("Via4", "Via3"):
                d.box(layer, x + dx - 0.095, drop - 0.095, x + dx + 0.095, drop + 0.095)
        d.box("Metal3", x - 0.55, drop - 0.4, x + 0.55, drop + 0.4)

    # tank spines
    for sign, name in ((-1, "tank_p"), (1, "tank_n")):
        for y in tank[sign]:
            d.via("Metal2", "Metal3", sign * spine, y)
        d.wire("Metal3", [(sign * spine, min(tank[sign])), (sign * spine, drop)], 0.6)
        d.label("Metal3", name, sign * spine, 2.3)

    # bias resistors, each a serpentine of bars in series that starts and ends at the top:
    # four from the bank node to range_b, then eight from the bank node to ground
    segment = BANK_RESISTOR["l"] / 4
    assert abs(BANK_RETURN["l"] / 8 - segment) < 1e-9
    pitch = 1.4
    top = bank_p + 3.0
    bottom = top - segment - 0.56
    ends = {}
    for sign, y in ((-1, bank_p), (1, bank_n)):
        bars = [sign * (first + k * pitch) for k in range(12)]
        for x in bars:
            d.pcell("rppd", {"w": BANK_RESISTOR["w"], "l": segment, "b": "0"}, x - 0.25, top - segment - 0.28)
        for chain in (bars[:4], bars[4:]):
            for k, (a, b) in enumerate(zip(chain, chain[1:])):
                level = bottom if k % 2 == 0 else top
                d.box("Metal1", min(a, b) - 0.2, level - 0.15, max(a, b) + 0.2, level + 0.15)
            d.via("Metal1", "Metal2", chain[0], top)
        d.wire("Metal2", [(bars[0], top), (bars[0], y), (bars[4], y), (bars[4], top)], 0.36)
        ends[sign] = (bars[3], bars[11])
        d.via("Metal1", "Metal2", bars[11], top)
        d.wire("Metal2", [(bars[11], top), (bars[11], -1.2)], 0.36)
    reach = max(-row_left, row_right, abs(ends[1][1]))
    d.wire("Metal2", [(-reach, -1.2), (reach, -1.2)], 0.4)

    # inverter for range_b
    inverter = -14.0
    xin = Mos(d, "nmos", **INVERTER_N, x=-2.0, y=inverter)
    xip = Mos(d, "pmos", **INVERTER_P, x=1.0, y=inverter)
    d.box("NWell", 0.5, inverter - 1.0, 4.6, inverter + 1.8)
    tap(d, "ntap1", 3.0, inverter - 0.5, 2.0, width=1.0)
    tap(d, "ptap1", -3.5, inverter - 0.5, 2.0, width=0.78)
    gate_n, gate_p = xin.strap("bottom"), xip.strap("bottom")
    d.box("Metal1", xin.gates[0][0], gate_n - 0.13, xip.gates[-1][1], gate_n + 0.13)
    out_y = inverter + 0.25
    xin.bar("d", out_y, right=xip.stripes[1])
    xip.bar("d", out_y, left=xin.stripes[1])
    source = xin.stripes[0]
    d.box("Metal1", source - 0.08, inverter + 0.4, source + 0.08, inverter + 0.8)
    d.box("Metal1", -3.36, inverter + 0.5, source + 0.08, inverter + 0.8)
    source = xip.stripes[0]
    d.box("Metal1", source - 0.08, inverter + 0.9, source + 0.08, inverter + 1.6)
    d.box("Metal1", source - 0.08, inverter + 1.3, 3.86, inverter + 1.6)
    d.label("Metal1", "vdd", 3.5, inverter + 1.45)
    d.via("Metal1", "Metal3", -3.11, inverter + 0.5)
    d.wire("Metal3", [(-3.11, inverter + 0.5), (-3.11, -1.2)], 0.4)
    d.via("Metal2", "Metal3", -3.11, -1.2)

    # range to the three gates, on Metal4 down the left side
    track = -21.0
    d.wire("Metal4", [(0.0, gate_n), (track, gate_n), (track, bank_gate), (xms.gates[0][0] + 0.065, bank_gate)], 0.4)
    d.via("Metal1", "Metal4", 0.0, gate_n)
    d.via("Metal1", "Metal4", track, switch_gate)
    d.via("Metal1", "Metal4", xms.gates[0][0] + 0.065, bank_gate)
    d.label("Metal4", "range", track, 0.0)

    # range_b to the bottom ends of the bias resistors
    line = -21.5
    d.via("Metal2", "Metal3", 1.4, out_y)
    d.wire("Metal3", [(1.4, out_y), (1.4, line)], 0.4)
    d.via("Metal2", "Metal3", 1.4, line)
    d.wire("Metal2", [(ends[-1][0], line), (ends[1][0], line)], 0.36)
    for sign in (-1, 1):
        x = ends[sign][0]
        d.via("Metal1", "Metal3", x, top)
        d.wire("Metal3", [(x, top), (x, line)], 0.4)
        d.via("Metal2", "Metal3", x, line)
    return d


def draw_inj(layout):
    d = Drawing(layout, "segloc_inj")
    slots = (0.35, 1.0, 1.65)
    fold = 4.3
    track = 5.5

    # fold sinks, mirrored about the axis, with the bias reference and mirror at the left end
    sink_width = Mos.width_of(FOLD_SINK)
    xms1 = Mos(d, "nmos", **FOLD_SINK, x=-1.0 - sink_width, y=0.0)
    xms2 = Mos(d, "nmos", **FOLD_SINK, x=1.0, y=0.0)
    edge = 1.0 + sink_width
    xmd = Mos(d, "nmos", **INJ_REFERENCE, x=-edge - 1.9 - Mos.width_of(INJ_REFERENCE), y=0.0)
    xmr = Mos(d, "nmos", **INJ_MIRROR, x=xmd.left - 0.6 - Mos.width_of(INJ_MIRROR), y=0.0)
    ties = [tap(d, "ptap1", -0.39, 0.0, 2.0, width=0.78)]
    for x in (-edge - 1.28, edge + 0.5):
        ties.append(tap(d, "ptap1", x, -1.8, 3.8, width=0.78))
    for device in (xmr, xmd, xms1, xms2):
        device.bar("s", slots[0], left=xmr.left, right=edge + 0.89)
    for box in ties:
        d.via("Metal1", "Metal2", (box[0] + box[2]) / 2, slots[0])
    for box in ties[1:]:
        d.via("Metal1", "Metal2", (box[0] + box[2]) / 2, -1.4)
    d.wire("Metal2", [(min(xmr.left - 1.0, -19.0), -1.4), (30.6, -1.4)], 0.4)
    d.label("Metal2", "vss", 12.0, -1.4)
    xms1.bar("d", slots[2], left=-fold)
    xms2.bar("d", slots[2], right=fold)

    # sink and mirror gates on ibias
    ibias = -0.36
    for device in (xms1, xms2, xmd, xmr):
        device.strap("bottom")
    for x in (xms1.outer(), xms1.inner(), xms2.inner(), xms2.outer(), xmd.inner(), xmr.inner()):
        d.via("Metal1", "Metal2", x, ibias)
    d.wire("Metal2", [(xmr.inner(), ibias), (xms2.outer(), ibias)], 0.36)
    drain = xmd.stripes[1]
    d.box("Metal1", drain - 0.08, ibias - 0.13, drain + 0.08, 0.01)
    d.box("Metal1", xmd.inner(), ibias - 0.145, drain + 0.08, ibias + 0.145)
    d.box("Metal1", xmr.inner() - 0.2, ibias - 0.13, xmr.inner() + 0.2, ibias + 0.13)
    d.label("Metal2", "ibias", -12.0, ibias)

    # pref from the mirror up the left side
    pref_x = xmr.stripes[1]
    d.box("Metal1", pref_x - 0.08, 0.9, pref_x + 0.08, 1.6)
    d.via("Metal1", "Metal3", pref_x, 1.45)

    # common-gate devices into the tank, and the cascode replica beside them
    cascode_row = FOLD_SINK["w"] / FOLD_SINK["ng"] + 1.0
    cascode_width = Mos.width_of(CASCODE)
    xm3 = Mos(d, "nmos", **CASCODE, x=-1.0 - cascode_width, y=cascode_row)
    xm4 = Mos(d, "nmos", **CASCODE, x=1.0, y=cascode_row)
    finger = CASCODE["w"] / CASCODE["ng"]
    source, drain = cascode_row + 0.6, cascode_row + finger - 0.6
    xm3.bar("s", source, left=-fold)
    xm4.bar("s", source, right=fold)
    xm3.bar("d", drain)
    xm4.bar("d", drain)
    d.label("Metal2", "tank_n", (xm3.left + xm3.right) / 2, drain)
    d.label("Metal2", "tank_p", (xm4.left + xm4.right) / 2, drain)
    top = cascode_row + finger
    xmc = Mos(d, "nmos", **REPLICA, x=xm3.left - 0.8 - Mos.width_of(REPLICA), y=top - REPLICA["w"])
    cas = xm3.strap("top")
    xm4.strap("top")
    xmc.strap("top")
    d.box("Metal1", xmc.inner() - 0.13, cas - 0.13, xm4.gates[-1][1], cas + 0.13)
    replica_drain = xmc.stripes[1]
    d.box("Metal1", replica_drain - 0.08, top - 0.01, replica_drain + 0.08, cas)
    casr_y = top - REPLICA["w"] / 2
    casr_x = min(-7.0, xmc.left - 0.6)
    d.via("Metal1", "Metal2", xmc.stripes[0], casr_y)
    d.wire("Metal2", [(xmc.stripes[0], casr_y), (casr_x, casr_y)], 0.29)
    d.via("Metal2", "Metal3", casr_x, casr_y)

    # PMOS input pair, a cross-quad of half devices
    half = split(INPUT_PAIR, INPUT_PAIR["ng"] // 2)
    width = Mos.width_of(half)
    low = cascode_row + 7.0
    high = low + 3.0
    bl = Mos(d, "pmos", **half, x=-1.0 - width, y=low)    # xm2
    br = Mos(d, "pmos", **half, x=1.0, y=low)             # xm1
    tl = Mos(d, "pmos", **half, x=-1.0 - width, y=high)   # xm1
    tr = Mos(d, "pmos", **half, x=1.0, y=high)            # xm2
    for row, slot in ((low, slots[1]), (high, slots[0])):
        left, right = (bl, br) if row == low else (tl, tr)
        left.bar("s", row + slot, right=0.0)
        right.bar("s", row + slot, left=0.0)
    tl.bar("d", high + slots[2], left=-fold)
    tr.bar("d", high + slots[2], right=fold)
    bl.bar("d", low + slots[0], right=fold)
    br.bar("d", low + slots[2], left=-fold)
    folds = {-1: [slots[2], source, low + slots[2], high + slots[2]], 1: [slots[2], source, low + slots[0], high + slots[2]]}
    for sign, name in ((-1, "fold_a"), (1, "fold_b")):
        for y in folds[sign]:
            d.via("Metal2", "Metal3", sign * fold, y)
        d.wire("Metal3", [(sign * fold, slots[2]), (sign * fold, high + slots[2])], 0.5)
        d.label("Metal3", name, sign * fold, (source + low) / 2)

    # pair gates: the top row's go to the near input track, the bottom row's cross over
    inputs = {-1: [], 1: []}
    for device, sign in ((tl, -1), (tr, 1)):
        y = device.strap("top")
        x = device.outer()
        d.via("Metal1", "Metal2", x, y)
        d.wire("Metal2", [(x, y), (sign * track, y)], 0.36)
        inputs[sign].append(y)
    y = bl.strap("bottom")
    x = bl.inner()
    d.via("Metal1", "Metal2", x, y)
    d.wire("Metal2", [(x, y), (track, y)], 0.36)
    inputs[1].append(y)
    y = br.strap("bottom")
    x = br.inner()
    d.wire("Metal1", [(x, y), (x, y - 0.7)], 0.26)
    d.via("Metal1", "Metal2", x, y - 0.7)
    d.wire("Metal2", [(x, y - 0.7), (-track, y - 0.7)], 0.36)
    inputs[-1].append(y - 0.7)
    assert y - 0.7 - 0.18 - (cas + 0.2) >= 0.3

    # input bias resistors under the sinks, one on each input track
    resistor_top = -2.3
    length = INPUT_RESISTOR["l"]
    gbias = resistor_top - length - 0.56
    for sign, name in ((-1, "inp"), (1, "inn")):
        x = sign * track
        for y in inputs[sign]:
            d.via("Metal2", "Metal3", x, y)
        d.wire("Metal3", [(x, max(inputs[sign])), (x, resistor_top)], 0.4)
        d.label("Metal3", name, x, 4.0)
        d.pcell("rppd", {"w": INPUT_RESISTOR["w"], "l": length, "b": "0"}, x - 0.25, resistor_top - length - 0.28)
        d.via("Metal1", "Metal3", x, resistor_top)
        d.via("Metal1", "Metal2", x, gbias)

    # pair well ties
    for x in (-7.3, 6.3):
        box = tap(d, "ntap1", x, low, high + 2.0 - low, width=1.0)

    # PMOS tail in two rows sharing one gate strap, the PMOS reference and cascode mirror at the right end
    tail = split(SOURCE_TAIL, SOURCE_TAIL["ng"] // 4)
    tail_width = Mos.width_of(tail)
    row1 = high + 4.0
    row2 = row1 + 2.72
    parts = [Mos(d, "pmos", **tail, x=x, y=y) for y in (row1, row2) for x in (-1.0 - tail_width, 1.0)]
    reference = Mos(d, "pmos", **PMOS_REFERENCE, x=1.0 + tail_width + 0.5, y=row1)
    mirror = Mos(d, "pmos", **CASCODE_MIRROR, x=reference.left, y=row2)
    pref = parts[0].strap("top")
    for part in parts[:2]:
        part.strap("top")
    for part in parts[2:]:
        part.strap("bottom")
    reference.strap("top")
    mirror.strap("bottom")
    d.box("Metal1", pref_x - 0.145, pref - 0.13, reference.gates[-1][1], pref + 0.13)
    for drain in reference.stripes[1::2]:
        d.box("Metal1", drain - 0.08, row1 + 1.99, drain + 0.08, pref)
    d.via("Metal1", "Metal3", pref_x, pref)
    d.wire("Metal3", [(pref_x, 1.45), (pref_x, pref)], 0.4)
    d.box("pSD", parts[0].left - 0.18, row1 - 0.3, reference.right + 0.18, row2 + 2.3)

    # tail sources on vdd, drains on src
    right_tie = reference.right + 0.55
    left_tie = parts[0].left - 2.9
    for part in (parts[0], parts[1], reference):
        part.bar("s", row1 + slots[0], left=left_tie + 0.5, right=right_tie + 0.5)
    for part in (parts[2], parts[3], mirror):
        part.bar("s", row2 + slots[2], left=left_tie + 0.5, right=right_tie + 0.5)
    for part in parts[:2]:
        part.bar("d", row1 + slots[2], left=0.0, right=0.0)
    for part in parts[2:]:
        part.bar("d", row2 + slots[0], left=0.0, right=0.0)
    for x in (left_tie, right_tie):
        box = tap(d, "ntap1", x, row1, row2 + 2.0 - row1, width=1.0)
        for y in (row1 + slots[0], row2 + slots[2]):
            d.via("Metal1", "Metal2", (box[0] + box[2]) / 2, y)
    d.label("Metal2", "vdd", 12.0, row1 + slots[0])
    d.box("NWell", left_tie - 0.5, low - 1.1, right_tie + 1.5, row2 + 2.6)

    # src from the pair sources up to the tail drains
    for y in (low + slots[1], high + slots[0], row1 + slots[2], row2 + slots[0]):
        d.via("Metal2", "Metal3", 0.0, y)
    d.wire("Metal3", [(0.0, low + slots[1]), (0.0, row2 + slots[0])], 0.5)

    # cas from the mirror down the right side to the common-gate gates and the decoupling capacitor
    cas_x = right_tie + 0.5 + 1.0
    d.via("Metal1", "Metal2", mirror.stripes[1], row2 + slots[1])
    d.wire("Metal2", [(mirror.stripes[1], row2 + slots[1]), (cas_x, row2 + slots[1])], 0.29)
    d.via("Metal2", "Metal3", cas_x, row2 + slots[1])
    d.via("Metal1", "Metal2", xm4.inner(), cas)
    d.wire("Metal2", [(xm4.inner(), cas), (cas_x, cas)], 0.36)
    d.via("Metal2", "Metal3", cas_x, cas)
    d.label("Metal3", "cas", cas_x, cas - 2.0)

    # gate bias resistor to ground and cascode resistor, left of the input resistors
    for x, size, top_net in ((-9.0, GATE_RESISTOR, "vss"), (casr_x, CASCODE_RESISTOR, "casr")):
        d.pcell("rppd", {"w": size["w"], "l": size["l"], "b": "0"}, x - 0.25, resistor_top - size["l"] - 0.28)
        bottom = resistor_top - size["l"] - 0.56
        if top_net == "vss":
            d.via("Metal1", "Metal2", x, resistor_top)
            d.wire("Metal2", [(x, resistor_top), (x, -1.4)], 0.29)
        else:
            d.via("Metal1", "Metal3", x, resistor_top)
            d.wire("Metal3", [(x, casr_y), (x, resistor_top)], 0.4)
        d.via("Metal1", "Metal2", x, bottom)
        d.wire("Metal2", [(x, bottom), (x, gbias)], 0.29)

    # decoupling capacitors, bottom plates on ground
    gate_cap = (-23.0, -14.0)
    cascode_cap = (12.0, -20.5)
    d.pcell("cmim", GATE_CAP, *gate_cap)
    d.pcell("cmim", CASCODE_CAP, *cascode_cap)
    for (x, y), size in ((gate_cap, GATE_CAP), (cascode_cap, CASCODE_CAP)):
        centre = x + size["w"] / 2
        d.box("Metal5", centre - 1.0, y + size["l"], centre + 1.0, -1.2)
        d.via("Metal2", "Metal5", centre, -1.4)
    gate_x = gate_cap[0] + GATE_CAP["w"] / 2
    plate(d, gate_x, gate_cap[1] - 2.6, gate_cap[1])
    d.via("Metal2", "Metal5", gate_x, gate_cap[1] - 2.6 - 0.6)
    d.wire("Metal2", [(gate_x, gate_cap[1] - 2.6 - 0.6), (gate_x, gbias), (track, gbias)], 0.36)
    cas_y = cascode_cap[1] + CASCODE_CAP["l"] / 2
    d.box("TopMetal1", cascode_cap[0] + CASCODE_CAP["w"] - 1.0, cas_y - 1.0, cas_x + 0.82, cas_y + 1.0)
    plate(d, cas_x, None, None, cas_y)
    d.via("Metal3", "Metal5", cas_x, cas_y - 0.6)
    d.wire("Metal3", [(cas_x, row2 + slots[1]), (cas_x, cas_y - 0.6)], 0.4)
    return d


def plate(d, x, low=None, high=None, y=None):
    """A TopVia1 from a top plate down onto a Metal5 island, with a TopMetal1 strip from the plate when low is given."""
    if low is not None:
        d.box("TopMetal1", x - 0.82, low - 0.7, x + 0.82, high + 0.5)
        y = low
    d.box("TopVia1", x - 0.21, y - 0.21 + 0.3, x + 0.21, y + 0.21 + 0.3)
    d.box("Metal5", x - 0.4, y - 0.9, x + 0.4, y + 0.7)


def main():
    folder = os.environ.get("GDS_DIR", "build/gds")
    os.makedirs(folder, exist_ok=True)
    for name, draw in [("segloc_core", draw_core), ("segloc_inj", draw_inj)]:
        layout = db.Layout()
        layout.dbu = 0.001
        drawing = draw(layout)
        path = os.path.join(folder, f"{name}.gds")
        options = db.SaveLayoutOptions()
        options.select_all_layers()
        options.add_cell(drawing.cell.cell_index())
        layout.write(path, options)
        print(f"wrote {path}")


main()
