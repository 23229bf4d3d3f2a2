# tt whole loop on the balanced line ended without a whole dither cycle

`signoff sim signoff/micskew.toml loop --corner tt` on commit e7634f4 (balanced line, logic
before this round, schematic) printed `locked = 0` and stopped with "the transistor loop did
not hold lock for a whole dither cycle". Lock asserted at update 18 and held to the end of the
144 ns deck.

## Cause

Lock asserted six updates before the two-code mode. The swing went on down to fine 17 (update
23), the two-code entry set fine 20 at update 24, and the code then stepped to 21 (update 27),
back to 20 (update 30) and to 19 (update 33). The window needs two turns of one kind after lock,
and the run held one trough (update 23) and one peak (update 29) before it ended at update 35.

## Fix

The logic of this round asserts lock in the update that enters the two-code mode, and holds the
first two continuing moves of a still dither for a second decision (doc/logic.md). The model
with that logic, on the same fit and with no added latency, locks at update 21 and closes its
first dither cycle at update 29. The transistor loop has not been run again with it, so whether
144 ns is enough at tt is not shown.

The deck no longer ends at a fixed time. The d_cosim wrapper carries run_end
(tb/cosim/run_end.sv), which reads lock and the fine code as the bench does and raises done two
updates after the second turn of one kind since lock was last asserted. The deck stops on done
(`stop when`) or at 200 ns, whichever comes first. tests/test_run_end.py checks that run_end
closes at the same update as the bench's own reading of the trace, for a lock from a reversal, for
turns before lock, for a lock that drops and returns, and for a run that never locks. A stub deck
(the wrapper alone, with late from a comparator on the fine code) stopped at 121.0 ns, two
updates after the window the bench reads closed.
