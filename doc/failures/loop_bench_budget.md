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

## Attempt 4: holds read from the settled edges, the settling run booted

Every part was weighed against the clean-clone sign-off run of 0f4ab2a (49.6 CPU-minutes at tt,
48.3 at ss), whose folders hold every edge the bench read.

- Block and lock-point holds. In that run's block and lock-point decks at tt, ss and ff, both
  wire scales, the fourth settled edge of each setting came at most 7.8 cycles into the first
  setting, 7.8 into fine 63, 7.5 into tap 15, 9.1, 9.7 and 9.4 into the band settings and 9.0
  into the lock-point run's first setting. The holds now end about a cycle after those edges
  (table in doc/model.md): 25 cycles against 29 for the loop's block run, 18 against 20 for the
  lock-point run and 56 against 65 for the model bench.
- Sampler ramps. The first decision of all 102 ramps of that run read early, as each ramp's
  start puts it, so each ramp now lets one cycle pass instead of three before it counts. The
  offsets came out the same to every printed digit. Thirty seeds on one deck were tried again
  at tt (the seeds' subcircuits of that run on their shared pins): after 369 CPU-s it had not
  ended, against 11.8 s for one seed deck on the machine at the same time, so the seeds stay on
  thirty decks, as attempt 3 found.
- Settling run. It now takes the short run's boot edges, so the preset stands from update 0
  instead of update 4, and it ends at the update that shows its closing turn instead of two
  updates later. The calibration lasts 7 ns instead of 10. At tt the run ends at 96.2 ns against
  124.2 ns, with the same codes and the same mean error to 0.001 ps.
- `.options bypass=1` on the first 1.5 ns of the tt block deck took 61.5 CPU-s against 60.9 s
  without it, so the OSDI devices are evaluated at every step either way.
- The short run's step cap is already 1.25 ps, and its 40 ns are the boot, the three updates in
  which the logic ignores its decisions after a preset, the approach and the update after the
  turn, all of which a figure needs (attempt 3).

On commit cb52107 (`signoff sim -j 1 signoff/micskew.toml loop --corner tt|ss --at
wire_scale=1`, load average 8 to 10 on 8 cores) the bench took 2755.1 s (45.9 minutes) at tt and
2597.7 s (43.3 minutes) at ss, against 2973.4 s and 2899.6 s before. The parts are in doc/loop.md
(CPU). Every printed figure kept its value except agreement_pct at ss (10.31 to 9.757, from the
model's 0.01 ps print) and phase_error_ps (0.9403 to 0.9398 at tt, 1.349 to 1.348 at ss). The
model bench, on the same holds, took 610.2 s at tt and 566.1 s at ss against 663.0 s and 641.7 s,
with the same lock_time_us (doc/model.md), and stays above its 8 minutes too.

## What is left

The bench stays above its budget: 45.9 CPU-minutes at tt and 43.3 at ss, against 30. The short
run takes 1475 to 1612 s of it, 25 to 27 minutes, and every other part together about 1100 s.
By the rates of these runs, meeting 30 minutes needs about 16 minutes less, which no bench
option found here gives. Even without every other part the short run would leave only 3 to 5
minutes. It would take a short run that holds fewer devices or fewer nanoseconds, for example
without the 12 ns in which the logic ignores its decisions after a preset, which is the logic's
rule and not the bench's.
