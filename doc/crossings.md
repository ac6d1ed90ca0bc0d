# Hutch-Loop: crossing runs

Written by `make crossings` (hutchloop/crossings.py); do not edit by hand.
Each block's shortest bench ran once, on the schematic and its extracted
leaves as signoff/hutchloop.toml lists them, at each crossing of the
specification's ranges, outside CI, from 2026-12-24 21:09 to 2026-12-24 21:20 (UTC).
Rows and their status are signoff's own, from each run's table; a row
that is only reported says 'measured'. A run that failed is listed with
its message. A bench runs every row that reads it at the crossing's corner,
so rows that CI holds at tt alone appear here too.

## 1. Crossings

The crossings are these corners of the sign-off configurations.

| Crossing | Configuration | Corner | Moved | Conditions |
|---|---|---|---|---|
| slow_cold | signoff/hutchloop.toml | ss_cold |  | slow devices, 1.62 V, -20 C, passives high |
| fast_hot_low_supply | signoff/hutchloop.toml | ff_hot | vdd=1.62 | fast devices, 1.62 V, 85 C, passives low |
| fast_cold_low_supply | signoff/hutchloop.toml | ff_hot | vdd=1.62, temp=-20 | fast devices, 1.62 V, -20 C, passives low: the smallest RC product |
| slow_low_rc | crossings/passives.toml | ss_lowrc |  | slow devices, 1.62 V, -20 C, passives low |
| fast_high_rc | crossings/passives.toml | ff_highrc |  | fast devices, 1.98 V, 85 C, passives high |

## 2. slow_cold

Every bench at slow_cold (slow devices, 1.62 V, -20 C, passives high).

| Bench | Row | Worst | Unit | Where | Limit | Status |
|---|---|---|---|---|---|---|
| ota1 | ota1_gain | 77.45 | dB | ss_cold | at least 60 | met on the schematic |
| ota1 | ota1_pm | 79.81 | deg | ss_cold | at least 55 | met on the schematic |
| ota1 | ota1_cmfb_pm | 66.83 | deg | ss_cold | at least 45 | met on the schematic |
| ota1_startup | ota1_startup | 6.4012 | us | ss_cold | at most 9 | met on the schematic |
| ota2 | ota2_pm | 76.83 | deg | ss_cold | at least 55 | met on the schematic |
| ota2 | ota2_cmfb_pm | 53.04 | deg | ss_cold | at least 45 | met on the schematic |
| ota2_startup | ota2_startup | 2.1675 | us | ss_cold | at most 9 | met on the schematic |
| tau_nom | tau1_uncal | 20.587 | % | ss_cold | no limit | measured on the schematic (stretch) |
| sumrc | sum_rc | 1.6507 | % of T | ss_cold | at most 2 | met on the schematic |
| cmp | cmp_delay | 1.5707 | ns | ss_cold | at most 3 | met on the schematic |
| cmp | cmp_errors_slow_clock | 0 |  | ss_cold | at most 0 | met on the schematic |
| cmp | cmp_errors | 0 |  | ss_cold | at most 0 | met on the schematic |
| dac | dac_skew | -0.12 | ps | ss_cold q_load=1f | at least -50, at most 50 | met on the schematic |
| dac | dac_ron | 58.109 | Ohm | ss_cold | at most 80 | met on the schematic |
| fsm_cosim | fsm_cosim_code | 22 |  | ss_cold | at least 22, at most 22 | met |
| tau | tau1 | 0.2573 | % | ss_cold | at least -4, at most 4 | met on the schematic |
| tau | tau2 | 1.4451 | % | ss_cold | at least -4, at most 4 | met on the schematic |
| tau | tau1_low_rc | 0.2573 | % | ss_cold temp=-20 vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau1_slow_clock | 0.25592 | % | ss_cold clk_duty=0.55 clk_edge=5e-09 | at least -4, at most 4 | met on the schematic |

The figures that each bench printed:

