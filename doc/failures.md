# Design failures

Each entry records a failure met while designing, its cause and its fix. Every figure here is
from a `signoff sim` run of the bench the entry names, on the schematic unless the entry says
that it is extracted; the later figures of a block are in the README's results table, from
`signoff run`.

## 1. Comparator resolved against the input in the loop

**Failure.** The first whole-circuit tau run ended at code 0 with tau1 at -22.8% (tt), and the
converting loop ran to the rails. The comparator bench had passed with zero errors.

**Cause.** The first comparator was clocked from the top (a PMOS header, pair sources on vss),
and its decision depended on the previous one and on the source impedances. Its bench fed a
strictly alternating overdrive, which a comparator that leans on its last decision passes. With a
steady input of +35 mV from unequal sources (x1p from the OTA, tap from the resistor string) it
gave the wrong answer every cycle.

**Fix.** A classic StrongARM with a clocked tail and every node precharged, behind a
resistor-loaded preamplifier that takes the kickback on matched loads (27 mV on the 20 kOhm
bench node against 290 to 470 mV without it). The comparator bench now uses a pattern with
repeats as well as changes. The calibration then ended at code 11 with tau1 +0.66% (tt).

## 2. NAND latch fed straight from the latch nodes

**Failure.** 16 of 16 decisions at 1 mV repeated the previous one.

**Cause.** A NAND input loads its node more while its stack conducts, so the two latch nodes saw
loads that depended on the stored state.

**Fix.** Inverters between the latch nodes and the NANDs, equal on both sides.

## 3. DAC rise and fall skew

**Failure.** With q alone driving both DAC sides through a NOR on one and a NAND on the other, the
rising and falling differential transitions differed by 246 ps at tt, enough for a second
harmonic near -74 dBc at -6 dBFS.

**Cause.** Unequal gate chains on the two sides.

**Fix.** dacp is driven from q and dacn from qb through identical NAND, NAND and inverter chains,
with force entering one NAND a side. The skew is under 2 ps at every corner.

## 4. DAC output PMOS too small when hot

**Failure.** 76 Ohm on-resistance at ss_hot against 80 Ohm allowed.

**Cause.** Mobility falls when hot, which outweighs the cold threshold at ss_cold.

**Fix.** 168 um output PMOS: 58 Ohm at ss_cold and 63 Ohm at ss_hot.

## 5. Comparator mux in regular-Vt devices

**Failure.** About 200 kOhm um near 1.0 V at 1.62 V and -20 C.

**Cause.** Little gate drive for either device of the transmission gate near mid-rail.

**Fix.** Low-Vt devices, about 22 kOhm um there.

## 6. OTA common-mode loop invisible from the pins

**Failure.** Tian probes at the OTA output pins gave a common-mode loop gain of -164 dB.

**Cause.** The CMFB sensing resistors are inside the OTA, so a probe outside it breaks no part of
that loop.

**Fix.** A 0 V break source inside each OTA between the second-stage drains and the pins, where the
benches inject. These are ideal elements inside an analog block and must leave before the drawn
core goes through LVS; they stand on the pending list.

## 7. OTA gain read from the probe runs

**Failure.** 112 to 121 dB of DC gain.

**Cause.** In the voltage-injection run the load current is set from the load side, so the OTA
is effectively unloaded.

**Fix.** A separate AC run driven from the input sources, output over input at the OTA's own pins.

## 8. OTA common-mode loop unstable

**Failure.** CMFB phase margin from -6 to +32 degrees.

**Cause.** The CM loop's transconductance put its crossing near the differential one, and slow
mirror poles (L = 6 to 8) and the sense-node pole added lag.

**Fix.** Shorter mirrors, a 0.5 pF bypass on each sense resistor and a degenerated low-Vt CMFB
pair. That left 33.9 degrees at ss_cold, where the large 40/5 CMFB pair's gate load and its
weak-inversion pole still sat near the crossing. ota1's CMFB now acts on the whole tail through
an L = 0.5 mirror with a 20/2 error pair (64.7 degrees at worst, ff_hot), and a slow degenerated
transconductor on the load gates holds the output common mode to within 4 mV.

## 9. Reset-state common-mode error and CMFB headroom

**Failure.** Output common mode 17 to 143 mV off vcm in reset (ota1) and 48 to 77 mV (ota2).

**Cause.** An NMOS CMFB pair at 0.75 V left its tail in triode; in ota2 a 1 um CMFB diode against
a 4 um load broke the mirror ratio through narrow-width effects.

**Fix.** Low-Vt NMOS CMFB pair in weak inversion with 20 kOhm degeneration (27 and 40 kOhm starved
the tail at ss_cold); ota2's load as four 1 um fingers with 40 kOhm.

## 10. OTA1 latched at vdd at ss_cold

**Failure.** With every node starting at vdd and the integrator in reset, ota1 stayed with its
outputs at vdd at ss_cold (2.5 uA start-up devices).

**Cause.** With the CMFB sense at vdd the pair cannot steer its whole tail within 1.62 V, and the
loads kept sinking more than the start-up devices supplied.

**Fix.** Start-up devices of 10 uA a side; in the reworked ota1 the slow common-mode path turns the
loads off in the latch, so the same devices bring it up in 5.7 us at ss_cold.

## 11. Noise of the first OTA's loads

