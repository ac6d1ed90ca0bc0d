* ----------------------------------------------------------------------------
* ota1.spice  two-stage Miller OTA of integrator 1
* ----------------------------------------------------------------------------
* Common-mode feedback in two paths: a fast one through the tail, whose noise
* is common mode, and a slow integrating one through the load gates, which
* holds the output common mode within a few mV of vcm. The loads can then be
* large and slow without their gate pole in the fast CM loop.

.subckt ota1 inp inn outp outn cms vcm ib vdd vss

* -- bias ---------------------------------------------------------------------
* PMOS unit W/L = 14/2 at 2.5 uA, gm/ID about 14
xmpb  ib   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=28  l=2 nf=4  ad=4.06  as=6.09  pd=30.32  ps=45.48
xmpn  vbn  ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=14  l=2 nf=2  ad=2.03  as=4.06  pd=14.58  ps=29.16
xmbn  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=10  l=4 nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58

* -- first stage --------------------------------------------------------------
* tail 36 uA (31 at ss_cold), eight times the CMFB diode xmc3; L = 0.5
* keeps the gate node's pole far above the CM crossing
xmtc  cs   dc1  vdd  vdd  sky130_fd_pr__pfet_01v8     w=72  l=0.5 nf=16 ad=10.44 as=11.745 pd=76.64 ps=86.22
* input pair sized by area: lvt Avt is 13.9 mV um, so 1280 um2 a side for
* offset and flicker; gm/ID about 13. Fingers of 20 um: no diffusion may
* lie over 15 um from a well tap (latch-up rule)
xm1   xa   inp  cs   cs   sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=16 ad=46.4  as=52.2  pd=324.64 ps=365.22
xm2   xb   inn  cs   cs   sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=16 ad=46.4  as=52.2  pd=324.64 ps=365.22

* loads, half the tail each: 576 um2 and 10 kOhm degeneration (0.2 V) cut
* their input-referred flicker about 70 times against a plain 16/4
xm3   xa   vbl  la   vss  sky130_fd_pr__nfet_01v8 w=48  l=12 nf=4  ad=6.96  as=10.44 pd=49.16  ps=73.74
xm4   xb   vbl  lb   vss  sky130_fd_pr__nfet_01v8 w=48  l=12 nf=4  ad=6.96  as=10.44 pd=49.16  ps=73.74
xrla  la   vss  vss  sky130_fd_pr__res_high_po w=1 l=30
xrlb  lb   vss  vss  sky130_fd_pr__res_high_po w=1 l=30

* -- second stage -------------------------------------------------------------
* 50 uA a side; short for a small xa capacitance. The phase margin at
* ff_hot is set here and by Cc: 40 uA and 2 pF left 59 degrees, too little
* for the drawn core's wiring.
xm5   outp xa   vss  vss  sky130_fd_pr__nfet_01v8 w=16  l=0.5 nf=4 ad=2.32  as=3.48  pd=17.16  ps=25.74
xm6   outn xb   vss  vss  sky130_fd_pr__nfet_01v8 w=16  l=0.5 nf=4 ad=2.32  as=3.48  pd=17.16  ps=25.74
xm7   outp ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=280 l=2 nf=20 ad=40.6 as=44.66 pd=285.8 ps=314.38
xm8   outn ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=280 l=2 nf=20 ad=40.6 as=44.66 pd=285.8 ps=314.38

* -- compensation -------------------------------------------------------------
* Cc 2.25 pF; Rz 6 kOhm, above 1/gm2, puts the zero in the left half plane.
* A larger Rz pulls the zero into the crossover and raises it past the
* output pole: 8 kOhm left 54 degrees at ss_cold.
xrza  xa   za   vss  sky130_fd_pr__res_high_po w=1.41 l=26
xrzb  xb   zb   vss  sky130_fd_pr__res_high_po w=1.41 l=26
xcca  za   outp sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4
xccb  zb   outn sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4

* -- common-mode feedback -----------------------------------------------------
* The sense network sits in integ1_rc and returns the outputs' average on
* cms, so both loops cross the pins.
* fast error pair: low-Vt in weak inversion for headroom; small, for a
* light sense node; 18 kOhm degeneration sets the CM crossing
xmc1  dc1  cms  sc1  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9   as=5.8   pd=20.58  ps=41.16
xmc2  dc2  vcm  sc2  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9   as=5.8   pd=20.58  ps=41.16
xrd1  sc1  ct   vss  sky130_fd_pr__res_high_po w=0.35 l=18
xrd2  sc2  ct   vss  sky130_fd_pr__res_high_po w=0.35 l=18
xmct  ct   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=40  l=4 nf=4  ad=5.8   as=8.7   pd=41.16  ps=61.74
xmc3  dc1  dc1  vdd  vdd  sky130_fd_pr__pfet_01v8 w=9   l=0.5 nf=2 ad=1.305 as=2.61  pd=9.58   ps=19.16
xmc4  dc2  dc2  vdd  vdd  sky130_fd_pr__pfet_01v8 w=9   l=0.5 nf=2 ad=1.305 as=2.61  pd=9.58   ps=19.16

* load-gate integrator: a slow transconductor into vbl, where the load
* gates integrate its current; its own offset sets the output common mode.
* 2 uA for the slew from vdd at start-up; 100 kOhm degeneration keeps its
* zero well under the CM crossing
xmi1  vbl  cms  s1   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=2.9   as=5.8   pd=20.58  ps=41.16
xmi2  di   vcm  s2   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=2.9   as=5.8   pd=20.58  ps=41.16
xri1  s1   si   vss  sky130_fd_pr__res_high_po w=0.35 l=100
xri2  s2   si   vss  sky130_fd_pr__res_high_po w=0.35 l=100
xmit  si   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=4 nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xmi3  di   di   vdd  vdd  sky130_fd_pr__pfet_01v8 w=16  l=4 nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
xmi4  vbl  di   vdd  vdd  sky130_fd_pr__pfet_01v8 w=16  l=4 nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16

* -- start-up -----------------------------------------------------------------
* With the pair off the tail pulls cs to vdd; these then carry 10 uA each
* into the second-stage gates while the integrator turns the loads off.
* In operation cs sits at least 0.17 V under vdd: they are off.
xmsa  xa   ib   cs   vdd  sky130_fd_pr__pfet_01v8 w=56  l=2 nf=4  ad=8.12  as=12.18 pd=57.16  ps=85.74
xmsb  xb   ib   cs   vdd  sky130_fd_pr__pfet_01v8 w=56  l=2 nf=4  ad=8.12  as=12.18 pd=57.16  ps=85.74

.ends ota1
