LOOP_CORNERS_OUT := build/loop-corners

.PHONY: loop-corners

# WHOLE LOOP AT SS AND FF
# About an hour of CPU a corner, so it is run by hand and never by CI. The corners run one
# after the other to keep to one ngspice, and a failed corner still leaves its log and lines.
loop-corners: netlists cosim
	@mkdir -p $(LOOP_CORNERS_OUT)
	@rm -f $(LOOP_CORNERS_OUT)/figures.txt
	@status=0; for corner in ss ff; do \
	    LOOP_FORM=whole signoff sim signoff/micskew.toml loop --corner $$corner \
	        --out $(LOOP_CORNERS_OUT)/$$corner > $(LOOP_CORNERS_OUT)/$$corner.log 2>&1; \
	    code=$$?; [ $$code -eq 0 ] || status=1; \
	    { echo "# $$corner, signoff sim exit $$code"; \
	      grep -h -E '^[a-z_]+ = |^loop(deck|\.py): ' $(LOOP_CORNERS_OUT)/$$corner/spec/loop/$$corner/command.log \
	        || echo "no figures or notes: see $(LOOP_CORNERS_OUT)/$$corner.log"; } >> $(LOOP_CORNERS_OUT)/figures.txt; \
	done; cat $(LOOP_CORNERS_OUT)/figures.txt; exit $$status

# STEP CAP COMPARISON
# The first 24 ns of the short run at tt at each cap of LOOP_STEPS, compared edge by edge with the finest.
# LOOP_PRESET="band tap fine" skips the block fit. About an hour of CPU, so it is run by hand only.
LOOP_STEP_OUT := build/loop-step

.PHONY: loop-step

loop-step: netlists cosim
	@mkdir -p $(dir $(LOOP_STEP_OUT))
	@LOOP_FORM=step signoff sim -j 1 signoff/micskew.toml loop --corner tt --out $(LOOP_STEP_OUT) \
	    > $(LOOP_STEP_OUT).log 2>&1; \
	grep -h -E '^[a-z_0-9]+ = |^loop(deck|\.py): ' $(LOOP_STEP_OUT)/spec/loop/tt/command.log \
	    || { echo "no figures: see $(LOOP_STEP_OUT).log"; exit 1; }
