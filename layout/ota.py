# ----------------------------------------------------------------------------
# ota.py  --  integrator OTA layout, folded cascode
# ----------------------------------------------------------------------------
#
# Usage: ota.py OUT.gds [--png doc/ota_layout.png]
#
# Rows of devices on a lane grid of 0.40 um, symmetric about lane 0, in the
# order of the signal: the load at the top, the folding NMOS in the middle,
# the input pair and its tail source at the bottom. Every contact column and
# gate pad is a met1 stub on its lane; stubs end on met2 tracks in the
# channels between rows; met1 spines on free lanes carry nets across rows.
# The MIM capacitors stand in a column on the right, their top plates
# reached from the tracks of their nets.
#
#     ch0  VDDA
#     row0 XML  ABBA, dummies            well VDDA
#     ch1  load_left/right, mirror
#     row1 XMB6 | XMP1 | XMP2            well VDDA      XCO
#     ch2  OUT, mirror, cascode_p/n
#     row2 XMB2 | XMC1 | XMC2 | XMB5 XMB4
#     ch3  fold, VSS, bias_n                            XCN
#     row3 XMN  ABBA, dummies
#     ch4  bias_n
#     row4 XMN  BAAB, dummies
#     ch5  fold, VSS, bias_n                            XCI
#     row5 XMI1 | XMI2 || XMB8           well tail || well cascode_in
#     ch6  pair_left/right, cascode_in
#     row6 XM1/XM2  ABBA, dummies        well tail
#     ch7  tail, INP, INN
#     row7 XMB0 XMB1 XMT XMB3 | XMB7     well VDDA      XCB
#     ch8  IBIAS, VDDA

import argparse
import os
import math
import klayout.db as db

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)

