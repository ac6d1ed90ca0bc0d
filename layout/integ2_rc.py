# ----------------------------------------------------------------------------
# integ2_rc.py  layout of integ2_rc, passives and switches of integrator 2
# ----------------------------------------------------------------------------
"""Draw build/gds/integ2_rc.gds from the kit's generated devices.

Run from the project's root: python3 -m layout.integ2_rc

Floor plan (origin at the lower left; the right edge faces ota2):
  array     y 125..257  C2 units, 14 x 14 with a ring of dummies; columns of
                        one side each (a b b a repeated), top plates strapped
                        up each column on met4, bottom plates by met2 lines
                        beside each column down to the buses
  buses     y 100..120  met3, one per bottom-plate net
  row       y 88..99    bit switches, drivers, reset switches and their
                        complement between the vdd rail (above) and the vss
                        rail (below)
  channel   y 77..85    gate lines on met1; pins at the left edge
  bottom    y 0..76     R2 (left), sense network (right)
  trunks    right edge  vss outp vga vgb outn cms vdd, each turning right to
                        its pin stub; a lower pin's trunk lies further left
Metal use: met1 in the devices and the gate lines, met2 risers and column
lines, met3 buses and trunks, met4 top plates, met5 the output buses.
The bank is integrator 1's (layout/integ1_rc.py) at 0.3 of the unit, with
the same plan of units, so both sides share every bit's centroid.
"""

import os
import sys

import gdstk

from layout.draw import M1, M2, M3, M4, M5, VIA1, Devices, Layout, Mos, new_library, write

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEVICES = Devices("integ2_rc")

# -- array (um) ---------------------------------------------------------------
# The unit's met3 is 9.61 x 8.15; capm.11 keeps other met3 1.34 off a plate,
# which sets the room for the met2 lines beside a column.
PX, PY   = 14.5, 9.5      # unit pitch
NCOL     = 14             # with the ring of dummies
XA       = 12.0           # centre of column 0
YA       = 129.0          # centre of row 0
TOPX     = -4.245         # top-plate strap (the unit's met4) centre, unit frame
TOPW     = 0.33
BOTX1    = 4.785          # east edge of the unit's met4 bottom-plate strip
PLATE_X1 = 4.64           # inside the east edge of the unit's met3
LINE_X   = {2: [5.19, 8.24], 3: [5.19, 6.74, 8.24]}   # met2 lines beside a column
LINE_W   = 0.30
SIDE_A   = [0, 3, 4, 7, 8, 11]         # active columns (0..11) of side a
SIDE_B   = [1, 2, 5, 6, 9, 10]

# -- rows and rails (um) --------------------------------------------------------
YD       = 93.5           # device row centre
VSS_RAIL = (88.5, 89.3)
VDD_RAIL = (97.5, 98.3)
Y_HOP    = 99.5           # met3 risers step down to met2 below the buses
BUS0     = 101.0          # lowest bus centre
BUS_W    = 0.50
BUS_P    = 1.50
CH0      = 77.0           # lowest gate line centre
CH_P     = 0.70
CH_W     = 0.30

# -- R2 and the sense network -----------------------------------------------
XR, YR   = 19.0, 37.3     # R2 array centre
R2_P     = 1.48           # segment pitch
R2_X0    = -15.54         # centre of the first (dummy) head, array frame
R2_Y     = 31.1975        # head centres above and below the array's centre
R2_RING  = 32.96          # ring's outer edge
XS, YS   = 62.0, 39.0     # sense-resistor array centre
RS_P     = 0.83
RS_X0    = -13.695
RS_Y     = 31.9225
RS_RING  = 33.685

# -- trunks (x, um) -------------------------------------------------------------
XT0 = XA + 13 * PX + 12.0
TR = {"vss": (XT0, XT0 + 1.0), "outp": (XT0 + 2.5, XT0 + 5.5),
      "vga": (XT0 + 7.5, XT0 + 8.5), "vgb": (XT0 + 10.0, XT0 + 11.0),
      "outn": (XT0 + 12.5, XT0 + 15.5), "cms": (XT0 + 17.5, XT0 + 18.5),
      "vdd": (XT0 + 20.0, XT0 + 22.0)}
