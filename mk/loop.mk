LOOP_WHOLE_OUT := build/loop-whole
LOOP_WHOLE_CORNERS := tt ss ff
LOOP_WHOLE_SIM ?= signoff sim
LOOP_WHOLE_POLL ?= 60
LOOP_VERDICT = $(PYTHON) tools/loop_verdict.py

.PHONY: loop-whole $(LOOP_WHOLE_CORNERS:%=loop-whole-%) $(LOOP_WHOLE_CORNERS:%=loop-whole-run-%)

# WHOLE LOOP ON TRANSISTORS
# 52 to 77 CPU-minutes a corner, so it is run by hand once per change of the delay path or the
# logic, never by CI. Each corner is its own signoff sim with one ngspice at a time, and
# make -j3 loop-whole runs the three corners side by side. The run of a corner always succeeds
# so that the others finish and every figure is collected. The verdict of each corner, its
# figures against the loop rows at wire_scale 1, then decides the exit.
loop-whole: $(LOOP_WHOLE_CORNERS:%=loop-whole-run-%)
	@cat $(LOOP_WHOLE_CORNERS:%=$(LOOP_WHOLE_OUT)/%.figures) > $(LOOP_WHOLE_OUT)/figures.txt
	@status=0; \
	for corner in $(LOOP_WHOLE_CORNERS); do \
	    $(LOOP_VERDICT) --corner $$corner $(LOOP_WHOLE_OUT)/$$corner.figures >> $(LOOP_WHOLE_OUT)/figures.txt || status=1; \
	done; \
	cat $(LOOP_WHOLE_OUT)/figures.txt; \
	exit $$status

$(LOOP_WHOLE_CORNERS:%=loop-whole-%): loop-whole-%: loop-whole-run-%
	@$(LOOP_VERDICT) --corner $* $(LOOP_WHOLE_OUT)/$*.figures

# Progress is the bench's own notes, printed as they reach its log.
$(LOOP_WHOLE_CORNERS:%=loop-whole-run-%): loop-whole-run-%: netlists cosim
	@mkdir -p $(LOOP_WHOLE_OUT)
	@rm -rf $(LOOP_WHOLE_OUT)/$*; rm -f $(LOOP_WHOLE_OUT)/$*.figures
	@LOOP_FORM=whole $(LOOP_WHOLE_SIM) signoff/micskew.toml loop --corner $* --at wire_scale=1 \
	    --out $(LOOP_WHOLE_OUT)/$* > $(LOOP_WHOLE_OUT)/$*.log 2>&1 & job=$$!; \
	logs="$(LOOP_WHOLE_OUT)/$*/spec/loop/$*_wire_scale_1.0/command.log $(LOOP_WHOLE_OUT)/$*/spec/loop/$*/command.log"; \
	seen=0; \
	while kill -0 $$job 2>/dev/null; do \
	    sleep $(LOOP_WHOLE_POLL); \
	    log=$$(ls $$logs 2>/dev/null | head -n 1); \
	    [ -n "$$log" ] || continue; \
	    lines=$$(wc -l < $$log); \
	    sed -n "$$((seen + 1)),$${lines}p" $$log | grep -E '^loop(deck|\.py): ' | sed 's/^/$*: /'; \
	    seen=$$lines; \
	done; \
	wait $$job; code=$$?; \
	log=$$(ls $$logs 2>/dev/null | head -n 1); \
	{ echo "# $*, signoff sim exit $$code"; \
	  grep -h -E '^[a-z_0-9]+ = |^loop(deck|\.py): ' $${log:-/dev/null} | grep -v -E '^loopdeck: +[0-9.]+ of ' \
	    || echo "no figures or notes: see $(LOOP_WHOLE_OUT)/$*.log"; } > $(LOOP_WHOLE_OUT)/$*.figures; \
	echo "$*: signoff sim exit $$code"

# STEP CAP COMPARISON
# The first 24 ns of the short run at tt at each cap of LOOP_STEPS, compared edge by edge with the finest.
# LOOP_PRESET="band tap fine" skips the block fit. About an hour of CPU, so it is run by hand only.
LOOP_STEP_OUT := build/loop-step

.PHONY: loop-step

loop-step: netlists cosim
	@mkdir -p $(dir $(LOOP_STEP_OUT))
	@LOOP_FORM=step signoff sim -j 1 signoff/micskew.toml loop --corner tt --at wire_scale=1 --out $(LOOP_STEP_OUT) \
	    > $(LOOP_STEP_OUT).log 2>&1; \
	grep -h -E '^[a-z_0-9]+ = |^loop(deck|\.py): ' $(LOOP_STEP_OUT)/spec/loop/tt_wire_scale_1.0/command.log \
	    || { echo "no figures: see $(LOOP_STEP_OUT).log"; exit 1; }
