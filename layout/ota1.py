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

from layout.draw import (M1, M3, NWELL, Dev, Devices, Layout, bbox, bridge, new_library, write,
                         gate_bar, own_mos, own_res, pad_via, ring_sides, strip_via)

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
# pin centres on the facing edge
PIN_Y = {"vss": 5, "outp": 15, "vga": 25, "vgb": 35, "outn": 45, "cms": 55, "vdd": 65}
PORT = {"vga": "inn", "vgb": "inp"}


# -- the cell -------------------------------------------------------------------

def Ym(s, y):
    """Side a's design y on side s (+1 for a, -1 for b)."""
    return y if s > 0 else 2 * Y0 - y


def place(lay, s, name, x, y, rotation=0.0, x_reflection=False):
    """A device of side a's design, mirrored about the axis for side b."""
    if s > 0:
        return Dev(lay, name, x, y, rotation, x_reflection)
    return Dev(lay, name, x, Ym(s, y), -rotation, not x_reflection)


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
    for k in (1, 3):
        strip_via(lay, load, k, Y(7.5), n["x"])
    lay.lane(Y(7.5), X_X, load.strip(3)[2] + 0.2, n["x"])
    lay.via(X_X, Y(7.5), 2, 3, n["x"])
    x0, x1, yc = gate_bar(lay, load, range(4), "top", "vbl")
    lay.via(x1 - 0.3, yc, 1, 2, "vbl")
    lay.lane(yc, x1 - 0.5, X_VBL, "vbl")
    lay.via(X_VBL, yc, 2, 3, "vbl")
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
    for k in (1, 3):
        strip_via(lay, m5, k, Y(13.3), n["out"])
    lay.lane(Y(13.3), X_OUT, m5.strip(3)[2] + 0.2, n["out"])
    lay.via(X_OUT, Y(13.3), 2, 3, n["out"])
    for k in (0, 2, 4):
        strip_via(lay, m5, k, Y(11.7), "vss")
    lay.lane(Y(11.7), XM, m5.strip(4)[2] + 0.2, "vss")
    lay.via(XM + 0.145, Y(11.7), 1, 2, "vss")
    x0, x1, yc = gate_bar(lay, m5, range(4), "top", n["x"])
    lay.via(x0 + 0.3, yc, 1, 2, n["x"])
    lay.lane(yc, X_X, x0 + 0.5, n["x"])
    lay.via(X_X, yc, 2, 3, n["x"])
    # ring to the vss trunk
    lay.via(ring_x1 - 0.145, Y(9.0), 1, 2, "vss")
    lay.lane(Y(9.0), ring_x1 - 0.3, X_VSS, "vss")
    lay.via(X_VSS, Y(9.0), 2, 3, "vss")

    # -- PMOS row: M7 and the start-up device MS ---------------------------------
    yp = 26.395
    m7 = place(lay, s, "ota1_m7", XM + 23.735, yp)
    ms = place(lay, s, "ota1_ms", m7.box[2] + 0.6 + 5.415, yp)
    lay.rect(NWELL, XM, Y(yp - 8.095), ms.box[2], Y(yp + 8.095))
    m7nets = [("vdd" if k % 2 == 0 else n["out"]) for k in range(21)]
    own_mos(m7, m7nets, ["ib"] * 20)
    lay.ring_metal(m7, "vdd")
    msnets = ["cs", n["x"], "cs", n["x"], "cs"]
    own_mos(ms, msnets, ["ib"] * 4)
    lay.ring_metal(ms, "vdd")
    for k in range(1, 21, 2):
        strip_via(lay, m7, k, Y(yp - 4.5), n["out"])
    lay.lane(Y(yp - 4.5), X_OUT, m7.strip(19)[2] + 0.2, n["out"])
    lay.via(X_OUT, Y(yp - 4.5), 2, 3, n["out"])
    for k in range(0, 21, 2):
        strip_via(lay, m7, k, Y(yp + 4.5), "vdd")
    for x in ring_sides(m7) + ring_sides(ms):
        lay.via(x, Y(yp + 4.5), 1, 2, "vdd", tall=True)
    lay.lane(Y(yp + 4.5), ring_sides(m7)[0] - 0.2, X_VDD, "vdd")
    lay.via(X_VDD, Y(yp + 4.5), 2, 3, "vdd")
    for k in (1, 3):
        strip_via(lay, ms, k, Y(yp - 1.5), n["x"])
    lay.lane(Y(yp - 1.5), X_X, ms.strip(3)[2] + 0.2, n["x"])
    lay.via(X_X, Y(yp - 1.5), 2, 3, n["x"])
    for k in (0, 2, 4):
        strip_via(lay, ms, k, Y(yp + 1.5), "cs")
    lay.lane(Y(yp + 1.5), ms.strip(0)[0] - 0.2, X_CS, "cs")
    lay.via(X_CS, Y(yp + 1.5), 2, 3, "cs")
    xa0, xa1, yc = gate_bar(lay, m7, range(20), "top", "ib")
    xb0, xb1, _ = gate_bar(lay, ms, range(4), "top", "ib")
    lay.via(xa0 + 0.3, yc, 1, 2, "ib")
    lay.via(xb0 + 0.3, yc, 1, 2, "ib")
    lay.lane(yc, xa0 + 0.1, X_IB, "ib")
    lay.via(X_IB, yc, 2, 3, "ib")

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
    lay.lane(yx, xx - 0.2, X_X, n["x"])
    lay.via(X_X, yx, 2, 3, n["x"])
    # bottom plate (met3) to the output trunk
    lay.rect(M3, 44.0, Y(17.0), X_OUT + 0.25, Y(18.0), n["out"])
    return cc


