# The locked dither spread over four codes with sampler noise

Once lock asserted at a reversal together with the two-code mode, the dither counted from the lock update stayed on two adjacent codes without noise. With 0.3 ps rms of sampler noise (logic bench case 17, model, interim tables, 4 GHz, seeds 21, 22 and 23) the fine code spread over four codes (high less low 3) in eight of the nine runs over 300 updates, against the locked_dither limit of 2.

## Cause

The noise is about half a fine code rms. When the lock point lies near one code, the decision there is nearly even and the decisions one code away are wrong a few percent of the time. In the two-code mode every acted decision moves the code, so a single wrong decision took it one code past the pair, and over 300 updates this happened on both sides. The trace of seed 21 at tt held codes 29 and 30 with 40 updates at 31 and 6 at 28.

## Attempts

Each attempt is the whole logic bench. The noise figure is the number of the nine case 17 noise runs with high less low above 2.

| attempt | rule | noise runs above 2 | other failures |
|---|---|---|---|
| 1 | none | 8 | none |
| 2 | in lock, the first move that continues the last one waits for a second decision that agrees | 3 | none |
| 3 | every continuing move below the override of six waits | 0 | the three reference steps cleared lock 17 updates after the step, against 15, the second-period ramps of case 7 dropped lock 11 and 18 times, and the hand-off cases failed |
| 4 | the first two continuing moves wait | 0 | the second-period ramps of case 7 dropped lock twice each |
| 5 | as 4, only in a still dither (no change of more than one code between reversals of one kind over two cycles) | 0 | none |

## Fix

Attempt 5. The 2000-update noise runs of case 15 then held the code within three codes (high less low 2) at every corner.

The margin is thin. With the same bench and 36 other seeds (31 to 33, 41 to 43, 51 to 53 and 61 to 63 at each corner), 5 of the 36 runs spread over four codes in 300 updates. The lock point then sits on a code, the dither uses that code and both neighbours, and two wrong decisions in a row take it one code further. The locked_dither row is measured without noise, where the dither stays on two adjacent codes.
