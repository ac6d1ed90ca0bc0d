Hutch-Loop ota1_offset: OTA1 and CMFB offsets in integrator 1
* ----------------------------------------------------------------------------
* ota1_offset.sp  OTA1 input offset and output common-mode error
* ----------------------------------------------------------------------------
* Integrator 1 at code 01011 with its input switches open and its DC path
* closed outside the cell: a noiseless 1 TOhm from each output to the DAC
* pin whose resistor meets that output's virtual ground. The operating point
* then holds the OTA at its own offset, read between the virtual grounds; the
* outputs' common mode less vcm is the CMFB's offset. With the input switches
* closed, Rin would hold the virtual grounds and the outputs would rail.
.include $ROOT/cells/integ1.spice

vdd   vdd   0     {vdd}

* -- references and bias ------------------------------------------------------
vcms  svcm  0     0.75
rcm   svcm  vcm   10k
ibias vdd   ibias 10u
rbias vdd   ibias 10meg
xbias ibias vdd 0 ib1 ib2 bias

* -- input from 50 Ohm a side, at vcm -----------------------------------------
vin   sin   0     0.75
rsip  sin   inp   50
rsin  sin   inn   50

* -- integrator 1 at code 01011, input open ---------------------------------
vd1   dhi   0     {vdd}
vd0   dlo   0     0
xint  inp inn dacp dacn outp outn vcm ib1 dhi dhi dlo dhi dlo dlo dhi dhi vdd 0 integ1
rdca  outp  dacn  1e12 noisy=0
rdcb  outn  dacp  1e12 noisy=0

* -- next stage ---------------------------------------------------------------
vg2   svg2  0     0.75
xr2p  outp  svg2  0 sky130_fd_pr__res_high_po w=2 l=1231.3
xr2n  outn  svg2  0 sky130_fd_pr__res_high_po w=2 l=1231.3
xs1p  outn  sp    0 sky130_fd_pr__res_high_po w=2 l=368.7
xs1n  outp  sn    0 sky130_fd_pr__res_high_po w=2 l=368.7
xs2p  sp    svg2  0 sky130_fd_pr__res_high_po w=2 l=183.8
xs2n  sn    svg2  0 sky130_fd_pr__res_high_po w=2 l=183.8

.control
op
let vos_mv = 1e3*(v(xint.vgb) - v(xint.vga))
let cm_mv  = 1e3*((v(outp) + v(outn))/2 - v(vcm))
echo "vos_mv = $&vos_mv"
echo "cm_mv = $&cm_mv"
let out_dm_mv = 1e3*(v(outp) - v(outn))
print out_dm_mv
.endc

.end