- ota1 ss_cold: tail_vds=0.18429, idd_ua=142.99, gain_db=77.45, pm_dm_deg=79.81, pm_cm_deg=66.83, ugf_mhz=21.61, ugf_cm_mhz=2.098
- ota1_startup ss_cold: settle=6.4012e-06, err_end=0.0037241, cm_end=-0.0037241, out_cm_err_mv=-3.7241, settle_us=6.4012
- ota2 ss_cold: tail_vds=0.19833, idd_ua=27.312, gain_db=61.01, pm_dm_deg=76.83, pm_cm_deg=53.04, ugf_mhz=5.664, ugf_cm_mhz=1.535
- ota2_startup ss_cold: settle=2.1675e-06, err_end=0.0006883, cm_end=-0.00068827, out_cm_err_mv=-0.68827, settle_us=2.1675
- tau_nom ss_cold: err1_pct=20.587
- sumrc ss_cold: f3db=2.4683e+07..2.4692e+07, rc_ns=6.4479, rc_pct_t=1.6507
- cmp ss_cold: tc=1.0912e-08..8.9957e-06, vq=6.9089e-09..1.62, tq=1.2216e-08..8.997e-06, tqb=1.2482e-08..8.9972e-06, t50=1.0218e-07, iclk=-5.5568e-07, icmp=-2.012e-05, idac=-4.1691e-07, imux=-1.6084e-11, delay_ns=1.5707, errors=0, errors_slow_clock=0, lag_ns=2.1778, kick_mv=9.6311, kick_tap_mv=8.1031, idd_clkbuf_ua=0.55568, idd_cmp_ua=20.12, idd_dac_ua=0.41691, idd_cmux_na=0.016084
- dac ss_cold q_load=1f: tc=4.0154e-07..2.7453e-06, tz=4.0293e-07..2.7467e-06, vp=0.30063..1.1993, vn=0.30063..1.1993, vrp=1.1999, vrn=0.30011, cp=1.0652e-05..1.0655e-05, cn=1.0652e-05..1.0655e-05, idac=-8.4213e-07, iref=-1.0943e-05, skew_ps=-0.12, delay_ns=1.3938, ron_ohm=58.109, idd_dac_ua=0.84213, iref_dac_ua=10.943, rise_n=3, fall_n=4
- fsm_cosim ss_cold: supply=1.62, bit0=1.7244e-09, bit1=1.62, bit2=1.62, bit3=1.7244e-09, bit4=1.62, done_s=1.7972e-05, code=22, done_us=17.972
- tau ss_cold: err1_pct=0.2573, err2_pct=1.4451, code=3, x1cm_mv=-4.2361, x1p_rise_mv=194.06

## 3. fast_hot_low_supply

Every bench at fast_hot_low_supply (fast devices, 1.62 V, 85 C, passives low).

| Bench | Row | Worst | Unit | Where | Limit | Status |
|---|---|---|---|---|---|---|
| ota1 | ota1_gain | 71.72 | dB | ff_hot vdd=1.62 | at least 60 | met on the schematic |
| ota1 | ota1_pm | 66.16 | deg | ff_hot vdd=1.62 | at least 55 | met on the schematic |
| ota1 | ota1_cmfb_pm | 57.39 | deg | ff_hot vdd=1.62 | at least 45 | met on the schematic |
| ota1_startup | ota1_startup | 4.6844 | us | ff_hot vdd=1.62 | at most 9 | met on the schematic |
| ota2 | ota2_pm | 67.46 | deg | ff_hot vdd=1.62 | at least 55 | met on the schematic |
| ota2 | ota2_cmfb_pm | 49.49 | deg | ff_hot vdd=1.62 | at least 45 | met on the schematic |
| ota2_startup | ota2_startup | 1.6168 | us | ff_hot vdd=1.62 | at most 9 | met on the schematic |
| tau_nom | tau1_uncal | -24.271 | % | ff_hot vdd=1.62 | no limit | measured on the schematic (stretch) |
| sumrc | sum_rc | 1.2031 | % of T | ff_hot vdd=1.62 | at most 2 | met on the schematic |
| cmp | cmp_delay | 1.0149 | ns | ff_hot vdd=1.62 | at most 3 | met on the schematic |
| cmp | cmp_errors_slow_clock | 0 |  | ff_hot vdd=1.62 | at most 0 | met on the schematic |
| cmp | cmp_errors | 0 |  | ff_hot vdd=1.62 | at most 0 | met on the schematic |
| dac | dac_skew | -0.74 | ps | ff_hot q_load=1f vdd=1.62 | at least -50, at most 50 | met on the schematic |
| dac | dac_ron | 54.144 | Ohm | ff_hot vdd=1.62 | at most 80 | met on the schematic |
| fsm_cosim | fsm_cosim_code | 22 |  | ff_hot vdd=1.62 | at least 22, at most 22 | met |
| tau | tau1 | -0.20305 | % | ff_hot vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau2 | -1.1584 | % | ff_hot vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau1_low_rc | -0.96647 | % | ff_hot temp=-20 vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau1_slow_clock | -0.20667 | % | ff_hot clk_duty=0.45 clk_edge=5e-09 vdd=1.62 | at least -4, at most 4 | met on the schematic |