W_CELL = XT0 + 24.0
PIN_Y = {"vss": 5, "outp": 15, "vga": 25, "vgb": 35, "outn": 45, "cms": 55, "vdd": 65}


def place(L, name, x, y):
    """A generated device; a transistor comes back with its terminals."""
    cell = L.place(name, x, y)
    return Mos(cell, x, y) if name[3] in "np" else cell


# -- the C2 array -------------------------------------------------------------
def unit_plan():
    """{(column jj of a side, row r): net}, the same for both sides: each bit
    point-symmetric about the array's centre (bit 0 against a spare), five
    spares (shorted, on the output) and the fixed units in the rest."""
    plan = {}
    for jj in range(6):
        for r in range(12):
            net = "f"
            if jj == 0:
                net = {5: "n2", 6: "n2", 4: "n1", 0: "s", 11: "s"}.get(r, "f")
            elif jj == 5:
                net = {5: "n2", 6: "n2", 7: "n1", 0: "s", 11: "s"}.get(r, "f")
            elif jj in (1, 4):
                net = "n4" if 2 <= r <= 9 else "f"
            elif jj == 2:
                net = {3: "n3", 4: "n3", 7: "n3", 8: "n3", 6: "n0"}.get(r, "f")
            else:
                net = {3: "n3", 4: "n3", 7: "n3", 8: "n3", 5: "s"}.get(r, "f")
            plan[jj, r] = net
    return plan


def bus_order():
    """Bus centres, top to bottom; vga lies below vgb so that its trunk ends
    under the vgb bus."""
    nets = ["n4b", "n3b", "n2b", "n1b", "n0b", "vgb", None, "vga", "n0a", "n1a", "n2a", "n3a", "n4a"]
    return {n: BUS0 + (len(nets) - 1 - k) * BUS_P for k, n in enumerate(nets) if n}


def draw_array(L, taken, users):
    """Units, dummies, straps and column lines; notes each line's x in taken
    and users (by bus)."""
    plan = unit_plan()
    bus_y = bus_order()
    colx = [XA + PX * i for i in range(NCOL)]
    rowy = [YA + PY * j for j in range(NCOL)]
    for i in range(NCOL):
        for j in range(NCOL):
            place(L, "i2_cu", colx[i], rowy[j])

    # -- ring of dummies: both plates on vss through metal 4 ------------------
    for j in (0, NCOL - 1):
        L.hwire(M4, colx[0] + TOPX - TOPW / 2, colx[-1] + BOTX1, rowy[j], 1.0)
    for i in (0, NCOL - 1):
        L.vwire(M4, colx[i] + TOPX, rowy[0], rowy[-1], TOPW)
        for j in range(1, NCOL - 1):
            L.hwire(M4, colx[i] + TOPX - TOPW / 2, colx[i] + BOTX1, rowy[j], 1.0)

    # -- active columns -------------------------------------------------------
    # the virtual-ground line farthest from the column's own bit plates
    order = ["n1", "n0", "n4", "n3", "n2", "f"]
    for side, cols in (("a", SIDE_A), ("b", SIDE_B)):
        for jj, c in enumerate(cols):
            x = colx[c + 1]
            # top plates: the units' met4 strips joined up the column
            L.vwire(M4, x + TOPX, rowy[1], rowy[12], TOPW)
            present = {plan[jj, r] for r in range(12)}
            nets = [n for n in order if n in present]
            for k, net in enumerate(nets):
                lx = x + LINE_X[len(nets)][k]
                full = "vg" + side if net == "f" else net + side
                taken.append(lx)
                users[full].append(lx)
                rows = [r for r in range(12) if plan[jj, r] == net]
                L.vwire(M2, lx, bus_y[full] - 0.2, rowy[max(rows) + 1] + 0.2, LINE_W)
                L.via(lx, bus_y[full], 2, 3)
                for r in rows:
                    y = rowy[r + 1]
                    L.rect(M3, x + PLATE_X1, y - 0.4, lx + 0.25, y + 0.4)
                    L.via(lx, y, 2, 3)
            # spares: bottom plate on the top plate (a shorted dummy)
            for r in range(12):
                if plan[jj, r] == "s":
                    L.hwire(M4, x + TOPX - TOPW / 2, x + BOTX1, rowy[r + 1], 1.0)
            # riser to the output bus: side a up over the top ring, b down
            if side == "a":
                yv = rowy[12] + PY / 2
                L.vwire(M4, x + TOPX, rowy[12], yv, TOPW)
                L.via(x + TOPX, yv, 4, 5)
                L.vwire(M5, x + TOPX, yv - 0.8, rowy[13], 1.6)
            else:
                yv = rowy[1] - PY / 2
                L.vwire(M4, x + TOPX, yv, rowy[1], TOPW)
                L.via(x + TOPX, yv, 4, 5)
                L.vwire(M5, x + TOPX, rowy[0], yv + 0.8, 1.6)
    return colx, rowy, bus_y


