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
the same plan of units (Bank in layout/draw.py), so both sides share every
bit's centroid.
"""

import sys

import gdstk

from layout.draw import (M1, M2, M3, Y_HOP, Bank, Devices, Layout, device, facing_trunks,
                         leaf_main, resistor_dummies, sense_outputs)

DEVICES = Devices("integ2_rc")

# -- array (um) ---------------------------------------------------------------
# The unit's met3 is 9.61 x 8.15; capm.11 keeps other met3 1.34 off a plate,
# which sets the room for the met2 lines beside a column.
BANK = Bank("i2_cu",
            (14.5, 9.5),          # unit pitch
            (12.0, 129.0),        # centre of column 0, row 0
            topx=-4.245,          # top-plate strap (the unit's met4) centre, unit frame
            botx1=4.785,          # east edge of the unit's met4 bottom-plate strip
            plate_x1=4.64,        # inside the east edge of the unit's met3
            line_x={2: [5.19, 8.24], 3: [5.19, 6.74, 8.24]},   # met2 lines beside a column
            riser=4.75)           # output riser's via, half a pitch from the end row

# -- R2 and the sense network -----------------------------------------------
R2_L     = 57.14          # segment length (cells/integ2_rc.spice, the device list)
R2_P     = 1.48           # segment pitch
R2_X0    = -15.54         # centre of the first (dummy) head, array frame
R2_Y     = R2_L / 2 + 0.9975   # head centres above and below the array's centre
R2_RING  = R2_L / 2 + 2.76     # ring's outer edge
XR, YR   = 19.0, 4.34 + R2_RING   # R2 array centre; the ring's foot at y = 4.34
XS, YS   = 62.0, 39.0     # sense-resistor array centre
RS_P     = 0.83
RS_X0    = -13.695
RS_Y     = 31.9225
RS_RING  = 33.685



# -- switch row ---------------------------------------------------------------
# key, inverter N and P, gate N and P, kind: reset, bits 4 to 0
GROUPS = ([("rst", "i2_nic", "i2_pic", "i2_nr", "i2_pr", "rst")]
          + [(k, "i2_nid", "i2_pid", "i2_n" + k, "i2_p" + k, "bit") for k in "43210"])
GATES = {"rst": ("rst", "rstb", "rst", "rstb")}   # inverter in and out, TG NMOS and PMOS gates
CHANNEL = ["rst", "rstb", "d0", "d0b", "d1", "d1b", "d2", "d2b", "d3", "d3b", "d4", "d4b"]
PINS = ["rst", "d0", "d1", "d2", "d3", "d4"]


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


def draw_r2(L, row):
    device(L, "i2_rin", XR, YR)
    px = lambda p: XR + R2_X0 + R2_P * (p + 1)
    ytop, ybot = YR + R2_Y, YR - R2_Y
    ring_t, ring_b = YR + R2_RING, YR - R2_RING
    pa, pb = r2_positions(5)
    draw_chain(L, px, pa, ytop, ybot, ring_t + 1.0, ring_b - 1.0)
    draw_chain(L, px, pb, ytop, ybot, ring_t + 1.0, ring_b - 1.0)
    resistor_dummies(L, px, 20, ytop, ybot, 1.3, (XR - 16.72, YR - R2_RING + 0.26))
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
        L.vwire(M2, xc, Y_HOP, row.bus_y[vg] + 0.2, 0.3)
        L.via(xc, row.bus_y[vg], 2, 3)
        row.users[vg].append(xc)


# -- sense network ---------------------------------------------------------------
# A outp -> cms and B outn -> cms, A B B A eight times; ends at the top
# (0 outp, 1 outn, 30 and 31 cms).
def draw_sense(L):
    device(L, "i2_rs", XS, YS)
    px = lambda p: XS + RS_X0 + RS_P * (p + 1)
    ytop, ybot = YS + RS_Y, YS - RS_Y
    ring_t = YS + RS_RING
    pa, pb = r2_positions(8)
    # met2 jumpers stay within the array: the bottom ones skip two heads,
    # as do the top ones, so one level a side is enough
    draw_chain(L, px, pa, ytop, ybot, ytop, ybot)
    draw_chain(L, px, pb, ytop, ybot, ytop, ybot)
    L.rect(M1, px(30), ytop - 0.5, px(31), ytop + 0.5)
    resistor_dummies(L, px, 32, ytop, ybot, 0.75, (XS - 14.55, YS - 33.42))
    # ends: up past the ring to three lines, then right to the trunks; the
    # cms line keeps 1.2 um from the output lines, which would otherwise
    # couple outn to it five times as much as outp over their 150 um
    lines = {"cms": (31, ring_t + 0.6), "outn": (1, ring_t + 2.2), "outp": (0, ring_t + 3.0)}
    # caps, top plate to the output, bottom plate to cms
    caps = (("outp", XS + 24.0, ring_t - 4.0), ("outn", XS + 40.0, ring_t - 6.0))
    return sense_outputs(L, px, ytop, lines, "i2_cs", 55.0, 5.61, caps, BANK.tr)


def draw(library):
    """Draw integ2_rc into library; returns its Layout."""
    L = Layout(gdstk.Cell("integ2_rc"), library, DEVICES)
    row = BANK.draw(L, 6.4)
    _, bridges = row.switches(40.0, GROUPS, GATES, CHANNEL, PINS)
    draw_r2(L, row)
    BANK.bus_lines(row)
    facing_trunks(row, BANK, draw_sense(L), bridges)
    return L


if __name__ == "__main__":
    sys.exit(leaf_main("integ2_rc", DEVICES, draw))
