# Hutch-Loop datasheet

Second-order continuous-time delta-sigma modulator on SKY130, 10 kHz band at 2.56 MHz

## 1. Function

Hutch-Loop converts a differential analog input into a single-bit stream at fs = 2.56 MHz. Its
band is 10 kHz, an oversampling ratio of 128, and a decimation filter after it (not part of the
IP) gives the converted signal. The loop filter is two active-RC integrators in a feed-forward
(CIFF) loop, summed by a passive resistor network into a StrongARM comparator with a
preamplifier, whose bit drives a resistive NRZ DAC back into integrator 1. The loop filter is

    L(s) = a1 / (s tau1) + a2 / (s^2 tau1 tau2),  tau1 = 2T, tau2 = 3T, a1/a2 = 0.5,

the continuous-time image of the noise transfer function (1 - z^-1)^2, with T = 390.625 ns.

Absolute RC products of the kit move by up to 30% over process and temperature. After reset, a
calibration FSM trims both integrators' capacitor banks (0.77 to 1.43 of nominal, 5 bits) by a
successive-approximation search, one bit a step, against a tap of the reference divider, and
then releases the loop. The integrators' resistors are 0.955 (Rin, Rdac) and 0.947 (R2) of the
values that give 2T and 3T at the nominal code, so that the kit's spread of RC products, 0.745
to 1.35 of nominal over the corners and the crossings of the operating ranges, lies inside the
bank's reach of 0.70 to 1.30.

```
 inp ─Rin─┬─ [ota1 + C1 bank] ─ x1 ─┬─ R2 ─ [ota2 + C2 bank] ─ x2 ─Rs2─┐
 inn ─Rin─┤      integrator 1       └────────────────Rs1───────────────┴─ s ─ [cmux] ─ [cmp] ─ q
 dac ─Rdac┘                                                                             │
   ▲                                                                                    │
   └──────────────────────────── [dac] (vrefp, vrefn) ◄──────────────────────────────────┘
 [refdiv] vrefp → vrefn: tapp, vcm, tapn     [cal_fsm] code[4:0], resets, hold, sel, force, done
```

Table 1 lists the blocks; each is one hand-written SPICE file in cells/.

| Block | Function |
|---|---|
| ota1, ota2 | two-stage Miller OTAs, low-Vt PMOS input pair, CMFB to vcm, start-up devices |
| integ1_rc, integ2_rc | input, DAC and integrator resistors, capacitor banks, reset and hold switches, CMFB sense |
| sumnet | Rs1 = 60 kOhm from x1 (crossed), Rs2 = 30 kOhm from x2 |
| cmux | selects the summing node (conversion) or x1 and the taps (calibration) |
| cmp | two-pair preamplifier, StrongARM latch, NAND SR latch |
| dac | NRZ inverters from vrefp and vrefn, matched paths from q and qb |
| qbuf | kit buffer from q to the pin and the FSM, and its mirror on qb with a dummy load |
| refdiv | res_high_po string from vrefp to vrefn: tapp, vcm = 0.75 V, tapn |
| bias, clkbuf | bias mirrors from ibias; clock buffer |
| cal_fsm | calibration FSM (rtl/cal_fsm.sv), through OpenROAD to sky130hd cells |

## 2. Pins

Table 2 lists the pins of the top cell, hutchloop (cells/hutchloop.spice).

| Pin | Direction | Function |
|---|---|---|
| inp, inn | analog in | differential input, 38.2 kOhm a side to integrator 1's virtual ground |
| vrefp, vrefn | analog in | references, 1.20 V and 0.30 V; full scale is 0.9 V differential peak |
| ibias | analog in | 10 uA bias current into the pin |
| clkin | digital in | 2.56 MHz clock; the comparator decides on its rising edge |
| rst_n | digital in | active-low reset; its release starts the calibration; low while vdd rises, may rise once vdd is 1.62 V or more (section 4) |
| q | digital out | bit stream, 1 for a positive input; from a kit buffer (sky130_fd_sc_hd__buf_2), at most 100 fF of load |
| done | digital out | high once the calibration has ended and the loop converts |
| vdd, vss | supply | 1.62 to 1.98 V; ground |

## 3. Operating conditions

Table 3 gives the conditions under which the figures of section 5 hold.