# -- switch row ---------------------------------------------------------------
GAP = 1.0                 # between device outlines


class Row:
    """Devices along y = YD, their rails, gate stubs and risers."""

    def __init__(self, L, taken):
        self.L = L
        self.taken = taken            # x of met2 lines and risers in the bus region
        self.stubs = []               # (net, x, y) of gate and output vias
        self.x0, self.x1 = 1e9, -1e9

    def pick(self, xa, xb, clear=0.8, keep=True):
        """An x in [xa, xb] at least clear from every taken x, or None;
        searched from xb down when xa > xb."""
        step = 0.05 if xb >= xa else -0.05
        x = xa
        while (x - xb) * step <= 1e-9:
            if all(abs(x - t) >= clear for t in self.taken):
                if keep:
                    self.taken.append(x)
                return x
            x += step
        return None

    def fits(self, x0, nname, pname, both):
        """Whether a gate placed from x0 finds room for its risers."""
        trial = Row(Layout(gdstk.Cell("trial"), None, DEVICES), list(self.taken))
        (ux0, ux1, _), (lx0, lx1, _), _ = trial.tg(x0, nname, pname, "", "", not both)
        xu = trial.pick(ux0, ux1)
        return xu is not None and (not both or trial.pick(lx0, lx1) is not None)

    def nmos(self, name, x):
        n = place(self.L, name, x, YD)
        g = n.guard[0]
        self.L.rect(M1, g[0], VSS_RAIL[0], g[2], g[3])
        self.x0, self.x1 = min(self.x0, n.bx0), max(self.x1, n.bx1)
        return n

    def pmos(self, name, x):
        p = place(self.L, name, x, YD)
        g = p.guard[0]
        self.L.rect(M1, g[0], g[1], g[2], VDD_RAIL[1])
        self.x0, self.x1 = min(self.x0, p.bx0), max(self.x1, p.bx1)
        return p

    def n_gate(self, n, net):
        """Join an NMOS's gate pads. Fingers of l = 0.15 are contacted at
        alternate ends, so both rows of pads join beside the ring."""
        L = self.L
        bp = n.bot_pads
        if len(n.strips) >= 3:
            tp = n.top_pads
            xj = n.bx0 - 0.35
            L.rect(M1, xj - 0.115, tp[0][1], tp[-1][2], tp[0][3])
            L.rect(M1, xj - 0.115, bp[0][1], bp[-1][2], bp[0][3])
            L.rect(M1, xj - 0.115, bp[0][1], xj + 0.115, tp[0][3])
            xv = xj
        else:
            self.top_bar(n)
            xv = (bp[0][0] + bp[0][2]) / 2
        yv = bp[0][3] - 0.16
        L.via(xv, yv, 1, 2, pad=0.32)
        self.stubs.append((net, xv, yv))

    def top_bar(self, d):
        """The top gate pads joined, at least 0.37 wide (met1 minimum area)."""
        tp = d.top_pads
        x0, x1 = tp[0][0], tp[-1][2]
        if x1 - x0 < 0.37:
            c = (x0 + x1) / 2
            x0, x1 = c - 0.185, c + 0.185
        self.L.rect(M1, x0, tp[0][1], x1, tp[0][3])

    def p_gate(self, p, net):
        L = self.L
        self.top_bar(p)
        bp = p.bot_pads
        if len(bp) > 1:
            L.rect(M1, bp[0][0], bp[0][1], bp[-1][2], bp[0][3])
        xv = (bp[0][0] + bp[0][2]) / 2
        yv = bp[0][3] - 0.16
        L.via(xv, yv, 1, 2, pad=0.32)
        self.stubs.append((net, xv, yv))

    def extent(self, name, left=0.0):
        (x0, _), (x1, _) = DEVICES.cell(name).bounding_box()
        return -x0 + left, x1

    def tg(self, x0, nname, pname, ngate, pgate, upper_odd):
        """A transmission gate from x0, NMOS left of PMOS. Even strips are one
        terminal, odd strips the other; returns the upper and lower bars."""
        L = self.L
        nl, nr = self.extent(nname, 0.5)
        pl, pr = self.extent(pname)
        n = self.nmos(nname, x0 + nl)
        p = self.pmos(pname, x0 + nl + nr + GAP + pl)
        h = (n.dy1 - n.dy0) / 2
        if h < 0.45:
            return self.tg_narrow(n, p, ngate, pgate)
        self.n_gate(n, ngate)
        self.p_gate(p, pgate)
        yu, yl = YD + h - 0.25, YD - h + 0.25
        even = n.strips[0::2] + p.strips[0::2]
        odd = n.strips[1::2] + p.strips[1::2]
        up, lo = (odd, even) if upper_odd else (even, odd)
        for xs, y in ((up, yu), (lo, yl)):
            for xv in xs:
                L.via(xv, y, 1, 2, pad=0.32)
            L.hwire(M2, min(xs) - 0.16, max(xs) + 0.16, y, 0.32)
        return (min(up), max(up), yu), (min(lo), max(lo), yl), p.bx1

    def tg_narrow(self, n, p, ngate, pgate):
        """A gate of one finger a side whose strips are too short for two
        vias: one 0.26 via a strip at the row's centre, strip 0 up to the
        upper bar, strip 1 down to the lower one; the gate vias step out
        sideways, the NMOS's to the left and the PMOS's to the right."""
        L = self.L
        for d, dx in ((n, -0.8), (p, 0.85)):
            self.top_bar(d)
            b = d.bot_pads[0]
            xv, yv = (b[0] + b[2]) / 2 + dx, b[3] - 0.16
            L.rect(M1, min(b[0], xv - 0.16), b[1], max(b[2], xv + 0.16), b[3])
            L.via(xv, yv, 1, 2, pad=0.32)
            self.stubs.append((ngate if d is n else pgate, xv, yv))
        yu, yl = YD + 0.55, YD - 0.55
        for k, y in ((0, yu), (1, yl)):
            xs = (n.strips[k], p.strips[k])
            for xv in xs:
                L.box(M1, xv, YD, 0.26, 0.36)
                L.box(VIA1, xv, YD, 0.15, 0.15)
                L.rect(M2, xv - 0.13, min(YD - 0.18, y - 0.16), xv + 0.13, max(YD + 0.18, y + 0.16))
            # as tall as a via 2's pad, which a riser may place on it
            L.hwire(M2, xs[0] - 0.13, xs[1] + 0.13, y, 0.40)
        return ((n.strips[0], p.strips[0], yu), (n.strips[1], p.strips[1], yl), p.bx1)

    def inv(self, x0, nname, pname, net_in, net_out):
        """An inverter from x0: sources to the rings' metal, drains on met2."""
        L = self.L
        nl, nr = self.extent(nname)
        pl, pr = self.extent(pname)
        n = self.nmos(nname, x0 + nl)
        p = self.pmos(pname, x0 + nl + nr + 1.6 + pl)
        # sources: an L of met1 that keeps clear of the gate pad
        s0, g = n.strips[0], n.guard[0]
        L.rect(M1, s0 - 0.38, n.dy0, s0 + 0.115, n.dy0 + 0.23)
        L.rect(M1, s0 - 0.38, g[3] - 0.03, s0 - 0.15, n.dy0 + 0.23)
        t1, g = p.strips[1], p.guard[0]
        L.rect(M1, t1 - 0.115, p.dy1 - 0.23, t1 + 0.38, p.dy1)
        L.rect(M1, t1 + 0.15, p.dy1 - 0.23, t1 + 0.38, g[1] + 0.03)
        # drains
        d0, d1 = n.strips[1], p.strips[0]
        L.via(d0, YD, 1, 2, pad=0.32)
        L.via(d1, YD, 1, 2, pad=0.32)
        L.hwire(M2, d0 - 0.16, d1 + 0.16, YD, 0.32)
        xo = (n.bx1 + p.bx0) / 2
        self.stubs.append((net_out, xo, YD))
        # gates: a Z of met1 through the gap
        a, b = n.bot_pads[0], p.bot_pads[0]
        L.rect(M1, a[0], a[1], xo + 0.115, a[3])
        L.rect(M1, xo - 0.115, min(a[1], b[1]), xo + 0.115, max(a[3], b[3]))
        L.rect(M1, xo - 0.115, b[1], b[2], b[3])
        self.top_bar(n)
        self.top_bar(p)
        xi = (a[0] + a[2]) / 2
        L.via(xi, a[3] - 0.16, 1, 2, pad=0.32)
        self.stubs.append((net_in, xi, a[3] - 0.16))
        return p.bx1


