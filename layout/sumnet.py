# ----------------------------------------------------------------------------
# sumnet.py  layout of sumnet, the passive summing network
# ----------------------------------------------------------------------------
"""Draw build/gds/sumnet.gds from the kit's generated devices.

Run from the project's root: python3 -m layout.sumnet

Floor plan (origin at the lower left):
  array     x 1..37, y 4..101  the twelve unit segments of Rs1 and Rs2 in one
                               row, a dummy at each end, in the generator's
                               vss ring
  links     y 101..106         met2 tracks over the array, met3 risers
  lanes     y 1..4             sn (met2) and sp (met3) under the array
  caps      x 39..54           ckn and ckp beside the array's foot, bottom
                               plates to the ring
  pins      x1n x1p x2p x2n at the bottom edge (met2), sp and sn on their
            lanes, vss on the ring
Matching: positions 0..11 hold A B C D A B B A D C B A, where A is Rs1p
(x1n to sp), B Rs1n (x1p to sn), C Rs2p (x2p to sp) and D Rs2n (x2n to sn):
every resistor's units share the row's centre, so a gradient across the row
leaves Rs2/Rs1 at one half. The units of a resistor run bottom to top,
top to bottom, and so on; the inputs enter at the bottom and the outputs
leave at the bottom.
"""

import sys

import gdstk

from layout.draw import M1, M2, M3, M4, Devices, Layout, bbox, leaf_main

DEVICES = Devices("sumnet")

# -- floor plan (um) ------------------------------------------------------------
XR, YR = 18.9, 52.5       # array centre (the generator cell is 35.79 x 96.88)
HALF_Y = 48.44            # half height of the array cell
RING_X = 17.685           # ring's met1 sides, from the centre
ORDER = "ABCDABBADCBA"    # positions 0..11 (generator slots 1..12)
NET = {"A": ("x1n", "sp"), "B": ("x1p", "sn"), "C": ("x2p", "sp"), "D": ("x2n", "sn")}
TRACK0, TRACK_P = 1.0, 1.0    # link tracks above the ring top
Y_SN = YR - HALF_Y - 0.9      # sn lane (met2)
Y_SP = YR - HALF_Y - 2.3      # sp lane (met3)
XC = (XR + 17.895 + 5.2, XR + 17.895 + 14.0)   # cap centres: ckn, ckp
YC = YR - 40.0


def pads(cell):
    """{slot: (bottom pad, top pad)} of the generated array, cell frame."""
    m1 = [bbox(p) for p in cell.get_polygons(layer=M1[0], datatype=M1[1])]
    heads = [r for r in m1 if r[3] - r[1] < 3.0]
    xs = sorted({round((r[0] + r[2]) / 2, 3) for r in heads})
    out = {}
    for k, x in enumerate(xs):
        col = sorted((r for r in heads if abs((r[0] + r[2]) / 2 - x) < 0.01), key=lambda r: r[1])
        out[k] = tuple((XR + (r[0] + r[2]) / 2, YR + (r[1] + r[3]) / 2, r) for r in col)
    return out


def chains():
    """For each resistor, its positions in series order."""
    return {c: [p for p, o in enumerate(ORDER) if o == c] for c in "ABCD"}


def draw(library):
    """Draw sumnet into library; returns its Layout."""
    L = Layout(gdstk.Cell("sumnet"), library, DEVICES)
    cell = L.place("sn_rs", XR, YR)
    pd = pads(cell)
    px = lambda p: pd[p + 1][0][0]
    ybot, ytop = pd[1][0][1], pd[1][1][1]
    ring_top = YR + HALF_Y

    # links: unit k of a chain joins unit k+1 at the top (k even) or bottom
    links_top, links_bot = [], []
    for c, ps in chains().items():
        for k in range(len(ps) - 1):
            (links_top if k % 2 == 0 else links_bot).append((ps[k], ps[k + 1], c))
    # top: met2 tracks by the left-edge rule, met3 risers from the pads
    tracks = []
    for a, b, c in sorted(links_top):
        t = next((i for i, end in enumerate(tracks) if end < a), len(tracks))
        if t == len(tracks):
            tracks.append(b)
        tracks[t] = b
        y = ring_top + TRACK0 + TRACK_P * t
        for p in (a, b):
            L.via(px(p), ytop, 1, 3, c)
            L.vwire(M3, px(p), ytop, y + 0.25, 0.5, c)
            L.via(px(p), y, 2, 3, c)
        L.hwire(M2, px(a) - 0.2, px(b) + 0.2, y, 0.4, c)
    # bottom: adjacent pads by a met1 bridge, others along a met2 line
    for a, b, c in links_bot:
        if b == a + 1:
            L.rect(M1, px(a), ybot - 0.5, px(b), ybot + 0.5, c)
        else:
            for p in (a, b):
                L.via(px(p), ybot, 1, 2, c)
            L.hwire(M2, px(a) - 0.18, px(b) + 0.18, ybot, 0.36, c)

    # dummies: both heads on the ring
    for slot, side in ((0, -1), (13, 1)):
        for x, y, _ in pd[slot]:
            L.rect(M1, x, y - 0.5, XR + side * RING_X, y + 0.5, "vss")

    # inputs down to the bottom edge, outputs to their lanes
    ends = {}
    for c, ps in chains().items():
        src, dst = NET[c]
        L.via(px(ps[0]), ybot, 1, 2, src)
        L.vwire(M2, px(ps[0]), 0.0, ybot, 0.4, src)
        L.label(src, 2, px(ps[0]), 0.3)
        ends.setdefault(dst, []).append(px(ps[-1]))
    # sn on met2 and sp on met3, each lane as far as its cap's top plate
    for net, level, y, xc, w in (("sn", 2, Y_SN, XC[0], 0.4), ("sp", 3, Y_SP, XC[1], 0.5)):
        xs, xt = ends[net], xc - 0.73
        for x in xs:
            L.via(x, ybot, 1, level, net)
            L.vwire(level, x, y - w / 2, ybot, w, net)
        L.hwire(level, min(xs) - w / 2, xt + w / 2, y, w, net)
        L.label(net, level, xt, y)

    # kickback caps: top plate up from the lane on met4, bottom plate to the ring
    for net, xc, yl, lo in (("sn", XC[0], Y_SN, 2), ("sp", XC[1], Y_SP, 3)):
        L.place("sn_ck", xc, YC)
        xt = xc - 0.73
        L.via(xt, yl, lo, 4, net)
        L.vwire(M4, xt, yl - 0.25, YC, 0.5, net)
    # plates joined on met3, and to the ring's right side through a via stack
    xv = XR + RING_X
    L.via(xv, YC, 1, 3, "vss")
    L.hwire(M3, xv - 0.25, XC[1], YC, 2.0, "vss")
    L.label("vss", 1, XR - RING_X, YR)
    return L


if __name__ == "__main__":
    sys.exit(leaf_main("sumnet", DEVICES, draw))
