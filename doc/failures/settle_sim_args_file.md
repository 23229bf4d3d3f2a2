# Settling deck stopped before the first step on its table's file name

The first settling deck passed the behavioural line's table to the logic as `+line_table=settle_line.txt` in the d_cosim sim_args. ngspice stopped while reading the netlist with "Undefined parameter [settle_line.txt]" and "Cannot compute substitute", so no step was taken (run folder /tmp/settle_work/smoke, tt).

## Cause

ngspice reads the word after an equals sign inside sim_args as a parameter expression, quotes or not. Numbers pass (`+preset_fine=28`), a file name does not.

## Fix

The deck passes no file names. settle_line reads `settle_line.txt` from ngspice's working folder, which is the run folder, and the plusarg remains only for runs of the module in Icarus alone. tests/test_settledeck.py checks that no `line_table=` reaches the deck.
