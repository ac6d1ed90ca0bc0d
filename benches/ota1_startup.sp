Hutch-Loop ota1_startup: OTA1 leaves the vdd latch in reset
* ----------------------------------------------------------------------------
* ota1_startup.sp  OTA1 start-up from vdd in integrator reset
* ----------------------------------------------------------------------------
* Integrator 1 in reset, as its own cell holds it: the reset gate ties each
* OTA input to the output that its bank returns to, the input and DAC
* switches are open, and every node starts at vdd. Without the start-up devices the pair sits off and the
* outputs stay at vdd.

vdd   vdd   0     {vdd}

* -- references and bias ------------------------------------------------------
vcms  svcm  0     0.75
rcm   svcm  vcm   10k
ibias vdd   ibias 10u
rbias vdd   ibias 10meg
xbias ibias vdd 0 ib1 ib2 bias

* -- integrator 1 in reset ----------------------------------------------------
vinh  sin   0     0.75
vdach sdac  0     0.75
vd1   dhi   0     {vdd}
vd0   dlo   0     0
xota  vgb vga outp outn cms vcm ib1 vdd 0 ota1
xrc   sin sin sdac sdac vga vgb outp outn cms dhi dhi dlo dhi dlo dhi dlo dhi vdd 0 integ1_rc

* -- next stage ---------------------------------------------------------------
vg2   svg2  0     0.75
xr2p  outp  svg2  0 sky130_fd_pr__res_high_po w=2 l=1231.3
xr2n  outn  svg2  0 sky130_fd_pr__res_high_po w=2 l=1231.3
xs1p  outn  sp    0 sky130_fd_pr__res_high_po w=2 l=368.7
xs1n  outp  sn    0 sky130_fd_pr__res_high_po w=2 l=368.7
xs2p  sp    svg2  0 sky130_fd_pr__res_high_po w=2 l=183.8
xs2n  sn    svg2  0 sky130_fd_pr__res_high_po w=2 l=183.8
csp   sp    0     0.4p
csn   sn    0     0.4p

* -- settling error -----------------------------------------------------------
berr  err   0     v = max(abs(v(outp) - v(vcm)), abs(v(outn) - v(vcm)))
bcm   cmerr 0     v = (v(outp) + v(outn)) / 2 - v(vcm)

* -- every node at vdd ---------------------------------------------------------
.ic v(outp)={vdd} v(outn)={vdd} v(vga)={vdd} v(vgb)={vdd} v(sp)={vdd} v(sn)={vdd}
.ic v(ibias)={vdd} v(ib1)={vdd} v(ib2)={vdd}
.ic v(xota.xa)={vdd} v(xota.xb)={vdd} v(xota.cs)={vdd}
.ic v(xota.za)={vdd} v(xota.zb)={vdd} v(xota.la)={vdd} v(xota.lb)={vdd}
.ic v(cms)={vdd} v(xota.sc1)={vdd} v(xota.sc2)={vdd} v(xota.ct)={vdd}
.ic v(xota.dc1)={vdd} v(xota.dc2)={vdd} v(xota.vbn)={vdd} v(xota.vbl)={vdd}
.ic v(xota.di)={vdd} v(xota.s1)={vdd} v(xota.s2)={vdd} v(xota.si)={vdd}

.control
save outp outn vcm err cmerr
tran 10n 20u uic
meas tran settle when v(err)=0.02 fall=last
meas tran err_end find v(err) at=20u
meas tran cm_end find v(cmerr) at=20u
let out_cm_err_mv = cm_end * 1e3
* an output still off by 20 mV at the end has not settled: 1e6 says so
if err_end < 0.02
  let settle_us = settle * 1e6
else
  let settle_us = 1e6
end
print out_cm_err_mv settle_us
.endc

.end
