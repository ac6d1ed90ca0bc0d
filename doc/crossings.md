# Hutch-Loop: crossing runs

Written by `make crossings` (hutchloop/crossings.py); do not edit by hand.
Each block's shortest bench ran once, on the schematic and its extracted
leaves as signoff/hutchloop.toml lists them, at each crossing of the
specification's ranges, outside CI, from 2026-12-22 04:06 to 2026-12-22 04:38 (UTC).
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
| ota1 | ota1_gain | 77.44 | dB | ss_cold | at least 60 | met on the schematic |
| ota1 | ota1_pm | 79.99 | deg | ss_cold | at least 55 | met on the schematic |
| ota1 | ota1_cmfb_pm | 66.71 | deg | ss_cold | at least 45 | met on the schematic |
| ota1_startup | ota1_startup | 6.3895 | us | ss_cold | at most 9 | met on the schematic |
| ota2 | ota2_pm | 88.19 | deg | ss_cold | at least 55 | met on the schematic |
| ota2 | ota2_cmfb_pm | 63.9 | deg | ss_cold | at least 45 | met on the schematic |
| ota2_startup | ota2_startup | 1.8947 | us | ss_cold | at most 9 | met on the schematic |
| tau_nom | tau1_uncal | 26.927 | % | ss_cold | no limit | measured on the schematic (stretch) |
| sumrc | sum_rc | 1.6792 | % of T | ss_cold | at most 2 | met on the schematic |
| cmp | cmp_delay | 1.5707 | ns | ss_cold | at most 3 | met on the schematic |
| cmp | cmp_trip | 0.2783 | mV | ss_cold | at least -1, at most 1 | met on the schematic |
| cmp | cmp_errors_slow_clock | 0 |  | ss_cold | at most 0 | met on the schematic |
| cmp | cmp_errors | 0 |  | ss_cold | at most 0 | met on the schematic |
| dac | dac_skew | -0.08 | ps | ss_cold | at least -50, at most 50 | met on the schematic |
| dac | dac_ron | 58.091 | Ohm | ss_cold | at most 80 | met on the schematic |
| fsm_cosim | fsm_cosim_code | 22 |  | ss_cold | at least 22, at most 22 | met on the schematic |
| tau | tau1 | 0.096692 | % | ss_cold | at least -4, at most 4 | met on the schematic |
| tau | tau2 | -2.1899 | % | ss_cold | at least -4, at most 4 | met on the schematic |
| tau | tau1_low_rc | 0.096692 | % | ss_cold temp=-20 vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau1_slow_clock | 0.098022 | % | ss_cold clk_duty=0.55 clk_edge=5e-09 | at least -4, at most 4 | met on the schematic |

The figures that each bench printed:

