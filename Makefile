# Garvane build and checks

PYTHON ?= python3
BLOCKS := bias pfd charge_pump residue_dac loop_filter ring_vco divider clock_buffer bang_bang
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)

.PHONY: all netlist

all: netlist

netlist: $(NETLISTS)

# Netlist one schematic as a subcircuit
build/xschem/%.spice: design/%.sch design/%.sym design/xschemrc $(wildcard design/symbols/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile design/xschemrc -n -s -q -x -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