The figures that each bench printed:

- ota1 ff_hot vdd=1.62: tail_vds=0.51632, idd_ua=151.51, gain_db=71.72, pm_dm_deg=66.16, pm_cm_deg=57.39, ugf_mhz=12.35, ugf_cm_mhz=2.791
- ota1_startup ff_hot vdd=1.62: settle=4.6844e-06, err_end=0.0016986, cm_end=-0.0016989, out_cm_err_mv=-1.6989, settle_us=4.6844
- ota2 ff_hot vdd=1.62: tail_vds=0.53992, idd_ua=28.247, gain_db=56.03, pm_dm_deg=67.46, pm_cm_deg=49.49, ugf_mhz=5.247, ugf_cm_mhz=1.713
- ota2_startup ff_hot vdd=1.62: settle=1.6168e-06, err_end=0.0121, cm_end=-0.0121, out_cm_err_mv=-12.1, settle_us=1.6168
- tau_nom ff_hot vdd=1.62: err1_pct=-24.271
- sumrc ff_hot vdd=1.62: f3db=3.3866e+07..3.388e+07, rc_ns=4.6995, rc_pct_t=1.2031
- cmp ff_hot vdd=1.62: tc=1.0799e-08..8.9954e-06, vq=9.7637e-05..1.62, tq=1.1608e-08..8.9962e-06, tqb=1.1801e-08..8.9964e-06, t50=1.0177e-07, iclk=-6.8316e-07, icmp=-2.5977e-05, idac=-7.6538e-07, imux=-5.3159e-11, delay_ns=1.0149, errors=0, errors_slow_clock=0, lag_ns=1.7713, kick_mv=12.224, kick_tap_mv=9.0888, idd_clkbuf_ua=0.68316, idd_cmp_ua=25.977, idd_dac_ua=0.76538, idd_cmux_na=0.053159
- dac ff_hot q_load=1f vdd=1.62: tc=4.0142e-07..2.7452e-06, tz=4.0252e-07..2.7463e-06, vp=0.30085..1.1994, vn=0.30085..1.1994, vrp=1.1999, vrn=0.30013, cp=1.3265e-05..1.3273e-05, cn=1.3265e-05..1.3273e-05, idac=-1.2537e-06, iref=-1.3523e-05, skew_ps=-0.74, delay_ns=1.092, ron_ohm=54.144, idd_dac_ua=1.2537, iref_dac_ua=13.523, rise_n=3, fall_n=4
- fsm_cosim ff_hot vdd=1.62: supply=1.62, bit0=5.1242e-08, bit1=1.62, bit2=1.62, bit3=5.1242e-08, bit4=1.62, done_s=1.7972e-05, code=22, done_us=17.972
- tau ff_hot vdd=1.62: err1_pct=-0.20305, err2_pct=-1.1584, code=26, x1cm_mv=-1.4482, x1p_rise_mv=185.89

## 4. fast_cold_low_supply

Every bench at fast_cold_low_supply (fast devices, 1.62 V, -20 C, passives low: the smallest RC product).

