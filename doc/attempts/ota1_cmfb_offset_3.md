# ota1_cmfb_offset, attempt 3: mirror 20/20, pair 40/8, 25 kOhm

Change: mirror xmi3/xmi4 20/20, the load-gate integrator's pair xmi1/xmi2 40/8 with 25 kOhm
degeneration.

Runs, `signoff sim signoff/hutchloop.toml BENCH --schematic` on a scratch copy of commit
91345e4 with this change, on the schematic: ota1_offset at tt with 16 mismatch samples, the
ota1 and ota1_startup benches at tt, ss_cold and ff_hot.

| Figure | Result | Limit |
|---|---|---|
| ota1_offset.cm_mv, sigma | 0.64 mV | 0.5 mV |
| CMFB phase margin at ss_cold | 52.9 deg | 45 deg |
| ota1_startup: recovery from every node at vdd | none at any corner | 9 us |

Outcome: unmet, and no recovery from a latched start. Within this loop the budget trades
against that recovery; the drawn OTA keeps the sizes before attempt 1 (doc/failures.md, 28).
