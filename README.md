# Hutch-Loop

Hutch-Loop is a second-order, single-bit, continuous-time delta-sigma modulator IP on SKY130
(sky130A, 1.8 V devices) for a wearable hearing and biosignal chip. It converts a 10 kHz band at
fs = 2.56 MHz (oversampling ratio 128), with a target SNDR of 76 dB. The loop filter is two
active-RC integrators with feed-forward (CIFF) summation. Absolute RC products move by up to 30%
over process and temperature, so at start-up the IP trims both integrators' time constants with a
5-bit successive-approximation search of binary MIM capacitor banks (0.77 to 1.43 of nominal).

Only `SIGNOFF PASS` from the sign-off tool `signoff` is signed off. The project needs that
tool (installed on the design machines, not part of this repository); its last line is the
verdict. The design is not signed off yet: `signoff run` ends `SIGNOFF OPEN`, and every row
and part still open stands in `signoff/pending`, which CI prints.

## 1. Block diagram

```
 inp ─Rin─sw(hold)─┬─ vga ─(-)┐   C1 bank vga→x1p, reset TG across it
 dacn ─Rdac─sw(dsw)┘          [ota1]── x1p ─┬─ R2 → integ2 → x2p ─Rs2─ sp
 inn ─Rin─sw(hold)─┬─ vgb ─(+)┘   ── x1n ─┤                 x2n ─Rs2─ sn
 dacp ─Rdac─sw(dsw)┘                        └─ crossed: x1n ─Rs1─ sp, x1p ─Rs1─ sn
                     cmux: sel=0 A=(sp, sn) B=(vcm, vcm); sel=1 A=(x1p, tapp) B=(x1n, tapn)
 [dac] ◄─ q, qb ◄─ SR latch ◄─ StrongARM ◄─ preamp (A - B) ◄─ [cmux]   [refdiv] vrefp→vrefn: tapp, vcm, tapn
   dacp = vrefp, dacn = vrefn when q or force                          cal_fsm: code[4:0], rst1, rst2,
 clk, vrefp, vrefn, ibias from the bench; q is the bit stream            dsw, hold, sel, force, done
```

