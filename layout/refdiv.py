# ----------------------------------------------------------------------------
# refdiv.py  layout of refdiv, the reference string and its decoupling
# ----------------------------------------------------------------------------
"""Draw build/gds/refdiv.gds from the kit's generated devices.

Run from the project's root: python3 -m layout.refdiv

Floor plan (origin at the lower left):
  block     x 8..187, y 59..161  eight rows of 21 unit slots (w = 8, l = 7.4),
                                 stacked on one another's vss ring
  left      x 0..8     tap columns (met2), their drops to the caps (met4), the
                       vrefp and vrefn pins
  right     x 187..191 the four segments' row-to-row columns (met2)
  channel   y 55..58   three met4 lanes from the drops to the caps
  caps      y 1..55    vcm, tapn and tapp decoupling, 2 x 2 units each
Matching: the rows hold, bottom to top, P Q R S S R Q P, where P runs vrefp
to tapp (37 units), Q tapp to vcm (36), R vcm to tapn (36) and S tapn to
vrefn (37): every segment's two rows sit about the block's centre row. A
row of 18 units leaves one slot as a dummy, at the left in one row of a
segment and at the right in the other (for P and S together), so the
segments share the centre across the rows too. Every row has a dummy at each
end. Within a row the units run in a serpentine, their heads joined on met1.
"""

import sys

import gdstk

from layout.draw import M1, M2, M4, Devices, Layout, leaf_main

DEVICES = Devices("refdiv")

# -- the row cell (um, from its centre) -------------------------------------------
SLOT0, SLOT_P = -84.8, 8.48    # slot 0 centre, slot pitch
PAD_Y = 4.6975                 # head (met1 pad) centre
RING_X = 89.365                # ring's met1 sides
ROW_P = 12.80                  # rpm.2: 0.84 between the rows' markers; the
                               # rings' tap strips merge

# -- floor plan (um) ------------------------------------------------------------
XB, Y0 = 97.6, 65.2            # block centre x, bottom row's centre
# rows bottom to top: segment, first slot, units, left-end net
ROWS = [("P", 1, 19, "tapp"), ("Q", 1, 18, "tapp"), ("R", 2, 18, "tapn"),
        ("S", 1, 18, "tapn"), ("S", 1, 19, "vrefn"), ("R", 1, 18, "vcm"),
        ("Q", 2, 18, "vcm"), ("P", 2, 18, "vrefp")]
COL_R = {"S": 188.0, "R": 189.0, "Q": 190.0, "P": 191.0}   # right columns
X_L1 = 7.0                     # left tap columns
DROP = {"tapp": 7.0, "tapn": 5.6, "vcm": 4.2}              # met4 drops
YCAP = 28.2                    # cap centres
CAP_W, CAP_GAP = 54.62, 2.0
CAP_H = 26.45                  # half height of a cap cell
TOP_STUBS = (-14.685, 13.225)  # top-plate stubs at a cap cell's edge
BOT_STRIPS = (-0.86, 27.05)    # bottom-plate met4 strips
CAPS = ["vcm", "tapn", "tapp"] # left to right
LANE = {"vcm": YCAP + CAP_H + 1.0, "tapn": YCAP + CAP_H + 2.0, "tapp": YCAP + CAP_H + 3.0}


def slot_x(k):
    return XB + SLOT0 + SLOT_P * k


