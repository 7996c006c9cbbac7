import itertools
import math
import os

import pya

# DEVICE SIZES
# name, type, w, l, ng as in spice/tune_path/tune_converter.spice, bias_gen.spice, ring_vco.spice and
# rf_buffer.spice. One row serves all three ring stages (XP, XN, XNS, XRD), and the buffer's
# devices take a B after their X here (XBP1 for its XP1), and the bias generator's enable
# inverter is XGPE and XGNE. Resistors and capacitors have ng 1.
SIZES = [
    # tune converter
    ("XPE", "pmos", "0.5u", "0.13u", 1),
    ("XNE", "nmos", "0.3u", "0.13u", 1),
    ("XPB", "pmos", "1u", "2u", 1),
    ("XRB", "rhigh", "0.5u", "680u", 1),
    ("XNBF", "nmos", "0.5u", "0.13u", 1),
    ("XPBOFF", "pmos", "0.3u", "0.13u", 1),
    ("XCPB", "cmim", "4u", "4u", 1),
    ("XPNB", "pmos", "0.5u", "2u", 1),
    ("XNNB", "nmos", "0.5u", "2u", 1),
    ("XNBOFF", "nmos", "0.3u", "0.13u", 1),
    ("XNTA", "nmos", "1u", "2u", 1),
    ("XNA1", "nmos", "2u", "0.5u", 1),
    ("XNA2", "nmos", "2u", "0.5u", 1),
    ("XRA1", "rhigh", "0.5u", "45u", 1),
    ("XRA2", "rhigh", "0.5u", "45u", 1),
    ("XPF1", "pmos", "1u", "0.5u", 1),
    ("XPF2", "pmos", "1u", "0.5u", 1),
    ("XNFD", "nmos", "0.5u", "0.13u", 1),
    ("XPK1", "pmos", "0.5u", "2u", 1),
    ("XPK2", "pmos", "0.5u", "2u", 1),
    ("XPU1", "pmos", "0.3u", "0.13u", 1),
    ("XPU2", "pmos", "0.3u", "0.13u", 1),
    ("XNTB", "nmos", "1u", "2u", 1),
    ("XNB1", "nmos", "2u", "0.5u", 1),
    ("XNB2", "nmos", "2u", "0.5u", 1),
    ("XRB1", "rhigh", "0.5u", "45u", 1),
    ("XRB2", "rhigh", "0.5u", "45u", 1),
    ("XPL1", "pmos", "1u", "1u", 1),
    ("XPL2", "pmos", "1u", "1u", 1),
    ("XPD2", "pmos", "0.3u", "0.13u", 1),
    ("XPR", "pmos", "14u", "0.35u", 2),
    ("XPM", "pmos", "28u", "0.35u", 4),
    ("XR", "rppd", "0.5u", "154u", 1),
    ("XCC", "cmim", "7u", "7u", 1),
    ("XCV", "cmim", "3u", "3u", 1),
    ("XCB", "cmim", "8u", "8u", 1),
    ("XRBS", "rhigh", "0.5u", "120u", 1),
    ("XPRB", "pmos", "0.5u", "0.13u", 1),
    ("XNBR", "nmos", "0.3u", "0.13u", 1),
    ("XPBS", "pmos", "0.5u", "0.13u", 1),
    ("XNBS", "nmos", "0.3u", "0.13u", 1),
    ("XNXA", "nmos", "0.3u", "2u", 1),
    ("XNXB", "nmos", "0.3u", "2u", 1),
    ("XPF", "pmos", "0.15u", "4u", 1),
    ("XM", "nmos", "3.6u", "0.5u", 1),
    ("XRM", "rppd", "4u", "8.3u", 1),
    ("XNGOFF", "nmos", "0.3u", "0.13u", 1),
    # bias
    ("XPTOP", "pmos", "0.3u", "0.5u", 1),
    ("XPCH", "pmos", "0.8u", "0.13u", 1),
    ("XNCTRL", "nmos", "1.8u", "0.5u", 1),
    ("XRC", "rppd", "2u", "8.3u", 1),
    ("XPOFF", "pmos", "0.5u", "0.13u", 1),
    ("XGPE", "pmos", "0.5u", "0.13u", 1),
    ("XGNE", "nmos", "0.3u", "0.13u", 1),
    ("XCK", "cmim", "6u", "6u", 1),
    # ring
    ("XPS", "pmos", "100u", "0.13u", 20),
    ("XCT", "cmim", "14u", "14u", 1),
    ("XCVG", "cmim", "14u", "14u", 1),
    ("XP", "pmos", "10.5u", "0.13u", 6),
    ("XN", "nmos", "7u", "0.13u", 4),
    ("XNS", "nmos", "60u", "0.5u", 10),
    ("XRD", "rppd", "8u", "1u", 1),
    # buffer
    ("XBPE", "pmos", "0.5u", "0.13u", 1),
    ("XBNE", "nmos", "0.3u", "0.13u", 1),
    ("XBCC", "cmim", "6u", "6u", 1),
    ("XBRF", "rhigh", "0.5u", "20u", 1),
    ("XBPH", "pmos", "20u", "0.13u", 4),
    ("XBNPD", "nmos", "0.3u", "0.13u", 1),
    ("XBP1", "pmos", "2.4u", "0.13u", 2),
    ("XBN1", "nmos", "1.2u", "0.13u", 1),
    ("XBP2", "pmos", "4u", "0.13u", 2),
    ("XBN2", "nmos", "2u", "0.13u", 1),
    ("XBP3", "pmos", "6u", "0.13u", 2),
    ("XBN3", "nmos", "3u", "0.13u", 1),
]
SIZE = {row[0]: row[1:] for row in SIZES}

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# SPACINGS
GATE_EXT = 0.45       # gate bar stub beyond the active, where the gate riser drops
DEVICE_GAP = 0.6      # gate riser to the next device
TRACK = 0.45          # channel track pitch on Metal2
TRACK_PITCH = 1.0     # ring node tracks on Metal4, 0.8 um apart against coupling
NWELL_SPACE = 1.8     # NWells on different nets without nBuLay (NW.b1)
STAGE_ORDER = (0, 2, 1)  # ring stage columns, left to right
MARGIN = 0.7          # row edge to the nearest track
SPINE_PITCH = 0.5     # Metal4 spines left of the rows
QUIET = {"pb", "nb", "d1", "d2", "fb"}  # the converter's high-impedance nets and its sense, set apart
WELL_GAP = 3.2        # NWells on different nets, wide for NBL.c between their ntaps
RESISTOR_GAP = 1.5
SEGMENT_SPACE = 0.85  # SalBlock space (Sal.b) between segments