- ota1 ss_cold: tail_vds=0.18461, idd_ua=142.81, gain_db=77.44, pm_dm_deg=79.99, pm_cm_deg=66.71, ugf_mhz=21.33, ugf_cm_mhz=2.086
- ota1_startup ss_cold: settle=6.3895e-06, err_end=0.0037076, cm_end=-0.0037076, out_cm_err_mv=-3.7076, settle_us=6.3895
- ota2 ss_cold: tail_vds=0.17829, idd_ua=27.286, gain_db=61.1, pm_dm_deg=88.19, pm_cm_deg=63.9, ugf_mhz=5.04, ugf_cm_mhz=1.304
- ota2_startup ss_cold: settle=1.8947e-06, err_end=0.00092912, cm_end=0.00092912, out_cm_err_mv=0.92912, settle_us=1.8947
- tau_nom ss_cold: err1_pct=26.927
- sumrc ss_cold: f3db=2.4264e+07..2.4272e+07, rc_ns=6.5592, rc_pct_t=1.6792
- cmp ss_cold: tc=1.0912e-08..8.9957e-06, vq=6.9089e-09..1.62, tq=1.2216e-08..8.997e-06, tqb=1.2482e-08..8.9972e-06, t50=1.0218e-07, iclk=-5.5568e-07, icmp=-2.012e-05, idac=-4.1691e-07, imux=-1.6088e-11, delay_ns=1.5707, errors=0, errors_slow_clock=0, lag_ns=2.1778, kick_mv=9.6311, kick_tap_mv=8.104, idd_clkbuf_ua=0.55568, idd_cmp_ua=20.12, idd_dac_ua=0.41691, idd_cmux_na=0.016088, dfin=0.44306..0.44361, trip_err_mv=0.2783
- dac ss_cold: tc=4.0154e-07..2.7453e-06, tz=4.0323e-07..2.747e-06, vp=0.3006..1.1993, vn=0.3006..1.1993, vrp=1.1999, vrn=0.3001, cp=1.0156e-05..1.0158e-05, cn=1.0156e-05..1.0158e-05, idac=-8.3855e-07, iref=-1.0452e-05, skew_ps=-0.08, delay_ns=1.6899, ron_ohm=58.091, idd_dac_ua=0.83855, iref_dac_ua=10.452, rise_n=3, fall_n=4
- fsm_cosim ss_cold: supply=1.62, bit0=3.0586e-09, bit1=1.62, bit2=1.62, bit3=3.0586e-09, bit4=1.62, done_s=1.7972e-05, code=22, done_us=17.972
- tau ss_cold: err1_pct=0.096692, err2_pct=-2.1899, code=1, x1cm_mv=-4.1511, x1p_rise_mv=194.54

## 3. fast_hot_low_supply

Every bench at fast_hot_low_supply (fast devices, 1.62 V, 85 C, passives low).

| Bench | Row | Worst | Unit | Where | Limit | Status |
|---|---|---|---|---|---|---|
| ota1 | ota1_gain | 71.74 | dB | ff_hot vdd=1.62 | at least 60 | met on the schematic |
| ota1 | ota1_pm | 65.75 | deg | ff_hot vdd=1.62 | at least 55 | met on the schematic |
| ota1 | ota1_cmfb_pm | 57.55 | deg | ff_hot vdd=1.62 | at least 45 | met on the schematic |
| ota1_startup | ota1_startup | 4.6959 | us | ff_hot vdd=1.62 | at most 9 | met on the schematic |
| ota2 | ota2_pm | 77.73 | deg | ff_hot vdd=1.62 | at least 55 | met on the schematic |
| ota2 | ota2_cmfb_pm | 60.98 | deg | ff_hot vdd=1.62 | at least 45 | met on the schematic |
| ota2_startup | ota2_startup | 1.498 | us | ff_hot vdd=1.62 | at most 9 | met on the schematic |
| tau_nom | tau1_uncal | -21.162 | % | ff_hot vdd=1.62 | no limit | measured on the schematic (stretch) |
| sumrc | sum_rc | 1.2013 | % of T | ff_hot vdd=1.62 | at most 2 | met on the schematic |
| cmp | cmp_delay | 1.0149 | ns | ff_hot vdd=1.62 | at most 3 | met on the schematic |
| cmp | cmp_trip | -0.2628 | mV | ff_hot vdd=1.62 | at least -1, at most 1 | met on the schematic |
| cmp | cmp_errors_slow_clock | 0 |  | ff_hot vdd=1.62 | at most 0 | met on the schematic |
| cmp | cmp_errors | 0 |  | ff_hot vdd=1.62 | at most 0 | met on the schematic |
| dac | dac_skew | 0.03 | ps | ff_hot vdd=1.62 | at least -50, at most 50 | met on the schematic |
| dac | dac_ron | 54.138 | Ohm | ff_hot vdd=1.62 | at most 80 | met on the schematic |
| fsm_cosim | fsm_cosim_code | 22 |  | ff_hot vdd=1.62 | at least 22, at most 22 | met on the schematic |
| tau | tau1 | -1.2298 | % | ff_hot vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau2 | -0.62308 | % | ff_hot vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau1_low_rc | -0.041831 | % | ff_hot temp=-20 vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau1_slow_clock | -1.2318 | % | ff_hot clk_duty=0.45 clk_edge=5e-09 vdd=1.62 | at least -4, at most 4 | met on the schematic |

