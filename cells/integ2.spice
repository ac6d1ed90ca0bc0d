* ----------------------------------------------------------------------------
* integ2.spice  second active-RC integrator, OTA and passives
* ----------------------------------------------------------------------------
* x2 = -integral of x1 / tau2, tau2 = R2 C2 = 189.4 kOhm x 5.859 pF
* at code 11, 0.947 of 3T (integ2_rc.spice).

.subckt integ2 inp inn outp outn vcm ib d0 d1 d2 d3 d4 rst vdd vss
xota vgb vga outp outn cms vcm ib vdd vss ota2
xrc  inp inn vga vgb outp outn cms d0 d1 d2 d3 d4 rst vdd vss integ2_rc
.ends integ2