output = globals().get("output", "build/gds/vco_core_tune_path.gds")
png = globals().get("png", None)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vco_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
shapes = []           # (layer, box, net) of every drawn conductor, for the net check


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x0, y0, x1, y1, net=None):
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layer[name]).insert(box)
    if name in SPACE:
        shapes.append((name, box, net))
    return box


def wire(name, net, x0, y0, x1, y1, width=0.2):
    half = width / 2
    return rect(name, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, net)


pcells = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def record(cell, x, y, net):
    for shape in cell.each_shape(layer["Metal1"]):
        shapes.append(("Metal1", shape.dbbox().moved(pya.DVector(x, y)), net))


# stretch moves the inner pads up or down, away from a neighbouring bar
def via(bottom, top_name, x, y, net, stretch=0.0):
    if METALS.index(bottom) > METALS.index(top_name):
        bottom, top_name = top_name, bottom
    cell = pcell("via_stack", b_layer=bottom, t_layer=top_name, vn_columns=1, vn_rows=1)
    place(cell, x, y)
    first, last = METALS.index(bottom), METALS.index(top_name)
    for index in range(first, min(last, 4) + 1):
        name = METALS[index]
        if first < index < last:
            # isolated inner pads grow to the minimum metal area
            low, high = y - 0.26 + stretch, y + 0.26 + stretch
            rect(name, x - 0.145, min(low, y - 0.105), x + 0.145, max(high, y + 0.105), net)
        else:
            rect(name, x - 0.145, y - 0.105, x + 0.145, y + 0.105, net)