| Bench | Row | Worst | Unit | Where | Limit | Status |
|---|---|---|---|---|---|---|
| ota1 | ota1_gain | 75.08 | dB | ff_hot temp=-20.0 vdd=1.62 | at least 60 | met on the schematic |
| ota1 | ota1_pm | 73.95 | deg | ff_hot temp=-20.0 vdd=1.62 | at least 55 | met on the schematic |
| ota1 | ota1_cmfb_pm | 60.42 | deg | ff_hot temp=-20.0 vdd=1.62 | at least 45 | met on the schematic |
| ota1_startup | ota1_startup | 5.4196 | us | ff_hot temp=-20.0 vdd=1.62 | at most 9 | met on the schematic |
| ota2 | ota2_pm | 69.85 | deg | ff_hot temp=-20.0 vdd=1.62 | at least 55 | met on the schematic |
| ota2 | ota2_cmfb_pm | 49.88 | deg | ff_hot temp=-20.0 vdd=1.62 | at least 45 | met on the schematic |
| ota2_startup | ota2_startup | 2.0679 | us | ff_hot temp=-20.0 vdd=1.62 | at most 9 | met on the schematic |
| tau_nom | tau1_uncal | -28.238 | % | ff_hot temp=-20.0 vdd=1.62 | no limit | measured on the schematic (stretch) |
| sumrc | sum_rc | 1.1557 | % of T | ff_hot temp=-20.0 vdd=1.62 | at most 2 | met on the schematic |
| cmp | cmp_delay | 1.192 | ns | ff_hot temp=-20.0 vdd=1.62 | at most 3 | met on the schematic |
| cmp | cmp_errors_slow_clock | 0 |  | ff_hot temp=-20.0 vdd=1.62 | at most 0 | met on the schematic |
| cmp | cmp_errors | 0 |  | ff_hot temp=-20.0 vdd=1.62 | at most 0 | met on the schematic |
| dac | dac_skew | 0.13 | ps | ff_hot q_load=1f temp=-20.0 vdd=1.62 | at least -50, at most 50 | met on the schematic |
| dac | dac_ron | 40.126 | Ohm | ff_hot temp=-20.0 vdd=1.62 | at most 80 | met on the schematic |
| fsm_cosim | fsm_cosim_code | 22 |  | ff_hot temp=-20.0 vdd=1.62 | at least 22, at most 22 | met |
| tau | tau1 | -0.96647 | % | ff_hot temp=-20.0 vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau2 | -2.1176 | % | ff_hot temp=-20.0 vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau1_low_rc | -0.96647 | % | ff_hot temp=-20.0 vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau1_slow_clock | -0.97033 | % | ff_hot clk_duty=0.45 clk_edge=5e-09 temp=-20.0 vdd=1.62 | at least -4, at most 4 | met on the schematic |

The figures that each bench printed:

