# ----------------------------------------------------------------------------
# ota2.py  layout of ota2, the OTA of integrator 2
# ----------------------------------------------------------------------------
"""Draw build/gds/ota2.gds from the kit's generated devices.

Run from the project's root: python3 -m layout.ota2

Floor plan (origin at the lower left; x = 0 faces integ2_rc):
  channel   x 0..9     pin stubs; vss, cms and vdd come down (or up) on
                       met4, inn and inp on met3, to the gap between the caps
  column L  x 9..45    Miller caps and zero resistors, side a low, side b high;
                       the gap at y 32..37 carries the five met4 runs inward
  main      x 49..79   side a rows (NMOS, PMOS), the input pair on the axis,
                       side b rows mirrored about y = Y0
  trunks    x 79..85   cs, ib, vcmfb, vdd, vss
  column R  x 85..129  CMFB pair, degeneration, current sources (NMOS ring),
                       tail, bias and CMFB mirrors above (PMOS well)
Metal use: met1 inside devices, met2 horizontal lanes, met3 vertical trunks,
met4 the runs from the pins and the caps' top plates.
"""

import math
import sys

import gdstk

from layout.draw import (M1, M3, M4, NWELL, PIN_Y, Dev, Devices, Layout, Ota, abba, bbox, bridge,
                         gate_bar, gate_to, leaf_main, mid, own_mos, ring_lane, strip_via,
                         strips_to)

DEVICES = Devices("ota2")

# -- floor plan (um) ------------------------------------------------------------
Y0    = 34.60     # axis: the pair's rows meet here
TOP   = 2 * Y0
XM    = 49.30     # left edge of the main column's rings and wells
# left trunks of side a (mirrored for side b)
X_OUT, X_X, X_G, X_G2 = XM - 3.1, XM - 1.9, XM - 0.7, XM + 0.5
# right trunks, shared by both sides
X_CS, X_IB, X_VF, X_VDD, X_VSS = 79.6, 80.8, 82.0, 83.2, 84.4
# column L: cap centre (side a) and the zero resistor's two bodies
XC, YC = 24.03, 18.28
CC_W = 23.8       # Miller cap side (cells/ota2.spice, layout/ota2_devices.tcl)
XRZ, YRZ = (40.9, 44.0), 18.0
# met4 runs through the gap between the caps: net -> y
GAP = {"vss": 32.55, "inn": 33.35, "inp": 35.0, "cms": 35.85, "vdd": 36.7}
# channel: met4 drops of vss, cms and vdd, met3 trunks of inn and inp
XCH = {"vss": 1.5, "cms": 3.0, "vdd": 4.5, "inn": 5.5, "inp": 7.2}
OTA = Ota(Y0, XM, {"out": X_OUT, "x": X_X, "inp": X_G, "inn": X_G2, "cs": X_CS, "ib": X_IB,
                   "vdd": X_VDD, "vss": X_VSS})
Ym, place = OTA.y, OTA.place


