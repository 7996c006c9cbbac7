import math
import os

import pya

# DEVICE SIZES
# name, type, w, l, ng as in spice/bias_gen.spice, ring_vco.spice and rf_buffer.spice.
# One row serves all three ring stages, and the buffer's XP1..XN3 are XBP1..XBN3 here.
SIZES = [
    ("XPTOP", "pmos", "1u", "0.13u", 1),
    ("XPCHOKE1", "pmos", "1.8u", "0.13u", 1),
    ("XPCHOKE2", "pmos", "0.5u", "0.13u", 1),
    ("XNCTRL", "nmos", "1.3u", "0.4u", 1),
    ("XNSINK", "nmos", "0.3u", "5u", 1),
    ("XNFOOT", "nmos", "2u", "0.13u", 1),
    ("XPOFF", "pmos", "0.5u", "0.13u", 1),
    ("XPKICK", "pmos", "0.6u", "0.13u", 1),
    ("XNKICK", "nmos", "0.3u", "0.13u", 1),
    ("XPEN", "pmos", "0.6u", "0.13u", 1),
    ("XNEN", "nmos", "0.3u", "0.13u", 1),
    ("XPS", "pmos", "62u", "0.13u", 31),
    ("XP", "pmos", "7u", "0.13u", 4),
    ("XN", "nmos", "2.8u", "0.13u", 1),
    ("XNS", "nmos", "4.5u", "0.4u", 2),
    ("XNF", "nmos", "2.5u", "0.13u", 2),
    ("XNB", "nmos", "0.9u", "0.13u", 1),
    ("XPUP", "pmos", "0.3u", "0.13u", 1),
    ("XNDN", "nmos", "0.3u", "0.13u", 1),
    ("XBP1", "pmos", "1u", "0.13u", 1),
    ("XBN1", "nmos", "0.5u", "0.13u", 1),
    ("XBP2", "pmos", "2u", "0.13u", 2),
    ("XBN2", "nmos", "1u", "0.13u", 1),
    ("XBP3", "pmos", "4u", "0.13u", 2),
    ("XBN3", "nmos", "2u", "0.13u", 1),
]
KICK_CAP = ("XCKICK", "9u", "9u")
SIZE = {row[0]: row[1:] for row in SIZES}

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# SPACINGS
COLUMN_GAP = 0.9      # between the turned starving PMOS of adjacent stages
GATE_EXT = 0.45       # gate bar stub beyond the active
TRACK = 0.45          # routing track pitch on Metal2
RING_PITCH = 1.5      # ring node tracks on Metal4, wide apart against coupling
WELL_SPACE = 1.8      # NWells on different supplies (NW.b1)

output = globals().get("output", "build/gds/vco_core.gds")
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


def via(bottom, top_name, x, y, net):
    cell = pcell("via_stack", b_layer=bottom, t_layer=top_name, vn_columns=1, vn_rows=1)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    first, last = METALS.index(bottom), METALS.index(top_name)
    for index in range(first, last + 1):
        name = METALS[index]
        if first < index < last:
            # isolated inner pads grow to the minimum metal area
            rect(name, x - 0.145, y - 0.26, x + 0.145, y + 0.26, net)
        else:
            rect(name, x - 0.145, y - 0.105, x + 0.145, y + 0.105, net)


def label(name, net, x, y):
    pin = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}[name]
    text = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}[name]
    top.shapes(layout.layer(*pin)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(*text)).insert(pya.DText(net, x, y))


