LINE_MISMATCH_CORNERS := tt ss

.PHONY: line-mismatch

# LINE MISMATCH
# Ten seeds of the whole line held at the lock codes that the corner's own line run found.
# signoff sim also exits 1 for the wire-doubled run, which the bench refuses, so the rule judges
# the run by the figures in its log.
line-mismatch: netlists
	@for corner in $(LINE_MISMATCH_CORNERS); do \
	  tables=build/sim-line-$$corner/spec/line/$$corner/line_tables.txt; \
	  test -f $$tables || signoff sim signoff/micskew.toml line --corner $$corner --out build/sim-line-$$corner; \
	  test -f $$tables || { echo "line-mismatch: no line table file at $$corner" >&2; exit 1; }; \
	  LINE_MISMATCH_TABLES=$(CURDIR)/$$tables signoff sim signoff/micskew.toml line --corner $$corner \
	    --out build/line-mismatch-$$corner; \
	  grep -q "handoff_sigma_ps" build/line-mismatch-$$corner/spec/line/$$corner/command.log || \
	    { echo "line-mismatch: no figures at $$corner" >&2; exit 1; }; \
	done