GROUPS = [  # key, inverter N and P, gate N and P, kind
    ("rst",  "i2_nic", "i2_pic", "i2_nr", "i2_pr", "rst"),
    ("4",    "i2_nid", "i2_pid", "i2_n4", "i2_p4", "bit"),
    ("3",    "i2_nid", "i2_pid", "i2_n3", "i2_p3", "bit"),
    ("2",    "i2_nid", "i2_pid", "i2_n2", "i2_p2", "bit"),
    ("1",    "i2_nid", "i2_pid", "i2_n1", "i2_p1", "bit"),
    ("0",    "i2_nid", "i2_pid", "i2_n0", "i2_p0", "bit"),
]
CHANNEL = ["rst", "rstb", "d0", "d0b", "d1", "d1b", "d2", "d2b", "d3", "d3b", "d4", "d4b"]
PINS = ["rst", "d0", "d1", "d2", "d3", "d4"]


def draw_row(L, taken, users, bus_y):
    """The switch row; returns the reset bridges."""
    row = Row(L, taken)
    bridges = {}
    x = 40.0
    for key, ni, pi, nt, pt, kind in GROUPS:
        if kind == "bit":
            din = ng = "d" + key
            dout = pg = "d" + key + "b"
        else:
            din, dout, ng, pg = "rst", "rstb", "rst", "rstb"
        x = row.inv(x, ni, pi, din, dout) + GAP + 0.6
        for side in "ab":
            vg = "vg" + side
            while not row.fits(x, nt, pt, kind == "bit"):
                x += 0.5
            (ux0, ux1, yu), (lx0, lx1, yl), x1 = row.tg(x, nt, pt, ng, pg, kind != "bit")
            x = x1 + GAP + 0.6
            if kind == "bit":
                node = "n" + key + side
                xu = row.pick(ux0, ux1)
                L.vwire(M2, xu, yu, bus_y[node] + 0.2, 0.3)
                L.via(xu, bus_y[node], 2, 3)
                users[node].append(xu)
                # the virtual-ground side climbs on met3 over the upper bar
                xl = row.pick(lx0, lx1)
                L.via(xl, yl, 2, 3)
                L.vwire(M3, xl, yl, Y_HOP, 0.4)
                L.via(xl, Y_HOP, 2, 3)
                L.vwire(M2, xl, Y_HOP, bus_y[vg] + 0.2, 0.3)
                L.via(xl, bus_y[vg], 2, 3)
                users[vg].append(xl)
            else:
                xu = row.pick(ux0, ux1)
                L.vwire(M2, xu, yu, bus_y[vg] + 0.2, 0.3)
                L.via(xu, bus_y[vg], 2, 3)
                users[vg].append(xu)
                L.via(lx0, yl, 2, 3)
                yb = YD - (3.5 if side == "a" else 1.5)
                L.vwire(M3, lx0, yb, yl, 0.5)
                L.via(lx0, yb, 3, 4)
                bridges[side] = (lx0, yb)
                taken.append(lx0)
        x += 2.0
    # rails
    L.hwire(M1, 3.0, TR["vss"][1], sum(VSS_RAIL) / 2, VSS_RAIL[1] - VSS_RAIL[0])
    L.hwire(M1, row.x0 - 0.5, TR["vdd"][1], sum(VDD_RAIL) / 2, VDD_RAIL[1] - VDD_RAIL[0])
    # gate channel: lines on met1, stubs on met2
    ch_y = {n: CH0 + k * CH_P for k, n in enumerate(CHANNEL)}
    span = {}
    for net, xs, ys in row.stubs:
        y = ch_y[net]
        L.vwire(M2, xs, y - 0.16, ys, 0.3)
        L.via(xs, y, 1, 2, pad=0.32)
        a, b = span.get(net, (xs, xs))
        span[net] = (min(a, xs), max(b, xs))
    for net, (a, b) in span.items():
        a -= 0.16
        if net in PINS:
            a = 0.0
            L.label(net, 1, 0.3, ch_y[net])
        L.hwire(M1, a, b + 0.16, ch_y[net], CH_W)
    return row, bridges


