# Sweep windows placed too high at tt

With the corrected setting timing the tt run (`signoff sim signoff/micskew.toml monitor --corner tt`, schematic, m = 11, stride 1) read every sample of all three sweeps and saved its counts. Decoding then stopped with "a transition sits at the start of the window".

| sweep | window (codes) | transitions found |
|---|---|---|
| period | 18 to 42 | below 18, and at 31.5 |
| gain (m = 10) | 35 to 48 | 36.5 |
| phase | 8 to 32 | below 8, and at 12.5 |

The two period transitions should be 16 ps apart, about 15.5 codes, so the short period's transition lies near code 16. The window was centred on code 30 from the placement run, about 6 codes above the measured centre near 24. In phase mode the transition of the -2 ps lag was expected near code 22 and came at 12.5.

## Cause

The placement took the line-end delays at code 0 and assumed that the hit flop decides when its d and clk edges coincide. The TSPC flop does not. When d rises just after clk, N3 pulls x down before y has discharged through N5 and N6, so y stays high and the flop reads 1. The scratch flop deck of monitor_hit_flop.md put the decision point of the original flop at d 7.5 ps after clk at tt, 11.5 ps at ss and 5.2 ps at ff (schematic, skew stepped up in 0.5 ps steps). The phase decode, lag = T_O - n T_F, took the same coincidence for granted, so every lag came out shifted by the offset.

A second, smaller error showed up once the offset was measured. The delay at the chosen m was extrapolated from m = 11 by whole cells of T_O, and at ss (m = 8) the measured delay came out 3.3 ps below that (scratch run of benches/monitor.py at ss, schematic).

## Fix

The windows are not widened, and decoding still fails when a transition sits at a window end.

- A skew run (placement_c) measures the decision offset with the real line ends. Phase mode with both lines fast lets the two sources set a known skew on every slot, from -1 to +23 ps in 1 ps steps. The bench measures the skew on the line-end edges, reads the hit flop, and takes the offset halfway between the last 1 and the first 0.
- The period window is centred where del_end trails the next ref_end edge by minus the offset, and the zero-lag point for the phase windows is T_O plus the fast-line mismatch minus the offset.
- An m other than 11 is measured once more at code 0 (placement_d) rather than extrapolated.
- Phase mode is decoded against a zero sweep (clk on both lines, first reference cell slow), so the offset cancels in the lags and needs no analog figure.

In the runs of doc/monitor.md every transition lies inside its window at tt, ss and ff, the closest 1.5 codes from an end (ff, long period).
