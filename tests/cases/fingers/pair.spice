* A made-up extraction in Magic's form: an input pair drawn as two fingers a
* side with the source shared in the middle and on either side, a shorted
* dummy, a MIM unit with both plates on vss, two MIM units in parallel, one
* more the other way round, and wiring capacitance.
.subckt pair inp inn xa xb cs vss
X0 xa inp cs cs sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=4
X1 cs inp xa cs sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=1.45 ps=10.15 w=20 l=4
X2 xb inn cs cs sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=4
X3 cs cs cs cs sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=0 ps=0 w=20 l=4
X4 xb inn cs cs sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=2
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=14.27 w=14.27
X6 xa vss sky130_fd_pr__cap_mim_m3_1 l=14.27 w=14.27
X7 xa vss sky130_fd_pr__cap_mim_m3_1 l=14.27 w=14.27
X8 vss xa sky130_fd_pr__cap_mim_m3_1 l=14.27 w=14.27
Cw0 xa xb 1.5e-15
Cw1 inp cs 2.25f
.ends pair
