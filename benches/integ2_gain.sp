Hutch-Loop integ2_gain: OTA2 DC gain in the drawn integrator 2
* ----------------------------------------------------------------------------
* integ2_gain.sp  OTA2 gain inside the whole drawn integrator 2
* ----------------------------------------------------------------------------
* The core is extracted flat, so its loops cannot be opened. The DC path
* closes outside it instead: a noiseless 1 TOhm from each output back to the
* input pin whose R2 meets that output's virtual ground (outp = -inp/(s R2
* C2), so the loop is negative). The source reaches the inputs through 1 F,
* so it sets them at 1 Hz and the 1 TOhm sets their DC. The pole sits near
* 27 mHz (1 TOhm, C2 = 5.9 pF), so at 1 Hz the integrator works on C2 alone,
* and the gain is the ratio of the outputs to the virtual grounds, probed
* inside the core.
.include $ROOT/cells/bias.spice

vdd   vdd   0     {vdd}

* -- references and bias ------------------------------------------------------
vcms  svcm  0     0.75
rcm   svcm  vcm   10k
ibias vdd   ibias 10u
rbias vdd   ibias 10meg
xbias ibias vdd 0 ib1 ib2 bias

* -- input from 50 Ohm a side, through 1 F ------------------------------------
vinp  sinp  0     0.75 ac 0.5
vinn  sinn  0     0.75 ac 0.5 180
rsip  sinp  cinp  50
rsin  sinn  cinn  50
cip   cinp  inp   1
cin   cinn  inn   1

* -- integrator 2 at code 01011, converting -----------------------------------
vd1   dhi   0     {vdd}
vd0   dlo   0     0
xdut  inp inn outp outn vcm ib2 dhi dhi dlo dhi dlo dlo vdd 0 integ2
rdca  outp  inp   1e12 noisy=0
rdcb  outn  inn   1e12 noisy=0

* -- next stage ---------------------------------------------------------------
* Rs2 to the summing node, whose Rs1 returns to integrator 1's output, a vcm
* source here; 0.4 pF of mux, comparator and wire at the node
vx1   svx1  0     0.75
xs2p  outp  sp    0 sky130_fd_pr__res_high_po w=2 l=183.8
xs2n  outn  sn    0 sky130_fd_pr__res_high_po w=2 l=183.8
xs1p  sp    svx1  0 sky130_fd_pr__res_high_po w=2 l=368.7
xs1n  sn    svx1  0 sky130_fd_pr__res_high_po w=2 l=368.7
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
