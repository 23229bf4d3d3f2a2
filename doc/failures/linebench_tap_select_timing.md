# Tap run select changed under an edge

The first tap run on the balanced line changed the tap select at the reference's rising edge, at
every tap. With two periods a select, the bench read clk_out after each fall of the selected tap
node, and the unit test's model of the run (taps 14 ps apart, 42 ps after the reference) read tap
14 17.5 ps late. That tap falls 7 ps before the select moves on, so its edge is still in the mux
when the select changes, and the next clk_out rise came from tap 15. In the line the same happens
at ss for taps 11 to 14, which fall within 50 ps of the reference's rising edge.

## Fix

The tap run now changes the select 60 ps after the newly selected tap falls, while the old and the
new tap are both low and no edge is in the mux, as the line's own latches do. The fall times come
from the history run, which the bench therefore makes first: tap 0 falls at rxo's delay plus band
1's mux path, and each tap one segment cell (a tenth of p10 less rxo) later. Both taps are low from
the new tap's fall until the old tap rises, 110 to 117 ps later, so the estimate may be 40 ps off
either way.
