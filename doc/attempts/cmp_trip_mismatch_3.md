# cmp_trip_mismatch, attempt 3: pair A 160 um2 a side

Change: as attempt 1, and pair A W/L = 80/2 (160 um2 a side).

Runs, `signoff sim signoff/hutchloop.toml BENCH --schematic` on a scratch copy of commit 91345e4
with this change, on the schematic: cmp_trip at tt with 16 mismatch samples, sumrc at every
corner.

| Figure | Result | Limit |
|---|---|---|
| cmp_trip.trip_err_mv over 16 samples | -1.58 to +2.57 mV (sigma 1.26 mV), 9 of 16 outside | -1 to +1 mV |
| sumrc.rc_pct_t at ss_hot | 3.62% of T | 2% of T (row sum_rc) |

Outcome: unmet, and row sum_rc missed at every corner. Pair A's area is the only size that moves
the figure, and the summing node's RC budget holds it; meeting the budget needs a pair of its
own for the calibration, switched off while converting (doc/failures.md, 29).