# MOS DEVICE WITH ITS LOCAL WIRING
# Local frame: fingers along u, active from v=0 to v=ws, gate bar above it.
# A flipped device has its gate bar below the active, a turned one to its left.
class Mos:
    def __init__(self, name, x, y, nets, flip=False, turn=False):
        kind, w, l, ng = SIZE[name]
        self.x, self.y, self.turn = x, y, turn
        self.drain, self.gate_net, self.source = nets
        self.cell = pcell(kind, w=w, l=l, ng=ng)
        strips, fingers = set(), set()
        for shape in self.cell.each_shape(layer["Metal1"]):
            box = shape.dbbox()
            strips.add(round((box.left + box.right) / 2, 3))
            self.ws = box.height()
        for shape in self.cell.each_shape(layer["GatPoly"]):
            box = shape.dbbox()
            fingers.add((round(box.left, 3), round(box.right, 3)))
        self.strips = sorted(strips)
        self.fingers = sorted(fingers)
        self.width = self.strips[-1] + 0.15
        if turn:
            self.trans = pya.DTrans(pya.DTrans.R90, x + self.ws, y)
        elif flip:
            self.trans = pya.DTrans(pya.DTrans.M0, x, y + self.ws)
        else:
            self.trans = pya.DTrans(x, y)
        top.insert(pya.DCellInstArray(self.cell.cell_index(), self.trans))
        for index, su in enumerate(self.strips):
            net = self.source if index % 2 == 0 else self.drain
            self.box("Metal1", su - 0.08, 0, su + 0.08, self.ws, net, record_only=True)

    def at(self, u, v):
        point = self.trans * pya.DPoint(u, v)
        return point.x, point.y

    def v(self, v):
        return self.at(0, v)[1]

    def box(self, name, u0, v0, u1, v1, net, record_only=False):
        box = self.trans * pya.DBox(u0, v0, u1, v1)
        if record_only:
            shapes.append((name, box, net))
            return box
        return rect(name, box.left, box.bottom, box.right, box.top, net)

    @property
    def right(self):
        return self.x + self.width

    def strip_u(self, terminal):
        return self.strips[0 if terminal == "S" else 1::2]

    def strip_x(self, terminal):
        return [self.at(su, 0)[0] for su in self.strip_u(terminal)]

    def gate(self, side="right", to_x=None):
        ws, net = self.ws, self.gate_net
        centers = [(a + b) / 2 for a, b in self.fingers]
        self.box("GatPoly", centers[0] - 0.15, ws + 0.18, centers[-1] + 0.15, ws + 0.48, None)
        for cx in centers:
            self.box("Cont", cx - 0.08, ws + 0.25, cx + 0.08, ws + 0.41, None)
        u0, u1 = centers[0] - 0.13, centers[-1] + 0.13
        end = None
        if side == "right":
            end = (to_x - self.x) if to_x is not None else self.width + GATE_EXT
            u1 = end + 0.145
        elif side == "left":
            end = (to_x - self.x) if to_x is not None else -GATE_EXT
            u0 = end - 0.145
        self.box("Metal1", u0, ws + 0.2, u1, ws + 0.46, net)
        self.gate_y = self.v(ws + 0.33)
        return (None, self.gate_y) if end is None else self.at(end, ws + 0.33)

    def level(self, where):
        return {"low": 0.16, "high": self.ws - 0.16, "mid": self.ws / 2}[where]

    def bar(self, terminal, where, extend=(0, 0)):
        net = self.source if terminal == "S" else self.drain
        v = self.level(where)
        us = self.strip_u(terminal)
        for su in us:
            via("Metal1", "Metal2", *self.at(su, v), net)
            if self.ws < 0.6:
                # short strips grow away from the gate to reach the minimum metal areas
                for name in ("Metal1", "Metal2"):
                    self.box(name, su - 0.145, -0.2, su + 0.145, self.ws, net)
        if len(us) == 1 and self.ws >= 0.6:
            self.box("Metal2", us[0] - 0.145, v - 0.26, us[0] + 0.145, v + 0.26, net)
        half = 0.145 if self.turn else 0.105
        self.box("Metal2", us[0] - 0.145 - extend[0], v - half, us[-1] + 0.145 + extend[1], v + half, net)
        return [self.at(su, v)[0] for su in us], self.v(v)

    def rail(self, left=0.0, right=0.0, at=None):
        centre = -0.6 if at is None else (self.trans.inverted() * pya.DPoint(self.x, at)).y
        for su in self.strip_u("S"):
            self.box("Metal1", su - 0.08, centre, su + 0.08, 0, self.source)
        self.box("Metal1", -left, centre - 0.15, self.width + right, centre + 0.15, self.source)
        return self.v(centre)


