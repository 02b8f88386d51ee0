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


# ---- npn13G2, Nx = 1: one unit of a pair device -------------------------
# As npn() at Nx = 1; the emitter plate gets a via stack up to Metal5.
def unit(x, y0, flipped):
    trans = db.DTrans(db.DTrans.M0 if flipped else db.DTrans.R0, db.DVector(x, y0))
    f = Frame(trans)
    f.pcell("npn13G2", {"Nx": 1})
    f.box("Metal1", -0.975, -2.2, 0.975, -1.02)
    f.box("Metal2", -0.925, -2.2, 0.925, -1.1)
    local_vias(f, "Via1", -0.925, -2.2, 0.925, -1.1)
    f.box("Metal1", -0.925, 1.01, 0.925, 2.4)
    f.box("Metal2", -0.925, 1.1, 0.925, 2.4)
    local_vias(f, "Via1", -0.925, 1.1, 0.925, 2.4)
    for x1, y1, x2, y2 in ((-3.15, -3.13, 3.15, -2.63), (-3.15, 3.08, 3.15, 3.58),
                           (-3.15, -2.63, -2.65, 3.08), (2.65, -2.63, 3.15, 3.08)):
        f.box("Metal1", x1, y1, x2, y2)
        b = db.DBox(x1, y1, x2, y2).transformed(trans)
        array("Cont", b.left, b.bottom, b.right, b.top, 0.16, 0.2, 0.17)
    emitter = f.box("Metal2", -0.925, -0.785, 0.925, 0.77)
    for level in (3, 4, 5):
        rect(METALS[level - 1], emitter.left, emitter.bottom, emitter.right, emitter.top)
        vias(CUTS[level - 2], emitter.left, emitter.bottom, emitter.right, emitter.top)
    s = -1 if flipped else 1
    return {"x": x, "emitter": emitter, "base": (y0 - s * 2.2, y0 - s * 1.1),
            "collector": (y0 + s * 1.1, y0 + s * 2.4)}


# ---- Floorplan (x = 0 is the axis of symmetry; the star is at 0, 0) -------
# y: mirror block -24..21, dp/dn 22..26, switches 27..36, tails 36..43,
# out_n bus, pair array 45..62, out_p bus
Y_DP, Y_DN = (22.0, 23.5), (24.1, 25.6)
Y_SW = 28.8
Y_TP, Y_TN, Y_DMP = (36.4, 38.0), (38.6, 40.2), (40.8, 42.4)
Y_OUTN = (42.9, 44.9)
Y_B = 49.1
Y_A = Y_B + 9.8
Y_OUTP = (Y_A + 4.2, Y_A + 5.8)
RING = (-75.0, -25.8, 75.0, 66.4)
STEM = 17.0
SWITCH_SPAN = PITCH * 32 + 0.3

# ---- Pair array: 16 columns, each an a unit over a b unit of one pair -------
# The top row holds the a units (collectors up to out_p), the bottom row is
# flipped (collectors down to out_n), so every base faces the channel
# between the rows. The columns go N P P N N P P N | P N N P P N N P: the
# mirror about x = 0 turns every P unit into an N unit, and every device has
# its centroid on the axis and one unit at each distance from it. A pair's
# a and b units share their columns, so no gradient along the rows reaches
# the a/b area ratio, and each a unit's emitter lane runs beside a b strap
# of its own tail.
UNIT_PITCH = 6.7
COLUMNS = "NPPNNPPNPNNPPNNP"
X_ROW = 8 * UNIT_PITCH
Y_BA1, Y_BA2 = (Y_A - 2.2, Y_A - 1.4), (Y_A - 3.5, Y_A - 2.7)
Y_BB1, Y_BB2 = (Y_B + 1.4, Y_B + 2.2), (Y_B + 2.7, Y_B + 3.5)
LANE = (1.2, 2.7)

units = {}
for k in range(16):
    x = grid((k - 7.5) * UNIT_PITCH)
    for row, y0 in (("a", Y_A), ("b", Y_B)):
        device = f"q{COLUMNS[k].lower()}{row}"
        number = sum(1 for u in units.values() if u["device"] == device) + 1
        units[f"{device}{number}"] = {**unit(x, y0, row == "b"), "device": device, "row": row}

# substrate rings joined along the rows
for row, y0 in (("a", Y_A), ("b", Y_B)):
    y1, y2 = (y0 - 3.13, y0 + 3.58) if row == "a" else (y0 - 3.58, y0 + 3.13)
    for k in range(15):
        x = (k - 7.5) * UNIT_PITCH
        rect("Metal1", x + 2.65, y1, x + UNIT_PITCH - 2.65, y2)

# dump: an Nx = 8 device beyond each end of the b row, base on bp_b
X_DUMP = X_ROW + 9.825
qd1 = npn(-X_DUMP, Y_B, True)
qd2 = npn(X_DUMP, Y_B, True)
for side in (-1, 1):
    x1, x2 = sorted((side * (X_ROW - 0.7), side * (X_ROW + 0.7)))
    rect("Metal1", x1, Y_B - 0.3, x2, Y_B + 0.3)
    x1, x2 = sorted((side * (X_DUMP + 9.2), side * RING[2]))
    rect("Metal1", x1, Y_B - 0.3, x2, Y_B + 0.3)
    x1, x2 = sorted((side * (X_ROW - 0.7), side * RING[2]))
    rect("Metal1", x1, Y_A - 0.3, x2, Y_A + 0.3)