def label(net, x, y):
    top.shapes(layout.layer(10, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(10, 25)).insert(pya.DText(net, x, y))


# DEVICES
# Every device is drawn with its origin at the row's base line. Each terminal becomes a tap,
# (net, x, y, layer, stretch, direction), that a Metal3 riser takes to a track in the channel
# above or below the row.
class Mos:
    def __init__(self, name, nets, into=None, flip=False):
        self.kind, w, l, ng = SIZE[name]
        self.flip = flip
        self.drain, self.gate_net, self.source = nets
        self.into = into or {}
        self.cell = pcell(self.kind, w=w, l=l, ng=ng)
        strips, fingers = set(), set()
        for shape in self.cell.each_shape(layer["Metal1"]):
            box = shape.dbbox()
            strips.add(round(box.center().x, 3))
            self.ws, self.strip_low, self.strip_high = box.height(), box.bottom, box.top
        for shape in self.cell.each_shape(layer["GatPoly"]):
            box = shape.dbbox()
            fingers.add((round(box.left, 3), round(box.right, 3)))
            self.poly_top = box.top
        # narrow devices have their strips close under the finger ends, so the gate bar moves up
        self.gate_base = max(self.poly_top, self.strip_high + 0.16)
        self.strips = sorted(strips)
        self.fingers = sorted(fingers)
        self.width = self.strips[-1] + 0.15
        self.gate_u = self.width + GATE_EXT
        self.extent = self.gate_u + 0.145
        self.bottom, self.top = -0.55, self.gate_base + 0.47
        self.x = 0.0

    def draw(self, y, direction):
        x, ws, bar = self.x, self.ws, self.gate_base
        # a flipped device hangs from y with its gate bar below the active
        sign = -1 if self.flip else 1

        def at(v):
            return y + sign * v

        if self.flip:
            top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(pya.DTrans.M0, x, y)))
            for shape in self.cell.each_shape(layer["Metal1"]):
                shapes.append(("Metal1", pya.DTrans(pya.DTrans.M0, x, y) * shape.dbbox(), None))
        else:
            place(self.cell, x, y)
            record(self.cell, x, y, None)
        strips = {"S": self.strips[0::2], "D": self.strips[1::2]}
        for index, su in enumerate(self.strips):
            net = self.source if index % 2 == 0 else self.drain
            strip = pya.DBox(x + su - 0.08, min(at(self.strip_low), at(self.strip_high)),
                                 x + su + 0.08, max(at(self.strip_low), at(self.strip_high)))
            shapes.append(("Metal1", strip, net))

        # gate bar over the fingers, out to the riser
        centres = [(a + b) / 2 for a, b in self.fingers]
        left = min(centres[0] - 0.15, self.fingers[0][0])
        right = max(centres[-1] + 0.15, self.fingers[-1][1])
        rect("GatPoly", x + left, at(self.poly_top), x + right, at(bar + 0.3))
        for cx in centres:
            rect("Cont", x + cx - 0.08, at(bar + 0.07), x + cx + 0.08, at(bar + 0.23))
        rect("Metal1", x + centres[0] - 0.13, at(bar + 0.02), x + self.gate_u + 0.145, at(bar + 0.28), self.gate_net)
        taps = [(self.gate_net, x + self.gate_u, at(bar + 0.15), "Metal1", 0.0, self.into.get("G", direction))]

        # sources low and drains high, each joined by a Metal2 bar when there are several
        for terminal, net in (("S", self.source), ("D", self.drain)):
            us = strips[terminal]
            if ws >= 0.74:
                v = 0.16 if terminal == "S" else ws - 0.16
            elif terminal == "S" and len(self.strips) > 2:
                # no room for two bars on short fingers, so the source bar runs under the active
                v = -0.35
                for su in us:
                    rect("Metal1", x + su - 0.08, at(v - 0.105), x + su + 0.08, at(self.strip_low), net)
            else:
                v = min((self.strip_low + self.strip_high) / 2, bar + 0.02 - 0.18 - 0.105)
            stretch = sign * (-0.155 if terminal == "S" else 0.155)
            if len(us) > 1:
                for su in us:
                    via("Metal1", "Metal2", x + su, at(v), net)
                rect("Metal2", x + us[0] - 0.145, at(v - 0.105), x + us[-1] + 0.145, at(v + 0.105), net)
                taps.append((net, x + us[0], at(v), "Metal2", 0.0, self.into.get(terminal, direction)))
            else:
                if ws < 0.74:
                    # short strips grow down, away from the gate, to the minimum Metal1 area
                    rect("Metal1", x + us[0] - 0.145, at(v - 0.3), x + us[0] + 0.145, at(v + 0.105), net)
                taps.append((net, x + us[0], at(v), "Metal1", stretch, self.into.get(terminal, direction)))
        self.taps = {name: tap for name, tap in zip("GSD", taps)}
        return taps

    def active(self, y):
        if self.flip:
            return pya.DBox(self.x, y - self.ws, self.x + self.width, y)
        return pya.DBox(self.x, y, self.x + self.width, y + self.ws)


# ntap1 or ptap1, 1 um wide for NBL.a
class Tap:
    def __init__(self, kind, net):
        self.kind, self.net = kind, net
        self.cell = pcell(kind, w="1u", l="0.78u")
        self.extent, self.width, self.ws = 1.0, 1.0, 0.78
        self.bottom, self.top = -0.3, 1.1
        self.x = 0.0

    def draw(self, y, direction):
        place(self.cell, self.x, y)
        record(self.cell, self.x, y, self.net)
        return [(self.net, self.x + 0.5, y + 0.39, "Metal1", 0.0, direction)]

    def active(self, y):
        return pya.DBox(self.x, y, self.x + 1.0, y + 0.78)


# segments in series, joined at alternate ends
class Resistor:
    def __init__(self, name, nets, longest, into=None):
        kind, w, l, _ = SIZE[name]
        self.nets, self.into = nets, into
        width, length = float(w[:-1]), float(l[:-1])
        count = 1 if length <= longest else 2 * math.ceil(length / (2 * longest))
        self.cell = pcell(kind, w=w, l="%gu" % snap(length / count), b=0)
        self.count, self.pitch = count, width + SEGMENT_SPACE
        self.heads = sorted((shape.dbbox() for shape in self.cell.each_shape(layer["Metal1"])),
                            key=lambda box: box.bottom)
        self.extent = (count - 1) * self.pitch + width
        self.bottom, self.top = -0.62, self.heads[1].top + 0.2
        self.x = 0.0

    def draw(self, y, direction):
        nets = ["%s_%d" % (self.nets[0], index) for index in range(self.count - 1)]
        nets = [self.nets[0]] + nets + [self.nets[1]]
        for index in range(self.count):
            x = self.x + index * self.pitch
            place(self.cell, x, y)
            for end, head in enumerate(self.heads):
                shapes.append(("Metal1", head.moved(pya.DVector(x, y)), nets[index + (end ^ index % 2)]))
        for index in range(self.count - 1):
            head = self.heads[1 - index % 2]
            x = self.x + index * self.pitch
            rect("Metal1", x + head.left, y + head.bottom, x + self.pitch + head.right, y + head.top,
                 "%s_%d" % (self.nets[0], index))
        first, last = self.heads[0], self.heads[self.count % 2 == 1]
        x_last = self.x + (self.count - 1) * self.pitch
        return [(self.nets[0], self.x + first.center().x, y + first.center().y, "Metal1", 0.0, self.into or "down"),
                (self.nets[1], x_last + last.center().x, y + last.center().y, "Metal1", 0.0,
                 self.into or ("up" if self.count % 2 else "down"))]


