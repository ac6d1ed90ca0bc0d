# ----------------------------------------------------------------------------
# Makefile  builds and tests of the Hutch-Loop sources
# ----------------------------------------------------------------------------

IVERILOG := iverilog -g2012
VVP      := vvp -n

FSM_RTL   := rtl/cal_fsm.sv
FSM_COSIM := rtl/cal_fsm_cosim.sv
FSM_BENCH := tests/fsm/tb_cal_fsm.sv

.PHONY: all fsm fsm-bench flow flow-bench layout extract layout-plot tables test demo signoff crossings sweeps plots spectrum clean

all: fsm layout extract

# ----------------------------------------------------------------------------
# Calibration FSM
# ----------------------------------------------------------------------------
fsm: build/cal_fsm.vvp

# the module that ngspice co-simulates: the FSM under its power-up reset
build/cal_fsm.vvp: $(FSM_RTL) $(FSM_COSIM)
	@mkdir -p build
	$(IVERILOG) -s cal_fsm_cosim -o $@ $(FSM_RTL) $(FSM_COSIM)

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
# Calibration FSM through the stock OpenROAD flow, sky130hd
# ----------------------------------------------------------------------------
include flow/corners.mk

FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/cal_fsm/base
FLOW_REPORTS := $(FLOW_WORK)/reports/sky130hd/cal_fsm/base
FLOW_DONE    := $(FLOW_WORK)/flow.done
FLOW_GATE    := $(FLOW_WORK)/gate
FLOW_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
FLOW_SOURCES := $(FSM_RTL) flow/config.mk flow/corners.mk flow/constraint.sdc flow/post_cts.tcl flow/pad_conb.tcl

# One thread: the machine's cores are shared. ORFS runs from the work folder,
# so that nothing lands in $(FLOW_HOME).
ORFS := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=1

flow:
	rm -rf $(FLOW_WORK)
	$(MAKE) --no-print-directory $(FLOW_DONE)

# Every run starts from an empty folder, so that a changed source never meets
# an old stage. The flow's log stays out of the bench's output.
$(FLOW_DONE): $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	start=$$(date +%s); \
	cd $(FLOW_WORK) && $(ORFS) finish > flow.log 2>&1; status=$$?; \
	echo "flow: status $$status after $$(( $$(date +%s) - start )) s" >> flow.log; \
	if [ $$status -ne 0 ]; then tail -n 40 flow.log >&2; exit 1; fi
	touch $@

# The routed netlist in the FSM's own bench, with the kit's functional cell
# models. Only registers carry UNIT_DELAY in them, and the bench checks 1 ns
# after each edge: 0.1 ns keeps every output ahead of that check. The bench is
# compiled on every run, as in fsm-bench.
flow-bench: $(FLOW_DONE)
	@mkdir -p $(FLOW_GATE)
	python3 -m flow.netlist $(FLOW_RESULTS)/6_final.v $(FLOW_GATE)/cal_fsm.v
	$(IVERILOG) -DFUNCTIONAL -DUNIT_DELAY=\#0.1 -s tb_cal_fsm -o $(FLOW_GATE)/tb_cal_fsm.vvp \
		$(FLOW_CELLS)/primitives.v $(FLOW_CELLS)/sky130_fd_sc_hd.v $(FLOW_GATE)/cal_fsm.v $(FSM_BENCH)
	$(VVP) $(FLOW_GATE)/tb_cal_fsm.vvp > $(FLOW_GATE)/tb_cal_fsm.log
	python3 -m flow.figures --results $(FLOW_RESULTS) --reports $(FLOW_REPORTS) \
		--sdc flow/constraint.sdc --slow-lib $(FLOW_SLOW_LIB) --fast-lib $(FLOW_FAST_LIB) \
		--gate-log $(FLOW_GATE)/tb_cal_fsm.log --out $(FLOW_WORK)/figures

# ----------------------------------------------------------------------------
# Drawn core: the kit's Magic generators draw the devices, gdstk the cells
# ----------------------------------------------------------------------------
# drawn anew each time, so that a changed device list never meets old devices
# integ1 and integ2 draw their leaves (ota1, integ1_rc; ota2, integ2_rc) too
DRAWN := integ1 integ2 sumnet refdiv

