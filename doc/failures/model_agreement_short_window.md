# The short run's agreement could not see a latency error

At ss and ff the two-run form compared the model with a 40 ns transistor run that started three codes late. The preset took hold at update 2 and the first move came at update 6, so the run held four updates from the first move, all on the approach. A model with one more update of latency holds the same codes on the approach and first differs in the update after the turn, so it scored 0.0% there. The bench also chose the model's added latency (0, 1 or 2 updates) as the one that agreed best, and over four updates the three tied, so the settling runs took whichever came first (design review R33).

## Fix

- The model's latency is now that of its own pipeline (the logic's synchroniser and the line model's upd synchroniser and latches), with no added updates, and the bench no longer fits it.
- The short run lasts through the update after its first turn. run_end stops the deck one update after the first change of direction, so that update has its whole lclk cycle of clk_out edges, and the model is compared on every update from the one before the first move to that one.
- The preset is the third code above the threshold, so the turn comes at update 10 and the deck stops at 52 ns at tt, ss and ff alike (doc/failures/loop_short_step.md).

On the short window the nominal model against itself gives 0.0%, one more update of latency 69 to 95%, and a fine step doubled or halved 86 to 190%, from presets 2.1 to 2.9 codes late (tests/test_agreement.py, model runs in Icarus).
