# Control logic

PYTHON ?= python3
RTL_SOURCES := $(sort $(wildcard rtl/*.sv))

.PHONY: rtl lint test-ctrl reset

rtl: build/rtl/loop_ctrl.vvp

# Compile the loop bench script for d_cosim
build/rtl/loop_ctrl.vvp: benches/loop_ctrl.sv $(RTL_SOURCES)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s loop_ctrl -o $@ benches/loop_ctrl.sv $(RTL_SOURCES)

# Lint with Verilator and synthesise with Yosys; a warning from either fails
lint: $(RTL_SOURCES)
	@mkdir -p build/rtl
	verilator --lint-only -Wall --top-module garvane_ctrl $(RTL_SOURCES)
	yosys -q -l build/rtl/synth.log -p "read_slang $(RTL_SOURCES) --top garvane_ctrl; \
	  synth -top garvane_ctrl; check -assert; select -assert-none t:*latch* t:*LATCH*; stat" >/dev/null
	@if grep -n "^Warning" build/rtl/synth.log; then echo "yosys printed warnings"; exit 1; fi
	@echo "lint: Verilator and Yosys clean, $$(grep -E '^ +[0-9]+ cells$$' build/rtl/synth.log | tail -1 | awk '{print $$1}') cells after synthesis"

# Run the logic's testbenches
test-ctrl:
	$(PYTHON) -m pytest -q tests/test_ctrl.py tests/test_reset.py

# Outputs left unknown after reset, as signoff runs it
reset:
	$(PYTHON) benches/reset.py
