Hutch-Loop tau_nom: integrator 1 at the nominal code, before calibration
* ----------------------------------------------------------------------------
* tau_nom.sp  uncalibrated time constant of integrator 1
* ----------------------------------------------------------------------------
.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ2.spice

vdd   vdd   0     {vdd}

* -- references and bias ------------------------------------------------------
vrefp svrp  0     1.20
rrefp svrp  vrefp 10
vrefn svrn  0     0.30
rrefn svrn  vrefn 10
ibias vdd   ibias 10u
rbias vdd   ibias 10meg
xref  vrefp vrefn vcm tapp tapn 0 refdiv
xbias ibias vdd 0 ib1 ib2 bias

* -- input held ---------------------------------------------------------------
vsin  sin   0     0.75
rsinp sin   inp   50
rsinn sin   inn   50

* -- forced DAC ---------------------------------------------------------------
xdac  0 vdd vdd vrefp vrefn dacp dacn vdd 0 dac

* -- window: one period, edges through kit buffers ----------------------------
vwin  swin  0     pwl(0 0 2u 0 2.001u {vdd} 2.390625u {vdd} 2.391625u 0)
xbwin swin  0 0 vdd vdd dsw  sky130_fd_sc_hd__buf_2
vrst  srst  0     pwl(0 {vdd} 2u {vdd} 2.001u 0 3.2u 0 3.201u {vdd})
xbrst srst  0 0 vdd vdd rst  sky130_fd_sc_hd__buf_2

* -- integrator 1 at code 01011, input held -----------------------------------
xint1 inp inn dacp dacn x1p x1n vcm ib1 vdd vdd 0 vdd 0 rst dsw vdd vdd 0 integ1

* -- next stage ---------------------------------------------------------------
xint2 x1p x1n x2p x2n vcm ib2 vdd vdd 0 vdd 0 vdd vdd 0 integ2
xsum  x1p x1n x2p x2n sp sn 0 sumnet
csp   sp    0     0.25p
csn   sn    0     0.25p

.save v(dsw) v(x1p) v(x1n) v(xint1.vga) v(xint1.vgb) v(dacp) v(dacn) v(vcm)

.control
tran 0.5n 3u 0 2n
let vga = v(xint1.vga)
let vgb = v(xint1.vgb)
set wr_singlescale
set wr_vecnames
* 15 digits: wrdata's default 9 digits cannot tell time points under 1 ps
* apart at 200 us
set numdgt=15
wrdata tau_nom_wave.txt dsw x1p x1n vga vgb dacp dacn vcm
.endc
.end
