* ----------------------------------------------------------------------------
* integ1_rc.spice  passives and switches of integrator 1
* ----------------------------------------------------------------------------
* Everything of integrator 1 but its OTA. The C1 banks are written as unit
* MIM capacitors, as they are drawn: Cu = 416 fF (14.27 um square, 2 fF/um2
* over (w + 0.15)(l + 0.15)), Cfix = 36 Cu and bit k = 2^k Cu, so C1 runs
* from 0.767 to 1.427 of 19.53 pF and code 11 gives 1.001 of it. The top
* plate faces the output; the bottom plate, with the larger substrate
* parasitic, sits on the virtual-ground side.

.subckt integ1_rc inp inn dacp dacn vga vgb outp outn cms d0 d1 d2 d3 d4 rst dsw hold vdd vss

* -- input and DAC resistors --------------------------------------------------
* 38.2 kOhm, 0.955 of the 40 kOhm that gives tau1 = 2T with C1 at code 11,
* so that the kit's RC spread over the corners and crossings (0.70 to 1.30
* of nominal after the 0.955) lies inside the bank's reach. Two segments
* each of R2's width and nearly its length, w = 1 at 324.8 Ohm/um plus a
* 380 Ohm head (tt, 27 C): 2 x (324.8 x 57.64 + 380) = 38.2 kOhm, so that
* R2/Rin keeps its head share and does not move with the poly width of the
* process corners. Drawn interleaved, A B C D D C B A.
xrina1 inp  ria1 vss sky130_fd_pr__res_high_po w=1 l=57.64
xrina2 ria1 ria  vss sky130_fd_pr__res_high_po w=1 l=57.64
xrinb1 inn  rib1 vss sky130_fd_pr__res_high_po w=1 l=57.64
xrinb2 rib1 rib  vss sky130_fd_pr__res_high_po w=1 l=57.64
xrdaca1 dacn rda1 vss sky130_fd_pr__res_high_po w=1 l=57.64
xrdaca2 rda1 rda  vss sky130_fd_pr__res_high_po w=1 l=57.64
xrdacb1 dacp rdb1 vss sky130_fd_pr__res_high_po w=1 l=57.64
xrdacb2 rdb1 rdb  vss sky130_fd_pr__res_high_po w=1 l=57.64

* -- hold and dsw switches ----------------------------------------------------
* One transmission gate for both paths, so Rin and Rdac see equal Ron and
* the gain error stays with the DAC inverters alone. At ss_cold the NMOS has
* 0.87 V of gate drive at vg: low-Vt, 20 um, under 150 Ohm.
xnha ria holdb vga vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.0 as=3.0 pd=16 ps=16
xpha ria hold  vga vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3.0 as=3.0 pd=16 ps=16
xnhb rib holdb vgb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.0 as=3.0 pd=16 ps=16
xphb rib hold  vgb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3.0 as=3.0 pd=16 ps=16
xnda rda dsw   vga vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.0 as=3.0 pd=16 ps=16
xpda rda dswb  vga vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3.0 as=3.0 pd=16 ps=16
xndb rdb dsw   vgb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=3.0 as=3.0 pd=16 ps=16
xpdb rdb dswb  vgb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3.0 as=3.0 pd=16 ps=16

