# Row latch that did not take its code

The first cut of the row-swap tap select decoded the row and column codes with 2-fin NOR gates
straight into the latches. In the 5 GHz ss hand deck (band 0 tap 4 fine 55 to tap 5 fine 35,
schematic, 1 ps cap) the window opened 26 ps after tout rose and row 0's enable fell, but row 1's
never rose. The decode line e1 fell from 0.665 V to 0.30 V when the pass gate opened, because the
NOR's two series pull-ups could not overdrive the latch keeper's 1-fin pull-down on the storage
node. With no row enabled tout stopped, clkr stayed high, and the line gave no edge for 1.27 ns
until the code changed back.

## Fix

Every decode line now comes from a 3-fin inverter after a NAND of two literals (tap_decode), and
the fine decode's pull-ups are four fins. The late bank's latches, which take the early bank's
thermometer lines, switch their keepers off while open (sel_latch). In the same deck the swap
then took place 49 to 69 ps after tout rose, inside both windows.

An empty row enable is also the state that R52 covers: rst clears the row and column latches to
tap 0 without a clock.