Six analog leaves are drawn, each by a short gdstk script in layout/ on one shared drawing
module (layout/draw.py): ota1 and integ1_rc (its resistors, switches, both C1 banks in one
common-centroid array, and the OTA's common-mode sense network), assembled as integ1; ota2 and
integ2_rc, assembled as integ2; sumnet; and refdiv. The comparator path (cmux, cmp, dac, qbuf,
clkbuf, bias) and the top are not drawn yet.

| Block | File | Role |
|---|---|---|
| bias | cells/bias.spice | mirrors the bench's 10 uA to both OTAs |
| ota1, ota2 | cells/ota1.spice, cells/ota2.spice | two-stage Miller OTAs, low-Vt PMOS pair, CMFB amplifier from pin cms to vcm, start-up devices |
| integ1_rc | cells/integ1_rc.spice | Rin, Rdac, hold, dsw and reset switches, both C1 banks as 134 unit MIM capacitors, CMFB sense network |
| integ2_rc | cells/integ2_rc.spice | R2 in ten interleaved segments, both C2 banks as 134 unit MIM capacitors (integrator 1's scaled by 0.3), bit switches and drivers, reset switches, CMFB sense network |
| integ1, integ2 | cells/integ1.spice, cells/integ2.spice | an OTA and its own cell (parents that decks include) |
| sumnet | cells/sumnet.spice | passive summing network from one 15 kOhm unit: Rs1 = 4 units crossed, Rs2 = 2 units straight, kickback capacitors |
| refdiv | cells/refdiv.spice | 146-unit res_high_po string, 37/36/36/37: tapp, vcm = 0.75 V, tapn; 5 pF decoupling on each |
| cmux | cells/cmux.spice | transmission-gate 2:1 on each of the comparator's four inputs |
| cmp | cells/cmp.spice | two-pair preamplifier folded onto shared loads, StrongARM and NAND SR latch |
| dac | cells/dac.spice | NRZ inverters from vrefp and vrefn, matched paths from q and qb |
| qbuf | cells/qbuf.spice | kit buffer from the latch's q to the pin and the FSM, an equal one on qb into a dummy load |
| clkbuf | cells/clkbuf.spice | two inverters from the bench clock |
| calfsm | cells/fsm_cosim.spice, rtl/cal_fsm.sv, rtl/cal_fsm_cosim.sv | calibration FSM in d_cosim under its power-up reset, kit buffers on its outputs |
| hutchloop | cells/hutchloop.spice | the top level |

## 2. Operation

After rst_n is released the FSM holds its reset state (code 01011) for 24 clock periods, so
that the OTAs can recover from a latched power-up, and then searches the code from 10000. For
each bit, integrator 1 starts from reset, integrates the forced DAC reference through Rdac for
exactly one period (the dsw window between two rising edges), holds, and the comparator compares
x1p - x1n with tapp - tapn, which sits half a low-end LSB below the ideal one-period ramp
(2 x 0.2219 V). The preamplifier's NMOS pair takes x1p against tapp and its PMOS pair x1n against
tapn, so each pair sees only a few mV and x1's common mode drops out. A steep ramp keeps the
bit. One more window with integrator 2 released serves the tau bench, and the loop then
starts converting with done high, 44 clock periods (17 us) after rst_n.

The integrators' resistors are 0.955 (Rin, Rdac) and 0.947 (R2) of the values that give 2T and
3T at code 11. The kit's RC product runs from 0.745 to 1.35 of nominal over the corners and
crossings, and the bank corrects 0.70 to 1.30, so at about 0.95 the whole spread lies inside
the bank's reach. Rin, Rdac and R2 are drawn from one w = 1 um segment, so that tau2/tau1 does
not move with the poly width of the process corners.

The IP's input is resistive (38.2 kOhm a side), so each kOhm of source resistance adds a 2.6% gain
error; the benches drive it from 50 Ohm a side.

## 3. Results

The figures below come from the clean-clone run of `.ci/run` on commit 4e97894 (2026-12-24, an
empty HOME), which ran `signoff run` on every configuration in signoff/ at the corners tt,
ss_cold, ss_hot and ff_hot, with the six drawn leaves extracted, and exited 0. It met every row
but the two on the pending list (hutchloop SIGNOFF OPEN; largest_rc, integ1, integ2, sumnet and
refdiv SIGNOFF PASS). "Worst" is the figure nearest its limit over the corners, or over the
mismatch samples where the row says so. doc/datasheet.md gives every row at every corner.

In signoff/hutchloop.toml, the six drawn leaves (ota1, integ1_rc, ota2, integ2_rc, sumnet,
refdiv) are simulated from their extracted layouts (Magic, capacitance only) in every bench
that holds them, and every other block from its schematic: "extracted leaves" below. `make
extract` writes those netlists with each transistor's fingers joined as one device and
parallel MIM units as one instance, every wiring capacitance kept (layout/fingers.py), and
signoff matches each against its schematic. The kit's buffers at the FSM's outputs are
simulated the same way, from the kit's layout. signoff/integ1.toml and signoff/integ2.toml
extract each drawn integrator flat; signoff/sumnet.toml and signoff/refdiv.toml check their
leaf alone. signoff/largest_rc.toml holds the calibration rows at the crossing with the largest
RC product, with the same circuit (signoff/parts/circuit.toml, which both configurations
include). The wire loads that cells/hutchloop.spice still carries (sp, sn, clk, dacp, dacn,
x1p, x1n, ql, qlb) stand for the top's wiring between leaves, which is not drawn yet; the
estimates that stood inside integ2_rc are gone.

tau1 and tau2 are the integrators' RC products, read in the verify window from each output less
its virtual-ground difference, so they exclude the OTAs' finite gain-bandwidth.

| Row | Quantity | Limit | Worst | Where | From |
|---|---|---|---|---|---|
| dc_tt | DC error after calibration, +-FS/2, tt | -1 to 1 %FS | -0.049 %FS (0 at +FS/2) | tt, -FS/2 | extracted leaves |
| dc | DC error after calibration, +-FS/2, every corner | -1 to 1 %FS | -0.049 %FS (range -0.049 to 0) | tt and ff_hot, -FS/2 | extracted leaves |
| offset | Modulator offset, 3 sigma of 8 samples (reported) | none | -0.61 to +0.50 %FS | tt | extracted leaves |
| tau1 | Calibrated tau1 (integrator 1's RC product) error, every corner | -4 to 4 % | -2.47 % (range -2.47 to +0.26) | ss_hot, code 0 | extracted leaves |
| tau1_mismatch | Calibrated tau1 (integrator 1's RC product) error, 16 mismatch samples | -4 to 4 % | -1.50 % (range -1.50 to +0.60) | tt, sample 2 | extracted leaves |
| tau2 | Calibrated tau2 (integrator 2's RC product) error, every corner | -4 to 4 % | +1.45 % (range -1.14 to +1.45) | ss_cold, code 3 | extracted leaves |
| tau2_mismatch | Calibrated tau2 (integrator 2's RC product) error, 16 mismatch samples | -4 to 4 % | -1.06 % (range -1.06 to +1.04) | tt, sample 5 | extracted leaves |
| tau1_startup | Calibrated tau1 error from OTAs latched at vdd | -4 to 4 % | -2.47 % (range -2.47 to +0.26) | ss_hot | extracted leaves |
| tau1_uncal | tau1 error at code 11, before calibration (reported) | none | -24.4 to +27.1 % | ff_hot, ss_hot | extracted leaves |
| ota1_gain | OTA1 DC gain with its integrator load | at least 60 dB | 71.85 dB | ff_hot | extracted leaves |
| ota1_pm | OTA1 differential phase margin | at least 55 deg | 65.28 deg | ff_hot | extracted leaves |
| ota1_cmfb_pm | OTA1 CMFB phase margin | at least 45 deg | 58.78 deg | ff_hot | extracted leaves |
| ota2_pm | OTA2 differential phase margin | at least 55 deg | 67.55 deg | ff_hot | extracted leaves |
| ota2_cmfb_pm | OTA2 CMFB phase margin | at least 45 deg | 50.45 deg | ff_hot | extracted leaves |
| noise | Input-referred noise, 20 Hz to 10 kHz (.noise estimate) | at most 12 uV | 7.13 uV | ss_hot | extracted leaves |
| power | Power while converting, 1.8 V, 27 C | at most 450 uW | 415.7 uW | tt, -FS/2 | extracted leaves |
| sndr | SNDR at -6 dBFS and 3.20 kHz in 10 kHz, eight 2^15-bit records averaged | at least 76 dB | 80.89 dB (range 80.89 to 82.40; worst record 80.02) | ss_hot | model, blocks on extracted leaves |
| sndr_stretch | The same, stretch | at least 82 dB | 80.89 dB: missed at ss_hot and ss_cold (81.05); a stretch row gates nothing | ss_hot | model, blocks on extracted leaves |
| model_match | Model against transistors, sinc-squared average at +FS/2, -FS/2, 0.3 FS | at most 0.3 %FS | 0.146 %FS (range 0.049 to 0.146) | tt | model and extracted leaves |
| fsm_bench | FSM self-checking bench failures | 0 | 0 | Icarus | RTL |
| fsm_reset | FSM outputs unknown after reset | 0 | 0 | Icarus | RTL |
| flow_violations | Routing and antenna violations of the FSM, stock OpenROAD flow, sky130hd | 0 | 0 | | routed FSM |
| flow_slack_slow | Worst setup or hold slack, slow corner (ss, 100 C, 1.60 V), 5% derate | at least 0 ns | 0.771 ns (hold) | | routed FSM |
| flow_slack_fast | Worst setup or hold slack, fast corner (ff, -40 C, 1.95 V), 5% derate | at least 0 ns | 0.212 ns | | routed FSM |
| ota1_gain (integ1) | OTA1 DC gain in the whole drawn core | at least 60 dB | 71.86 dB | ff_hot | extracted core |
| drc, lvs (integ1) | Magic and KLayout DRC, netgen LVS of drawn integrator 1 | clean, match | clean, match (176,070 um2) | | layout |
| ota2_gain (integ2) | OTA2 DC gain with its integrator load and Rs2, the whole drawn integrator 2 (project row) | at least 50 dB | 55.38 dB (range 55.38 to 61.00) | ff_hot | extracted integrator |
| drc, lvs (integ2) | Magic and KLayout DRC, netgen LVS of drawn integrator 2 | clean, match | clean, match (95,119 um2) | | layout |
| sum_rc (sumnet) | Summing-node RC on the extracted sumnet alone (project row) | at most 2 % of T | 1.76 % of T (range 1.20 to 1.76) | ss_hot | extracted leaf |
| tap_error (refdiv) | tapp - tapn less 0.4438 V on the extracted refdiv (project row) | -0.89 to 0.89 mV | +0.036 mV at every corner | every corner | extracted leaf |
| tau1, tau2 (largest_rc) | Calibrated tau1 and tau2 errors, fast devices, 1.98 V, 85 C, passives high (project rows) | -4 to 4 % | tau1 -0.67 %, tau2 +1.16 % (code 0) | ff_highrc | extracted leaves |
| drc, lvs (sumnet, refdiv) | Magic and KLayout DRC, netgen LVS of each leaf | clean, match | clean, match (5,590 and 30,755 um2) | | layout |

The project's own rows follow.

| Row | Quantity | Limit | Worst | Where | From |
|---|---|---|---|---|---|
| startup_dc | DC error at +FS/2 after a supply ramp from 0 over 20 us, rst_n 0.1 us after vdd reaches 1.62 V | -1 to 1 %FS | 0 %FS at every corner | every corner | extracted leaves |
| ota1_startup | OTA1 recovery from every node at vdd | at most 9 us | 6.40 us | ss_cold | extracted leaves |
| ota2_startup | OTA2 recovery from every node at vdd | at most 9 us | 2.17 us | ss_cold | extracted leaves |
| tau1_low_rc | Calibrated tau1 error, ff_hot at 1.62 V, -20 C | -4 to 4 % | -0.97 % (code 29) | ff_hot | extracted leaves |
| ota1_offset | OTA1 input offset, sigma of 16 samples | at most 0.7 mV | 0.39 mV | tt | extracted leaves |
| ota1_cmfb_offset | OTA1 output common mode less vcm, sigma of 16 samples | at most 0.5 mV | 3.27 mV: missed, pending after four recorded attempts | tt | extracted leaves |
| tau1_slow_clock | Calibrated tau1 error, 45% and 55% duty, 5 ns edges | -4 to 4 % | -1.33 % | tt | extracted leaves |
| fsm_cosim_code | FSM code through d_cosim, decisions 10110 | 22 | 22 | tt | schematic |
| flow_gate_bench | FSM bench on the routed netlist, cases with a resolved q | 0 | 0 | Icarus | routed FSM |
| flow_gate_unknown | Outputs of the routed netlist unknown after reset, cases with a resolved q | 0 | 0 | Icarus | routed FSM |
| sum_rc | Summing-node RC with its real load | at most 2 % of T | 1.76 % of T | ss_hot | sumnet extracted, mux and comparator from their schematics |
| cmp_delay | Comparator delay at 1 mV | at most 3 ns | 1.57 ns | ss_cold | comparator from its schematic, refdiv extracted |
| cmp_trip | Calibration trip point less tapp - tapn, x1 common mode 10 mV off | -1 to 1 mV | 0.46 mV | ss_hot | comparator from its schematic, refdiv extracted |
| cmp_trip_mismatch | The same, 16 mismatch samples | -1 to 1 mV | -3.71 mV (range -3.71 to +2.84): missed, pending after four recorded attempts | tt, sample 8 | comparator from its schematic, refdiv extracted |
| cmp_errors_slow_clock | Comparator wrong decisions, 45% and 55% duty, 5 ns edges | 0 | 0 | every corner | schematic |
| cmp_errors | Comparator wrong decisions at 1 mV | 0 | 0 | every corner | schematic |
| dac_skew | DAC rise-fall skew, the latch loaded as in the circuit, q pin at 1 and 100 fF | -50 to 50 ps | -0.12 ps | ss_cold | schematic |
| dac_ron | DAC output-device on-resistance | at most 80 Ohm | 63.0 Ohm | ss_hot | schematic |

The calibration ends at code 12 at tt (tau1 -1.33%, tau2 -0.95%), at code 3 at ss_cold, at 0 at
ss_hot and at 26 at ff_hot, the same in every dc, tau and model run of a corner. The planted
faults (the FSM's inverted decision; sumnet's kickback capacitors drawn 14.85 um square and a strap across one
Rs2 unit, each in its schematic and its layout script alike and built by `make layout extract`,
for rows sum_rc and sndr; an unstrapped bank unit in the layout, for LVS of both integrators)
each fail their row or LVS.

`make spectrum`, run as one target on commit 501af7a, set 4096-bit transistor spectra of a
-6 dBFS tone (1875 and 3125 Hz) against the model's spread over 16 input phases at every corner
(doc/spectrum.md, datasheet section 11), the six drawn leaves extracted. The lowest record reads
79.2 dB in the band at ss_cold; every second harmonic lies inside the model's spread, and every
in-band figure but tt's at 1875 Hz, which reads 89.0 dB, 3.9 dB over the model's best. That
circuit had Rin and Rdac at 40 kOhm and R2 at 196 kOhm; `make spectrum` has not been run on the
present one.

The FSM's bench on the routed netlist is a listed miss in two of its cases, which drive q to x
or z in mid-search: the RTL writes such a decision as 0, while the gates in Icarus carry the x
into the code (133 mismatched and 2 unknown outputs, printed as flow.gate_unresolved_q_*, with
no row). Rows flow_gate_bench and flow_gate_unknown hold every case with a resolved q.

`make crossings` ran every block's shortest bench at the five crossings of the ranges on commit
a8e3868, the circuits of the CI run above (doc/crossings.md, extracted leaves). tau1 and tau2
hold at every crossing: at the largest RC product (fast devices, 1.98 V, 85 C, passives high)
the search ends at code 0 with tau1 -0.67% and tau2 +1.16%, and at the smallest for slow
devices (1.62 V, -20 C, passives low) at code 31 with tau1 +0.19% and tau2 -1.68%. At both ends
the residual lies inside the last code's step: the RC product could rise about 0.9% or fall
about 1.4% further before the bank ran out. tau2/tau1 runs from 0.981 to 1.019 over the corners
and crossings. One row misses there: OTA2's CMFB phase margin reads 37.5 deg (limit 45 deg) at
slow devices, 1.62 V, -20 C with low passives, as it did on the circuit before this one; it
stands in signoff/pending (ota2_cmfb_pm_slow_low_rc, doc/failures.md entry 37).

CI took 3,268 s for the clean-clone run of commit 4e97894 on this machine (8 cores, nothing else
running), with 21,613 s of user and 181 s of system time (/usr/bin/time): 6.05 CPU-hours, over
the 3 hours that a 2-core machine allows, which stands in signoff/pending (ci_cpu_time).
doc/datasheet.md, section 8, gives each configuration's share.

## 4. Departures from the first architecture

The design moved away from its first architecture where simulation showed a better way.

| Item | First architecture | Now | Reason |
|---|---|---|---|
| Calibration start | search on the first rising edge after rst_n, about 19 cycles | 24 periods of power-up wait, then the search; done after 44 periods | OTAs latched at vdd need up to 6.2 us to recover; without the wait the search ended 38% off at ss_cold |
| dac ports | q force vrefp vrefn dacp dacn vdd vss | q qb force vrefp vrefn dacp dacn vdd vss | matched paths from q and qb keep the rise-fall skew under 2 ps (246 ps from q alone) |
| Comparator | StrongARM and SR latch | two-pair preamplifier, StrongARM, SR latch | the bare StrongARM's kickback on the calibration path's unequal sources; the differential threshold |
| Threshold | x1p against one tap | x1p - x1n against tapp - tapn, pair A (x1p, tapp), pair B (x1n, tapn) | x1's common-mode error moved the single-ended threshold 1:1 (tau2 -3.87% over 16 samples) |
| ota1 CMFB | resistive average into the first-stage loads | fast path on the tail, slow degenerated path on large, degenerated loads | the loads' flicker noise (82% of the total) and the CMFB margin at ss_cold (33.9 degrees) |
| CMFB sense networks | inside ota1 and ota2, with 0 V break sources for the benches | in integ1_rc and integ2_rc; the OTAs take the average on pin cms | no ideal source in the IP; the OTA benches open both loops at the pins between the leaves |
| ota1 second stage | 40 uA a side, Cc 2 pF | 50 uA a side, Cc 2.25 pF | phase margin of 59 degrees at ff_hot before any wiring (now 67.5 schematic, 64.9 extracted) |
| C1 banks | Cfix of 0.77 Cnom and binary units | 36 + 31 unit capacitors of 416 fF a side (0.767 to 1.427 Cnom) | a common-centroid array needs whole units |
| bias | 10 uA to each OTA | 5 uA to ota1, 2 uA to ota2 | each OTA scales its own reference |
| C2 banks | capbank, Cfix and binary units scaled by 0.3 | 36 + 31 unit capacitors of 124.8 fF a side, written out in integ2_rc (capbank retired) | a common-centroid array needs whole units, and integ2_rc is then a leaf that can be drawn |
| Resistors of both integrators | Rin = Rdac = 40 kOhm at w = 2 um, R2 = 200 kOhm at w = 1 um: 2T and 3T at code 11 | 38.2 and 189.4 kOhm, 0.955 and 0.947 of those, all from one w = 1 um segment of nearly one length | the kit's RC spread, 0.745 to 1.35 of nominal, ran off the bank's low end (tau2 +4.72% at fast devices, 1.98 V, 85 C, passives high), and R2 at another width than Rin moved tau2/tau1 by 0.6% with the process corner (doc/failures.md entry 36) |
| sumnet | Rs1 and Rs2 of their own lengths | one 15 kOhm unit: Rs1 four, Rs2 two, interleaved | Rs2/Rs1 = 0.5 holds with the heads counted and across a gradient (0.50000 on the extraction) |
| FSM in d_cosim | cal_fsm as the co-simulated top | rtl/cal_fsm_cosim.sv around it, its reset held from the first picosecond | Icarus never saw a reset held low from time zero: outputs unknown until the first clock edge, and a ramping supply stopped the run (doc/failures.md entry 33) |
| Whole-circuit benches | 4 ns maximum step (dc) | 8 ns with the 1 ns clock edges, 1 ns with 5 ns edges | with a clock of 5 ns edges, a 4 ns step flipped a latched comparator state at a clock breakpoint (doc/failures.md, entry 17); with 1 ns edges, 8 ns steps gave the codes and bits of 1 ns steps in every dc and tau run, tau within 0.006% (entry 30) |
| Reference string | 146 units of 1.4 kOhm, 4.4 uA from the bench | 146 units of 350 Ohm, 17.6 uA | the comparator's PMOS pair pulls charge from tapn; at 38 kOhm the tap had not recovered by the decision (doc/failures.md, entry 21) |
| Reset gates of integrator 1 | 2 um | 8 um in two fingers | a 28 pF bank kept 27 mV of the last ramp through the half-period reset at slow devices and low passives (entry 20) |
| q pin | the latch's q drives the DAC, the FSM and the pin | the latch drives the DAC and one kit buffer each on q and qb; q's buffer drives the pin (rated 100 fF) and the FSM | 5 fF on q alone gave a second harmonic of -78.8 dBc at ss_cold on the transistors (entry 32) |
| Row sndr | one 2^15-bit model record at 7.27 kHz | the signal and noise powers of eight records averaged, at 3.20 kHz | one record moves by 1.5 dB with any small change; at 7.27 kHz every harmonic falls out of the band |

The extracted resistors of the kit's res_high_po generators came out at their drawn length, not
0.16 um longer as the project's tool notes had it, so the leaves draw each resistor at its
schematic length.

## 5. Quick start

On a machine with ngspice 45, Icarus Verilog 13, Yosys, Magic, netgen, KLayout, the sky130A PDK
under `$PDK_ROOT` and `signoff`, two commands set up and run the main job at the typical corner
(draw the core, calibrate, then convert +FS/2 and -FS/2, printing the code, the tau errors and
the averages) and pass the tests:

    python3 -m pip install -r requirements.txt && make demo
    make test

`make signoff` runs the whole sign-off of every configuration in signoff/; `.ci/run` is what CI
runs. `make layout` draws the six leaves and the two integrators into build/gds/, `make extract`
writes their netlists, and `make layout-plot` redraws the layout pictures in doc/ from them. `make crossings` runs each block's shortest bench at the crossings
of the specification's ranges and writes doc/crossings.md. `make tables` rebuilds the gm/ID and
delay tables in tables/ from ngspice sweeps. `make spectrum` runs the whole circuit for
4096 bits of a tone at tt, ss_cold, ss_hot and ff_hot against the model's spread over 16 input
phases (about 90 minutes on 7 cores with the drawn leaves extracted) and writes doc/spectrum.md. `make flow` runs the calibration FSM through the
OpenROAD flow (flow/), and `make flow-bench` runs the FSM's bench on the routed netlist. After a
sign-off run, `make sweeps` runs the loop model over input amplitude at every corner
(doc/sweeps.md, doc/sweeps.csv) and `make plots` draws the datasheet's curves and writes its
results table from that run.

## 6. Tree

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| benches/ | ngspice decks of the sign-off benches |
| layout/ | the shared drawing module (draw.py, devices.tcl), one gdstk script and one Magic device list a drawn leaf (ota1, integ1_rc, ota2, integ2_rc, sumnet, refdiv), the two integrators' assemblies, the finger joiner of the extractions and the layout pictures |
| rtl/ | the calibration FSM |
| flow/ | the FSM through OpenROAD-flow-scripts (sky130hd): configuration, constraints, the figures of the flow bench |
| hutchloop/ | Python: sizing sweeps, measurements of the benches (bits, slopes, loop gain, noise), the crossing runs, the loop model (model.py) and its bench (modelbench.py), the datasheet's sweeps, curves and results table |
| signoff/ | sign-off configurations (hutchloop and largest_rc, kind models, on the circuit of parts/circuit.toml; integ1, integ2, sumnet and refdiv, kind analog), the locked limits and the pending list |
| crossings/ | the configuration of passives against transistors, for the crossing runs only |
| spectra/ | the configuration of the long transistor spectra and the dac_isi bench, outside CI |
| tests/ | pytest tests, the FSM bench (tests/fsm), planted faults (tests/faults), cases and fixtures |
| doc/ | datasheet (datasheet.md) with its curves, SNDR sweeps (sweeps.md), design review (design_review.rst), design failures (failures.md), the records of the attempts at the pending rows (attempts/), crossing runs (crossings.md), layout pictures |
