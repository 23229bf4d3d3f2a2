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
