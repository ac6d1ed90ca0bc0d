# ----------------------------------------------------------------------------
# refdiv_devices.tcl  refdiv's devices from the kit's Magic generators
# ----------------------------------------------------------------------------
# Run from the project's root by layout/refdiv.py:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/refdiv_devices.tcl
# The drawn nets are wired in refdiv.py. Magic extracts a generated
# resistor's l as the l given here.

set out build/gds/devices/refdiv
file mkdir $out

source layout/devices.tcl

# -- one row of the string: 19 unit slots and a dummy at each end ----------------
# the unit is the schematic's (w = 8, l = 7.4). Rows are stacked 0.11 um
# further apart than their rings (rpm.2 keeps the rows' markers 0.84 apart),
# so a row's top ring strip, drawn without contacts, merges into the next
# row's bottom strip and its contacts; the rings are the vss tie
dev rd_row   res_high_po_5p73 {w 8.0 l 7.4 nx 21 guard 1 gtc 0 viagl 100 viagr 100}

# -- decoupling: 5 pF as four units of 24.85 um (the generator's limit is 30) ----
dev rd_cu    cap_mim_m3_1 {w 24.85 l 24.85 nx 2 ny 2}
