# ----------------------------------------------------------------------------
# ota1.py  layout of ota1, the OTA of integrator 1
# ----------------------------------------------------------------------------
"""Draw build/gds/ota1.gds from the kit's generated devices.

Run from the project's root: python3 -m layout.ota1

Floor plan (origin at the lower left; x = 0 faces integ1_rc):
  channel   x 0..9     pin stubs and the input trunks
  column L  x 9..48    Miller caps and zero resistors, side a low, side b high
  main      x 51..133  side a rows (NMOS, PMOS), the input pair on the axis,
                       side b rows mirrored about y = Y0
  trunks    x 133..139 cs, ib, vbl, vdd, vss
  column R  x 139..    CMFB, tail and bias
Metal use: met1 inside devices, met2 horizontal lanes, met3 vertical trunks,
met4 long horizontal runs and the caps' top plates.
"""

import math
import sys

import gdstk

from layout.draw import (M1, M3, NWELL, PIN_Y, Dev, Devices, Layout, Ota, abba, bbox, bridge,
                         gate_bar, gate_to, leaf_main, own_mos, own_res, pad_via, ring_lane,
                         strip_via, strips_to)

DEVICES = Devices("ota1")

# -- wiring rules (um) ----------------------------------------------------------
WIRE4 = 0.50      # met4 wire width

# -- floor plan (um) ------------------------------------------------------------
Y0    = 58.305    # axis: NMOS row, PMOS row and half the pair below it
XM    = 51.40     # left edge of the main column's rings and wells
# channel trunks: each pin's trunk lies left of the trunks of lower pins
X_OUTN, X_VGB, X_VGA = 4.0, 5.5, 7.2
# left trunks of side a (mirrored for side b)
X_OUT, X_X, X_G, X_G2 = 48.3, 49.5, 50.7, 51.9
# right trunks, shared by both sides
X_CS, X_IB, X_VBL, X_VDD, X_VSS = 133.6, 134.8, 136.0, 137.2, 138.4
OTA = Ota(Y0, XM, {"out": X_OUT, "x": X_X, "inp": X_G, "inn": X_G2, "cs": X_CS, "ib": X_IB,
                   "vdd": X_VDD, "vss": X_VSS})
Ym, place = OTA.y, OTA.place


# -- the cell -------------------------------------------------------------------