# MIM, bottom plate tab on the left, top plate strap on the right
class Capacitor:
    def __init__(self, name, nets):
        _, w, l, _ = SIZE[name]
        self.nets = nets      # top plate, bottom plate
        self.cell = pcell("cmim", w=w, l=l)
        plate = self.cell.dbbox_per_layer(layout.layer(36, 0))
        self.size = plate.width()
        self.extent = plate.width() + 1.2
        self.bottom, self.top = -2.6, plate.height() + 0.6
        self.x = 0.0

    def draw(self, y, direction):
        x, size = self.x + 0.6, self.size
        place(self.cell, x, y)
        rect("Metal5", x - 0.6, y - 2.2, x + 0.6, y - 0.55, self.nets[1])
        via("Metal3", "Metal5", x, y - 1.8, self.nets[1])
        strap = x + size - 1.3
        rect("TopMetal1", strap - 0.82, y - 2.2, strap + 0.82, y + 1.5)     # 1.64 um, TM1.a
        via("Metal3", "TopMetal1", strap, y - 1.38, self.nets[0])
        return [(self.nets[1], x, y - 1.8, "Metal3", 0.0, "down"),
                (self.nets[0], strap, y - 1.38, "Metal3", 0.0, "down")]


class Row:
    def __init__(self, direction):
        self.direction = direction
        self.items, self.wells = [], []
        self.cursor = 0.0

    def add(self, item, x=None, gap=DEVICE_GAP):
        item.x = self.cursor if x is None else x
        self.items.append(item)
        self.cursor = item.x + item.extent + gap
        return item

    def well(self, net, items):
        self.wells.append((net, items))

    @property
    def bottom(self):
        return min(item.bottom for item in self.items)

    @property
    def top(self):
        return max(item.top for item in self.items)

    def draw(self, y):
        self.y = y
        taps = []
        for item in self.items:
            taps += item.draw(y, self.direction)
        for net, items in self.wells:
            box = pya.DBox()
            for item in items:
                box += item.active(y).enlarged(0.31, 0.31)
            if min(box.width(), box.height()) >= 3.0:
                # a well this large gets a generated nBuLay, which must cover the ntaps' own (NBL.a)
                for item in items:
                    if isinstance(item, Tap):
                        box += item.active(y).enlarged(1.25, 1.25)
            rect("NWell", box.left, box.bottom, box.right, box.top)
        return taps


# FLOOR PLAN, BOTTOM UP
# The converter's resistors, capacitors and transistors come first, then the ring's starving NMOS
# with the master, the choke copy and the rail capacitor, then the ring and the buffer, and on top
# the starving PMOS beside the bias PMOS.
LONGEST = 40.0        # resistor segment length
rows = []

# long resistors of the converter
row = Row("down")
row.add(Resistor("XRB", ("pb", "rb"), LONGEST), gap=RESISTOR_GAP)
row.add(Resistor("XR", ("fb", "VSS"), LONGEST), gap=RESISTOR_GAP)
row.add(Resistor("XRBS", ("VDDB", "rbs"), LONGEST), gap=RESISTOR_GAP)
for name, nets in (("XRA1", ("ea1", "ta")), ("XRA2", ("ea2", "ta")), ("XRB1", ("eb1", "tb")), ("XRB2", ("eb2", "tb")),
                   ("XRC", ("sc", "VSS")), ("XRM", ("sm", "VSS"))):
    row.add(Resistor(name, nets, LONGEST), gap=RESISTOR_GAP)
rows.append(row)

# converter capacitors, the compensation under the amplifier to keep d2 short, the wake boost,
# and the starved lower rail's capacitor
row = Row("down")
for name, nets in (("XCC", ("d2", "tune_enb")), ("XCV", ("d2", "VDDB")), ("XCPB", ("pb", "tune_enb")),
                   ("XCB", ("bst", "VSS")), ("XCVG", ("vg", "VSS"))):
    row.add(Capacitor(name, nets), gap=2.0)
row.add(Tap("ptap1", "VSS"))
for name, nets in (("XNBR", ("bst", "tune_enb", "VSS")), ("XNBS", ("boost", "bst", "VSS")),
                   ("XNXA", ("ta", "boost", "VSS")), ("XNXB", ("tb", "boost", "VSS"))):
    row.add(Mos(name, nets))
row.add(Tap("ptap1", "VSS"))
rows.append(row)

