# Loop bench above 30 CPU-minutes a corner

The loop bench must stay under 30 CPU-minutes a corner with its block fit and the sampler's seeds. The two-run form at every corner replaced the 128 ns whole loop at tt (4402 s of deck in the clean-clone run of commit 2c4de21), but the short run on transistors still holds the full 1051-device deck.

## Attempt 1: lighter block fit and a short run that stops at its turn

- The block run holds band 0 only (fine 0 and 63 at tap 0, tap 15 at fine 0), 29 reference cycles against 66, because the lock-point run measures the band and tap that the closed loop uses. At tt and ss it gave the same lock codes and fine step as the full deck of the clean-clone run (band 0 tap 12 fine 26 and 0.543 ps at tt, band 0 tap 5 fine 36 and 0.852 ps at ss).
- The block and loop decks use `.options klu`. On the first 3 ns of the tt loop deck it took 131 s against 147 s, and on the model bench's block run 696 s against 751 s, with the same fit to four figures.
- The short run stops one update after its first turn (run_end's short form), at 48 ns from the second code above the threshold.

| part | tt | ss |
|---|---|---|
| block run, 29 cycles | 303 s | 278 s |
| sampler without mismatch, loaded deck | 156 s | 159 s |
| sampler, 30 seeds | 296 s | 285 s |
| lock-point run, 20 cycles | 162 s | 189 s |
| short run, 48 ns | 2140 s | 2017 s |
| model runs | below 1 s | below 1 s |
| settling run | 292 s | 306 s |
| bench | 3349 s (55.8 min) | 3234 s (53.9 min) |

These are the runs of doc/failures/loop_short_step.md (commit ea90915), made side by side with other benches on the machine. The short run's deck ran at 44.6 and 42.0 CPU-s per ns, against 26.6 measured for the same deck on a quieter machine (design review R35). At 26.6 the bench would come to about 36 minutes. The preset moved to the third code above the threshold after these runs (doc/failures/loop_short_step.md), which adds 4 ns to the short run.

## Attempt 2: the final form

With the preset at the third code above the threshold, on commit fa539c9, the tt bench took 2770 s (46.2 minutes: block run 266 s, sampler 107 s and seeds 226 s, lock-point run 162 s, short run 1768 s for 52 ns, settling run 241 s) and the wire-doubled twin at tt 2669 s (44.5 minutes, short run 1732 s for 55 ns). The short run's deck ran at 34 and 31 CPU-s per ns there.

## What is left

The short run spends 28 ns before its first move: 12 ns until the logic takes a preset (the divider's first rising edge at 4 ns and two more before the logic leaves its restart) and 16 ns in which the logic ignores the three decisions after the preset. Neither can be shortened on the bench's side. Of the rest, the 30 sampler seeds could share one deck, and the loaded sampler ramp (about 80 s) only confirms the replayed one to 0.1 ps. The bench stays above its budget.
