# Composed delays off the whole line by the tap run's loads

The first composition on the balanced line at tt (`signoff sim signoff/micskew.toml line --corner tt`,
schematic) came out short of the whole-line held runs of an earlier run of the bench at every
setting compared:

| setting | composed | whole line | difference |
|---|---|---|---|
| band 0 tap 0 fine 0 | 112.245 ps | 113.477 ps | +1.232 ps |
| band 1 tap 8 fine 63 | 327.168 ps | 328.610 ps | +1.442 ps |
| band 2 tap 15 fine 0 | 485.902 ps | 487.163 ps | +1.261 ps |
| band 3 tap 15 fine 63 | 615.301 ps | 616.797 ps | +1.496 ps |

## Cause

The offset is the same at fine 0 in every band, so it lies in the tap run, which gives band 0
directly. In the line, tout also clocks line_sync through a 2-fin inverter, and the tap run left
that load off tout. The settings at fine 63 are 0.2 ps further off, which is the fine run's span
(22.55 ps at tt) about 1% short.

With line_sync on tout, the composed delays came out 0.29 to 0.48 ps above the whole line. The tap
nodes agreed with the whole line within 0.014 ps, so the rest lay in the path from tap 0 to clk_out
(80.17 ps against 79.70 ps). The tap run tied the fine stage's code lines to vss, where the line
drives them from fine_decode and the latches' output inverters. A 1.5 ns copy of the tap run with
those drivers gave 113.49 ps at tap 0 against 113.96 ps without them and 113.48 ps on the whole
line.

## Fix

The tap run now has line_sync on tout, wired to the band mux as in the line, and drives the code
lines at fine 0 through fine_decode and the two output inverters of each fine latch. The fine run
has line_sync's 2-fin input inverter on its tout.
