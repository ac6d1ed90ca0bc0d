* ----------------------------------------------------------------------------
* ota2.spice  two-stage Miller OTA of integrator 2
* ----------------------------------------------------------------------------
* Same topology as ota1 at a fifth of its current: integrator 2's errors are
* shaped by the first integrator's gain, so offset and noise set no sizes.

.subckt ota2 inp inn outp outn cms vcm ib vdd vss

* -- bias ---------------------------------------------------------------------
* PMOS unit W/L = 6/2 at 1 uA, gm/ID about 14
xmpb  ib   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=12  l=2 nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16
xmpn  vbn  ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6   l=2 nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xmbn  vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=4   l=4 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58

* -- first stage --------------------------------------------------------------
* tail 8 uA, 8 units; low-Vt pair in weak inversion, bulk on the tail node;
* the pair as drawn: eight fingers of 5 um a side, ABBA over BAAB
xmt   cs   ib   vdd  vdd  sky130_fd_pr__pfet_01v8     w=48  l=2 nf=8  ad=6.96  as=8.7   pd=50.32  ps=62.9
xm1   xa   inp  cs   cs   sky130_fd_pr__pfet_01v8_lvt w=40  l=2 nf=8  ad=5.8   as=5.8   pd=42.32  ps=42.32
xm2   xb   inn  cs   cs   sky130_fd_pr__pfet_01v8_lvt w=40  l=2 nf=8  ad=5.8   as=5.8   pd=42.32  ps=42.32

* loads 4 uA from the CMFB mirror: four fingers of its 1 um diode
xm3   xa   vcmfb vss vss  sky130_fd_pr__nfet_01v8 w=4   l=4 nf=4  ad=0.58  as=0.87  pd=5.16   ps=7.74
xm4   xb   vcmfb vss vss  sky130_fd_pr__nfet_01v8 w=4   l=4 nf=4  ad=0.58  as=0.87  pd=5.16   ps=7.74

* -- second stage -------------------------------------------------------------
* 7 uA a side into Rs2 = 30 kOhm plus Rs1 to the summing node; M5 and M6
* as drawn, two fingers about one drain
xm5   outp   xa   vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
xm6   outn   xb   vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
xm7   outp   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=42  l=2 nf=7  ad=6.96  as=6.96  pd=50.32  ps=50.32
xm8   outn   ib   vdd  vdd  sky130_fd_pr__pfet_01v8 w=42  l=2 nf=7  ad=6.96  as=6.96  pd=50.32  ps=50.32

* -- compensation -------------------------------------------------------------
* Cc 1.15 pF: at 1.5 pF the drawn integrator 2's response fell away from the
* model's two-pole OTA near 4.5 MHz at ss_hot and ff_hot (the model bench's
* fit missed by 0.262 and 0.282, its limit 0.25; 0.235 now). On the
* extracted leaves the phase margins are 67.5 deg (differential) and 50.4
* deg (CMFB) at ff_hot; 1.0 pF left the CMFB loop 47.1 deg.
* Rz 9 kOhm, above 1/gm2, puts the zero in the left half plane
xrza  xa   za   vss  sky130_fd_pr__res_high_po w=1.41 l=40
xrzb  xb   zb   vss  sky130_fd_pr__res_high_po w=1.41 l=40
xcca  za   outp   sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8
xccb  zb   outn   sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8

* -- common-mode feedback -----------------------------------------------------
* The sense network sits in integ2_rc and returns the outputs' average on
* cms, so both loops cross the pins.
* low-Vt NMOS pair in weak inversion for headroom over the tail; 40 kOhm
* degeneration halves the CM loop's transconductance, for its phase;
* the pair as drawn: two fingers of 4 um a side, ABBA
xmc1  dc1  cms sc1  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=5 nf=2 ad=2.32  as=2.32  pd=17.16  ps=17.16
xmc2  dc2  vcm  sc2  vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=5 nf=2 ad=2.32  as=2.32  pd=17.16  ps=17.16
xrd1  sc1  ct   vss  sky130_fd_pr__res_high_po w=0.35 l=40
xrd2  sc2  ct   vss  sky130_fd_pr__res_high_po w=0.35 l=40
xmct  ct   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=4 nf=2  ad=1.16  as=2.32  pd=8.58   ps=17.16
* cms-side diode three times wider, so the pair can steer all its tail
* there at ss_cold and turn the loads off during start-up; xmc3 as drawn,
* three fingers of the 2.5 um unit of xmc4 and xmc5
xmc3  dc1  dc1  vdd  vdd  sky130_fd_pr__pfet_01v8 w=7.5 l=2 nf=3  ad=1.45  as=1.45  pd=11.16  ps=11.16
xmc4  dc2  dc2  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=2 nf=1  ad=0.725 as=0.725 pd=5.58   ps=5.58
xmc5  vcmfb dc2 vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=2 nf=1  ad=0.725 as=0.725 pd=5.58   ps=5.58
xmc6  vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=1   l=4 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58

* -- start-up -----------------------------------------------------------------
* With the pair off the tail pulls cs to vdd; these then carry 4 uA each
* into the second-stage gates, more than the loads sink with the CMFB
* steered off. In operation cs sits at least 0.17 V under vdd: they are off.
* As drawn: four fingers of the 6 um unit, the height of the M7 row
xmsa  xa   ib   cs   vdd  sky130_fd_pr__pfet_01v8 w=24  l=2 nf=4  ad=3.48  as=5.22  pd=25.16  ps=37.74
xmsb  xb   ib   cs   vdd  sky130_fd_pr__pfet_01v8 w=24  l=2 nf=4  ad=3.48  as=5.22  pd=25.16  ps=37.74

.ends ota2