**Failure.** 20.6 uV rms input-referred over 20 Hz to 10 kHz at tt against 12 uV.

**Cause.** The NMOS first-stage loads of ota1 (W/L = 16/4 at 20 uA) carry about 82% of the
noise power, nearly all flicker; sky130's NMOS flicker noise is large.

**Fix.** Loads of W/L = 48/12 (576 um2) with 10 kOhm source degeneration, about 70 times less load
noise power; this was possible once the load gates left the fast CMFB loop. 6.3 uV at tt and
7.3 uV at ss_hot (noise bench, schematic).

## 12. FSM details met in Icarus

**Failure.** The port `force` could not be declared; `inside` and `unique case` were refused or
warned; the closing `failures` and `unknown` lines were followed by Icarus's own finish message.

**Cause.** `force` is a reserved word; Icarus 13 lacks those constructs; `$finish` prints a line.

**Fix.** The escaped name `\force`, which keeps the port's name; plain comparisons and `case`;
`$finish(0)`.

## 13. Calibration after a latched power-up

**Failure.** With every OTA pin starting at vdd (tau_startup bench), the search ended at code 31
with tau1 at +95% at ss_cold, and at code 16 with +38% once the OTAs had start-up devices.

**Cause.** The OTAs need up to 5.7 us to leave the latched state, and the search began on the first
rising edge after rst_n (released at 1.1 us in the benches), so its first decisions saw an
integrator still at the rail.

**Fix.** The FSM holds its reset state for 24 clock periods (9.4 us) after rst_n before the search.
tau1 is then -1.4% at ss_cold from the latched start.

## 14. Comparator and DAC benches at the default tolerance

**Failure.** At ff_hot every 1 mV decision of the comparator bench came out inverted, and the DAC
bench's edge search lost a transition (a skew of a quarter period), while the same decks at a
tighter tolerance gave no error and 0.01 ps.

**Cause.** ngspice's default reltol of 1e-3 allows about 1 mV of error on nodes near 1 V, as large as
the overdrive under test.

**Fix.** Both decks set reltol = 1e-4 in their control blocks.

## 15. Summing-node RC over its share at ss_cold

**Failure.** The summing node's RC with its real load (sumrc bench) was 2.01% of T at ss_cold
against 2%.

**Cause.** 0.1 pF of kickback capacitance a side on top of about 0.3 pF of mux, comparator
preamplifier and wire, behind 20 kOhm.

**Fix.** The preamplifier keeps the comparator's kickback off the node, so the capacitor went to
50 fF a side: 1.68% at ss_cold and 1.91% at ss_hot, the worst corner.

## 16. OTA1 phase margin too thin to draw

**Failure.** 59.2 degrees of differential phase margin at ff_hot on the schematic (`ota1` bench),
4.2 degrees over the limit, before any wiring capacitance.

**Cause.** The second stage's 40 uA a side put the output pole close to the crossing at ff_hot.
A larger zero resistor does not help: 8 kOhm raised the crossing past the output pole (54 degrees
at ss_cold), and 10 kOhm left 26 degrees.

**Fix.** 50 uA a side in the second stage and Cc of 2.25 pF: 67.5 degrees at ff_hot on the
schematic and 64.9 on the extracted leaves, with the loop's unity gain at 13.2 MHz (at least 13).
OTA1 takes 150 uA at tt.

## 17. A latch state flipped by the solver

**Failure.** With a 45% duty bench clock of 5 ns edges, the dc bench at tt (maximum step 4 ns)
ended the calibration at code 7 instead of 10 and converted +FS/2 with -0.78% FS of error. The
same deck with a 2 ns step ended at code 10.

**Cause.** Not the comparator. At the decision of trial 01000 it saw x1p 12.65 mV above the tap
and set q = 1 in both runs. About 175 ns later, with the comparator's clock steady high, the 4 ns
run took one 0.28 ns step at the bench clock's falling-edge breakpoint in which the StrongARM's
latched outputs swapped (outp 0 to 1.49 V, outn 1.8 to 0.18 V), and the FSM read q = 0 at the
falling edge. No circuit can do that with its nodes held at the rails: the Newton iteration
restarted from a failed longer step and converged to the latch's other stable state.

**Fix.** Every whole-circuit bench (dc, tau, tau_startup) steps at most 1 ns. Convergence, on the
first circuit at tt with +FS/2, 160 bits after done each: with the 45% clock, 4 ns changed 45
bits and 2 ns changed 6 against 1 ns, while 1 ns and 0.5 ns gave the same 160 bits, equal to those
of the 50% clock at 1 ns; with the 50% clock, 2 ns and 1 ns gave the same bits. The tau bench at
2 ns and 1 ns gave tau1 -1.48 and -1.48%, tau2 -1.60 and -1.58%, code 10 both. Row
tau1_slow_clock keeps the case (45% and 55% duty, 5 ns edges).

## 18. Input-pair fingers too far from a well tap

**Failure.** Magic's full rules flagged ota1's input pair, drawn as 40 um fingers, for
diffusion more than 15 um from a well tap.

**Cause.** A latch-up rule of the kit, which the 320 um devices in 8 fingers break.

**Fix.** 16 fingers of 20 um a side in two rows (ABBAABBA over BAABBAAB), dummies at each row's
ends.

## 19. MIM contacts counted as bank capacitance

