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
XR, YR   = 24.0, 37.3     # Rin and Rdac array centre
RIN_P    = 2.48           # segment pitch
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
# Positions 0..15 (segments 1..16; 0 and 17 are dummies), A B C D D C B A twice:
# A dacp -> rdb, B dacn -> rda, C inn -> rib, D inp -> ria. Both ends of every
# resistor are at the top; jumpers alternate bottom, top, bottom.
RIN = {"A": ("dacp", "rdb", [0, 7, 8, 15]), "B": ("dacn", "rda", [1, 6, 9, 14]),
       "C": ("inn", "rib", [2, 5, 10, 13]), "D": ("inp", "ria", [3, 4, 11, 12])}


def draw_rin(L, taps):
    device(L, "rc_rin", XR, YR)
    px = lambda p: XR - 21.08 + RIN_P * (p + 1)
    ytop, ybot = YR + 31.18, YR - 31.18          # pad centres
    ring_t, ring_b = YR + 32.945, YR - 32.945
    # jumpers: (pos, pos, top?, level); level 0 is a met1 bridge
    jumps = [(7, 8, 1, 0), (6, 9, 1, 1), (5, 10, 1, 2), (4, 11, 1, 3),
             (3, 4, 0, 0), (2, 5, 0, 1), (1, 6, 0, 2), (0, 7, 0, 3),
             (11, 12, 0, 0), (10, 13, 0, 1), (9, 14, 0, 2), (8, 15, 0, 3)]
    for a, b, top, level in jumps:
        y = ytop if top else ybot
        if level == 0:
            L.rect(M1, px(a) + 0.9, y - 0.9, px(b) - 0.9, y + 0.9)
            continue
        yt = (ring_t + 0.1 + 0.9 * level) if top else (ring_b - 0.1 - 0.9 * level)
        for p in (a, b):
            L.via(px(p), y, 1, 2, pad=0.32)
            L.vwire(M2, px(p), min(y, yt) - 0.25, max(y, yt) + 0.25, 0.5)
        L.hwire(M2, px(a) - 0.25, px(b) + 0.25, yt, 0.5)
    # inputs: up, then left to the pins on the left edge
    for k, (name, (src, dst, pos)) in enumerate(sorted(RIN.items())):
        p = pos[0]
        yi = ring_t + 3.75 + 0.7 * k
        L.via(px(p), ytop, 1, 2, pad=0.32)
        L.vwire(M2, px(p), ytop, yi + 0.2, 0.4)
        L.hwire(M2, 0.0, px(p) + 0.2, yi, 0.4)
        L.label(src, 2, 0.3, yi)
    # outputs: up on met3, across to their gates' lower bars. The hold gates
    # lie left of the pads and the dsw gates right of them; the levels keep
    # each route's climb clear of the others' runs.
    ends = {"ria": "hold", "rib": "hold", "rda": "dsw", "rdb": "dsw"}
    level = {"ria": 0, "rib": 1, "rdb": 2, "rda": 3}
    for name, (src, dst, pos) in RIN.items():
        p = pos[3]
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
    resistor_dummies(L, px, 16, ytop, ybot, 1.8, (XR - 22.76, YR - 32.7))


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