# collectors to their buses
rect("Metal2", -X_ROW, Y_OUTP[0], X_ROW, Y_OUTP[1])
rect("Metal2", -X_DUMP - 7.375, Y_OUTN[0], X_DUMP + 7.375, Y_OUTN[1])
for u in units.values():
    if u["row"] == "a":
        rect("Metal2", u["x"] - 0.925, u["collector"][0], u["x"] + 0.925, Y_OUTP[0] + 0.2)
    else:
        rect("Metal2", u["x"] - 0.925, Y_OUTN[1] - 0.2, u["x"] + 0.925, u["collector"][0])
for q in (qd1, qd2):
    rect("Metal2", q["x"][0] + 0.5, Y_OUTN[1] - 0.2, q["x"][1] - 0.5, q["collector"][0])

# ---- Base tracks (Metal3) in the channel ------------------------------------
# Each row has a near track under its bases and a far one reached by a
# Metal2 stub. The a tracks swap over at the axis: bp_a runs near on the
# left and far on the right, bn_a the other way round, so the two a bases
# see the same wiring.
def base_net(u):
    if u["row"] == "b":
        return "bp_b" if u["device"] == "qpb" else "bn_b"
    return "bp_a" if u["device"] == "qpa" else "bn_a"


def base_track(u):
    if u["row"] == "b":
        return Y_BB2 if base_net(u) == "bp_b" else Y_BB1
    near = (base_net(u) == "bp_a") == (u["x"] < 0)
    return Y_BA1 if near else Y_BA2


for u in units.values():
    track = base_track(u)
    x1, x2 = u["x"] - 0.925, u["x"] + 0.925
    if track in (Y_BA2, Y_BB2):
        rect("Metal2", x1, min(track[0], *u["base"]), x2, max(track[1], *u["base"]))
    vias("Via2", x1, track[0], x2, track[1])

X_CAP = X_ROW + 2.2
rect("Metal3", -X_CAP - 3.7, Y_BA1[0], -1.0, Y_BA1[1])
rect("Metal3", -X_ROW, Y_BA2[0], 0.4, Y_BA2[1])
rect("Metal3", -0.4, Y_BA2[0], 0.4, Y_BA1[1])
rect("Metal3", -0.4, Y_BA1[0], X_CAP + 3.7, Y_BA1[1])
rect("Metal3", 1.0, Y_BA2[0], X_ROW, Y_BA2[1])
# bp_a crosses on Metal4
vias("Via3", -1.9, Y_BA1[0], -1.0, Y_BA1[1])
rect("Metal4", -1.9, Y_BA2[0], -1.0, Y_BA1[1])
rect("Metal4", -1.9, Y_BA2[0], 1.9, Y_BA2[1])
vias("Via3", 1.0, Y_BA2[0], 1.9, Y_BA2[1])
rect("Metal3", -X_ROW, Y_BB1[0], X_ROW, Y_BB1[1])
rect("Metal3", -X_DUMP - 7.375, Y_BB2[0], X_DUMP + 7.375, Y_BB2[1])
for q in (qd1, qd2):
    rect("Metal2", q["x"][0] + 0.5, min(q["base"]), q["x"][1] - 0.5, Y_BB2[1])
    vias("Via2", q["x"][0] + 0.5, Y_BB2[0], q["x"][1] - 0.5, Y_BB2[1])

# ---- Emitters to the tails --------------------------------------------------
# A b unit drops on Metal5 straight from its emitter; an a unit leaves
# sideways to a lane beside the b unit below (right for P, left for N, so
# the mirror keeps) and drops there. Both land on Metal4 through Via4, over
# the switches' Metal3 risers.
def tail_of(u):
    return Y_TP if u["device"].startswith("qp") else Y_TN


for u in units.values():
    e, track = u["emitter"], tail_of(u)
    if u["row"] == "b":
        x1, x2 = e.left, e.right
    else:
        side = 1 if u["device"] == "qpa" else -1
        x1, x2 = sorted((u["x"] + side * LANE[0], u["x"] + side * LANE[1]))
        rect("Metal5", min(e.left, x1), e.bottom, max(e.right, x2), e.top)
    rect("Metal5", x1, track[0], x2, e.top)
    vias("Via4", x1, track[0], x2, track[1])

emitter_strap(qd1, -X_DUMP - 7.375, -X_DUMP + 2.0, Y_DMP[0])
emitter_strap(qd2, X_DUMP - 2.0, X_DUMP + 7.375, Y_DMP[0])
vias("Via3", -X_DUMP - 7.375, Y_DMP[0], -X_DUMP + 2.0, Y_DMP[1])
vias("Via3", X_DUMP - 2.0, Y_DMP[0], X_DUMP + 7.375, Y_DMP[1])

