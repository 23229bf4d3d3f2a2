.subckt dll ref clk_out lclk late band1 band0 tap3 tap2 tap1 tap0
+ fine5 fine4 fine3 fine2 fine1 fine0 upd rst vdd vss
xrx ref rxo vdd vss rx
* rst is the chip reset. The decks start from zero, which leaves the tap select at tap 0, and
* hold it low.
xline rxo clk_out band1 band0 tap3 tap2 tap1 tap0 fine5 fine4 fine3 fine2 fine1 fine0 upd
+ rst vdd vss dll_line
xpd ref clk_out late vdd vss pd
* The divider has its own receiver, so its state-dependent load never reaches the line's input.
xrxd ref refd vdd vss rx
xdiv refd lclk vdd vss div16
cw_refd refd vss {0.35f*wire_scale*wire_spread}
.ends dll
