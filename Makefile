# Garvane build and checks

PYTHON ?= python3
BLOCKS := bias pfd charge_pump residue_dac loop_filter ring_vco divider clock_buffer bang_bang pfd_replica
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
KIT_CELLS := INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx3_ASAP7_75t_R BUFx2_ASAP7_75t_R

.PHONY: all netlist kit check test signoff loop loop-check loop-move power slice model closure-table crossings

all: netlist kit rtl

netlist: $(NETLISTS)

kit: build/kit/asap7_cells.spice

# Kit cells with the device prefix that ngspice's compiled model needs
build/kit/asap7_cells.spice: garvane/kitcells.py
	$(PYTHON) garvane/kitcells.py $@ $(KIT_CELLS)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q

# Sign off every configuration, then print what is still open
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  /usr/bin/time -f "signoff run $$config: %e s elapsed, %U s user and %S s system CPU" \
	    signoff run $$config || status=1; \
	done; \
	echo "CPU time of each simulation run:"; \
	grep -H "s of CPU\|_cpu_s = \|_cpu_minutes = " build/signoff/*/spec/*/*/command.log || echo "no run printed its CPU time"; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

check: lint test signoff

# The typical settle run outside signoff: lock, 16-LSB move, figures and the lock-transient plot
loop: all
	$(PYTHON) benches/loop.py --typical build/loop --plot doc/lock_transient.png

# The loop model at every corner: block parameters, start-up and trim, closure and code error
model: all
	signoff sim signoff/garvane.toml model --corner tt,ss,ff

# The datasheet's closure table from the model bench folders of the last signoff run
closure-table:
	$(PYTHON) benches/closure_table.py build/signoff/garvane/spec/model doc/closure.rst --run "$(RUN)"

# Ten cycles on the whole transistor loop from a start off lock, every corner
loop-check: all
	signoff sim signoff/garvane.toml loop_check --corner tt,ss,ff

# The 16-LSB move on the whole transistor loop beside its twin run, typical
loop-move: all
	signoff sim signoff/garvane.toml loop_move --corner tt

# Supply power of the whole transistor loop in lock at N = 31, typical
power: all
	signoff sim signoff/garvane.toml power --corner tt

# Time a 20 ns slice of the whole deck on transistors, typical
slice: all
	$(PYTHON) benches/slice.py

# Each block's shortest bench at every corner crossing, then doc/crossings.rst from the runs
JOBS ?= 8
crossings: all
	$(PYTHON) benches/crossings.py run --jobs $(JOBS) $(if $(CASES),--cases $(CASES)) $(if $(BENCHES),--benches $(BENCHES))

include rtl/rules.mk

# Netlist one schematic as a subcircuit
build/xschem/%.spice: design/%.sch design/%.sym design/xschemrc $(wildcard design/symbols/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile design/xschemrc -n -s -q -x -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