def draw_side(lay, s):
    """Load, second stage and compensation of one side."""
    n = {"x": "xa", "out": "outp", "l": "la", "z": "za"} if s > 0 else \
        {"x": "xb", "out": "outn", "l": "lb", "z": "zb"}
    Y = lambda y: Ym(s, y)

    # -- NMOS row: M5 and the load, the load resistor under it ------------------
    rl = place(lay, s, "ota1_rl", 81.64, 2.39, rotation=math.pi / 2)
    load = place(lay, s, "ota1_load", 81.64, 10.15)
    m5 = place(lay, s, "ota1_m5", 54.14, 12.5)
    ring_x1 = load.box[2] + 0.6 + 0.29
    lay.tap_ring(XM, Y(0.8), ring_x1, Y(17.5), "vss")
    # load: sources (la) on strips 0, 2, 4; drains (x) on 1, 3
    lnets = [n["l"], n["x"], n["l"], n["x"], n["l"]]
    own_mos(load, lnets, ["vbl"] * 4)
    for k in (0, 2, 4):
        strip_via(lay, load, k, Y(5.2), n["l"])
    lay.lane(Y(5.2), load.strip(0)[0] - 0.2, load.strip(4)[2] + 0.2, n["l"])
    strips_to(lay, load, (1, 3), Y(7.5), n["x"], X_X)
    gate_to(lay, load, range(4), "vbl", X_VBL)
    # load resistor: la at the left end, vss at the right end into the ring
    t = sorted(rl.terminals(), key=lambda r: r[0])
    for r, net in ((t[0], n["l"]), (t[1], "vss")):
        lay.shapes.append((M1,) + r + (net,))
    xl = (t[0][0] + t[0][2]) / 2
    yl = (t[0][1] + t[0][3]) / 2
    lay.via(xl, yl, 1, 2, n["l"])
    lay.vwire(2, xl, min(yl, Y(5.2)), max(yl, Y(5.2)), 0.4, n["l"])
    r = t[1]
    lay.rect(M1, r[0], Y(0.9), r[2], (r[1] + r[3]) / 2, "vss")
    # M5: drains (out) on 1, 3; sources (vss) on 0, 2, 4; gates from x
    own_mos(m5, ["vss", n["out"], "vss", n["out"], "vss"], [n["x"]] * 4)
    strips_to(lay, m5, (1, 3), Y(13.3), n["out"], X_OUT)
    for k in (0, 2, 4):
        strip_via(lay, m5, k, Y(11.7), "vss")
    lay.lane(Y(11.7), XM, m5.strip(4)[2] + 0.2, "vss")
    lay.via(XM + 0.145, Y(11.7), 1, 2, "vss")
    gate_to(lay, m5, range(4), n["x"], X_X)
    # ring to the vss trunk
    lay.via(ring_x1 - 0.145, Y(9.0), 1, 2, "vss")
    lay.to_trunk(Y(9.0), ring_x1 - 0.3, X_VSS, "vss")

    # -- PMOS row: M7 and the start-up device MS ---------------------------------
    yp = 26.395
    OTA.pmos_row(lay, s, "ota1_m7", "ota1_ms", XM + 23.735, yp, 8.095, (4.5, 4.5, 1.5, 1.5),
                 n["out"], n["x"])

    # -- left trunks ---------------------------------------------------------------
    lay.trunk(X_OUT, min(Y(13.05), Y(yp - 4.25)), max(Y(13.05), Y(yp - 4.25)), n["out"])
    lay.trunk(X_X, min(Y(7.25), Y(Y0 - 15.58)), max(Y(7.25), Y(Y0 - 15.58)), n["x"])

    # -- Miller cap and zero resistor ----------------------------------------------
    cc = place(lay, s, "ota1_cc", 27.13, 24.4, rotation=math.pi, x_reflection=True)
    rz = place(lay, s, "ota1_rz", 46.2, 24.4)
    t = sorted(rz.terminals(), key=lambda r: Ym(s, (r[1] + r[3]) / 2))
    tz, tx = t[0], t[1]
    lay.shapes.append((M1,) + tz + (n["z"],))
    lay.shapes.append((M1,) + tx + (n["x"],))
    xz, yz = (tz[0] + tz[2]) / 2, (tz[1] + tz[3]) / 2
    lay.via(xz, yz, 1, 4, n["z"])
    lay.hwire(4, 43.5, xz + 0.25, yz, WIRE4, n["z"])
    xx, yx = (tx[0] + tx[2]) / 2, (tx[1] + tx[3]) / 2
    lay.via(xx, yx, 1, 2, n["x"])
    lay.to_trunk(yx, xx - 0.2, X_X, n["x"])
    # bottom plate (met3) to the output trunk
    lay.rect(M3, 44.0, Y(17.0), X_OUT + 0.25, Y(18.0), n["out"])
    return cc


def draw_pair(lay):
    """Input pair in two rows, ABBAABBA over BAABBAAB in two-finger units, a
    dummy finger at each end; the rows share a guard-ring side (cs)."""
    ys = OTA.pair(lay, "ota1_pair", ("ABBAABBA", "BAABBAAB"), 5.0, Y0 - 3)
    ya, yb = min(ys["inp"]), max(ys["inn"])
    lay.trunk(X_G, ya - 0.25, max(ys["inp"]) + 0.25, "inp")
    lay.trunk(X_G2, min(ys["inn"]) - 0.25, yb + 0.25, "inn")


