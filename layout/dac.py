"""Threshold DAC of the ZCS timer: common-centroid PMOS array, switches, inverters and R_L."""

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "urpm": (79, 20),
    "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dac")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
label_index = {name: layout.layer(*number) for name, number in LABELS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(text, x, y, layer="met1"):
    top.shapes(label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def licon_column(x, y1, y2):
    """Diffusion contacts up a column, 0.34 um pitch, centres from y1 to at most y2."""
    y = y1
    while y <= y2 + 1e-6:
        square("licon", x, y, 0.17)
        y += 0.34


def mcon(x, y):
    square("mcon", x, y, 0.17)


def via(x, y):
    square("via", x, y, 0.15)


def poly_head(x, y):
    """Poly contact with its li1 island and the mcon up to met1."""
    square("poly", x, y, 0.37)
    square("licon", x, y, 0.17)
    square("npc", x, y, 0.37)
    square("li", x, y, 0.33)
    mcon(x, y)


def hline(y, x1, x2, layer="met1", width=0.3):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vline(x, y1, y2, layer="met2", width=0.3):
    box(layer, x - width / 2, y1, x + width / 2, y2)


# Current-source array
# Every column is one diffusion stripe through four gate rows: a 3.5/1 um cascode at each end
# and two units of 3.5/20 um between them, whose sources share the contact region M. A unit's
# drain meets its cascode's source in a 0.4 um gap with no contact, and the cascodes' drains
# are the contact regions T (top) and B (bottom). A pair column has both units on one net, a
# split column its upper unit on one net and its lower one on another.

PITCH = 4.1
X_FIRST = 3.0
Y_B = (0.0, 2.0)
Y_CASCODE_LOWER = (2.0, 3.0)
Y_LOWER = (3.4, 23.4)
Y_UPPER = (25.0, 45.0)
Y_CASCODE_UPPER = (45.4, 46.4)
Y_T = (46.4, 49.2)
GATE_ROWS = (Y_CASCODE_LOWER, Y_LOWER, Y_UPPER, Y_CASCODE_UPPER)
TRACKS = {
    "T": {"ub3": 46.9, "ub2": 47.4, "ub1": 47.9, "ub0": 48.4, "VDD": 48.9},
    "M": {"VDD": 24.2},
    "B": {"VDD": 0.3, "uz": 0.8, "ub2": 1.3, "ub3": 1.8},
}
CONTACTS = {"T": (46.6, 49.055), "M": (23.64, 24.76), "B": (0.15, 1.86)}

# One side of the array from the centre outwards; the other side mirrors it. The bias
# diode's columns are 6% wider, as in the schematic.
SIDE = [
    ("pair", "ub2", 3.5), ("pair", "ub3", 3.5), ("pair", "IBIAS", 3.71),
    ("pair", "ub3", 3.5), ("dummy", "VDD", 1.0),
]
CENTRE = [("split", "ub1/uz", 3.5), ("split", "ub0/uz", 3.5), ("split", "ub1/uz", 3.5)]
COLUMNS = list(reversed(SIDE)) + CENTRE + SIDE

# N-tap islands in the M region, in four widened gaps placed symmetrically, keep every
# p-diffusion within 15 um of a well tap (latch-up) on gate rows 20 um long.
TAP_BEFORE = (3, 6, 7, 10)
TAP_GAP = 1.0

# everything right of the array sits 16.2 um further right than beside the first, narrower array
DX = 16.2
BUS = {"ub0": 59.8, "ub1": 60.5, "ub2": 61.2, "ub3": 61.9, "uz": 62.6, "VDD": 63.3}


def column_x(column):
    return X_FIRST + PITCH * column + TAP_GAP * sum(1 for before in TAP_BEFORE if column >= before)


x_last = column_x(len(COLUMNS) - 1)
for column, (kind, net, width) in enumerate(COLUMNS):
    x = column_x(column)
    box("diff", x - width / 2, Y_B[0], x + width / 2, Y_T[1])
    box("psdm", x - width / 2 - 0.3, Y_B[0] - 0.125, x + width / 2 + 0.3, Y_T[1] + 0.125)
    top_net, _, bottom_net = net.partition("/")
    spread = 1.0 if width > 2 else 0.0
    for region, name in zip("TMB", (top_net, "VDD", bottom_net or top_net)):
        first, last = CONTACTS[region]
        for offset in (-spread, 0.0, spread):
            licon_column(x + offset, first, last)
        li_end = max(first + 0.34 * int((last - first) / 0.34 + 1e-6), max(TRACKS[region].values()))
        box("li", x - spread - 0.165, first - 0.085, x + spread + 0.165, li_end + 0.085)
        if name != "IBIAS":
            mcon(x, TRACKS[region][name])

    # The diode's drains have no track. Each reaches its cascode row through a poly contact
    # in the widened gap beside the column, so the diode's 40 nA runs along the cascode poly,
    # with a drop of well under 1 mV.
    if net == "IBIAS":
        side = 1 if column + 1 in TAP_BEFORE else -1
        gap_x = (x + column_x(column + side)) / 2
        for (y1, y2), edge in ((Y_CASCODE_LOWER, CONTACTS["B"][1]), (Y_CASCODE_UPPER, CONTACTS["T"][0])):
            y = (y1 + y2) / 2
            square("licon", gap_x, y, 0.17)
            square("npc", gap_x, y, 0.37)
            box("li", x + side * (spread - 0.165), edge, gap_x + side * 0.165, y + 0.165 * (1 if edge < y else -1))

    # A dummy's gap between unit and cascode is contacted and tied to its end region, so that
    # both its devices are shorted and drop out of LVS.
    if kind == "dummy":
        for gap, end in ((Y_LOWER[0] - 0.2, CONTACTS["B"][0]), (Y_UPPER[1] + 0.2, CONTACTS["T"][1])):
            square("licon", x, gap, 0.17)
            box("li", x - 0.165, gap - 0.085, x + 0.165, gap + 0.085)
            box("li", x - 0.165, gap, x + 0.165, end)

# gate rows, contacted at the left end
POLY_LEFT = X_FIRST - COLUMNS[0][2] / 2 - 0.785
POLY_RIGHT = x_last + COLUMNS[-1][2] / 2 + 0.785
GATE_CONTACT = POLY_LEFT + 0.185
for y1, y2 in GATE_ROWS:
    box("poly", POLY_LEFT, y1, POLY_RIGHT, y2)
    box("npc", POLY_LEFT, y1, GATE_CONTACT + 0.185, y2)
    licon_column(GATE_CONTACT, y1 + 0.185, y2 - 0.185)
    box("li", GATE_CONTACT - 0.165, y1 + 0.1, GATE_CONTACT + 0.165, y2 - 0.1)
    y = y1 + 0.3
    while y <= y2 - 0.3 + 1e-6:
        mcon(GATE_CONTACT, y)
        y += 0.5
vline(GATE_CONTACT, Y_CASCODE_LOWER[0] + 0.1, Y_CASCODE_UPPER[1] - 0.1, "met1")
label("IBIAS", GATE_CONTACT, 8.0)

# horizontal tracks on met1, each to its own bus line on met2
bus_span = {net: [] for net in BUS}
for region, tracks in TRACKS.items():
    for name, y in tracks.items():
        hline(y, X_FIRST - COLUMNS[0][2] / 2 - 0.1, BUS[name] + 0.2)
        via(BUS[name], y)
        bus_span[name].append(y)

box("lvtn", POLY_LEFT, Y_B[0] - 0.3, POLY_RIGHT, Y_T[1] + 0.3)

for before in TAP_BEFORE:
    x = (column_x(before - 1) + column_x(before)) / 2
    box("tap", x - 0.21, Y_LOWER[1] + 0.3, x + 0.21, Y_UPPER[0] - 0.3)
    box("nsdm", x - 0.335, Y_LOWER[1] + 0.175, x + 0.335, Y_UPPER[0] - 0.175)
    licon_column(x, Y_LOWER[1] + 0.5, Y_UPPER[0] - 0.5)
    box("li", x - 0.165, Y_LOWER[1] + 0.415, x + 0.165, Y_UPPER[0] - 0.415)
    mcon(x, TRACKS["M"]["VDD"])

# Steering switches
# One diffusion a group: VTH contact, switch to VTH, drain node, switch to VSS, VSS contact.
# The gates jog over the drain column to their contacts above and below the diffusion.

XA, XB, XC = 49.0 + DX, 49.72 + DX, 50.44 + DX
GROUPS = [("ub3", 3.3, 8.0), ("ub2", 13.0, 4.0), ("uz", 18.7, 3.0), ("ub1", 26.2, 2.0), ("ub0", 29.9, 1.0)]
INVERTERS = {}
for net, y0, width in GROUPS:
    y1 = y0 + width
    box("diff", XA - 0.145, y0, XC + 0.145, y1)
    for x in (XA, XB, XC):
        licon_column(x, y0 + 0.145, y1 - 0.145)
    box("li", XB - 0.165, y0 + 0.06, XB + 0.165, y1 - 0.06)

    # switch to VTH, contact above
    box("poly", XA + 0.185, y0 - 0.13, XA + 0.535, y1 + 0.71)
    box("poly", XA + 0.185, y1 + 0.34, XB + 0.185, y1 + 0.71)
    poly_head(XB, y1 + 0.525)

    # switch to VSS, contact below
    box("poly", XB + 0.185, y0 - 0.71, XB + 0.535, y1 + 0.13)
    box("poly", XB - 0.185, y0 - 0.71, XB + 0.535, y0 - 0.34)
    poly_head(XB, y0 - 0.525)

    # drain node to its bus line
    middle = y0 + width / 2
    mcon(XB, middle)
    hline(middle, BUS[net] - 0.2, XB + 0.2)
    via(BUS[net], middle)
    bus_span[net].append(middle)
    INVERTERS[net] = (y0, y1, middle)

box("li", XA - 0.165, 2.0 - 0.165, XA + 0.165, GROUPS[-1][1] + GROUPS[-1][2] - 0.06)
box("li", XC - 0.165, GROUPS[0][1] + 0.06, XC + 0.165, GROUPS[-1][1] + GROUPS[-1][2] - 0.06)

for net, span in bus_span.items():
    vline(BUS[net], min(span) - 0.2, max(span) + 0.2)

# Code inverters
# PMOS in the well beside the switches, NMOS outside it; the gate contacts sit on the
# CODE line below each group and the drains reach the complement line above it.

XP_SOURCE, XP_GATE, XP_DRAIN = 52.0 + DX, 52.685 + DX, 53.37 + DX
XN_DRAIN, XN_GATE, XN_SOURCE = 55.6 + DX, 55.86 + DX, 56.12 + DX
for bit in range(4):
    y0, y1, middle = INVERTERS[f"ub{bit}"]
    low, high = y0 - 0.525, y1 + 0.525

    # PMOS, W/L = 0.84/1
    box("diff", XP_SOURCE - 0.145, middle - 0.42, XP_DRAIN + 0.145, middle + 0.42)
    for x in (XP_SOURCE, XP_DRAIN):
        square("licon", x, middle - 0.17, 0.17)
        square("licon", x, middle + 0.17, 0.17)
    box("poly", XP_GATE - 0.5, low - 0.185, XP_GATE + 0.5, middle + 0.55)
    square("licon", XP_GATE, low, 0.17)
    square("npc", XP_GATE, low, 0.37)
    square("li", XP_GATE, low, 0.33)
    mcon(XP_GATE, low)
    box("li", XP_DRAIN - 0.165, middle - 0.255, XP_DRAIN + 0.165, high + 0.085)
    mcon(XP_DRAIN, high)

    # NMOS, W/L = 0.42/0.15
    box("diff", XN_DRAIN - 0.145, middle - 0.21, XN_SOURCE + 0.145, middle + 0.21)
    square("licon", XN_DRAIN, middle, 0.17)
    square("licon", XN_SOURCE, middle, 0.17)
    box("poly", XN_GATE - 0.075, low - 0.185, XN_GATE + 0.075, middle + 0.34)
    box("poly", XN_DRAIN - 0.185, low - 0.185, XN_GATE + 0.075, low + 0.185)
    poly_head(XN_DRAIN, low)
    box("li", XN_DRAIN - 0.165, middle - 0.085, XN_DRAIN + 0.165, high + 0.085)
    mcon(XN_DRAIN, high)

    # CODE in, complement out
    hline(low, XB - 0.2, XN_SOURCE + 0.6)
    label(f"CODE{bit}", XN_SOURCE + 0.4, low)
    hline(high, XB - 0.2, XN_DRAIN + 0.2)

# N0 switches: the one to VTH always on, the one to VSS always off
y0, y1, middle = INVERTERS["uz"]
hline(y1 + 0.525, XB - 0.2, XN_SOURCE + 0.2)
mcon(XC, y1 + 0.525)
mcon(XN_SOURCE, y1 + 0.525)
label("VSS", XN_SOURCE, y1 + 0.525)
hline(y0 - 0.525, XB - 0.2, XP_SOURCE + 0.2)
mcon(XP_SOURCE, y0 - 0.525)
label("VDD", XP_SOURCE - 0.3, y0 - 0.525)

box("psdm", XA - 0.27, 2.0, XP_DRAIN + 0.27, 32.0)
box("lvtn", XA - 0.5, 2.0, XP_DRAIN + 0.5, 32.0)
box("nsdm", XN_DRAIN - 0.27, 2.0, XN_SOURCE + 0.27, 32.0)
box("lvtn", XN_DRAIN - 0.3, 2.0, XN_SOURCE + 0.3, 32.0)

# Wells and rings
# The n-tap ring ties the well to VDD; the p-tap ring around the block is VSS.


def tap_ring(x1, y1, x2, y2, implant):
    """Tap ring whose tap centreline is the rectangle given, 0.41 um wide, on li1."""
    for side in ((x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1, x1, y2), (x2, y1, x2, y2)):
        sx1, sy1, sx2, sy2 = side
        box("tap", sx1 - 0.205, sy1 - 0.205, sx2 + 0.205, sy2 + 0.205)
        box(implant, sx1 - 0.33, sy1 - 0.33, sx2 + 0.33, sy2 + 0.33)
        box("li", sx1 - 0.165, sy1 - 0.165, sx2 + 0.165, sy2 + 0.165)
        if sy1 == sy2:
            x = sx1 + 0.3
            while x <= sx2 - 0.3:
                square("licon", x, sy1, 0.17)
                x += 0.34
        else:
            y = sy1 + 0.3
            while y <= sy2 - 0.3:
                square("licon", sx1, y, 0.17)
                y += 0.34


NWELL = (-1.0, -0.95, 54.9 + DX, Y_T[1] + 2.9)
box("nwell", *NWELL)
tap_ring(NWELL[0] + 0.4, NWELL[1] + 0.4, NWELL[2] - 0.4, NWELL[3] - 0.4, "nsdm")
box("li", XP_SOURCE - 0.165, 2.0, XP_SOURCE + 0.165, NWELL[3] - 0.4)
vline(BUS["VDD"], NWELL[1] + 0.15, min(bus_span["VDD"]))
hline(NWELL[1] + 0.4, BUS["VDD"] - 0.2, BUS["VDD"] + 0.8)
via(BUS["VDD"], NWELL[1] + 0.4)
mcon(BUS["VDD"] + 0.5, NWELL[1] + 0.4)

# R_L
# Four segments of res_xhigh_po between five dummies, laid horizontally under the well.
# Heads follow the kit's 0.69 um device: a 0.19 by 2 um contact slot at each end.

RES_LENGTH = 70.5
HEAD = 2.08
RES_LEFT = 0.0
RES_RIGHT = RES_LEFT + RES_LENGTH + 2 * HEAD
RES_PITCH = 1.17
RES_TOP = -3.635
SEGMENTS = ["dummy", "R0", "dummy", "R1", "dummy", "R2", "dummy", "R3", "dummy"]
RING = (-2.2, -14.8, 76.2, NWELL[3] + 1.4)
centres = [RES_TOP - RES_PITCH * row for row in range(len(SEGMENTS))]
for name, y in zip(SEGMENTS, centres):
    box("poly", RES_LEFT, y - 0.345, RES_RIGHT, y + 0.345)
    box("polyres", RES_LEFT + HEAD, y - 0.345, RES_RIGHT - HEAD, y + 0.345)
    box("npc", RES_LEFT - 0.095, y - 0.44, RES_RIGHT + 0.095, y + 0.44)
    for x in (RES_LEFT, RES_RIGHT - HEAD - 0.08):
        box("licon", x + 0.08, y - 0.095, x + 2.08, y + 0.095)
        box("li", x, y - 0.345, x + 2.16, y + 0.345)
    if name == "dummy":
        box("li", RING[0], y - 0.345, RES_LEFT, y + 0.345)
        box("li", RES_RIGHT, y - 0.345, RING[2], y + 0.345)
box("psdm", RES_LEFT - 0.11, centres[-1] - 0.455, RES_RIGHT + 0.11, centres[0] + 0.455)
box("urpm", RES_LEFT - 0.2, centres[-1] - 0.635, RES_RIGHT + 0.2, centres[0] + 0.635)
row = {name: y for name, y in zip(SEGMENTS, centres)}

# series joins: R0-R1 and R2-R3 on the left, R1-R2 on the right, R3 to VSS
JOIN_LEFT = RES_LEFT + 0.95
JOIN_RIGHT = RES_RIGHT - 1.1
for upper, lower, x in (("R0", "R1", JOIN_LEFT), ("R2", "R3", JOIN_LEFT), ("R1", "R2", JOIN_RIGHT)):
    vline(x, row[lower] - 0.15, row[upper] + 0.15, "met1")
    mcon(x, row[upper])
    mcon(x, row[lower])
box("li", RES_RIGHT, row["R3"] - 0.345, RING[2], row["R3"] + 0.345)

# VTH from the switch column down to R0
VTH_X = 48.3 + DX
VTH_Y = -2.2
mcon(XA, 2.0)
hline(2.0, VTH_X - 0.2, XA + 0.2)
via(VTH_X, 2.0)
vline(VTH_X, VTH_Y - 0.2, 2.2)
via(VTH_X, VTH_Y)
hline(VTH_Y, VTH_X - 0.2, JOIN_RIGHT + 0.15)
vline(JOIN_RIGHT, row["R0"] - 0.15, VTH_Y, "met1")
mcon(JOIN_RIGHT, row["R0"])
label("VTH", 70.0, VTH_Y)

tap_ring(*RING, "psdm")
box("li", XN_SOURCE - 0.165, 2.0, XN_SOURCE + 0.8, RING[3])

# p-tap beside the NMOS column, which is far from the ring
box("tap", XN_SOURCE + 0.43, 2.0, XN_SOURCE + 0.84, 32.0)
box("psdm", XN_SOURCE + 0.305, 1.875, XN_SOURCE + 0.965, 32.125)
licon_column(XN_SOURCE + 0.635, 2.3, 31.7)
box("boundary", RING[0] - 0.5, RING[1] - 0.5, RING[2] + 0.5, RING[3] + 0.5)

layout.write(sys.argv[1])