| Quantity | Value |
|---|---|
| Supply vdd | 1.62 to 1.98 V (1.8 V typical) |
| Temperature | -20 to 85 C |
| Clock | 2.56 MHz, 50% duty, from 50 Ohm; 45% and 55% duty with 5 ns edges also calibrate (rows tau1_slow_clock, cmp_errors_slow_clock) |
| References | vrefp 1.20 V, vrefn 0.30 V, each from 10 Ohm |
| Input | common mode 0.75 V, differential up to the maximum stable input of section 7; source 50 Ohm a side in every bench |
| Bias | 10 uA into ibias |

The input is resistive, so a source resistance of R a side gives a gain error of R / 38.2 kOhm
(2.6% a kOhm). The q pin may drive up to 100 fF (a decimator's input and its wire), and every
whole-circuit bench loads it with exactly that. The pin is driven by a buffer of its own, which
also feeds the FSM, and the latch's qb drives an equal buffer into a 50 fF dummy, so the latch's
q and qb carry equal loads whatever the pin drives. A load on q alone skews the DAC's
transitions and shows as a second harmonic: 5 fF on the unbuffered q took the in-band SNDR of
the whole circuit at ss_cold to 74.8 dB (section 11).

## 4. Calibration sequence

The calibration runs once after rst_n rises, on the rising and falling edges of clkin, as table 4
shows. While it runs, the input is held off integrator 1, integrator 2 is reset, and the
comparator sees x1p - x1n against tapp - tapn. Each trial resets integrator 1, integrates the
forced DAC reference for one period, and keeps the trial bit when the ramp ends above the tap
difference (too short a time constant).

| Rising edges after rst_n | State | Outputs |
|---|---|---|
| 1 to 24 | power-up wait | code 01011 (nominal), both integrators reset |
| 25 | start | code 10000 |
| 26 to 40 | five trials of three edges (integrate, settle, decide) | code bit 4 down to bit 0, each set on the falling edge after its decision |
| 41 to 43 | verify window, integrator 2 released | final code |
| 44 | done rises | the loop converts; hold, force and sel released |

done rises on the 44th rising edge after rst_n, 16.8 to 17.2 us after it at 2.56 MHz. The
whole-circuit benches release rst_n at 1.1 us and see done at 17.97 us. The power-up wait lets an OTA that starts
latched (inputs and outputs at vdd) recover before the first trial (rows ota1_startup,
ota2_startup, tau1_startup).

**Power-up.** rst_n must be low while vdd rises, and may rise as soon as vdd is within its
range (1.62 V or more), for a supply that rises from 0 in up to 20 us; clkin, the references
and ibias may stand or run from the start. The FSM's flops take their reset state from rst_n's
level while vdd rises, so the switch gates are defined throughout, and the 24 periods of the
power-up wait (9.4 us) let the bias and both OTAs settle before the first trial. Bench startup
(benches/startup.sp, row startup_dc) shows it on transistors, the drawn leaves extracted: vdd
ramped from 0 over 20 us, rst_n released 0.1 us after vdd reaches 1.62 V (at the next quarter
period before a rising clock edge), then the calibration and 160 bits of +FS/2, at every corner.
Before the FSM's co-simulation held its reset from the start (doc/failures.md entry 33), such a
ramp stopped the run with a time reversal in d_cosim's Icarus shim.

## 5. Results at every corner

The sign-off runs every bench at the four corners of table 5, and the mismatch rows at tt with
a fixed seed.

| Corner | Devices | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -20 C | high |
| ss_hot | slow | 1.62 V | 85 C | high |
| ff_hot | fast | 1.98 V | 85 C | low |

Table 6 comes from the clean-clone run of `.ci/run` on commit 4e97894 (2026-12-24), which ran
`signoff run` on every configuration in signoff/, the six drawn leaves extracted. Tables 7 and 8
come from the same run, and figures 1 to 4 and table 9 from `make plots` on its run folder. Rows
without corners (the FSM, the flow) stand in the tt column.

Table 6 gives each row's figure at each corner, the one nearest its limit over the inputs and
mismatch samples of that corner ("-" where the row is not run at that corner). tau1 and tau2 are
the integrators' RC products, read in the verify window from each output less its
virtual-ground difference, so they exclude the OTAs' finite gain-bandwidth. "Extracted
leaves" means that the six drawn leaves (ota1, integ1_rc, ota2, integ2_rc, sumnet, refdiv) are
simulated from their extracted layouts (Magic, capacitance only) wherever a bench holds them,
and every other block from its schematic. Those netlists
have each transistor's fingers joined as one device and parallel MIM units as one instance,
every wiring capacitance kept (layout/fingers.py); signoff matches each against its schematic.
The kit's buffers at the FSM's outputs are simulated the same way from the kit's layout. Model
rows come from the loop model, whose parameters are block simulations of that corner on the
same netlists. Row sndr is the SNDR of the signal and noise powers of eight 2^15-bit records
averaged (a -6 dBFS tone at 3.20 kHz, input phases 0 to 315 degrees in steps of 45, noise seeds
1 to 8). The worst of the eight records (model.sndr_worst_db) was 81.17, 80.50, 80.02 and
81.37 dB at tt, ss_cold, ss_hot and ff_hot in the same run. Row dac_skew holds at the q pin's
rated 100 fF and at 1 fF.

<!-- results: written by `make plots` (hutchloop/results.py) from the run's spec/values.csv -->
| Row | Unit | Limit | tt | ss_cold | ss_hot | ff_hot | From |
|---|---|---|---|---|---|---|---|
| dc_tt | %FS | -1 to 1 | -0.04883 | - | - | - | extracted leaves |
| dc | %FS | -1 to 1 | -0.04883 | 0 | 0 | -0.04883 | extracted leaves |
| offset (stretch) | %FS | reported | -0.6055 to 0.4956 (3sigma of 8 samples) | - | - | - | extracted leaves |
| tau1 | % | -4 to 4 | -1.331 | 0.2573 | -2.469 | -0.3937 | extracted leaves |
| tau1_mismatch | % | -4 to 4 | -1.497 (16 samples) | - | - | - | extracted leaves |
| tau2 | % | -4 to 4 | -0.9539 | 1.445 | -1.047 | -1.141 | extracted leaves |
| tau2_mismatch | % | -4 to 4 | -1.06 (16 samples) | - | - | - | extracted leaves |
| tau1_startup | % | -4 to 4 | -1.331 | 0.2573 | -2.469 | -0.3937 | extracted leaves |
| tau1_uncal (stretch) | % | reported | -3.446 | 20.59 | 27.1 | -24.42 | extracted leaves |
| ota1_gain | dB | at least 60 | 75.71 | 77.45 | 75.73 | 71.85 | extracted leaves |
| ota1_pm | deg | at least 55 | 75.32 | 79.81 | 75.77 | 65.28 | extracted leaves |
| ota1_cmfb_pm | deg | at least 45 | 68.25 | 66.83 | 70.62 | 58.78 | extracted leaves |
| ota2_pm | deg | at least 55 | 71.91 | 76.83 | 72.98 | 67.55 | extracted leaves |
| ota2_cmfb_pm | deg | at least 45 | 55.01 | 53.04 | 56.19 | 50.45 | extracted leaves |
| noise | uV | at most 12 | 6.237 | 5.883 | 7.128 | 6.662 | extracted leaves |
| power | uW | at most 450 | 415.7 | - | - | - | extracted leaves |
| sndr | dB | at least 76 | 82.4 | 81.05 | 80.89 | 82.3 | model, blocks on the extracted leaves |
| sndr_stretch (stretch) | dB | at least 82 | 82.4 | 81.05 | 80.89 | 82.3 | model, blocks on the extracted leaves |
| model_match | %FS | at most 0.3 | 0.1465 | 0.09766 | 0.09766 | 0.04883 | model, blocks on the extracted leaves |
| fsm_bench |  | at most 0 | 0 | - | - | - | RTL in Icarus |
| fsm_reset |  | at most 0 | 0 | - | - | - | RTL in Icarus |
| flow_violations |  | at most 0 | 0 | - | - | - | routed netlist (OpenROAD), Icarus for the bench |
| flow_slack_slow | ns | at least 0 | 0.7706 | - | - | - | routed netlist (OpenROAD), Icarus for the bench |
| flow_slack_fast | ns | at least 0 | 0.2118 | - | - | - | routed netlist (OpenROAD), Icarus for the bench |
| startup_dc | %FS | -1 to 1 | 0 | 0 | 0 | 0 | extracted leaves |
| ota1_startup | us | at most 9 | 5.689 | 6.401 | 5.496 | 4.591 | extracted leaves |
| ota2_startup | us | at most 9 | 1.854 | 2.168 | 1.739 | 1.714 | extracted leaves |
| tau1_low_rc | % | -4 to 4 | - | - | - | -0.9665 | extracted leaves |
| ota1_offset | mV | at most 0.7 | 0.3946 (sigma of 16 samples) | - | - | - | extracted leaves |
| ota1_cmfb_offset | mV | at most 0.5 | 3.274 (sigma of 16 samples) | - | - | - | extracted leaves |
| tau1_slow_clock | % | -4 to 4 | -1.335 | - | - | - | extracted leaves |
| fsm_cosim_code |  | 22 to 22 | 22 | - | - | - | schematic, FSM in d_cosim |
| flow_gate_bench |  | at most 0 | 0 | - | - | - | routed netlist (OpenROAD), Icarus for the bench |
| flow_gate_unknown |  | at most 0 | 0 | - | - | - | routed netlist (OpenROAD), Icarus for the bench |
| sum_rc | % of T | at most 2 | 1.433 | 1.651 | 1.761 | 1.203 | sumnet extracted, mux and comparator from their schematics |
| cmp_delay | ns | at most 3 | 0.9186 | 1.571 | 1.393 | 0.7005 | comparator and mux from their schematics, refdiv extracted |
| cmp_trip | mV | -1 to 1 | 0.0978 | 0.2795 | 0.4618 | 0.3537 | comparator and mux from their schematics, refdiv extracted |
| cmp_trip_mismatch | mV | -1 to 1 | -3.711 (16 samples) | - | - | - | comparator and mux from their schematics, refdiv extracted |
| cmp_errors_slow_clock |  | at most 0 | 0 | 0 | 0 | 0 | comparator and mux from their schematics, refdiv extracted |
| cmp_errors |  | at most 0 | 0 | 0 | 0 | 0 | comparator and mux from their schematics, refdiv extracted |
| dac_skew | ps | -50 to 50 | 0.06 | -0.12 | 0.07 | -0.04 | schematic |
| dac_ron | Ohm | at most 80 | 41.67 | 58.11 | 62.95 | 41.01 | schematic |
<!-- end of results -->

The calibration ends at code 12 at tt, 3 at ss_cold, 0 at ss_hot and 26 at ff_hot, in the tau
bench and in every dc and model run alike. At ss_hot code 0 is the search's own answer: code 1
would read about +0.24%, just over the search's threshold (near +0.2% in these runs), and the RC
product could rise a further 2.7% before the bank ran out. The codes over the 16 mismatch samples at tt are 12 and 13.

signoff/largest_rc.toml holds rows tau1 and tau2 at the crossing with the largest RC product
(fast devices, 1.98 V, 85 C, passives high), with the same circuit and tau bench. In the same CI
run it read tau1 -0.67% and tau2 +1.16% at code 0 (limit 4%; SIGNOFF PASS). `make crossings`
(doc/crossings.md, commit a8e3868, the same circuits) gives tau1 and tau2 at every crossing:

| Crossing | Code | tau1 | tau2 |
|---|---|---|---|
| slow devices, 1.62 V, -20 C, passives high (ss_cold) | 3 | +0.26% | +1.45% |
| fast devices, 1.62 V, 85 C, passives low | 26 | -0.20% | -1.16% |
| fast devices, 1.62 V, -20 C, passives low: the smallest RC product | 29 | -0.97% | -2.12% |
| slow devices, 1.62 V, -20 C, passives low | 31 | +0.19% | -1.68% |
| fast devices, 1.98 V, 85 C, passives high: the largest RC product | 0 | -0.67% | +1.16% |

Over the four corners and these crossings tau2/tau1 runs from 0.981 to 1.019. At the two ends
the searches end at codes 0 and 31 with the residual inside the last code's step: the RC product
could rise about 0.9% over the largest, or fall about 1.4% under the smallest, before the bank
ran out.

## 6. Power and noise

Table 7 splits the power at tt, 1.8 V and 27 C. The total and its split between the supply and
the references come from the whole circuit while it converts +FS/2 (row power, bench dc); the
blocks' supply currents come from their own benches at tt in the same run, each in its bench's
conditions, so they add up to the total only roughly.

| Part | Current | Power | Source |
|---|---|---|---|
| Whole circuit, converting +FS/2 | 216.1 uA from vdd, 29.2 uA from vrefp to vrefn | 415.2 uW (limit 450 uW) | bench dc, row power |
| of which the vdd supply | 216.1 uA | 388.9 uW | bench dc |
| of which the references (string and DAC) | 29.2 uA | 26.3 uW | bench dc |
| OTA1 | 150.3 uA | 270.5 uW | bench ota1 |
| OTA2 | 28.1 uA | 50.6 uW | bench ota2 |
| Comparator (preamplifier, StrongARM, latch) | 26.8 uA | 48.2 uW | bench cmp |
| Bias current into ibias | 10.0 uA | 18.0 uW | bench source |
| Clock buffer | 0.64 uA | 1.1 uW | bench cmp |
| DAC drivers | 0.49 uA | 0.9 uW | bench cmp |
| cmux | 0.02 nA | 0 | bench cmp |

The blocks' vdd currents add up to 216.3 uA against the 216.1 uA of the whole circuit. The
calibration FSM is simulated in d_cosim, so its logic draws no current in these benches; its
kit output buffers are in the whole circuit's figure.

ngspice has no periodic noise analysis, so the noise of the clocked loop is an estimate: a
.noise analysis of integrator 1 in its converting state, with both resistor pairs, its real
load and the DAC resistors returned to vcm (bench noise). Table 8 gives the input-referred noise
over 20 Hz to 10 kHz at each corner and each group of devices' share of it. The total is row
noise's figure; the shares are ngspice's own integration of each device's noise over the band,
whose sum lies within 1% of the total.

The figures are uV rms with each group's share of the noise power, from the noise bench of the
run of section 5 (extracted leaves), whose post script prints each group's part.

| Corner | Total | integ1_rc resistors (Rin, Rdac, CMFB sense) | integ1_rc switches | OTA1 transistors, thermal | OTA1 transistors, flicker | OTA1 resistors (load degeneration) | Integrator 2, summing network, references, bench |
|---|---|---|---|---|---|---|---|
| tt | 6.24 | 5.03 (65%) | 0.21 (0%) | 2.23 (13%) | 2.84 (21%) | 1.03 (3%) | 0.14 (0%) |
| ss_cold | 5.88 | 4.85 (68%) | 0.34 (0%) | 1.94 (11%) | 2.62 (20%) | 0.91 (2%) | 0.13 (0%) |
| ss_hot | 7.13 | 5.93 (69%) | 0.39 (0%) | 2.56 (13%) | 2.88 (16%) | 1.14 (3%) | 0.15 (0%) |
| ff_hot | 6.66 | 5.19 (61%) | 0.20 (0%) | 2.63 (16%) | 3.11 (22%) | 1.19 (3%) | 0.15 (0%) |

The input and DAC resistors of integrator 1 set most of the noise, as the architecture intends:
their thermal noise is 4.9 to 5.9 uV, 61 to 69% of the noise power. Most of the rest is OTA1's
transistors, a little over half of it flicker noise.

## 7. Maximum stable input

Table 9 gives the model's SNDR against input amplitude at every corner, from `make sweeps`
(doc/sweeps.md, doc/sweeps.csv) on the block tables of the run of section 5 (commit 4e97894,
the six drawn leaves extracted), for a 7.27 kHz tone, whose harmonics fall out of the
band, and for row sndr's 3.20 kHz tone, whose second and third harmonics fall in it. The
maximum stable input is the last amplitude before SNDR falls 10 dB under its best or the loop
diverges. The sweep's -6 dBFS point is 0.501 FS and row sndr's is 0.500 FS, so the two differ by
up to 1.5 dB (a different input gives a different pattern of quantisation noise, and the sweep
runs one record where row sndr averages eight).

| Corner | Tone | SNDR at -6 dBFS (dB) | Peak SNDR (dB) | Maximum stable input (dBFS) |
|---|---|---|---|---|
| tt | 7.27 kHz | 82.2 | 83.4 | -0.5 |
| tt | 3.20 kHz, row sndr's tone | 83.8 | 83.8 | -2 |
| ss_cold | 7.27 kHz | 81.4 | 84.8 | -1 |
| ss_cold | 3.20 kHz, row sndr's tone | 81.0 | 81.8 | -2 |
| ss_hot | 7.27 kHz | 81.5 | 81.9 | -0.5 |
| ss_hot | 3.20 kHz, row sndr's tone | 81.4 | 81.4 | -1.5 |
| ff_hot | 7.27 kHz | 82.7 | 83.8 | -0.5 |
| ff_hot | 3.20 kHz, row sndr's tone | 82.0 | 82.2 | -1.5 |

The maximum stable input is -1 to -0.5 dBFS for the 7.27 kHz tone and -2 to -1.5 dBFS for the
3.20 kHz tone. At -0.5 dBFS SNDR falls to 72.4 to 75.4 dB for the 7.27 kHz tone and 60.0 to 61.1
dB for the 3.20 kHz tone, where the loop overloads. The datasheet's maximum stable input is
therefore -2 dBFS (0.79 FS, 0.71 V differential peak). From -6 to -3 dBFS SNDR is at least
78.4 dB for both tones at every corner; at -2 dBFS the 3.20 kHz tone's in-band harmonics take
it to 74.4 to 75.3 dB (81.0 to 83.4 dB for the 7.27 kHz tone), so -3 dBFS is the largest input
for full-band SNDR.

## 8. Not met

Every row of the specification's locked limits is met in the run of section 5. Two of the
project's own budget rows are missed and stand in signoff/pending with their figures, after
four recorded attempts each. Each attempt has its record in doc/attempts/ (the change, the runs
and the figures), which the row's out_of_reach in signoff/hutchloop.toml names, and
doc/failures.md (entries 28 and 29) gives the analysis. The run of section 5 read all eight
records and reported both rows as unmet and recorded as out of reach (verdict OPEN):

| Row | Budget | Figure | Reason |
|---|---|---|---|
| ota1_cmfb_offset | sigma at most 0.5 mV | 3.27 mV sigma over 16 samples (extracted leaves) | The slow load-gate integrator sets OTA1's output common mode, and its mirror's mismatch, referred back through a pair degenerated by 100 kOhm, dominates. A longer mirror gave 1.29 mV on the schematic; a larger pair with less degeneration gave 0.75 and 0.64 mV but no longer recovered from a start with every node at vdd. 100 kOhm under each mirror device gave 1.02 mV on the schematic with the other OTA1 bench rows held (runs of doc/attempts/ota1_cmfb_offset_4.md); it is not drawn yet. |
| cmp_trip_mismatch | -1 to 1 mV | -3.71 mV at sample 8 (16 samples from -3.71 to +2.84 mV, sigma 1.86 mV; comparator from its schematic, refdiv extracted; +5.26 mV at sample 3 with refdiv from its schematic) | The comparator's static offset, set mostly by its NMOS pair A, which also takes the summing node while converting and is held to 40 um2 a side by row sum_rc. Larger pairs B and StrongARM inputs left the spread as it was; pair A at 80 and 160 um2 narrowed it to -1.58 to +2.57 mV but missed sum_rc (2.44 and 3.62% of T). Every signal device at 2 to 40 times its area left 1.32 mV sigma; larger bias mirrors cut x1's common-mode term from 1.72 to 0.63 mV at most and left the static offset (schematic runs of doc/attempts/cmp_trip_mismatch_4.md). |

Both budgets were set to protect the time-constant rows, which hold with margin over the same
mismatch samples: tau1 within -1.50 to +0.60% and tau2 within -1.06 to +1.04% of nominal (limit
4%), comparator and OTA1 included. Meeting cmp_trip_mismatch would take cancelling the
comparator's offset in the calibration connection (doc/attempts/cmp_trip_mismatch_4.md).

A budget of the architecture, not a row, is missed too and stands in signoff/pending
(integ_ron_cu): the bank switches' Ron C is 0.40 to 0.99% of T at ss, 1.62 V, -20 C (operating
points of each gate with vg at 0.75 V, schematic sizes), against the plan's 0.2%. Its zero lies
at 40 MHz or more, and the rows that the budget protects (tau1, tau2, the dc rows and sndr, on a
model fitted to the integrators' own response) hold at every corner with it. The switches were
not resized.

One row misses at a crossing of the operating ranges, outside the sign-off corners, and stands
in signoff/pending (ota2_cmfb_pm_slow_low_rc): OTA2's CMFB phase margin reads 37.5 deg at slow
devices, 1.62 V, -20 C with both passives low (`make crossings`, doc/crossings.md), against
45 deg. The circuit before the resistors were centred read the same there; the miss came with
the drawn integrator 2 and OTA2's Miller capacitors at 1.15 pF, which no crossing run had seen
(doc/failures.md entry 37). Its cause is not traced yet.

The FSM's bench on the routed netlist passes every case with a resolved comparator output. Two
of its cases drive q to x or z in mid-search, which the RTL writes as a 0 (keep is q === 1); the
gate netlist in Icarus carries the x into the code register instead, and those cases print
133 mismatched and 2 unknown outputs (flow.gate_unresolved_q_failures and _unknown) as a listed miss, not a row.

CI's time is that of the clean-clone run of commit 4e97894 (2026-12-24, an empty HOME, 8 cores,
nothing else running): 3,268 s from the clone to CI's exit, over the 30-minute aim, with
21,613 s of user and 181 s of system time (/usr/bin/time), 6.05 CPU-hours against the 3 hours
that CI may take on a 2-core machine. That stands in signoff/pending (ci_cpu_time), beside the
15,567 s that a clean-clone run of commit d70100e took. Table 10 gives each configuration's
share of the wall time.

