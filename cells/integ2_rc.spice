* ----------------------------------------------------------------------------
* integ2_rc.spice  passives and switches of integrator 2
* ----------------------------------------------------------------------------
* Everything of integrator 2 but its OTA. tau2 = R2 C2 = 189.4 kOhm x
* 5.859 pF at code 11, 0.947 of 3T, as integrator 1 stands at 0.955 of 2T
* (integ1_rc.spice). The C2 banks are integrator 1's scaled by 0.3, so one
* code trims both, and are written as unit MIM capacitors, as they are
* drawn: Cu = 0.3 x 416 fF = 124.8 fF (7.75 um square, 2 fF/um2 over
* (w + 0.15)(l + 0.15)), Cfix = 36 Cu and bit k = 2^k Cu, so C2 runs from
* 0.767 to 1.427 of 5.859 pF and code 11 gives 1.001 of it. The top plate
* faces the output; the bottom plate, with the larger substrate parasitic,
* sits on the virtual-ground side.

.subckt integ2_rc inp inn vga vgb outp outn cms d0 d1 d2 d3 d4 rst vdd vss

* -- input resistors ----------------------------------------------------------
* Segments of Rin's width and nearly its length (w = 1, 324.8 Ohm/um plus a
* 380 Ohm head at tt, 27 C), so that R2/Rin keeps its head share and does not move with the poly width of
* the process corners: ten segments a side, drawn interleaved (A B B A five
* times, a dummy at each end), 10 x (324.8 x 57.14 + 380) = 189.4 kOhm.
* C2's small units still move 1.0% against C1's with the MIM corner; R2 sits
* where tau2/tau1 is 1 in the middle of its spread over the corners and
* crossings (0.981 to 1.019 in the tau bench, drawn leaves extracted).
xr2a01 inp  ra1  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2a02 ra1  ra2  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2a03 ra2  ra3  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2a04 ra3  ra4  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2a05 ra4  ra5  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2a06 ra5  ra6  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2a07 ra6  ra7  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2a08 ra7  ra8  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2a09 ra8  ra9  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2a10 ra9  vga  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2b01 inn  rb1  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2b02 rb1  rb2  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2b03 rb2  rb3  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2b04 rb3  rb4  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2b05 rb4  rb5  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2b06 rb5  rb6  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2b07 rb6  rb7  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2b08 rb7  rb8  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2b09 rb8  rb9  vss sky130_fd_pr__res_high_po w=1 l=57.14
xr2b10 rb9  vgb  vss sky130_fd_pr__res_high_po w=1 l=57.14