**Failure.** The first extraction of integ1_rc gave C1 about 4.5% above the schematic, and
integrator 1's uncalibrated tau moved with it.

**Cause.** With the generator's full top-plate contact, Magic counts the metal 4 over the bottom
plate as wiring capacitance, 18.7 fF a unit.

**Fix.** The narrowest top-plate contact at the plate's edge: 1.7 fF a unit. Wider spacing of the
bottom-plate lines cut their coupling to bits that are switched off. tau_nom at tt then moved
+0.79 points from the schematic (1.08% extracted, 0.29% schematic).

## 20. Integrator 1 not empty after its reset

**Failure.** At the crossing of slow devices with low passives (1.62 V, -20 C, res and cap low),
the calibration ended at code 31 with tau1 at +5.5% and tau2 at +4.4%; the right code was about
29. With a 45% duty clock it ended at 30 (+4.0%). Every other corner and crossing calibrated
within its limits.

**Cause.** Between two trials integrator 1 is reset for half a period only. With the bank near
28 pF and the 2 um reset gates at their weakest, C1 kept 20 to 27 mV of the last ramp, which the
next trial's ramp carried to the decision: the trial of code 30 read 451 mV against the 444 mV
threshold, where its own ramp was 425 mV.

**Fix.** Reset gates of 8 um in two fingers in integ1_rc (drawn and extracted). Row tau1 holds it
at every corner, and doc/crossings.md records the crossing.

## 21. Calibration taps moved by the comparator

**Failure.** With the differential threshold, the calibration at ss_cold ended at code 0 (tau1
-2.6%, tau2 -4.9%) where code 1 was right. x1p - x1n was 445.36 mV at the last decision, 1.56 mV
above tapp - tapn at its DC value, and the comparator answered shallow.

**Cause.** Not the comparator's offset. Its PMOS pair (bp on x1n, bn on tapn) is steered fully
while integrator 1 is reset and rebalances during the ramp; the gate charge that moves with it
comes from tapn. Behind 38 kOhm and 5 pF, tapn swung by 38 mV each trial and was still 5 mV off
at the decision, so tapp - tapn read 446.1 mV there instead of 443.8 mV.

**Fix.** The string's units widened from 2 um to 8 um: 51 kOhm in all (17.6 uA from the bench
reference, 16 uW), 9.7 kOhm at a tap. tapp - tapn then read 443.64 mV at every decision, and
ss_cold ended at code 1 (tau1 +0.10%, tau2 -2.19%).

## 22. The model bench's FSM not found

**Failure.** The model bench's first whole-circuit run at tt stopped at once: d_cosim could not
load the compiled calibration FSM.

**Cause.** The bench writes its own decks from the project's benches. ngspice resolves $ROOT
in an include's path but not inside a model's string, and cells/fsm_cosim.spice names the
compiled RTL in d_cosim's sim_args so.

**Fix.** The bench writes the project's includes into its decks in place, with $ROOT resolved
in every line (hutchloop/modelbench.py, inline).

## 23. Integrator fits that missed their AC transfer

**Failure.** With a one-pole OTA in the model's equations, the fit of integrator 1's x1/u over
1 kHz to 5 MHz missed the AC transfer by more than its 5% tolerance above a few hundred kHz, and
integrator 2's fit missed by more again.

**Cause.** OTA1's second pole and the virtual ground's capacitance to the output shape the
transfer near the clock frequency, and with both integrators joined the summing network loaded
each integrator by the other's output.

**Fix.** Each OTA in the model has a unity-gain frequency, a second pole and a virtual-ground
capacitance ratio k, and benches/model_integ.sp holds the far end of each summing half at
0.75 V, so that each integrator is fitted with its own load alone. Integrator 2's tolerance is
25%, because its errors reach the input divided by integrator 1's gain.

## 24. A planted fault too weak to catch

**Failure.** The first planted model fault swapped sumnet's Rs1 and Rs2. With tt's block table,
the model gave 76.3 dB at the datasheet's tone (bin 93), 0.3 dB over row sndr's limit.

**Cause.** Swapping the two resistors moves the weights from 1/3 and 2/3 to 2/3 and 1/3, which
moves the loop's zero but leaves a stable loop with most of its noise shaping.

**Fix.** The fault draws Rs2 at half its length (tests/faults/sumnet_rs2_half.patch), as if one
of two series halves had been taken for the whole. On the patched summing network the AC fit
gives a1 0.201 and a2 0.799, and the model with those weights and the rest of tt's block table
(the model bench at tt on commit dd22b7c, extracted leaves) gives 65.0 dB.

## 25. The FSM bench checked eleven of twelve outputs

**Failure.** The routed netlist of the calibration FSM was first run against tests/fsm/tb_cal_fsm.sv
with a bench that compared 11 bits of the FSM's 12 outputs, so one output could have been wrong
without a failure.

**Cause.** The bench's vector of the outputs was declared 11 bits wide, so the concatenation
of the 12 outputs lost its top bit, code[4].

**Fix.** The bench compares all 12 output bits, on the RTL and on the routed gates, and counts
apart the cases that drive q to x or z (flow.gate_unresolved_q_*).

## 26. A time column that did not increase

**Failure.** In CI the model bench at ss_hot failed: its 206 us whole-circuit wave held two rows
of equal time.

