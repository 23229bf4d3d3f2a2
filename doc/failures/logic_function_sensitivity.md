# A learned hand-off correction was not used on the next crossing

The first version of the hand-off correction read the table through a function, `k_at(tap_q)`, in a continuous assignment, and that function read the correction registers itself. In the logic bench (case 18, model, every corner's tables) the first crossing learned its correction, for example 5 codes at ff, but the second crossing, down across the same boundary, still shifted the fine code by k. The third crossing, up again, used the correction.

## Cause

Icarus evaluates a continuous assignment again only when one of its operands changes. The registers read inside the function are not operands, so `k_down` kept the value it had when `tap_q` last changed, before the correction was written. The third crossing worked only because the second one had changed the tap. Synthesis reads the function as logic and would have used the correction, so the layout and the model would have disagreed.

## Fix

The three table reads (the boundary above the tap, the one below it, and the one being judged) are made in an `always_comb` process, and the functions that remain take every value they use as an argument. Case 18 then showed the correction on the second crossing at every corner.
