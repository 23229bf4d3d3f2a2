# The noisy dither runs spread over four codes after the timing moved

With the restart on a run of one sign, the calibration check and the reset synchroniser, every case reaches lock a few updates later than before, so each noise seed meets the loop at a different point of its dither. Three noise runs of the logic bench (model, interim tables, 0.3 ps rms sampler noise) then spread over four fine codes against a limit of three (high less low 2):

| case | corner | seed | codes | updates |
|---|---|---|---|---|
| 15 sampler noise | ff | 9 | 15 to 18 | 2000 |
| 17 dither from lock | tt | 22 | 28 to 31 | 300 |
| 17 dither from lock | ff | 22 | 15 to 18 | 300 |

Lock held in all three, with no tap move. These checks stay in the bench as misses, so the logic bench reports 3 failures.

## Cause

The locked-dither rules did not change, and the margin was already thin (doc/failures/logic_noise_dither.md). On the ff tables the fine step is about 0.45 ps, so the noise is about 0.65 codes rms. The lock point sits near code 16, the dither uses 15, 16 and 17, and a held move from 17 to 18 needs only two wrong decisions in a row, each about 6% likely one code from the lock point. At tt seed 22 the code went from 30 to 28 in the updates right after lock, before the dither counted as still and moves were held.

Case 15 was run with 8 more seed sets (100, 110 up to 170, plus the corner index) on the RTL before the change (commit b7bb50a) and after it, with the same bench. The ff run spread over four codes in 7 of 8 seed sets before and 6 of 8 after, ss in 1 of 8 both times, and tt never. The bench's seeds 7, 8 and 9 passed before by chance.

## Attempts

Three rules were tried. Each was first run on some of the cases that it could break (from 5, 7, 11, 13 to 15, 17, 18, 21 and 22, model, interim tables) and on more seeds of the noise cases, and the first and third were run on the whole bench. The seed figures come from cases 15 and 17 run alone with `+case` and a copy of tb/logic_tb.sv whose seed bases are plusargs: case 15 with bases 100, 110 up to 170 (24 runs of 2000 updates) and case 17 with bases 31, 41 up to 81 (54 noise runs of 300 updates). On the RTL before the attempts (commit 65de388), 11 of the 24 case 15 runs spread over four codes (tt 4, ss 1 and ff 6 of 8 each) and 7 of the 54 case 17 runs did.

| attempt | rule | steps cleared after | noise runs over three codes (case 15, case 17) | other failures |
|---|---|---|---|---|
| 1 | in a still dither, a continuing move from a code at or past the edge of the swing (highest or lowest of the last four reversal codes) waits until three decisions of one sign, skipped ones included, have seen a code there, and the stored reversal codes are set to the locked code at lock | 15 updates | 3 of 24, 0 of 54 | whole bench 2, both case 11 ss 4.50 GHz with the bands moved by 1.5 steps, where lock cleared once |
| 2 | four decisions at the edge, three past it, and lock cleared by five decisions of one sign past the swing, so that the steps keep their time | 14 updates | 0 of 24, 0 of 54 | case 7 17, case 18 12, case 21 4 |
| 3 | as 1, with the reversal codes set to the locked code at lock only when the swing of the lock update is at most five codes | 15 updates | 3 of 24, 2 of 54 | none |

In attempt 1 the wide swing came from a lock that asserted at the end of a 17-code walk (codes 22 to 39). Its centre was six codes from the lock point, so the narrow centre cleared lock on the way there. Attempt 3 keeps the wide swing in that case, as before.

The rule of attempt 2 lost lock in the ramps, because a ramp that starts from a still dither looks like a step for its first ten updates. Five variants of it were run on cases 7, 18 and 21 (and 5 and 14 where they had the lock clear), and none passed:

- without the lock clear, cases 7 and 18 failed 4 and 10 checks
- with a still test that also compares reversals two cycles apart, cases 7, 18 and 21 failed 17, 12 and 4 checks
- with three decisions at the edge, two past it, the clear at six decisions and that still test, the steps cleared after 14 updates, but the second-period ramps of case 7 lost lock 13 times each (2 failures)
- as that, with the clear at seven decisions, the steps cleared after 15 updates and those ramps lost lock 49 times each
- as that, without the clear, those ramps lost lock 3 times each

## Fix

Attempt 3. The whole logic bench then passes, and the noise runs of the bench stay within three codes (see doc/logic.md, Results).

The hold costs the steps nothing, because a step from a still dither is held only at the edge (two updates, as the two single holds of the rule before), and the run then carries each further move at once. A ramp is held the same way, and the second-period ramps of case 7 still hold lock.

The margin is still thin at tt, where the lock point sits almost on code 30. The decision there is close to even, so three decisions that agree at the edge are common, the skipped decisions seen there then carry the run, and one wrong decision at 29 takes the code to 28. Case 15 run alone (`+case=15`) spreads over four codes at tt (28 to 31), because the model starts it in a different state than the whole bench does. Holding that move past the edge for one more decision cost the second-period ramps their lock (attempt 2, last variant). A fourth decision at the edge was not run without the lock clear of attempt 2. It would add one update to every step, and the steps already clear lock at the 15 updates allowed. The seed runs that still spread are tt 28 to 31 and 29 to 32 and ff 14 to 17 in case 15, and tt seed 33 and ss seed 71 in case 17.