def draw_pair(lay):
    """Input pair in two rows, ABBAABBA over BAABBAAB in two-finger units, a
    dummy finger at each end; the rows share a guard-ring side (cs)."""
    h = bbox(DEVICES.cell("ota1_pair"))
    pitch = (h[3] - h[1]) - 0.53
    xc = XM + 0.29 + 0.8 + (h[2] - h[0]) / 2
    rows = []
    for yr, units in ((Y0 - pitch / 2, "ABBAABBA"), (Y0 + pitch / 2, "BAABBAAB")):
        pair = Dev(lay, "ota1_pair", xc, yr)
        strip_nets = ["cs"] * 19
        gate_nets = ["cs"] * 18
        for u, c in enumerate(units):
            strip_nets[2 + 2 * u] = "xa" if c == "A" else "xb"
            gate_nets[1 + 2 * u] = gate_nets[2 + 2 * u] = "inp" if c == "A" else "inn"
        own_mos(pair, strip_nets, gate_nets)
        lay.ring_metal(pair, "cs")
        bridge(lay, pair, 0, "top", "cs")
        bridge(lay, pair, 18, "top", "cs")
        rows.append((pair, strip_nets, gate_nets))
    (p1, s1, g1), (p2, s2, g2) = rows
    # drains: xa below and xb above each row's centre line, mirrored in row 2
    lanes = [(p1, s1, {"xa": p1.y - 5, "xb": p1.y + 5, "cs": p1.y}),
             (p2, s2, {"xa": p2.y - 5, "xb": p2.y + 5, "cs": p2.y})]
    for pair, sn, ly in lanes:
        for k, net in enumerate(sn):
            strip_via(lay, pair, k, ly[net], net)
    last = lambda pair, sn, net: max(pair.strip(k)[2] for k, n in enumerate(sn) if n == net) + 0.2
    # the rows' drains meet on met3 over the left dummies
    d0 = p1.pad(0, "top")
    xva, xvb = (d0[0] + d0[2]) / 2 - 0.8, (d0[0] + d0[2]) / 2 + 0.8
    lay.lane(lanes[0][2]["xa"], X_X, last(p1, s1, "xa"), "xa")
    lay.via(X_X, lanes[0][2]["xa"], 2, 3, "xa")
    lay.lane(lanes[1][2]["xa"], xva - 0.2, last(p2, s2, "xa"), "xa")
    lay.trunk(xva, lanes[0][2]["xa"] - 0.25, lanes[1][2]["xa"] + 0.25, "xa")
    lay.via(xva, lanes[0][2]["xa"], 2, 3, "xa")
    lay.via(xva, lanes[1][2]["xa"], 2, 3, "xa")
    lay.lane(lanes[1][2]["xb"], X_X, last(p2, s2, "xb"), "xb")
    lay.via(X_X, lanes[1][2]["xb"], 2, 3, "xb")
    lay.lane(lanes[0][2]["xb"], xvb - 0.2, last(p1, s1, "xb"), "xb")
    lay.trunk(xvb, lanes[0][2]["xb"] - 0.25, lanes[1][2]["xb"] + 0.25, "xb")
    lay.via(xvb, lanes[0][2]["xb"], 2, 3, "xb")
    lay.via(xvb, lanes[1][2]["xb"], 2, 3, "xb")
    # sources: one lane a row, through the rings to the cs trunk
    for pair in (p1, p2):
        rl, rr = ring_sides(pair)
        lay.via(rl, pair.y, 1, 2, "cs", tall=True)
        lay.via(rr, pair.y, 1, 2, "cs", tall=True)
        lay.lane(pair.y, rl - 0.2, X_CS, "cs")
        lay.via(X_CS, pair.y, 2, 3, "cs")
    # gates: A (inp) from each row's lower pads, B (inn) from its upper pads
    ys = {}
    for pair, gn in ((p1, g1), (p2, g2)):
        for side, net in (("bot", "inp"), ("top", "inn")):
            xs = [pad_via(lay, pair, f, side, net) for f, n in enumerate(gn) if n == net]
            y = xs[0][1]
            ys.setdefault(net, []).append(y)
            x_trunk = X_G if net == "inp" else X_G2
            lay.lane(y, x_trunk, max(x for x, _ in xs) + 0.2, net)
            lay.via(x_trunk, y, 2, 3, net)
    ya, yb = min(ys["inp"]), max(ys["inn"])
    lay.trunk(X_G, ya - 0.25, max(ys["inp"]) + 0.25, "inp")
    lay.trunk(X_G2, min(ys["inn"]) - 0.25, yb + 0.25, "inn")
    # outer guard ring to vss
    g0 = p1.box[1] - 0.8 - 0.29
    g1_ = p2.box[3] + 0.8 + 0.29
    x1 = p1.box[2] + 0.8 + 0.29
    lay.tap_ring(XM, g0, x1, g1_, "vss")
    lay.via(x1 - 0.145, Y0 - 3, 1, 2, "vss", tall=True)
    lay.lane(Y0 - 3, x1 - 0.3, X_VSS, "vss")
    lay.via(X_VSS, Y0 - 3, 2, 3, "vss")
    return ya, yb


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
    bx0, bx1, yb = gate_bar(lay, mbn, range(5), "top", "vbn")
    bridge(lay, mbn, 0, "top", "vbn")
    lay.via(bx1 - 0.3, yb, 1, 2, "vbn")
    lay.lane(yb, bx1 - 0.5, XT["vbn"], "vbn")
    lay.via(XT["vbn"], yb, 2, 3, "vbn")

    # -- slow CMFB pair xmi1 (A) / xmi2 (B), ABBA ----------------------------------
    yi = 12.61 + 0.8 + 5.46
    units = []
    for k, c in enumerate("ABBA"):
        d = Dev(lay, "ota1_mi", xi + 2.415 + 5.33 * k, yi)
        drain_left = k < 2
        dn, sn, gn = ("vbl", "s1", "cms") if c == "A" else ("di", "s2", "vcm")
        sn_list = [dn, sn] if drain_left else [sn, dn]
        own_mos(d, sn_list, [gn])
        units.append((d, c, sn_list))
    lane_y = {"vbl": 15.0, "di": 16.5, "s1": 19.5, "s2": 21.0}
    for d, c, sn_list in units:
        for k, net in enumerate(sn_list):
            strip_via(lay, d, k, lane_y[net], net)
    xs = [d.strip(k) for d, c, sl in units for k in range(2)]
    xmin, xmax = min(r[0] for r in xs) - 0.2, max(r[2] for r in xs) + 0.2
    lay.lane(15.0, X_VBL, xmax, "vbl")
    lay.via(X_VBL, 15.0, 2, 3, "vbl")
    lay.lane(16.5, xmin, XT["di"], "di")
    lay.via(XT["di"], 16.5, 2, 3, "di")
    lay.lane(19.5, xmin, XR[0], "s1")
    lay.lane(21.0, xmin, XR[1], "s2")
    ycm = yvc = None
    for d, c, sl in units:
        if c == "A":
            xc, ycm = pad_via(lay, d, 0, "top", "cms")
        else:
            xc, yvc = pad_via(lay, d, 0, "bot", "vcm")
    lay.lane(ycm, xmin, XT["cms"], "cms")
    lay.via(XT["cms"], ycm, 2, 3, "cms")
    lay.lane(yvc, xmin, XT["vcm"], "vcm")
    lay.via(XT["vcm"], yvc, 2, 3, "vcm")

    # -- fast CMFB pair xmc1 (A) / xmc2 (B), ABBA ----------------------------------
    yc = yi + 5.46 + 0.8 + 5.46
    units = []
    for k, c in enumerate("ABBA"):
        d = Dev(lay, "ota1_mc", xi + 1.415 + 3.33 * k, yc)
        drain_left = k < 2
        dn, sn, gn = ("dc1", "sc1", "cms") if c == "A" else ("dc2", "sc2", "vcm")
        sn_list = [dn, sn] if drain_left else [sn, dn]
        own_mos(d, sn_list, [gn])
        units.append((d, c, sn_list))
    lane_y = {"dc1": yc - 3.6, "dc2": yc - 2.1, "sc1": yc + 0.9, "sc2": yc + 2.4}
    for d, c, sn_list in units:
        for k, net in enumerate(sn_list):
            strip_via(lay, d, k, lane_y[net], net)
    xs = [d.strip(k) for d, c, sl in units for k in range(2)]
    xmin, xmax = min(r[0] for r in xs) - 0.2, max(r[2] for r in xs) + 0.2
    lay.lane(lane_y["dc1"], xmin, XT["dc1"], "dc1")
    lay.via(XT["dc1"], lane_y["dc1"], 2, 3, "dc1")
    lay.lane(lane_y["dc2"], xmin, XT["dc2"], "dc2")
    lay.via(XT["dc2"], lane_y["dc2"], 2, 3, "dc2")
    lay.lane(lane_y["sc1"], xmin, XR[4], "sc1")
    lay.lane(lane_y["sc2"], xmin, XR[5], "sc2")
    for d, c, sl in units:
        if c == "A":
            xc, ycm2 = pad_via(lay, d, 0, "top", "cms")
        else:
            xc, yvc2 = pad_via(lay, d, 0, "bot", "vcm")
    lay.lane(ycm2, xmin, XT["cms"], "cms")
    lay.via(XT["cms"], ycm2, 2, 3, "cms")
    lay.lane(yvc2, xmin, XT["vcm"], "vcm")
    lay.via(XT["vcm"], yvc2, 2, 3, "vcm")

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
    lay.lane(yg, xg - 0.2, XT["vbn"], "vbn")
    lay.via(XT["vbn"], yg, 2, 3, "vbn")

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
    lay.lane(10.0, X_VSS, x0 + 0.3, "vss")
    lay.via(X_VSS, 10.0, 2, 3, "vss")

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
    for k, net in enumerate(tn):
        if net == "vdd":
            strip_via(lay, tail, k, ty - 1.5, "vdd")
        elif net == "cs":
            strip_via(lay, tail, k, ty - 0.3, "cs")
    for x in ring_sides(tail):
        lay.via(x, ty - 1.5, 1, 2, "vdd", tall=True)
    lay.lane(ty - 1.5, X_VDD, ring_sides(tail)[1] + 0.2, "vdd")
    lay.via(X_VDD, ty - 1.5, 2, 3, "vdd")
    lay.lane(ty - 0.3, X_CS, tail.strip(17)[2] + 0.2, "cs")
    lay.via(X_CS, ty - 0.3, 2, 3, "cs")
    strip_via(lay, tail, 1, ty + 0.9, "dc2")
    lay.lane(ty + 0.9, tail.strip(1)[0] - 0.2, XT["dc2"], "dc2")
    lay.via(XT["dc2"], ty + 0.9, 2, 3, "dc2")
    gate_bar(lay, tail, range(2), "top", "dc2")
    bridge(lay, tail, 1, "top", "dc2")
    gx0, gx1b, yg = gate_bar(lay, tail, range(2, 20), "top", "dc1")
    bridge(lay, tail, 19, "top", "dc1")
    lay.via(gx1b - 0.3, yg, 1, 2, "dc1")
    lay.lane(yg, gx1b - 0.5, XT["dc1"], "dc1")
    lay.via(XT["dc1"], yg, 2, 3, "dc1")
    lay.trunk(XT["dc1"], lane_y["dc1"] - 0.25, yg + 0.25, "dc1")
    lay.trunk(XT["dc2"], lane_y["dc2"] - 0.25, ty + 0.9 + 0.25, "dc2")
    # slow mirror: vdd di vdd vbl vdd, gates di
    own_mos(mi34, ["vdd", "di", "vdd", "vbl", "vdd"], ["di"] * 4)
    lay.ring_metal(mi34, "vdd")
    my = mi34.y
    for k in (0, 2, 4):
        strip_via(lay, mi34, k, my - 3.0, "vdd")
    for x in ring_sides(mi34):
        lay.via(x, my - 3.0, 1, 2, "vdd", tall=True)
    lay.lane(my - 3.0, X_VDD, ring_sides(mi34)[1] + 0.2, "vdd")
    lay.via(X_VDD, my - 3.0, 2, 3, "vdd")
    strip_via(lay, mi34, 3, my - 1.0, "vbl")
    lay.lane(my - 1.0, X_VBL, mi34.strip(3)[2] + 0.2, "vbl")
    lay.via(X_VBL, my - 1.0, 2, 3, "vbl")
    strip_via(lay, mi34, 1, my + 1.5, "di")
    lay.lane(my + 1.5, mi34.strip(1)[0] - 0.2, XT["di"], "di")
    lay.via(XT["di"], my + 1.5, 2, 3, "di")
    lay.trunk(XT["di"], 16.25, my + 1.75, "di")
    gate_bar(lay, mi34, range(4), "top", "di")
    bridge(lay, mi34, 1, "top", "di")
    # bias: vdd ib vdd ib vdd vbn vdd, gates ib
    own_mos(mpb, ["vdd", "ib", "vdd", "ib", "vdd", "vbn", "vdd"], ["ib"] * 6)
    lay.ring_metal(mpb, "vdd")
    py = mpb.y
    for k in (0, 2, 4, 6):
        strip_via(lay, mpb, k, py - 2.5, "vdd")
    for x in ring_sides(mpb):
        lay.via(x, py - 2.5, 1, 2, "vdd", tall=True)
    lay.lane(py - 2.5, X_VDD, ring_sides(mpb)[1] + 0.2, "vdd")
    lay.via(X_VDD, py - 2.5, 2, 3, "vdd")
    for k in (1, 3):
        strip_via(lay, mpb, k, py - 0.5, "ib")
    lay.lane(py - 0.5, X_IB, mpb.strip(3)[2] + 0.2, "ib")
    lay.via(X_IB, py - 0.5, 2, 3, "ib")
    strip_via(lay, mpb, 5, py + 1.5, "vbn")
    lay.lane(py + 1.5, mpb.strip(5)[0] - 0.2, XT["vbn"], "vbn")
    lay.via(XT["vbn"], py + 1.5, 2, 3, "vbn")
    lay.trunk(XT["vbn"], yb - 0.25, py + 1.75, "vbn")
    gate_bar(lay, mpb, range(6), "top", "ib")
    bridge(lay, mpb, 1, "top", "ib")
    # cms and vcm trunks
    lay.trunk(XT["cms"], ycm - 0.25, PIN_Y["cms"] + 0.25, "cms")
    lay.via(XT["cms"], PIN_Y["cms"], 3, 4, "cms")
    return XT, gx1