def draw_side(lay, s):
    """Load, second stage and compensation of one side."""
    n = {"x": "xa", "out": "outp", "z": "za"} if s > 0 else {"x": "xb", "out": "outn", "z": "zb"}
    Y = lambda y: Ym(s, y)

    # -- NMOS row: M5 (left) and the load -----------------------------------------
    yn = 13.445
    m5 = place(lay, s, "ota2_m5", XM + 2.45, yn)
    load = place(lay, s, "ota2_load", m5.box[2] + 0.6 + 8.85, yn)
    ring_x1 = load.box[2] + 0.6 + 0.29
    lay.tap_ring(XM, Y(yn - 3.35), ring_x1, Y(yn + 3.35), "vss")
    own_mos(m5, ["vss", n["out"], "vss"], [n["x"]] * 2)
    own_mos(load, ["vss", n["x"], "vss", n["x"], "vss"], ["vcmfb"] * 4)
    # sources: one vss lane through both rings' sides to the vss trunk
    for k in (0, 2):
        strip_via(lay, m5, k, Y(13.15), "vss")
    for k in (0, 2, 4):
        strip_via(lay, load, k, Y(13.15), "vss")
    lay.via(XM + 0.145, Y(13.15), 1, 2, "vss", tall=True)
    lay.via(ring_x1 - 0.145, Y(13.15), 1, 2, "vss", tall=True)
    lay.to_trunk(Y(13.15), XM, X_VSS, "vss")
    # load drains to x; M5's drain to out
    strips_to(lay, load, (1, 3), Y(13.75), n["x"], X_X)
    strips_to(lay, m5, (1,), Y(14.8), n["out"], X_OUT)
    # gates: M5 from x, the load from vcmfb
    gate_to(lay, m5, range(2), n["x"], X_X)
    gate_to(lay, load, range(4), "vcmfb", X_VF)

    # -- PMOS row: M7 and the start-up device MS -----------------------------------
    yp = 21.69
    OTA.pmos_row(lay, s, "ota2_m7", "ota2_ms", XM + 8.85, yp, 4.095, (2.0, 2.0, 1.0, 0.5),
                 n["out"], n["x"])

    # -- Miller cap: top plate (met4 strip, z) faces the zero resistor -------------
    cc = place(lay, s, "ota2_cc", XC, YC, rotation=math.pi, x_reflection=True)
    for p in cc.cell.polygons:
        r = cc.Tr(bbox(p))
        if (p.layer, p.datatype) == M3:
            lay.shapes.append((M3,) + r + (n["out"],))
        elif (p.layer, p.datatype) == M4:
            near = abs(mid(r)[0] - XC) < 5
            lay.shapes.append((M4,) + r + (n["z"] if near else n["out"],))
            if near:
                xtop = mid(r)[0]
    # bottom plate (met3) to the output trunk
    lay.rect(M3, XC + CC_W / 2 + 0.5, Y(16.0), X_OUT + 0.25, Y(17.0), n["out"])

    # -- zero resistor: two bodies, z at the first's top, x at the second's -------
    ends = []
    for xr in XRZ:
        rz = place(lay, s, "ota2_rz", xr, YRZ)
        t = sorted(rz.terminals(), key=lambda r: Ym(s, mid(r)[1]))
        ends.append(t)
    (b1, t1), (b2, t2) = ends
    for r, net in ((b1, "m" + n["z"]), (b2, "m" + n["z"]), (t1, n["z"]), (t2, n["x"])):
        lay.shapes.append((M1,) + r + (net,))
    yb = mid(b1)[1]
    lay.rect(M1, b1[0], yb - 0.3, b2[2], yb + 0.3, "m" + n["z"])
    xz, yz = mid(t1)
    lay.via(xz, yz, 1, 4, n["z"])
    lay.hwire(4, xtop, xz + 0.25, yz, 0.5, n["z"])
    xx, yx = mid(t2)
    lay.via(xx, yx, 1, 2, n["x"])
    lay.to_trunk(yx, xx - 0.2, X_X, n["x"])

    # -- left trunks ---------------------------------------------------------------
    lay.trunk(X_OUT, min(Y(14.55), Y(yp - 1.75)), max(Y(14.55), Y(yp - 1.75)), n["out"])


def draw_pair(lay):
    """Input pair in two rows, ABBA over BAAB in two-finger units, a dummy
    finger at each end; the rows share a guard-ring side (cs)."""
    ys = OTA.pair(lay, "ota2_pair", ("ABBA", "BAAB"), 1.5, Y0 - 5.7)
    lay.trunk(X_G, min(ys["inp"]) - 0.25, max(max(ys["inp"]), GAP["inp"]) + 0.25, "inp")
    lay.trunk(X_G2, min(min(ys["inn"]), GAP["inn"]) - 0.25, max(ys["inn"]) + 0.25, "inn")