def draw_cmfb(lay):
    """Column R: CMFB pairs, their degeneration, tail, mirrors and bias."""
    x0 = X_VSS + 1.2                      # ring's outer edge
    xi = x0 + 0.29 + 0.6                  # first device edge
    # local trunks between the transistors and the resistors
    XT = {"cms": 163.5, "vcm": 164.7, "di": 165.9, "vbn": 167.1, "dc1": 168.3, "dc2": 169.5}
    XR = [172.2 + 2.5 * k for k in range(6)]      # RI1a RI2a RI2b RI1b RD1 RD2

    # -- bias and current sources: xmbn (finger 0), xmct (fingers 1-4) -------------
    mbn = Dev(lay, "ota1_mbn", xi + 10.995, 1.69 + 5.46)
    nets = ["vbn", "vss", "ct", "vss", "ct", "vss"]
    own_mos(mbn, nets, ["vbn"] * 5)
    for k in (1, 3, 5):
        strip_via(lay, mbn, k, 4.0, "vss")
    lay.lane(4.0, x0 + 0.1, mbn.strip(5)[2] + 0.2, "vss")
    lay.via(x0 + 0.145, 4.0, 1, 2, "vss")
    for k in (2, 4):
        strip_via(lay, mbn, k, 6.5, "ct")
    lay.lane(6.5, mbn.strip(2)[0] - 0.2, (XR[4] + XR[5]) / 2, "ct")
    _, _, yb = gate_to(lay, mbn, range(5), "vbn", XT["vbn"])
    bridge(lay, mbn, 0, "top", "vbn")

    # -- slow CMFB pair xmi1 (A) / xmi2 (B), ABBA ----------------------------------
    yi = 12.61 + 0.8 + 5.46
    lane_y = {"vbl": 15.0, "di": 16.5, "s1": 19.5, "s2": 21.0}
    xmin, xmax, ycm, yvc = abba(lay, "ota1_mi", xi + 2.415, 5.33, yi, ("vbl", "s1", "cms"),
                                ("di", "s2", "vcm"), lane_y)
    lay.to_trunk(15.0, xmax, X_VBL, "vbl")
    lay.to_trunk(16.5, xmin, XT["di"], "di")
    lay.lane(19.5, xmin, XR[0], "s1")
    lay.lane(21.0, xmin, XR[1], "s2")
    lay.to_trunk(ycm, xmin, XT["cms"], "cms")
    lay.to_trunk(yvc, xmin, XT["vcm"], "vcm")

    # -- fast CMFB pair xmc1 (A) / xmc2 (B), ABBA ----------------------------------
    yc = yi + 5.46 + 0.8 + 5.46
    lane_y = {"dc1": yc - 3.6, "dc2": yc - 2.1, "sc1": yc + 0.9, "sc2": yc + 2.4}
    xmin, _, ycm2, yvc2 = abba(lay, "ota1_mc", xi + 1.415, 3.33, yc, ("dc1", "sc1", "cms"),
                               ("dc2", "sc2", "vcm"), lane_y)
    lay.to_trunk(lane_y["dc1"], xmin, XT["dc1"], "dc1")
    lay.to_trunk(lane_y["dc2"], xmin, XT["dc2"], "dc2")
    lay.lane(lane_y["sc1"], xmin, XR[4], "sc1")
    lay.lane(lane_y["sc2"], xmin, XR[5], "sc2")
    lay.to_trunk(ycm2, xmin, XT["cms"], "cms")
    lay.to_trunk(yvc2, xmin, XT["vcm"], "vcm")

    # -- xmit: si from the slow pair's degeneration --------------------------------
    yt = yc + 5.46 + 0.8 + 4.46
    mit = Dev(lay, "ota1_mit", xi + 2.415, yt)
    own_mos(mit, ["si", "vss"], ["vbn"])
    strip_via(lay, mit, 0, yt - 1.3, "si")
    lay.lane(yt - 1.3, mit.strip(0)[0] - 0.2, XR[2], "si")
    strip_via(lay, mit, 1, yt + 1.2, "vss")
    lay.lane(yt + 1.2, x0 + 0.1, mit.strip(1)[2] + 0.2, "vss")
    lay.via(x0 + 0.145, yt + 1.2, 1, 2, "vss", tall=True)
    xg, yg = pad_via(lay, mit, 0, "top", "vbn")
    lay.to_trunk(yg, xg - 0.2, XT["vbn"], "vbn")

    # -- resistors: RI1a RI2a RI2b RI1b (two bodies a side), RD1 RD2 --------------
    hri = bbox(DEVICES.cell("ota1_ri"))[3]
    hrd = bbox(DEVICES.cell("ota1_rd"))[3]
    yri = 1.69 + hri
    ri = [Dev(lay, "ota1_ri", XR[k], yri) for k in range(4)]
    yrd = yri + hri - hrd
    rd = [Dev(lay, "ota1_rd", XR[4 + k], yrd) for k in range(2)]
    ends = {}
    for k, (d, lo, hi) in enumerate(zip(ri + rd,
                                        ["s1", "s2", "si", "si", "sc1", "sc2"],
                                        ["mid1", "mid2", "mid2", "mid1", "ct", "ct"])):
        own_res(d, lo, hi)
        t = d.terminals()
        ends[k] = [((r[0] + r[2]) / 2, (r[1] + r[3]) / 2) for r in t]
    # tops: mid2 and ct by metal 1, mid1 over them on metal 2
    lay.rect(M1, XR[1] - 0.125, ends[1][1][1] - 0.3, XR[2] + 0.125, ends[1][1][1] + 0.3, "mid2")
    lay.rect(M1, XR[4] - 0.125, ends[4][1][1] - 0.3, XR[5] + 0.125, ends[4][1][1] + 0.3, "ct")
    ymid = ends[0][1][1]
    lay.via(XR[0], ymid, 1, 2, "mid1", tall=True)
    lay.via(XR[3], ymid, 1, 2, "mid1", tall=True)
    lay.lane(ymid, XR[0] - 0.2, XR[3] + 0.2, "mid1")
    # bottoms of RI2b and RI1b: si
    ysi = ends[2][0][1]
    lay.rect(M1, XR[2] - 0.125, ysi - 0.3, XR[3] + 0.125, ysi + 0.3, "si")
    # each bottom end up (or down) to its lane on metal 3
    for k, ytarget, net in ((0, 19.5, "s1"), (1, 21.0, "s2"), (2, yt - 1.3, "si"),
                            (4, lane_y["sc1"], "sc1"), (5, lane_y["sc2"], "sc2")):
        xe, ye = ends[k][0]
        lay.via(xe, ye, 1, 3, net)
        lay.trunk(xe, min(ye, ytarget) - 0.25, max(ye, ytarget) + 0.25, net)
        lay.via(xe, ytarget, 2, 3, net)
    # ct: from the RD tops down to xmct's lane
    xct = (XR[4] + XR[5]) / 2
    yct = ends[4][1][1]
    lay.via(xct, yct, 1, 3, "ct")
    lay.trunk(xct, 6.25, yct + 0.25, "ct")
    lay.via(xct, 6.5, 2, 3, "ct")

    # -- guard ring of the NMOS group -----------------------------------------------
    gx1 = XR[5] + 0.635 + 0.6 + 0.29
    gy1 = max(d.box[3] for d in ri + rd) + 0.6 + 0.29
    lay.tap_ring(x0, 0.8, gx1, gy1, "vss")
    # a tap column inside the group: latch-up distance of the CMFB pairs
    lay.tap_strip(162.8, 0.8 + 0.29, 163.09, gy1 - 0.29, "vss")
    lay.via(x0 + 0.145, 10.0, 1, 2, "vss", tall=True)
    lay.to_trunk(10.0, x0 + 0.3, X_VSS, "vss")

    # -- PMOS group: tail with the fast CMFB loads, slow mirror, bias --------------
    yw = gy1 + 0.8
    tail = Dev(lay, "ota1_tail", x0 + 8.735, yw + 3.345)
    mi34 = Dev(lay, "ota1_mi34", x0 + 9.415, tail.box[3] + 0.6 + 5.095)
    mpb = Dev(lay, "ota1_mpb", x0 + 7.705, mi34.box[3] + 0.6 + 4.595)
    lay.rect(NWELL, x0, yw, max(d.box[2] for d in (tail, mi34, mpb)), mpb.box[3])
    # tail strips: vdd even; dc2 (1), cs (3-17), dc1 (19)
    tn = ["vdd" if k % 2 == 0 else "cs" for k in range(21)]
    tn[1], tn[19] = "dc2", "dc1"
    own_mos(tail, tn, ["dc2", "dc2"] + ["dc1"] * 18)
    lay.ring_metal(tail, "vdd")
    ty = tail.y
    ring_lane(lay, ((tail, [k for k, n in enumerate(tn) if n == "vdd"]),), ty - 1.5, "vdd", X_VDD)
    strips_to(lay, tail, [k for k, n in enumerate(tn) if n == "cs"], ty - 0.3, "cs", X_CS)
    strips_to(lay, tail, (1,), ty + 0.9, "dc2", XT["dc2"])
    gate_bar(lay, tail, range(2), "top", "dc2")
    bridge(lay, tail, 1, "top", "dc2")
    _, _, yg = gate_to(lay, tail, range(2, 20), "dc1", XT["dc1"])
    bridge(lay, tail, 19, "top", "dc1")
    lay.trunk(XT["dc1"], lane_y["dc1"] - 0.25, yg + 0.25, "dc1")
    lay.trunk(XT["dc2"], lane_y["dc2"] - 0.25, ty + 0.9 + 0.25, "dc2")
    # slow mirror: vdd di vdd vbl vdd, gates di
    own_mos(mi34, ["vdd", "di", "vdd", "vbl", "vdd"], ["di"] * 4)
    lay.ring_metal(mi34, "vdd")
    my = mi34.y
    ring_lane(lay, ((mi34, (0, 2, 4)),), my - 3.0, "vdd", X_VDD)
    strips_to(lay, mi34, (3,), my - 1.0, "vbl", X_VBL)
    strips_to(lay, mi34, (1,), my + 1.5, "di", XT["di"])
    lay.trunk(XT["di"], 16.25, my + 1.75, "di")
    gate_bar(lay, mi34, range(4), "top", "di")
    bridge(lay, mi34, 1, "top", "di")
    # bias: vdd ib vdd ib vdd vbn vdd, gates ib
    own_mos(mpb, ["vdd", "ib", "vdd", "ib", "vdd", "vbn", "vdd"], ["ib"] * 6)
    lay.ring_metal(mpb, "vdd")
    py = mpb.y
    ring_lane(lay, ((mpb, (0, 2, 4, 6)),), py - 2.5, "vdd", X_VDD)
    strips_to(lay, mpb, (1, 3), py - 0.5, "ib", X_IB)
    strips_to(lay, mpb, (5,), py + 1.5, "vbn", XT["vbn"])
    lay.trunk(XT["vbn"], yb - 0.25, py + 1.75, "vbn")
    gate_bar(lay, mpb, range(6), "top", "ib")
    bridge(lay, mpb, 1, "top", "ib")
    # cms and vcm trunks
    lay.trunk(XT["cms"], ycm - 0.25, PIN_Y["cms"] + 0.25, "cms")
    lay.via(XT["cms"], PIN_Y["cms"], 3, 4, "cms")
    return XT, gx1


