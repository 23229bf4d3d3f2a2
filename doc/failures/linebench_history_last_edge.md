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

## Power-up opening at ss

On the line with the switched-load fine stage, the ss run (`signoff sim signoff/micskew.toml line
--corner ss`, schematic) stopped with "no settled delay at band 1 tap 0 fine 10 from above". The
latches' power-up opening ran from 1.42 to 2.92 periods and took in the upd of the change at one
period (upd at 1.5 periods), so the bench, which drops openings before the first upd, saw no
opening for fine 10. The same opening ran from 1.11 to 2.45 periods at tt and from 0.84 to 2.29 at
ff. The first history change now comes three periods in, after that opening, and the run is 14
periods long.