def draw_row(L, i, seg, first, n):
    """Row i: dummies, the serpentine; returns the left and right ends."""
    y = Y0 + ROW_P * i
    L.place("rd_row", XB, y)
    if i:   # the ring's met1 sides joined to the row below's
        for x in (XB - RING_X, XB + RING_X):
            L.rect(M1, x - 0.115, y - ROW_P + 6.0, x + 0.115, y - 6.0, "vss")
    last = first + n - 1
    top, bot = y + PAD_Y, y - PAD_Y
    # serpentine: unit j to j + 1 at the top for even j, else at the bottom
    for j in range(n - 1):
        yy = top if j % 2 == 0 else bot
        L.rect(M1, slot_x(first + j), yy - 0.5, slot_x(first + j + 1), yy + 0.5, seg + str(i))
    # dummies: the end slots to the ring, a spare slot to its end neighbour
    for yy in (top, bot):
        L.rect(M1, XB - RING_X, yy - 0.5, slot_x(0), yy + 0.5, "vss")
        L.rect(M1, slot_x(20), yy - 0.5, XB + RING_X, yy + 0.5, "vss")
        if first == 2:
            L.rect(M1, slot_x(0), yy - 0.5, slot_x(1), yy + 0.5, "vss")
        if last == 18:
            L.rect(M1, slot_x(19), yy - 0.5, slot_x(20), yy + 0.5, "vss")
    return (slot_x(first), bot), (slot_x(last), top if n % 2 else bot)


def draw(library):
    """Draw refdiv into library; returns its Layout."""
    L = Layout(gdstk.Cell("refdiv"), library, DEVICES)
    left, right = {}, {}
    for i, (seg, first, n, net) in enumerate(ROWS):
        (xl, yl), (xr, yr) = draw_row(L, i, seg, first, n)
        left.setdefault(net, []).append((xl, yl))
        right.setdefault(seg, []).append((xr, yr))

    # right: each segment's two rows joined up a column, outer rows outside
    for seg, ends in right.items():
        xc = COL_R[seg]
        for x, y in ends:
            L.via(x, y, 1, 2, seg)
            L.hwire(M2, x - 0.2, xc + 0.2, y, 0.4, seg)
        ys = [y for _, y in ends]
        L.vwire(M2, xc, min(ys) - 0.2, max(ys) + 0.2, 0.4, seg)

    # left: references to the edge, taps up a short column and down on met4
    for net, ends in left.items():
        for x, y in ends:
            L.via(x, y, 1, 2, net)
            x0 = 0.0 if net.startswith("vref") else X_L1 - 0.2
            L.hwire(M2, x0, x + 0.2, y, 0.4, net)
            if net.startswith("vref"):
                L.label(net, 2, 0.4, y)
        if net.startswith("vref"):
            continue
        ys = [y for _, y in ends]
        L.vwire(M2, X_L1, min(ys) - 0.2, max(ys) + 0.2, 0.4, net)
        xd, yd = DROP[net], min(ys)
        L.hwire(M2, xd - 0.2, X_L1, yd, 0.4, net)
        L.via(xd, yd, 2, 4, net)
        L.vwire(M4, xd, LANE[net] - 0.25, yd, 0.5, net)
        L.label(net, 4, xd, LANE[net] + 0.5)

    # caps: top plates up to their lane, bottom plates along the foot
    xc = XB - 89.575 + CAP_W / 2
    y_top, y_foot = YCAP + CAP_H, YCAP - CAP_H - 1.0
    for net in CAPS:
        L.place("rd_cu", xc, YCAP)
        for dx in TOP_STUBS:
            L.vwire(M4, xc + dx, y_top - 0.5, LANE[net] + 0.25, 0.52, net)
        L.hwire(M4, DROP[net] - 0.25, xc + TOP_STUBS[1] + 0.26, LANE[net], 0.5, net)
        for dx in BOT_STRIPS:
            L.vwire(M4, xc + dx, y_foot - 0.25, y_top - 26.0, 0.52, "vss")
        xc += CAP_W + CAP_GAP
    # the foot to the ring's right side at the bottom row
    xv = XB + RING_X
    L.hwire(M4, XB - 89.575 + CAP_W / 2 + BOT_STRIPS[0] - 0.26, xv + 0.25, y_foot, 0.5, "vss")
    L.vwire(M4, xv, y_foot - 0.25, Y0, 0.5, "vss")
    L.via(xv, Y0, 1, 4, "vss")
    L.label("vss", 1, XB - RING_X, Y0)
    return L


if __name__ == "__main__":
    sys.exit(leaf_main("refdiv", DEVICES, draw))
