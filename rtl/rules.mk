# Control logic

PYTHON ?= python3
RTL_SOURCES := rtl/garvane_ctrl.sv

.PHONY: rtl test-ctrl

rtl: build/rtl/loop_ctrl.vvp

# Compile the loop bench script for d_cosim
build/rtl/loop_ctrl.vvp: benches/loop_ctrl.sv $(RTL_SOURCES)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s loop_ctrl -o $@ benches/loop_ctrl.sv $(RTL_SOURCES)

# Run the testbench and the synthesis check
test-ctrl:
	$(PYTHON) -m pytest -q tests/test_ctrl.py
