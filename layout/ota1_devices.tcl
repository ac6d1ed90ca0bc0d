# ----------------------------------------------------------------------------
# ota1_devices.tcl  ota1's devices from the kit's Magic generators
# ----------------------------------------------------------------------------
# Run from the project's root by layout/ota1.py:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/ota1_devices.tcl
# Finger widths are the schematic's W / nf; the drawn nets are wired in ota1.py.
# Resistors are drawn at the schematic's length, which is what the
# extraction reports (no head correction appears in its l).

set out build/gds/devices/ota1
file mkdir $out

source layout/devices.tcl

# guard rings in li only: ota1.py adds their contacts and metal 1, since the
# generator's metal-1 ring leaves notches at the corners
set ring {guard 1}

# -- first stage --------------------------------------------------------------
# one of two rows: dummy, eight two-finger units, dummy
dev ota1_pair   pfet_01v8_lvt [concat {w 20  l 4   nf 18} $ring]
dev ota1_load   nfet_01v8     {w 12  l 12  nf 4  guard 0}
dev ota1_rl     res_high_po_0p69 {w 1 l 30 guard 0}

# -- second stage and compensation --------------------------------------------
dev ota1_m5     nfet_01v8     {w 4   l 0.5 nf 4  guard 0}
dev ota1_m7     pfet_01v8     [concat {w 14  l 2   nf 20} $ring]
dev ota1_ms     pfet_01v8     [concat {w 14  l 2   nf 4} $ring]
dev ota1_rz     res_high_po_1p41 {w 1.41 l 26 guard 0}
dev ota1_cc     cap_mim_m3_1  {w 33.4 l 33.4}

# -- tail, CMFB and bias ------------------------------------------------------
# xmc4 (2 fingers), xmtc (16), xmc3 (2) on one diffusion
dev ota1_tail   pfet_01v8     [concat {w 4.5 l 0.5 nf 20} $ring]
# xmi3, xmi4
dev ota1_mi34   pfet_01v8     [concat {w 8   l 4   nf 4} $ring]
# xmpb (4 fingers), xmpn (2)
dev ota1_mpb    pfet_01v8     [concat {w 7   l 2   nf 6} $ring]
# one finger of xmc1 or xmc2, of xmi1 or xmi2
dev ota1_mc     nfet_01v8_lvt {w 10  l 2   nf 1  guard 0}
dev ota1_mi     nfet_01v8_lvt {w 10  l 4   nf 1  guard 0}
# xmbn (1 finger), xmct (4)
dev ota1_mbn    nfet_01v8     {w 10  l 4   nf 5  guard 0}
dev ota1_mit    nfet_01v8     {w 8   l 4   nf 1  guard 0}
dev ota1_rd     res_high_po_0p35 {w 0.35 l 18 guard 0}
# half of xri1 or xri2: two bodies of 49.75 (99.5 in all, within LVS's 1%),
# so that the second head's 0.68 kOhm leaves the total 0.5% high
dev ota1_ri     res_high_po_0p35 {w 0.35 l 49.75 guard 0}

quit -noprompt