**Cause.** ngspice's wrdata writes 9 significant digits by default, 1 ps at 200 us, and at
ss_hot the solver took steps shorter than that.

**Fix.** Every deck that writes a table with wrdata sets numdgt to 15. The model bench's
whole-circuit runs now take one input each (86 us), side by side.

## 27. A sign-off longer than CI's two hours

**Failure.** CI stopped the run of commit e7bb80e at its 7,200 s limit: `signoff run` of
hutchloop spent 6,786 s on its spec check alone, and the faults check (3,273 s in a local run)
had not finished.

**Cause.** Device evaluation at the 1 ns step of the whole-circuit benches (dc, tau,
tau_startup and the model bench's runs), and a comparator bench that ran all of its cases for
every mismatch sample. A 6 us piece of the dc bench at tt, run alone with ngspice's rusage:
36.5 s, 70% of it in loading the matrix, for 7,467 time points. Magic writes each finger of a
drawn transistor and each MIM unit as its own instance: the drawn OTA1 has 144 transistors
where its schematic has 29, and integrator 1's banks 198 MIM units, 62 of them dummies with both
plates on vss. Removing the 570 wiring capacitances alone took the load time from 9.9 to 7.8 s
over 3 us, so capacitors cost as much as transistors; taking out the twelve kit buffers at the
FSM's outputs (100 transistors, each finger apart in the kit's netlist) cut a 3 us piece by a
fifth. The cmp bench ran three comparators through 24 decisions and four 8.7 us trip searches at
every one of its 20 runs (457 to 1,710 s each under load); only the trip point has mismatch rows.

