SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
BENCH ?= dc16
CORNER ?= tt

.PHONY: all netlist cosim layout flow sim convert rtl-reset test check crossings sweep datasheet plots pending clean
all: netlist cosim

# xschem comments out its top cell's .subckt line; the sed restores it so that
# plain ngspice runs read the netlist too (signoff reads either form).
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' $@

netlist: $(NETLISTS)

# Drawn cells: each layout/CELL.tcl runs in Magic from build/layout and writes CELL.mag and CELL.gds
# there (nothing drawn is committed).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
	  > $*.log 2>&1 < /dev/null || { cat $*.log; exit 1; }
	test -f $@ || { cat build/layout/$*.log; exit 1; }

layout: $(LAYOUTS)

# The SAR core for d_cosim: Verilator through ngspice's vlnggen script. Given .sv sources the
# script names its library ".so"; it is renamed here.
RTL := rtl/gavit_sar.sv rtl/gavit_sar_cosim.sv
VLNGGEN := $(shell dirname $$(dirname $$(command -v ngspice)))/share/ngspice/scripts/vlnggen
build/cosim/gavit_sar.so: $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b $(VLNGGEN) -- --top-module gavit_sar_cosim \
	  $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

cosim: build/cosim/gavit_sar.so

# The SAR logic through the kit's stock OpenROAD flow (flow/run.sh with flow/config.mk, ORFS in
# $FLOW_HOME, platform sky130hd); everything lands in build/flow, the log in build/flow/flow.log. The
# flow runs again from scratch whenever the RTL or a flow file is newer than its last run (about
# 1 CPU-minute). Then the routed netlist as a SPICE subcircuit of kit cells for the dc_routed bench.
NUM_CORES ?= 2
FLOW_BASE := build/flow/results/sky130hd/gavit_sar/base
FLOW_INPUTS := rtl/gavit_sar.sv flow/run.sh flow/config.mk flow/gavit_sar.sdc flow/post_cts.tcl \
  flow/final_report.tcl
build/flow/flow.done: $(FLOW_INPUTS)
	rm -rf build/flow && mkdir -p build/flow
	NUM_CORES=$(NUM_CORES) flow/run.sh > build/flow/flow.log 2>&1 || { tail -40 build/flow/flow.log >&2; exit 1; }
	test -f $(FLOW_BASE)/6_final_pg.v || { echo "flow: no $(FLOW_BASE)/6_final_pg.v" >&2; exit 1; }
	touch $@
build/flow/gavit_sar_routed.spice: build/flow/flow.done flow/gen_routed_spice.py
	python3 flow/gen_routed_spice.py $(FLOW_BASE)/6_final_pg.v $@

flow: build/flow/gavit_sar_routed.spice

sim: netlist cosim layout model
	signoff sim signoff/gavit.toml $(BENCH) --corner $(CORNER)

# The main job: one conversion at typical of the input VID_MV, at 1 MS/s through 500 ohm (SPEED=1)
# or at 250 kS/s through 5 kohm (SPEED=0); prints code and ideal_code.
VID_MV ?= 500
SPEED ?= 1
CONVERT_BENCH := $(if $(filter 0,$(SPEED)),dc4_slow,dc16)
convert: netlist cosim layout
	signoff sim signoff/gavit.toml $(CONVERT_BENCH) --corner tt --at vid_mv=$(VID_MV)

# Reset test of the logic in Icarus (row rtl_reset): prints reset_unknowns = N.
rtl-reset:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/rtl_reset benches/rtl_reset.sv rtl/gavit_sar.sv
	vvp -n build/rtl/rtl_reset

# REAL-NUMBER MODEL AND LOGIC BENCH
# rtl-build compiles on every call, so a planted fault's patched logic is always the one simulated.
.PHONY: model rtl rtl-build
MODEL_SV := model/gavit_model.sv rtl/gavit_sar.sv
# The run driver is built by Verilator (about 35 times faster than Icarus on a ramp, with the same
# codes); the logic's bench stays in Icarus for its four-state checks.
build/model/gavit_model_run: model/gavit_model_run.sv $(MODEL_SV)
	rm -rf build/model && mkdir -p build/model
	verilator --binary --timing -O3 -Wno-fatal -Wno-lint -Wno-style --top-module gavit_model_run \
	  -Mdir build/model/obj $(MODEL_SV) model/gavit_model_run.sv > build/model/verilator.log 2>&1 \
	  || { cat build/model/verilator.log; exit 1; }
	cp build/model/obj/Vgavit_model_run $@

model: build/model/gavit_model_run

rtl-build:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/rtl_bench $(MODEL_SV) benches/rtl_bench.sv

rtl: rtl-reset rtl-build
	vvp -n build/rtl/rtl_bench +params=tests/cases/model_ideal.params

# The project's own tests: measurement code (Python) and the logic's handshake (Icarus).
test:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_gavit_sar tests/rtl/tb_gavit_sar.sv rtl/gavit_sar.sv
	vvp -n build/rtl/tb_gavit_sar | tee build/rtl/tb_gavit_sar.log
	grep -q '^[0-9]* passed, 0 failed$$' build/rtl/tb_gavit_sar.log
	python3 tests/run_tests.py

# The README's test command: build from source (the logic's flow too), the project's tests, then the
# whole sign-off run of each configuration (the two drawn cells and the converter). The three runs
# start together, each into its own log: the converter's on every core and each drawn cell's on one,
# so that the machine is not loaded three times over. The logs are printed in order once all have
# ended, each with its verdict, and a FAIL or ERROR of any fails the target.
CELL_CONFIGS := signoff/gavit_comp.toml signoff/gavit_ready.toml
CONFIGS := $(CELL_CONFIGS) signoff/gavit.toml
JOBS ?= $(shell nproc)
check: netlist cosim layout model flow test
	@mkdir -p build/check
	@pids=(); for config in $(CONFIGS); do \
	  jobs=$(JOBS); case " $(CELL_CONFIGS) " in *" $$config "*) jobs=1;; esac; \
	  signoff run $$config -j $$jobs > build/check/$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	exit $$status

# Long runs outside CI, recorded in doc/: the block benches at the crossings of the ranges.
crossings: netlist cosim layout
	python3 scripts/crossings.py

sweep: crossings

RUN ?= build/signoff/gavit
# doc/datasheet.md from the last whole sign-off run (make check or signoff run first).
datasheet:
	python3 scripts/datasheet.py $(RUN) > doc/datasheet.md.new
	mv doc/datasheet.md.new doc/datasheet.md

# doc/plots/ from the last whole sign-off run and from the drawn layouts (KLayout's Python). matplotlib
# goes into a virtual environment of its own in build/.
PYTHON_EXE ?= python3
PLOT_PYTHON := build/plotenv/bin/python
$(PLOT_PYTHON):
	python3 -m venv --system-site-packages build/plotenv
	build/plotenv/bin/pip install --quiet matplotlib
plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) scripts/plot_sine4.py $(RUN)/spec/sine4/tt doc/plots/sine4_tt.png
	$(PLOT_PYTHON) scripts/plot_model.py $(RUN)/spec/model/slow_sample_1 \
	  doc/plots/model_linearity_slow.png doc/plots/model_spectrum_slow.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/gavit_comp.gds doc/plots/gavit_comp_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/gavit_ready.gds doc/plots/gavit_ready_layout.png

pending:
	@cat signoff/pending

clean:
	rm -rf build
