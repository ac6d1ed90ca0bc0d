# ----------------------------------------------------------------------------
# ota2_devices.tcl  ota2's devices from the kit's Magic generators
# ----------------------------------------------------------------------------
# Run from the project's root by layout/ota2.py:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/ota2_devices.tcl
# Finger widths are the schematic's W / nf; the drawn nets are wired in ota2.py.
# Magic extracts a generated resistor's l as the l given here.

set out build/gds/devices/ota2
file mkdir $out

source layout/devices.tcl

# guard rings in li only: ota2.py adds their contacts and metal 1
set ring {guard 1}

# -- first stage --------------------------------------------------------------
# one of two rows: dummy, four two-finger units, dummy
dev ota2_pair   pfet_01v8_lvt [concat {w 5   l 2   nf 10} $ring]
dev ota2_load   nfet_01v8     {w 1   l 4   nf 4  guard 0}

# -- second stage and compensation --------------------------------------------
dev ota2_m5     nfet_01v8     {w 4   l 1   nf 2  guard 0}
dev ota2_m7     pfet_01v8     [concat {w 6   l 2   nf 7} $ring]
dev ota2_ms     pfet_01v8     [concat {w 6   l 2   nf 4} $ring]
# half of xrza or xrzb: two bodies a side at the schematic's l (LVS holds l
# within 1%). Magic extracts them as the res_high_po_1p41 model: 9.72 kOhm
# at tt against the schematic's generic 9.27
dev ota2_rz     res_high_po_1p41 {w 1.41 l 20 guard 0}
# top-plate contact a 0.54 um strip down the middle: metal 4 over the plate
# is wiring to Magic, and the runs from the pins pass between the caps
dev ota2_cc     cap_mim_m3_1  {w 23.8 l 23.8 ccov 2}

# -- tail, bias and CMFB ------------------------------------------------------
# xmpn (1 finger), xmpb (2), xmt (8) on one diffusion, unit 6/2
dev ota2_tail   pfet_01v8     [concat {w 6   l 2   nf 11} $ring]
# xmc3 (3 fingers of 2.5/2); xmc4 and xmc5 (one finger each)
dev ota2_mc3    pfet_01v8     [concat {w 2.5 l 2   nf 3} $ring]
dev ota2_mc45   pfet_01v8     [concat {w 2.5 l 2   nf 2} $ring]
# one finger of xmc1 or xmc2
dev ota2_mc     nfet_01v8_lvt {w 4   l 5   nf 1  guard 0}
# xmbn (1 finger), xmct (2)
dev ota2_mbn    nfet_01v8     {w 4   l 4   nf 3  guard 0}
dev ota2_mc6    nfet_01v8     {w 1   l 4   nf 1  guard 0}
# half of xrd1 or xrd2, at the schematic's l; extracted as the
# res_high_po_0p35 model: 45.6 kOhm at tt against the generic 39.8
dev ota2_rd     res_high_po_0p35 {w 0.35 l 20 guard 0}

quit -noprompt