**Fix.** `make extract` writes the drawn leaves' netlists with each transistor's fingers as one
device (w = n w, nf = n, junction areas and perimeters summed on each net) and parallel MIM
units as one instance (m = n, mult = n, so the kit's mismatch goes as for n units), drops
shorted dummies, and keeps every wiring capacitance (layout/fingers.py); signoff checks that
each matches its schematic. The kit's buf_2 and buf_4 are simulated the same way, extracted
from the kit's layout with their fingers joined: 8 transistors where there were 16, with the
cells' wiring capacitance added. The 6 us piece took 28.8 s with the leaves' fingers joined;
a 3 us piece 14.5 s before the MIM units were joined and 12.8 s after, and with the buffers
29.8 s against 31.7 s when run three at a time. At tt the ota1 bench gave the same gain and
CMFB margin (75.71 dB, 68.27 deg) and 75.14 against 75.04 deg of differential margin; the dc
bench the same errors (-0.0488 and 0 %FS) and 414.51 and 414.91 uW; the tau bench tau1
-0.956% and tau2 -1.567% against -0.956 and -1.588%, code 10 in both. The trip search is its
own bench (benches/cmp_trip.sp) with one comparator: 57 s a run, 0.0994 mV at tt and 0.2824 mV
at ss_cold against 0.10 and 0.28 mV. The dc deck ends at 81.5 us (bit 160 after done is read
at 80.47 us) and the tau decks at 18.5 us (the verify window closes at 17.78 us).

## 28. OTA1's output common mode over its mismatch budget

**Failure.** Row ota1_cmfb_offset (a project budget: sigma of OTA1's output common mode less
vcm at most 0.5 mV over 16 samples) stands at 3.27 mV on the extracted leaves with their
fingers joined (clean-clone run of commit 91345e4; 2.62 mV with Magic's fingers apart, commit
dd22b7c) and 2.18 mV on the schematic (`signoff sim ... ota1_offset --schematic --samples 16`
on commit 91345e4).

**Cause.** The slow load-gate integrator sets the output common mode, and its offset is that of
a 20/4 low-Vt pair degenerated by 100 kOhm (an effective 7.5 uS at 1 uA a side) into a 16/4
PMOS mirror. The mirror's threshold mismatch turns into a current error that the degenerated
pair's small transconductance refers back to the input about twice over, and the pair adds its
own.

**Attempts.** Four, each recorded with its change, runs and figures in
doc/attempts/ota1_cmfb_offset_1.md to _4.md: a longer mirror (1.29 mV), then a larger, less
degenerated load-gate pair (0.75 and 0.64 mV), which no longer recovered from a start with
every node at vdd; then 100 kOhm under each mirror device and wider degeneration resistors
(1.02 mV on the schematic, the rows of the ota1, ota1_startup and ota1_offset benches held),
and with it a pair of four times the area (0.81 mV), which again did not recover.

The start-up bench with attempt 3's sizes shows the outputs swinging from rail to rail every 4
to 8 us: the slow loop lacks phase in large signal once the pair's gate capacitance on the sense
node grows, and more capacitance on vbl brings it back only at twice the start-up limit. The
mirror's degeneration is the one change tried that halves the figure without moving the loop; it is
in the drawn core and is not drawn yet, so the row stays on the drawn OTA's figure. The rest is
the pair's own mismatch. The budget protects the calibration, and rows tau1_mismatch and
tau2_mismatch hold over the same samples.

## 29. Comparator trip point over its mismatch budget

**Failure.** Row cmp_trip_mismatch (a project budget: the trip point in the calibration
connection less tapp - tapn within +-1 mV at each of 16 samples) stood at -2.98 mV in the CI run
of commit dd22b7c (the cmp bench of that time). In benches/cmp_trip.sp, which holds one
comparator, the same 16 sample numbers draw other devices' mismatch: -2.02 to +5.27 mV, sigma
2.03 mV, in the clean-clone run of commit 91345e4 and in `signoff sim ... cmp_trip --samples 16`
alike.

**Cause.** Mostly the comparator's static offset: pair A (NMOS, x1p against tapp) takes the
summing node while converting, and row sum_rc (1.79% of T against 2% at ss_hot) holds it to
40 um2 a side (1.22 mV between its sides from the kit's matching constant), beside pair B
(0.61 mV) and the StrongARM. A second term is x1's common-mode error through the ratio of the
two pairs' gains: the searches at x1's common mode 10 mV above and below vcm differ by up to
1.72 mV in one sample (clean-clone run of 13453b9), because the small PMOS mirrors that set the
two tails mismatch.

**Attempts.** Four, each recorded with its change, runs and figures in
doc/attempts/cmp_trip_mismatch_1.md to _4.md: larger pairs B and StrongARM inputs (sigma
2.14 mV), then pair A at 80 and at 160 um2 a side (sigma 2.15 and 1.26 mV), which missed row
sum_rc (2.44 and 3.62% of T at ss_hot); then each term apart: pair A at 1,600 um2 as a
stand-in for a calibration pair of its own, with pair B and the StrongARM doubled (1.32 mV
sigma at best, on the schematic), and the bias mirrors at four times their area, which cut the common-mode term
to 0.63 mV at most and left the static offset as it was.

None of the sizings tried brings 16 samples within +-1 mV. Meeting the budget takes
cancelling the comparator's offset in the calibration connection (a preamplifier whose output
offset is stored while its inputs are shorted, before each decision), with the larger mirrors
for the common-mode term. The row stays pending with its measured figure. The budget protects
the calibration, and the whole-circuit mismatch rows tau1_mismatch and tau2_mismatch,
comparator included, hold over the same sample numbers.

## 30. Whole-circuit runs held to 1 ns steps, and a tau2 integral that lost its ends

**Failure.** After entry 27, `.ci/run` still took 5,144 to 6,042 s against the 30 minutes that
CI aims at. Its 55 whole-circuit runs (16 dc and 12 in the model bench of 81.5 us, 27 tau and
tau_startup of 18.5 us) and the 20 runs of the cmp_trip bench set the time. The first trial at
4 ns steps, read by the tau bench's post script, gave tau2 0.07 to 0.46% lower than at 1 ns, and
tau1 the same.

**Cause.** Every whole-circuit deck stepped at most 1 ns (entry 17), so the step limit alone
set 81,500 of the 102,000 time points of a dc run; the clock edges, where ngspice keeps short
steps (it lowers trtol to 1 whenever XSPICE devices such as the FSM's d_cosim and bridges are
present), set the rest. The tau2 figure integrated integrator 2's drive over the time points
inside its window only, and left out the partial steps at both ends: up to 2 ns of a 956 ns
window at 1 ns steps, and up to 8 ns at 4 ns.

**Fix.** tau_from_integral interpolates the drive at the window's ends (hutchloop/tau.py, with a
test at 40 ns points whose ends fall between them; the old code read tau2 2.2% low there).
Every dc, tau and tau_startup run of the clean-clone run of commit 3895c85 was rerun from its
own deck with 4 ns steps and compared with that run (1 ns):
- dc, 16 runs: the same code in all 16 and the same 160 bits in 15. At ss_cold and +FS/2 the
  bit at which the loop leaves its first limit cycle for another is sensitive to the step: at
  0.5, 2 and 4 ns it leaves a few bits earlier than at 1 ns (error 0 against +0.049 %FS), and
  at 8 ns (below) at the same bit as at 1 ns. Power agrees within 0.03 uW.
- tau and tau_startup, 27 runs: the same code in all 27, tau1 within 0.004% and tau2 within
  0.002% (both read with the corrected integral), the 45% and 55% duty clocks of 5 ns edges
  included.
- Points and iterations: 53,000 and 165,000 for a dc run against 102,000 and 292,000, 400 s
  against about 650 s with eight runs side by side.
The same 43 runs at 8 ns steps: the same code in all of them, the same 160 bits as at 1 ns in
all 16 dc runs (ss_cold at +FS/2 included), tau1 within 0.006% and tau2 within 0.001%; a dc run
took 146,000 iterations and 300 to 350 s with eight side by side. modulator.inc sets the
largest step (step_max) to 8 ns with the 1 ns clock edges of every row but tau1_slow_clock,
whose 5 ns edges keep 1 ns, as entry 17 asks. The cmp_trip bench, which holds no XSPICE
device, steps 4 ns: 0.0997 against 0.0994 mV at tt and 0.2746 against 0.2824 mV at ss_cold,
61 s against 103 s alone.
Also tried, and not kept: SPICE's usual trtol of 7 (`set xtrtol=7`) took a third fewer
iterations again, but moved the calibrated code by one at tt (10 to 11), at ff_hot (24 to 23)
and at mismatch sample 2 (11 to 12), so the tolerance that XSPICE sets stays.

## 31. The model bench's FSM lost in a path with capitals

**Failure.** In a clean clone under a folder that mktemp had named with capital letters, the
model bench's whole-circuit runs ran without their FSM ("mismatched XSPICE/co-simulator input
counts: 3/0"), so done never rose and the run at tt failed; the runs of two other corners hung.
The dc and tau benches in the same run were not affected.

