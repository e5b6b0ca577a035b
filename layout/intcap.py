# ----------------------------------------------------------------------------
# intcap.py  --  integrator capacitor array, common centroid
# ----------------------------------------------------------------------------
#
# Usage: intcap.py OUT.gds [--png doc/intcap_layout.png]
#
# Thirty cap_mim_m3_1 units on a 6 x 5 grid: the 12 active units in a
# 4 x 3 core, a ring of 18 dummies around it. Bottom plates run on met3,
# top plates on met4; Cs and Cr go round the ring channels, Cs on the
# left and Cr on the right, and cross once under the core (met2 and met5
# jumpers). Cf's plates join over its own units.
#
#     D  D  D  D  D  D
#     D  F  S  R  F  D
#     D  F  F  F  F  D
#     D  F  R  S  F  D
#     D  D  D  D  D  D

import argparse
import os
import klayout.db as db

# layers
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
PSDM = (94, 20)
BOUNDARY = (235, 4)

C = 11.03          # unit capm side, 250 fF
RIM = 0.14         # met3 around capm (capm.3)
G = 5.0            # capm to capm; fits two met3 tracks 1.34 from capm
P = C + G          # unit pitch
NX, NY = 6, 5
W, H = (NX - 1) * P + C, (NY - 1) * P + C

# core, top row first; the rest of the grid is dummies
CORE = ["F S R F",
        "F F F F",
        "F R S F"]

# ring channel tracks, distance from the dummy's capm edge
A = (1.34, 1.74)   # met3, outer (capm.11 in Magic: 1.34)
B = (2.14, 2.54)   # met3, inner, bottom channel only
CT = (2.85, 3.25)  # met4, bottom channel only
D = (4.00, 4.40)   # met4, inner