# -- R2 ---------------------------------------------------------------------
# Positions 0..19 (segments; -1 and 20 are dummies), A B B A five times:
# A inp -> vga, B inn -> vgb. A segment's ends alternate top and bottom,
# so both ends of each resistor are at the top. Jumpers between neighbours
# are met1 bridges, the others met2 over the neighbours' heads.
R2 = {"a": ("inp", "vga"), "b": ("inn", "vgb")}


def r2_positions(n):
    """Positions of sides a and b in n groups of A B B A."""
    a = [4 * g + k for g in range(n) for k in (0, 3)]
    b = [4 * g + k for g in range(n) for k in (1, 2)]
    return a, b


def draw_chain(L, px, pos, ytop, ybot, met2_top, met2_bot):
    """Join segments pos in series, ends alternating bottom, top, bottom."""
    for k in range(len(pos) - 1):
        a, b = pos[k], pos[k + 1]
        y = ybot if k % 2 == 0 else ytop
        if b - a == 1:
            L.rect(M1, px(a), y - 0.5, px(b), y + 0.5)
            continue
        yt = met2_bot if y == ybot else met2_top
        for p in (a, b):
            L.via(px(p), y, 1, 2, pad=0.32)
            L.vwire(M2, px(p), min(y, yt) - 0.25, max(y, yt) + 0.25, 0.5)
        L.hwire(M2, px(a) - 0.25, px(b) + 0.25, yt, 0.5)