# converter NMOS
row = Row("down")
row.add(Tap("ptap1", "VSS"))
for name, nets in (("XNE", ("tune_enb", "EN", "VSS")), ("XNBF", ("rb", "EN", "VSS")), ("XNNB", ("nb", "nb", "VSS")),
                   ("XNBOFF", ("nb", "tune_enb", "VSS")), ("XNTA", ("ta", "nb", "VSS")),
                   ("XNA1", ("d1", "fb", "ea1")), ("XNA2", ("d2", "VCTRL", "ea2")), ("XNTB", ("tb", "nb", "VSS")),
                   ("XNB1", ("d1", "s1", "eb1")), ("XNB2", ("d2", "s2", "eb2")), ("XNGOFF", ("gn", "tune_enb", "VSS")),
                   ("XNFD", ("fd", "EN", "VSS"))):
    row.add(Mos(name, nets))
row.add(Tap("ptap1", "VSS"))

# the followers, each in a well on its own source
for name, gate, source in (("XPF1", "fb", "s1"), ("XPF2", "VCTRL", "s2")):
    row.cursor += WELL_GAP
    group = [row.add(Tap("ntap1", source)), row.add(Mos(name, ("fd", gate, source)))]
    row.well(source, group)
rows.append(row)

# converter PMOS
row = Row("down")
group = [row.add(Tap("ntap1", "VDDB"))]
for name, nets in (("XPE", ("tune_enb", "EN", "VDDB")), ("XPB", ("pb", "pb", "VDDB")), ("XPBOFF", ("pb", "EN", "VDDB")),
                   ("XPNB", ("nb", "pb", "VDDB")), ("XPK1", ("s1", "pb", "VDDB")), ("XPK2", ("s2", "pb", "VDDB")),
                   ("XPU1", ("s1", "EN", "VDDB")), ("XPU2", ("s2", "EN", "VDDB")), ("", "VDDB"),
                   ("XPL1", ("d1", "d1", "VDDB")), ("XPL2", ("d2", "d1", "VDDB")), ("XPD2", ("d2", "EN", "VDDB")),
                   ("XPR", ("fb", "d2", "VDDB")), ("XPM", ("gn", "d2", "VDDB")), ("XPF", ("gn", "pb", "VDDB")),
                   ("XPRB", ("rbs", "tune_enb", "bst")), ("XPBS", ("boost", "bst", "EN")), ("", "VDDB")):
    group.append(row.add(Mos(name, nets) if name else Tap("ntap1", nets)))
row.well("VDDB", group)
rows.append(row)

# the buffer's feedback resistor under the buffer, the starving NMOS, the choke copy and the
# master beside them, and the degeneration
row = Row("down")
row.add(Tap("ptap1", "VSS"))
row.add(Resistor("XBRF", ("mid1", "inb"), 16.0, into="up"), gap=RESISTOR_GAP)
for k in range(3):
    row.add(Mos("XNS", ("vg", "gn", "deg%d" % (k + 1)), into={"D": "up"}))
row.add(Mos("XNCTRL", ("vbp", "gn", "sc")))
row.add(Mos("XM", ("gn", "gn", "sm")), gap=RESISTOR_GAP)
for k in range(3):
    row.add(Resistor("XRD", ("deg%d" % (k + 1), "VSS"), LONGEST), gap=RESISTOR_GAP)
row.add(Tap("ptap1", "VSS"))
rows.append(row)

# RING AND BUFFER
# The stages stand in columns, each PMOS hanging upside down over its NMOS, so that both gate
# bars face the gap between the rows. The ring nodes cross that gap on Metal4 tracks 0.8 um
# apart, and every column meets them only with its drain drop and its gate riser. Grounded Metal4
# shields between the tracks were tried at 0.6 and 1.0 um pitch: they cost more to ground than
# they saved between the nodes, whose coupling is mostly inside the inverters.
ring = ["out1", "out2", "ring"]


class Column:
    """A PMOS over an NMOS, or either alone, on one gate riser"""

    def __init__(self, pmos=None, nmos=None):
        self.pmos, self.nmos = pmos, nmos
        self.devices = [device for device in (pmos, nmos) if device]
        gate = max(device.width for device in self.devices) + GATE_EXT
        for device in self.devices:
            device.gate_u = gate
        self.extent = gate + 0.145

    def place(self, x):
        for device in self.devices:
            device.x = x


