# The hand-off correction broke setup at the slow library

The first flow run with the hand-off correction (`bash flow/run.sh`, routed and extracted layout) gave -257.2 ps of setup slack at the slow library, on paths from `tap_q` to `since_move_q` and `reversals_q` of 3612 ps against a period of 3200 ps. Hold (+19.8 ps) and routing (0 violations) were clean.

## Cause

The step of a hand-off was combinational: the tap selected the boundary's correction out of the table, k was added and limited to 8 to 40, and the result shifted the fine code and the five stored reversal codes. The stray test then compared the code asked for, taken from the shifted fine code, with the shifted reversal codes, and its result cleared lock and reset `since_move_q` and `reversals_q`. One cycle therefore held the table read, two adders, the limit, the shifts and the whole stray test.

## Fix

- The two steps (the boundary above the tap and the one below) are registered, one update behind the tap, k and the table. Three decisions are ignored after every tap move, calibration and preset, so only a hand-off in the update right after a correction is written could use the step from before the write.
- The stray test is made only in updates without a hand-off, against the reversal codes before any shift, and the code asked for is taken from the fine step before the hand-off. A hand-off lands on the shifted reversal codes by construction, so it never strayed.

The logic bench gave the same figures in every case, and the next flow run gave +97.7 ps of setup slack at the slow library, on the path from ref_alive to `reg_rdata` as before, with +500.3 ps on the worst register-to-register path (`late_sync` to `since_move_q`).
