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

None on the rules this time. Holding a second continuing move for two more decisions would make a false move about 20 times rarer, but it delays every step by one update, and the reference steps of cases 5 and 14 already clear lock at exactly the 15 updates that they allow (doc/failures/logic_noise_dither.md, attempt 3, for what longer holds cost).