# alone in its row, so its columns are placed from x = 0
class RingBlock:
    def __init__(self):
        self.x = 0.0
        up, down = {"S": "up"}, {"S": "down"}
        self.stages = [Column(Mos("XP", (ring[k], ring[k - 1], "top"), flip=True, into=up),
                              Mos("XN", (ring[k], ring[k - 1], "vg"), into=down)) for k in range(3)]
        self.enable = Column(Mos("XBPE", ("buffer_enb", "EN", "VDDF"), flip=True, into={"S": "up", "G": "up"}),
                             Mos("XBNE", ("buffer_enb", "EN", "VSS"), into=down))
        self.header = Column(Mos("XBPH", ("hs", "buffer_enb", "VDDF"), flip=True, into={"S": "up", "D": "up"}),
                             Mos("XBNPD", ("OUT", "buffer_enb", "VSS"), into=down))
        self.buffers = [Column(Mos("XBP1", ("mid1", "inb", "hs"), flip=True, into=up),
                               Mos("XBN1", ("mid1", "inb", "VSS"), into={"S": "down", "G": "down", "D": "down"})),
                        Column(Mos("XBP2", ("mid2", "mid1", "hs"), flip=True, into=up),
                               Mos("XBN2", ("mid2", "mid1", "VSS"), into=down)),
                        Column(Mos("XBP3", ("OUT", "mid2", "hs"), flip=True, into={"S": "up", "D": "up"}),
                               Mos("XBN3", ("OUT", "mid2", "VSS"), into=down))]
        self.coupling = Capacitor("XBCC", ("ring", "inb"))
        self.ptaps = [Tap("ptap1", "VSS") for _ in range(3)]
        self.ntaps = [Tap("ntap1", "VDDF"), Tap("ntap1", "VDDR")]

        # Columns left to right: the buffer with its last stage outermost, its coupling capacitor and
        # the stages in the order 1, 3, 2. A node's drop is at the left of its column and the gate
        # riser it feeds at the right, so a node that runs leftwards is short. Stage 1 feeds the far
        # stage 2, which leaves the ring node short for the buffer.
        stages = [self.stages[k] for k in STAGE_ORDER]
        order = [self.buffers[2], self.buffers[1], self.enable, self.header, self.buffers[0], "capacitor"] + stages
        tall = max(column.pmos.ws for column in order[:5] + order[6:]) + 0.62 >= 3.0
        well_space = WELL_GAP if tall else NWELL_SPACE
        u = 0.0
        self.ptaps[0].x = self.ntaps[0].x = u
        u += 1.0 + DEVICE_GAP
        for item in order:
            if item == "capacitor":
                # the capacitor stands in the gap between the VDDF and VDDR wells (NW.b1), over a
                # ptap that keeps the stages within 20 um of one (LU.b)
                self.coupling.x = self.ptaps[1].x = u
                u += max(self.coupling.extent + DEVICE_GAP, well_space - 0.5)
                continue
            item.place(u)
            u += item.extent + DEVICE_GAP
        self.ntaps[1].x = self.ptaps[2].x = u
        self.extent = u + 1.0
        self.columns = [item for item in order if isinstance(item, Column)]
        pmos = [column.pmos for column in self.columns if column.pmos]
        nmos = [column.nmos for column in self.columns if column.nmos]

        # heights: NMOS from 0, the node tracks, PMOS hanging from y_pmos
        nmos_top = max(device.gate_base + 0.3 for device in nmos)
        self.levels = [nmos_top + 0.5 + k * TRACK_PITCH for k in range(3)]
        pmos_gate = max(device.gate_base + 0.3 for device in pmos)
        self.y_pmos = self.levels[-1] + 0.5 + pmos_gate
        self.y_capacitor = self.levels[ring.index("ring")] + 1.38
        self.bottom = -0.55
        self.top = max(self.y_pmos + 0.6, self.y_capacitor + self.coupling.top)

    def draw(self, y, direction):
        taps, spans, jumpers = [], {}, {}
        y_pmos = y + self.y_pmos
        level = {net: y + self.levels[k] for k, net in enumerate(ring)}

        def reach(net, x, name):
            """A ring node or a buffer net meets the gap at x on a drop (Metal3) or a riser (Metal1)"""
            if net in ring:
                via(name, "Metal4", x, level[net], net)
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
            else:
                jumpers.setdefault(net, []).append((x, name))

        # columns, each with its gate riser, and its drain drop where both drains are one node
        for column in self.columns:
            pmos, nmos = column.pmos, column.nmos
            for device in column.devices:
                device.draw(y_pmos if device is pmos else y, "up" if device is pmos else "down")
                taps += [device.taps[name] for name in "GSD" if name in device.into]
            if pmos and nmos:
                gate_x, gate_low = nmos.taps["G"][1:3]
                wire("Metal1", nmos.gate_net, gate_x, gate_low, gate_x, pmos.taps["G"][2], 0.29)
                if nmos.gate_net != "inb":
                    reach(nmos.gate_net, gate_x, "Metal1")
            ends = [device.taps["D"] for device in column.devices]
            if len(ends) == 2 and ends[0][0] == ends[1][0]:
                _, x, high, high_layer, high_stretch, _ = ends[0]
                _, _, low, low_layer, low_stretch, _ = ends[1]
                wire("Metal3", ends[0][0], x, low, x, high)
                via(low_layer, "Metal3", x, low, ends[0][0], low_stretch)
                via(high_layer, "Metal3", x, high, ends[0][0], high_stretch)
                reach(ends[0][0], x, "Metal3")
            else:
                ends = [device.taps["D"] for device in column.devices if "D" not in device.into]
                for net, x, at, name, stretch, _ in ends:
                    # a lone drain reaches its node or the buffer's jumpers on a drop of its own
                    to = level[net] if net in ring else y + self.levels[1]
                    wire("Metal3", net, x, at, x, to)
                    via(name, "Metal3", x, at, net, stretch)
                    reach(net, x, "Metal3")

        # the coupling capacitor's top plate sits on the ring track, its bottom plate tab goes to the
        # first buffer stage's gate riser on Metal3
        top_tap, bottom_tap = None, None
        for tap in self.coupling.draw(y + self.y_capacitor, "down"):
            if tap[0] == "ring":
                top_tap = tap
            else:
                bottom_tap = tap
        spans["ring"] = (min(spans["ring"][0], top_tap[1]), max(spans["ring"][1], top_tap[1]))
        rect("Metal3", top_tap[1] - 0.145, top_tap[2] - 0.26, top_tap[1] + 0.145, top_tap[2] + 0.26, "ring")  # M3.d
        gate_x = self.buffers[0].nmos.taps["G"][1]
        via("Metal1", "Metal3", gate_x, bottom_tap[2], "inb")
        wire("Metal3", "inb", gate_x, bottom_tap[2], bottom_tap[1], bottom_tap[2])

        # buffer nets jump on Metal2, on levels where their spans do not overlap
        used = []
        for net, points in sorted(jumpers.items(), key=lambda item: min(x for x, _ in item[1])):
            if len(points) < 2:
                continue
            low, high = min(x for x, _ in points) - 0.3, max(x for x, _ in points) + 0.3
            index = next(k for k in (1, 0, 2) if all(k != other or high < start or low > end
                                                      for other, start, end in used))
            used.append((index, low, high))
            at = y + self.levels[index]
            for x, name in points:
                via(name, "Metal2", x, at, net)
            wire("Metal2", net, low + 0.3, at, high - 0.3, at)

        # taps and wells
        for tap in self.ptaps:
            taps += tap.draw(y, "down")
        for tap in self.ntaps:
            taps += tap.draw(y_pmos - 0.78, "up")
        for net, devices in (("VDDF", [self.ntaps[0]] + [column.pmos for column in self.columns[:5]]),
                             ("VDDR", [column.pmos for column in self.columns[5:]] + [self.ntaps[1]])):
            box = pya.DBox()
            for device in devices:
                box += device.active(y_pmos - 0.78 if isinstance(device, Tap) else y_pmos).enlarged(0.31, 0.31)
            if min(box.width(), box.height()) >= 3.0:
                box += [tap for tap in devices if isinstance(tap, Tap)][0].active(y_pmos - 0.78).enlarged(1.25, 1.25)
            rect("NWell", box.left, box.bottom, box.right, box.top)

        # node tracks
        for net, (low, high) in spans.items():
            wire("Metal4", net, low - 0.2, level[net], high + 0.2, level[net])
        return taps


