# GAVIT: 10-bit differential asynchronous SAR ADC on SKY130.
# Targets: netlist cosim sim check test pending clean (see README.md).
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
BENCH ?= dc16
CORNER ?= tt

.PHONY: all netlist cosim sim check test pending clean
all: netlist cosim

# xschem comments out its top cell's .subckt line; the sed restores it so that
# plain ngspice runs read the netlist too (signoff reads either form).
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' $@

netlist: $(NETLISTS)

sim: netlist cosim
	signoff sim signoff/gavit.toml $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build
