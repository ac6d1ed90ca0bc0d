# ota1_cmfb_offset, attempt 1: longer mirror

Change: OTA1's load-gate mirror xmi3/xmi4 from W/L = 16/4 to 16/16; the pair xmi1/xmi2
(20/4, 100 kOhm degeneration) as drawn.

Runs, `signoff sim signoff/hutchloop.toml BENCH --schematic` on a scratch copy of commit
91345e4 with this change, on the schematic: ota1_offset at tt with 16 mismatch samples, the
ota1 and ota1_startup benches at tt, ss_cold and ff_hot.

| Figure | Result | Limit |
|---|---|---|
| ota1_offset.cm_mv, sigma | 1.29 mV | 0.5 mV |
| CMFB phase margin, worst | 68.1 deg | 45 deg |
| ota1_startup.settle_us at ss_cold | 8.33 us (6.15 us before) | 9 us |

Outcome: unmet. The figure fell by less than half and the start-up time rose towards its limit.
