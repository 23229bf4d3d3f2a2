# Settling run ran to its stop time after lock

The first whole settling run (tt, preset band 0 tap 12 fine 28 with k 19, fit parameters of doc/model.md, run folder /tmp/settle_work/smoke2) held lock from update 22 and had a whole dither cycle on record by update 40, yet it ran to its 200 ns bound. That cost about 110 CPU-s more than it needed.

## Cause

run_end had gained two inputs (short_form and tracking) for the short run, and settle_cosim left them unconnected. Icarus gives no warning for an open input port, short_form read as unknown, and the whole-form block, which is guarded by `!short_form`, never ran. Replaying the run's trace through run_end with the ports tied low raised done at update 42, as expected.

## Fix

settle_cosim ties short_form and tracking low. The tt run after the fix stopped at 152.2 ns, two updates after its window closed.