The figures that each bench printed:

- ota1 ff_hot vdd=1.62: tail_vds=0.51592, idd_ua=151.71, gain_db=71.74, pm_dm_deg=65.75, pm_cm_deg=57.55, ugf_mhz=12.42, ugf_cm_mhz=2.81
- ota1_startup ff_hot vdd=1.62: settle=4.6959e-06, err_end=0.0017132, cm_end=-0.0017132, out_cm_err_mv=-1.7132, settle_us=4.6959
- ota2 ff_hot vdd=1.62: tail_vds=0.5285, idd_ua=28.246, gain_db=56.82, pm_dm_deg=77.73, pm_cm_deg=60.98, ugf_mhz=4.865, ugf_cm_mhz=1.52
- ota2_startup ff_hot vdd=1.62: settle=1.498e-06, err_end=0.011403, cm_end=-0.011403, out_cm_err_mv=-11.403, settle_us=1.498
- tau_nom ff_hot vdd=1.62: err1_pct=-21.162
- sumrc ff_hot vdd=1.62: f3db=3.3915e+07..3.3929e+07, rc_ns=4.6927, rc_pct_t=1.2013
- cmp ff_hot vdd=1.62: tc=1.0799e-08..8.9954e-06, vq=9.7637e-05..1.62, tq=1.1608e-08..8.9962e-06, tqb=1.1801e-08..8.9964e-06, t50=1.0177e-07, iclk=-6.8316e-07, icmp=-2.5977e-05, idac=-7.6541e-07, imux=-5.3134e-11, delay_ns=1.0149, errors=0, errors_slow_clock=0, lag_ns=1.7713, kick_mv=12.224, kick_tap_mv=9.0906, idd_clkbuf_ua=0.68316, idd_cmp_ua=25.977, idd_dac_ua=0.76541, idd_cmux_na=0.053134, dfin=0.44293..0.44328, trip_err_mv=-0.2628
- dac ff_hot vdd=1.62: tc=4.0142e-07..2.7452e-06, tz=4.027e-07..2.7464e-06, vp=0.30081..1.1995, vn=0.30081..1.1995, vrp=1.1999, vrn=0.30013, cp=1.2647e-05..1.2655e-05, cn=1.2647e-05..1.2655e-05, idac=-1.2515e-06, iref=-1.2909e-05, skew_ps=0.03, delay_ns=1.2741, ron_ohm=54.138, idd_dac_ua=1.2515, iref_dac_ua=12.909, rise_n=3, fall_n=4
- fsm_cosim ff_hot vdd=1.62: supply=1.62, bit0=6.4758e-08, bit1=1.62, bit2=1.62, bit3=6.4758e-08, bit4=1.62, done_s=1.7972e-05, code=22, done_us=17.972
- tau ff_hot vdd=1.62: err1_pct=-1.2298, err2_pct=-0.62308, code=23, x1cm_mv=-1.3876, x1p_rise_mv=188.5

## 4. fast_cold_low_supply

Every bench at fast_cold_low_supply (fast devices, 1.62 V, -20 C, passives low: the smallest RC product).

