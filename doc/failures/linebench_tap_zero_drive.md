# Composed tap 0 delay 3.3 ps off the whole line

The first static bench run at tt composed band 0 tap 0 fine 0 at 134.94 ps, while the whole line
held at that code gave 131.66 ps. The other three band runs agreed within 0.17 ps.

## Cause

The tap run drove its section from rx through a coarse cell, so its tap 0 had a cell's edge. In
the line, tap 0 is the band mux output (a NAND with the hold), whose edge is different, and the
tap mux path from tap 0 to clk_out came out 3.3 ps longer behind the cell (109.17 ps against
105.9 ps in the band 0 run). The taps from 1 upward are driven by section cells in both decks and
agreed.

## Fix

The tap run now drives tap 0 from a band mux held at band 0, as in the line. The tap 0 path became
105.81 ps, and the composition is within 0.17 ps of all eight whole-line settings at tt
(`signoff sim signoff/micskew.toml line --corner tt`, schematic).

We also found that on this line a tap node moves by up to 6 ps when its own tap is selected,
because the tap mux loads the selected cell. The composition therefore moves each tap by what the
tap run shows between the band run's select and its own, and the tap run reads each select from
its second period, since the first edge after a select change still carries the old load.