| Part of CI | Time | Share |
|---|---|---|
| installs, `make all` (layout and extraction), `make test` | 57 s | 2% |
| `signoff run signoff/hutchloop.toml` | 3,013 s (spec check 2,563 s, faults check 449 s) | 92% |
| `signoff run signoff/largest_rc.toml` | 87 s | 3% |
| `signoff run signoff/integ1.toml` | 35 s | 1% |
| `signoff run signoff/integ2.toml` | 27 s | 1% |
| `signoff run signoff/sumnet.toml` | 29 s | 1% |
| `signoff run signoff/refdiv.toml` | 20 s | 1% |

The whole-circuit runs set the time: 16 dc, 4 startup, 23 tau and 4 tau_startup runs, and at
each corner one tau run in bench model and three dc runs in bench model_match. The locked
limits read row model_match from a bench of its own, so the model bench is split in two: model
takes its code from one calibration-only tau run and gives the SNDR rows, which the planted
fault on Rs2 reruns alone (faults check 449 s), and model_match runs the three dc runs. Each
part runs the block simulations, about 500 s and 1,050 s of wall time a corner. With every
core busy a dc run at tt took 346 s, against 150 s run four side by side on the idle machine.

## 9. Curves

Figure 1 is the model's output spectrum at -6 dBFS at the corner of lowest SNDR, from the model
bench's own bits of that run.