| Bench | Row | Worst | Unit | Where | Limit | Status |
|---|---|---|---|---|---|---|
| ota1 | ota1_gain | 75.09 | dB | ff_hot temp=-20.0 vdd=1.62 | at least 60 | met on the schematic |
| ota1 | ota1_pm | 73.46 | deg | ff_hot temp=-20.0 vdd=1.62 | at least 55 | met on the schematic |
| ota1 | ota1_cmfb_pm | 60.66 | deg | ff_hot temp=-20.0 vdd=1.62 | at least 45 | met on the schematic |
| ota1_startup | ota1_startup | 5.432 | us | ff_hot temp=-20.0 vdd=1.62 | at most 9 | met on the schematic |
| ota2 | ota2_pm | 81.09 | deg | ff_hot temp=-20.0 vdd=1.62 | at least 55 | met on the schematic |
| ota2 | ota2_cmfb_pm | 61.2 | deg | ff_hot temp=-20.0 vdd=1.62 | at least 45 | met on the schematic |
| ota2_startup | ota2_startup | 1.7738 | us | ff_hot temp=-20.0 vdd=1.62 | at most 9 | met on the schematic |
| tau_nom | tau1_uncal | -25.29 | % | ff_hot temp=-20.0 vdd=1.62 | no limit | measured on the schematic (stretch) |
| sumrc | sum_rc | 1.1535 | % of T | ff_hot temp=-20.0 vdd=1.62 | at most 2 | met on the schematic |
| cmp | cmp_delay | 1.1926 | ns | ff_hot temp=-20.0 vdd=1.62 | at most 3 | met on the schematic |
| cmp | cmp_trip | 0.4738 | mV | ff_hot temp=-20.0 vdd=1.62 | at least -1, at most 1 | met on the schematic |
| cmp | cmp_errors_slow_clock | 0 |  | ff_hot temp=-20.0 vdd=1.62 | at most 0 | met on the schematic |
| cmp | cmp_errors | 0 |  | ff_hot temp=-20.0 vdd=1.62 | at most 0 | met on the schematic |
| dac | dac_skew | 0.04 | ps | ff_hot temp=-20.0 vdd=1.62 | at least -50, at most 50 | met on the schematic |
| dac | dac_ron | 40.138 | Ohm | ff_hot temp=-20.0 vdd=1.62 | at most 80 | met on the schematic |
| fsm_cosim | fsm_cosim_code | 22 |  | ff_hot temp=-20.0 vdd=1.62 | at least 22, at most 22 | met on the schematic |
| tau | tau1 | -0.041831 | % | ff_hot temp=-20.0 vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau2 | 0.48111 | % | ff_hot temp=-20.0 vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau1_low_rc | -0.041831 | % | ff_hot temp=-20.0 vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau1_slow_clock | -0.043727 | % | ff_hot clk_duty=0.45 clk_edge=5e-09 temp=-20.0 vdd=1.62 | at least -4, at most 4 | met on the schematic |

The figures that each bench printed:

- ota1 ff_hot temp=-20.0 vdd=1.62: tail_vds=0.33883, idd_ua=145.75, gain_db=75.09, pm_dm_deg=73.46, pm_cm_deg=60.66, ugf_mhz=15.86, ugf_cm_mhz=2.967
- ota1_startup ff_hot temp=-20.0 vdd=1.62: settle=5.432e-06, err_end=0.0030532, cm_end=-0.0030532, out_cm_err_mv=-3.0532, settle_us=5.432
- ota2 ff_hot temp=-20.0 vdd=1.62: tail_vds=0.33941, idd_ua=27.929, gain_db=58.99, pm_dm_deg=81.09, pm_cm_deg=61.2, ugf_mhz=5.995, ugf_cm_mhz=1.731
- ota2_startup ff_hot temp=-20.0 vdd=1.62: settle=1.7738e-06, err_end=0.013155, cm_end=-0.013155, out_cm_err_mv=-13.155, settle_us=1.7738
- tau_nom ff_hot temp=-20.0 vdd=1.62: err1_pct=-25.29
- sumrc ff_hot temp=-20.0 vdd=1.62: f3db=3.5321e+07..3.5336e+07, rc_ns=4.506, rc_pct_t=1.1535
- cmp ff_hot temp=-20.0 vdd=1.62: tc=1.08e-08..8.9954e-06, vq=2.6878e-07..1.62, tq=1.1666e-08..8.9962e-06, tqb=1.1975e-08..8.9964e-06, t50=1.0158e-07, iclk=-5.6047e-07, icmp=-2.5863e-05, idac=-4.4069e-07, imux=-1.6118e-11, delay_ns=1.1926, errors=0, errors_slow_clock=0, lag_ns=1.5751, kick_mv=12.274, kick_tap_mv=10.072, idd_clkbuf_ua=0.56047, idd_cmp_ua=25.863, idd_dac_ua=0.44069, idd_cmux_na=0.016118, dfin=0.44275..0.44364, trip_err_mv=0.4738
- dac ff_hot temp=-20.0 vdd=1.62: tc=4.0142e-07..2.7452e-06, tz=4.0267e-07..2.7464e-06, vp=0.30053..1.1993, vn=0.30053..1.1993, vrp=1.1999, vrn=0.30013, cp=1.3354e-05..1.3358e-05, cn=1.3354e-05..1.3358e-05, idac=-8.8856e-07, iref=-1.3617e-05, skew_ps=0.04, delay_ns=1.2412, ron_ohm=40.138, idd_dac_ua=0.88856, iref_dac_ua=13.617, rise_n=3, fall_n=4
- fsm_cosim ff_hot temp=-20.0 vdd=1.62: supply=1.62, bit0=2.4951e-09, bit1=1.62, bit2=1.62, bit3=2.4951e-09, bit4=1.62, done_s=1.7972e-05, code=22, done_us=17.972
- tau ff_hot temp=-20.0 vdd=1.62: err1_pct=-0.041831, err2_pct=0.48111, code=27, x1cm_mv=-2.8711, x1p_rise_mv=189.49