def draw_cmfb(lay):
    """Column R: CMFB pair, its degeneration, current sources; tail, bias
    and the CMFB mirrors in the well above."""
    x0 = X_VSS + 1.2                      # ring's outer edge
    xi = x0 + 0.29 + 0.6                  # first device edge
    XT = {"cms": 112.3, "vcm": 113.5, "dc1": 114.7, "dc2": 115.9, "vbn": 117.1}
    XR = [119.6 + 2.5 * k for k in range(4)]      # RD1a RD1b RD2b RD2a

    # -- row 1: xmbn (finger 0) with xmct (fingers 1, 2); xmc6 ---------------------
    y1 = 1.69 + 2.46
    mbn = Dev(lay, "ota2_mbn", xi + 6.705, y1)
    own_mos(mbn, ["vbn", "vss", "ct", "vss"], ["vbn"] * 3)
    mc6 = Dev(lay, "ota2_mc6", mbn.box[2] + 0.6 + 2.415, y1)
    own_mos(mc6, ["vcmfb", "vss"], ["vcmfb"])
    for d, k in ((mbn, 1), (mbn, 3), (mc6, 1)):
        strip_via(lay, d, k, y1 - 0.25, "vss")
    lay.via(x0 + 0.145, y1 - 0.25, 1, 2, "vss", tall=True)
    lay.to_trunk(y1 - 0.25, mc6.strip(1)[2] + 0.2, X_VSS, "vss")
    strips_to(lay, mc6, (0,), y1 + 0.35, "vcmfb", X_VF)
    bridge(lay, mc6, 0, "top", "vcmfb")
    xct = (XR[1] + XR[2]) / 2
    strip_via(lay, mbn, 2, y1 + 1.35, "ct")
    lay.lane(y1 + 1.35, mbn.strip(2)[0] - 0.2, xct + 0.2, "ct")
    _, _, yb = gate_to(lay, mbn, range(3), "vbn", XT["vbn"], over=0.2)
    bridge(lay, mbn, 0, "top", "vbn")

    # -- row 2: CMFB pair xmc1 (A) / xmc2 (B), ABBA, drains outward ---------------
    yc = y1 + 2.46 + 1.0 + 2.46
    lane_y = {"dc1": yc - 1.5, "dc2": yc - 0.9, "sc1": yc + 0.9, "sc2": yc + 1.5}
    xmin, _, ycm, yvc = abba(lay, "ota2_mc", xi + 2.915, 6.33, yc, ("dc1", "sc1", "cms"),
                             ("dc2", "sc2", "vcm"), lane_y)
    for y, net in ((lane_y["dc1"], "dc1"), (lane_y["dc2"], "dc2"), (ycm, "cms"), (yvc, "vcm")):
        lay.to_trunk(y, xmin, XT[net], net, over=0.2)

    # -- degeneration: RD1 = RD1a + RD1b, RD2 = RD2b + RD2a; ct at the middle -----
    hrd = bbox(DEVICES.cell("ota2_rd"))[3]
    rd = [Dev(lay, "ota2_rd", x, 1.69 + hrd) for x in XR]
    ends = [sorted((mid(r) for r in d.terminals()), key=lambda p: p[1]) for d in rd]
    nets = [("sc1", "mid1"), ("ct", "mid1"), ("ct", "mid2"), ("sc2", "mid2")]
    for d, (lo, hi) in zip(rd, nets):
        for r in d.terminals():
            lay.shapes.append((M1,) + r + (lo if mid(r)[1] < d.y else hi,))
    ylo, yhi = ends[0][0][1], ends[0][1][1]
    lay.rect(M1, XR[0] - 0.125, yhi - 0.3, XR[1] + 0.125, yhi + 0.3, "mid1")
    lay.rect(M1, XR[2] - 0.125, yhi - 0.3, XR[3] + 0.125, yhi + 0.3, "mid2")
    lay.rect(M1, XR[1] - 0.125, ylo - 0.3, XR[2] + 0.125, ylo + 0.3, "ct")
    lay.rect(M1, xct - 0.15, ylo, xct + 0.15, y1 + 1.35, "ct")
    lay.via(xct, y1 + 1.35, 1, 2, "ct")
    for k, net in ((0, "sc1"), (3, "sc2")):
        lay.to_trunk(lane_y[net], xmin, XR[k], net, over=0.2)
        lay.via(XR[k], ylo, 1, 3, net)
        lay.trunk(XR[k], ylo - 0.25, lane_y[net] + 0.25, net)

    # -- guard ring of the NMOS group ----------------------------------------------
    gx1 = XR[3] + 0.635 + 0.6 + 0.29
    # its top sets the well above, whose tail shares a cs lane with the pair
    gy1 = 27.14
    assert max(d.box[3] for d in rd) + 0.6 + 0.29 <= gy1
    lay.tap_ring(x0, 0.8, gx1, gy1, "vss")

    # -- PMOS group: tail with the bias mirror, then the CMFB mirrors --------------
    yw = gy1 + 0.8
    tail = Dev(lay, "ota2_tail", x0 + 13.43, yw + 4.095)
    mc3 = Dev(lay, "ota2_mc3", x0 + 4.27, tail.box[3] + 0.6 + 2.345)
    mc45 = Dev(lay, "ota2_mc45", mc3.box[2] + 0.6 + 3.125, mc3.y)
    lay.rect(NWELL, x0, yw, tail.box[2], mc3.box[3])
    # tail strips: vbn (xmpn), vdd, ib (xmpb), vdd, then cs and vdd (xmt)
    tn = ["vbn", "vdd", "ib", "vdd"] + ["cs", "vdd"] * 4
    own_mos(tail, tn, ["ib"] * 11)
    lay.ring_metal(tail, "vdd")
    ty = tail.y
    ring_lane(lay, ((tail, [k for k, n in enumerate(tn) if n == "vdd"]),), ty - 2.0, "vdd", X_VDD)
    # cs on the pair's first row lane, which meets the cs trunk there too
    for k in [k for k, n in enumerate(tn) if n == "cs"]:
        strip_via(lay, tail, k, Y0 - 3.33, "cs")
    lay.lane(Y0 - 3.33, X_CS, tail.strip(10)[2] + 0.2, "cs")
    strips_to(lay, tail, (0,), ty + 1.5, "vbn", XT["vbn"], over=0.2)
    lay.trunk(XT["vbn"], yb - 0.25, ty + 1.75, "vbn")
    gate_to(lay, tail, range(11), "ib", X_IB)
    bridge(lay, tail, 2, "top", "ib")
    # CMFB mirrors: xmc3 (vdd dc1 vdd dc1), xmc4 | xmc5 (dc2 vdd vcmfb)
    own_mos(mc3, ["vdd", "dc1", "vdd", "dc1"], ["dc1"] * 3)
    own_mos(mc45, ["dc2", "vdd", "vcmfb"], ["dc2"] * 2)
    my = mc3.y
    for d in (mc3, mc45):
        lay.ring_metal(d, "vdd")
    ring_lane(lay, ((mc3, (0, 2)), (mc45, (1,))), my + 0.9, "vdd", X_VDD)
    strips_to(lay, mc45, (2,), my - 0.3, "vcmfb", X_VF)
    strips_to(lay, mc45, (0,), my + 0.3, "dc2", XT["dc2"], over=0.2)
    strips_to(lay, mc3, (1, 3), my - 0.9, "dc1", XT["dc1"], over=0.2)
    gate_bar(lay, mc3, range(3), "top", "dc1")
    bridge(lay, mc3, 1, "top", "dc1")
    gate_bar(lay, mc45, range(2), "top", "dc2")
    bridge(lay, mc45, 0, "top", "dc2")
    lay.trunk(XT["dc1"], lane_y["dc1"] - 0.25, my - 0.65, "dc1")
    lay.trunk(XT["dc2"], lane_y["dc2"] - 0.25, my + 0.55, "dc2")
    lay.trunk(XT["cms"], ycm - 0.25, GAP["cms"] + 0.25, "cms")
    lay.via(XT["cms"], GAP["cms"], 3, 4, "cms")
    lay.trunk(XT["vcm"], yvc - 0.25, TOP, "vcm")
    return XT, gx1