def draw_channel(lay):
    """Facing-edge pins, the channel's trunks and the long met4 runs."""
    top = 2 * Y0
    # vss, cms, vdd: a met3 stub, then met4 into the cell
    for net, x_end in (("vss", X_VSS), ("cms", 163.5), ("vdd", X_VDD)):
        y = PIN_Y[net]
        lay.rect(M3, 0, y - 1, 2.5, y + 1, net)
        lay.via(1.75, y, 3, 4, net)
        w = 1.0 if net == "vss" else WIRE4
        lay.hwire(4, 1.5, x_end + 0.25, y, w, net)
        lay.via(x_end, y, 3, 4, net)
    # outp: the stub runs into the side-a Miller cap's bottom plate
    lay.rect(M3, 0, PIN_Y["outp"] - 1, 9.6, PIN_Y["outp"] + 1, "outp")
    # outn: up the channel into the side-b Miller cap's bottom plate
    y = PIN_Y["outn"]
    lay.rect(M3, 0, y - 1, X_OUTN + 0.25, y + 1, "outn")
    lay.trunk(X_OUTN, y - 1, 76.75, "outn")
    lay.rect(M3, X_OUTN - 0.25, 75.75, 9.6, 76.75, "outn")
    # vgb (inp): up to y = 42.5, across on met4, down to the A gates;
    # vga (inn): up to y = 70, across on met4, up to the B gates
    for pin, net, x, yr, xg in (("vgb", "inp", X_VGB, 42.5, X_G),
                                ("vga", "inn", X_VGA, 70.0, X_G2)):
        y = PIN_Y[pin]
        lay.rect(M3, 0, y - 1, x + 0.25, y + 1, net)
        lay.trunk(x, y - 1, yr + 0.25, net)
        lay.via(x, yr, 3, 4, net)
        lay.hwire(4, x - 0.25, xg + 0.25, yr, WIRE4, net)
        lay.via(xg, yr, 3, 4, net)
    # right trunks, shared by both sides
    lay.trunk(X_CS, 27.6, top - 27.6, "cs")
    lay.trunk(X_IB, 33.4, top, "ib")
    lay.trunk(X_VBL, 14.75, top - 16.2, "vbl")
    lay.trunk(X_VDD, 30.6, top - 30.6, "vdd")
    lay.trunk(X_VSS, 1.0, top - 1.0, "vss")


def draw(library):
    """Draw ota1 into library (gdstk.Library); returns its Layout."""
    lay = Layout(gdstk.Cell("ota1"), library, DEVICES)
    draw_side(lay, +1)
    draw_side(lay, -1)
    draw_pair(lay)
    XT, xr = draw_cmfb(lay)
    draw_channel(lay)
    # the vcm trunk up to its pin at the top edge; labels and extent
    lay.trunk(XT["vcm"], 13.3, 2 * Y0, "vcm")
    OTA.pins(lay, XT["vcm"], xr + 0.6)
    return lay


if __name__ == "__main__":
    sys.exit(leaf_main("ota1", DEVICES, draw))