## 5. slow_low_rc

Every bench at slow_low_rc (slow devices, 1.62 V, -20 C, passives low).

| Bench | Row | Worst | Unit | Where | Limit | Status |
|---|---|---|---|---|---|---|
| ota1 | ota1_gain | 75.37 | dB | ss_lowrc | at least 60 | met on the schematic |
| ota1 | ota1_pm | 76.8 | deg | ss_lowrc | at least 55 | met on the schematic |
| ota1 | ota1_cmfb_pm | 57.08 | deg | ss_lowrc | at least 45 | met on the schematic |
| ota1_startup | ota1_startup | 6.4717 | us | ss_lowrc | at most 9 | met on the schematic |
| ota2 | ota2_pm | 79.97 | deg | ss_lowrc | at least 55 | met on the schematic |
| ota2 | ota2_cmfb_pm | 52.03 | deg | ss_lowrc | at least 45 | met on the schematic |
| ota2_startup | ota2_startup | 1.9266 | us | ss_lowrc | at most 9 | met on the schematic |
| tau_nom | tau1_uncal | -25.776 | % | ss_lowrc | no limit | measured on the schematic (stretch) |
| sumrc | sum_rc | 1.1083 | % of T | ss_lowrc | at most 2 | met on the schematic |
| cmp | cmp_delay | 1.5908 | ns | ss_lowrc | at most 3 | met on the schematic |
| cmp | cmp_trip | 0.2835 | mV | ss_lowrc | at least -1, at most 1 | met on the schematic |
| cmp | cmp_errors_slow_clock | 0 |  | ss_lowrc | at most 0 | met on the schematic |
| cmp | cmp_errors | 0 |  | ss_lowrc | at most 0 | met on the schematic |
| dac | dac_skew | -0.07 | ps | ss_lowrc | at least -50, at most 50 | met on the schematic |
| dac | dac_ron | 58.128 | Ohm | ss_lowrc | at most 80 | met on the schematic |
| fsm_cosim | fsm_cosim_code | 22 |  | ss_lowrc | at least 22, at most 22 | met on the schematic |
| tau | tau1 | -0.67448 | % | ss_lowrc | at least -4, at most 4 | met on the schematic |
| tau | tau2 | -1.8337 | % | ss_lowrc | at least -4, at most 4 | met on the schematic |
| tau | tau1_low_rc | -0.67448 | % | ss_lowrc temp=-20 vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau1_slow_clock | -0.68498 | % | ss_lowrc clk_duty=0.45 clk_edge=5e-09 | at least -4, at most 4 | met on the schematic |

The figures that each bench printed:

