Design review
=============

The plan was read against the specification before any circuit was drawn (DR1 to DR9), read
again once the first circuits existed (R1, R2), and reviewed a second time after the first
whole circuit met its rows on the schematic (DR10 to DR12, R3), a third time once the
specification stood, against transistor spectra (DR13 to DR16), and a fourth time as the rest
of the IP is drawn (DR17, DR19, DR26; DR18 comes with the top, which is not drawn yet). Each finding below is a case
worked through the design that failed, with its severity, the change made, and the run that
shows the fix. Runs are ``signoff sim`` of the named bench at the named corner unless the row
says otherwise. Figures marked *first circuit* are from the schematic before integrator 1 was
drawn; the current figures at every corner are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run that shows the fix
   * - DR1
     - With both integrators inverting and a straight sum, the calibration ramp falls away from
       the tap (code 00000) or the run loop is positive and the integrators rail.
     - fatal
     - Sign table: inp and dacn on vga with C1 to x1p, integrator 2 straight, x1 crossed into
       the summing network; force makes x1p rise.
     - ``dc`` at tt gives averages of +0.5 and -0.5 FS for +-FS/2 (err_pct 0 and 0); ``tau`` at
       tt prints x1p_rise_mv = +193 (first circuit).
   * - DR2
     - Trial bits set on top of the reset code 01011 end at code 7 (tau -8.1%) at tt.
     - fatal
     - The search starts at 10000; 01011 is held only in reset and during the power-up wait.
     - ``fsm`` bench: code 11 at k = 1, 0 at k = 1.40, 31 at k = 0.70, 71 sweep cases at the
       ideal code.
   * - DR3
     - A truncating search leaves the residual in (-1 LSB, 0]: tau1 reaches -5.0% with the other
       terms.
     - major
     - Threshold half a low-end LSB below the ideal ramp (0.2219 V a side).
     - ``tau`` at every corner; ``tau_nom`` (code 11, no calibration) beside it.
   * - DR4
     - Forced DAC current through the reset switch adds I Ron to C1 (+4% tau for 1 kOhm).
     - major
     - A dsw switch in series with Rdac; the window is defined by charge on two rising edges.
     - ``tau`` at every corner.
   * - DR5
     - The single-ended threshold takes x1's common-mode error 1:1; a CMFB offset of 1.5 mV
       sigma puts the 16-sample rows at risk.
     - major
     - Offset budgets for comparator, OTA1 and its CMFB; then the differential threshold of
       DR10.
     - ``tau`` prints x1cm_mv; rows tau1_mismatch and tau2_mismatch (16 samples).
   * - DR6
     - A pfet_01v8 input pair at vcm 0.80 V leaves no tail headroom at 1.8 V.
     - fatal
     - vcm 0.75 V, low-Vt PMOS pair with its bulk on the common source.
     - ``ota1`` at ss_cold prints tail_vds = 0.185 V (at least 0.15).
   * - DR7
     - OTA1 at 110 uA reaches only 10 MHz with its real load.
     - major
     - Charge-defined window; OTA1 loop unity gain of at least 13 MHz within 150 uA.
     - ``ota1`` prints ugf_mhz (13.2 at ff_hot on the extracted leaves); ``dc`` prints
       power_uw.
   * - DR8
     - The summing node's RC with the comparator input adds 3.4 to 7% of T of excess delay.
     - major
     - Rs1/Rs2 = 60/30 kOhm, one excess-delay budget of 6% of T.
     - ``sumrc`` (row sum_rc, at most 2% of T); ``cmp`` prints delay_ns; the model's sndr once
       built.
   * - DR9
     - Noise budgeted at 27 C with nominal resistors reaches 11.3 to 12.7 uV at ss_hot.
     - major
     - Rin = Rdac = 40 kOhm; OTA1 noise within 4.2 uV at ss_hot.
     - ``noise`` at every corner, ss_hot the worst.
   * - R1
     - At power-up with OTA outputs at vdd and integrator 1 in reset, the PMOS pair sits off and
       the search ends at code 31: +95% at ss_cold without start-up devices, +38% with them
       alone (first circuit).
     - fatal
     - Start-up devices in both OTAs, and 24 clock periods of power-up wait before the search.
     - ``ota1_startup`` and ``ota2_startup`` (every node at vdd, limit 9 us, under the 9.375 us
       wait); ``tau_startup`` at every corner.
   * - R2
     - A NAND latch whose outputs reach the DAC through unequal paths gives edges 0.5 ns apart,
       a second harmonic near -74 dBc that neither dc nor the model sees.
     - major
     - dacp and dacn driven from q and qb through identical chains.
     - ``dac`` prints skew_ps: 0.04 at tt, -1.95 at ss_cold (-246 ps with q alone, first
       circuit); the model's skew term once the model is built.
   * - DR10
     - The tau mismatch rows passed with 0.13% left: x1's common-mode error (-7.3 to +2.3 mV
       over 16 samples) moved the single-ended threshold 1:1 (first circuit: tau2 -3.87% at
       sample 1).
     - major
     - Differential threshold: (x1p - x1n) against tapp - tapn, taps symmetric about vcm
       (string units 37/36/36/37).
     - ``tau`` with 16 samples in the clean-clone CI run: tau1 -1.06 to +1.16%, tau2 -1.72 to
       +0.53% (2.28% left at worst; the first circuit left 0.13%).
   * - DR11
     - Taken as pairs (x1p, x1n) and (tapp, tapn), each pair sees 0.45 V and switches fully, so
       the decision follows the tails' mismatch and the search ends at 00000 or 11111 on nearly
       every mismatch sample.
     - fatal
     - Pair A compares x1p with tapp (NMOS), pair B x1n with tapn (PMOS), folded onto shared
       loads; each pair sees a few mV at the decision.
     - ``cmp``: row cmp_trip, the trip point within 1 mV of tapp - tapn with x1's common mode
       10 mV off, 0.47 mV at worst over the corners. Over 16 mismatch samples (row
       cmp_trip_mismatch) it spreads from -2.98 to +1.45 mV: pending, while the tau mismatch
       rows keep 2.28%. In benches/cmp_trip.sp (schematic, clean-clone run of 13453b9: -2.02
       to +5.26 mV) the pairs' static offset is the larger part, and x1's common mode adds up
       to 1.72 mV through the mismatch of the mirrors that set the two tails
       (doc/attempts/cmp_trip_mismatch_4.md).
   * - DR12
     - With the CMFB sense network inside an integrator parent, the OTA rows need a 0 V source in
       the IP (which LVS refuses) or a bench that rebuilds the integrator, so a wrong sense
       resistor would pass them.
     - major
     - Each integrator is an OTA and a leaf integ1_rc or integ2_rc holding the sense network;
       the OTA benches open both loops with Tian probes at the pins between the two leaves.
     - ``ota1`` and ``ota2`` on the cells that the loop simulates; ota1 and integ1_rc pass LVS
       (``signoff run signoff/integ1.toml``).
   * - R3
     - With a 45% duty bench clock of 5 ns edges the dc bench (4 ns maximum step) ended the
       calibration at code 7 at tt (err_pct -0.78). The comparator had decided right (x1p
       12.65 mV above the tap); the solver then flipped its latched outputs in one step at a
       clock breakpoint (outp 0 to 1.49 V with the clock steady high), and the FSM read q = 0.
     - major
     - A whole-circuit bench steps at most 1 ns with a clock of slow edges. Halving the step
       from 1 ns to 0.5 ns left all 160 bits unchanged; 2 ns still changed 6 of them with the
       slow clock. With the 1 ns clock edges of every other row the step is 8 ns, which gave
       the codes of 1 ns steps in every dc and tau run of a sign-off (modulator.inc, step_max).
     - Row tau1_slow_clock (45% and 55% duty, 5 ns edges, tt); row cmp_errors_slow_clock;
       doc/failures.md, entries 17 and 30, have the convergence runs.
   * - R4
     - At the crossing of slow devices with low passives (1.62 V, -20 C), a 28 pF bank behind
       2 um reset gates kept 20 to 27 mV of the last ramp through the half-period reset, and the
       search ended at code 31 with tau1 +5.5%.
     - major
     - Reset gates of 8 um in two fingers (drawn and extracted).
     - ``tau`` at that crossing: code 27, tau1 -0.61%, tau2 -1.88% (doc/crossings.md); row
       tau1_low_rc at the smallest RC product (ff_hot at 1.62 V, -20 C).
   * - DR13
     - At ss_cold two noiseless 4096-bit spectra of the whole circuit (-6 dBFS, 1875 Hz, input
       phases 0 and 90 deg) gave 74.5 and 77.2 dB in the band with H2 at -78.1 and -78.3 dBc,
       under the model's spread over 16 phases and 3 dB over its highest H2. Row sndr (model,
       80.27 dB there) could not see it.
     - major
     - The source was the load on the latch's q alone (DR16, doc/failures.md entry 32): it
       skewed the DAC's transitions by 27 to 48 ps, and the FSM's d_cosim input on the same slow
       q added more in the records. q and qb now carry equal buffers (cells/qbuf.spice); row
       sndr's tone moved to 3.20 kHz, whose second and third harmonics fall in the band.
     - ``make spectrum`` (doc/spectrum.md) on the new circuit: at ss_cold 78.4 and 82.3 dB with
       H2 -91.6 and -88.5 dBc (phases 0 and 90 deg), 79.4 dB and -86.4 dBc at 3125 Hz, inside
       the model's spread; ss_hot and ff_hot inside; tt at or just past its better end.
   * - DR14
     - One 2^15-bit model record moves by 1.5 dB either way with any small change of a
       parameter, so row sndr's single record could not tell 80 dB from 82.
     - minor
     - Row sndr reads the SNDR of the signal and noise powers averaged over eight records, input
       phase and noise seed differing with fixed seeds (model.sndr_averaged); the worst record
       is printed as model.sndr_worst_db.
     - ``model`` at every corner in the sign-off run (README section 3); the fault
       sumnet_rs2_half still fails row sndr.
   * - DR15
     - A 4096-bit record holds 16 bins in the band, and its in-band figure moves by about 3 dB
       over the input phase, so one transistor record against one model record cannot show a
       4 dB model error; a 7 kHz tone puts the second harmonic out of band.
     - minor
     - The spectrum bench (hutchloop/spectrum.py) sets each transistor record against the
       model's lowest and highest over 16 input phases at the code that the run calibrated to,
       with the harmonic levels and the noise in octave bands from 20 to 320 kHz, at 1875 Hz and
       at 3125 Hz (second and third harmonics in band).
     - ``make spectrum``; tests/test_spectrum.py (a known tone with a planted second harmonic, a
       known octave spectrum, garbled and short waves).
   * - DR16
     - q drove the DAC, the FSM's input and the pin, qb the DAC alone; the dac bench loaded both
       with 20 fF, so no row saw that 5 fF more on q gave 27 ps of skew at ss_cold (48 ps in the
       loop), and a pin with tens of fF would give hundreds.
     - major
     - A kit buffer from q drives the pin and the FSM, an equal buffer from qb drives a 50 fF
       dummy; the dac bench carries these loads and the pin at 1 fF and at its rated 100 fF, and
       the model's DAC delays come from it.
     - Row dac_skew at both pin loads and every corner; ``dac_isi`` at ss_cold with and without
       5 fF more on q (doc/failures.md entry 32).
   * - DR17
     - Once sumnet is drawn, the two circuit faults that patch cells/sumnet.spice no longer
       reach the benches, which simulate the extraction of the unpatched layout: the fault that
       moves the model is lost.
     - major
     - Each fault in a drawn leaf is one slip in its SPICE file and its layout script alike,
       built by ``make layout extract``: the kickback capacitors drawn 14.85 um square instead
       of 4.85 (a digit in sumnet's device list and the schematic), and a metal-3 strap left
       across the second unit of each Rs2 (15 kOhm for 30). The patched layouts pass LVS
       against the patched schematic, so the faults are slips a drawing could carry.
     - The faults checks of signoff/hutchloop.toml (rows sum_rc and sndr) and of
       signoff/sumnet.toml (row sum_rc on the extracted leaf) in the sign-off run of README
       section 3, each fault caught; ``signoff run signoff/sumnet.toml --only spec`` on a patched
       copy read sum_rc at 2.85 to 4.48% of T (limit 2%).
   * - DR19
     - OTA2's locked phase-margin rows say "schematic"; once integrator 2 is drawn they run on
       its extraction.
     - minor
     - The lock's text says "its extraction once integrator 2 is drawn", stricter than the
       specification's schematic; ota2 and integ2_rc carry their layout keys in
       signoff/hutchloop.toml, so the ota2 bench opens the loops at the pins between the two
       extracted leaves.
     - ``ota2`` at every corner in the sign-off run (README section 3): ota2_pm and ota2_cmfb_pm
       on the extracted leaves, 67.5 to 76.8 deg and 50.4 to 56.2 deg (least at ff_hot; limits 55
       and 45 deg). OTA2's Miller capacitors went from 1.5 to 1.15 pF for the model's fit of the
       drawn integrator 2 (doc/failures.md entry 35).
   * - DR26
     - Fast devices, 1.98 V, 85 C, passives high: the bank runs out at code 0, tau2 +4.72%.
     - major
     - Rin and Rdac at 0.955, R2 at 0.947 of nominal, from one w = 1 segment.
     - signoff/largest_rc.toml; ``make crossings``.
