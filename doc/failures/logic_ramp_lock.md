# Lock lost and the search restarted in drift ramps on the measured tables

Case 7 ramps every delay to +10%, to -10% and back over 1200 updates, and it ran only on the tt parameter set at 4 GHz without noise. On each corner's interim tables the same ramps cleared lock and restarted the search while the loop was following them.

## Runs

All runs are model runs in Icarus with the interim line tables (tests/cases/line_tables), made with two scratch testbenches that are not kept in the tree:

- The noise set runs the ramps of case 7 after a cold start at 3.0, 4.0 and 5.0 GHz on the tt, ss and ff tables with 0.3 ps rms sampler noise, seeds 41 to 46, so six runs a point and 54 in all. It counts lock drops, lol and restarts during the ramps and the peak error while locked, and a point misses when any run drops lock, raises lol, restarts or has a locked error of six fine steps or more.
- The sweep set runs the same ramps without noise at 3.0 to 5.0 GHz in 0.25 GHz steps on each corner's tables (27 runs), and again at 3.0, 4.0 and 5.0 GHz on the tt and ss tables with each tap step of every band moved by a Gaussian error (8 seeds, 1.0 and 1.4 ps rms, 96 runs), which stands in for the line's mismatch.

On the RTL of commit ef7d3d0 the sweep set without mismatch dropped lock 2, 6 and 2 times at ss 4.25, 4.5 and 4.75 GHz, where the range floor puts lock on the second period and the ramp moves the lock point 0.23 codes an update. The noise set gave:

| corner | 3.0 GHz | 4.0 GHz | 5.0 GHz |
|---|---|---|---|
| tt | 33 drops, 4 restarts | 7 drops, 2 restarts | 6 drops, 3 restarts |
| ss | 18 drops, 1 restart | 2 drops, 2 restarts | 14 drops, 3 restarts |
| ff | 17 drops, 8 restarts | 7 drops, 3 restarts | 12 drops, 5 restarts |

## Cause

- The loss count ran while locked. A locked loop follows a ramp at up to one code every three updates with every decision of one sign, so 24 of them came during a ramp and restarted the search with lock asserted.
- The locked centre moved only at reversals. A ramp that starts from a still dither has no drift to widen the centre with, and the code follows it one code every three updates with no reversal until it has caught up, five or six moves later, so the fourth move cleared lock as a step would.
- With noise a ramp sometimes looked still over two cycles just before a hand-off and just after it. The hand-off was then judged and the drift during the judgement, up to eight codes, was learned as the step error of that boundary. The next hand-off across it put that error on the phase (4.47 ps in a noise run at ss 3.0 GHz with seed 45).

## Attempts

Each attempt adds to the one before. The figures are from the noise set.

| attempt | rule | drops | restarts | points over six fine steps |
|---|---|---|---|---|
| before | | 116 | 31 | 2 (tt 4.0 GHz 7.7, ff 4.0 GHz 10.4) |
| 1 | loss count only while lock is clear, from every entry to tracking | 142 | 0 | 2 (the same) |
| 2 | locked centre widened in the direction of a run by its acted moves, up to six | 0 | 0 | 5 (tt 3.0 GHz 6.1, tt 4.0 GHz 7.7, ss 3.0 GHz 9.9, ss 5.0 GHz 10.0, ff 3.0 GHz 7.6) |
| 3 | hand-off judged only when both kinds of reversal are still over the last two cycles | 0 | 0 | 2 (tt 4.0 GHz 8.6, ff 3.0 GHz 8.6) |
| 4 | hand-off armed only from a dither still over three cycles, and judged when the last three pairs of reversals of one kind are each within one code | 0 | 0 | 0 |

Attempt 4 is the rule now (commit 1afb390). The sweep set then gives no drop and no restart without mismatch. With the tap steps moved by 1.0 ps rms it gives none in 48 runs, and by 1.4 ps rms 5 drops in 3 of 48 runs. The two of those that were traced each came after a hand-off whose step was off by 3.2 and 3.8 ps (six and seven codes) while the ramp went on in the same direction, so the code ran past the six gated moves and the three codes of margin. The line's 10-seed mismatch run gave hand-off errors up to 3.3 ps at ss. The RTL of ef7d3d0 gave 134 drops and restarts in the 96 mismatch runs.

## Cost

A ramp and a step look the same until the override ends the skipping, so the centre now follows a step for its first six moves as well. Lock clears 25 updates after the 3.0 to 5.0 GHz and 4.0 to 3.8 GHz steps of cases 5 and 14 instead of 15, and those three checks (within 15 updates) fail in the logic bench. The loss count then starts, so the restart after a step comes 24 decisions after the clear, and the steps of case 19 that restart relock 27 to 30 updates later than before (173 to 270 updates after the step). The 4.0 to 3.8 GHz step is tracked to its new lock point within those 24 decisions and relocks there, 46 to 51 updates after the step, with no lol and no restart, so the three checks of case 19 that ask for a restart after it fail.