- ota1 ff_hot temp=-20.0 vdd=1.62: tail_vds=0.33926, idd_ua=145.51, gain_db=75.08, pm_dm_deg=73.95, pm_cm_deg=60.42, ugf_mhz=15.73, ugf_cm_mhz=2.944
- ota1_startup ff_hot temp=-20.0 vdd=1.62: settle=5.4196e-06, err_end=0.0030382, cm_end=-0.0030383, out_cm_err_mv=-3.0383, settle_us=5.4196
- ota2 ff_hot temp=-20.0 vdd=1.62: tail_vds=0.35643, idd_ua=27.933, gain_db=58.69, pm_dm_deg=69.85, pm_cm_deg=49.88, ugf_mhz=6.512, ugf_cm_mhz=1.964
- ota2_startup ff_hot temp=-20.0 vdd=1.62: settle=2.0679e-06, err_end=0.013964, cm_end=-0.013964, out_cm_err_mv=-13.964, settle_us=2.0679
- tau_nom ff_hot temp=-20.0 vdd=1.62: err1_pct=-28.238
- sumrc ff_hot temp=-20.0 vdd=1.62: f3db=3.5255e+07..3.527e+07, rc_ns=4.5144, rc_pct_t=1.1557
- cmp ff_hot temp=-20.0 vdd=1.62: tc=1.08e-08..8.9954e-06, vq=2.4421e-07..1.62, tq=1.1666e-08..8.9962e-06, tqb=1.1975e-08..8.9964e-06, t50=1.0158e-07, iclk=-5.6047e-07, icmp=-2.5863e-05, idac=-4.4069e-07, imux=-1.612e-11, delay_ns=1.192, errors=0, errors_slow_clock=0, lag_ns=1.5751, kick_mv=12.274, kick_tap_mv=10.069, idd_clkbuf_ua=0.56047, idd_cmp_ua=25.863, idd_dac_ua=0.44069, idd_cmux_na=0.01612
- dac ff_hot q_load=1f temp=-20.0 vdd=1.62: tc=4.0142e-07..2.7452e-06, tz=4.0246e-07..2.7462e-06, vp=0.30055..1.1993, vn=0.30055..1.1993, vrp=1.1999, vrn=0.30014, cp=1.4006e-05..1.4011e-05, cn=1.4006e-05..1.4011e-05, idac=-8.9303e-07, iref=-1.4264e-05, skew_ps=0.13, delay_ns=1.0362, ron_ohm=40.126, idd_dac_ua=0.89303, iref_dac_ua=14.264, rise_n=3, fall_n=4
- fsm_cosim ff_hot temp=-20.0 vdd=1.62: supply=1.62, bit0=1.565e-09, bit1=1.62, bit2=1.62, bit3=1.565e-09, bit4=1.62, done_s=1.7972e-05, code=22, done_us=17.972
- tau ff_hot temp=-20.0 vdd=1.62: err1_pct=-0.96647, err2_pct=-2.1176, code=29, x1cm_mv=-2.895, x1p_rise_mv=191.07

## 5. slow_low_rc

Every bench at slow_low_rc (slow devices, 1.62 V, -20 C, passives low).

| Bench | Row | Worst | Unit | Where | Limit | Status |
|---|---|---|---|---|---|---|
| ota1 | ota1_gain | 75.39 | dB | ss_lowrc | at least 60 | met on the schematic |
| ota1 | ota1_pm | 76.92 | deg | ss_lowrc | at least 55 | met on the schematic |
| ota1 | ota1_cmfb_pm | 57.15 | deg | ss_lowrc | at least 45 | met on the schematic |
| ota1_startup | ota1_startup | 6.4379 | us | ss_lowrc | at most 9 | met on the schematic |
| ota2 | ota2_pm | 68.38 | deg | ss_lowrc | at least 55 | met on the schematic |
| ota2 | ota2_cmfb_pm | 37.52 | deg | ss_lowrc | at least 45 | missed on the schematic |
| ota2_startup | ota2_startup | 2.3174 | us | ss_lowrc | at most 9 | met on the schematic |
| tau_nom | tau1_uncal | -29.479 | % | ss_lowrc | no limit | measured on the schematic (stretch) |
| sumrc | sum_rc | 1.1094 | % of T | ss_lowrc | at most 2 | met on the schematic |
| cmp | cmp_delay | 1.5907 | ns | ss_lowrc | at most 3 | met on the schematic |
| cmp | cmp_errors_slow_clock | 0 |  | ss_lowrc | at most 0 | met on the schematic |
| cmp | cmp_errors | 0 |  | ss_lowrc | at most 0 | met on the schematic |
| dac | dac_skew | -0.25 | ps | ss_lowrc q_load=1f | at least -50, at most 50 | met on the schematic |
| dac | dac_ron | 58.167 | Ohm | ss_lowrc | at most 80 | met on the schematic |
| fsm_cosim | fsm_cosim_code | 22 |  | ss_lowrc | at least 22, at most 22 | met |
| tau | tau1 | 0.19294 | % | ss_lowrc | at least -4, at most 4 | met on the schematic |
| tau | tau2 | -1.6818 | % | ss_lowrc | at least -4, at most 4 | met on the schematic |
| tau | tau1_low_rc | 0.19294 | % | ss_lowrc temp=-20 vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau1_slow_clock | 0.20316 | % | ss_lowrc clk_duty=0.55 clk_edge=5e-09 | at least -4, at most 4 | met on the schematic |

