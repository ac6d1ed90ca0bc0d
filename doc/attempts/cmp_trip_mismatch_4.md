# cmp_trip_mismatch, attempt 4: each error term sized apart

Changes, each on its own scratch copy of commit d38204c, in cells/cmp.spice:
- a: pair A from W/L = 40/1 to 400/4 (1,600 um2 a side), as a stand-in for a calibration pair
  of its own, whose area the summing node would not see;
- b: as a, and pair B from W = 480 to 960 (1,277 um2 a side);
- c: as a, and the StrongARM's inputs from 8/1 to 16/2;
- d: as b, and the StrongARM's inputs 16/2 and its latch from 4/0.3 to 8/0.6;
- e: pairs as drawn; the bias mirrors that set the two tails at four times their area at the
  same W/L (xpd, xpn, xpl 16/8; xtb 128/8; xdlo 32/16; xta 224/16).

Runs: `signoff sim signoff/hutchloop.toml cmp_trip --corner tt --schematic --samples 16`, once
for each change, on the schematic. The figure is the worst of the bench's four searches (x1's
common mode 10 mV above and below vcm, each after a preset decision of each sign).

| Change | trip_err_mv over 16 samples | sigma | nominal at tt |
|---|---|---|---|
| as drawn (clean-clone run of 13453b9) | -2.02 to +5.26 mV | 2.03 mV | 0.10 mV |
| a | -3.72 to +4.19 mV | 2.06 mV | 1.10 mV (row cmp_trip missed) |
| b | -2.92 to +3.35 mV | 1.52 mV | 0.58 mV |
| c | -3.12 to +4.14 mV | 1.96 mV | 1.29 mV (row cmp_trip missed) |
| d | -2.22 to +3.11 mV | 1.32 mV | 0.72 mV |
| e | -1.89 to +5.14 mV | 1.89 mV | 0.11 mV |
| limit | -1 to +1 mV at every sample | | |

What the four searches of each sample show:
- As drawn, the searches at x1's two common modes differ by up to 1.72 mV (sample 12: +2.34
  and +4.06 mV): the common-mode error enters through the ratio of the pairs' gains, which is
  the ratio of their tail currents, and the 8 um2 PMOS mirrors that set it mismatch by a few
  percent. With change e that difference falls to 0.63 mV at most and under 0.2 mV in 12 of 16
  samples; the mean of the four searches moves little (sample 3: +5.05 mV as drawn, +5.00 mV
  with e).
- With a and d the common-mode difference grows, likely because pair A at W/L = 100 sits
  deeper in weak inversion than pair B and the nominal gain ratio moves off 1 (sample 12:
  2.79 mV with d).
- What is left is a static offset of about 1.3 mV sigma even with every signal device 2 to 40
  times its area (d). The kit's matching constants (libs.tech combined models_global.spice:
  5.456 mV um for nfet_01v8_lvt, 10.89 mV um for pfet_01v8_lvt, a device) give pair A 1.22 mV
  and pair B 0.61 mV between the two sides as drawn.

Outcome: unmet. None of the sizings tried, of the signal path alone or with the bias
mirrors, brings 16 samples within +-1 mV: d, which would already need a calibration pair of its
own and a pair B of twice the gate capacitance on tapn, stands at 1.32 mV sigma. Meeting the
budget takes cancelling the comparator's offset in the calibration connection (a preamplifier
whose output offset is stored while its inputs are shorted, before each decision), with the
mirrors of change e for the common-mode term.
