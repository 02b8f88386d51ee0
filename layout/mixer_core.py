# mixer_core layout (KLayout's Python): layout/mixer_core.py OUT.gds [--png FILE]
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# Metal1 sheet resistance, ohm/sq, typical and high-end: the kit's Magic
# technology file (extract style ngspice, variants () and (hrhc)); the
# high-end value is also the RESISTANCE RPERSQ of the kit's LEF technology.
M1_SHEET = (0.110, 0.135)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mixer_core")
index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}


class Frame:
    """Draws local boxes through one placement (mirror, rotation, offset)."""

    def __init__(self, trans=db.DTrans()):
        self.trans = trans

    def box(self, layer, x1, y1, x2, y2):
        b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.trans)
        top.shapes(index[layer]).insert(b)
        return b

    def pcell(self, name, params):
        cell = layout.create_cell(name, "SG13_dev", params)
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        return cell

    def at(self, x, y):
        return self.trans * db.DPoint(x, y)


G = Frame()


def grid(v):
    return round(round(v / 0.005) * 0.005, 3)


def array(layer, x1, y1, x2, y2, size, space, margin):
    x1, x2 = min(x1, x2) + margin, max(x1, x2) - margin
    y1, y2 = min(y1, y2) + margin, max(y1, y2) - margin
    nx = max(1, int((x2 - x1 + space) / (size + space) + 1e-9))
    ny = max(1, int((y2 - y1 + space) / (size + space) + 1e-9))
    x0 = grid((x1 + x2 - nx * size - (nx - 1) * space) / 2)
    y0 = grid((y1 + y2 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x = grid(x0 + i * (size + space))
            y = grid(y0 + j * (size + space))
            top.shapes(index[layer]).insert(db.DBox(x, y, x + size, y + size))
    return nx * ny


def vias(cut, x1, y1, x2, y2):
    if cut == "TopVia1":
        return array(cut, x1, y1, x2, y2, 0.42, 0.42, 0.45)
    return array(cut, x1, y1, x2, y2, 0.19, 0.29, 0.06)


def rect(layer, x1, y1, x2, y2):
    return G.box(layer, x1, y1, x2, y2)


def stack(x1, y1, x2, y2, low, high):
    """Metal on every level from low to high (1 = Metal1 .. 6 = TopMetal1), vias between."""
    for level in range(low, high + 1):
        rect(METALS[level - 1], x1, y1, x2, y2)
    for level in range(low, high):
        vias(CUTS[level - 1], x1, y1, x2, y2)


def label(text, layer, x, y, port=True):
    number = LAYERS[layer][0]
    if port:
        top.shapes(layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(number, 2 if port else 25)).insert(db.DText(text, x, y))


def ptap(x1, y1, x2, y2):
    rect("Activ", x1, y1, x2, y2)
    rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    rect("Metal1", x1, y1, x2, y2)
    array("Cont", x1, y1, x2, y2, 0.16, 0.2, 0.1)


# ---- nmos with straps ----------------------------------------------------
# Even diffusions (source) leave downwards on Metal1 to a Metal1/Metal2 bar;
# odd ones (drain) rise on Metal2 stripes over the Metal1 gate strap to a
# Metal2 bar. The gate strap ends in a pad on the left (local coordinates).
PITCH = 0.51


def nmos(frame, width, fingers, pad=True):
    w = width / fingers
    frame.pcell("nmos", {"w": f"{width:g}u", "l": "0.13u", "ng": str(fingers)})
    stripe = [0.07 + PITCH * i for i in range(fingers + 1)]
    gate = [0.34 + PITCH * j for j in range(fingers)]
    right = PITCH * fingers + 0.3
    even, odd = stripe[0::2], stripe[1::2]

    for x in even:
        frame.box("Metal1", x, -0.9, x + 0.16, 0)
    frame.box("Metal1", even[0], -1.7, even[-1] + 0.16, -0.9)
    frame.box("Metal2", even[0], -1.7, even[-1] + 0.16, -0.9)
    local_vias(frame, "Via1", even[0], -1.7, even[-1] + 0.16, -0.9)

    for x in odd:
        frame.box("Metal1", x - 0.025, 0, x + 0.185, w)
        frame.box("Metal2", x - 0.05, 0.05, x + 0.21, w + 1.8)
        y = 0.1
        while y + 0.19 <= w - 0.1 + 1e-9:
            frame.box("Via1", x - 0.015, y, x + 0.175, y + 0.19)
            y += 0.41
    frame.box("Metal2", odd[0] - 0.05, w + 1.0, odd[-1] + 0.21, w + 1.8)

    frame.box("GatPoly", gate[0] - 0.1, w + 0.18, gate[-1] + 0.23, w + 0.55)
    for x in gate:
        frame.box("Cont", x - 0.015, w + 0.32, x + 0.145, w + 0.48)
    frame.box("Metal1", -1.2 if pad else 0.1, w + 0.27, right - 0.1, w + 0.53)
    if pad:
        frame.box("Metal1", -1.2, w, -0.4, w + 0.8)
    return {"w": w, "right": right, "drain": (odd[0] - 0.05, odd[-1] + 0.21)}


def local_vias(frame, cut, x1, y1, x2, y2):
    b = db.DBox(x1, y1, x2, y2).transformed(frame.trans)
    vias(cut, b.left, b.bottom, b.right, b.top)


def gate_pad(frame, w, high):
    p = frame.at(-0.8, w + 0.4)
    stack(p.x - 0.4, p.y - 0.4, p.x + 0.4, p.y + 0.4, 1, high)
    return p


def dummy(frame, w, tie_y):
    """One shorted finger; its Metal1 runs to a tap strip at local y = tie_y."""
    frame.pcell("nmos", {"w": f"{w:g}u", "l": "0.13u", "ng": "1"})
    frame.box("GatPoly", 0.24, w + 0.18, 0.57, w + 0.55)
    frame.box("Cont", 0.325, w + 0.32, 0.485, w + 0.48)
    frame.box("Metal1", 0.07, w, 0.74, w + 0.6)
    for x in (0.07, 0.58):
        frame.box("Metal1", x, min(0, tie_y), x + 0.16, max(w, tie_y))


# ---- npn13G2, Nx = 8 ------------------------------------------------------
# Emitter Metal2 plate from the cell; base and collector Metal1 strips are
# widened inside the substrate ring, which gets contacts and Metal1 (vss).
NPN_CENTRE = 6.475


def npn(x_centre, y0, flipped):
    trans = db.DTrans(db.DTrans.M0 if flipped else db.DTrans.R0, db.DVector(x_centre - NPN_CENTRE, y0))
    f = Frame(trans)
    f.pcell("npn13G2", {"Nx": 8})
    f.box("Metal1", -0.975, -2.2, 13.925, -1.02)
    f.box("Metal2", -0.9, -2.2, 13.85, -1.1)
    local_vias(f, "Via1", -0.9, -2.2, 13.85, -1.1)
    f.box("Metal1", -0.925, 1.02, 13.875, 2.4)
    f.box("Metal2", -0.9, 1.1, 13.85, 2.4)
    local_vias(f, "Via1", -0.9, 1.1, 13.85, 2.4)
    for x1, y1, x2, y2 in ((-3.15, -3.13, 16.1, -2.63), (-3.15, 3.08, 16.1, 3.58),
                           (-3.15, -2.63, -2.65, 3.08), (15.6, -2.63, 16.1, 3.08)):
        f.box("Metal1", x1, y1, x2, y2)
        b = db.DBox(x1, y1, x2, y2).transformed(trans)
        array("Cont", b.left, b.bottom, b.right, b.top, 0.16, 0.2, 0.17)
    s = -1 if flipped else 1
    return {"base": (y0 - s * 2.2, y0 - s * 1.1), "collector": (y0 + s * 1.1, y0 + s * 2.4),
            "emitter": (y0 - 0.735, y0 + 0.72) if not flipped else (y0 - 0.72, y0 + 0.735),
            "x": (x_centre - 7.375, x_centre + 7.375)}


def emitter_strap(device, x1, x2, y_end):
    e1, e2 = device["emitter"]
    vias("Via2", x1, e1, x2, e2)
    rect("Metal3", x1, y_end, x2, e2 + 0.05)


# ---- Floorplan (x = 0 is the axis of symmetry; the star is at 0, 0) -------
# y: mirror block -24..21, dp/dn 22..26, switches 27..36, tails 36..43,
# out_n bus, pair quad 45..62, out_p bus
Y_DP, Y_DN = (22.0, 23.5), (24.1, 25.6)
Y_SW = 28.8
Y_TP, Y_TN, Y_DMP = (36.4, 38.0), (38.6, 40.2), (40.8, 42.4)
Y_OUTN = (42.9, 44.9)
Y_B = 49.1
Y_A = Y_B + 9.8
Y_T2, Y_T1 = (Y_B + 3.6, Y_B + 4.4), (Y_B + 5.0, Y_B + 5.8)
Y_OUTP = (Y_A + 4.2, Y_A + 5.8)
Y_CAP = 57.0
RING = (-60.0, -25.8, 60.0, 66.4)
STEM = 17.0
SWITCH_SPAN = PITCH * 32 + 0.3

# ---- Pair quad: P on one diagonal, N on the other; dump at the bottom ends --
# Top row carries the a devices (collectors up to out_p), the bottom row is
# flipped (collectors down to out_n), so every base faces the channel
# between the rows, half-way between out_p and out_n.
qpa = npn(-10, Y_A, False)
qna = npn(10, Y_A, False)
qd1 = npn(-30, Y_B, True)
qnb = npn(-10, Y_B, True)
qpb = npn(10, Y_B, True)
qd2 = npn(30, Y_B, True)

# collector buses
rect("Metal2", -17.4, Y_OUTP[0], 17.4, Y_OUTP[1])
for q in (qpa, qna):
    rect("Metal2", q["x"][0] + 0.5, q["collector"][0], q["x"][1] - 0.5, Y_OUTP[0] + 0.2)
rect("Metal2", -37.4, Y_OUTN[0], 37.4, Y_OUTN[1])
for q in (qd1, qnb, qpb, qd2):
    rect("Metal2", q["x"][0] + 0.5, Y_OUTN[1] - 0.2, q["x"][1] - 0.5, q["collector"][0])

# base channel: T1 carries the a bases out to the cmim, T2 joins bp_b
rect("Metal2", -26.44, Y_T1[0], -2.7, Y_T1[1])
rect("Metal2", 2.7, Y_T1[0], 26.44, Y_T1[1])
rect("Metal2", -37.4, Y_T2[0], 37.4, Y_T2[1])
for q in (qpa, qna):
    rect("Metal2", q["x"][0] + 0.5, Y_T1[0], q["x"][1] - 0.5, q["base"][1])
for q in (qd1, qpb, qd2):
    rect("Metal2", q["x"][0] + 0.5, q["base"][0], q["x"][1] - 0.5, Y_T2[1])

# emitter straps: a device on the inner half of its column, b on the outer
emitter_strap(qpa, -9.8, -2.6, Y_TP[0])
emitter_strap(qna, 2.6, 9.8, Y_TN[0])
emitter_strap(qnb, -17.4, -10.2, Y_TN[0])
emitter_strap(qpb, 10.2, 17.4, Y_TP[0])
emitter_strap(qd1, -37.4, -26.5, Y_DMP[0])
emitter_strap(qd2, 26.5, 37.4, Y_DMP[0])
# qpa and qna land on their tracks through the vias of xs4's and xs3's risers
for x1, x2, y in ((10.2, 17.4, Y_TP), (-17.4, -10.2, Y_TN), (-37.4, -26.5, Y_DMP), (26.5, 37.4, Y_DMP)):
    vias("Via3", x1, y[0], x2, y[1])

# substrate rings joined, and out to the guard ring
for y in (Y_A, Y_B):
    rect("Metal1", -0.9, y - 0.3, 0.9, y + 0.3)
for x in (-20.0, 20.0):
    rect("Metal1", x - 0.9, Y_B - 0.3, x + 0.9, Y_B + 0.3)
rect("Metal1", RING[0], Y_B - 0.3, -39.3, Y_B + 0.3)
rect("Metal1", 39.3, Y_B - 0.3, RING[2], Y_B + 0.3)
rect("Metal1", RING[0], Y_A - 0.3, -19.3, Y_A + 0.3)
rect("Metal1", 19.3, Y_A - 0.3, RING[2], Y_A + 0.3)

# neutralisation cmim: Metal5 plate on the a base, TopMetal1 down to out_n
for side in (-1, 1):
    cx = -25.94 if side < 0 else 22.74
    Frame(db.DTrans(db.DVector(cx, Y_CAP))).pcell("cmim", {"w": "3.1u", "l": "3.1u"})
    rect("Metal5", cx - 0.6, Y_T1[0] - 0.1, cx + 3.8, Y_CAP - 0.6)
    stack(cx - 0.5, Y_T1[0], cx + 3.7, Y_T1[1], 2, 5)
    rect("TopMetal1", cx + 0.34, Y_OUTN[0], cx + 2.86, Y_CAP + 2.86)
    stack(cx + 0.34, Y_OUTN[0], cx + 2.86, Y_OUTN[1], 2, 6)

# tail tracks
rect("Metal4", -26.0, Y_TP[0], 17.4, Y_TP[1])
rect("Metal4", -17.4, Y_TN[0], 26.0, Y_TN[1])
rect("Metal4", -54.0, Y_DMP[0], 54.0, Y_DMP[1])

# ---- Steering switches: xs5 xs1 xs4 | xs3 xs2 xs6, mirrored -------------
# (name, centre, tail, tail riser, mirror side, its riser, gate track)
Y_GATE = {"g_off": (29.0, 30.0), "g_pos": (30.5, 31.5), "g_neg": (32.0, 33.0)}
SWITCHES = [
    ("xs5", -46.25, Y_DMP, (-54.0, -38.5), Y_DP, (-54.4, -38.1), "g_off"),
    ("xs1", -27.75, Y_TP, (-26.0, -20.0), Y_DP, (-35.9, -19.6), "g_pos"),
    ("xs4", -9.25, Y_TP, (-9.8, -1.5), Y_DN, (-6.5, -1.1), "g_neg"),
]
for name, centre, tail, up, drain_track, down, gate_net in SWITCHES:
    for side in (-1, 1):
        if side < 0:
            f = Frame(db.DTrans(db.DVector(centre - SWITCH_SPAN / 2, Y_SW)))
            tail_track, track = tail, drain_track
        else:
            f = Frame(db.DTrans(db.DTrans.M90, db.DVector(-centre + SWITCH_SPAN / 2, Y_SW)))
            tail_track = {Y_TP: Y_TN, Y_DMP: Y_DMP}[tail]
            track = Y_DN if drain_track == Y_DP else Y_DP
        m = nmos(f, 160, 32)
        x1, x2 = sorted(-side * x for x in up)
        vias("Via2", x1, Y_SW + m["w"] + 1.0, x2, Y_SW + m["w"] + 1.8)
        rect("Metal3", x1, Y_SW + m["w"] + 1.0, x2, tail_track[1])
        vias("Via3", x1, tail_track[0], x2, tail_track[1])
        x1, x2 = sorted(-side * x for x in down)
        vias("Via2", x1, Y_SW - 1.7, x2, Y_SW - 0.9)
        rect("Metal3", x1, track[0], x2, Y_SW - 0.9)
        vias("Via3", x1, track[0], x2, track[1])
        p = gate_pad(f, m["w"], 4)
        gy = Y_GATE[gate_net]
        rect("Metal4", p.x - 0.4, gy[0], p.x + 0.4, p.y + 0.4)
        vias("Via4", p.x - 0.4, gy[0], p.x + 0.4, gy[1])

rect("Metal5", -56.2, Y_GATE["g_off"][0], 56.2, Y_GATE["g_off"][1])
rect("Metal5", -37.6, Y_GATE["g_pos"][0], 37.6, Y_GATE["g_pos"][1])
rect("Metal5", -19.1, Y_GATE["g_neg"][0], 19.1, Y_GATE["g_neg"][1])
rect("Metal4", -54.4, Y_DP[0], 6.5, Y_DP[1])
rect("Metal4", -6.5, Y_DN[0], 54.4, Y_DN[1])

# row-end dummies and their tap strip
TAP_SW = (26.2, 26.8)
dummy(Frame(db.DTrans(db.DVector(-58.0, Y_SW))), 5, sum(TAP_SW) / 2 - Y_SW)
dummy(Frame(db.DTrans(db.DTrans.M90, db.DVector(58.0, Y_SW))), 5, sum(TAP_SW) / 2 - Y_SW)
ptap(RING[0] + 0.6, TAP_SW[0], RING[2] - 0.6, TAP_SW[1])

# ---- LO tail mirror: a cross quad about the star ---------------------------
# Row A (y 14..18): MP_a  MR  MN_a; row B (y -18..-14): MN_b  MP_b. Each
# half has its own rppd (10 um, half of xrsp or xrsn) beside the star bar,
# vss head towards it; the star is the Metal1 bar at x = 0, where every
# degeneration return meets the return of the opposite LO phase.
Y_ROW = 14.0
HALF = -10.365
quarters = {
    "MP_a": db.DTrans(db.DVector(HALF, Y_ROW)),
    "MN_a": db.DTrans(db.DTrans.M90, db.DVector(-HALF, Y_ROW)),
    "MN_b": db.DTrans(db.DTrans.M0, db.DVector(HALF, -Y_ROW)),
    "MP_b": db.DTrans(db.DTrans.R180, db.DVector(-HALF, -Y_ROW)),
}
for t in quarters.values():
    nmos(Frame(t), 60, 15)
W_M = 4.0

# reference, diode-connected, above its own rppd
mr = Frame(db.DTrans(db.DVector(-0.915, Y_ROW)))
m = nmos(mr, 12, 3, pad=False)
ref_pad = db.DPoint(-0.915 + m["right"] + 0.8, Y_ROW + W_M + 0.4)
mr.box("Metal1", m["right"] - 0.1, W_M + 0.27, m["right"] + 1.2, W_M + 0.53)
stack(ref_pad.x - 0.4, ref_pad.y - 0.4, ref_pad.x + 0.4, ref_pad.y + 0.4, 1, 2)
rect("Metal2", ref_pad.x - 0.4, ref_pad.y - 0.4, ref_pad.x + 0.4, Y_ROW + W_M + 1.8)
rect("Metal2", -0.915 + m["drain"][0], Y_ROW + W_M + 1.0, ref_pad.x + 0.4, Y_ROW + W_M + 1.8)
Frame(db.DTrans(db.DVector(-1.0, 12.0))).pcell("rppd", {"w": "2u", "l": "0.65u"})

# degeneration rppd, 10 um each, rotated so that the heads run along y
RPPD = {
    "rsp_a": db.DTrans(db.DTrans.R90, db.DVector(-0.9, 0.8)),
    "rsn_a": db.DTrans(db.DTrans.M45, db.DVector(0.9, 0.8)),
    "rsn_b": db.DTrans(db.DTrans.M135, db.DVector(-0.9, -0.8)),
    "rsp_b": db.DTrans(db.DTrans.R270, db.DVector(0.9, -0.8)),
}
for t in RPPD.values():
    f = Frame(t)
    f.pcell("rppd", {"w": "10u", "l": "0.65u"})
    f.box("Metal1", 0.02, 0.78, 9.98, 3.0)
    local_vias(f, "Via1", 0.02, 0.78, 9.98, 3.0)

# star bar
rect("Metal1", -0.77, -10.8, 0.77, 11.87)
stack(-0.77, -1.2, 0.77, 1.2, 1, 5)
rect("TopMetal1", -1.0, -1.2, 1.0, 1.2)
vias("TopVia1", -1.0, -1.2, 1.0, 1.2)

# source plates: each half's bar to its rppd's head
for sx in (-1, 1):
    for sy in (-1, 1):
        x1, x2 = sorted((sx * 10.4, sx * 1.68))
        y1, y2 = sorted((sy * 0.82, sy * 13.1))
        rect("Metal2", x1, y1, x2, y2)

# links between the halves of sp (Metal4) and of sn (Metal5); they carry
# only the halves' imbalance
stack(-10.2, 5.5, -7.2, 7.5, 2, 4)
stack(7.2, -7.5, 10.2, -5.5, 2, 4)
rect("Metal4", -10.2, 5.5, 3.0, 7.5)
rect("Metal4", 2.0, -7.5, 3.0, 7.5)
rect("Metal4", 2.0, -7.5, 10.2, -5.5)
stack(7.2, 1.8, 10.2, 3.8, 2, 5)
stack(-10.2, -3.8, -7.2, -1.8, 2, 5)
rect("Metal5", -3.0, 1.8, 10.2, 3.8)
rect("Metal5", -3.0, -3.8, -2.0, 3.8)
rect("Metal5", -10.2, -3.8, -2.0, -1.8)

# drains: row A rises over its own outer part, row B over the inner part and
# lands on its track through the vias of xs4's and xs3's risers
DRAIN = {"MP_a": (-9.8, -6.9, Y_DP), "MN_a": (6.9, 9.8, Y_DN),
         "MN_b": (-6.5, -2.5, Y_DN), "MP_b": (2.5, 6.5, Y_DP)}
for name, (x1, x2, track) in DRAIN.items():
    y_bar = Y_ROW + W_M + 1.0 if name.endswith("_a") else -(Y_ROW + W_M + 1.8)
    vias("Via2", x1, y_bar, x2, y_bar + 0.8)
    rect("Metal3", x1, y_bar, x2, track[1])
    if name.endswith("_a"):
        vias("Via3", x1, track[0], x2, track[1])

# gates: gp on Metal4 round the left and bottom, gn on Metal5 round the right
Y_GBOT = (-23.0, -22.0)
pads = {name: gate_pad(Frame(t), W_M, 4 if name.startswith("MP") else 5) for name, t in quarters.items()}
for name, metal, x_side in (("MP_a", "Metal4", -1), ("MN_b", "Metal5", -1),
                            ("MN_a", "Metal5", 1), ("MP_b", "Metal4", 1)):
    p = pads[name]
    rect(metal, p.x, p.y - 0.4, x_side * 14.6, p.y + 0.4)
rect("Metal4", -14.6, Y_GBOT[0], -13.6, Y_ROW + W_M + 0.8)
rect("Metal4", -14.6, Y_GBOT[0], 14.6, Y_GBOT[1])
rect("Metal4", 13.6, Y_GBOT[0], 14.6, -(Y_ROW + W_M))
rect("Metal5", 13.6, Y_GBOT[0], 14.6, Y_ROW + W_M + 0.8)
rect("Metal5", -14.6, Y_GBOT[0], 14.6, Y_GBOT[1])
rect("Metal5", -14.6, Y_GBOT[0], -13.6, -(Y_ROW + W_M))

# dummies at the row ends, tied to tap strips above row A and below row B
TAP_A, TAP_B = (20.4, 21.0), (-21.0, -20.4)
for t in (db.DTrans(db.DVector(-13.0, Y_ROW)), db.DTrans(db.DTrans.M90, db.DVector(13.0, Y_ROW))):
    dummy(Frame(t), W_M, sum(TAP_A) / 2 - Y_ROW)
for t in (db.DTrans(db.DTrans.M0, db.DVector(-13.0, -Y_ROW)), db.DTrans(db.DTrans.R180, db.DVector(13.0, -Y_ROW))):
    dummy(Frame(t), W_M, sum(TAP_A) / 2 - Y_ROW)
ptap(RING[0], TAP_A[0], RING[2], TAP_A[1])
ptap(-STEM + 0.6, TAP_B[0], STEM - 0.6, TAP_B[1])

# ---- Guard ring (a T: the tap strip above row A closes the wide part) ------
x1, y1, x2, y2 = RING
for b in ((x1, y2 - 0.6, x2, y2), (x1, TAP_A[1], x1 + 0.6, y2 - 0.6), (x2 - 0.6, TAP_A[1], x2, y2 - 0.6),
          (-STEM, y1, STEM, y1 + 0.6), (-STEM, y1 + 0.6, -STEM + 0.6, TAP_A[0]),
          (STEM - 0.6, y1 + 0.6, STEM, TAP_A[0])):
    ptap(*b)
rect("TopMetal1", -1.0, y1, 1.0, 1.2)
stack(-1.0, y1, 1.0, y1 + 2.0, 1, 6)

# ---- Labels ----------------------------------------------------------------
label("out_p", "Metal2", 0, sum(Y_OUTP) / 2)
label("out_n", "Metal2", 0, sum(Y_OUTN) / 2)
label("bp_a", "Metal2", -20.0, sum(Y_T1) / 2)
label("bn_a", "Metal2", 20.0, sum(Y_T1) / 2)
label("bp_b", "Metal2", 0, sum(Y_T2) / 2)
label("bn_b", "Metal2", -10.0, sum(qnb["base"]) / 2)
for net, (a, b) in Y_GATE.items():
    label(net, "Metal5", 0, (a + b) / 2)
label("ref", "Metal2", ref_pad.x, Y_ROW + W_M + 1.4)
label("gp", "Metal4", 0, sum(Y_GBOT) / 2)
label("gn", "Metal5", 0, sum(Y_GBOT) / 2)
label("vss", "Metal1", 0, -5.0)
label("tp", "Metal4", 0, sum(Y_TP) / 2, port=False)
label("tn", "Metal4", 0, sum(Y_TN) / 2, port=False)
label("dmp", "Metal4", 0, sum(Y_DMP) / 2, port=False)
label("dp", "Metal4", -30.0, sum(Y_DP) / 2, port=False)
label("dn", "Metal4", 30.0, sum(Y_DN) / 2, port=False)
label("sp", "Metal2", -6.0, 9.0, port=False)
label("sn", "Metal2", 6.0, 9.0, port=False)

# ---- Degeneration returns ---------------------------------------------------
# A return runs in Metal1 from the contact bar of the rppd's vss head across
# to the star axis (x = 0), over the bar's length. On the axis the opposite
# LO phase comes in mirrored, so the axis is the LO star; the bar from there
# down to the vss tap carries the halves' sum, which is DC only.
metal1 = db.Region(top.begin_shapes_rec(index["Metal1"])).merged()
returns = {}
for name, t in RPPD.items():
    bar = db.DBox(0.07, -0.36, 9.93, -0.2).transformed(t)
    x_far = bar.center().x
    path = db.DBox(min(x_far, 0.0), bar.bottom, max(x_far, 0.0), bar.top)
    if not (db.Region(path.to_itype(layout.dbu)) - metal1).is_empty():
        sys.exit(f"{name}: the Metal1 return to the star axis is broken")
    squares = abs(x_far) / bar.height()
    returns[name] = tuple(1e3 * squares * r for r in M1_SHEET)

print("return to the star, mohm (typical / high-end Metal1 sheet):")
for name, (typical, high) in returns.items():
    print(f"  {name}  {typical:5.2f} / {high:5.2f}")
for side in ("p", "n"):
    a, b = returns[f"rs{side}_a"], returns[f"rs{side}_b"]
    typical, high = (a[i] * b[i] / (a[i] + b[i]) for i in (0, 1))
    print(f"  xrs{side} (halves in parallel)  {typical:5.2f} / {high:5.2f}")
if max(max(v) for v in returns.values()) >= 50 or len({round(v[1], 6) for v in returns.values()}) != 1:
    sys.exit("degeneration returns unequal or over 50 mohm")

args = sys.argv[1:]
png = args[args.index("--png") + 1] if "--png" in args else None
out = next((a for a in args if a.endswith(".gds")), "build/layout/mixer_core.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)

if png:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(out, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)
