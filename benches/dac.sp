dac.sp  feedback DAC delay, skew and on-resistance
* ----------------------------------------------------------------------------
* dac.sp  DAC delay, rising-falling skew and on-resistance
* ----------------------------------------------------------------------------
* The comparator toggles every cycle (+-5 mV at 0.75 V from 20 kOhm, its
* second pair at vcm as in conversion) and drives the DAC into Rdac =
* 38.2 kOhm a side to 0.75 V. Each side has its own 0.75 V source so that its
* current can be read.

.param period    = 390.625n
.param overdrive = 10m
.param cm        = 0.75
.param tdelay    = 10n
.param q_load    = 100f

* -- supplies ------------------------------------------------------------------
vdd      vdd    0  {vdd}
vddclk   vclk   0  {vdd}
vddcmp   vcmp   0  {vdd}
vdddac   vdac   0  {vdd}

* -- references: 10 Ohm sources ------------------------------------------------
vrefp    refp   0  1.2
vrefn    refn   0  0.3
rrefp    refp   vrefp  10
rrefn    refn   vrefn  10

* -- virtual ground, one source a side -----------------------------------------
vvgp     vgp    0  0.75
vvgn     vgn    0  0.75

* -- bench clock: 50 Ohm, 1 ns edges -------------------------------------------
vck      ck     0  pulse(0 {vdd} {tdelay} 1n 1n {period/2-1n} {period})
rck      ck     clkin 50

* -- comparator inputs: 20 kOhm sources, sign toggles on the falling edge ------
vip      srcp   0  pulse({cm+overdrive/2} {cm-overdrive/2} {tdelay+period/2} 1n 1n {period-1n} {2*period})
vin      srcn   0  pulse({cm-overdrive/2} {cm+overdrive/2} {tdelay+period/2} 1n 1n {period-1n} {2*period})
rip      srcp   inp 20k
rin      srcn   inn 20k
vvcm     vcm    0  {cm}
vforce   force  0  0

* -- clock, comparator and DAC -------------------------------------------------
xclk     clkin clk clkb vclk 0  clkbuf
cclk     clk   0  100f
xcmp     inp inn vcm vcm clk q qb vcmp 0  cmp
* the latch's loads in the whole circuit: the output buffer and its mirror,
* wire estimates, and the q pin at its largest rated load
xqbuf    q qb qout vdd 0  qbuf
cwq      q     0  5f
cwqb     qb    0  5f
cqout    qout  0  {q_load}
xdac     q qb force vrefp vrefn dacp dacn vdac 0  dac
xrp      dacp  vgp 0  sky130_fd_pr__res_high_po w=1.41 l=164.4
xrn      dacn  vgn 0  sky130_fd_pr__res_high_po w=1.41 l=164.4

.control
* at the default reltol the edge search lost a transition at ff_hot
option reltol=1e-4
save v(vdd) v(clk) v(q) v(dacp) v(dacn) v(vrefp) v(vrefn) i(vvgp) i(vvgn) i(vdddac) i(vrefp) i(vrefn)
tran 0.1n 3.15u 0 0.1n

let vh     = v(vdd)[0]/2
let period = 390.625e-9
let vdiff  = v(dacp) - v(dacn)
let ip     = abs(i(vvgp))
let in     = abs(i(vvgn))

* -- zero crossing of dacp - dacn after each clock edge ------------------------
* Decision 0 starts from the defined latch state; decisions 1 to 7 are used.
let rise_sum = 0
let rise_n   = 0
let fall_sum = 0
let fall_n   = 0
let ron      = 0
let k        = 1
while k lt 8
  let kk = k + 1
  meas tran tc when v(clk)=$&vh rise=$&kk
  meas tran tz when vdiff=0 cross=1 td=$&tc
  let settled = tc + period - 5e-9
  meas tran vp  find v(dacp)  at=$&settled
  meas tran vn  find v(dacn)  at=$&settled
  meas tran vrp find v(vrefp) at=$&settled
  meas tran vrn find v(vrefn) at=$&settled
  meas tran cp  find ip       at=$&settled
  meas tran cn  find in       at=$&settled
  if vp gt vn
    let rise_sum = rise_sum + tz - tc
    let rise_n   = rise_n + 1
    let r_pmos   = (vrp - vp)/cp
    let r_nmos   = (vn - vrn)/cn
  else
    let fall_sum = fall_sum + tz - tc
    let fall_n   = fall_n + 1
    let r_pmos   = (vrp - vn)/cn
    let r_nmos   = (vp - vrn)/cp
  end
  if r_pmos gt ron
    let ron = r_pmos
  end
  if r_nmos gt ron
    let ron = r_nmos
  end
  let k = k + 1
end
let rise_delay = rise_sum/rise_n
let fall_delay = fall_sum/fall_n
let delay_max  = rise_delay
if fall_delay gt rise_delay
  let delay_max = fall_delay
end

* -- supply and reference current over four periods ----------------------------
let tfrom = 4*period
let tto   = 8*period
meas tran idac avg i(vdddac) from=$&tfrom to=$&tto
meas tran iref avg i(vrefp)  from=$&tfrom to=$&tto

let skew_ps     = floor((rise_delay - fall_delay)*1e14 + 0.5)/100
let delay_ns    = delay_max*1e9
let ron_ohm     = ron
let idd_dac_ua  = -idac*1e6
let iref_dac_ua = -iref*1e6
print skew_ps delay_ns ron_ohm idd_dac_ua iref_dac_ua rise_n fall_n
.endc

.end
