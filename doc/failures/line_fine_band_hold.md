# First edge after a band hold with the switched-load fine stage

With the switched-load fine stage, the first clk_out edge after a band change up lies further
outside the old and new delays than on the line before it. The deck is the dll-level code-change
deck (4 GHz, 15 ps edges through 50 ohm, 20 fF on clk_out, codes through 50 ohm with 20 ps edges,
upd 1.2 periods after each change, 2 ns a code after a 2.5 ns start, 1 ps steps from `uic`).

| change, ss | old | new | first edge | outside |
|---|---|---|---|---|
| band 0 tap 4 to band 1 tap 6, fine 32 | 230.38 ps | 405.15 ps | 407.55 ps | 2.40 ps, beyond the new delay |
| band 1 tap 6 to band 0 tap 4, fine 32 | 405.15 ps | 230.39 ps | 232.78 ps | between |

The same deck gave 0.94 ps at tt and 0.43 ps at ff for the change up. Before rx was enlarged it
gave 2.43 ps at ss.

The same change on the two-inverter fine stage was 1.20 ps outside at ss, of which about 1.0 ps
came from the tap mux stacks (line_band_change_first_slot.md), so the new stage adds about 1.2 ps.

Cause, not yet confirmed by a probe during the hold: a unit's nmos switch passes the high level
only partly, and in steady running the unit's gate node swings from 0 to about 0.52 V at ss (probe
at fine 63). While the section is held for about 1 ns, the nodes of the fine stage stand still,
and the units on the nodes that are high can charge further through the switch, which is only
weakly on. The first falling edge on those nodes then has more charge to remove, and the edge
comes late.

Fix, not made: a switch that passes both levels (an nmos and a pmos in parallel, with the
complement lines from the latches) would let the unit follow its node fully in every period, so
a pause would leave nothing to recover. It costs 63 pmos switches and seven complement
thermometer lines.
