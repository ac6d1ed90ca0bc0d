* ----------------------------------------------------------------------------
* tau_probe.inc  verify-window waves for the tau post script
* ----------------------------------------------------------------------------

.save v(xdut.clk) v(xdut.dsw) v(xdut.rst2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.xint1.vga) v(xdut.xint1.vgb) v(xdut.xint2.vga) v(xdut.xint2.vgb)
+ v(xdut.dacp) v(xdut.dacn) v(xdut.vcm) v(done)
+ v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4)

.control
* The verify window (integrator 2 released) ends 44 periods after rst_n, at
* 17.78 us; two more periods close the run
tran 0.5n 18.5u 0 $&step_max

let clk  = v(xdut.clk)
let dsw  = v(xdut.dsw)
let rst2 = v(xdut.rst2)
let x1p  = v(xdut.x1p)
let x1n  = v(xdut.x1n)
let x2p  = v(xdut.x2p)
let x2n  = v(xdut.x2n)
let vga  = v(xdut.xint1.vga)
let vgb  = v(xdut.xint1.vgb)
let vg2a = v(xdut.xint2.vga)
let vg2b = v(xdut.xint2.vgb)
let dacp = v(xdut.dacp)
let dacn = v(xdut.dacn)
let vcm  = v(xdut.vcm)
let code0 = v(xdut.code0)
let code1 = v(xdut.code1)
let code2 = v(xdut.code2)
let code3 = v(xdut.code3)
let code4 = v(xdut.code4)
set wr_singlescale
set wr_vecnames
* 15 digits: wrdata's default 9 digits cannot tell time points under 1 ps
* apart at 200 us
set numdgt=15
wrdata tau_wave.txt dsw x1p x1n vga vgb dacp dacn vcm rst2 x2p x2n vg2a vg2b clk code0 code1 code2 code3 code4
.endc
