# ota1_cmfb_offset, attempt 4: the load-gate mirror degenerated, each term apart

Changes, in turn, on a scratch copy of commit e888f3a, in cells/ota1.spice (the load-gate
integrator: pair xmi1/xmi2, degeneration xri1/xri2, PMOS mirror xmi3/xmi4):
- a: 200 kOhm (res_high_po w = 1, l = 615) from vdd to each mirror source;
- b: as a with 100 kOhm (l = 308);
- c: as b, and xri1/xri2 at the same 100 kOhm from w = 0.35, l = 100 to w = 1, l = 286
  (eight times the area);
- d: as c, and the pair from 20/4 to 40/8 (four times the area, the same W/L);
- e: as d, and 9.8 pF of MIM (70 x 70 um) from vbl to vss;
- f: as c, and the pair from low-Vt to regular nfet_01v8 (its matching constant 3.36 against
  5.46 mV um).

Runs: `signoff sim signoff/hutchloop.toml ota1_offset --corner tt --schematic --samples 16`
and `signoff sim signoff/hutchloop.toml ota1_startup ota1 --schematic --samples 0` (every
corner), on the schematic, for each change; for e the ota1_offset run was not made.

| Change | cm_mv sigma, 16 samples | ota1_startup, worst | CMFB phase margin, worst |
|---|---|---|---|
| as drawn | 2.18 mV | 6.15 us (ss_cold) | 66.5 deg (ff_hot) |
| a | 1.04 mV | not settled at ss_cold: 51.7 mV off at 20 us | 67.3 deg (one corner read 437 deg, no margin) |
| b | 1.13 mV | 6.29 us (ss_cold) | 67.1 deg |
| c | 1.02 mV | 6.18 us (ss_cold) | 66.6 deg |
| d | 0.81 mV | no recovery at tt, ss_hot and ff_hot (0.73 to 1.19 V off at 20 us); 13.5 us at ss_cold | 63.7 deg |
| e | not run | 14.9 to 18.2 us | 67.4 deg |
| f | 1.19 mV | 7.04 us (ss_cold) | 67.3 deg |
| limit | 0.5 mV | 9 us | 45 deg |

With c, the other rows of these benches hold on the schematic: gain 71.85 dB at least, phase
margin 67.8 deg at least, start-up 4.26 to 6.18 us, input offset sigma 0.51 mV.

What the runs show:
- The mirror's threshold mismatch, as a current into vbl referred back through the degenerated
  pair's 7 uS, was the largest term: 100 kOhm under each mirror device halves the figure without
  moving the loop. 200 kOhm (a) did not settle at ss_cold, where the mirror has the least
  headroom.
- With d the outputs do not come back from vdd at three corners. With attempt 3's sizes (pair
  40/8, mirror 20/20; 25 kOhm as w = 1, l = 77) the start-up bench at tt shows why: the
  outputs swing from rail to rail every 4 to 8 us, a slow loop without enough phase in large
  signal, not a slew limit. What d adds to c is four times xmi1's gate capacitance on cms, the
  sense network's node. 9.8 pF on vbl (e), which slows the slow loop, brings every corner back
  but takes 14.9 to 18.2 us.
- A regular-Vt pair (f) did not help: 1.19 mV.

Outcome: unmet. The best that keeps the other rows of these benches is c, 1.02 mV sigma on the
schematic.
Change c is in the drawn core and is not drawn: the row stays on the drawn OTA's 3.27 mV. The
rest is the pair's own mismatch, 0.86 mV between its sides from the kit's constant. A larger
pair needs the sense node at a lower impedance, or a slow loop compensated at vbl with more
current for the start-up slew.
