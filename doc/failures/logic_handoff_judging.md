# Judging a hand-off for the step correction

The hand-off correction learns, for each tap boundary, how far the lock point moved in fine codes when the tap stepped, and uses that step on the next crossing of the boundary in either direction. The difficulty is to tell the step error from the overshoot of the approach and from drift.

## Attempts

Logic bench case 18 (model, interim tables, 4 GHz), with the step of the boundary next to the lock tap moved by +5 and -5 fine codes. The figure is the shift of the fine code on the second crossing against the step there, in codes.

| attempt | judged at | compared with | result |
|---|---|---|---|
| 1 | the third reversal after the hand-off, only if its swing is still | centre of the last swing before the hand-off, moved by the shift | learned in one of the six runs, the others kept k (about 5 codes off) |
| 2 | the first still swing, at least three reversals on, within 64 updates, and only after a hand-off from a dither whose last two reversals of each kind are equal | as 1 | learned at every corner, but 4 codes at tt for a step 4.83 codes over k, so the second crossing shifted 28 for 29.03 |
| 3 | as 2 | the code next to the hand-off point (54 up, 9 down), moved by the shift, and only for hand-offs made while locked | within 0.99 codes on every second and third crossing |

## Causes

- In attempt 1 the third reversal after a hand-off of five codes fell in the approach. With lock held, the gated moves reach six of one sign and the override ends the skipping, so the code overshoots and the first reversals differ by several codes. The still test rejected them, and the judgement was dropped.
- In attempt 2 the centre of the swing before the hand-off lies half a code behind the lock point. A hand-off up fires when the lock point has just passed 54 and the dither sat on 53 and 54, so the swing centre read 53.5 for a lock point at about 54. The error added to the rounding of the swing centre after the hand-off, and a step error of 4.83 codes was learned as 4.

## Fix

Attempt 3. The judgement is armed only for a hand-off from a still two-code dither while locked, where the code next to the hand-off point is the best estimate of the lock point. The error is kept in half codes and rounded to whole codes away from zero, and an error below two codes is not learned, so a line without mismatch keeps k.
