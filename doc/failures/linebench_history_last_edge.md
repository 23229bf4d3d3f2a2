# History run one edge short

The first run of the shortened history schedule (`signoff sim signoff/micskew.toml line --corner tt`,
schematic, 2.75 ns, first code held, changes 1, 4 and 7 periods in, upd half a period after the
codes) stopped the static part with "no settled delay at band 1 tap 0 fine 10 from below".

## Cause

The latches open about two periods after a history change (9.03 periods for the change at 7), and
a steady edge must leave the tap mux a full period after the opening. The only clk_out rise after
9.03 periods left the mux 0.88 periods after the opening, and the run stopped at 11 periods, before
the next one. The opening follows upd by 0.8 to 1.8 periods, depending on where upd rises against
the line's own clock.

The same run showed two more openings that the schedule does not ask for. One comes at power-up
(0.03 periods), and one is a band hold at 1.46 periods, because the band mux's hold flop starts
from zero in a `uic` run and sees the latched band as new. Both load the codes already presented,
and the bench drops openings before the first upd.

## Fix

The history run now stops 5 periods after its last change. An opening 2.3 periods after the change
(the latest that upd's phase allows) is then followed by a steady edge, which leaves the mux within
two periods of the opening and reaches clk_out 0.3 periods later (12 periods in all).
