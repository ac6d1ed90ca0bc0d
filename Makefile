# ----------------------------------------------------------------------------
# Makefile  builds and tests of the Hutch-Loop sources
# ----------------------------------------------------------------------------

IVERILOG := iverilog -g2012
VVP      := vvp -n

FSM_RTL   := rtl/cal_fsm.sv
FSM_BENCH := tests/fsm/tb_cal_fsm.sv

.PHONY: all fsm fsm-bench layout layout-plot tables test demo signoff crossings clean

all: fsm layout

# ----------------------------------------------------------------------------
# Calibration FSM
# ----------------------------------------------------------------------------
fsm: build/cal_fsm.vvp

build/cal_fsm.vvp: $(FSM_RTL)
	@mkdir -p build
	$(IVERILOG) -o $@ $(FSM_RTL)

# The bench is compiled on every run, so a patched copy never meets an old
# build. Its figures are judged by value: the target fails only when the bench
# could not compile or run, or its closing lines are missing.
fsm-bench:
	@mkdir -p build
	$(IVERILOG) -s tb_cal_fsm -o build/tb_cal_fsm.vvp $(FSM_RTL) $(FSM_BENCH)
	$(VVP) build/tb_cal_fsm.vvp > build/tb_cal_fsm.log; status=$$?; \
	cat build/tb_cal_fsm.log; \
	test $$status -eq 0 \
	&& grep -Eq '^failures = [0-9]+$$' build/tb_cal_fsm.log \
	&& grep -Eq '^unknown = [0-9]+$$' build/tb_cal_fsm.log

# ----------------------------------------------------------------------------
# Drawn core: the kit's Magic generators draw the devices, gdstk the cells
# ----------------------------------------------------------------------------
# drawn anew each time, so that a changed device list never meets old devices
layout:
	rm -rf build/gds
	python3 -m layout.integ1

layout-plot: layout
	python3 -m layout.plot build/gds/integ1.gds doc/integ1_layout.png

# ----------------------------------------------------------------------------
# Sizing tables, tests and sign-off
# ----------------------------------------------------------------------------
tables:
	python3 -m hutchloop.gmid
	python3 -m hutchloop.delay

test: fsm
	python3 -m pytest -q tests
	$(MAKE) -s fsm-bench

# calibrate, then convert +-FS/2 at the typical corner, on transistors
demo: all
	signoff sim signoff/hutchloop.toml tau --corner tt --samples 0
	signoff sim signoff/hutchloop.toml dc --corner tt --samples 0

signoff: all
	signoff run signoff/hutchloop.toml
	signoff run signoff/integ1.toml

# shortest benches at the crossings of the ranges, outside CI
crossings: all
	python3 -m hutchloop.crossings

clean:
	rm -rf build/cal_fsm.vvp build/tb_cal_fsm.vvp build/tb_cal_fsm.log build/gds
