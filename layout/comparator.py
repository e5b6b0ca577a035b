# ----------------------------------------------------------------------------
# comparator.py  --  comparator layout, mirror-symmetric
# ----------------------------------------------------------------------------
#
# Usage: comparator.py OUT.gds [--png doc/comparator_layout.png]
#
# Rows of devices on a lane grid of 0.40 um, symmetric about lane 0: the
# A half left, the B half right. Every contact column and gate pad is a met1
# stub on its lane; stubs end on met2 tracks in the channels between rows;
# met1 spines on free lanes carry nets across rows.

import argparse
import os
import klayout.db as db

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)

LANE = 0.40        # lane pitch
TRACK = 0.48       # met2 track pitch
MARGIN = 0.45      # row envelope to first track

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")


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
    items alternate column, gate, column ...; exits: u(p), d(own), b(oth), -."""

    def __init__(self, kind, lane, w, l, items, exits, lvt=False):
        self.kind, self.lane, self.w, self.l = kind, lane, w, l
        self.items, self.exits, self.lvt = items.split(), exits.split(), lvt
        self.k = 1 if l < 0.5 else 3
        assert len(self.items) == len(self.exits) and len(self.items) % 2 == 1

    def lanes(self):
        # (net, lane, exit, is_gate)
        out = []
        for i, (net, ex) in enumerate(zip(self.items, self.exits)):
            lane = self.lane + (i // 2) * (self.k + 1) + (self.k + 1) // 2 * (i % 2)
            out.append((net, lane, ex, i % 2 == 1))
        return out

    def span(self):
        return X(self.lane) - 0.145, X(self.lanes()[-1][1]) + 0.145

    def draw(self, y0):
        """Draws at diffusion bottom y0; returns terminals (net, lane, exit, ylo, yhi)."""
        w, l = self.w, self.l
        x1, x2 = self.span()
        box(DIFF, x1, y0, x2, y0 + w)
        terms = []
        for net, lane, ex, gate in self.lanes():
            x = X(lane)
            if gate:
                yc = y0 + w + 0.33 if ex == "u" else y0 - 0.33
                box(POLY, x - l / 2, y0 - 0.13, x + l / 2, y0 + w + 0.13)
                box(POLY, x - l / 2, min(yc, y0), x + l / 2, max(yc, y0 + w))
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
            elif net != "*":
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

    def draw(self, y0):
        x1, x2 = X(self.lane1) - 0.205, X(self.lane2) + 0.205
        box(TAP, x1, y0, x2, y0 + self.w)
        box(NSDM if self.kind == "ntap" else PSDM, x1 - 0.125, y0 - 0.125, x2 + 0.125, y0 + self.w + 0.125)
        return [(self.net, lane, self.exit) + column(X(lane), y0, self.w) for lane in range(self.lane1, self.lane2 + 1)]


class Row:
    """Strips and taps side by side, bottoms aligned; dummy poly on given lanes."""

    def __init__(self, name, parts, well=None, dummies=()):
        self.name, self.parts, self.well, self.dummies = name, parts, well, dummies
        self.strips = [p for p in parts if isinstance(p, Strip)]
        self.w = max(p.w for p in parts)

    def lanes(self):
        return [t for p in self.parts for t in p.lanes()]

    def height(self):
        return self.w + 2 * 0.52

    def draw(self, y):
        y0 = y + 0.52
        terms = [t for p in self.parts for t in p.draw(y0)]
        x1 = min(s.span()[0] for s in self.strips)
        x2 = max(s.span()[1] for s in self.strips)
        kind = self.strips[0].kind
        box(PSDM if kind == "p" else NSDM, x1 - 0.125, y0 - 0.125, x2 + 0.125, y0 + self.w + 0.125)
        for s in self.strips:
            if s.lvt:
                a, b = s.span()
                box(LVTN, a - 0.18, y0 - 0.18, b + 0.18, y0 + s.w + 0.18)
        for lane in self.dummies:
            box(POLY, X(lane) - 0.075, y0 - 0.13, X(lane) + 0.075, y0 + self.w + 0.13)
        self.y0 = y0
        return terms

    def well_box(self):
        xs = [s.span() for s in self.strips] + [
            (X(p.lane1) - 0.205, X(p.lane2) + 0.205) for p in self.parts if isinstance(p, Taps)]
        return (min(a for a, b in xs) - 0.18, self.y0 - 0.18,
                max(b for a, b in xs) + 0.18, self.y0 + self.w + 0.18)


class Resistors:
    """res_high_po stripes, w 0.35, on even lanes; li links make the
    serpentines; dummies tie both heads to their net."""

    W = 0.35
    HEAD = 2.1

    def __init__(self, name, body, chains, dummies, taps):
        self.name, self.body, self.chains, self.dummies, self.taps = name, body, chains, dummies, taps
        self.w = body + 2 * self.HEAD

    def height(self):
        return self.body + 2 * 2.3 + 2 * 0.3

    def lanes(self):
        out = []
        for first, last, lanes in self.chains:
            out.append((first, lanes[0], "u", False))
            out.append((last, lanes[-1], "d", False))
        out += [(net, lane, "d", False) for net, lane in self.dummies]
        out += [(t.net, lane, t.exit, False) for t in self.taps for lane in range(t.lane1, t.lane2 + 1)]
        return out

    def head(self, lane, top, metal):
        x, r = X(lane), self.W / 2
        e = self.yb + self.body if top else self.yb
        s = 1 if top else -1
        box(LICON, x - 0.095, e + s * 0.02, x + 0.095, e + s * 2.02)
        box(LI, x - r, e - s * 0.06, x + r, e + s * 2.1)
        if metal:
            for i in range(5):
                a = e + s * (0.2 + i * 0.36)
                box(MCON, x - 0.085, a, x + 0.085, a + s * 0.17)
            box(MET1, x - 0.125, e - s * 0.035, x + 0.125, e + s * 2.07)
        return (e - 0.035, e + 2.07) if top else (e - 2.07, e + 0.035)

    def draw(self, y):
        self.yb = yb = y + 0.3 + 2.3
        tb = yb + self.body
        r = self.W / 2
        stripes = sorted({lane for c in self.chains for lane in c[2]} | {lane for _, lane in self.dummies})
        for lane in stripes:
            x = X(lane)
            box(POLY, x - r, yb - self.HEAD, x + r, tb + self.HEAD)
            box(POLYRES, x - r, yb, x + r, tb)
        x1, x2 = X(stripes[0]) - r, X(stripes[-1]) + r
        box(RPM, x1 - 0.29, yb - 2.3, x2 + 0.29, tb + 2.3)
        box(PSDM, x1 - 0.11, yb - 2.21, x2 + 0.11, tb + 2.21)
        box(NPC, x1 - 0.095, yb - 2.195, x2 + 0.095, tb + 2.195)
        terms = []
        for first, last, lanes in self.chains:
            for i, lane in enumerate(lanes):
                top_end = self.head(lane, True, i == 0)
                bottom_end = self.head(lane, False, i == len(lanes) - 1)
                if i == 0:
                    terms.append((first, lane, "u") + top_end)
                if i == len(lanes) - 1:
                    terms.append((last, lane, "d") + bottom_end)
                if i + 1 < len(lanes):
                    # links alternate bottom, top
                    e = yb if i % 2 == 0 else tb
                    s = -1 if i % 2 == 0 else 1
                    box(LI, X(lane), e - s * 0.06, X(lanes[i + 1]), e + s * 2.1)
        for net, lane in self.dummies:
            lo, _ = self.head(lane, False, True)
            _, hi = self.head(lane, True, True)
            box(MET1, X(lane) - 0.125, lo, X(lane) + 0.125, hi)
            terms.append((net, lane, "d", lo, hi))
        for t in self.taps:
            terms += t.draw(yb - 2.0)
        return terms


# ----------------------------------------------------------------------------
# Placement, top to bottom
# ----------------------------------------------------------------------------

# preamp bias: diode, then tail, one VDDA well
bias_diode = Row("bias_diode", [
    Taps("ntap", -9, -8, "VDDA", "d"),
    Strip("p", -4, 7.5, 1, "VDDA IBIAS IBIAS IBIAS VDDA", "d d d d d"),
    Taps("ntap", 8, 9, "VDDA", "d")])
bias_tail = Row("bias_tail", [
    Taps("ntap", -13, -12, "VDDA", "u"),
    Strip("p", -8, 6, 1, "VDDA IBIAS PTAIL IBIAS VDDA IBIAS PTAIL IBIAS VDDA", "u u d u u u d u u"),
    Taps("ntap", 12, 13, "VDDA", "u")], well="VDDA")

# input pair, dummy fingers at both ends, well on the tail
input_pair = Row("input_pair", [
    Taps("ntap", -16, -15, "PTAIL", "u"),
    Strip("p", -12, 6, 1, "PTAIL PTAIL PTAIL INP PA INP PTAIL INN PB INN PTAIL PTAIL PTAIL",
          "u u u u d u u u d u u u u", lvt=True),
    Taps("ntap", 15, 16, "PTAIL", "u")], well="PTAIL")

# preamp loads: seven stripes of 16.86 a side, 118 um, dummies outside
# and on the axis
loads = Resistors("loads", 16.86, [
    ("PA", "VSS", [-2, -4, -6, -8, -10, -12, -14]),
    ("PB", "VSS", [2, 4, 6, 8, 10, 12, 14])],
    [("VSS", -16), ("VSS", 0), ("VSS", 16)],
    [Taps("ptap", -20, -20, "VSS", "d"), Taps("ptap", 20, 20, "VSS", "d")])

# StrongARM PMOS, a half each side of the axis, outward: ML3 ML1 MLT x2;
# XA and XB next to the axis, the tail gates take STROBEB above
strongarm = Row("strongarm", [
    Taps("ntap", -17, -16, "VDDD", "u"),
    Strip("p", -14, 1, 0.15, "STROBEB STROBE VDDD", "b d u"),
    Strip("p", -10, 1, 0.15, "LTAIL STROBEB VDDD STROBEB LTAIL PA DA XB XA",
          "u u u u u u d d d"),
    Strip("p", 2, 1, 0.15, "XB XA DB PB LTAIL STROBEB VDDD STROBEB LTAIL",
          "d d d u u u u u u"),
    Strip("p", 12, 1, 0.15, "VDDD STROBE STROBEB", "u d b"),
    Taps("ntap", 16, 17, "VDDD", "u")], well="VDDD", dummies=(-11, -1, 1, 11))

# latch NMOS: strobe inverter halves, resets, cross-coupled pair on the
# axis under XA and XB
latch_n = Row("latch_n", [
    Taps("ptap", -17, -16, "VSS", "d"),
    Strip("n", -14, 0.5, 0.15, "STROBEB STROBE VSS", "u u d"),
    Strip("n", -8, 0.5, 0.15, "DA STROBEB VSS STROBEB XA", "u u d u u"),
    Strip("n", -2, 1, 0.15, "XA XB VSS XA XB", "b u d u b"),
    Strip("n", 4, 0.5, 0.15, "XB STROBEB VSS STROBEB DB", "u u d u u"),
    Strip("n", 12, 0.5, 0.15, "VSS STROBE STROBEB", "d u u"),
    Taps("ptap", 16, 17, "VSS", "d")], dummies=(-9, -3, 3, 9))

# output NMOS: NAND Q, inverter A | DONE | inverter B, NAND QB
logic_n = Row("logic_n", [
    Taps("ptap", -18, -18, "VSS", "u"),
    Strip("n", -16, 1, 0.15, "Q SETB * QB VSS", "d d - d u"),
    Strip("n", -6, 0.5, 0.15, "SETB XA VSS", "d b u"),
    Strip("n", -2, 1, 0.15, "DONE SETB * RESETB VSS", "d d - d u"),
    Strip("n", 4, 0.5, 0.15, "VSS XB RESETB", "u b d"),
    Strip("n", 12, 1, 0.15, "VSS Q * RESETB QB", "u d - d d"),
    Taps("ptap", 18, 18, "VSS", "u")])

# output PMOS, same lanes
logic_p = Row("logic_p", [
    Taps("ntap", -18, -18, "VDDD", "d"),
    Strip("p", -16, 1, 0.15, "VDDD SETB Q QB VDDD", "d u u u d"),
    Strip("p", -6, 1, 0.15, "SETB XA VDDD", "u u d"),
    Strip("p", -2, 1, 0.15, "VDDD SETB DONE RESETB VDDD", "d u u u d"),
    Strip("p", 4, 1, 0.15, "VDDD XB RESETB", "d u u"),
    Strip("p", 12, 1, 0.15, "VDDD Q QB RESETB VDDD", "d u u u d"),
    Taps("ntap", 18, 18, "VDDD", "d")], well="VDDD")

ROWS = [bias_diode, bias_tail, input_pair, loads, strongarm, latch_n, logic_n, logic_p]

# spines: net, lane, first channel, last channel (channel i is above row i)
SPINES = [("PA", -3, 3, 4), ("PB", 3, 3, 4),
          ("VSS", -19, 4, 6), ("VSS", 19, 4, 6),
          ("VDDD", -21, 4, 8), ("VDDD", 21, 4, 8)]

# shields: a net's spines tapped by one more track in a channel
SHIELDS = [("VSS", 5, "lower"), ("VSS", 5, "upper")]

# track order, bottom up, where the latch nodes run; nets that share a
# track are listed together
ORDER = {5: ["STROBEB", "VSS:lower", "XA", "XB", "VSS:upper"],
         6: ["VSS", "XA XB"]}

EDGE = 23
# ports on the tracks: net, channel, lane reached (edge or inside)
PORTS = [("VDDA", 1, EDGE), ("IBIAS", 1, -EDGE), ("INP", 2, -EDGE), ("INN", 2, EDGE),
         ("VSS", 6, -EDGE), ("STROBE", 5, -EDGE), ("Q", 7, -EDGE), ("QB", 7, EDGE),
         ("DONE", 7, EDGE), ("VDDD", 8, -EDGE)]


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
    for net, c, tag in SHIELDS:
        extra[c] += [(net + ":" + tag, lane) for n, lane, c1, c2 in SPINES if n == net and c1 <= c <= c2]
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
        for t, names in enumerate(ORDER.get(c, [])):
            for net in names.split():
                assert lower[net] <= set(track), ("order", c, net)
                track[net] = t
                used.append((t, min(lanes[net]), max(lanes[net])))
        todo = sorted(set(lanes) - set(track), key=lambda n: min(lanes[n]))
        while todo:
            net = next(n for n in todo if lower[n] <= set(track))
            todo.remove(net)
            lo, hi = min(lanes[net]), max(lanes[net])
            t = max([track[m] + 1 for m in lower[net]] + [len(ORDER.get(c, []))])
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


def build(png=None):
    plan = channels()
    # heights bottom-up
    ntracks = [max(p[0].values(), default=-1) + 1 for p in plan]
    height = [2 * MARGIN + max(n - 1, 0) * TRACK if n else 0.6 for n in ntracks]
    y = 0.0
    ybase, rowy = [0.0] * len(plan), [0.0] * len(ROWS)
    for c in range(len(plan) - 1, -1, -1):
        ybase[c] = y
        y += height[c]
        if c > 0:
            rowy[c - 1] = y
            y += ROWS[c - 1].height()
    terms = {}
    for r, row in enumerate(ROWS):
        terms[r] = row.draw(rowy[r])
    # wells
    for row in ROWS:
        if isinstance(row, Row) and row.well:
            box(NWELL, *row.well_box())
    a, b = bias_tail.well_box(), bias_diode.well_box()
    box(NWELL, min(a[0], b[0]), a[1], max(a[2], b[2]), b[3])

    def ty(c, net):
        return ybase[c] + MARGIN + plan[c][0][net] * TRACK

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
    # shield taps on the spines
    for net, c, tag in SHIELDS:
        for n, lane, c1, c2 in SPINES:
            if n == net and c1 <= c <= c2:
                x, yt = X(lane), ty(c, net + ":" + tag)
                ys = ty(c, net) if c in (c1, c2) else yt
                box(MET1, x - 0.115, min(yt, ys), x + 0.115, max(yt, ys))
                via1(x, yt)
    # port labels on met2
    for net, c, lane in PORTS:
        x, yt = X(lane), ty(c, net)
        box(MET2_PIN, x - 0.16, yt - 0.13, x + 0.16, yt + 0.13)
        for layer in (MET2_LABEL, MET2_PIN):
            top.shapes(layout.layer(*layer)).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(yt)))))
    # outline
    box(BOUNDARY, X(-EDGE) - 0.2, 0, X(EDGE) + 0.2, y)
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
    view.save_image(png, 400, 1400)


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description="comparator layout")
    ap.add_argument("gds")
    ap.add_argument("--png")
    args = ap.parse_args()
    build()
    layout.write(args.gds)
    if args.png:
        picture(args.gds, args.png)
