Hutch-Loop ota2: loop gain of OTA2 in integrator 2
* ----------------------------------------------------------------------------
* ota2.sp  OTA2 loop gain and operating point in integrator 2
* ----------------------------------------------------------------------------
* Both loops are broken by Tian probes at the pins between the OTA (a side)
* and its integrator's own cell (b side, which holds the CM sense, the banks
* and the reset switches): the 0 V sources vbkp and vbkn take the voltage
* injection, and ipp, ipn inject current into the a side. hutchloop/loopgain.py combines the
* four AC runs.

vdd   vdd   0     {vdd}
vmeas vdd   vdda  0

* -- references and bias ------------------------------------------------------
vcms  svcm  0     0.75
rcm   svcm  vcm   10k
ibias vdd   ibias 10u
rbias vdd   ibias 10meg
xbias ibias vdd 0 ib1 ib2 bias

* -- integrator 2 -------------------------------------------------------------
* R2 from integrator 1's outputs, held at vcm here
vinp  sinp  0     0.75 ac 0
vinn  sinn  0     0.75 ac 0

* code 01011, reset off; integrator 2 is straight, so each bank returns
* to the output of its own sign
vd1   dhi   0     {vdd}
vd0   dlo   0     0
xrc   sinp sinn vga vgb bn bp cms dhi dhi dlo dhi dlo dlo vdd 0 integ2_rc
rdca  vga   bn    1e12 noisy=0
rdcb  vgb   bp    1e12 noisy=0

xota  vga vgb ap an cms vcm ib2 vdda 0 ota2
vbkp  bp    ap    0
vbkn  bn    an    0

* -- loop probes --------------------------------------------------------------
ipp   0     ap    dc 0 ac 0
ipn   0     an    dc 0 ac 0

* -- next stage ---------------------------------------------------------------
* Rs2 to the summing node, whose Rs1 returns to integrator 1's output, a vcm
* source here
vx1   svx1  0     0.75
xs2p  bp    sp    0 sky130_fd_pr__res_high_po w=2 l=183.8
xs2n  bn    sn    0 sky130_fd_pr__res_high_po w=2 l=183.8
xs1p  sp    svx1  0 sky130_fd_pr__res_high_po w=2 l=368.7
xs1n  sn    svx1  0 sky130_fd_pr__res_high_po w=2 l=368.7
csp   sp    0     0.4p
csn   sn    0     0.4p

.control
save all
op
let tail_vds = v(vdda) - v(xota.cs)
let idd_ua   = i(vmeas) * 1e6
print tail_vds idd_ua

set wr_singlescale
set wr_vecnames
* 15 digits: wrdata's default 9 digits cannot tell time points under 1 ps
* apart at 200 us
set numdgt=15

* differential loop: voltage, then current injection
alter @vbkp[acmag] = 0.5
alter @vbkn[acmag] = 0.5
alter @vbkn[acphase] = 180
ac dec 20 1 1g
let va  = v(ap) - v(an)
let vb  = v(bp) - v(bn)
wrdata loop_dm_v.dat va vb
alter @vbkp[acmag] = 0
alter @vbkn[acmag] = 0
alter @ipp[acmag] = 1
alter @ipn[acmag] = 1
alter @ipn[acphase] = 180
ac dec 20 1 1g
let ix  = (i(vbkn) - i(vbkp)) / 2
wrdata loop_dm_i.dat ix

* common-mode loop: voltage, then current injection
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
alter @vbkp[acmag] = 1
alter @vbkn[acmag] = 1
alter @vbkn[acphase] = 0
ac dec 20 1 1g
let va  = (v(ap) + v(an)) / 2
let vb  = (v(bp) + v(bn)) / 2
wrdata loop_cm_v.dat va vb
alter @vbkp[acmag] = 0
alter @vbkn[acmag] = 0
alter @ipp[acmag] = 1
alter @ipn[acmag] = 1
alter @ipn[acphase] = 0
ac dec 20 1 1g
let ix = -(i(vbkp) + i(vbkn)) / 2
wrdata loop_cm_i.dat ix

* gain at the OTA's own pins, driven from the input sources
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 5 1 100
let vout = v(bp) - v(bn)
let vin  = v(vga) - v(vgb)
wrdata gain_dm.dat vout vin
.endc

.end