row = Row("down")
row.add(RingBlock())
rows.append(row)

# starving PMOS with its rail capacitor, and the choked branch of the bias
upper = Row("down")
group = [upper.add(Tap("ntap1", "VDDR")), upper.add(Mos("XPS", ("top", "vbp", "VDDR")))]
upper.well("VDDR", group)
upper.add(Capacitor("XCT", ("top", "VSS")), gap=WELL_GAP)
group = [upper.add(Mos(name, nets)) for name, nets in (
    ("XPTOP", ("upper", "gn", "VDDB")), ("XPCH", ("vbp", "vbp", "upper")), ("XPOFF", ("vbp", "EN", "VDDB")),
    ("XGPE", ("bias_enb", "EN", "VDDB")))]
group.append(upper.add(Tap("ntap1", "VDDB")))
upper.well("VDDB", group)
upper.cursor += WELL_GAP
upper.add(Mos("XGNE", ("bias_enb", "EN", "VSS")))
upper.add(Tap("ptap1", "VSS"))
upper.add(Capacitor("XCK", ("vbp", "bias_enb")), gap=2.0)
rows.append(upper)


# CHANNELS
# Channel k lies under row k. Tracks fed only from below sit lowest and tracks fed only from
# above highest, so risers from the two rows never meet.
taps_by_row = []
channel_nets = [dict() for _ in range(len(rows) + 1)]

# a dry run on a scratch cell gives every tap
scratch = layout.create_cell("scratch")
real_top, top = top, scratch
for row in rows:
    taps_by_row.append(row.draw(0.0))
top = real_top
layout.delete_cell(scratch.cell_index())
del shapes[:]

for index, taps in enumerate(taps_by_row):
    for net, x, y, name, stretch, direction in taps:
        channel = index if direction == "down" else index + 1
        sides = channel_nets[channel].setdefault(net, set())
        sides.add("above" if direction == "down" else "below")

# Of two nets fed from both sides, a riser coming down to the lower one crosses the level of the
# upper one, so it must not share an x with a riser coming up to the upper one.
risers = [dict() for _ in channel_nets]
for index, taps in enumerate(taps_by_row):
    for net, x, y, name, stretch, direction in taps:
        channel = index if direction == "down" else index + 1
        risers[channel].setdefault((net, direction), []).append(x)


