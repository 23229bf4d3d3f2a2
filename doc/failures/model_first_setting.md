# Model bench stopped on the balanced line's first edges

The first loop bench run at tt on the balanced line stopped in the block fit with "fewer than four output edges between 0.00 and 2.00 ns". That window is the first setting of the fine run (band 0, tap 0, fine 0), held for eight reference cycles.

## Cause

On the balanced line the first clk_out edge after the first reference edge (0.51 ns) came at 1.40 ns, so only three edges fell inside the first 2 ns. The first cut had given its first edge within a cycle. The coarse run's first setting of ten cycles still held five edges, of which the fit reads the last four.

## Fix

The first setting of the coarse and the fine run is now held for twelve cycles, which leaves at least seven edges after the line starts.
