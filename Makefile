# Garvane build and checks

PYTHON ?= python3
BLOCKS := bias pfd charge_pump residue_dac loop_filter ring_vco divider clock_buffer bang_bang
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
KIT_CELLS := INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx3_ASAP7_75t_R BUFx2_ASAP7_75t_R

.PHONY: all netlist kit

all: netlist kit rtl

netlist: $(NETLISTS)

kit: build/kit/asap7_cells.spice

# Kit cells with the device prefix that ngspice's compiled model needs
build/kit/asap7_cells.spice: garvane/kitcells.py
	$(PYTHON) garvane/kitcells.py $@ $(KIT_CELLS)

include rtl/rules.mk

# Netlist one schematic as a subcircuit
build/xschem/%.spice: design/%.sch design/%.sym design/xschemrc $(wildcard design/symbols/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile design/xschemrc -n -s -q -x -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