* -- reset switches -----------------------------------------------------------
xnra vga rst  outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpra vga rstb outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrb vgb rst  outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb vgb rstb outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -- complement ---------------------------------------------------------------
xinr rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipr rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -- common-mode sense --------------------------------------------------------
* 1 MOhm a side, bypassed so the sense node keeps no low pole. 994.9 Ohm/um
* at w = 0.35 plus a 963 Ohm head: sixteen equal segments a side, drawn
* interleaved (A B B A eight times), 16 x (994.9 x 61.85 + 963) = 1.000 MOhm.
xrsa01 outp  csa1  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsa02 csa1  csa2  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsa03 csa2  csa3  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsa04 csa3  csa4  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsa05 csa4  csa5  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsa06 csa5  csa6  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsa07 csa6  csa7  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsa08 csa7  csa8  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsa09 csa8  csa9  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsa10 csa9  csa10 vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsa11 csa10 csa11 vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsa12 csa11 csa12 vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsa13 csa12 csa13 vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsa14 csa13 csa14 vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsa15 csa14 csa15 vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsa16 csa15 cms   vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb01 outn  csb1  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb02 csb1  csb2  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb03 csb2  csb3  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb04 csb3  csb4  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb05 csb4  csb5  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb06 csb5  csb6  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb07 csb6  csb7  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb08 csb7  csb8  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb09 csb8  csb9  vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb10 csb9  csb10 vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb11 csb10 csb11 vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb12 csb11 csb12 vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb13 csb12 csb13 vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb14 csb13 csb14 vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb15 csb14 csb15 vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xrsb16 csb15 cms   vss sky130_fd_pr__res_high_po w=0.35 l=61.85
xcsa  outp cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsb  outn cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* -- bank a: outp to vga -----------------------------------------------------
* fixed part, 36 units
xcfa01 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa02 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa03 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa04 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa05 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa06 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa07 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa08 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa09 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa10 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa11 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa12 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa13 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa14 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa15 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa16 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa17 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa18 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa19 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa20 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa21 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa22 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa23 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa24 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa25 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa26 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa27 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa28 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa29 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa30 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa31 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa32 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa33 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa34 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa35 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfa36 outp vga sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* bit 0, 1 unit
xc0a01 outp n0a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* bit 1, 2 units
xc1a01 outp n1a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1a02 outp n1a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* bit 2, 4 units
xc2a01 outp n2a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2a02 outp n2a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2a03 outp n2a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2a04 outp n2a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* bit 3, 8 units
xc3a01 outp n3a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3a02 outp n3a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3a03 outp n3a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3a04 outp n3a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3a05 outp n3a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3a06 outp n3a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3a07 outp n3a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3a08 outp n3a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* bit 4, 16 units
xc4a01 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4a02 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4a03 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4a04 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4a05 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4a06 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4a07 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4a08 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4a09 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4a10 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4a11 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4a12 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4a13 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4a14 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4a15 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4a16 outp n4a sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* -- bank b: outn to vgb -----------------------------------------------------
* fixed part, 36 units
xcfb01 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb02 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb03 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb04 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb05 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb06 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb07 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb08 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb09 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb10 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb11 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb12 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb13 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb14 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb15 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb16 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb17 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb18 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb19 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb20 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb21 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb22 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb23 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb24 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb25 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb26 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb27 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb28 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb29 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb30 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb31 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb32 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb33 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb34 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb35 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcfb36 outn vgb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* bit 0, 1 unit
xc0b01 outn n0b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* bit 1, 2 units
xc1b01 outn n1b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1b02 outn n1b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* bit 2, 4 units
xc2b01 outn n2b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2b02 outn n2b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2b03 outn n2b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2b04 outn n2b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* bit 3, 8 units
xc3b01 outn n3b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3b02 outn n3b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3b03 outn n3b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3b04 outn n3b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3b05 outn n3b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3b06 outn n3b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3b07 outn n3b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3b08 outn n3b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* bit 4, 16 units
xc4b01 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4b02 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4b03 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4b04 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4b05 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4b06 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4b07 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4b08 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4b09 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4b10 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4b11 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4b12 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4b13 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4b14 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4b15 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc4b16 outn n4b sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* -- unit switches ------------------------------------------------------------
* Low-Vt transmission gates: at ss_cold the NMOS sees only 0.87 V of gate
* drive at vg. 1.25 um x 0.3 = 0.375 um a unit, integrator 1's width per
* Cu at scale 0.3; bit 0 stays at the kit's least width, 0.42 um. Ron C
* at ss, 1.62 V, -20 C with vg at 0.75 V (an operating point of each gate):
* 1.65 ns (bit 4) to 3.85 ns (bit 0), 0.42 to 0.99% of T, over the plan's
* 0.2% (signoff/pending, integ_ron_cu); its zero lies above 40 MHz.
xn0a n0a d0  vga vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0a n0a d0b vga vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1a n1a d1  vga vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp1a n1a d1b vga vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xn2a n2a d2  vga vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2a n2a d2b vga vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn3a n3a d3  vga vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3a n3a d3b vga vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn4a n4a d4  vga vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xp4a n4a d4b vga vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xn0b n0b d0  vgb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0b n0b d0b vgb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1b n1b d1  vgb vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp1b n1b d1b vgb vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xn2b n2b d2  vgb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2b n2b d2b vgb vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn3b n3b d3  vgb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3b n3b d3b vgb vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn4b n4b d4  vgb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xp4b n4b d4b vgb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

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

.ends integ2_rc
