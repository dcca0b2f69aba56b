# Control logic

PYTHON ?= python3
RTL_SOURCES := rtl/garvane_ctrl.sv

.PHONY: rtl test-ctrl behavioural

rtl: build/rtl/loop_ctrl.vvp

# Compile the loop bench script for d_cosim
build/rtl/loop_ctrl.vvp: benches/loop_ctrl.sv $(RTL_SOURCES)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s loop_ctrl -o $@ benches/loop_ctrl.sv $(RTL_SOURCES)

# Run the testbench and the synthesis check
test-ctrl:
	$(PYTHON) -m pytest -q tests/test_ctrl.py

# Behavioural stand-ins for the first closed loop
BEHAVIOURAL_VVP := build/behavioural/beh_divider.vvp build/behavioural/beh_pfd.vvp build/behavioural/beh_bang_bang.vvp

behavioural: $(BEHAVIOURAL_VVP)

build/behavioural/beh_divider.vvp: benches/behavioural/divider_model.sv
	@mkdir -p build/behavioural
	iverilog -g2012 -Wall -s divider_model -o $@ $<

build/behavioural/beh_pfd.vvp: benches/behavioural/pfd_model.sv
	@mkdir -p build/behavioural
	iverilog -g2012 -Wall -s pfd_model -o $@ $<

build/behavioural/beh_bang_bang.vvp: benches/behavioural/pfd_model.sv
	@mkdir -p build/behavioural
	iverilog -g2012 -Wall -s bang_bang_model -o $@ $<