def draw_channel(lay, ya, yb):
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
    # vgb (inp): up to y = 42.5, across on met4, down to the A gates
    y = PIN_Y["vgb"]
    lay.rect(M3, 0, y - 1, X_VGB + 0.25, y + 1, "inp")
    lay.trunk(X_VGB, y - 1, 42.75, "inp")
    lay.via(X_VGB, 42.5, 3, 4, "inp")
    lay.hwire(4, X_VGB - 0.25, X_G + 0.25, 42.5, WIRE4, "inp")
    lay.via(X_G, 42.5, 3, 4, "inp")
    # vga (inn): up to y = 70, across on met4, up to the B gates
    y = PIN_Y["vga"]
    lay.rect(M3, 0, y - 1, X_VGA + 0.25, y + 1, "inn")
    lay.trunk(X_VGA, y - 1, 70.25, "inn")
    lay.via(X_VGA, 70.0, 3, 4, "inn")
    lay.hwire(4, X_VGA - 0.25, X_G2 + 0.25, 70.0, WIRE4, "inn")
    lay.via(X_G2, 70.0, 3, 4, "inn")
    # right trunks, shared by both sides
    lay.trunk(X_CS, 27.6, top - 27.6, "cs")
    lay.trunk(X_IB, 33.4, top, "ib")
    lay.trunk(X_VBL, 14.75, top - 16.2, "vbl")
    lay.trunk(X_VDD, 30.6, top - 30.6, "vdd")
    lay.trunk(X_VSS, 1.0, top - 1.0, "vss")
    # labels
    for net, y in PIN_Y.items():
        lay.label(PORT.get(net, net), 3, 1.0, y)


def build(lib):
    cell = gdstk.Cell("ota1")
    lay = Layout(cell, lib, DEVICES)
    draw_side(lay, +1)
    draw_side(lay, -1)
    ya, yb = draw_pair(lay)
    XT, xr = draw_cmfb(lay)
    draw_channel(lay, ya, yb)
    top = 2 * Y0
    # vcm and ib pins at the top edge
    lay.trunk(XT["vcm"], 13.3, top, "vcm")
    lay.label("vcm", 3, XT["vcm"], top - 0.5)
    lay.label("ib", 3, X_IB, top - 0.5)
    # the cell's extent: a boundary from the origin
    cell.add(gdstk.rectangle((0, 0), (xr + 0.6, top), layer=235, datatype=4))
    return cell, lay


def draw(library):
    """Draw ota1 into library (gdstk.Library); returns the cell."""
    cell, lay = build(library)
    return cell


def main():
    lib = new_library("ota1")
    cell, lay = build(lib)
    faults = lay.check()
    for layer, a, b in faults[:40]:
        print("short or spacing on %s: %s %s" % (layer, a, b))
    out = write(lib, "ota1")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print("ota1: %.2f x %.2f um, %d spacing faults, %s" % (x1 - x0, y1 - y0, len(faults), out))
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