**Cause.** ngspice lower-cases a model's strings, and the bench wrote the compiled RTL's
absolute path into d_cosim's sim_args (entry 22). signoff links the file into each run folder
under a short name, so its own decks never met this.

**Fix.** The bench links each file that a d_cosim model names into its run folder under a
lower-case name and writes that name into the deck (hutchloop/modelbench.py, cosim_links, with
a test on a path with capitals).

## 32. A second harmonic at ss_cold from a load on q alone

**Failure.** A -6 dBFS tone of 1875 Hz converted by the whole circuit at ss_cold (ota1 and
integ1_rc extracted, noiseless, the last 4096 bits after calibration, Hann window) gave 74.8 dB
in the band with H2 at -78.8 dBc (bins 5 to 7), where the model at the same corner gives 77.5
to 83.9 dB and H2 from -99.6 to -85.2 dBc over 16 input phases. The latch's q then drove the
DAC, the FSM's input and the 5 fF pin load, and qb the DAC alone.

**Runs.** Each is a copy of benches/spectrum.sp as signoff composed it for ss_cold on commit
77ef8c1's circuit, with one change, run by ngspice on one thread (8 ns largest step); the
figures are hutchloop/spectrum.py's statistics of its last 4096 bits. The copies are not kept
in the tree.

| Run | Change | In-band SNDR | H2 (bins 5 to 7) |
|---|---|---|---|
| base, phase 0 | none | 74.8 dB | -78.8 dBc |
| base, phase 90 deg | input phase 90 deg | 77.3 dB | -80.9 dBc |
| no pin load | the 5 fF on q removed | 79.6 dB | -93.2 dBc |
| balanced | 5 fF on q and on qb | 79.0 dB | -87.5 dBc |
| FSM off q | 5 fF kept; after done the FSM reads a held copy of q, so q makes no XSPICE event while converting | 78.1 dB | -83.7 dBc |
| FSM off q, phase 90 deg | the same at input phase 90 deg | 83.4 dB | -88.7 dBc |
| 1 ns steps | largest step 1 ns, 400 us | the first 146 bits after done equal to those at 8 ns; after that the records part, as any two runs of a chaotic loop do | |

Two 140 us copies of the base run and of the run without the pin load saved the latch, DAC and
integrator nodes. Integrating dacp - dacn over each period and setting it against the ideal
level gives each transition's charge as a delay. With the pin load, rising decisions came 48 ps
later than falling ones at overdrives of 100 to 300 mV (1.439 against 1.391 ns), 62 ps at 10 to
30 mV; without it 1 ps and 4 ps. The delay did not depend on how many bits the level had held
(within 0.01 ns), so the DAC has no memory. The dac_isi bench (spectra/spectrum.toml:
comparator, latch, DAC and the extracted integrator 1, four copies on the patterns 1010, 0101,
1100 and 0011, 10 mV at the comparator) reads the even-order charge of a transition at the
integrator's output as a skew: at ss_cold -10.9 ps with the latch loaded as now (qbuf) and
+22.4 ps with 5 fF more on q (`--at extra_q=5f`), a change of 33 ps, where the dac bench with
5 fF on q and none on qb gave 30, 27 and 26 ps at 1, 10 and 100 mV against 0 balanced. So the
integrator adds nothing to the DAC's own skew: the common-mode pulses of the unequal edges are
not converted. The -10.9 ps that stays is not the DAC's (the dac bench reads 0 ps there):
pattern b swings x1 twice as far as pattern a, so the bench's figure also holds integrator 1's
own even-order curvature, which it does not separate from the transitions.

The model with the sign-off run's ss_cold block table of that circuit, its DAC delays given
that skew (hutchloop/spectrum.py's model_records, 16 phases of the same tone), puts H2 at -92.4
dBc mean for 0 ps, -89.6 for 45 ps and -85.9 for 100 ps; the ideal loop needs about 300 ps for
-78 dBc.

**Cause.** The load on q alone makes q's edges slower than qb's in the NAND latch, and since
dacp follows q and dacn qb, every transition carries the charge of a 27 to 48 ps rise-fall skew,
whatever its direction. The loop's transition density follows the square of the input, so that
charge is a second harmonic, which the model places between -94 and -86 dBc. The rest of the
excess came with the FSM reading the same slow q: with the load kept and the FSM reading a held
copy after done, H2 fell by 5 and 8 dB at the two input phases (-83.7 and -88.7 dBc), within or
near the model's spread with the skew, and SNDR rose to 78.1 and 83.4 dB. The adc_bridge draws
no current, so that part is not the circuit: it is ngspice's solution around an XSPICE input
that crosses its threshold slowly (the event's breakpoint and the steps around it at each q
transition). The balanced run, with the same slow edges on both sides still read by the FSM,
stood between the two.

**Fix.** The latch's q and qb now drive the DAC and one kit buffer each (cells/qbuf.spice): q's
buffer drives the pin and the FSM's input, qb's an equal 50 fF dummy, so q and qb carry equal
loads whatever the pin drives, and the FSM reads a sharp, buffered edge. The pin is rated for
100 fF, and every whole-circuit bench loads it so. The dac bench carries the same loads (qbuf,
5 fF wire estimates on q and qb, the pin at 1 fF and at 100 fF: row dac_skew), so the model's
DAC delays are those of the circuit: 0 ps of skew at ss_cold. On the new circuit the spectra of
doc/spectrum.md lie inside the model's spread at ss_cold (78.4 and 82.3 dB at input phases 0 and
90 deg, H2 -91.6 and -88.5 dBc at 1875 Hz; 79.4 dB and H2 -86.4 dBc at 3125 Hz) and at ss_hot and
ff_hot; at tt the figures lie at the better end of it or just past (section 11 of the datasheet).
Row sndr's tone moved from 7.27 kHz, whose harmonics fall out of the band, to 3.20 kHz, whose
second and third fall in it, so that the model's figure can see an even-order term at all.