The figures that each bench printed:

- ota1 ss_lowrc: tail_vds=0.18264, idd_ua=144.11, gain_db=75.39, pm_dm_deg=76.92, pm_cm_deg=57.15, ugf_mhz=16.12, ugf_cm_mhz=2.612
- ota1_startup ss_lowrc: settle=6.4379e-06, err_end=0.0032663, cm_end=-0.0032663, out_cm_err_mv=-3.2663, settle_us=6.4379
- ota2 ss_lowrc: tail_vds=0.19833, idd_ua=27.319, gain_db=58.67, pm_dm_deg=68.38, pm_cm_deg=37.52, ugf_mhz=6.632, ugf_cm_mhz=2.177
- ota2_startup ss_lowrc: settle=2.3174e-06, err_end=3.6511e-05, cm_end=3.651e-05, out_cm_err_mv=0.03651, settle_us=2.3174
- tau_nom ss_lowrc: err1_pct=-29.479
- sumrc ss_lowrc: f3db=3.6726e+07..3.6746e+07, rc_ns=4.3336, rc_pct_t=1.1094
- cmp ss_lowrc: tc=1.0912e-08..8.9957e-06, vq=6.9087e-09..1.62, tq=1.2235e-08..8.997e-06, tqb=1.25e-08..8.9972e-06, t50=1.0171e-07, iclk=-5.5566e-07, icmp=-2.5945e-05, idac=-4.1686e-07, imux=-1.6206e-11, delay_ns=1.5907, errors=0, errors_slow_clock=0, lag_ns=1.7053, kick_mv=9.2425, kick_tap_mv=7.7966, idd_clkbuf_ua=0.55566, idd_cmp_ua=25.945, idd_dac_ua=0.41685, idd_cmux_na=0.016206
- dac ss_lowrc q_load=1f: tc=4.0154e-07..2.7453e-06, tz=4.0294e-07..2.7467e-06, vp=0.30084..1.199, vn=0.30084..1.199, vrp=1.1999, vrn=0.30014, cp=1.4218e-05..1.4222e-05, cn=1.4218e-05..1.4222e-05, idac=-8.4219e-07, iref=-1.4494e-05, skew_ps=-0.25, delay_ns=1.4001, ron_ohm=58.167, idd_dac_ua=0.84219, iref_dac_ua=14.494, rise_n=3, fall_n=4
- fsm_cosim ss_lowrc: supply=1.62, bit0=1.7244e-09, bit1=1.62, bit2=1.62, bit3=1.7244e-09, bit4=1.62, done_s=1.7972e-05, code=22, done_us=17.972
- tau ss_lowrc: err1_pct=0.19294, err2_pct=-1.6818, code=31, x1cm_mv=-3.2945, x1p_rise_mv=190.16

## 6. fast_high_rc

Every bench at fast_high_rc (fast devices, 1.98 V, 85 C, passives high).