def dummies(L, px, n, ytop, ybot, reach):
    """The dummy segments at both ends: both heads on the ring."""
    for p in (-1, n):
        for y in (ytop, ybot):
            side = -1 if p < 0 else 1
            L.rect(M1, px(p), y - 0.5, px(p) + side * reach, y + 0.5)


def draw_r2(L, row, bus_y, users):
    place(L, "i2_rin", XR, YR)
    px = lambda p: XR + R2_X0 + R2_P * (p + 1)
    ytop, ybot = YR + R2_Y, YR - R2_Y
    ring_t, ring_b = YR + R2_RING, YR - R2_RING
    pa, pb = r2_positions(5)
    draw_chain(L, px, pa, ytop, ybot, ring_t + 1.0, ring_b - 1.0)
    draw_chain(L, px, pb, ytop, ybot, ring_t + 1.0, ring_b - 1.0)
    dummies(L, px, 20, ytop, ybot, 1.3)
    L.rect(M1, XR - 16.72, 0.0, XR - 16.49, YR - 32.7)
    # inputs: up, then left to the pins on the left edge
    for k, (side, p) in enumerate((("a", pa[0]), ("b", pb[0]))):
        yi = ring_t + 2.2 + 0.8 * k
        L.via(px(p), ytop, 1, 2, pad=0.32)
        L.vwire(M2, px(p), ytop, yi + 0.2, 0.4)
        L.hwire(M2, 0.0, px(p) + 0.2, yi, 0.4)
        L.label(R2[side][0], 2, 0.3, yi)
    # outputs: up on met3 through the channel and the row, down to met2 below
    # the buses and up to the own bus; vgb (left) turns left, vga right
    for side, p, yj in (("b", pb[-1], ring_t + 4.2), ("a", pa[-1], ring_t + 5.0)):
        vg = R2[side][1]
        if side == "a":
            xc = row.pick(px(p) + 1.0, px(p) + 40.0)
        else:
            xc = row.pick(px(p) - 1.0, px(p) - 40.0)
        L.via(px(p), ytop, 1, 3, pad=0.32)
        L.vwire(M3, px(p), ytop, yj + 0.2, 0.4)
        L.hwire(M3, min(xc, px(p)) - 0.2, max(xc, px(p)) + 0.2, yj, 0.4)
        L.vwire(M3, xc, yj - 0.2, Y_HOP, 0.4)
        L.via(xc, Y_HOP, 2, 3)
        L.vwire(M2, xc, Y_HOP, bus_y[vg] + 0.2, 0.3)
        L.via(xc, bus_y[vg], 2, 3)
        users[vg].append(xc)


