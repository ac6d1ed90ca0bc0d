# ----------------------------------------------------------------------------
# sumnet_devices.tcl  sumnet's devices from the kit's Magic generators
# ----------------------------------------------------------------------------
# Run from the project's root by layout/sumnet.py:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/sumnet_devices.tcl
# The drawn nets are wired in sumnet.py. Magic extracts a generated
# resistor's l as the l given here.

set out build/gds/devices/sumnet
file mkdir $out

source layout/devices.tcl

# -- Rs1 and Rs2: 12 unit segments and a dummy at each end ----------------------
# the unit is the schematic's (w = 2, l = 91.17); the ring is the vss tie
dev sn_rs    res_high_po_2p85 {w 2.0 l 91.17 nx 14 guard 1 viagl 100 viagr 100}

# -- kickback capacitors, 50 fF: the top-plate contact covers 40% of the plate,
# since Magic counts metal 4 over the bottom plate as wiring on sp and sn
dev sn_ck    cap_mim_m3_1 {w 4.85 l 4.85 ccov 40}
