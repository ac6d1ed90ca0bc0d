# ota1_cmfb_offset, attempt 2: larger, less degenerated pair

Change: as attempt 1 (mirror 16/16), and the load-gate integrator's pair xmi1/xmi2 from 20/4
to 40/8 with its degeneration from 100 to 50 kOhm.

Runs, `signoff sim signoff/hutchloop.toml BENCH --schematic` on a scratch copy of commit
91345e4 with this change, on the schematic: ota1_offset at tt with 16 mismatch samples, the
ota1 and ota1_startup benches at tt, ss_cold and ff_hot.

| Figure | Result | Limit |
|---|---|---|
| ota1_offset.cm_mv, sigma | 0.75 mV | 0.5 mV |
| CMFB phase margin at ss_cold | 59.3 deg | 45 deg |
| ota1_startup: output common mode at the end of the bench | 0.70 to 0.97 V off vcm | 20 mV |

Outcome: unmet, and worse elsewhere: started with every node at vdd, the OTA no longer recovers
at any corner, because the larger, slower integrator input no longer slews the load gates back.
