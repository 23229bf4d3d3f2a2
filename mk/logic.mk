RTL_SOURCES   := $(sort $(wildcard rtl/*.sv))
MODEL_SOURCES := model/micskew_line.sv model/micskew_sampler.sv model/micskew_div16.sv model/micskew_loop.sv
LOGIC_BUILD   := build/logic

.PHONY: rtl model-top logic-bench reset-test logic-case

# LINT AND COMPILE
# read_slang defines SYNTHESIS, so the assertions are read again without it.
rtl: build/rtl/micskew_logic.vvp

build/rtl/micskew_logic.vvp: $(RTL_SOURCES)
	@mkdir -p build/rtl
	@verilator --lint-only -Wall --top-module micskew_logic $(RTL_SOURCES) >build/rtl/lint.log 2>&1 || { cat build/rtl/lint.log >&2; exit 1; }
	@yosys -q -l build/rtl/yosys.log -p "read_slang $(RTL_SOURCES); hierarchy -check -top micskew_logic; proc; check -assert" >/dev/null 2>&1 || { cat build/rtl/yosys.log >&2; exit 1; }
	@yosys -q -l build/rtl/yosys_assert.log -p "read_slang --no-synthesis-define $(RTL_SOURCES); hierarchy -check -top micskew_logic; proc" >/dev/null 2>&1 || { cat build/rtl/yosys_assert.log >&2; exit 1; }
	@iverilog -g2012 -s micskew_logic -o $@ $(RTL_SOURCES) 2>build/rtl/iverilog.log || { cat build/rtl/iverilog.log >&2; exit 1; }

# CLOSED-LOOP MODEL
model-top: $(LOGIC_BUILD)/model_top.vvp

$(LOGIC_BUILD)/model_top.vvp: $(RTL_SOURCES) $(MODEL_SOURCES) model/model_top.sv
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -s model_top -o $@ $(RTL_SOURCES) $(MODEL_SOURCES) model/model_top.sv 2>$@.log || { cat $@.log >&2; exit 1; }

# LOGIC BENCH
# Each step must leave its figure line, or the bench counts as not run.
$(LOGIC_BUILD)/logic_tb.vvp: $(RTL_SOURCES) $(MODEL_SOURCES) tb/logic_tb.sv
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -s logic_tb -o $@ $(RTL_SOURCES) $(MODEL_SOURCES) tb/logic_tb.sv 2>$@.log || { cat $@.log >&2; exit 1; }

$(LOGIC_BUILD)/reset_tb.vvp: $(RTL_SOURCES) tb/reset_tb.sv
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -s reset_tb -o $@ $(RTL_SOURCES) tb/reset_tb.sv 2>$@.log || { cat $@.log >&2; exit 1; }

reset-test: $(LOGIC_BUILD)/reset_tb.vvp
	@vvp -n $< > $(LOGIC_BUILD)/reset_tb.out
	@grep -q '^reset_unknown_outputs = [0-9]*$$' $(LOGIC_BUILD)/reset_tb.out || { echo "reset test did not finish" >&2; exit 1; }
	@cat $(LOGIC_BUILD)/reset_tb.out

# Every RTL assertion that fires prints an ERROR line, and each one is added to the failures.
logic-bench: rtl $(LOGIC_BUILD)/logic_tb.vvp reset-test
	@vvp -n $(LOGIC_BUILD)/logic_tb.vvp > $(LOGIC_BUILD)/logic_tb.out
	@grep -q '^failures = [0-9]*$$' $(LOGIC_BUILD)/logic_tb.out || { echo "logic bench did not finish" >&2; exit 1; }
	@grep -q '^cal_fail_flagged = [01]$$' $(LOGIC_BUILD)/logic_tb.out || { echo "logic bench did not finish" >&2; exit 1; }
	@$(PYTHON) tools/logic_failures.py $(LOGIC_BUILD)/logic_tb.out

# ONE CASE
# The fault runs use this, so a slip is judged by the case that exercises it whatever the rest of the bench gives.
logic-case: rtl $(LOGIC_BUILD)/logic_tb.vvp
	@test -n "$(CASE)" || { echo "logic-case: set CASE to a case number" >&2; exit 1; }
	@rm -f $(LOGIC_BUILD)/logic_cases.log
	@vvp -n $(LOGIC_BUILD)/logic_tb.vvp +case=$(CASE) > $(LOGIC_BUILD)/logic_case.out
	@grep -q '^checks [1-9][0-9]*,' $(LOGIC_BUILD)/logic_cases.log || { echo "logic-case: case $(CASE) ran no check" >&2; exit 1; }
	@$(PYTHON) tools/logic_failures.py $(LOGIC_BUILD)/logic_case.out > $(LOGIC_BUILD)/logic_case.counted
	@cat $(LOGIC_BUILD)/logic_case.counted
	@grep -q '^failures = 0$$' $(LOGIC_BUILD)/logic_case.counted || { echo "logic-case: case $(CASE) failed"; exit 1; }