LANE = 0.40        # lane pitch
TRACK = 0.48       # met2 track pitch
MARGIN = 0.45      # row envelope to first track
CONTACTED = 0.28   # licon 0.17 and 0.055 to gate each side (licon.11)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota")


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(
        snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def X(lane):
    return lane * LANE


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

class Strip:
    """One diffusion strip: contact columns and gates on alternate lanes.
    items alternate column, gate, column ...; exits: u(p), d(own), b(oth).
    Columns are whole lanes apart, at least l + 0.30; with an odd number
    the gate pad sits on the lane left of the gate's centre. A gate beside
    a column of a net in tight moves against it, leaving that column the
    shortest contacted diffusion and the slack to the column across; its
    pad takes the lane farthest from that column that stays on the gate."""

    def __init__(self, kind, lane, w, l, items, exits, lvt=False, tight=()):
        self.kind, self.lane, self.w, self.l = kind, lane, w, l
        self.items, self.exits, self.lvt = items.split(), exits.split(), lvt
        self.tight = set(tight)
        self.pitch = math.ceil((l + 0.30) / LANE - 1e-9)
        assert len(self.items) == len(self.exits) and len(self.items) % 2 == 1

    def pull(self, i):
        """-1 or +1 when the gate at item i moves left or right, else 0."""
        a, b = self.items[i - 1] in self.tight, self.items[i + 1] in self.tight
        return -1 if a and not b else 1 if b and not a else 0

    def gate_x(self, i):
        """Centre of the gate at item i."""
        left = X(self.lane + (i // 2) * self.pitch)
        right = left + self.pitch * LANE
        return {-1: left + CONTACTED / 2 + self.l / 2,
                1: right - CONTACTED / 2 - self.l / 2,
                0: (left + right) / 2}[self.pull(i)]

    def pad_lane(self, i):
        first = self.lane + (i // 2) * self.pitch
        lane = first + self.pitch // 2
        if self.pull(i):
            xg = self.gate_x(i)
            fits = [k for k in range(first + 1, first + self.pitch)
                    if xg - self.l / 2 <= X(k) - 0.165 and X(k) + 0.165 <= xg + self.l / 2]
            lane = max(fits) if self.pull(i) < 0 else min(fits)
        return lane

    def lanes(self):
        # (net, lane, exit, is_gate)
        out = []
        for i, (net, ex) in enumerate(zip(self.items, self.exits)):
            lane = self.pad_lane(i) if i % 2 else self.lane + (i // 2) * self.pitch
            out.append((net, lane, ex, i % 2 == 1))
        return out

    def span(self):
        return X(self.lane) - 0.145, X(self.lanes()[-1][1]) + 0.145

    def box(self, y0):
        return self.span()[0], y0, self.span()[1], y0 + self.w

    def draw(self, y0):
        """Draws at diffusion bottom y0; returns terminals (net, lane, exit, ylo, yhi)."""
        w, l = self.w, self.l
        x1, x2 = self.span()
        box(DIFF, x1, y0, x2, y0 + w)
        if self.lvt:
            box(LVTN, x1 - 0.18, y0 - 0.18, x2 + 0.18, y0 + w + 0.18)
        terms = []
        for i, (net, lane, ex, gate) in enumerate(self.lanes()):
            x = X(lane)
            if gate:
                xg = self.gate_x(i)
                assert xg - l / 2 <= x - 0.165 and x + 0.165 <= xg + l / 2, ("pad off gate", net, lane)
                yc = y0 + w + 0.33 if ex == "u" else y0 - 0.33
                box(POLY, xg - l / 2, y0 - 0.13, xg + l / 2, y0 + w + 0.13)
                box(POLY, xg - l / 2, min(yc, y0), xg + l / 2, max(yc, y0 + w))
                box(POLY, x - 0.165, yc - 0.135, x + 0.165, yc + 0.135)
                box(NPC, x - 0.185, yc - 0.185, x + 0.185, yc + 0.185)
                box(LICON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
                box(LI, x - 0.085, yc - 0.175, x + 0.085, yc + 0.175)
                box(MCON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
                lo, hi = yc - 0.145, yc + 0.145
                if ex == "b":
                    hi = y0 + w + 0.3
                box(MET1, x - 0.115, lo, x + 0.115, hi)
                terms.append((net, lane, ex, lo, hi))
            else:
                terms.append((net, lane, ex) + column(x, y0, w))
        return terms


def column(x, y0, w):
    """Contact column: licon, li, mcon, met1; returns the met1 span."""
    n = max(1, int((w - 0.12 + 0.17) / 0.34 + 1e-9))
    ys = snap(y0 + (w - (2 * n - 1) * 0.17) / 2)
    for i in range(n):
        box(LICON, x - 0.085, ys + i * 0.34, x + 0.085, ys + i * 0.34 + 0.17)
    lo, hi = ys - 0.09, ys + (2 * n - 1) * 0.17 + 0.09
    box(LI, x - 0.085, lo, x + 0.085, hi)
    m = max(1, int((hi - lo + 0.19) / 0.36 + 1e-9))
    ms = snap((lo + hi) / 2 - (m * 0.36 - 0.19) / 2)
    for i in range(m):
        box(MCON, x - 0.085, ms + i * 0.36, x + 0.085, ms + i * 0.36 + 0.17)
    lo, hi = ms - 0.06, ms + m * 0.36 - 0.19 + 0.06
    box(MET1, x - 0.115, lo, x + 0.115, hi)
    return lo, hi


class Taps:
    """Substrate or well taps, one contact per lane."""

    def __init__(self, kind, lane1, lane2, net, exit):
        self.kind, self.lane1, self.lane2, self.net, self.exit = kind, lane1, lane2, net, exit
        self.w = 0.5

    def lanes(self):
        return [(self.net, lane, self.exit, False) for lane in range(self.lane1, self.lane2 + 1)]

    def box(self, y0):
        return X(self.lane1) - 0.205, y0, X(self.lane2) + 0.205, y0 + self.w

    def draw(self, y0):
        x1, y1, x2, y2 = self.box(y0)
        box(TAP, x1, y1, x2, y2)
        box(NSDM if self.kind == "ntap" else PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        return [(self.net, lane, self.exit) + column(X(lane), y0, self.w) for lane in range(self.lane1, self.lane2 + 1)]


class Row:
    """Strips and taps side by side, bottoms aligned."""

    def __init__(self, name, parts):
        self.name, self.parts = name, parts
        self.strips = [p for p in parts if isinstance(p, Strip)]
        self.w = max(p.w for p in parts)

    def lanes(self):
        return [t for p in self.parts for t in p.lanes()]

    def height(self):
        return self.w + 2 * 0.52

    def draw(self, y):
        y0 = self.y0 = y + 0.52
        terms = [t for p in self.parts for t in p.draw(y0)]
        x1 = min(s.span()[0] for s in self.strips)
        x2 = max(s.span()[1] for s in self.strips)
        kind = self.strips[0].kind
        box(PSDM if kind == "p" else NSDM, x1 - 0.125, y0 - 0.125, x2 + 0.125, y0 + self.w + 0.125)
        return terms

    def bbox(self, parts=None):
        bs = [p.box(self.y0) for p in (parts or self.parts)]
        return (min(b[0] for b in bs), min(b[1] for b in bs),
                max(b[2] for b in bs), max(b[3] for b in bs))


def well(*boxes):
    """One n-well over diffusion boxes, 0.18 around them."""
    box(NWELL, min(b[0] for b in boxes) - 0.18, min(b[1] for b in boxes) - 0.18,
        max(b[2] for b in boxes) + 0.18, max(b[3] for b in boxes) + 0.18)


# ----------------------------------------------------------------------------
# Placement, top to bottom
# ----------------------------------------------------------------------------

# Pairs of fingers share their drain: A is "gate drain gate source" of the
# left device, B of the right one.
def pairs(pattern, source, gates, drains):
    items, exits = [], []
    for d in pattern:
        k = "AB".index(d)
        items += [gates[k][0], drains[k][0], gates[k][0], source[0]]
        exits += [gates[k][1], drains[k][1], gates[k][1], source[1]]
    return items, exits


def interdigitated(kind, lane, w, l, pattern, source, gates, drains, dummy, lvt, tight=()):
    """Source column, dummy finger, the pairs, dummy finger, source column."""
    items, exits = pairs(pattern, source, gates, drains)
    items = [source[0], dummy[0], source[0]] + items + [dummy[0], source[0]]
    exits = [source[1], dummy[1], source[1]] + exits + [dummy[1], source[1]]
    return Strip(kind, lane, w, l, " ".join(items), " ".join(exits), lvt, tight)


# fold nodes: shortest contacted diffusion wherever they meet a gate
FOLD = ("fold_left", "fold_right")


# load mirror XML1/XML2: 4 x 4.5/0.75 each
load = Row("load", [
    Taps("ntap", -19, -18, "VDDA", "b"),
    interdigitated("p", -15, 4.5, 0.75, "ABBA", ("VDDA", "u"),
                   [("mirror", "d"), ("mirror", "d")],
                   [("load_left", "d"), ("load_right", "d")], ("VDDA", "u"), True),
    Taps("ntap", 18, 19, "VDDA", "b")])

# load cascodes XMP1/XMP2: 4 x 8/1, drains inside; XMB6 diode 3/4
cascode_load = Row("cascode_load", [
    Taps("ntap", -40, -39, "VDDA", "u"),
    Strip("p", -36, 3, 4, "VDDA cascode_p cascode_p", "u d d", lvt=True),
    Strip("p", -18, 8, 1, "load_left cascode_p mirror cascode_p load_left cascode_p mirror cascode_p load_left",
          "u d b d u d b d u", lvt=True),
    Strip("p", 2, 8, 1, "load_right cascode_p OUT cascode_p load_right cascode_p OUT cascode_p load_right",
          "u d d d u d d d u", lvt=True),
    Taps("ntap", 21, 22, "VDDA", "u")])

# fold cascodes XMC1/XMC2: 8 x 6/0.5, drains inside; sink reference XMB2
# 2 x 7.4/3; XMB5 13.2/3; XMB4 0.45/1
FC = "fold_left cascode_n mirror cascode_n " * 4 + "fold_left"
FCX = "d u u u " * 4 + "d"
cascode_n = Row("cascode_n", [
    Taps("ptap", -53, -52, "VSS", "d"),
    Strip("n", -49, 7.4, 3, "VSS bias_n bias_n bias_n VSS", "d d d d d"),
    Strip("n", -19, 6, 0.5, FC, FCX, tight=FOLD),
    Strip("n", 3, 6, 0.5, FC.replace("fold_left", "fold_right").replace("mirror", "OUT"), FCX, tight=FOLD),
    Strip("n", 27, 13.2, 3, "VSS bias_n cascode_p", "d d u"),
    Strip("n", 41, 0.45, 1, "VSS cascode_n cascode_n", "d u u"),
    Taps("ptap", 48, 49, "VSS", "d")])


# folding sinks XMN1/XMN2: 2 rows of 4 x 12/3 each, ABBA above and BAAB
# below so that both fold nets run the same length; each row's drains
# reach only its outer channel, the fold spines join the two. Drains
# 0.28 long; the sources take the 0.92 that the lane grid leaves.
def sinks(name, up, pattern):
    v = "u" if up else "d"
    return Row(name, [
        Taps("ptap", -49, -48, "VSS", "b"),
        interdigitated("n", -45, 12, 3, pattern, ("VSS", v),
                       [("bias_n", "b"), ("bias_n", "b")],
                       [("fold_left", v), ("fold_right", v)], ("VSS", v), False, FOLD),
        Taps("ptap", 48, 49, "VSS", "b")])


sinks_upper = sinks("sinks_upper", True, "ABBA")
sinks_lower = sinks("sinks_lower", False, "BAAB")

# input cascodes XMI1/XMI2: 8 x 8/0.5, drains inside, on odd lanes clear
# of the pair's drains; XMB8 4 x 10/0.5 in its own well
IC = "pair_left cascode_in fold_left cascode_in " * 4 + "pair_left"
ICX = "d d u d " * 4 + "d"
xmi1 = Strip("p", -19, 8, 0.5, IC, ICX, lvt=True, tight=FOLD)
xmi2 = Strip("p", 3, 8, 0.5, IC.replace("left", "right"), ICX, lvt=True, tight=FOLD)
xmb8 = Strip("p", 25, 10, 0.5, "cascode_in VSS VSS VSS cascode_in VSS VSS VSS cascode_in",
             "d u u u d u u u d", lvt=True)
xmb8_taps = Taps("ntap", 36, 37, "cascode_in", "d")
cascode_in = Row("cascode_in", [xmi1, xmi2, xmb8, xmb8_taps])

# input pair XM1/XM2: 20 x 10/0.5 each, ABBA five times
pair = Row("pair", [
    Taps("ntap", -46, -45, "tail", "b"),
    interdigitated("p", -42, 10, 0.5, "ABBA" * 5, ("tail", "d"),
                   [("INP", "d"), ("INN", "d")],
                   [("pair_left", "u"), ("pair_right", "u")], ("tail", "d"), True),
    Taps("ntap", 45, 46, "tail", "d")])

# IBIAS mirror, 4/1 fingers: XMB0 diode, XMB1 x2, tail XMT x20, XMB3;
# XMB7 2/1 apart
MIRROR = "IBIAS VDDA bias_n VDDA " + "tail VDDA " * 10 + "cascode_n"
MIRRORX = "d d u d " + "u d " * 10 + "u"
tail_source = Row("tail_source", [
    Taps("ntap", -56, -55, "VDDA", "d"),
    Strip("p", -52, 4, 1, " IBIAS ".join(MIRROR.split()), " d ".join(MIRRORX.split()), lvt=True),
    Strip("p", 48, 2, 1, "VDDA IBIAS cascode_in", "d d u", lvt=True),
    Taps("ntap", 55, 56, "VDDA", "d")])

ROWS = [load, cascode_load, cascode_n, sinks_upper, sinks_lower, cascode_in, pair, tail_source]

# spines: net, lane, first channel, last channel (channel i is above row i)
SPINES = [("VDDA", -60, 0, 8),
          ("fold_left", -7, 3, 5), ("fold_right", 7, 3, 5),
          ("cascode_n", 57, 2, 4), ("cascode_n", 57, 4, 7),
          ("bias_n", -44, 5, 7),
          ("cascode_in", 52, 6, 7), ("cascode_in", 52, 5, 6)]

EDGE = 62          # ports
DROP = 63          # top plate drops
PLATE = 66         # bottom plate vias

# tap stripes along channels, for the latch-up distance: channel, kind,
# net, lanes, side; contacts where the net's stubs from that side cross
TAPH = 0.7
STRIPES = [(3, "ptap", "VSS", -50, 50, "bottom"),
           (5, "ptap", "VSS", -50, 50, "top"),
           (6, "ntap", "tail", -46, 19, "bottom"),
           (8, "ntap", "VDDA", -56, 56, "top")]

# ports on the tracks: net, channel, lane
PORTS = [("VDDA", 0, -EDGE), ("OUT", 2, EDGE), ("VSS", 5, -EDGE),
         ("INP", 7, -EDGE), ("INN", 7, EDGE), ("IBIAS", 8, -EDGE)]

# capacitors: name, side, top plate net and channel, bottom plate net
CAPS = [("XCO", 19.21, "OUT", 2, "VSS"),
        ("XCN", 11.0, "cascode_n", 4, "VSS"),
        ("XCI", 11.0, "cascode_in", 5, "VSS"),
        ("XCB", 22.0, "IBIAS", 8, "VDDA")]

# bottom plates: net, channel of each via
PLATES = [("VSS", 3), ("VSS", 5), ("VDDA", 8)]


# ----------------------------------------------------------------------------
# Channels: met2 tracks, met1 stubs
# ----------------------------------------------------------------------------

def channels():
    n = len(ROWS) + 1
    above = [[] for _ in range(n)]     # stubs from the row above: (net, lane)
    below = [[] for _ in range(n)]     # stubs from the row below
    extra = [[] for _ in range(n)]     # lanes reached without a stub
    for r, row in enumerate(ROWS):
        for net, lane, ex, _ in row.lanes():
            if ex in "ub":
                below[r].append((net, lane))
            if ex in "db":
                above[r + 1].append((net, lane))
    for net, lane, c1, c2 in SPINES:
        below[c1].append((net, lane))
        above[c2].append((net, lane))
        for c in range(c1 + 1, c2):
            for other, l2 in above[c] + below[c]:
                assert l2 != lane or other == net, ("spine", net, lane, c)
    for net, c, lane in PORTS:
        extra[c].append((net, lane))
    for _, _, net, c, _ in CAPS:
        extra[c].append((net, DROP))
    for net, c in PLATES:
        extra[c].append((net, PLATE))
    for r, row in enumerate(ROWS):
        for net, lane, c1, c2 in SPINES:
            if c1 <= r < c2:
                assert all(l2 != lane for _, l2, _, _ in row.lanes()), ("spine", net, lane, row.name)
    plan = []
    for c in range(n):
        lanes = {}
        for net, lane in above[c] + below[c] + extra[c]:
            lanes.setdefault(net, set()).add(lane)
        lower = {net: set() for net in lanes}       # nets that must lie lower
        for na, la in above[c]:
            for nb, lb in below[c]:
                if la == lb and na != nb:
                    lower[na].add(nb)
        track, used = {}, []
        todo = sorted(lanes, key=lambda n: min(lanes[n]))
        while todo:
            net = next((n for n in todo if lower[n] <= set(track)), None)
            assert net, ("cycle", c, todo, lower)
            todo.remove(net)
            lo, hi = min(lanes[net]), max(lanes[net])
            t = max([track[m] + 1 for m in lower[net]] + [0])
            while any(u == t and not (b < lo - 1 or a > hi + 1) for u, a, b in used):
                t += 1
            track[net] = t
            used.append((t, lo, hi))
        plan.append((track, lanes, above[c], below[c]))
    return plan


def via1(x, y):
    box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(x, y):
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

CX = X(PLATE) + 1.1     # capm left edge, 1.5 from the drops' met3
GAP = 2.5               # capm to capm in the column


def mim(x, y, s):
    """One cap_mim_m3_1: capm, 3 x 3 via3 and a met4 pad at the centre."""
    box(CAPM, x, y, x + s, y + s)
    cx, cy = x + s / 2, y + s / 2
    for a in range(3):
        for b in range(3):
            vx, vy = cx - 0.6 + a * 0.5, cy - 0.6 + b * 0.5
            box(VIA3, vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
    box(MET4, cx - 1.5, cy - 1.5, cx + 1.5, cy + 1.5)


def capacitors(ty, ybottom):
    """Stacked bottom up; each centred on its top plate's track where room
    allows; returns the column's right edge."""
    placed, y = {}, ybottom + 0.3
    for name, s, net, c, bottom in reversed(CAPS):
        yt = ty(c, net)
        yc = max(y, yt - s / 2)
        assert yc - GAP / 2 < yt < yc + s + GAP / 2, ("cap off its track", name)
        placed[name] = (yc, s, net, yt, bottom)
        mim(CX, yc, s)
        y = yc + s + GAP
        # top plate: met2 track, via2, via3, met4 to the centre pad
        x = X(DROP)
        via2(x, yt)
        box(MET3, x - 0.3, yt - 0.3, x + 0.3, yt + 0.3)
        box(VIA3, x - 0.1, yt - 0.1, x + 0.1, yt + 0.1)
        box(MET4, x - 0.3, yt - 0.3, CX + s / 2 + 0.3, yt + 0.3)
        box(MET4, CX + s / 2 - 0.3, yt, CX + s / 2 + 0.3, yc + s / 2)
    # bottom plates: one met3 plate for each net, out to the vias
    for net in ("VSS", "VDDA"):
        caps = [v for v in placed.values() if v[4] == net]
        y1 = min(v[0] for v in caps) - 0.14
        y2 = max(v[0] + v[1] for v in caps) + 0.14
        x2 = CX + max(v[1] for v in caps) + 0.14
        box(MET3, X(PLATE) - 0.4, y1, x2, y2)
        for n, c in PLATES:
            if n == net:
                yv = ty(c, net)
                assert y1 + 0.4 < yv < y2 - 0.4, ("plate via", net, c)
                via2(X(PLATE), yv)
    return CX + max(c[1] for c in CAPS) + 0.14


def wells():
    """VDDA over the load rows, tail over the pair and its cascodes (bridged
    across their channel), cascode_in over XMB8, VDDA over the tail source."""
    well(load.bbox(), cascode_load.bbox())
    a, b, t = cascode_in.bbox([xmi1, xmi2]), pair.bbox(), stripe_box[6]
    well(a)
    well(b)
    box(NWELL, min(a[0], t[0]) - 0.18, b[3], max(a[2], t[2]) + 0.18, a[1])
    well(cascode_in.bbox([xmb8, xmb8_taps]))
    well(tail_source.bbox(), stripe_box[8])


stripe_box = {}


def stripe(c, kind, net, lane1, lane2, yt, lanes):
    """Tap stripe along a channel, contacted on the given lanes."""
    x1, x2 = X(lane1) - 0.205, X(lane2) + 0.205
    stripe_box[c] = (x1, yt - 0.205, x2, yt + 0.205)
    box(TAP, x1, yt - 0.205, x2, yt + 0.205)
    box(NSDM if kind == "ntap" else PSDM, x1 - 0.125, yt - 0.33, x2 + 0.125, yt + 0.33)
    box(LI, x1 + 0.04, yt - 0.085, x2 - 0.04, yt + 0.085)
    for lane in range(lane1, lane2 + 1):
        box(LICON, X(lane) - 0.085, yt - 0.085, X(lane) + 0.085, yt + 0.085)
    for lane in lanes:
        box(MCON, X(lane) - 0.085, yt - 0.085, X(lane) + 0.085, yt + 0.085)


def build():
    plan = channels()
    # heights bottom-up
    ntracks = [max(p[0].values(), default=-1) + 1 for p in plan]
    height = [2 * MARGIN + max(n - 1, 0) * TRACK if n else 0.6 for n in ntracks]
    side = {c: sd for c, _, _, _, _, sd in STRIPES}
    for c in side:
        height[c] += TAPH
    y = 0.0
    ybase, rowy = [0.0] * len(plan), [0.0] * len(ROWS)
    for c in range(len(plan) - 1, -1, -1):
        ybase[c] = y
        y += height[c]
        if c > 0:
            rowy[c - 1] = y
            y += ROWS[c - 1].height()
    ytop = y
    terms = {}
    for r, row in enumerate(ROWS):
        terms[r] = row.draw(rowy[r])

    def ty(c, net):
        lift = TAPH if side.get(c) == "bottom" else 0
        return ybase[c] + lift + MARGIN + plan[c][0][net] * TRACK

    # tap stripes, contacted under the stubs of their net
    for c, kind, net, lane1, lane2, sd in STRIPES:
        yt = ybase[c] + 0.455 if sd == "bottom" else ybase[c] + height[c] - 0.455
        stubs = plan[c][3] if sd == "bottom" else plan[c][2]
        stripe(c, kind, net, lane1, lane2, yt,
               sorted({l for n, l in stubs if n == net and lane1 <= l <= lane2}))
    wells()

    # stubs
    for r, row in enumerate(ROWS):
        for net, lane, ex, lo, hi in terms[r]:
            x = X(lane)
            for c, go in ((r, "ub"), (r + 1, "db")):
                if ex in go:
                    yt = ty(c, net)
                    box(MET1, x - 0.115, min(lo, yt), x + 0.115, max(hi, yt))
                    via1(x, yt)
    # spines
    for net, lane, c1, c2 in SPINES:
        x, y1, y2 = X(lane), ty(c1, net), ty(c2, net)
        box(MET1, x - 0.115, y2, x + 0.115, y1)
        via1(x, y1)
        via1(x, y2)
    # tracks
    for c, (track, lanes, _, _) in enumerate(plan):
        for net, t in track.items():
            yt = ty(c, net)
            box(MET2, X(min(lanes[net])) - 0.16, yt - 0.13, X(max(lanes[net])) + 0.16, yt + 0.13)
    right = capacitors(ty, 0.0)
    # port labels on met2
    for net, c, lane in PORTS:
        x, yt = X(lane), ty(c, net)
        box(MET2_PIN, x - 0.16, yt - 0.13, x + 0.16, yt + 0.13)
        for layer in (MET2_LABEL, MET2_PIN):
            top.shapes(layout.layer(*layer)).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(yt)))))
    # outline
    box(BOUNDARY, X(-EDGE) - 0.2, 0, right + 0.5, ytop)
    return plan


# ----------------------------------------------------------------------------
# Picture for the datasheet
# ----------------------------------------------------------------------------

def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    # outline off
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        if (props.source_layer, props.source_datatype) == BOUNDARY:
            props.visible = False
            view.set_layer_properties(layer, props)
        layer.next()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 800, 1000)


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description="integrator OTA layout")
    ap.add_argument("gds")
    ap.add_argument("--png")
    args = ap.parse_args()
    build()
    layout.write(args.gds)
    if args.png:
        picture(args.gds, args.png)
