* ----------------------------------------------------------------------------
* integ2_rc.spice  passives and switches of integrator 2
* ----------------------------------------------------------------------------
* tau2 = R2 C2 = 200 kOhm x 5.859 pF at code 11. The bank is integrator 1's
* scaled by 0.3, so one code trims both.

.subckt integ2_rc inp inn vga vgb outp outn cms d0 d1 d2 d3 d4 rst vdd vss

* -- input resistors ----------------------------------------------------------
* 200 kOhm: 324.9 Ohm/um at w = 1 plus a 299 Ohm head
xr2a inp vga vss sky130_fd_pr__res_high_po w=1 l=614.4
xr2b inn vgb vss sky130_fd_pr__res_high_po w=1 l=614.4

* -- integrating banks --------------------------------------------------------
xbanka outp vga d0 d1 d2 d3 d4 vdd vss capbank scale=0.3
xbankb outn vgb d0 d1 d2 d3 d4 vdd vss capbank scale=0.3

* -- reset switches -----------------------------------------------------------
xnra vga rst  outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpra vga rstb outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrb vgb rst  outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb vgb rstb outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -- complement ---------------------------------------------------------------
xinr rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipr rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -- common-mode sense --------------------------------------------------------
* 1 MOhm a side, bypassed so the sense node keeps no low pole
xrsa outp cms vss sky130_fd_pr__res_high_po w=0.35 l=996
xrsb outn cms vss sky130_fd_pr__res_high_po w=0.35 l=996
xcsa outp cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsb outn cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* -- wire loads (estimates) ---------------------------------------------------
cwva vga  vss 20f
cwvb vgb  vss 20f
cwop outp vss 40f
cwon outn vss 40f

.ends integ2_rc
