# Fine code not applied by a band change

A band change opens the latches from the band mux's open signal, not from the ordinary enable,
which the hold blocks. open drove only clkt, so the band and tap latches took the new code and the
fine latches kept the old one until the next update.

We found it in a hand run at tt (band 1 tap 0 fine 10 from power-up, then from band 0 tap 15 and
from band 2 tap 0, 2.5 ns a code). The same codes gave 242.08 ps in the first slot and 224.83 and
224.82 ps in the other two. The first slot's band change from the power-up code was the only
opening, so the fine latches were never loaded.

The same thing happens in the loop whenever the logic moves the band and the fine code in one
update. The delay then belongs to the old fine code until the next update, which makes the same
presented codes give different delays.

## Fix

line_sync now drives clkf from en or open (a NOR in place of the enb inverter), so a band change
loads the fine code as well. The fine stage is empty by then, because the section has been held
for two falling edges. At tt the first edge after a band change lay 0.28 ps outside the old and
new delays (band 0 tap 4 to band 1 tap 6) and 0.21 ps outside on the way back.
