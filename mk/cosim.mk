COSIM_BUILD := build/cosim

.PHONY: cosim

# D_COSIM LOGIC
all: cosim

cosim: $(COSIM_BUILD)/loop_cosim.vvp

$(COSIM_BUILD)/loop_cosim.vvp: tb/cosim/loop_cosim.sv tb/cosim/run_end.sv $(sort $(wildcard rtl/*.sv))
	@mkdir -p $(COSIM_BUILD)
	@iverilog -g2012 -s loop_cosim -o $@ $^ 2>$@.log || { cat $@.log >&2; rm -f $@; exit 1; }
