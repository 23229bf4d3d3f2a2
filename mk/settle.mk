.PHONY: settle-cosim

# SETTLING RUN LOGIC
all: settle-cosim

settle-cosim: $(COSIM_BUILD)/settle_cosim.vvp

$(COSIM_BUILD)/settle_cosim.vvp: tb/cosim/settle_cosim.sv tb/cosim/settle_line.sv tb/cosim/settle_div.sv tb/cosim/run_end.sv $(sort $(wildcard rtl/*.sv))
	@mkdir -p $(COSIM_BUILD)
	@iverilog -g2012 -s settle_cosim -o $@ $^ 2>$@.log || { cat $@.log >&2; rm -f $@; exit 1; }