**Model.** The model carries the physical part, the DAC's skew, through the dac bench's delays,
now taken with the circuit's loads. Put back into the model, the old circuit's skew moves little:
the sign-off block table of ss_cold from before the change (code 1), given the rise-fall
difference that the dac bench read with 5 fF on q alone (30, 27 and 26 ps at 1, 10 and 100 mV),
gave 80.44 dB in model.sndr_averaged at 3.20 kHz against 79.93 dB with its own 0 ps, and 81.15
against 81.06 dB at 7.27 kHz, both within the eight-record average's own scatter; the new
circuit's table gave 80.44 dB. So the model does not fall where the old transistor records fell,
because most of that fall was the simulator's handling of the slow q at the FSM's input, which
the circuit does not have. What is left of the transistor records is inside the model's spread.
A whole-circuit bench must keep every XSPICE input on a buffered, sharp edge.

## 33. A ramping supply stopped the FSM's co-simulation

**What failed.** With vdd ramped from 0 to 1.62 V over 20 us (benches/startup.sp at ss_cold),
ngspice printed "Error: time reversal (9.966603e-06->9.966536343e-06) in Icarus Shim VPI!"
twice more up to 9.98 us, and the sign-off took the run as failed, although the simulation went
on and calibrated (done 17.09 us after rst_n, code 1 as with a steady supply).

