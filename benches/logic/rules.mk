# Logic bench around the loop model

PYTHON ?= python3
LOGIC_JOBS ?= 1

.PHONY: logic-bench

# garvane_ctrl on Icarus against the loop model at tt: start-up, trim, moves and the cal_fail cases
logic-bench: rtl
	$(PYTHON) benches/logic.py --jobs $(LOGIC_JOBS)
