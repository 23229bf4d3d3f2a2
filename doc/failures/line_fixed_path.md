# Fixed path of the balanced line

Balancing the coarse cells added a buffer ahead of every tap and band input, and the first
balanced line was slower than the one it replaced. Every figure below is from a schematic hand run
at ss (0.665 V, 125 C, wire spread 1.1), band 0 tap 0, codes held, 4 GHz reference with 15 ps
edges through 50 ohm, 20 fF on clk_out, 1 ps steps from `uic`. The fixed path is the reference pin
to the clk_out rising edge at fine 0.

| version | tap path | fixed path | fine span |
|---|---|---|---|
| 1-fin cells, 1-fin tap buffers, pass-gate tree of two levels, inverter, two levels, inverter | 64.3 ps | 201.3 ps | 17.0 ps at tt |
| 2-fin cells, 2-fin tristate per tap on a routed row, pass-gate rows, inverter, fine stage of two inverters | 56.0 ps | 182.6 ps | 21.5 ps |
| as above with the inverter after the rows removed | tout swung only 0.04 to 0.54 V | | |
| tap_buf per tap, 4-fin tristates on local rows, pass-gate rows, fine stage of three inverters | 37.3 ps | 160.5 ps | 27.8 ps |
| as above with decoded 4-fin tristates for the rows and a fine stage of two inverters | 42.5 ps | 158.8 ps | 26.9 ps |
| as above with the switched-load fine stage of eight inverters (line_fine_switched_load.md) | not split | 153.8 ps | 49.9 ps |
| as above with rx at 4 and 8 fins instead of 2 and 4 | not split | 149.2 ps | 49.9 ps |

What we learned on the way:

- A 1-fin buffer cannot drive a pass-gate tree. Its row of pass gates, the restoring inverter and
  the second tree took 45 ps at tt.
- A tristate on the tap itself must keep a 2-fin input to load the tap like the next cell, and
  such a stack is too weak for a routed row (1.15 fF of wire and sixteen drains). Driving the fine
  stage through two pass gates from that row, the output never reached full swing at 4 GHz.
- The fine stage's nmos loads (gate on the code line) gave only 17 ps of span with 4-fin pull-ups,
  1.3 coarse steps at tt. Pmos loads with the gate on the line node and the channel on the code
  line switch more charge for the same off-state load (a stand-alone run at ss with 56 fins on
  one node added 9.9 ps to the rising and 6.2 ps to the falling edge, against 9.5 and 4.2 ps for
  the nmos form, with the same 6 to 7 ps of off-state delay).
- The off-state overlap of the fine loads costs about as much delay as the span they give. The
  fine stage is 42 ps of the fixed path at ss for 27 ps of span, and it is the largest single part.

The two-inverter stage with its final wire loads gave 158.2 ps. The last two rows are static line
decks at band 0 tap 0 (8.5 ns), and the last one is the schematic, 0.8 ps under the 150 ps limit
at ss.

The band park (the section's input became NOR(m, hold) instead of NAND(m, holdb)) and the late
fine bank's 2-fin tap on fout took the fixed path to 152.6 ps at ss in the line bench (commit
0304f81). A tap deck cut to tap 0 (1.3 ns, schematic, ss) split the increase: rxo to t0 +2.62 ps,
tout to fout +0.42 ps and fout to clk_out +0.31 ps. The NOR pulls t0 down through one 2-fin
device, where the NAND had a 4-fin series pair with its lower device always on. The same deck
gave:

| NOR pull-downs | rxo to t0 | fixed path |
|---|---|---|
| 2 fins | 32.89 ps | 152.58 ps |
| 3 fins | 31.16 ps | 150.20 ps |
| 4 fins | 30.25 ps | 148.99 ps |
| NAND of the line before (reference) | 30.27 ps | 149.26 ps |

The line has 4-fin pull-downs (commit 13acf72).