def clashes(order, found):
    count = 0
    for k, lower in enumerate(order):
        for upper in order[k + 1:]:
            count += sum(abs(a - b) < 0.6 for a in found.get((lower, "down"), [])
                         for b in found.get((upper, "up"), []))
    return count


tracks = []
for channel, nets in enumerate(channel_nets):
    def rank(net):
        sides = nets[net]
        group = 0 if sides == {"below"} else (1 if len(sides) == 2 else 2)
        return group, net
    order = sorted(nets, key=rank)
    both = [net for net in order if len(nets[net]) == 2]
    if 1 < len(both) <= 7:
        best = min(itertools.permutations(both), key=lambda trial: clashes(trial, risers[channel]))
        start = order.index(both[0])
        order[start:start + len(both)] = best
    tracks.append(order)

# heights
y = 0.0
track_y = []
for index, nets in enumerate(tracks):
    levels, level = {}, y + MARGIN - TRACK
    for k, net in enumerate(nets):
        level += 2 * TRACK if k and (net in QUIET or nets[k - 1] in QUIET) else TRACK
        levels[net] = level
    track_y.append(levels)
    if index < len(rows):
        rows[index].y = max(level, y + MARGIN) + MARGIN - rows[index].bottom
        y = rows[index].y + rows[index].top

# DRAW THE ROWS AND THEIR RISERS
ends = [dict() for _ in channel_nets]
landings = {}
for index, row in enumerate(rows):
    for net, x, y, name, stretch, direction in row.draw(row.y):
        channel = index if direction == "down" else index + 1
        level = track_y[channel][net]
        wire("Metal3", net, x, y, x, level)
        if name != "Metal3":
            via(name, "Metal3", x, y, net, stretch)
        # risers of one net that land close together share a via
        near = [other for other in landings.get((channel, net), []) if abs(other - x) < 0.6]
        if near:
            wire("Metal3", net, x, level, near[0], level, 0.21)
        else:
            via("Metal3", "Metal2", x, level, net)
            landings.setdefault((channel, net), []).append(x)
        low, high = ends[channel].get(net, (x, x))
        ends[channel][net] = (min(low, x), max(high, x))

# SPINES
# A net with tracks in several channels joins them on a Metal4 spine left of the rows.
spread = {}
for channel, nets in enumerate(channel_nets):
    for net in nets:
        spread.setdefault(net, []).append(channel)
spans = {}
for net, channels in spread.items():
    if len(channels) > 1:
        levels = [track_y[channel][net] for channel in channels]
        spans[net] = (min(levels), max(levels))

# Spines that do not overlap share a column. A quiet net's spine keeps the columns on either side
# free along its span.
spine_x, column_free = {}, []
for net in sorted(spans, key=lambda net: spans[net]):
    low, high = spans[net]
    reach = 1 if net in QUIET else 0
    slot = next(k for k in range(reach, len(column_free) + reach + 1)
                if all(column_free[j] < low - 1.0 for j in range(k - reach, k + reach + 1) if j < len(column_free)))
    while len(column_free) <= slot + reach:
        column_free.append(-1e9)
    for j in range(slot - reach, slot + reach + 1):
        column_free[j] = max(column_free[j], high)
    spine_x[net] = -1.0 - slot * SPINE_PITCH
for channel, nets in enumerate(ends):
    for net, (low, high) in nets.items():
        level = track_y[channel][net]
        if net in spine_x:
            low = spine_x[net]
            via("Metal2", "Metal4", low, level, net)
        wire("Metal2", net, low - 0.1, level, max(high, low + 0.6) + 0.1, level)
for net, x in spine_x.items():
    wire("Metal4", net, x, spans[net][0], x, spans[net][1])

# PORTS
for net in ("VDDB", "VDDR", "VDDF", "VSS", "EN", "VCTRL", "OUT"):
    channel = spread[net][0]
    low, high = ends[channel][net]
    x = spine_x.get(net, low)
    label(net, x + 0.4, track_y[channel][net])


# NET CHECK
def distance(a, b):
    dx = max(0.0, b.left - a.right, a.left - b.right)
    dy = max(0.0, b.bottom - a.top, a.bottom - b.top)
    return math.hypot(dx, dy)


problems = 0
by_layer = {}
for name, box, net in shapes:
    by_layer.setdefault(name, []).append((box, net))
for name, items in by_layer.items():
    items.sort(key=lambda item: item[0].left)
    for index, (a, net_a) in enumerate(items):
        for b, net_b in items[index + 1:]:
            if b.left > a.right + 1.0:
                break
            if net_a and net_b and net_a != net_b and distance(a, b) < SPACE[name] - 1e-6:
                problems += 1
                if problems <= 40:
                    print("%s: %s %s against %s %s" % (name, net_a, a, net_b, b))
print("net check: %d problems" % problems)

layout.write(output)
print("wrote %s, %.1f x %.1f um" % (output, top.dbbox().width(), top.dbbox().height()))

# PICTURE
if png:
    view = pya.LayoutView()
    view.load_layout(output, 0)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = top.dbbox()
    scale = 900 / max(box.width(), box.height())
    view.save_image(png, int(box.width() * scale), int(box.height() * scale))
