# cmp_trip_mismatch, attempt 1: pair B and the StrongARM's inputs larger

Change: the preamplifier's pair B from 640 to 1,280 um2 a side, the StrongARM's input devices
from W/L = 8/1 to 16/2; pair A (NMOS, 40 um2 a side) as drawn.

Runs, `signoff sim signoff/hutchloop.toml BENCH --schematic` on a scratch copy of commit 91345e4
with this change, on the schematic: cmp_trip at tt with 16 mismatch samples, cmp at every
corner.

| Figure | Result | Limit |
|---|---|---|
| cmp_trip.trip_err_mv over 16 samples | -2.47 to +4.96 mV (sigma 2.14 mV) | -1 to +1 mV |
| cmp_trip.trip_err_mv, nominal at tt | -0.52 mV | -1 to +1 mV |
| cmp.delay_ns at ss_cold | 2.14 ns (1.57 ns before) | 3 ns |

Outcome: unmet. The spread barely moved: pair A's offset sets it.
