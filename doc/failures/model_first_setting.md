# Model bench fit failed on the balanced line

These runs used the balanced line attempt (line_balanced_attempt.md), which is not in the line yet. The three fixes below are kept in the model bench, since they hold for any line.

The first loop bench runs at tt and ff on the balanced line stopped in the block fit, three times over, each for its own reason. All three came from the first cut's start-up, which the decks and the fit had assumed.

## First edges

The first run stopped with "fewer than four output edges between 0.00 and 2.00 ns", the first setting of the fine run (band 0, tap 0, fine 0, eight cycles). The balanced line gave its first clk_out edge at 1.40 ns, 0.9 ns after the first reference edge, so only three edges fell inside the window. The first setting of the coarse and the fine run is now held for twelve cycles.

## Whole periods

The next run fitted t_fixed = 887 ps and t_fine = 0.07 ps at tt, and stopped with "lock fine code 0 leaves no room for a 6-code step". The fit took the time from the first reference edge to the first clk_out edge as the first setting's delay, which holds only when the line passes the first edge. The balanced line drops its first three, so every delay was three periods long. The first setting (band 0, tap 0, fine 0) is shorter than a period at every corner, because start_delay is below 200 ps, so its settled phase is now taken as its delay.

## First code

With the delays unwrapped, the fine run read 136.9, 124.4, 131.9 and 139.5 ps at fine 0, 21, 42 and 63. Fine 0 was 20 ps long because its code never reached the latches. The deck raised upd from time zero so that the latches took the first setting at once, and the balanced line's latches take no code before its own clock runs. The first setting is now loaded by an upd pulse four periods in, as the line bench does. The same fine deck then read 116.7, 124.4, 131.9 and 139.5 ps (tt, hand run of `line_deck` with the tt loop bench's netlists, schematic).

## Lock-point run

The next tt run passed the coarse and fine runs and stopped in the lock-point run, which read the
delay at band 0 tap 11 as 4.5 ps shorter twelve codes above fine 39 (257.2 ps, then 252.8 ps).
This was a fault of that version of the line, whose first upd after power-up is a band change
that did not open the fine latches, so the fine 39 window ran at fine 63
(line_balanced_attempt.md).