RING = 2.7         # substrate tap ring, from the array's capm edge
EDGE = 4.2         # outline, from the array's capm edge

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("intcap")


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(
        snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def hwire(layer, y, x1, x2, w):
    box(layer, x1, y - w / 2, x2, y + w / 2)


def vwire(layer, x, y1, y2, w):
    box(layer, x - w / 2, y1, x + w / 2, y2)


def cx(i):
    return i * P + C / 2


def cy(j):
    return j * P + C / 2


def mid(t):
    return (t[0] + t[1]) / 2


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def mim(i, j):
    """One unit: capm, met3 plate, 3 x 3 via3 and a met4 pad at the centre."""
    x, y = i * P, j * P
    box(CAPM, x, y, x + C, y + C)
    box(MET3, x - RIM, y - RIM, x + C + RIM, y + C + RIM)
    for a in range(3):
        for b in range(3):
            vx, vy = cx(i) - 0.6 + a * 0.5, cy(j) - 0.6 + b * 0.5
            box(VIA3, vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
    box(MET4, cx(i) - 1.5, cy(j) - 1.5, cx(i) + 1.5, cy(j) + 1.5)


def via4(x, y):
    box(VIA4, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    box(MET4, x - 0.59, y - 0.59, x + 0.59, y + 0.59)


def via2(x, y):
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def tapline(x1, y1, x2, y2, skip=0.0):
    """Substrate tap stripe under a met1 stripe 1 um wide; contacts start
    skip in from each end (clear of a crossing stripe's)."""
    horizontal = x2 - x1 > y2 - y1
    if horizontal:
        yc = (y1 + y2) / 2
        box(TAP, x1, yc - 0.25, x2, yc + 0.25)
        box(PSDM, x1 - 0.125, yc - 0.375, x2 + 0.125, yc + 0.375)
        box(MET1, x1, yc - 0.5, x2, yc + 0.5)
        a, b = x1 + skip + 0.2, x2 - skip - 0.2
    else:
        xc = (x1 + x2) / 2
        box(TAP, xc - 0.25, y1, xc + 0.25, y2)
        box(PSDM, xc - 0.375, y1 - 0.125, xc + 0.375, y2 + 0.125)
        box(MET1, xc - 0.5, y1, xc + 0.5, y2)
        a, b = y1 + skip + 0.2, y2 - skip - 0.2
    n = int((b - a - 0.17) / 0.36 + 1e-9) + 1
    s = snap(a + (b - a - (n - 1) * 0.36 - 0.17) / 2)
    for k in range(n):
        p = s + k * 0.36
        sq = (p, yc - 0.085, p + 0.17, yc + 0.085) if horizontal else (xc - 0.085, p, xc + 0.085, p + 0.17)
        box(LICON, *sq)
        box(MCON, *sq)
    if horizontal:
        box(LI, s - 0.08, yc - 0.165, s + (n - 1) * 0.36 + 0.25, yc + 0.165)
    else:
        box(LI, xc - 0.165, s - 0.08, xc + 0.165, s + (n - 1) * 0.36 + 0.25)


def dummy(i, j):
    """Dummy: both plates to VSS at a tab out to the tap ring."""
    mim(i, j)
    if i in (0, NX - 1):
        s = -1 if i == 0 else 1
        e0 = 0 if i == 0 else W          # array edge
        y = cy(j)
        box(MET3, e0 - s * 0.2, y - 1, e0 + s * (RING + 0.5), y + 1)
        box(MET4, cx(i), y - 0.5, e0 + s * 1.9, y + 0.5)
        for k in (-0.3, 0.3):
            box(VIA3, e0 + s * 1.3, y + k - 0.1, e0 + s * 1.5, y + k + 0.1)
        x = e0 + s * RING
        via2(x, y)
        box(MET2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    else:
        s = -1 if j == 0 else 1
        e0 = 0 if j == 0 else H
        x = cx(i)
        box(MET3, x - 1, e0 - s * 0.2, x + 1, e0 + s * (RING + 0.5))
        box(MET4, x - 0.5, cy(j), x + 0.5, e0 + s * 1.9)
        for k in (-0.3, 0.3):
            box(VIA3, x + k - 0.1, e0 + s * 1.3, x + k + 0.1, e0 + s * 1.5)
        y = e0 + s * RING
        via2(x, y)
        box(MET2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

def unit_at(i, j):
    if 1 <= i <= NX - 2 and 1 <= j <= NY - 2:
        return CORE[NY - 2 - j].split()[i - 1]
    return "D"


def label(name, layer, pin, text, x1, y1, x2, y2):
    box(pin, x1, y1, x2, y2)
    for lay in (text, pin):
        top.shapes(layout.layer(*lay)).insert(db.DText(name, db.DTrans(db.DVector(
            snap((x1 + x2) / 2), snap((y1 + y2) / 2)))))


def build():
    for i in range(NX):
        for j in range(NY):
            if unit_at(i, j) == "D":
                dummy(i, j)
            else:
                mim(i, j)

    # channel edges
    hb = C                 # bottom ring channel, dummy capm top
    ht = (NY - 1) * P      # top ring channel, dummy capm bottom
    vl = C                 # left ring channel, dummy capm right
    vr = (NX - 1) * P      # right ring channel, dummy capm left
    x3 = 2 * P + C + G / 2  # centre channel

    # Cf: plates joined over the H of its units; bottom bridges 3 um off
    # the top ones so that they do not overlap
    for i in (1, 4):
        off = -3 if i == 1 else 3
        for j in (1, 2):
            vwire(MET3, cx(i) + off, j * P + C - 0.2, (j + 1) * P + 0.2, 1.0)
            vwire(MET4, cx(i), cy(j), cy(j + 1), 1.0)
    for i in (1, 2, 3):
        hwire(MET3, cy(2) - 3, i * P + C - 0.2, (i + 1) * P + 0.2, 1.0)
        hwire(MET4, cy(2), cx(i), cx(i + 1), 1.0)

    # Cf ports up the centre channel, CFB over CFA
    vwire(MET3, x3, cy(2) - 3.5, H + EDGE, 0.5)
    vwire(MET4, x3, cy(2), H + EDGE, 0.5)

    # Cs bottom: (2,3) and (3,1) round the left; Cr bottom: (3,3) and
    # (2,1) round the right; stubs 3 um off the unit's centre
    hwire(MET3, ht - mid(A), vl + A[0], cx(2) - 2.8, 0.4)
    vwire(MET3, cx(2) - 3, 3 * P + C, ht - A[0], 0.4)
    vwire(MET3, vl + mid(A), -EDGE, ht - A[0], 0.4)
    hwire(MET3, hb + mid(A), vl + A[0], cx(3) + 3.2, 0.4)
    hwire(MET3, ht - mid(A), cx(3) + 2.8, vr - A[0], 0.4)
    vwire(MET3, cx(3) + 3, 3 * P + C, ht - A[0], 0.4)
    vwire(MET3, vr - mid(A), -EDGE, ht - A[0], 0.4)
    hwire(MET3, hb + mid(B), cx(2) - 3.2, vr - A[0], 0.4)
    vwire(MET3, cx(2) - 3, hb + B[0], P, 0.4)

    # Cs bottom crosses Cr's track on met2
    xj = cx(3) + 3
    via2(xj, hb + mid(A))
    via2(xj, hb + 3.1)
    vwire(MET2, xj, hb + mid(A) - 0.185, hb + 3.285, 0.4)
    vwire(MET3, xj, hb + 2.9, P, 0.4)

    # Cs top: round the left on met4; Cr top: round the right
    hwire(MET4, ht - mid(D), vl + D[0], cx(2) + 0.2, 0.4)
    vwire(MET4, cx(2), ht - D[1], cy(3), 0.4)
    vwire(MET4, vl + mid(D), hb + CT[0], ht - D[0], 0.4)
    hwire(MET4, hb + mid(CT), vl + D[0], cx(3), 0.4)
    hwire(MET4, ht - mid(D), cx(3) - 0.2, vr - D[0], 0.4)
    vwire(MET4, cx(3), ht - D[1], cy(3), 0.4)
    vwire(MET4, vr - mid(D), hb + D[0], ht - D[0], 0.4)
    hwire(MET4, hb + mid(D), cx(2) - 0.2, vr - D[0], 0.4)
    vwire(MET4, cx(2), hb + D[0], cy(1), 0.4)

    # Cs top crosses Cr's track on met5, landing over its own unit
    via4(cx(3), hb + mid(CT))
    via4(cx(3), P + 0.9)
    box(MET5, cx(3) - 0.8, hb + mid(CT) - 0.71, cx(3) + 0.8, P + 1.61)
    vwire(MET4, cx(3), P + 0.9, cy(1), 0.4)

    # top plate ports out between dummies, half way up
    yp = P + C + G / 2
    hwire(MET4, yp, -EDGE, vl + D[1], 0.4)
    hwire(MET4, yp, vr - D[1], W + EDGE, 0.4)

    # substrate tap ring
    r = RING
    tapline(-r - 0.5, -r - 0.5, W + r + 0.5, -r + 0.5)
    tapline(-r - 0.5, H + r - 0.5, W + r + 0.5, H + r + 0.5)
    tapline(-r - 0.5, -r - 0.5, -r + 0.5, H + r + 0.5, skip=0.8)
    tapline(W + r - 0.5, -r - 0.5, W + r + 0.5, H + r + 0.5, skip=0.8)

    # ports
    e = EDGE
    label("CSB", MET3, MET3_PIN, MET3_LABEL, vl + A[0], -e, vl + A[1], -e + 0.4)
    label("CRB", MET3, MET3_PIN, MET3_LABEL, vr - A[1], -e, vr - A[0], -e + 0.4)
    label("CFA", MET3, MET3_PIN, MET3_LABEL, x3 - 0.25, H + e - 0.4, x3 + 0.25, H + e)
    label("CFB", MET4, MET4_PIN, MET4_LABEL, x3 - 0.25, H + e - 0.4, x3 + 0.25, H + e)
    label("CST", MET4, MET4_PIN, MET4_LABEL, -e, yp - 0.2, -e + 0.4, yp + 0.2)
    label("CRT", MET4, MET4_PIN, MET4_LABEL, W + e - 0.4, yp - 0.2, W + e, yp + 0.2)
    label("VSS", MET1, MET1_PIN, MET1_LABEL, -r - 0.5, -r - 0.5, -r + 0.5, -r + 0.5)

    # outline
    box(BOUNDARY, -e, -e, W + e, H + e)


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
    view.save_image(png, 800, 680)


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description="integrator capacitor layout")
    ap.add_argument("gds")
    ap.add_argument("--png")
    args = ap.parse_args()
    build()
    layout.write(args.gds)
    if args.png:
        picture(args.gds, args.png)
