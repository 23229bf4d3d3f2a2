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

## Attempt 3: the short run from lclk's first edge

With the reset synchroniser in the logic the short run lasted 60 to 64 ns, of which 32 to 36 ns
passed before the first move: four lclk cycles for the reset release and the three register
writes, and four more while the preset stood. The deck costs what it simulates, so we looked for
time in which the bench only waits.

- lclk powers up high, falls at about 2 ns and first rises at about 4 ns (a divider-only deck at
  every corner and both wire scales, made by hand). The wrapper now gives the logic five edges of
  its own while lclk first stands low, for the reset release and the three writes, and the
  preset codes reach the line before lclk's first rising edge (doc/loop.md). The logic's state at
  that edge is the one it would reach on lclk, so the first move comes at update 3 and the deck
  stops at about 40 ns. The three whole lclk cycles in which the preset stands are the power and
  alternate-edge windows, as before, so they stay.
- The 30 sampler seeds were put on one deck, every seed's pd on the same replayed pins. At tt it
  gave the same 30 offsets to the last digit, but took 316 s against 268 s for thirty decks run
  just after it on the same pins (seeds 1 to 30, run by hand). A deck of thirty copies needs as
  many device evaluations a step as thirty decks, and it took more CPU, so the seeds stay on
  thirty decks. ngspice starts a seed deck in well under a second, so there is no start-up cost
  to save either.
- The model bench no longer measures the sampler, whose offset moves lock_time by one update at
  most (doc/model.md). That saves the 63 s it took at tt on commit f2ec4cf.

The block run and the lock-point run were left as they are. The tt and ff block runs show the
first setting settled from the first clk_out edge after power-up (0.84 to 1.0 ns), so its 12
cycles could lose two or three, about 20 s a run, but no ss run was read for this.

CPU seconds, one ngspice at a time, with three whole-loop decks and other benches on the machine
(load average 7 to 9 on 8 cores):

| part | tt, clean-clone run of 79524dc | tt, commit b84c5d8 | ss, clean-clone run | ss, commit b84c5d8 |
|---|---|---|---|---|
| block run | 274 | 301 | 262 | 299 |
| sampler, no mismatch | 105 | 144 | 109 | 158 |
| sampler, 30 seeds | 220 | 303 | 234 | 307 |
| lock-point run | 201 | 243 | 189 | 207 |
| short run | 2656 (64.0 ns) | 1796 (40.0 ns) | 2320 (60.0 ns) | 1660 (39.9 ns) |
| settling run | 416 (run alone after the fix) | 423 | 430 (run alone after the fix) | 429 |
| bench (cpu_seconds) | about 3870 (64.5 minutes) | 3219 (53.7 minutes) | about 3540 (59 minutes) | 3069 (51.1 minutes) |

The new figures come from `signoff sim signoff/micskew.toml loop --corner tt|ss --at
wire_scale=1` on commit b84c5d8. The block, sampler and lock-point runs took 10 to 45% more CPU
than in the clean-clone run with the same decks, so the machine was busier. The short run went
from 41.5 to 44.9 CPU-s per simulated ns at tt (38.7 to 41.6 at ss) for 37.5% (33.5%) less
simulated time, and at the clean-clone run's rates it would take about 1660 s at tt and 1540 s
at ss. The ff short run by hand took 1836 s for 39.9 ns against 2583 s for 59.9 ns.

## What is left

The bench stays above its budget: 53.7 CPU-minutes at tt and 51.1 at ss on this machine, against
30. The short run is now 40 ns, of which 4 ns pass before lclk's first edge and 12 ns while the
logic ignores the decisions after the preset, and the rest is the approach and its turn, which the
agreement needs. By estimate, at the 26.6 CPU-s per ns of a quiet machine (about 28.6 for the 1130
devices of this deck) the short run would take about 1140 s, and the other parts about 900 s,
which is still about 34 minutes. Closing the rest needs a cheaper sampler bench (the seeds take
270 to 300 s), or a short run that holds fewer devices, which would be a different deck from the
whole loop.
