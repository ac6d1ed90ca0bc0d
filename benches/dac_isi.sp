Hutch-Loop dac_isi: feedback charge per bit transition into integrator 1
* ----------------------------------------------------------------------------
* dac_isi.sp  even-order charge of the feedback path, per bit transition
* ----------------------------------------------------------------------------
* Four copies of the feedback path (comparator, latch, DAC, integrator 1 at
* the code c4..c0, input held at 0.75 V) each read a bit pattern at the
* comparator: a = 1010..., ai = 0101..., b = 1100..., bi = 0011.... Through an
* ideal path x1(a) + x1(ai) = 0 and x1(b) + x1(bi) = 0, the integrator's leak
* included, since each pair's swings are mirror images. What the sums keep
* is even order, and a holds twice the transitions of b, so their difference
* is the charge that each transition carries whatever its direction: the
* model's rise-fall skew (hutchloop/isi.py). q and qb carry the loads that
* they have in the whole circuit, the q pin at its rated 100 fF; extra_q
* adds a load on q alone, as the pin's load was before qbuf.
.param period=390.625n overdrive=10m cm=0.75 q_load=100f extra_q=1a
.param c0=1 c1=1 c2=0 c3=1 c4=0
.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ2.spice

vdd   vdd   0     {vdd}

* -- bench clock from 50 Ohm a copy, 1 ns edges --------------------------------
vclk  sclk  0     pulse(0 {vdd} 0 1n 1n {period/2 - 1n} {period})

* -- integrator 1's reset: released on the falling edge after five periods ----
vrst  srst  0     pwl(0 {vdd} {5.5*period} {vdd} {5.5*period + 1n} 0)

* -- patterns: the sign of the comparator's input, changed on falling edges ---
vpa   pata  0     pulse(-1 1 {period/2} 1n 1n {period - 1n} {2*period})
vpai  patai 0     pulse(1 -1 {period/2} 1n 1n {period - 1n} {2*period})
vpb   patb  0     pulse(-1 1 {period/2} 1n 1n {2*period - 1n} {4*period})
vpbi  patbi 0     pulse(1 -1 {period/2} 1n 1n {2*period - 1n} {4*period})

* -- one copy: its own references, bias, clock buffer, comparator, DAC -------
.subckt isi_path pat sclk srst x1p x1n q qb dacp dacn vdd
vrefp svrp  0     1.20
rrefp svrp  vrefp 10
vrefn svrn  0     0.30
rrefn svrn  vrefn 10
ibias vdd   ibias 10u
rbias vdd   ibias 10meg
xref  vrefp vrefn vcm tapp tapn 0 refdiv
xbias ibias vdd 0 ib1 ib2 bias

rclk  sclk  clkin 50
xclk  clkin clk clkb vdd 0 clkbuf
cwck  clk   0     50f

* comparator inputs from 20 kOhm, as the summing node; its second pair at vcm
bap   sap   0     v = {cm} + {overdrive/2}*v(pat)
ban   san   0     v = {cm} - {overdrive/2}*v(pat)
rap   sap   ap    20k
ran   san   an    20k
xcmp  ap an vcm vcm clk q qb vdd 0 cmp
xqbuf q qb qout vdd 0 qbuf
cwq   q     0     5f
cwqb  qb    0     5f
cqout qout  0     {q_load}
cxq   q     0     {extra_q}
xdac  q qb 0 vrefp vrefn dacp dacn vdd 0 dac
cwdp  dacp  0     30f
cwdn  dacn  0     30f

* integrator 1 converting, its input held; integrator 2 in reset as its load
vsin  sin   0     0.75
rsinp sin   inp   50
rsinn sin   inn   50
xbrst srst  0 0 vdd vdd rst sky130_fd_sc_hd__buf_4
xint1 inp inn dacp dacn x1p x1n vcm ib1 d0 d1 d2 d3 d4 rst vdd 0 vdd 0 integ1
vc0   d0    0     {c0*vdd}
vc1   d1    0     {c1*vdd}
vc2   d2    0     {c2*vdd}
vc3   d3    0     {c3*vdd}
vc4   d4    0     {c4*vdd}
xint2 x1p x1n x2p x2n vcm ib2 d0 d1 d2 d3 d4 vdd vdd 0 integ2
xsum  x1p x1n x2p x2n sp sn 0 sumnet
csp   sp    0     0.25p
csn   sn    0     0.25p
cwx1p x1p   0     40f
cwx1n x1n   0     40f
.ends isi_path

xa    pata  sclk srst x1p_a  x1n_a  q_a  qb_a  dacp_a  dacn_a  vdd isi_path
xai   patai sclk srst x1p_ai x1n_ai q_ai qb_ai dacp_ai dacn_ai vdd isi_path
xb    patb  sclk srst x1p_b  x1n_b  q_b  qb_b  dacp_b  dacn_b  vdd isi_path
xbi   patbi sclk srst x1p_bi x1n_bi q_bi qb_bi dacp_bi dacn_bi vdd isi_path

.save v(sclk) v(x1p_a) v(x1n_a) v(x1p_ai) v(x1n_ai) v(x1p_b) v(x1n_b) v(x1p_bi) v(x1n_bi)
+ v(q_a) v(q_ai) v(q_b) v(q_bi) v(qb_a) v(qb_b) v(dacp_a) v(dacn_a) v(dacp_b) v(dacn_b)

.control
* the measure ends on the falling edge 32 periods after the release
let tstop = 38*390.625e-9
tran 0.1n $&tstop 0 0.5n
let x1_a  = v(x1p_a)  - v(x1n_a)
let x1_ai = v(x1p_ai) - v(x1n_ai)
let x1_b  = v(x1p_b)  - v(x1n_b)
let x1_bi = v(x1p_bi) - v(x1n_bi)
let clk = v(sclk)
let q_a = v(q_a)
let q_ai = v(q_ai)
let q_b = v(q_b)
let q_bi = v(q_bi)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata dac_isi_wave.txt clk x1_a x1_ai x1_b x1_bi q_a q_ai q_b q_bi
.endc
.end
