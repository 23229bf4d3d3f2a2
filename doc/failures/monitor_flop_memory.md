# Hit flop decision depended on the previous one

The first fix of the hit flop drift (monitor_hit_flop.md) swapped N8 and N9 and added a plain keeper on qb, a feedback inverter from q with two stacked 1-fin devices in each branch. Every sample then read a clean level, but the decoded periods came out compressed.

- At tt (scratch run of benches/monitor.py, schematic, m = 11) the periods decoded to 242.81 and 257.19 ps, so error_ps was 0.81. The phase sweep put the -2 ps lag at 0.00 ps, for a phase error of 2.00 ps.
- At ss (same run, m = 8) the two period transitions came 9 codes apart where 13 were expected, and the gain window missed its transition.

## Cause

The line-end edges of that tt run showed the flop deciding at a different skew in the two phases of the clock. In sweep A the flop read 1 with ref_end up to 6.8 ps behind del_end when the previous decision was 0, and up to 8.8 ps when it was 1. While qb is being written, the keeper still holds the old state and pulls against the output stage, so after a close sample the old state wins over a wider range of skews.

The sweeps interleave two histograms, so this memory moves the two transitions towards each other. Between the transitions the short period's samples read 1 and the long period's read 0, so the long period's transition is always taken after a 1 and the short period's after a 0. The separation shrinks by the width of the memory, and the same happens to the two lags of the phase sweep.

The scratch flop deck of monitor_hit_flop.md measured the memory directly, as the decision point found with the skew stepped up (previous decision 1) and then down (previous decision 0), in 0.5 ps steps.

| flop | corner | decision point, skew up (ps) | skew down (ps) | memory (ps) |
|---|---|---|---|---|
| original | tt | 7.54 | 5.89 | 1.65 |
| swapped stack, plain keeper | tt | 9.17 | 6.55 | 2.63 |
| swapped stack, clocked keeper | tt | 8.08 | 7.59 | 0.50 |
| swapped stack, clocked keeper | ss | 12.35 | 11.72 | 0.63 |
| swapped stack, clocked keeper | ff | 5.76 | 5.34 | 0.43 |

Each point is the mean of the last skew with one reading and the first with the other, so it is known to about ±0.3 ps.

## Fix

The keeper is switched off while clk is high: its pull-up branch is gated by clk and its pull-down branch by ckb from a local inverter. The output stage then decides alone, and the keeper only holds the result through the low phase. The memory left is 0.4 to 0.6 ps in the flop deck. In the final tt sweep (doc/monitor.md) the flop decided at 7.3 ps after a 0 and 8.2 ps after a 1, so 0.9 ps, above the 0.5 ps that the error budget gives to the flop and line mismatch. The period and phase errors still came out at 0.93 ps or less at tt, ss and ff.
