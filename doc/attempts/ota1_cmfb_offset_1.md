# ota1_cmfb_offset, attempt 1: longer mirror

Change: OTA1's load-gate mirror xmi3/xmi4 from W/L = 16/4 to 16/16; the pair xmi1/xmi2
(20/4, 100 kOhm degeneration) as drawn.

Runs, on the schematic at tt with 16 mismatch samples (ota1_offset), the ota1 bench and the
ota1_startup bench at tt, ss_cold and ff_hot.

| Figure | Result | Limit |
|---|---|---|
| ota1_offset.cm_mv, sigma | 1.29 mV | 0.5 mV |
| CMFB phase margin, worst | 68.1 deg | 45 deg |
| ota1_startup.settle_us at ss_cold | 8.33 us (6.15 us before) | 9 us |

Outcome: unmet. The figure fell by less than half and the start-up time rose towards its limit.