# -- sense network ---------------------------------------------------------------
# A outp -> cms and B outn -> cms, A B B A eight times; ends at the top
# (0 outp, 1 outn, 30 and 31 cms).
def draw_sense(L):
    place(L, "i2_rs", XS, YS)
    px = lambda p: XS + RS_X0 + RS_P * (p + 1)
    ytop, ybot = YS + RS_Y, YS - RS_Y
    ring_t = YS + RS_RING
    pa, pb = r2_positions(8)
    # met2 jumpers stay within the array: the bottom ones skip two heads,
    # as do the top ones, so one level a side is enough
    draw_chain(L, px, pa, ytop, ybot, ytop, ybot)
    draw_chain(L, px, pb, ytop, ybot, ytop, ybot)
    L.rect(M1, px(30), ytop - 0.5, px(31), ytop + 0.5)
    dummies(L, px, 32, ytop, ybot, 0.75)
    L.rect(M1, XS - 14.55, 0.0, XS - 14.32, YS - 33.42)
    # ends: up past the ring to three lines, then right to the trunks; the
    # cms line keeps 1.2 um from the output lines, which would otherwise
    # couple outn to it five times as much as outp over their 150 um
    lines = {"cms": (31, ring_t + 0.6), "outn": (1, ring_t + 2.2), "outp": (0, ring_t + 3.0)}
    for net, (p, y) in lines.items():
        L.via(px(p), ytop, 1, 2, pad=0.32)
        L.vwire(M2, px(p), ytop, y + 0.2, 0.3)
        x1 = sum(TR[net]) / 2
        L.hwire(M2, px(p) - 0.15, x1 + 0.3, y, 0.4)
        L.via(x1, y, 2, 5 if net != "cms" else 3, pad=0.32)
    # caps, top plate to the output, bottom plate to cms
    yc = 55.0
    for net, xc, yt in (("outp", XS + 24.0, ring_t - 4.0), ("outn", XS + 40.0, ring_t - 6.0)):
        place(L, "i2_cs", xc, yc)
        L.vwire(M4, xc - 0.73, yc, yt + 0.25, 0.33)
        x1 = sum(TR[net]) / 2
        L.hwire(M4, xc - 0.9, x1 + 0.6, yt, 0.5)
        L.via(x1, yt, 4, 5)
        L.rect(M3, xc + 5.61, yc, xc + 5.93, lines["cms"][1] + 0.25)
        L.via(xc + 5.77, lines["cms"][1], 2, 3)
    return lines["cms"][1]


