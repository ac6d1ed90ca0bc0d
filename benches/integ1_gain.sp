Hutch-Loop integ1_gain: OTA1 DC gain in the drawn integrator
* ----------------------------------------------------------------------------
* integ1_gain.sp  OTA1 gain inside the whole drawn integrator 1
* ----------------------------------------------------------------------------
* The core is extracted flat, so its loops cannot be opened. The DC path
* closes outside it instead: a noiseless 1 TOhm from each output to the DAC
* pin whose resistor meets that output's virtual ground. Its pole sits near
* 8 mHz, so at 1 Hz the integrator works on C1 alone, and the gain is the
* ratio of the outputs to the virtual grounds, probed inside the core.
.include $ROOT/cells/bias.spice

vdd   vdd   0     {vdd}

* -- references and bias ------------------------------------------------------
vcms  svcm  0     0.75
rcm   svcm  vcm   10k
ibias vdd   ibias 10u
rbias vdd   ibias 10meg
xbias ibias vdd 0 ib1 ib2 bias

* -- input from 50 Ohm a side -------------------------------------------------
vinp  sinp  0     0.75 ac 0.5
vinn  sinn  0     0.75 ac 0.5 180
rsip  sinp  inp   50
rsin  sinn  inn   50

* -- integrator 1 converting at code 01011 ------------------------------------
vd1   dhi   0     {vdd}
vd0   dlo   0     0
xdut  inp inn dacp dacn outp outn vcm ib1 dhi dhi dlo dhi dlo dlo dhi dlo vdd 0 integ1
rdca  outp  dacn  1e12 noisy=0
rdcb  outn  dacp  1e12 noisy=0

* -- next stage ---------------------------------------------------------------
* R2 to integrator 2's virtual ground; Rs1 to the summing node, whose Rs2
* returns to integrator 2's output, a vcm source here
vg2   svg2  0     0.75
xr2p  outp  svg2  0 sky130_fd_pr__res_high_po w=2 l=1231.3
xr2n  outn  svg2  0 sky130_fd_pr__res_high_po w=2 l=1231.3
xs1p  outn  sp    0 sky130_fd_pr__res_high_po w=2 l=368.7
xs1n  outp  sn    0 sky130_fd_pr__res_high_po w=2 l=368.7
xs2p  sp    svg2  0 sky130_fd_pr__res_high_po w=2 l=183.8
xs2n  sn    svg2  0 sky130_fd_pr__res_high_po w=2 l=183.8
csp   sp    0     0.4p
csn   sn    0     0.4p

.control
op
let out_cm_mv = 1e3*((v(outp) + v(outn))/2 - 0.75)
let out_dm_mv = 1e3*(v(outp) - v(outn))
print out_cm_mv out_dm_mv
ac dec 5 1 10
let gain    = abs(v(outp, outn) / (v(xdut.vgb) - v(xdut.vga)))
let gain_db = 20*log10(gain[0])
echo "gain_db = $&gain_db"
.endc

.end
