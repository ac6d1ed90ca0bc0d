# ----------------------------------------------------------------------------
# integ1_rc.py  layout of integ1_rc, passives and switches of integrator 1
# ----------------------------------------------------------------------------
"""Draw build/gds/integ1_rc.gds from the kit's generated devices.

Run from the project's root: python3 -m layout.integ1_rc

Floor plan (origin at the lower left; the right edge, x = 321, faces ota1):
  array     y 121..343  C1 units, 14 x 14 with a ring of dummies; columns of
                        one side each (a b b a repeated), top plates strapped
                        up each column on met4, bottom plates by met2 lines
                        beside each column down to the buses
  buses     y 100..120  met3, one per bottom-plate net
  row       y 88..99    switches, complements and drivers between the vdd
                        rail (above) and the vss rail (below)
  channel   y 77..88    gate lines on met1; pins at the left edge
  bottom    y 0..76     Rin and Rdac (left), sense network (right)
  trunks    x 297..319  vss outp vga vgb outn cms vdd, each turning right to
                        its pin stub; a lower pin's trunk lies further left
Metal use: met1 in the devices and the gate lines, met2 risers and column
lines, met3 buses and trunks, met4 top plates, met5 the output buses.
"""

import sys

import gdstk

from layout.draw import (M1, M2, M3, Bank, Devices, Layout, device, facing_trunks,
                         leaf_main, resistor_dummies, sense_outputs)

DEVICES = Devices("integ1_rc")

# -- array (um) ---------------------------------------------------------------
BANK = Bank("rc_cu",
            (21.0, 16.0),         # unit pitch: capm.11 keeps other met3 1.34 off a plate
            (12.0, 128.0),        # centre of column 0, row 0
            topx=-7.505,          # top-plate strap (the unit's met4) centre, unit frame
            botx1=8.045,          # east edge of the unit's met4 bottom-plate strip
            plate_x1=7.9,         # bottom plate's met3 tab, from the unit's centre
            line_x={2: [8.45, 11.5], 3: [8.45, 10.0, 11.5]},   # met2 lines beside a
                                                               # column, spread apart
            riser=7.9)            # output riser's via, from the end row

# -- Rin, Rdac and the sense network ------------------------------------------
RIN_L    = 57.64          # segment length (cells/integ1_rc.spice, the device list)
RIN_P    = 1.48           # segment pitch
RIN_X0   = -6.66          # centre of the first (dummy) head, array frame
RIN_Y    = RIN_L / 2 + 0.9975  # head centres above and below the array's centre
RIN_RING = RIN_L / 2 + 2.76    # ring's outer edge
XR, YR   = 10.0, 4.34 + RIN_RING   # Rin and Rdac array centre; the ring's foot at y = 4.34
XS, YS   = 213.0, 39.0    # sense-resistor array centre
RS_P     = 0.83



# -- switch row ---------------------------------------------------------------
# key, inverter N and P, gate N and P, kind: hold, dsw, bits 4 to 0, reset
GROUPS = ([("hold", "rc_nic", "rc_pic", "rc_n4", "rc_p4", "hold"),
           ("dsw", "rc_nic", "rc_pic", "rc_n4", "rc_p4", "dsw")]
          + [(k, "rc_nid", "rc_pid", "rc_n" + k, "rc_p" + k, "bit") for k in "43210"]
          + [("rst", "rc_nic", "rc_pic", "rc_nr", "rc_pr", "rst")])
GATES = {  # kind: inverter in, inverter out, TG NMOS gate, TG PMOS gate
    "hold": ("hold", "holdb", "holdb", "hold"),
    "dsw":  ("dsw", "dswb", "dsw", "dswb"),
    "rst":  ("rst", "rstb", "rst", "rstb"),
}
CHANNEL = ["rst", "rstb", "d0", "d0b", "d1", "d1b", "d2", "d2b", "d3", "d3b", "d4", "d4b",
           "dsw", "dswb", "hold", "holdb"]
PINS = ["hold", "dsw", "rst", "d0", "d1", "d2", "d3", "d4"]


# -- Rin and Rdac ---------------------------------------------------------------
# Positions 0..7 (-1 and 8 are dummies), A B C D D C B A: A dacp -> rdb,
# B dacn -> rda, C inn -> rib, D inp -> ria. Each resistor's two segments
# meet at the bottom, so both its ends are at the top.
RIN = {"A": ("dacp", "rdb", [0, 7]), "B": ("dacn", "rda", [1, 6]),
       "C": ("inn", "rib", [2, 5]), "D": ("inp", "ria", [3, 4])}