def draw_channel(lay, xr):
    """Facing-edge pins, the channel's drops and the met4 runs inward."""
    for net in ("vss", "cms", "vdd"):
        y, x, yg = PIN_Y[net], XCH[net], GAP[net]
        lay.rect(M3, 0, y - 1, x + 0.25, y + 1, net)
        lay.via(x, y, 3, 4, net)
        lay.vwire(4, x, min(y, yg) - 0.25, max(y, yg) + 0.25, 0.5, net)
        lay.hwire(4, x - 0.25, xr[net] + 0.25, yg, 0.5, net)
        lay.via(xr[net], yg, 3, 4, net)
    for pin, net in (("vga", "inn"), ("vgb", "inp")):
        y, x, yg = PIN_Y[pin], XCH[net], GAP[net]
        lay.rect(M3, 0, y - 1, x + 0.25, y + 1, net)
        lay.trunk(x, min(y - 1, yg - 0.25), max(y + 1, yg + 0.25), net)
        lay.via(x, yg, 3, 4, net)
        lay.hwire(4, x - 0.25, xr[net] + 0.25, yg, 0.5, net)
        lay.via(xr[net], yg, 3, 4, net)
    # outputs: the stubs run into the Miller caps' bottom plates
    for net in ("outp", "outn"):
        y = PIN_Y[net]
        lay.rect(M3, 0, y - 1, XC - CC_W / 2 - 0.5, y + 1, net)


def draw(library):
    """Draw ota2 into library (gdstk.Library); returns its Layout."""
    lay = Layout(gdstk.Cell("ota2"), library, DEVICES)
    draw_side(lay, +1)
    draw_side(lay, -1)
    draw_pair(lay)
    XT, xr = draw_cmfb(lay)
    draw_channel(lay, {"vss": X_VSS, "vdd": X_VDD, "cms": XT["cms"], "inn": X_G2, "inp": X_G})
    # left x trunks: from the load's lane to the pair's, each side
    for s in (+1, -1):
        net = "xa" if s > 0 else "xb"
        a, b = Ym(s, 13.5), Ym(s, Y0 - 3.33 - 1.5 + 0.25)
        lay.trunk(X_X, min(a, b), max(a, b), net)
    # right trunks, shared by both sides
    lay.trunk(X_CS, Ym(1, 21.69 + 0.25), Ym(-1, 21.69 + 0.25), "cs")
    lay.trunk(X_IB, 21.69 + 3.1, TOP, "ib")
    lay.trunk(X_VF, 4.15 + 0.1, Ym(-1, 13.445 + 0.59), "vcmfb")
    lay.trunk(X_VDD, 21.69 + 1.75, Ym(-1, 21.69 + 1.75), "vdd")
    lay.trunk(X_VSS, 3.65, Ym(-1, 13.15 - 0.25), "vss")
    OTA.pins(lay, XT["vcm"], xr + 0.6)
    return lay


if __name__ == "__main__":
    sys.exit(leaf_main("ota2", DEVICES, draw))