**Cause.** Two in series. First, Icarus starts every input of the co-simulated module at 0
without an event, so the FSM's reset, held low from time zero, was never seen: the flops stay
unknown, and the bridges give the switch gates vdd/2, until the first clock edge reaches the
FSM. With a ramping supply that edge comes only when the clock buffer's swing passes the input
bridge's threshold, near 9.97 us, halfway up the ramp. There the unknown outputs resolve, the
co-simulation posts output and shortens the step, and ngspice, at the steepest point of every
node's rise, rejects a step after d_cosim has already advanced Icarus. d_cosim has no support for
abandoning a step (ngspice's source says so), and the shim reports the backward step as an
error of 67 ps.

**Fix.** The flops' asynchronous reset is a level in silicon. rtl/cal_fsm_cosim.sv, the module
that ngspice now co-simulates, holds cal_fsm's reset high for the first picosecond and then
follows rst_n, so a reset held low from the start falls at 1 ps and the outputs take their reset
values at once, as in silicon. No output then changes during the ramp, and no step is shortened
there. Bench startup runs free of the message at ss_cold and ff_hot with rst_n released 0.1 us
after vdd reaches 1.62 V, and row startup_dc holds it at every corner. The flow and the FSM's
own bench take rtl/cal_fsm.sv alone.

## 34. Drawing integrator 2, the summing network and the reference string

- **refdiv, rpm.2 and met1.2.** Rows of the string stacked on shared guard rings put the rows'
  resistor markers 0.73 um apart (0.84 needed) and the ring's metal-1 sides 0.05 um apart. Fix:
  a row pitch of 12.80 um instead of 12.69, rows drawn without the top strip's contacts, so that
  each row's top tap strip merges into the next row's bottom strip, and the side metal 1 bridged
  across the rows.
- **ota2, m1.2 at xmc3.** A diode strip's lane via sat 0.07 um under the metal-1 bridge to its
  gate and left a notch. Fix: that lane runs at the foot of the strip.
- **ota2, LVS on shortened resistor bodies.** Magic extracts the fixed-width generators as the
  res_high_po_1p41 and _0p35 models, which read higher than the schematic's generic model: Rz
  9.72 kOhm (schematic 9.27) and Rd 45.6 kOhm (39.8) at tt. Shortening the bodies to match failed
  LVS, which holds l within 1%. Fix: the bodies are drawn at the schematic's l; the extraction,
  which the loop simulates, carries Rz 4.8% and Rd 14.5% high (entry 35 gives OTA2's phase
  margins on it). ota1's rd (l = 18) has the same gap, 11% over its schematic value; its rows
  have always run on that extraction.
- **integ2_rc, m1 and m2 spacing in the narrow switches.** One-finger transmission gates of
  w = 0.42 and 0.75 um failed metal-1 and metal-2 spacing: the diffusion is too short for two
  0.32 um via pads a strip, and the gate vias sat under the strips' metal 2. Fix: one narrow
  via a strip at the row's centre, bars 0.55 um above and below, and the gate vias stepped
  sideways (Row.tg_narrow in layout/draw.py, taken for any gate under 0.45 um).
- **sumnet, the head.** An operating point of one w = 2 unit at tt gives 162.33 Ohm/um and a
  200 Ohm head, not the 161 Ohm that the other w = 2 resistors' comments assume; the unit length
  (91.17 um) is set from the measured head. Rs2/Rs1 is 0.50000 on the extraction either way.

## 35. Integrator 2 drawn: tau2 at ss_hot over its limit, and the model's fit of integrator 2

**What failed.** The first sign-off run with integrator 2 extracted (commit ee6d277) read tau2
at +4.67% at ss_hot (limit 4%; +0.52, +1.78 and +1.02% at tt, ss_cold and ff_hot), and the
model bench stopped at ss_hot and ff_hot: "the integrator fit misses its AC transfer by 0.262"
(0.282 at ff_hot; the fit's limit for integrator 2 is 0.25).

**Cause.** tau2 stood 1.5 to 2% over tau1's error at every corner (tau1 +2.65% at ss_hot,
where the bank runs out at code 0). The drawn leaf adds 44 fF of wiring from vga to outp,
which is part of C2, and R2's ten segments a side carry ten heads; with the old schematic the
same bench had put tau2 0.6 to 2.2% under tau1. The fit: integrator 2's transfer x2/x1 near
4.5 MHz, the top of the fitted band, already missed the model's two-pole OTA by 0.233 on the
old schematic at ss_hot; the new OTA2 fingers (0.247), integrator 2's units (0.253) and the
extraction (0.262) each took a little more phase there. The runs were model_integ.sp of the
ss_hot run folder with the blocks swapped between schematic and extraction, fitted by the model
bench's own fit_integrator.

**Fix.** R2 is 2% shorter (ten segments of 59.17 um, 196 kOhm): tau2 in the tau bench reads
-1.64 to +2.37% over the four corners. OTA2's Miller capacitors are 1.15 pF instead of 1.5: the
fit misses by 0.235 at most (ss_hot), and on the extracted leaves OTA2's phase margins are 67.5
deg (differential) and 50.4 deg (CMFB) at ff_hot, their least. 1.0 pF gave a fit of 0.216 but
left the CMFB loop 47.1 deg.

## 36. tau2 over its limit at the largest RC product, where the bank ran out

**What failed.** Fast devices at 1.98 V and 85 C with both passives high (the crossing with the
largest RC product) read tau1 +3.42% and tau2 +4.72% (limit 4%) in the tau bench on the
extracted leaves (commit d70100e, signoff/largest_rc.toml). The search ended at code 0, the
bank's low end. The corner runs had passed: they pair fast devices with low passives, and the
crossing runs of doc/crossings.md predated integrator 2's layout.

**Cause.** Two things. The bank corrects RC products from 0.70 to 1.30 of nominal, but the
kit's spread ran from 0.745 to 1.35, so the largest products ran off the low end and the top
codes went unused. And tau2/tau1 moved from 0.967 to 1.013 with the corner, because R2 and C2
do not track Rin and C1. R2 was drawn at w = 1 um against 2 um for Rin and Rdac, so the
process corners' poly width moved R2/Rin by +-0.6%. C2's 7.75 um units move 1.0% against
C1's 14.27 um units with the MIM corner's edge term.

**Fix.** Rin and Rdac are 38.2 kOhm and R2 189.4 kOhm, 0.955 and 0.947 of their nominal
values, with both banks unchanged, so the spread lands inside the bank's reach. Rin and Rdac
are two segments of w = 1 um and R2 ten of the same width and nearly the same length, so R2/Rin
keeps its head share at every corner. On the extracted leaves, at the four corners and four
crossings, tau1 reads -2.47 to +0.26%, tau2 -2.12 to +1.45% and tau2/tau1 0.981 to 1.019.

Two tries were dropped. R2 and Rin both at w = 2 um gave tau2/tau1 0.988 to 1.031. R2's
poly-to-substrate capacitance, four times that at w = 1, delays integrator 2's current by about
8 ns, and the delay moves with the passives' corner. Integrator 2's bank switches at twice
their width moved tau2/tau1 by +0.1% at every corner and cut none of its spread. The C2 units'
edge term is left: units of C1's size would put 19.5 pF on OTA2's output, against its 50.4 deg
CMFB margin.

## 37. OTA2's CMFB margin at slow devices with low passives

**What failed.** `make crossings` on commit a8e3868 read OTA2's CMFB phase margin at 37.5 deg
at slow devices, 1.62 V, -20 C with both passives low (row ota2_cmfb_pm, limit 45 deg; ota2
bench, extracted leaves). The circuit of commit d70100e gave the same 37.5 deg there, so the
resistors of entry 36 did not cause it. The crossing runs before (doc/crossings.md of
2026-12-22) read 52.0 deg, on integrator 2 from its schematic with OTA2's Miller capacitors at
1.5 pF.

**Cause.** Not yet traced. The CM loop's unity-gain frequency there is 2.18 MHz against 1.54 MHz
at ss_cold, where the passives are high: the low corner shortens the 40 kOhm degeneration of
the CMFB pair and the sense network's 1 MOhm, and OTA2's Miller capacitors went from 1.5 to
1.15 pF for the model's fit of integrator 2 (entry 35).

**Fix.** None yet. The miss stands in signoff/pending (ota2_cmfb_pm_slow_low_rc) and in
doc/crossings.md; the four sign-off corners hold 50.4 deg or more.
