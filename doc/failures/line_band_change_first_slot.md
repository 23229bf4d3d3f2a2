# First slot after a band change at the old fine delay

The line_change bench, run on the first cut of the line, changed band 0 tap 4 fine 55 to band 1
tap 6 fine 32 and found the whole first slot after the change at the fine 55 delay, 15 ps off
at tt, until the next update. The cause is the one in line_band_fine_code.md. The band-change
opening drove clkt only, so the band and tap latches took the new code and the fine latches kept
the old one.

On the present schematic clkf follows the band-change opening as well. We checked that a band
change with a fine change applies both codes in the same opening at tt and ss.

## Runs

Hand decks built like the line_change bench: ref through 50 ohm with 15 ps edges at 4 GHz, 20 fF
on clk_out, each code bit through 50 ohm with 20 ps edges and 5 ps after the bit before it, upd
rising 1.2 periods after the codes and held until the next change, the first code preset in the
latches, a slot of 3.5 periods, 1 ps steps from `uic`, schematic. Each code is held for two slots
in the order band 0 tap 4 fine 55, band 1 tap 6 fine 32, band 0 tap 4 fine 55, band 1 tap 6
fine 55 (8 ns). The latch state is read from the latch outputs at each clk_out rising edge. The
error is the distance of the first rising edge after the opening outside the steady delays of
the old and new codes.

| figure | tt | ss |
|---|---|---|
| band 0 tap 4 fine 55, steady | 176.07 ps | 239.27 ps |
| band 1 tap 6 fine 32, steady | 296.11 ps | 404.02 ps |
| band 1 tap 6 fine 55, steady | 304.35 ps | 413.85 ps |
| latches after the opening of band 0 tap 4 fine 55 to band 1 tap 6 fine 32 | band 1 tap 6 fine 32 | band 1 tap 6 fine 32 |
| first edge after it | 296.27 ps, 0.16 ps out | 405.22 ps, 1.20 ps out |
| first edge after band 1 tap 6 fine 32 to band 0 tap 4 fine 55 | between | between |
| first edge after band 0 tap 4 to band 1 tap 6, fine 55 held | 0.41 ps out | 1.66 ps out |
| CPU | 239 s | 241 s |

Both latch clocks opened together on every band change (clkf 13 to 18 ps ahead of clkt). A stale
fine code would have put the first edges 8.2 ps (tt) and 9.8 ps (ss) later, at the fine 55
delay. The first edge after a band hold is later still when the fine code is held (0.41 ps at tt
and 1.66 ps at ss), so that error belongs to the band hold and not to the fine latches. It is the
band-change row of the change table in doc/line.md.

## First edge after a band hold

The error left after a band hold does not come from the codes. We probed the band 0 tap 4 to
band 1 tap 6 change at ss with fine 55 held (same deck form, 4.5 ns, 123 CPU seconds) and
compared the first edge through each node with the steady edges that follow. The band mux output
and the section up to tap 6 and its tap_buf were within 0.1 ps. tout was 1.0 ps late, and the
fine stage added 0.7 ps, so clk_out was 1.66 ps late. Two kinds of node remember how long the
line has been idle:

- The internal nodes of the tristates' series stacks. The enable device passes its weak level
  (a pmos passing low, an nmos passing high), so the node keeps creeping toward the rail long
  after an edge. When tb6 rose, the row tristate's internal node y1p sat at 0.035 V after the
  hold and at 0.083 V in steady running, and the column tristate's t6n at 0.544 V against 0.510 V.
- The fine code lines. Every edge on n1 and out pulls the high code lines down through the
  gates of the slvt loads, and the lines do not recover within a period, so in steady running
  th5 sat 37 mV below vdd at the edge and th0 13 mV below. After the hold they were at vdd,
  which loads the fine stage more.

As a check we added 50 fF to each of the ten fine code lines (hand experiment, not kept, 83 CPU
seconds). The first edge then took the same time through the fine stage as the steady ones to
within 0.3 ps, while the tap mux part stayed at 1.0 ps. The capacitors also slowed the fine stage
by about 2 ps, so they are no fix. An earlier run at fine 32 with 20 fF on each line kept the
band-change errors at 1.14 and 0.50 ps, so with fewer lines high the tap mux part is most of the
error. Both effects are open. The code-line part needs drivers strong
enough to hold the lines at the rail, and the tap mux part needs stacks whose internal nodes do
not depend on the idle time.

## Fix

line_sync drives clkf from en or open (line_band_fine_code.md). No further change was needed for
the fine code. The first edge after a band hold is still 0.16 to 0.41 ps out at tt and 1.2 to
1.7 ps out at ss, for the reasons above.
