Hutch-Loop ota2_startup: OTA2 leaves the vdd latch in reset
* ----------------------------------------------------------------------------
* ota2_startup.sp  OTA2 start-up from vdd in integrator reset
* ----------------------------------------------------------------------------
* Integrator 2 in reset, as its own cell holds it: the reset gate ties each OTA input to the
* output that its bank returns to, R2 is held at vcm, and every
* node starts at vdd. Without the start-up devices the pair sits off and the
* outputs stay at vdd.

vdd   vdd   0     {vdd}

* -- references and bias ------------------------------------------------------
vcms  svcm  0     0.75
rcm   svcm  vcm   10k
ibias vdd   ibias 10u
rbias vdd   ibias 10meg
xbias ibias vdd 0 ib1 ib2 bias

* -- integrator 2 in reset ----------------------------------------------------
vx1   svx1  0     0.75
vd1   dhi   0     {vdd}
vd0   dlo   0     0
xota  vga vgb outp outn cms vcm ib2 vdd 0 ota2
xrc   svx1 svx1 vga vgb outn outp cms dhi dhi dlo dhi dlo dhi vdd 0 integ2_rc

* -- next stage ---------------------------------------------------------------
xs2p  outp  sp    0 sky130_fd_pr__res_high_po w=2 l=183.8
xs2n  outn  sn    0 sky130_fd_pr__res_high_po w=2 l=183.8
xs1p  sp    svx1  0 sky130_fd_pr__res_high_po w=2 l=368.7
xs1n  sn    svx1  0 sky130_fd_pr__res_high_po w=2 l=368.7
csp   sp    0     0.4p
csn   sn    0     0.4p

* -- settling error -----------------------------------------------------------
berr  err   0     v = max(abs(v(outp) - v(vcm)), abs(v(outn) - v(vcm)))
bcm   cmerr 0     v = (v(outp) + v(outn)) / 2 - v(vcm)

* -- every node at vdd ---------------------------------------------------------
.ic v(outp)={vdd} v(outn)={vdd} v(vga)={vdd} v(vgb)={vdd} v(sp)={vdd} v(sn)={vdd}
.ic v(ibias)={vdd} v(ib1)={vdd} v(ib2)={vdd}
.ic v(xota.xa)={vdd} v(xota.xb)={vdd} v(xota.cs)={vdd}
.ic v(xota.za)={vdd} v(xota.zb)={vdd} v(cms)={vdd} v(xota.vcmfb)={vdd}
.ic v(xota.dc1)={vdd} v(xota.dc2)={vdd} v(xota.ct)={vdd} v(xota.vbn)={vdd}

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