* -- reset switches -----------------------------------------------------------
* No current flows in reset, since dsw and hold are open then, but C1 must
* empty within half a period: 2 um left 27 mV of the last ramp on a 28 pF
* bank at 1.62 V, -20 C and slow devices (code 31 instead of 29). 8 um in
* two fingers: Ron C1 about 20 ns there.
xnra vga rst  outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xpra vga rstb outp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xnrb vgb rst  outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xprb vgb rstb outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* -- complements --------------------------------------------------------------
* dswb and dsw must cross together: both window edges take this one path
xinh holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiph holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xind dswb  dsw  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipd dswb  dsw  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinr rstb  rst  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipr rstb  rst  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -- common-mode sense --------------------------------------------------------
* 500 kOhm a side, bypassed so the sense node keeps no low pole
* Eight equal segments a side, drawn interleaved (A B B A four times); the
* seven extra heads take 5 um off the body.
xrsa1  outp csa1 vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xrsa2  csa1 csa2 vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xrsa3  csa2 csa3 vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xrsa4  csa3 csa4 vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xrsa5  csa4 csa5 vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xrsa6  csa5 csa6 vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xrsa7  csa6 csa7 vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xrsa8  csa7 cms  vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xrsb1  outn csb1 vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xrsb2  csb1 csb2 vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xrsb3  csb2 csb3 vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xrsb4  csb3 csb4 vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xrsb5  csb4 csb5 vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xrsb6  csb5 csb6 vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xrsb7  csb6 csb7 vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xrsb8  csb7 cms  vss sky130_fd_pr__res_high_po w=0.35 l=61.4
xcsa  outp cms sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcsb  outn cms sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* -- bank a: outp to vga -----------------------------------------------------
* fixed part, 36 units
xcfa01 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa02 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa03 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa04 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa05 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa06 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa07 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa08 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa09 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa10 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa11 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa12 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa13 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa14 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa15 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa16 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa17 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa18 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa19 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa20 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa21 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa22 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa23 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa24 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa25 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa26 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa27 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa28 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa29 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa30 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa31 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa32 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa33 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa34 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa35 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfa36 outp vga sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
* bit 0, 1 unit
xc0a01 outp n0a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
* bit 1, 2 units
xc1a01 outp n1a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc1a02 outp n1a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
* bit 2, 4 units
xc2a01 outp n2a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc2a02 outp n2a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc2a03 outp n2a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc2a04 outp n2a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
* bit 3, 8 units
xc3a01 outp n3a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc3a02 outp n3a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc3a03 outp n3a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc3a04 outp n3a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc3a05 outp n3a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc3a06 outp n3a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc3a07 outp n3a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc3a08 outp n3a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
* bit 4, 16 units
xc4a01 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4a02 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4a03 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4a04 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4a05 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4a06 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4a07 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4a08 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4a09 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4a10 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4a11 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4a12 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4a13 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4a14 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4a15 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4a16 outp n4a sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27

* -- bank b: outn to vgb -----------------------------------------------------
* fixed part, 36 units
xcfb01 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb02 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb03 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb04 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb05 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb06 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb07 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb08 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb09 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb10 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb11 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb12 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb13 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb14 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb15 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb16 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb17 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb18 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb19 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb20 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb21 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb22 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb23 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb24 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb25 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb26 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb27 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb28 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb29 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb30 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb31 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb32 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb33 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb34 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb35 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xcfb36 outn vgb sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
* bit 0, 1 unit
xc0b01 outn n0b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
* bit 1, 2 units
xc1b01 outn n1b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc1b02 outn n1b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
* bit 2, 4 units
xc2b01 outn n2b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc2b02 outn n2b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc2b03 outn n2b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc2b04 outn n2b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
* bit 3, 8 units
xc3b01 outn n3b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc3b02 outn n3b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc3b03 outn n3b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc3b04 outn n3b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc3b05 outn n3b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc3b06 outn n3b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc3b07 outn n3b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc3b08 outn n3b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
* bit 4, 16 units
xc4b01 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4b02 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4b03 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4b04 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4b05 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4b06 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4b07 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4b08 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4b09 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4b10 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4b11 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4b12 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4b13 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4b14 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4b15 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27
xc4b16 outn n4b sky130_fd_pr__cap_mim_m3_1 w=14.27 l=14.27

* -- unit switches ------------------------------------------------------------
* Low-Vt transmission gates: at ss_cold the NMOS sees only 0.87 V of gate
* drive at vg. 1.25 um a unit. Ron C at ss, 1.62 V, -20 C with vg at
* 0.75 V (an operating point of each gate): 1.56 ns (bit 4) to 2.60 ns
* (bit 0), 0.40 to 0.67% of T, over the plan's 0.2% (signoff/pending,
* integ_ron_cu); its zero lies above 60 MHz.
xn0a n0a d0  vga vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xp0a n0a d0b vga vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xn1a n1a d1  vga vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp1a n1a d1b vga vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn2a n2a d2  vga vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2a n2a d2b vga vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3a n3a d3  vga vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xp3a n3a d3b vga vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xn4a n4a d4  vga vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xp4a n4a d4b vga vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xn0b n0b d0  vgb vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xp0b n0b d0b vgb vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xn1b n1b d1  vgb vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp1b n1b d1b vgb vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn2b n2b d2  vgb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2b n2b d2b vgb vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3b n3b d3  vgb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xp3b n3b d3b vgb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xn4b n4b d4  vgb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xp4b n4b d4b vgb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* -- switch drivers -----------------------------------------------------------
* minimum inverters; the code is static while the bank integrates
xin0 d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip0 d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin1 d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1 d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin2 d2b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip2 d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin3 d3b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip3 d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin4 d4b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip4 d4b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends integ1_rc