# -- trunks and pins -------------------------------------------------------------
def draw_trunks(L, rowy, bus_y, bridges, cms_y):
    top = {"vss": VSS_RAIL[1], "outp": rowy[13] + 2.0, "vga": bus_y["vga"] + 0.25,
           "vgb": bus_y["vgb"] + 0.25, "outn": rowy[0] + 0.6, "cms": cms_y + 0.2,
           "vdd": VDD_RAIL[1]}
    for net, (x0, x1) in TR.items():
        y = PIN_Y[net]
        metal = M5 if net in ("outp", "outn") else M3
        bottom = 0.0 if net == "vss" else y - 1.0
        L.rect(metal, x0, bottom, x1, top[net])
        L.rect(M3, x0, y - 1.0, W_CELL, y + 1.0)
        if metal == M5:
            L.via((x0 + x1) / 2, y, 3, 5, pad=0.32)
        L.label(net, 3, W_CELL - 0.5, y)
    # rails and the vss line into the trunks
    L.via(sum(TR["vss"]) / 2, sum(VSS_RAIL) / 2, 1, 3, pad=0.32)
    L.via(sum(TR["vdd"]) / 2, sum(VDD_RAIL) / 2, 1, 3, pad=0.32)
    L.hwire(M1, 0.0, TR["vss"][1], 0.4, 0.8)
    L.via(sum(TR["vss"]) / 2, 0.5, 1, 3, pad=0.32)
    # reset switches to the outputs
    for side, net in (("a", "outp"), ("b", "outn")):
        x, y = bridges[side]
        x1 = sum(TR[net]) / 2
        L.hwire(M4, x - 0.25, x1 + 0.6, y, 0.5)
        L.via(x1, y, 4, 5)


def draw(library):
    """Draw integ2_rc into library and return its top cell."""
    L = Layout(gdstk.Cell("integ2_rc"), library, DEVICES)
    taken = []
    users = {n: [] for n in bus_order()}
    colx, rowy, bus_y = draw_array(L, taken, users)

    # output buses over the top and bottom rings
    L.hwire(M5, colx[SIDE_A[0] + 1] + TOPX - 0.8, TR["outp"][1], rowy[13], 4.0)
    xo = colx[-1] + 6.4
    L.hwire(M5, colx[SIDE_B[0] + 1] + TOPX - 0.8, xo + 0.8, rowy[0], 4.0)
    L.via(xo, rowy[0], 4, 5)
    xn = sum(TR["outn"]) / 2
    L.hwire(M4, xo - 0.6, xn + 0.6, rowy[0], 1.2)
    L.via(xn, rowy[0], 4, 5)

    # ring to vss, down its left column
    xr = colx[0] + TOPX
    L.vwire(M4, xr, sum(VSS_RAIL) / 2, rowy[0], 0.5)
    L.via(xr, sum(VSS_RAIL) / 2, 1, 4, pad=0.32)

    row, bridges = draw_row(L, taken, users, bus_y)
    draw_r2(L, row, bus_y, users)
    for net, y in bus_y.items():
        xs = users[net]
        x1 = sum(TR[net]) / 2 + 0.5 if net in ("vga", "vgb") else max(xs) + 0.25
        L.hwire(M3, min(xs) - 0.25, x1, y, BUS_W)
    cms_y = draw_sense(L)
    draw_trunks(L, rowy, bus_y, bridges, cms_y)
    faults = L.check()
    for layer, a, b in faults[:10]:
        print("spacing", layer, a, b)
    return L.top


def main():
    DEVICES.generate(force="--devices" in sys.argv)
    library = new_library("integ2_rc")
    draw(library)
    print("wrote", os.path.relpath(write(library, "integ2_rc"), ROOT))


if __name__ == "__main__":
    main()