![Output spectrum](spectrum.png)

Figure 2 is the model's SNDR against input amplitude at every corner, from `make sweeps`.

![SNDR against amplitude](sndr_amp.png)

Figure 3 is the error of the integrators' RC products at each corner, at the nominal code
before calibration (row tau1_uncal) and after it (rows tau1 and tau2, read as in table 6), on
the extracted leaves.

![Time-constant error](tau_corner.png)

Figure 4 is OTA1's differential loop gain in integrator 1 on the extracted leaves, at the corner
of least phase margin.

![OTA1 loop gain](ota1_loop.png)

## 10. Layout

Six of the eleven analog leaves are drawn, each by a short gdstk script in layout/ on one shared
drawing module (layout/draw.py), from the kit's generated devices. Each has a configuration of
its own (kind analog, the project's rows) that checks DRC and LVS and one row on its
extraction, and signoff/hutchloop.toml simulates every bench that holds them from their
extractions (capacitance only, fingers joined: `make extract`). Table 11 lists them, with the
figures of the sign-off run of section 5.

| Assembly or leaf | Size | Drawn as | Its configuration's row |
|---|---|---|---|
| integ1: ota1, integ1_rc | 176,070 um2 | both C1 banks one common-centroid array of 134 unit MIM capacitors with a dummy ring; Rin and Rdac in interleaved segments | ota1_gain, 60 dB or more: 71.86 dB at ff_hot, its least |
| integ2: ota2 (129 x 69 um), integ2_rc (237 x 257 um) | 95,119 um2 | ota2 as ota1 (pair ABBA in two rows, loads and second stage mirrored about the axis, CMFB pair ABBA, guard rings); both C2 banks one common-centroid array of 134 unit MIM capacitors (124.8 fF) with a dummy ring; R2 in ten interleaved segments a side with end dummies; reset switches; the sense network in 16 segments a side | ota2_gain, 50 dB or more: 55.38 dB at ff_hot, its least |
| sumnet | 53 x 105 um | one 15 kOhm unit: Rs1 four units, Rs2 two, all four resistors interleaved about one centre (A B C D A B B A D C B A) with end dummies; 50 fF kickback capacitors | sum_rc, 2% of T or less: 1.76% at ss_hot, its most |
| refdiv | 191 x 161 um | the 146 units in eight rows P Q R S S R Q P (the four segments about one centre) with end dummies; 5 pF on vcm, tapp and tapn, each four 1.25 pF units | tap_error, within 0.89 mV (0.2%): +0.036 mV at every corner |

The drawn assemblies and leaves:

![Layout of integ1](integ1_layout.png)

![Layout of integ2](integ2_layout.png)

![Layout of sumnet](sumnet_layout.png)

![Layout of refdiv](refdiv_layout.png)

## 11. Transistor spectra

The model signs off the SNDR (row sndr). Its agreement with the transistors on a spectrum is
shown by `make spectrum` (spectra/spectrum.toml, outside CI): the whole circuit, the six drawn
leaves extracted and every other block from its schematic, calibrates and then converts a
-6 dBFS tone, and the last 4096 of its 4152 bits after done go under a Hann window. Beside each
record stands the model, from block simulations of the same corner at the code that the run
calibrated to, over 16 input phases of the same tone. One 4096-bit record holds 16 bins in the
band, so its in-band figure is placed in the model's spread rather than matched to one model
record, and the harmonics and the noise in octave bands above the band are compared too. Every
transient is noiseless, so these figures are the loop's quantisation and distortion alone.

Table 12 gives the in-band figures of the runs in doc/spectrum.md: `make spectrum` as one target
on commit 501af7a (2026-12-24), its seven records run side by side in 87 minutes. That circuit
had Rin and Rdac at 40 kOhm and R2 at 196 kOhm, before they were set at about 0.95 of nominal
(section 1); `make spectrum` has not been run on the present circuit.

| Corner | Tone | Input phase | SNDR, circuit | SNDR, model (16 phases) | H2, circuit | H2, model |
|---|---|---|---|---|---|---|
| tt | 1875 Hz | 0 | 89.0 dB | 79.8 to 85.1 dB | -97.6 dBc | -103.9 to -92.7 dBc |
| tt | 3125 Hz | 0 | 82.0 dB | 78.2 to 87.2 dB | -87.6 dBc | -98.3 to -85.3 dBc |
| ss_cold | 1875 Hz | 0 | 79.2 dB | 78.3 to 84.0 dB | -87.7 dBc | -99.3 to -87.6 dBc |
| ss_cold | 1875 Hz | 90 deg | 81.4 dB | 78.3 to 84.0 dB | -89.5 dBc | -99.3 to -87.6 dBc |
| ss_cold | 3125 Hz | 0 | 79.9 dB | 78.5 to 85.2 dB | -86.2 dBc | -96.8 to -83.1 dBc |
| ss_hot | 1875 Hz | 0 | 81.6 dB | 79.2 to 87.7 dB | -97.9 dBc | -99.0 to -90.1 dBc |
| ff_hot | 1875 Hz | 0 | 82.5 dB | 78.1 to 89.2 dB | -106.5 dBc | -108.2 to -92.1 dBc |

Every record's second harmonic lies inside the model's spread, and so does every in-band figure
but one: at tt the 1875 Hz record reads 89.0 dB, 3.9 dB over the model's best, which the
model's spread over phase does not reach (one record holds 16 in-band bins). The noise in the
octave bands from 20 to 320 kHz lies inside the model's spread in 25 of the 28 band figures;
the other three lie 0.7 and 0.4 dB under the model's lowest (ss_cold at 3125 Hz, 20 to 40 kHz;
ss_cold at phase 90, 40 to 80 kHz) and 0.1 dB over its highest (ff_hot, 160 to 320 kHz). The
lowest transistor figure, 79.2 dB at ss_cold, is 3.2 dB over the specification's 76 dB before any
thermal noise, which row sndr's model adds. The spectra of the circuit of commit 1ec8634, with
only integrator 1 drawn, read 78.4 to 87.1 dB in the same records (the previous version of
doc/spectrum.md, in the repository's history).

Before the latch's q and qb were balanced (cells/qbuf.spice), the same run at ss_cold gave 74.8
dB with H2 at -78.8 dBc, under the model's spread and 6 dB over its highest harmonic: q drove
the DAC, the FSM and a 5 fF pin load, qb the DAC alone. Two things made it. The load on q alone
skewed the DAC's transitions by 27 to 48 ps, which the model puts near -90 dBc. The rest came
with the FSM's d_cosim input reading that slow q: with the FSM reading a held copy after done,
the same circuit gave -83.7 and -88.7 dBc at two input phases. The bridge draws no current, so
that part was ngspice's solution around a slow XSPICE input, not the circuit. doc/failures.md,
entry 32, has the runs that traced it.

Figure 5 is the ss_cold record at 1875 Hz against the model's mean spectrum over the 16 input
phases (`make spectrum`'s plot, from the run of table 12).

![Transistor spectrum at ss_cold](spectrum_transistor.png)
