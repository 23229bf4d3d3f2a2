# Lock cleared while tracking a fast ramp on the second period

The range floor locks end positions 1 and 2 of the drift ramp case on the second period. There a 10% change of every delay over 300 updates moves the lock point by 0.19 to 0.23 fine codes an update (tt parameter set, 4 GHz), twice the rate on the first period. Lock cleared 19 times in each of these two ramps, although the error stayed within 2.6 ps and neither lol nor a restart came.

## Cause

The two-code mode acts on one decision in three, and each reversal costs one move against the ramp. With n moves of one sign and one reversal a cycle, the loop follows (n - 1) / (3 (n + 1)) codes an update, which is 0.20 for four moves and 0.24 for six. The ramp therefore needs five or six moves between reversals, and the override fires when six are not enough.

The trace (`vvp -n build/logic/logic_tb.vvp +case=7 +trace`) shows that the loop kept reversing every 15 to 21 updates and did follow the ramp. The locked centre was the bare span of the last three reversal codes, and a cycle of four moves ended exactly three codes past the previous peak, which is the limit. One more move, or the extra ignored decision after a hand-off, cleared lock. After a clear the plain bang-bang swing relocked at once, and the two-code entry set the code to the centre of that swing, about three codes behind the ramp. The gated moves then gained only 0.1 code an update, so no reversal came until the override fired and overshot by two codes, which cleared lock again.

## Fix

- The locked centre is widened on both sides by the largest change between reversals of one kind (peak to peak, trough to trough) over the last two cycles. Five reversal codes are kept, and a hand-off moves all of them by k. A still dither shows no change, so a step from it clears lock after the same four codes as before.
- The stray is judged on the code that the acted decision asks for, which is the code it saw moved by one step. Moves already in flight once the override has ended the skipping are not counted, because they say nothing about the lock point.

## Attempts

Logic bench, model, tt parameter set, 4 GHz, `vvp -n build/logic/logic_tb.vvp +case=7`. The figure is the number of lock drops in each of the ramps from positions 1 and 2.

| attempt | locked centre and stray | lock drops |
|---|---|---|
| before | bare span of the last three reversal codes, current code | 19 |
| 1 | span carried on in the drift direction by the change between the last two reversals of one kind | 6 |
| 2 | as 1, stray judged on the code the decision asks for | 1, at the turn from falling to rising codes |
| 3 | span widened on both sides by the largest change over two cycles, stray as 2 | 0 |

With attempt 3 the whole logic bench has 0 failures in 1024 checks. Both reference steps still clear lock 15 updates after the step, and the noise runs hold lock for 2000 updates at every corner.

The margin is small. The first cycle of the ramp starts from a still dither at full rate and carries the code exactly three codes past the span, the limit, and the two turns of the ramp leave one code. With a stray limit of two codes lock cleared twice in each ramp. A step that comes during a fast ramp clears lock later, by up to the widening, and the loss rule of 24 decisions still applies to it.

We also ran the ramps from positions 1 and 2 by hand with the ss and ff parameter sets, which the bench does not. With ss (0.13 codes an update) lock held. With ff (t_coarse 8 ps, t_fine 0.5 ps) the ramp asks for 0.33 to 0.37 codes an update, as fast as the gated moves go with no reversal at all, and for six coarse steps either way, while the range shift leaves three taps below the lock tap. Lock cleared 5 times in each ramp (21 and 20 before the fix), and twice the fine code ran out at band 3 tap 0, the tap slewed to the band end and the search restarted. Drift of this size on the second period at ff is beyond the range the band leaves, whatever the lock rule.
