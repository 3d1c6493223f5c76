# cal_ctrl through the stock OpenROAD flow

# Keep the including Makefile's default goal.
FLOW_SAVED_GOAL := $(.DEFAULT_GOAL)

PYTHON ?= python3

.PHONY: flow

# Route cal_ctrl, then print its slack, violations and power
flow:
	$(PYTHON) scripts/flow_bench.py

.DEFAULT_GOAL := $(FLOW_SAVED_GOAL)
