cmp.sp  comparator delay, decisions, kickback and supply current
* ----------------------------------------------------------------------------
* cmp.sp  Comparator delay, decisions, kickback and supply current
* ----------------------------------------------------------------------------
* Two comparators, each with its own refdiv, cmux, clkbuf and dac load:
*   a  conversion (sel = 0): sp and sn from 20 kOhm at vcm, pair B on vcm
*   b  calibration (sel = 1): x1p and x1n from 20 kOhm, taps from the string
* A third, with stiff inputs and its clock low, gives the preamplifier's lag.
*
* Decisions (first tran): 24 clock periods, 8 each at 50% duty with 1 ns
* edges, at 45% and at 55% duty with 5 ns edges. The overdrive follows
* + + - - + - - + in each, changing half a period before the decision:
* repeats as well as changes, since a comparator that leans on its last
* decision passes a strictly alternating input. Case b's overdrive is
* (x1p - x1n) - (tapp - tapn), from the taps' operating point.
*
* The trip point in the calibration connection, which the mismatch samples
* judge, is benches/cmp_trip.sp: a bench of its own, so that the samples run
* one comparator and its search alone.

.param period    = 390.625n
.param overdrive = 1m
.param tdelay    = 10n

* -- supplies (case a's own, so that its current can be read) ------------------
vdd      vdd    0  {vdd}
vddclk_a vclk_a 0  {vdd}
vddcmp_a vcmp_a 0  {vdd}
vdddac_a vdac_a 0  {vdd}
vddmux_a vmux_a 0  {vdd}

* -- references and dac loads --------------------------------------------------
vrefp    refp   0  1.2
vrefn    refn   0  0.3
rrefp    refp   vrefp  10
rrefn    refn   vrefn  10
vvg      vg     0  0.75
rvg      vg     vgx    10
vsel0    sel0   0  0
vsel1    sel1   0  {vdd}
vforce   force  0  0

* -- bench clock: 50 Ohm; 8 periods each of the three shapes -------------------
* 1 ns edges at 50% duty, then 5 ns edges at 45% and at 55% (high time
* between the edges' midpoints). The selector switches while all three are
* low.
vck50    ck50   0  pulse(0 {vdd} {tdelay} 1n 1n {0.50*period-1n} {period})
vck45    ck45   0  pulse(0 {vdd} {tdelay-2n} 5n 5n {0.45*period-5n} {period})
vck55    ck55   0  pulse(0 {vdd} {tdelay-2n} 5n 5n {0.55*period-5n} {period})
bck      ck     0  v = time < ({tdelay+7.75*period}) ? v(ck50) :
+                       (time < ({tdelay+15.75*period}) ? v(ck45) : v(ck55))

* -- overdrive pattern: +-1, changing half a period before each decision ------
vpat     pat    0  pwl(0 1 {tdelay+1.5*period} 1 {tdelay+1.5*period+1n} -1 {tdelay+3.5*period} -1
+                      {tdelay+3.5*period+1n} 1 {tdelay+4.5*period} 1 {tdelay+4.5*period+1n} -1
+                      {tdelay+6.5*period} -1 {tdelay+6.5*period+1n} 1 {8*period} 1) r=0

* -- operating-point levels, set from the first op in the control block -----
vcm_a    lcm_a  0  0.75
vtp_b    ltp_b  0  0.9719
vtn_b    ltn_b  0  0.5281

* -- case a: conversion --------------------------------------------------------
rck_a    ck     clkin_a 50
xclk_a   clkin_a clk_a clkb_a vclk_a 0  clkbuf
cclk_a   clk_a  0  100f
xref_a   vrefp vrefn vcm_a tapp_a tapn_a 0  refdiv
bsp_a    srcp_a 0  v = v(lcm_a) + v(pat)*({overdrive/2})
bsn_a    srcn_a 0  v = v(lcm_a) - v(pat)*({overdrive/2})
rsp_a    srcp_a sp_a 20k
rsn_a    srcn_a sn_a 20k
xmux_a   sp_a sn_a vg vg vcm_a tapp_a tapn_a sel0 ap_a an_a bp_a bn_a vmux_a 0  cmux
xcmp_a   ap_a an_a bp_a bn_a clk_a q_a qb_a vcmp_a 0  cmp
cq_a     q_a    0  20f
cqb_a    qb_a   0  20f
xdac_a   q_a qb_a force vrefp vrefn dacp_a dacn_a vdac_a 0  dac
xrp_a    dacp_a vgx 0  sky130_fd_pr__res_high_po w=1.41 l=164.4
xrn_a    dacn_a vgx 0  sky130_fd_pr__res_high_po w=1.41 l=164.4

* -- case b: calibration decisions ---------------------------------------------
rck_b    ck     clkin_b 50
xclk_b   clkin_b clk_b clkb_b vdd 0  clkbuf
cclk_b   clk_b  0  100f
xref_b   vrefp vrefn vcm_b tapp_b tapn_b 0  refdiv
bxp_b    srcp_b 0  v = v(ltp_b) + v(pat)*({overdrive/2})
bxn_b    srcn_b 0  v = v(ltn_b) - v(pat)*({overdrive/2})
rxp_b    srcp_b x1p_b 20k
rxn_b    srcn_b x1n_b 20k
xmux_b   vg vg x1p_b x1n_b vcm_b tapp_b tapn_b sel1 ap_b an_b bp_b bn_b vdd 0  cmux
xcmp_b   ap_b an_b bp_b bn_b clk_b q_b qb_b vdd 0  cmp
cq_b     q_b    0  20f
cqb_b    qb_b   0  20f
xdac_b   q_b qb_b force vrefp vrefn dacp_b dacn_b vdd 0  dac
xrp_b    dacp_b vgx 0  sky130_fd_pr__res_high_po w=1.41 l=164.4
xrn_b    dacn_b vgx 0  sky130_fd_pr__res_high_po w=1.41 l=164.4

* -- preamplifier lag: a 2 mV step (1 ns edges) at stiff inputs, clock low ------
vsp_l    sp_l   0  pulse(0.749 0.751 99.5n 1n 1n 1u 2u)
vsn_l    sn_l   0  pulse(0.751 0.749 99.5n 1n 1n 1u 2u)
xmux_l   sp_l sn_l vg vg vcm_a tapp_a tapn_a sel0 ap_l an_l bp_l bn_l vdd 0  cmux
xcmp_l   ap_l an_l bp_l bn_l 0 q_l qb_l vdd 0  cmp

.control
* 1 mV decisions need a tolerance well under 1 mV: at the default reltol
* every decision at ff_hot came out inverted
option reltol=1e-4
* The sparse solver, not KLU, as in cmp_trip.sp: with KLU that bench's
* operating point failed at ss_cold
option sparse

* -- operating point: the taps and vcm that the sources refer to ---------------
op
let v_cm_a = v(vcm_a)
let v_tp_b = v(tapp_b)
let v_tn_b = v(tapn_b)
alter vcm_a dc = $&v_cm_a
alter vtp_b dc = $&v_tp_b
alter vtn_b dc = $&v_tn_b

* -- decisions -------------------------------------------------------------------
save v(vdd) v(clk_a) v(q_a) v(qb_a) v(sp_a) v(srcp_a) v(clk_b) v(q_b) v(qb_b) v(x1p_b) v(srcp_b)
+ v(xcmp_l.pa) v(xcmp_l.pb) i(vddclk_a) i(vddcmp_a) i(vdddac_a) i(vddmux_a)
* Steps of at most 0.5 ns: with the preamplifier's gain ahead of the latch,
* runs at 0.25 ns gave the same decisions and delays within 2 ps (the bare
* StrongARM once needed 0.05 ns).
tran 0.5n 9.4u 0 0.5n

let vh      = v(vdd)[0]/2
let period  = 390.625e-9
compose pattern values 1 1 0 0 1 0 0 1
let wrong   = vector(2)*0
let worst   = 0
foreach c a b
  let k = 0
  let last = 0
  while k lt 24
    let kk = k + 1
    meas tran tc when v(clk_$c)=$&vh rise=$&kk
    let tsample = tc + period/2 - 10e-9
    meas tran vq find v(q_$c) at=$&tsample
    let want = pattern[k - 8*floor(k/8)]
    let got  = vq gt vh
    if got ne want
      if k lt 8
        let wrong[0] = wrong[0] + 1
      else
        let wrong[1] = wrong[1] + 1
      end
    end
    if got eq want and want ne last
      meas tran tq  when v(q_$c)=$&vh cross=1 td=$&tc
      meas tran tqb when v(qb_$c)=$&vh cross=1 td=$&tc
      let late = tq
      if tqb gt tq
        let late = tqb
      end
      if late - tc gt worst
        let worst = late - tc
      end
    end
    let last = got
    let k = k + 1
  end
end

* -- kickback on the summing node and the calibration path ---------------------
let kick_a = vecmax(abs(v(sp_a) - v(srcp_a)))
let kick_b = vecmax(abs(v(x1p_b) - v(srcp_b)))

* -- preamplifier lag: its output's zero crossing after the input's -------------
* the time by which a decision follows a change of the input's sign
let vpre = v(xcmp_l.pb) - v(xcmp_l.pa)
meas tran t50 when vpre=0 cross=1 td=99n

* -- supply current over four periods at 50% duty (case a) ---------------------
meas tran iclk avg i(vddclk_a) from=1.171875e-6 to=2.734375e-6
meas tran icmp avg i(vddcmp_a) from=1.171875e-6 to=2.734375e-6
meas tran idac avg i(vdddac_a) from=1.171875e-6 to=2.734375e-6
meas tran imux avg i(vddmux_a) from=1.171875e-6 to=2.734375e-6

let delay_ns          = worst*1e9
let errors            = wrong[0]
let errors_slow_clock = wrong[1]
let lag_ns            = (t50 - 100e-9)*1e9
let kick_mv           = kick_a*1e3
let kick_tap_mv       = kick_b*1e3
let idd_clkbuf_ua     = -iclk*1e6
let idd_cmp_ua        = -icmp*1e6
let idd_dac_ua        = -idac*1e6
let idd_cmux_na       = -imux*1e9
print delay_ns errors errors_slow_clock lag_ns kick_mv kick_tap_mv
print idd_clkbuf_ua idd_cmp_ua idd_dac_ua idd_cmux_na

.endc

.end