layout:
	rm -rf build/gds
	for leaf in $(DRAWN); do python3 -m layout.$$leaf || exit 1; done

# The drawn leaves as the sign-off simulates them: Magic's extraction
# (through signoff extract), with each transistor's fingers joined again as
# one device and parallel MIM units as one instance (layout/fingers.py). The
# benches spend their time in device evaluation, and Magic writes the OTA's
# 29 transistors as 144. The kit's buffers at the FSM's outputs, extracted
# from the kit's layout, are joined the same way.
EXTRACTED := ota1 integ1_rc ota2 integ2_rc sumnet refdiv sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4

extract: layout
	rm -rf build/extracted
	signoff extract layout/leaves.toml $(EXTRACTED)
	for cell in $(EXTRACTED); do \
		python3 -m layout.fingers build/extracted/$$cell.spice build/extracted/$$cell.fingers.spice || exit 1; \
	done

layout-plot: layout
	python3 -m layout.plot build/gds/integ1.gds doc/integ1_layout.png
	python3 -m layout.plot build/gds/integ2.gds doc/integ2_layout.png
	python3 -m layout.plot build/gds/sumnet.gds doc/sumnet_layout.png
	python3 -m layout.plot build/gds/refdiv.gds doc/refdiv_layout.png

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
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

# shortest benches at the crossings of the ranges, outside CI
crossings: all
	python3 -m hutchloop.crossings

# The loop model over input amplitude at every corner, from the block tables
# of the last sign-off run (build/signoff/hutchloop/spec/model): doc/sweeps.md
# and doc/sweeps.csv. A corner without its table is written down as failed.
sweeps:
	python3 -m hutchloop.sweeps

# Transistor spectra against the model, outside CI (spectra/spectrum.toml):
# 1875 and 3125 Hz at tt and ss_cold, 1875 Hz at ss_cold with the input
# phase at 90 degrees, at ss_hot and at ff_hot; seven whole-circuit runs of
# about 50 CPU-minutes each with the drawn leaves extracted, side by side. doc/spectrum.md is written from
# their reports, and doc/spectrum_transistor.png from the ss_cold run.
SPECTRA := build/spectra

spectrum: all
	rm -rf $(SPECTRA) $(SPECTRA).*.log
	signoff sim spectra/spectrum.toml spectrum --corner tt,ss_cold -j 2 --samples 0 \
		--out $(SPECTRA)/main > $(SPECTRA).main.log 2>&1 & main=$$!; \
	signoff sim spectra/spectrum.toml spectrum_1875_phase90 --corner ss_cold --samples 0 \
		--out $(SPECTRA)/phase90 > $(SPECTRA).phase90.log 2>&1 & phase90=$$!; \
	signoff sim spectra/spectrum.toml spectrum_1875 --corner ss_hot,ff_hot -j 2 --samples 0 \
		--out $(SPECTRA)/hot > $(SPECTRA).hot.log 2>&1 & hot=$$!; \
	status=0; for job in $$main $$phase90 $$hot; do wait $$job || status=1; done; \
	tail -n 4 $(SPECTRA).*.log; exit $$status
	python3 -m hutchloop.spectrum_doc \
		--note "The runs are those of \`make spectrum\` on commit $$(git rev-parse --short HEAD), $$(date -u +%F)." \
		--run "tt and ss_cold, 1875 and 3125 Hz" $(SPECTRA)/main \
		--run "ss_cold, 1875 Hz, input phase 90 degrees" $(SPECTRA)/phase90 \
		--run "ss_hot and ff_hot, 1875 Hz" $(SPECTRA)/hot \
		--plot $(SPECTRA)/main/spec/spectrum/ss_cold 1.62 doc/spectrum_transistor.png

# The datasheet's curves and results table from the last sign-off run and doc/sweeps.csv
plots: sweeps layout-plot
	python3 -m hutchloop.plots
	python3 -m hutchloop.results

clean:
	rm -rf build/cal_fsm.vvp build/tb_cal_fsm.vvp build/tb_cal_fsm.log build/gds build/extracted build/flow
