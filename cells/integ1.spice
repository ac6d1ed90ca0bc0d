* ----------------------------------------------------------------------------
* integ1.spice  first active-RC integrator, OTA and passives
* ----------------------------------------------------------------------------
* x1 = -integral of (u - v FS) / tau1 with tau1 = Rin C1 = 38.2 kOhm x 19.53 pF
* at code 11, 0.955 of 2T (integ1_rc.spice). inp and dacn meet at vga, whose
* bank returns to outp.

.subckt integ1 inp inn dacp dacn outp outn vcm ib d0 d1 d2 d3 d4 rst dsw hold vdd vss
xota vgb vga outp outn cms vcm ib vdd vss ota1
xrc  inp inn dacp dacn vga vgb outp outn cms d0 d1 d2 d3 d4 rst dsw hold vdd vss integ1_rc
.ends integ1
