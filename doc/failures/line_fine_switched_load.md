# Fine stage with switched loads

The fine stage of two inverters with slvt pmos loads gave about two coarse steps of span, and a
larger span of the same kind would have added about as much again to the fixed path. We replaced
it by a chain of eight inverters whose nodes carry switched loads (an nmos switch with its gate on
the code line, in series with a pmos gate capacitor). The first layouts of that chain missed
monotonicity, and this note keeps them.

Every figure is from the fine-stage bench, a schematic hand deck at ss (0.665 V, 125 C, wire
spread 1.1): two coarse cells and a tap buffer into the real tap mux at tap 0, the line_sync
inverter on tout, the fine stage, the decode and out_buf into 20 fF, codes held as DC levels
through the latch output inverters, 4 GHz with 15 ps edges through 50 ohm, 2.5 ns at 1 ps steps.
Delays are from the tap buffer output to clk_out (rising edges) and edges are 20 to 80%.

| layout | delay at fine 0 | span | largest node edge | result |
|---|---|---|---|---|
| present stage (two inverters, pmos loads) | 101.1 ps | 27.0 ps | 41.5 ps at fine 63 | two coarse steps |
| eight 5/4-fin inverters, one segment per node pair (2-fin switch, 16-fin load), binary bits with 1-fin switches on the first pair | 98.2 ps | 46.2 ps | 19.1 ps | fine 3 to 4 fell by 1.75 ps, 7 to 8 by 2.24 ps |
| as above with plain nmos loads (gate on the code line, source and drain on the node) | 103.4 ps | 6.1 ps | 9.9 ps | far too little span |
| one segment per node pair with 4-fin switches, binary bits scaled 1, 2, 4 | 99.9 ps | 42.0 ps | 18.2 ps | fine 7 to 8 fell by 0.50 ps, 15 to 16 by 2.10 ps |
| ten inverters, binary bits on a pair of their own | 108.0 ps | 40.2 ps | 14.2 ps | binary sum 6.0 ps against segments of 4.4 to 5.2 ps |
| eight inverters, segments of 6-fin switches by pairs, last segment on the binary pair | 101.5 ps | 58.7 ps | 19.3 ps | fine 3 to 4 fell by 0.40 ps, segments 6.5 to 8.2 ps |

Two things caused the reversals:

- A switched load is not linear in its size. A 1-fin switch with 2 fins behind it gave 1.65 ps on
  a node pair, with 8 fins behind it only 2.12 ps, and a 6-fin switch gave about 0.6 ps a fin. The
  load behind the switch only follows the node through the switch's resistance, so the binary
  weights could not be set by fin count alone.
- Loads on one node add more than their sum, because each one slows the edge that the next one
  sees. A segment on a pair that already carried a segment gave up to 55% more than the first
  one on that pair, so the segment steps spread from 4.4 to 8.2 ps depending on their position
  and the codes below them.

The fix was to build every weight from one unit (a 1-fin switch and 2 fins behind it on a single
node) and to spread every segment over all eight nodes, one unit a node. A segment and the binary
bits below it then see the same nodes, the growth from loading is shared by both, and the carries
stay positive. b2 sits on four nodes, b1 on two and b0 on one, so b0 moves the two clk_out edges
by different amounts (0.55 ps on the rising edge and 1.11 ps on the falling edge at ss). With
6/5-fin drivers the node edges stay under 20 ps at fine 63.
