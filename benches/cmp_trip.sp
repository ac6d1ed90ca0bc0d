cmp_trip.sp  comparator trip point in the calibration connection
* ----------------------------------------------------------------------------
* cmp_trip.sp  Comparator trip point in the calibration connection
* ----------------------------------------------------------------------------
* One comparator with its own refdiv, cmux (sel = 1), clkbuf and dac load:
* pair A takes x1p against tapp and pair B x1n against tapn, x1p and x1n
* from 20 kOhm, as in integrator 1's calibration ramp. The rows cmp_trip and
* cmp_trip_mismatch read this bench; benches/cmp.sp holds the decisions,
* delay, kickback and currents, which need no mismatch samples.
*
* A search of 11 trials, each a clocked decision, moves x1p - x1n by 4, 2,
* 1 ... mV (the last step 3.9 uV), up after a 0 and down after a 1, within
* 8 mV of the nominal tap difference. Each trial follows a preset decision at
* +10 mV or at -10 mV, so the last decision before every trial is known; the
* search runs with both presets and with x1's common mode 10 mV above and
* below vcm. trip_err_mv is the worst of the four, less (tapp - tapn). A
* comparator whose decision does not follow the input (pairs taking x1p
* against x1n and tapp against tapn) ends at an end of the range: 8 mV.

.param period = 390.625n
.param tdelay = 10n

* -- references, dac load and selector -----------------------------------------
vdd      vdd    0  {vdd}
vrefp    refp   0  1.2
vrefn    refn   0  0.3
rrefp    refp   vrefp  10
rrefn    refn   vrefn  10
vvg      vg     0  0.75
rvg      vg     vgx    10
vsel1    sel1   0  {vdd}
vforce   force  0  0

* -- bench clock: 50 Ohm, 1 ns edges, 50% duty ---------------------------------
vck      ck     0  pulse(0 {vdd} {tdelay} 1n 1n {0.50*period-1n} {period})

* -- the search ----------------------------------------------------------------
* dd holds x1p - x1n: after each trial decision a 40 ns window adds
* 4 mV/2^k up after a 0 and down after a 1. 1e15 Ohm gives the op a DC path
* and leaks under 1e-8 V over a search. pre sets the preset decisions, ps
* their sign and dcm x1's common-mode offset.
vcm_b    lcm_b  0  0.75
vdcm     dcm    0  0.01
vps      ps     0  1
vpre     pre    0  pulse(0 10m {tdelay+0.5*period} 1n 1n {0.5*period+19n} {2*period})
vwin     win    0  pulse(0 1 {tdelay+2*period+19.5n} 1n 1n 39n {2*period})
cdd      dd     0  1p
rdd      dd     0  1e15
.ic v(dd)=0.443836
bup      0 dd   i = 1p*4m*pow(0.5, floor((time - ({tdelay+2*period}))/({2*period})))
+                   *(1 - 2*v(q_b)/({vdd}))*v(win)/40n
bxp_b    srcp_b 0  v = v(lcm_b) + v(dcm) + (v(dd) + v(ps)*v(pre))/2
bxn_b    srcn_b 0  v = v(lcm_b) + v(dcm) - (v(dd) + v(ps)*v(pre))/2

* -- the comparator in the calibration connection -------------------------------
rck_b    ck     clkin_b 50
xclk_b   clkin_b clk_b clkb_b vdd 0  clkbuf
cclk_b   clk_b  0  100f
xref_b   vrefp vrefn vcm_b tapp_b tapn_b 0  refdiv
rxp_b    srcp_b x1p_b 20k
rxn_b    srcn_b x1n_b 20k
xmux_b   vg vg x1p_b x1n_b vcm_b tapp_b tapn_b sel1 ap_b an_b bp_b bn_b vdd 0  cmux
xcmp_b   ap_b an_b bp_b bn_b clk_b q_b qb_b vdd 0  cmp
cq_b     q_b    0  20f
cqb_b    qb_b   0  20f
xdac_b   q_b qb_b force vrefp vrefn dacp_b dacn_b vdd 0  dac
xrp_b    dacp_b vgx 0  sky130_fd_pr__res_high_po w=1.41 l=164.4
xrn_b    dacn_b vgx 0  sky130_fd_pr__res_high_po w=1.41 l=164.4

.control
* 1 mV decisions need a tolerance well under 1 mV: at the default reltol
* every decision at ff_hot came out inverted
option reltol=1e-4
* The sparse solver, not KLU: with KLU the trip search's operating point at
* ss_cold failed gmin and source stepping, and its fallback started the
* search 104 mV off
option sparse

* -- operating point: vcm and the taps that the search refers to ----------------
op
let v_cm_b = v(vcm_b)
let taps_b = v(tapp_b) - v(tapn_b)
set taps_b = $&taps_b
alter vcm_b dc = $&v_cm_b

* Steps of at most 4 ns, as in the whole-circuit benches with 1 ns clock
* edges: searches at 4 ns, 1 ns and 0.05 ns agreed to within 1 uV at tt, and
* at 4 ns and 1 ns within 8 uV at ss_cold. Each tran starts a new plot, so the
* worst error so far is kept in a control variable. The last window closes
* 22 periods and 61 ns after the first rising edge (8.665 us).
save v(dd)
set trip_err = 0
foreach cm 0.01 -0.01
  alter vdcm dc = $cm
  foreach pre 1 -1
    alter vps dc = $pre
    tran 0.5n 8.7u 0 4n
    meas tran dfin find v(dd) at=8.69u
    let err  = dfin - $taps_b
    let prev = $trip_err
    echo "trip search: common mode $cm, preset $pre: $&err"
    if abs(err) gt abs(prev)
      set trip_err = $&err
    end
  end
end
let trip_err_mv = $trip_err*1e3
print trip_err_mv
.endc

.end
