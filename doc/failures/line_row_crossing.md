# Short pulse at a row crossing of the tap mux

A tap step that crosses a row of the tap mux (3 to 4, 7 to 8, 11 to 12) changes both the column
and the row decode. While one has switched and the other has not, the mux selects a tap three
steps away for a moment. Early in the tap-low window that tap can still be high, and late in the
window the earlier one can already be high again.

At ss (hand run, band 0 fine 0, taps 0 to 15 in single steps at 4 GHz, 1.25 ns a step) clk_out
gave a low pulse of 93 to 95 ps at each of the three row crossings, and no short pulse anywhere
else. clkt opened 94 ps after the old tap fell, and the selects settled about 30 ps later, close
to the end of the 110 ps window.

## Fix

The clkt pull-down pair in line_sync went from 1 to 3 fins and the enable stack from 3 to 4 fins.
The same hand steps across the row (3 to 4, back to 3, and to 4 again, 1.25 ns apart) then gave no
short pulse, and every first edge lay within 0.14 ps of its new code. We then made the select path faster as well: the latch clock complement 2 fins, the latch pass gate
3 fins, and the decode NOR 2 fins with a 3-fin inverter. With those, the step back from tap 4 to
3 at fine 55 gave its first edge 0.22 ps outside the two delays and the step up 0.01 ps. Last, the
enable stack went to 6 fins, the clkt pull-down pair to 5 fins and the clkt and clkf drivers to
8 fins, which brought the first edge after a hand-off down with a fine change (tap 5 fine 35 to
tap 4 fine 55) from 1.47 ps to 0.51 ps outside at ss. The margin stays thin at ss.
clkt still opens 92 ps after the old tap falls, and the row and column enables switch 132 to 150 ps
after it, just before the old tap's rising edge reaches the mux.