def draw_rin(L, taps):
    device(L, "rc_rin", XR, YR)
    px = lambda p: XR + RIN_X0 + RIN_P * (p + 1)
    ytop, ybot = YR + RIN_Y, YR - RIN_Y          # pad centres
    ring_t, ring_b = YR + RIN_RING, YR - RIN_RING
    # jumpers at the bottom: (pos, pos, level); level 0 is a met1 bridge,
    # the others met2 below the ring, the outer pairs lower
    for a, b, level in ((3, 4, 0), (2, 5, 1), (1, 6, 2), (0, 7, 3)):
        if level == 0:
            L.rect(M1, px(a), ybot - 0.5, px(b), ybot + 0.5)
            continue
        yt = ring_b - 0.1 - 0.9 * level
        for p in (a, b):
            L.via(px(p), ybot, 1, 2, pad=0.32)
            L.vwire(M2, px(p), yt - 0.25, ybot + 0.25, 0.5)
        L.hwire(M2, px(a) - 0.25, px(b) + 0.25, yt, 0.5)
    # inputs: up, then left to the pins on the left edge
    for k, (name, (src, dst, pos)) in enumerate(sorted(RIN.items())):
        p = pos[0]
        yi = ring_t + 3.75 + 0.7 * k
        L.via(px(p), ytop, 1, 2, pad=0.32)
        L.vwire(M2, px(p), ytop, yi + 0.2, 0.4)
        L.hwire(M2, 0.0, px(p) + 0.2, yi, 0.4)
        L.label(src, 2, 0.3, yi)
    # outputs: up on met3, then right to their gates' lower bars, which lie
    # right of the pads in the pads' order; the leftmost pad runs highest,
    # so that no route's climb meets another's run
    ends = {"ria": "hold", "rib": "hold", "rda": "dsw", "rdb": "dsw"}
    level = {"ria": 3, "rib": 2, "rda": 1, "rdb": 0}
    for name, (src, dst, pos) in RIN.items():
        p = pos[-1]
        yj = ring_t + 3.3 + 0.9 * level[dst]
        kind, side = ends[dst], "a" if dst in ("ria", "rda") else "b"
        xt, yt = taps[kind, side]
        L.via(px(p), ytop, 1, 2, pad=0.32)
        L.via(px(p), ytop, 2, 3)
        L.vwire(M3, px(p), ytop, yj + 0.2, 0.4)
        L.hwire(M3, xt - 0.2, px(p) + 0.2, yj, 0.4)
        L.vwire(M3, xt, yj - 0.2, yt, 0.4)
    # dummies at both ends: both terminals on the ring; the ring to the vss
    # line below
    resistor_dummies(L, px, 8, ytop, ybot, 1.3, (XR + RIN_X0 - 1.18, YR - RIN_RING + 0.26))


# -- sense network ---------------------------------------------------------------
# A outp -> cms on positions 0 3 4 7 8 11 12 15, B outn -> cms on the rest;
# ends at the top (0 outp, 1 outn, 14 and 15 cms).
def draw_sense(L):
    device(L, "rc_rs", XS, YS)
    px = lambda p: XS - 7.055 + RS_P * (p + 1)
    ytop, ybot = YS + 31.7, YS - 31.7
    ring_t = YS + 33.46
    bot_met2 = [(0, 3), (4, 7), (8, 11), (12, 15)]
    bot_met1 = [(1, 2), (5, 6), (9, 10), (13, 14)]
    top_met2 = [(2, 5), (6, 9), (10, 13)]
    top_met1 = [(3, 4), (7, 8), (11, 12), (14, 15)]
    for pairs, y in ((bot_met2, ybot), (top_met2, ytop)):
        for a, b in pairs:
            L.via(px(a), y, 1, 2, pad=0.32)
            L.via(px(b), y, 1, 2, pad=0.32)
            L.hwire(M2, px(a) - 0.16, px(b) + 0.16, y, 0.32)
    for pairs, y in ((bot_met1, ybot), (top_met1, ytop)):
        for a, b in pairs:
            L.rect(M1, px(a), y - 0.5, px(b), y + 0.5)
    # dummies: both terminals on the ring
    resistor_dummies(L, px, 16, ytop, ybot, 0.75, (XS - 7.91, YS - 33.2))
    # ends: up past the ring to three lines, then right to the trunks; caps,
    # top plate to the output, bottom plate to cms
    lines = {"cms": (15, ring_t + 0.9), "outn": (1, ring_t + 1.7), "outp": (0, ring_t + 2.5)}
    caps = (("outp", XS + 22.0, ring_t - 4.0), ("outn", XS + 42.0, ring_t - 6.0))
    return sense_outputs(L, px, ytop, lines, "rc_cs", 53.0, 8.46, caps, BANK.tr)


def draw(library):
    """Draw integ1_rc into library; returns its Layout."""
    L = Layout(gdstk.Cell("integ1_rc"), library, DEVICES)
    row = BANK.draw(L, 9.6)
    taps, bridges = row.switches(14.0, GROUPS, GATES, CHANNEL, PINS)
    BANK.bus_lines(row)
    draw_rin(L, taps)
    facing_trunks(row, BANK, draw_sense(L), bridges)
    return L


if __name__ == "__main__":
    sys.exit(leaf_main("integ1_rc", DEVICES, draw))
