Hutch-Loop model_integ: both integrators' transfers and DC sweeps at one code
* ----------------------------------------------------------------------------
* model_integ.sp  block simulations of the loop model: integrators
* ----------------------------------------------------------------------------
* Integrator 1 converts (reset off, DAC path on) at the code c4..c0 that the
* model bench sets from its calibration, with integrator 2, the summing
* network and the comparator's inputs as its load, as in the loop. A
* noiseless resistor from each virtual ground to its output gives the op a DC
* path: 1 TOhm for the AC runs (a pole near 0.01 Hz), then Rin and R2, so that
* the DC sweeps hold each OTA at a known output and read the input that
* holds it.
*   ac_in.txt   x1, x2 and the summing node's two halves from the input
*               (u: the sources ahead of 50 Ohm)
*   ac_dac.txt  x1/d from the DAC sources (10 Ohm)
*   dc_sweep.txt x1, the OTA1 input (vgb - vga), x2, the OTA2 input
.param c0=1 c1=1 c2=0 c3=1 c4=0
.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ2.spice
.param rf1=1e12 rf2=1e12

vdd   vdd   0     {vdd}

* -- references and bias, as in the loop -------------------------------------
vrefp svrp  0     1.20
rrefp svrp  vrefp 10
vrefn svrn  0     0.30
rrefn svrn  vrefn 10
ibias vdd   ibias 10u
rbias vdd   ibias 10meg
xref  vrefp vrefn vcm tapp tapn 0 refdiv
xbias ibias vdd 0 ib1 ib2 bias

* -- code ----------------------------------------------------------------------
vc0   d0    0     {c0*vdd}
vc1   d1    0     {c1*vdd}
vc2   d2    0     {c2*vdd}
vc3   d3    0     {c3*vdd}
vc4   d4    0     {c4*vdd}

* -- input u (differential) from 50 Ohm, DAC drive d from 10 Ohm ----------------
vmid  mid   0     0.75
vud   ud    0     dc 0 ac 0
esinp sinp  mid   ud 0 0.5
esinn sinn  mid   ud 0 -0.5
rsinp sinp  inp   50
rsinn sinn  inn   50
vdd_  dd    0     dc 0 ac 0
edacp sdacp mid   dd 0 0.5
edacn sdacn mid   dd 0 -0.5
rdacp sdacp dacp  10
rdacn sdacn dacn  10

* -- integrators, summing node and comparator inputs --------------------------------
xint1 inp inn dacp dacn x1p x1n vcm ib1 d0 d1 d2 d3 d4 0 vdd 0 vdd 0 integ1
xint2 x1p x1n x2p x2n vcm ib2 d0 d1 d2 d3 d4 0 vdd 0 integ2
rf1a  xint1.vga x1p {rf1} noisy=0
rf1b  xint1.vgb x1n {rf1} noisy=0
rf2a  xint2.vga x2p {rf2} noisy=0
rf2b  xint2.vgb x2n {rf2} noisy=0
* The model takes each OTA's output as a voltage source, and the summing
* network as loads on each; so here each integrator's output meets the
* network with the other's end held at 0.75 V, which the transfers read
* without the other integrator's signal fed back through it.
xsum  x1p x1n mid mid sp sn 0 sumnet
xsum2 mid mid x2p x2n sp2 sn2 0 sumnet
vsel  sel   0     0
xmux  sp sn x1p x1n vcm tapp tapn sel ap an bp bn vdd 0 cmux
vclk  clk   0     0
xcmp  ap an bp bn clk q qb vdd 0 cmp

.control
set wr_singlescale
set wr_vecnames
* 15 digits: wrdata's default 9 digits cannot tell time points under 1 ps
* apart at 200 us
set numdgt=15

* -- transfers from the input ---------------------------------------------------
alter vud acmag = 1
ac dec 20 100 100meg
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let x1_re = real(x1)
let x1_im = imag(x1)
let x2_re = real(x2)
let x2_im = imag(x2)
let s1 = v(sp) - v(sn)
let s2 = v(sp2) - v(sn2)
let s1_re = real(s1)
let s1_im = imag(s1)
let s2_re = real(s2)
let s2_im = imag(s2)
wrdata ac_in.txt x1_re x1_im x2_re x2_im s1_re s1_im s2_re s2_im

* -- transfer from the DAC ------------------------------------------------------
alter vud acmag = 0
alter vdd_ acmag = 1
ac dec 20 100 100meg
let x1 = v(x1p) - v(x1n)
let x1_re = real(x1)
let x1_im = imag(x1)
wrdata ac_dac.txt x1_re x1_im

* -- DC sweeps: integrator 1 at gain -1, integrator 2 at gain -1 after it ---------
alter rf1a = 38.2e3
alter rf1b = 38.2e3
alter rf2a = 189.4e3
alter rf2b = 189.4e3
dc vud -0.9 0.9 0.02
let x1 = v(x1p) - v(x1n)
let g1 = v(xint1.vgb) - v(xint1.vga)
let x2 = v(x2p) - v(x2n)
let g2 = v(xint2.vgb) - v(xint2.vga)
wrdata dc_sweep.txt x1 g1 x2 g2
.endc
.end