| Bench | Row | Worst | Unit | Where | Limit | Status |
|---|---|---|---|---|---|---|
| ota1 | ota1_gain | 73.65 | dB | ff_highrc | at least 60 | met on the schematic |
| ota1 | ota1_pm | 70.14 | deg | ff_highrc | at least 55 | met on the schematic |
| ota1 | ota1_cmfb_pm | 71.39 | deg | ff_highrc | at least 45 | met on the schematic |
| ota1_startup | ota1_startup | 5.2576 | us | ff_highrc | at most 9 | met on the schematic |
| ota2 | ota2_pm | 74.8 | deg | ff_highrc | at least 55 | met on the schematic |
| ota2 | ota2_cmfb_pm | 61.74 | deg | ff_highrc | at least 45 | met on the schematic |
| ota2_startup | ota2_startup | 1.7066 | us | ff_highrc | at most 9 | met on the schematic |
| tau_nom | tau1_uncal | 29.448 | % | ff_highrc | no limit | measured on the schematic (stretch) |
| sumrc | sum_rc | 1.7908 | % of T | ff_highrc | at most 2 | met on the schematic |
| cmp | cmp_delay | 0.69203 | ns | ff_highrc | at most 3 | met on the schematic |
| cmp | cmp_errors_slow_clock | 0 |  | ff_highrc | at most 0 | met on the schematic |
| cmp | cmp_errors | 0 |  | ff_highrc | at most 0 | met on the schematic |
| dac | dac_skew | -0.78 | ps | ff_highrc q_load=1f | at least -50, at most 50 | met on the schematic |
| dac | dac_ron | 41.005 | Ohm | ff_highrc | at most 80 | met on the schematic |
| fsm_cosim | fsm_cosim_code | 22 |  | ff_highrc | at least 22, at most 22 | met |
| tau | tau1 | -0.671 | % | ff_highrc | at least -4, at most 4 | met on the schematic |
| tau | tau2 | 1.1647 | % | ff_highrc | at least -4, at most 4 | met on the schematic |
| tau | tau1_low_rc | -0.45253 | % | ff_highrc temp=-20 vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau1_slow_clock | -0.67839 | % | ff_highrc clk_duty=0.55 clk_edge=5e-09 | at least -4, at most 4 | met on the schematic |

The figures that each bench printed:

- ota1 ff_highrc: tail_vds=0.87163, idd_ua=155.33, gain_db=73.65, pm_dm_deg=70.14, pm_cm_deg=71.39, ugf_mhz=16.25, ugf_cm_mhz=2.312
- ota1_startup ff_highrc: settle=5.2576e-06, err_end=0.00012487, cm_end=0.00012515, out_cm_err_mv=0.12515, settle_us=5.2576
- ota2 ff_highrc: tail_vds=0.89838, idd_ua=28.725, gain_db=58.48, pm_dm_deg=74.8, pm_cm_deg=61.74, ugf_mhz=4.539, ugf_cm_mhz=1.277
- ota2_startup ff_highrc: settle=1.7066e-06, err_end=0.013948, cm_end=-0.013948, out_cm_err_mv=-13.948, settle_us=1.7066
- tau_nom ff_highrc: err1_pct=29.448
- sumrc ff_highrc: f3db=2.2752e+07..2.2758e+07, rc_ns=6.9951, rc_pct_t=1.7908
- cmp ff_highrc: tc=1.0714e-08..8.9952e-06, vq=0.00016312..1.98, tq=1.1275e-08..8.9957e-06, tqb=1.1403e-08..8.9959e-06, t50=1.0197e-07, iclk=-9.9659e-07, icmp=-2.7435e-05, idac=-1.1633e-06, imux=-7.0592e-11, delay_ns=0.69203, errors=0, errors_slow_clock=0, lag_ns=1.9701, kick_mv=16.482, kick_tap_mv=13.462, idd_clkbuf_ua=0.99659, idd_cmp_ua=27.435, idd_dac_ua=1.1633, idd_cmux_na=0.070592
- dac ff_highrc q_load=1f: tc=4.0134e-07..2.7451e-06, tz=4.0209e-07..2.7458e-06, vp=0.30051..1.1996, vn=0.30051..1.1996, vrp=1.1999, vrn=0.3001, cp=9.9403e-06..9.9422e-06, cn=9.9403e-06..9.9422e-06, idac=-1.7461e-06, iref=-1.0219e-05, skew_ps=-0.78, delay_ns=0.74875, ron_ohm=41.005, idd_dac_ua=1.7461, iref_dac_ua=10.219, rise_n=3, fall_n=4
- fsm_cosim ff_highrc: supply=1.98, bit0=7.8436e-08, bit1=1.98, bit2=1.98, bit3=7.8436e-08, bit4=1.98, done_s=1.7972e-05, code=22, done_us=17.972
- tau ff_highrc: err1_pct=-0.671, err2_pct=1.1647, code=0, x1cm_mv=-0.81423, x1p_rise_mv=181.76

## 7. Misses

These rows or runs missed at a crossing:

- slow_low_rc: ota2 ota2_cmfb_pm
