# cmp_trip_mismatch, attempt 2: pair A 80 um2 a side

Change: as attempt 1, and pair A from W/L = 40/1 to 40/2 (80 um2 a side).

Runs, `signoff sim signoff/hutchloop.toml BENCH --schematic` on a scratch copy of commit 91345e4
with this change, on the schematic: cmp_trip at tt with 16 mismatch samples, cmp_trip and sumrc
at every corner.

| Figure | Result | Limit |
|---|---|---|
| cmp_trip.trip_err_mv over 16 samples | -2.53 to +4.13 mV (sigma 2.15 mV) | -1 to +1 mV |
| cmp_trip.trip_err_mv, nominal at tt | -1.02 mV | -1 to +1 mV (row cmp_trip) |
| sumrc.rc_pct_t at ss_hot | 2.44% of T | 2% of T (row sum_rc) |

Outcome: unmet, and rows cmp_trip and sum_rc missed as well.