def ntap(x, y):
    """ntap1 whose Metal1 is centred on (x, y)"""
    top.insert(pya.DCellInstArray(pcell("ntap1", w="1u", l="0.78u").cell_index(), pya.DTrans(x - 0.5, y - 0.39)))


def ptap(x, y):
    top.insert(pya.DCellInstArray(pcell("ptap1", w="1u", l="0.78u").cell_index(), pya.DTrans(x - 0.5, y - 0.39)))


def link(net, x, y_from, from_layer, y_to, to_layer):
    wire("Metal3", net, x, y_from, x, y_to)
    for y, name in ((y_from, from_layer), (y_to, to_layer)):
        if METALS.index(name) < 2:
            via(name, "Metal3", x, y, net)
        elif METALS.index(name) > 2:
            via("Metal3", name, x, y, net)


def well(box):
    return rect("NWell", box.left, box.bottom, box.right, box.top)


# ROW HEIGHTS FROM THE TABLE
height, fin, strips = {}, {}, {}
for name, (kind, w, l, ng) in SIZE.items():
    cell = pcell(kind, w=w, l=l, ng=ng)
    boxes = [shape.dbbox() for shape in cell.each_shape(layer["Activ"])]
    height[name] = max(box.height() for box in boxes)
    fin[name] = max(box.width() for box in boxes)
    strips[name] = sorted({round(shape.dbbox().center().x, 3) for shape in cell.each_shape(layer["Metal1"])})

spine = {"VCTRL": 0.6, "VSS": 1.2, "EN": 1.8}     # VSS between the tune and enable lines
xps_length = fin["XPS"]                       # the turned XPS is this tall
pitch = height["XPS"] + 0.48 + 0.75 + COLUMN_GAP
columns = [spine["EN"] + 5.5 + k * pitch for k in range(3)]

# vertical plan, bottom up
y_xnb = 0.0
y_xnf = y_xnb + height["XNB"] + 1.45
y_xns = y_xnf + height["XNF"] + 1.45
vss_rail = y_xnb - 0.6
t_en = vss_rail - 0.7
t_vctrl = t_en - TRACK
y_n1 = y_xns + height["XNS"] + 0.95
n1_top = y_n1 + max(height[n] for n in ("XN", "XNEN", "XNDN", "XBN1", "XBN2", "XBN3")) + 0.46
shield = [n1_top + 0.45, n1_top + 0.45 + 4 * RING_PITCH]
r_level = [shield[0] + (k + 1) * RING_PITCH for k in range(3)]     # out1, out2, ring
y_p1 = shield[1] + 0.1 + 0.3 + 0.46
p1_height = max(height[n] for n in ("XP", "XPEN", "XPUP", "XBP1", "XBP2", "XBP3"))
y_p0 = y_p1 + p1_height + 1.3
vdd_rail = y_p0 - 0.6
vbp_bus = y_p0 + xps_length + GATE_EXT
well_top = y_p0 + xps_length + 0.31
y_b = well_top + WELL_SPACE + 1.23
b_top = y_b + max(height[n] for n in ("XPCHOKE1", "XPTOP", "XPCHOKE2", "XPOFF", "XPKICK")) + 0.46
bias_tracks = ["upper", "lower", "VBP", "foot", "VCTRL", "EN", "enb_b", "VSS"]
t_bias = {net: b_top + 0.45 + k * TRACK for k, net in enumerate(bias_tracks)}
y_nb = t_bias["VSS"] + 0.6 + 0.46

