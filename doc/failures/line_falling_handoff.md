# Falling edge after a hand-off down

In the ss change run of the line bench, a hand-off down (band 0 tap 5 fine 35 to tap 4 fine 55,
latches opening at 7.008 ns) moved one falling clk_out edge 12.2 ps beyond both codes' falling
delays. The sampling edges around it were within 0.01 ps of their codes. The cause is the tap
select, which reaches the tap mux after the new, lower tap has already risen.

## Run

We ran the change part of the line bench on the line as it was at that time (commit b7bb50a, the
two-bank fine stage not yet in), at ss, with tap 4, tap 5, the tap select latch output tq0,
tout and clkt saved as well. The deck is the bench's own change deck (17 ns, 1 ps step cap,
schematic, 738 CPU seconds), and the edges were judged by the bench's measurement with falling
edges added. It gave the figure of the earlier run: +12.17 ps on the falling edge after the
opening at 7.008 ns, and +1.89 ps on the falling edges after each hand-off up.

Times at that opening, from the tout rise that starts the update window (6.966 ns):

| event | time |
|---|---|
| tap 4 (new) falls | -58.5 ps |
| tap 5 (old, selected) falls | -43.9 ps |
| clkt rises | +43.8 ps |
| tq0 crosses half supply | +70.8 ps |
| tap 4 rises | +67.9 ps |
| tap 5 rises | +82.4 ps |
| tout falls (falling clk_out edge enters the fine stage) | +126.2 ps |

A falling clk_out edge is a rising tap edge. On a step down the new tap rises one coarse step
(14.6 ps) before the old one, so the select must reach the mux before tap 4 rises, which is
T/2 less one coarse step after tap 5 falls (110 ps at 4 GHz ss). The window opens on tout, which
lags the selected tap by the tap mux delay (44 ps), clkt follows 44 ps later, and the latch output
alone crosses 3 ps after tap 4 has risen. The decode and the row and column enables follow, so
the mux passes tap 4's level only when its enables switch, and tout falls 14.4 ps after the
time that tap 4's own edge would have given. On a step up the new tap rises later than the old
one, so the same late switch only clips the edge (+1.89 ps).

## The line with both fixes

The same mechanism remains after the band park (R27) and the two fine banks (R28, R37), because
neither moves the tap select. Short decks at ss (schematic, 1 ps cap, `uic`, 4 GHz hold deck of
7 ns, 336 CPU seconds, and 5 GHz hand-off deck of 6.35 ns, 310 CPU seconds) gave:

| change | 4 GHz ss, falling edge outside | 5 GHz ss, falling edge outside |
|---|---|---|
| hand-off up, tap 4 fine 55 to tap 5 fine 35 | 2.39 ps | 10.85 ps |
| hand-off down, tap 5 fine 35 to tap 4 fine 55 | 17.69 ps | 6.63 ps |
| hand-off up, tap 4 fine 28 to tap 5 fine 8 | | 11.81 ps |
| hand-off down, tap 5 fine 8 to tap 4 fine 28 | | 7.22 ps |

At 5 GHz the deadline for a step down falls to 85 ps after the selected tap falls, less than the
tap mux delay and the clkt path together, so no sizing of the present path meets it.

The line bench on the line in the tree (commit 13acf72, bench f7efef6) gave falling_error_ps of
0.81 ps at tt, 22.17 ps at ss and 0.15 ps at ff. At ss the 4 GHz run reached 13.1 ps, and the
5 GHz run 22.2 ps, which left four low pulses of 77.4 to 77.7 ps after the hand-offs down (under
the 80 ps of 40% of the period, so code_glitch is missed at ss as well).

## Fix, not made

The select has to act within one coarse step of the selected tap's fall on a step up, and before
the lower tap rises on a step down. A trigger taken after the tap mux cannot do this at 5 GHz ss.
Two ways that would:

- a second tap mux set to the new tap at leisure, with a 2:1 stage after both muxes whose
  select is toggled from the mux outputs by one flop, so only one gate and one flop lie in the
  switching path (about 130 more devices)
- the select latches clocked ahead of the mux, from the selected row node of the tap mux, with
  the one-hot enables latched directly so no decode follows the latch

The falling_edge row (at most 2 ps) is missed until one of these is built. The sampling edge is
not affected (code_transition).

## Row swap

The tap mux was rebuilt so that adjacent taps sit in different rows and every one-tap step is a
swap of latched one-hot row enables on clkr, two stages after tout (doc/line.md, Band and tap
selection). In the 5 GHz ss hand deck of hand-offs at fine 8 and 55, within a column and across
the row crossing at taps 3 and 4 (schematic, 1 ps cap, commit b685fc0), every swap fell inside
both windows, 49 to 69 ps after tout rose, with 13 to 28 ps to the window's end and 56 to 76 ps
from its start. The falling edge of a hand-off down then came 2.2 and 2.8 ps early (limit 2 ps),
the rising edges stayed within 0.03 ps of their codes and no pulse was shorter than 96 ps.

The early edge is the first one through the newly enabled row. Its row tristate's series nodes
stand at the rails while the row is idle and follow tout while it is active, so that edge left
the tap mux 1.6 ps early, and the new fine loads, which had settled 35 ps before it reached n1,
moved it 0.8 ps more (same deck, edges per node).

A row tristate with its enable devices at the rails and its input devices at tout (scratch copy,
same deck) brought the first edge through the row to 1.0 ps early and clk_out's to 2.0 ps, but
the idle rows' edges then reached tout through the input devices: the settled rising delays of
taps 4 and 5 came 2.2 ps apart and the fixed path grew by 4.6 ps. It was not kept.
