# Line bench at ss: settings with no settled edge

The line bench stopped at ss with "no settled edge" at band 0 taps 13 to 15 and printed no line
figure at all, so every line row at ss failed for want of a value. The bench needed a delay for
every setting of the sweep. At ss the tapped section loses its low pulse from tap 9 upward (86 to
100 ps at clk_out against the 100 ps that the runt count allows), and at taps 13 to 15 every
rising edge bordered a runt, so none was kept.

Reading the same ss run edge by edge showed that the delays the bench did find at the upper taps
were wrong as well:

- The edge that leaves the tap mux 48 to 91 ps after a latch opening still carries the old tap at
  ss (tap 15 gave 196.7 ps on its first edge, which is tap 14's delay, and 212.5 ps after). The
  bench only set aside edges within 40 ps of an opening, a window chosen at tt.
- The first edge after a band hold follows a 745 ps low pulse and lies up to 8.9 ps off its band's
  steady delay (band 1 tap 15 gave 125.8 ps against 117.0 ps).
- With the steady edges set aside as runt neighbours, these were the only edges left at taps 9 to
  12 and at the band ends, so tap 10 read 104.4 ps against a steady 119.8 ps.

The run is `signoff sim signoff/micskew.toml line --corner ss --out build/sim-line-ss-old` with the
bench as it was (sweep and change side by side), schematic, 2199.9 CPU seconds.

## Fix

The bench now sets a code's delay only from steady edges: the edge left the mux at least one
period after an opening that changed the code, and neither pulse beside it is longer than one
period. A code has a delay only when every one of its steady edges has full pulses on both sides,
because at ss the full pulses left at a setting whose held output has runts are the transitional
ones above (band 3 tap 15 had one, 161.1 ps, against 157.7 and 158.7 ps for its steady edges). A
setting without a delay is counted against the rows that allow it and leaves the others
unprinted, as doc/line.md lists. The cells and the line netlist are unchanged, since the
duty-cycle loss itself needs the section rebuilt with equal loads on both nodes of every cell and
a buffer on every tap.