# RING STAGES
ring = ["out1", "out2", "ring"]
ring_in = {0: "ring", 1: "out1", 2: "out2"}
stage_taps = []
for k, x0 in enumerate(columns):
    n = str(k + 1)
    node_in, node_out = ring_in[k], ring[k]
    top_net, bottom_net = "top" + n, "bottom" + n

    # inverter core, sources under the turned starving PMOS drain
    sources = strips["XP"][0::2]
    x_core = x0 + height["XPS"] - 0.16 - sources[len(sources) // 2]
    xp = Mos("XP", x_core, y_p1, (node_out, node_in, top_net), flip=True)
    xn = Mos("XN", x_core, y_n1, (node_out, node_in, bottom_net))
    gx, gy_p = xp.gate("right")
    xn.gate("right", to_x=gx)
    wire("Metal1", node_in, gx, xn.gate_y, gx, gy_p, 0.29)
    xp_s, xp_sy = xp.bar("S", "low")
    xp_d, xp_dy = xp.bar("D", "high")
    xn_s, xn_sy = xn.bar("S", "low")
    xn_d, xn_dy = xn.bar("D", "high")
    drop = xp_d[0]
    wire("Metal3", node_out, drop, xn_dy, drop, xp_dy)
    via("Metal2", "Metal3", drop, xn_dy, node_out)
    via("Metal2", "Metal3", drop, xp_dy, node_out)
    via("Metal3", "Metal4", drop, r_level[k], node_out)
    via("Metal1", "Metal4", gx, r_level[(k - 1) % 3], node_in)
    stage_taps += [drop, gx]

    # starving PMOS turned upright, gate stub up to the VBP bus
    xps = Mos("XPS", x0, y_p0, (top_net, "VBP", "VDDR"), turn=True)
    gx, gy = xps.gate("right")
    via("Metal1", "Metal2", gx, gy, "VBP")
    xps.rail(left=0.6)
    reach = y_p0 + xps.strip_u("D")[0] - 0.145 - (xp_sy - 0.105)
    xps.bar("D", "low", extend=(reach, 0))

    # starving NMOS stacked under the core
    bottom_taps = []
    for name, y, track in (("XNS", y_xns, t_vctrl), ("XNF", y_xnf, t_vctrl), ("XNB", y_xnb, t_en)):
        device = Mos(name, x_core, y, (bottom_net, "EN" if name == "XNB" else "VCTRL", "VSS"))
        sx, sy = device.gate("right")
        link(device.gate_net, sx, sy, "Metal1", track, "Metal2")
        device.rail()
        first = device.strip_x("D")[0]
        _, dy = device.bar("D", "high", extend=(first - xn_s[0], 0))
        via("Metal2", "Metal3", xn_s[0], dy, bottom_net)
        bottom_taps.append(dy)
    link(bottom_net, xn_s[0], min(bottom_taps), "Metal2", xn_sy, "Metal2")

# VSS rails of the starving NMOS rows
for y in (y_xns - 0.6, y_xnf - 0.6):
    rect("Metal1", spine["VSS"] - 0.3, y - 0.15, columns[2] + pitch - 0.5, y + 0.15, "VSS")
    via("Metal1", "Metal3", spine["VSS"], y, "VSS")
    ptap(spine["EN"] + 1.2, y - 0.45)

# ENABLE INVERTER, LEFT OF THE STAGES
x_enable = spine["EN"] + 0.8
xpen = Mos("XPEN", x_enable, y_p1, ("enb", "EN", "VDDR"), flip=True)
xnen = Mos("XNEN", x_enable, y_n1, ("enb", "EN", "VSS"))
gx_en, _ = xpen.gate("right")
xnen.gate("right", to_x=gx_en)
wire("Metal1", "EN", gx_en, xnen.gate_y, gx_en, xpen.gate_y, 0.29)
link("EN", gx_en, xnen.gate_y, "Metal1", t_en, "Metal2")
xpen.rail(at=vdd_rail)
_, pen_dy = xpen.bar("D", "high")
_, nen_dy = xnen.bar("D", "high")
_, nen_sy = xnen.bar("S", "low")
drop_en = xpen.strip_x("D")[0]
wire("Metal3", "enb", drop_en, nen_dy, drop_en, pen_dy)
via("Metal2", "Metal3", drop_en, nen_dy, "enb")
via("Metal2", "Metal3", drop_en, pen_dy, "enb")
link("VSS", xnen.strip_x("S")[0], nen_sy, "Metal2", vss_rail, "Metal1")

# POWER-DOWN PULLS, RIGHT OF THE STAGES
x_pull = columns[2] + pitch + 0.3
xpup = Mos("XPUP", x_pull, y_p1, ("ring", "EN", "VDDR"), flip=True)
xndn = Mos("XNDN", x_pull - 0.51, y_n1, ("out2", "enb", "VSS"))
gx_up, _ = xpup.gate("right")
link("EN", gx_up, xpup.gate_y, "Metal1", t_en, "Metal2")
xpup.rail(at=vdd_rail)
_, pup_dy = xpup.bar("D", "high")
up_drop = xpup.strip_x("D")[0]
link("ring", up_drop, pup_dy, "Metal2", r_level[2], "Metal4")
_, ndn_dy = xndn.bar("D", "high")
_, ndn_sy = xndn.bar("S", "low")
dn_drop = xndn.strip_x("D")[0]
link("out2", dn_drop, ndn_dy, "Metal2", r_level[1], "Metal4")
link("VSS", xndn.strip_x("S")[0], ndn_sy, "Metal2", vss_rail, "Metal1")

# enable line under the ring tracks, from the inverter to XNDN
y_enb = n1_top + 0.1
gx_dn, _ = xndn.gate("right")
wire("Metal1", "enb", gx_dn, xndn.gate_y, gx_dn, y_enb, 0.29)
via("Metal1", "Metal2", gx_dn, y_enb, "enb")
via("Metal2", "Metal3", drop_en, y_enb, "enb")
wire("Metal2", "enb", drop_en, y_enb, gx_dn, y_enb)
misc_right = gx_up + 0.5

# RF BUFFER
x_buffer = misc_right + 0.31 + WELL_SPACE + 0.36
buffer_nets = [("mid1", "ring"), ("mid2", "mid1"), ("OUT", "mid2")]
previous = None
buffer_pmos = []
for index, (out_net, in_net) in enumerate(buffer_nets):
    n = str(index + 1)
    bp = Mos("XBP" + n, x_buffer, y_p1, (out_net, in_net, "VDDF"), flip=True)
    bn = Mos("XBN" + n, x_buffer, y_n1, (out_net, in_net, "VSS"))
    gx, _ = bp.gate("right")
    bn.gate("right", to_x=gx)
    wire("Metal1", in_net, gx, bn.gate_y, gx, bp.gate_y, 0.29)
    bp.rail(left=0.3, right=0.3, at=vdd_rail)
    buffer_pmos.append(bp)
    _, bp_dy = bp.bar("D", "high")
    _, bn_dy = bn.bar("D", "high")
    _, bn_sy = bn.bar("S", "low")
    out_drop = bp.strip_x("D")[0]
    wire("Metal3", out_net, out_drop, bn_dy, out_drop, bp_dy)
    via("Metal2", "Metal3", out_drop, bn_dy, out_net)
    via("Metal2", "Metal3", out_drop, bp_dy, out_net)
    link("VSS", bn.strip_x("S")[0], bn_sy, "Metal2", vss_rail, "Metal1")
    if previous is None:
        via("Metal1", "Metal4", gx, r_level[2], "ring")
        buffer_tap = gx
    else:
        drop_prev, level = previous
        via("Metal1", "Metal2", gx, level, in_net)
        via("Metal2", "Metal3", drop_prev, level, in_net)
        wire("Metal2", in_net, drop_prev, level, gx, level)
    previous = (out_drop, r_level[index])
    x_buffer = gx + 1.0
out_port = (out_drop, bn_dy)
buffer_right = x_buffer

# RING NODES
# Every ring node runs the full span so that out1, out2 and ring see the same wire.
span = (min(stage_taps) - 0.3, max(stage_taps + [up_drop, dn_drop, buffer_tap]) + 0.3)
for level, net in zip(r_level, ring):
    wire("Metal4", net, span[0], level, span[1], level)

# grounded shields outside the outer nodes, so each node has the same neighbours
for level in shield:
    wire("Metal4", "VSS", spine["VSS"], level, span[1], level)
    via("Metal3", "Metal4", spine["VSS"], level, "VSS")

# CHANNEL TRACKS
wire("Metal2", "VCTRL", spine["VCTRL"], t_vctrl, columns[2] + pitch, t_vctrl)
wire("Metal2", "EN", spine["EN"], t_en, gx_up, t_en)
rect("Metal1", spine["VSS"] - 0.3, vss_rail - 0.15, buffer_right + 1.0, vss_rail + 0.15, "VSS")
for index in range(int((buffer_right - 1.0) // 4) + 1):
    ptap(1.0 + 4 * index, vss_rail - 0.45)

# VDDR rail under the starving PMOS and its wells
rect("Metal1", x_enable - 0.3, vdd_rail - 0.15, misc_right, vdd_rail + 0.15, "VDDR")
ntap(columns[0] - 1.5, vdd_rail)
well(pya.DBox(columns[0] - 2.3, y_p1 - 0.31, columns[2] + height["XPS"] + 0.8, well_top))
well(pya.DBox(x_enable - 0.31, y_p1 - 0.31, misc_right + 0.31, vdd_rail + 0.7))

# VDDF rail and well
rect("Metal1", buffer_pmos[0].x - 0.3, vdd_rail - 0.15, buffer_right + 1.0, vdd_rail + 0.15, "VDDF")
ntap(buffer_right + 0.5, vdd_rail)
# the well reaches 1 um past the ntap so that the generated nBuLay covers it (NBL.a)
well(pya.DBox(buffer_pmos[0].x - 0.36, y_p1 - 0.31, buffer_right + 1.24, vdd_rail + 1.7))

# BIAS PMOS BESIDE THE STARVING PMOS
# The VDDB group sits over the middle stage and each choke island over an outer one.
mid = columns[1] + height["XPS"] / 2
bias_p = {}
group = [("XPTOP", ("upper", "VCTRL", "VDDB")), ("XPOFF", ("VBP", "EN", "VDDB")), ("XPKICK", ("enb_b", "EN", "VDDB"))]
step = max(fin[name] for name, _ in group) + GATE_EXT + 0.95
x = mid - (step * (len(group) - 1) + fin[group[-1][0]]) / 2
for name, nets in group:
    bias_p[name] = Mos(name, x, y_b, nets)
    bias_p[name].rail(left=1.3, right=0.3)
    x += step
vddb_left = bias_p["XPTOP"].x - 1.2
ntap(vddb_left, y_b - 0.6)
vddb_well = pya.DBox(vddb_left - 0.74, y_b - 1.23, bias_p["XPKICK"].right + 0.61,
                     y_b + max(bias_p[name].ws for name, _ in group) + 0.31)
well(vddb_well)

chokes = (("XPCHOKE1", ("VBP", "VBP", "upper"), vddb_well.left - WELL_SPACE - 0.1 - fin["XPCHOKE1"] - 0.31),
          ("XPCHOKE2", ("lower", "lower", "VBP"), vddb_well.right + WELL_SPACE + 0.1 + 1.74))
for name, nets, x in chokes:
    device = bias_p[name] = Mos(name, x, y_b, nets)
    device.rail(left=1.0)
    ntap(device.x - 1.0, device.v(-0.6))
    link(device.source, device.x - 1.0, device.v(-0.6), "Metal1", t_bias[device.source], "Metal2")
    # an island under 3 um wide keeps the generated nBuLay off the ntap
    well(pya.DBox(device.x - 1.74, device.v(-1.23), device.right + 0.31, device.y + device.ws + 0.31))
for device in bias_p.values():
    gx, gy = device.gate("right")
    link(device.gate_net, gx, gy, "Metal1", t_bias[device.gate_net], "Metal2")
    dxs, dy = device.bar("D", "mid")
    link(device.drain, dxs[0], dy, "Metal2", t_bias[device.drain], "Metal2")

# VBP bus over the stages, up to the bias channel between two wells
x_vbp = (bias_p["XPCHOKE1"].right + 0.31 + vddb_left - 0.74) / 2
rect("Metal2", min(x_vbp, columns[0]) - 0.5, vbp_bus - 0.13, columns[2] + 0.3, vbp_bus + 0.13, "VBP")
link("VBP", x_vbp, vbp_bus, "Metal2", t_bias["VBP"], "Metal2")

# BIAS NMOS AND KICK CAPACITOR
# Start and spacing keep every NMOS riser off the x of a PMOS riser coming up into the
# same channel, which the net check below would report.
x = max(spine["EN"] + 1.5, mid - 8.5)
for name, nets in (("XNCTRL", ("lower", "VCTRL", "foot")), ("XNSINK", ("VBP", "VCTRL", "foot")),
                   ("XNFOOT", ("foot", "EN", "VSS")), ("XNKICK", ("enb_b", "EN", "VSS"))):
    device = Mos(name, x, y_nb, nets, flip=True)
    gx, gy = device.gate("right")
    link(device.gate_net, gx, gy, "Metal1", t_bias[device.gate_net], "Metal2")
    sxs, sy = device.bar("S", "low")
    dxs, dy = device.bar("D", "high")
    link(device.source, sxs[0], sy, "Metal2", t_bias[device.source], "Metal2")
    link(device.drain, dxs[0], dy, "Metal2", t_bias[device.drain], "Metal2")
    x = gx + 2.8
bias_n_right = x
for x in (spine["EN"] + 1.2, mid - 1.0, mid + 8.0):
    ptap(x, t_bias["VSS"])
    via("Metal1", "Metal2", x, t_bias["VSS"], "VSS")

cap_cell = pcell("cmim", w=KICK_CAP[1], l=KICK_CAP[2])
x_cap = max(bias_n_right, bias_p["XPCHOKE2"].right + 1.0) + 0.5
y_cap = t_bias["VSS"] + 1.2
top.insert(pya.DCellInstArray(cap_cell.cell_index(), pya.DTrans(x_cap, y_cap)))
cap_size = float(KICK_CAP[1][:-1])
rect("Metal5", x_cap + 1.0, t_bias["enb_b"] - 0.2, x_cap + 2.0, y_cap, "enb_b")
via("Metal2", "Metal5", x_cap + 1.5, t_bias["enb_b"], "enb_b")
tm_x = x_cap + cap_size + 1.5
rect("TopMetal1", x_cap + cap_size - 2.0, y_cap + 0.09, tm_x + 0.82, y_cap + 1.73)   # 1.64 um, TM1.a
rect("TopMetal1", tm_x - 0.82, t_bias["VBP"] - 0.82, tm_x + 0.82, y_cap + 1.73)
via("Metal2", "TopMetal1", tm_x, t_bias["VBP"], "VBP")
bias_right = tm_x + 1.0

# BIAS TRACKS AND SPINES
for net, y in t_bias.items():
    left = spine[net] if net in spine else min(bias_p["XPCHOKE1"].x, mid - 11.0) - 1.5
    wire("Metal2", net, left, y, bias_right if net in ("VBP", "enb_b") else x_cap, y)
for net, x in spine.items():
    low = vss_rail if net == "VSS" else (t_vctrl if net == "VCTRL" else t_en)
    link(net, x, low, "Metal1" if net == "VSS" else "Metal2", t_bias[net], "Metal2")
    label("Metal3", net, x, (low + t_bias[net]) / 2)

# PORTS
label("Metal1", "VDDR", columns[0] - 1.5, vdd_rail)
label("Metal1", "VDDF", buffer_right + 0.5, vdd_rail)
label("Metal1", "VDDB", vddb_left, y_b - 0.6)
label("Metal3", "OUT", out_port[0], out_port[1] + 0.5)


# NET CHECK
def distance(a, b):
    dx = max(0.0, b.left - a.right, a.left - b.right)
    dy = max(0.0, b.bottom - a.top, a.bottom - b.top)
    return math.hypot(dx, dy)


problems = 0
for index, (name, a, net_a) in enumerate(shapes):
    for other, b, net_b in shapes[index + 1:]:
        if other == name and net_a and net_b and net_a != net_b and distance(a, b) < SPACE[name] - 1e-6:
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
    width = 900
    view.save_image(png, width, int(width * top.dbbox().height() / top.dbbox().width()))