# ---- Neutralisation cmim at each end of the a row ---------------------------
# Metal5 plate on the near a track (bp_a on the left, bn_a on the right),
# TopMetal1 down to out_n
Y_CAP = sum(Y_BA1) / 2 - 1.55
for side in (-1, 1):
    cx = -X_CAP - 3.1 if side < 0 else X_CAP
    Frame(db.DTrans(db.DVector(cx, Y_CAP))).pcell("cmim", {"w": "3.1u", "l": "3.1u"})
    stack(cx - 0.5, Y_BA1[0], cx + 3.6, Y_BA1[1], 3, 5)
    rect("TopMetal1", cx + 0.34, Y_OUTN[0], cx + 2.86, Y_CAP + 2.86)
    stack(cx + 0.34, Y_OUTN[0], cx + 2.86, Y_OUTN[1], 2, 6)

# tail tracks
rect("Metal4", -X_ROW, Y_TP[0], X_ROW, Y_TP[1])
rect("Metal4", -X_ROW, Y_TN[0], X_ROW, Y_TN[1])
rect("Metal4", -X_DUMP - 7.375, Y_DMP[0], X_DUMP + 7.375, Y_DMP[1])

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
label("bp_a", "Metal3", -20.0, sum(Y_BA1) / 2)
label("bn_a", "Metal3", 20.0, sum(Y_BA1) / 2)
label("bp_b", "Metal3", 0, sum(Y_BB2) / 2)
label("bn_b", "Metal3", 0, sum(Y_BB1) / 2)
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

# ---- Pair routes --------------------------------------------------------------
# Each unit's emitter route (its Metal5 from the pad's Via4 to the landing's
# Via4 on the tail) and collector route (its Metal2 from the plate's Via1 to
# the bus), found and measured on the drawn shapes.
def drawn(layer):
    return db.Region(top.begin_shapes_rec(index[layer])).merged()


def cut_centre(cuts, box):
    found = cuts & db.Region(box.to_itype(layout.dbu))
    if found.is_empty():
        return None
    return found.bbox().to_dtype(layout.dbu).center()


def covered(metal, points):
    for a, b in zip(points, points[1:]):
        path = db.DBox(min(a.x, b.x) - 0.05, min(a.y, b.y) - 0.05, max(a.x, b.x) + 0.05, max(a.y, b.y) + 0.05)
        if not (db.Region(path.to_itype(layout.dbu)) - metal).is_empty():
            return False
    return True


metal5, metal2, via4, via1 = drawn("Metal5"), drawn("Metal2"), drawn("Via4"), drawn("Via1")
pads = {name: cut_centre(via4, u["emitter"]) for name, u in units.items()}
lengths = {}
for name, u in units.items():
    track = tail_of(u)
    strap = metal5.interacting(db.Region(db.DBox(pads[name], pads[name]).enlarged(0.05, 0.05).to_itype(layout.dbu)))
    others = [n for n, p in pads.items() if n != name and not strap.interacting(
        db.Region(db.DBox(p, p).enlarged(0.05, 0.05).to_itype(layout.dbu))).is_empty()]
    landing = cut_centre(via4 & strap, db.DBox(-RING[2], track[0], RING[2], track[1]))
    corner = db.DPoint(landing.x, pads[name].y) if landing else None
    if landing is None or strap.count() != 1 or others or not covered(strap, [pads[name], corner, landing]):
        sys.exit(f"{name}: the emitter route to its tail is broken or shared")
    bus = Y_OUTP[0] if u["row"] == "a" else Y_OUTN[1]
    plate = cut_centre(via1, db.DBox(u["x"] - 0.925, min(u["collector"]), u["x"] + 0.925, max(u["collector"])))
    end = db.DPoint(plate.x, bus) if plate else None
    if plate is None or not covered(metal2, [plate, end]):
        sys.exit(f"{name}: the collector route to its bus is broken")
    lengths[name] = (abs(pads[name].x - landing.x) + abs(pads[name].y - landing.y), abs(plate.y - bus))

emitter_windows = db.Region(top.begin_shapes_rec(layout.layer(33, 0)))
print("pair devices: emitter centroid (um); routes on the drawn metal (um), emitter to tail / collector to bus")
worst = 0.0
for device in ("qpa", "qpb", "qna", "qnb"):
    mine = [v for n, v in lengths.items() if units[n]["device"] == device]
    spread = [max(v[i] for v in mine) - min(v[i] for v in mine) for i in (0, 1)]
    worst = max(worst, *spread)
    windows = [cut_centre(emitter_windows, u["emitter"]) for u in units.values() if u["device"] == device]
    cx, cy = (round(sum(getattr(p, a) for p in windows) / len(windows), 3) + 0.0 for a in "xy")
    print(f"  {device}  {len(mine)} units  centroid {cx:6.3f}, {cy:6.3f}  routes {mine[0][0]:6.2f} / {mine[0][1]:5.2f}"
          f"  largest difference {spread[0]:.3f} / {spread[1]:.3f}")
if worst > 0.001:
    sys.exit("pair units of one device with unequal routes")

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
