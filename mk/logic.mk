# Calibration logic in Icarus

# Keep the including Makefile's default goal.
LOGIC_SAVED_GOAL := $(.DEFAULT_GOAL)

IVERILOG ?= iverilog
VVP      ?= vvp
IVERILOG_FLAGS := -g2012 -Wall

COSIM_DIR := build/cosim
LOGIC_DIR := build/logic

CAL_CTRL_SOURCES     := rtl/cal_ctrl.sv rtl/cal_clock_gate.sv rtl/cal_ctrl_cosim.sv
PILOT_SOURCE_SOURCES := benches/pilot_source.sv benches/pilot_source_cosim.sv

.PHONY: cosim logic-test logic-reset

cosim: $(COSIM_DIR)/cal_ctrl.vvp $(COSIM_DIR)/pilot_source.vvp $(COSIM_DIR)/cal_bench.vvp

$(COSIM_DIR)/cal_ctrl.vvp: $(CAL_CTRL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s cal_ctrl_cosim -o $@ $^

$(COSIM_DIR)/pilot_source.vvp: $(PILOT_SOURCE_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s pilot_source_cosim -o $@ $^

# Decks load this one, because ngspice can hold only one Icarus engine.
$(COSIM_DIR)/cal_bench.vvp: $(CAL_CTRL_SOURCES) $(PILOT_SOURCE_SOURCES) benches/cal_bench_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s cal_bench_cosim -o $@ $^

$(LOGIC_DIR)/cal_ctrl_tb.vvp: rtl/cal_ctrl.sv rtl/cal_clock_gate.sv tests/logic/cal_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s cal_ctrl_tb -o $@ $^

# Run the testbench, then insist on its closing line.
logic-test: $(LOGIC_DIR)/cal_ctrl_tb.vvp
	$(VVP) -n -l $(LOGIC_DIR)/cal_ctrl_tb.log $<
	@tail -n 1 $(LOGIC_DIR)/cal_ctrl_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$' \
		|| { echo "logic-test: no clean closing line in $(LOGIC_DIR)/cal_ctrl_tb.log"; exit 1; }

$(LOGIC_DIR)/cal_ctrl_reset_tb.vvp: rtl/cal_ctrl.sv rtl/cal_clock_gate.sv tests/logic/cal_ctrl_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s cal_ctrl_reset_tb -o $@ $^

# Run the reset test, then insist on its count of unknown outputs and its closing line.
logic-reset: $(LOGIC_DIR)/cal_ctrl_reset_tb.vvp
	$(VVP) -n -l $(LOGIC_DIR)/cal_ctrl_reset_tb.log $<
	@grep -qx 'reset_unknown = 0' $(LOGIC_DIR)/cal_ctrl_reset_tb.log \
		|| { echo "logic-reset: no 'reset_unknown = 0' in $(LOGIC_DIR)/cal_ctrl_reset_tb.log"; exit 1; }
	@tail -n 1 $(LOGIC_DIR)/cal_ctrl_reset_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$' \
		|| { echo "logic-reset: no clean closing line in $(LOGIC_DIR)/cal_ctrl_reset_tb.log"; exit 1; }

.DEFAULT_GOAL := $(LOGIC_SAVED_GOAL)
