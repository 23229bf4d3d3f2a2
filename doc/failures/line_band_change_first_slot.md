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

## Fix

line_sync drives clkf from en or open (line_band_fine_code.md). No further change was needed.
