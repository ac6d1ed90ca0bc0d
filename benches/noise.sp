Hutch-Loop noise: input-referred noise of integrator 1
* ----------------------------------------------------------------------------
* noise.sp  input-referred noise, 20 Hz to 10 kHz
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis: this .noise of integrator 1 in its
* converting state, with both resistor pairs, is an estimate for the clocked
* loop. The DAC resistors return to vcm, as they do on average.
.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ2.spice

vdd   vdd   0     {vdd}

* -- references and bias ------------------------------------------------------
vrefp svrp  0     1.20
rrefp svrp  vrefp 10
vrefn svrn  0     0.30
rrefn svrn  vrefn 10
ibias vdd   ibias 10u
rbias vdd   ibias 10meg
xref  vrefp vrefn vcm tapp tapn 0 refdiv
xbias ibias vdd 0 ib1 ib2 bias

* -- input and DAC levels -----------------------------------------------------
vnin  snp   0     0.75 ac 1
rsinp snp   inp   50
vsinn snn   0     0.75
rsinn snn   inn   50
vdacs sdac  0     0.75
rdacp sdac  dacp  10
rdacn sdac  dacn  10

* -- integrator 1 converting at code 01011 ------------------------------------
xint1 inp inn dacp dacn x1p x1n vcm ib1 vdd vdd 0 vdd 0 0 vdd 0 vdd 0 integ1

* DC path for the operating point; noiseless, and far above Rin so the band
* sees a pure integrator
rdca  xint1.vga x1p 1e12 noisy=0
rdcb  xint1.vgb x1n 1e12 noisy=0

* -- next stage ---------------------------------------------------------------
* integrator 2 held in reset: it only loads x1 here
xint2 x1p x1n x2p x2n vcm ib2 vdd vdd 0 vdd 0 vdd vdd 0 integ2
xsum  x1p x1n x2p x2n sp sn 0 sumnet
csp   sp    0     0.25p
csn   sn    0     0.25p

.control
* ngspice's .noise runs only on the sparse solver, not on KLU
option sparse
noise v(x1p,x1n) vnin dec 20 10 20k
setplot noise1
set wr_singlescale
set wr_vecnames
* 15 digits: wrdata's default 9 digits cannot tell time points under 1 ps
* apart at 200 us
set numdgt=15
wrdata noise_spectrum.txt inoise_spectrum

* -- each device's share over the band, for the datasheet --------------------
noise v(x1p,x1n) vnin dec 20 20 10k 1
print all > noise_parts.txt
.endc
.end