- ota1 ss_lowrc: tail_vds=0.183, idd_ua=143.9, gain_db=75.37, pm_dm_deg=76.8, pm_cm_deg=57.08, ugf_mhz=16.01, ugf_cm_mhz=2.6
- ota1_startup ss_lowrc: settle=6.4717e-06, err_end=0.003253, cm_end=-0.003253, out_cm_err_mv=-3.253, settle_us=6.4717
- ota2 ss_lowrc: tail_vds=0.17829, idd_ua=27.292, gain_db=58.74, pm_dm_deg=79.97, pm_cm_deg=52.03, ugf_mhz=6.035, ugf_cm_mhz=1.867
- ota2_startup ss_lowrc: settle=1.9266e-06, err_end=0.0013542, cm_end=0.0013542, out_cm_err_mv=1.3542, settle_us=1.9266
- tau_nom ss_lowrc: err1_pct=-25.776
- sumrc ss_lowrc: f3db=3.6764e+07..3.6783e+07, rc_ns=4.3291, rc_pct_t=1.1083
- cmp ss_lowrc: tc=1.0912e-08..8.9957e-06, vq=6.9089e-09..1.62, tq=1.2236e-08..8.997e-06, tqb=1.2501e-08..8.9972e-06, t50=1.0171e-07, iclk=-5.5566e-07, icmp=-2.5944e-05, idac=-4.1688e-07, imux=-1.6167e-11, delay_ns=1.5908, errors=0, errors_slow_clock=0, lag_ns=1.7053, kick_mv=9.2416, kick_tap_mv=7.7961, idd_clkbuf_ua=0.55566, idd_cmp_ua=25.944, idd_dac_ua=0.41688, idd_cmux_na=0.016167, dfin=0.44288..0.44344, trip_err_mv=0.2835
- dac ss_lowrc: tc=4.0154e-07..2.7453e-06, tz=4.0323e-07..2.747e-06, vp=0.3008..1.1991, vn=0.3008..1.1991, vrp=1.1999, vrn=0.30014, cp=1.3556e-05..1.356e-05, cn=1.3556e-05..1.356e-05, idac=-8.3877e-07, iref=-1.3838e-05, skew_ps=-0.07, delay_ns=1.6938, ron_ohm=58.128, idd_dac_ua=0.83877, iref_dac_ua=13.838, rise_n=3, fall_n=4
- fsm_cosim ss_lowrc: supply=1.62, bit0=3.0586e-09, bit1=1.62, bit2=1.62, bit3=3.0586e-09, bit4=1.62, done_s=1.7972e-05, code=22, done_us=17.972
- tau ss_lowrc: err1_pct=-0.67448, err2_pct=-1.8337, code=27, x1cm_mv=-3.2056, x1p_rise_mv=191.97

## 6. fast_high_rc

Every bench at fast_high_rc (fast devices, 1.98 V, 85 C, passives high).

| Bench | Row | Worst | Unit | Where | Limit | Status |
|---|---|---|---|---|---|---|
| ota1 | ota1_gain | 73.65 | dB | ff_highrc | at least 60 | met on the schematic |
| ota1 | ota1_pm | 69.62 | deg | ff_highrc | at least 55 | met on the schematic |
| ota1 | ota1_cmfb_pm | 71.54 | deg | ff_highrc | at least 45 | met on the schematic |
| ota1_startup | ota1_startup | 5.2897 | us | ff_highrc | at most 9 | met on the schematic |
| ota2 | ota2_pm | 85.08 | deg | ff_highrc | at least 55 | met on the schematic |
| ota2 | ota2_cmfb_pm | 70.58 | deg | ff_highrc | at least 45 | met on the schematic |
| ota2_startup | ota2_startup | 1.5871 | us | ff_highrc | at most 9 | met on the schematic |
| tau_nom | tau1_uncal | 34.78 | % | ff_highrc | no limit | measured on the schematic (stretch) |
| sumrc | sum_rc | 1.8204 | % of T | ff_highrc | at most 2 | met on the schematic |
| cmp | cmp_delay | 0.692 | ns | ff_highrc | at most 3 | met on the schematic |
| cmp | cmp_trip | 0.4061 | mV | ff_highrc | at least -1, at most 1 | met on the schematic |
| cmp | cmp_errors_slow_clock | 0 |  | ff_highrc | at most 0 | met on the schematic |
| cmp | cmp_errors | 0 |  | ff_highrc | at most 0 | met on the schematic |
| dac | dac_skew | -0.04 | ps | ff_highrc | at least -50, at most 50 | met on the schematic |
| dac | dac_ron | 40.993 | Ohm | ff_highrc | at most 80 | met on the schematic |
| fsm_cosim | fsm_cosim_code | 22 |  | ff_highrc | at least 22, at most 22 | met on the schematic |
| tau | tau1 | 3.4137 | % | ff_highrc | at least -4, at most 4 | met on the schematic |
| tau | tau2 | 2.7506 | % | ff_highrc | at least -4, at most 4 | met on the schematic |
| tau | tau1_low_rc | -1.8619 | % | ff_highrc temp=-20 vdd=1.62 | at least -4, at most 4 | met on the schematic |
| tau | tau1_slow_clock | 3.4153 | % | ff_highrc clk_duty=0.45 clk_edge=5e-09 | at least -4, at most 4 | met on the schematic |

