# Hit flop output drifted after a close sample at ss

The ss run with the corrected setting timing (`signoff sim signoff/micskew.toml monitor --corner ss`, schematic, m = 9) read every sample of the period and gain sweeps. It stopped at slot 89, the first sample of the phase sweep (code 10), with hit at 0.274 V when read, 10 ps before the next del_end edge.

In that slot ref_end rose about 20 ps after del_end, so the flop took a sample close to its decision point. hit fell to 0 while del_end was high and then rose slowly through the low phase of del_end, to 0.28 V within about 120 ps. The other samples next to a transition showed the same drift on a smaller scale (0.071 V at period code 15, 0.065 V at gain code 35), and samples far from a transition read 0.011 V.

## Cause

The output stage of tspc_dff (qb through N8, gate y, then N9, gate clk) leaves qb floating while clk is low. When y precharges high at the falling clock edge, qb shares its charge with the discharged stack node s3. After a clean decision the drift stays small, but after a close one qb is left weak and drifts into the forbidden band. The counter flop clocked by smp samples hit half a cycle after the decision and would see the same level.

## Fix

Two changes were made to tspc_dff:

- N8 and N9 are swapped, so the clk device sits next to qb and cuts it from s3 while clk is low.
- qb carries a keeper (a feedback inverter from q) that is switched off while clk is high. The pull-up branch is gated by clk and the pull-down branch by a local inverted clock (ckb), so the keeper holds qb through the low phase but never fights the output stage while it decides.

The keeper is clocked because a plain keeper made each decision depend on the one before it (doc/failures/monitor_flop_memory.md).

The fix was checked in a scratch deck at tt, ss and ff (schematic): the hit flop, the mirror flop and div9, with d and clk each driven through three fast opd_cell stages from 15 ps source edges, and the d edge stepped against the clk edge in 0.5 ps steps up and then down through the decision point. hit was read 10 ps before the next clk edge.

| flop | corner | skew steps | hit read, furthest from a rail (V) |
|---|---|---|---|
| original | tt | up, down | 0.018, 0.307 |
| original | ss | up | 0.228 |
| original | ff | up | 0.032 |
| swapped stack, clocked keeper | tt | up, down | 0.000, 0.000 |
| swapped stack, clocked keeper | ss | up, down | 0.000, 0.000 |
| swapped stack, clocked keeper | ff | up, down | 0.001, 0.001 |

A reading more than 20% of vdd from both rails (0.14 V at tt, 0.133 V at ss) fails the bench.

After a close decision hit can still be resolving more than 60 ps after the clk edge (up to 0.37 V from a rail at ff, 0.24 V at ss and 0.10 V at tt in the deck above), so hit is still read just before the next del_end edge. The bench runs in doc/monitor.md read every sample without a hit level failure.