The figures that each bench printed:

- ota1 ff_highrc: tail_vds=0.87123, idd_ua=155.55, gain_db=73.65, pm_dm_deg=69.62, pm_cm_deg=71.54, ugf_mhz=16.32, ugf_cm_mhz=2.331
- ota1_startup ff_highrc: settle=5.2897e-06, err_end=0.000108, cm_end=0.00010817, out_cm_err_mv=0.10817, settle_us=5.2897
- ota2 ff_highrc: tail_vds=0.88704, idd_ua=28.725, gain_db=59.3, pm_dm_deg=85.08, pm_cm_deg=70.58, ugf_mhz=4.117, ugf_cm_mhz=1.121
- ota2_startup ff_highrc: settle=1.5871e-06, err_end=0.013174, cm_end=-0.013174, out_cm_err_mv=-13.174, settle_us=1.5871
- tau_nom ff_highrc: err1_pct=34.78
- sumrc ff_highrc: f3db=2.2381e+07..2.2386e+07, rc_ns=7.1111, rc_pct_t=1.8204
- cmp ff_highrc: tc=1.0714e-08..8.9952e-06, vq=0.00016312..1.98, tq=1.1275e-08..8.9957e-06, tqb=1.1403e-08..8.9959e-06, t50=1.0197e-07, iclk=-9.9659e-07, icmp=-2.7435e-05, idac=-1.1633e-06, imux=-7.059e-11, delay_ns=0.692, errors=0, errors_slow_clock=0, lag_ns=1.9701, kick_mv=16.482, kick_tap_mv=13.468, idd_clkbuf_ua=0.99659, idd_cmp_ua=27.435, idd_dac_ua=1.1633, idd_cmux_na=0.07059, dfin=0.4432..0.44376, trip_err_mv=0.4061
- dac ff_highrc: tc=4.0134e-07..2.7451e-06, tz=4.0222e-07..2.746e-06, vp=0.30048..1.1996, vn=0.30048..1.1996, vrp=1.1999, vrn=0.30009, cp=9.4772e-06..9.4789e-06, cn=9.4772e-06..9.4789e-06, idac=-1.748e-06, iref=-9.7584e-06, skew_ps=-0.04, delay_ns=0.88087, ron_ohm=40.993, idd_dac_ua=1.748, iref_dac_ua=9.7584, rise_n=3, fall_n=4
- fsm_cosim ff_highrc: supply=1.98, bit0=9.7329e-08, bit1=1.98, bit2=1.98, bit3=9.7329e-08, bit4=1.98, done_s=1.7972e-05, code=22, done_us=17.972
- tau ff_highrc: err1_pct=3.4137, err2_pct=2.7506, code=0, x1cm_mv=-0.76497, x1p_rise_mv=174.67

## 7. Misses

No row missed and no run failed.
