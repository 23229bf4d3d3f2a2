# Sampler threshold moved with the fb edge

The first cut of pd read late with the clock 0.9 ps early at tt and 1.9 ps early at ss in the dll context runs, against -0.08 ps and -0.37 ps in its own bench. That bench drove both pins from 50 ohm sources with 15 ps edges, so ref and fb both arrived with about 9 ps (20 to 80%). In the loop fb is clk_out from out_buf into 20 fF, 12.1 ps at tt, 18.2 ps at ss and 8.4 ps at ff, while ref stays at 9.1 ps.

## Cause

Each input passes through two inverters, and the first one's delay grows with its input edge. With 16 fins on both devices the trip point sits near mid-supply, so a slow edge crosses it at the same time as a fast one, but the output then needs longer to follow. The slower fb edge therefore reaches the sampling node late, and the flop reads late with fb early at the pins.

| first stage (P : N fins) | corner | two-stage delay change, 9 to 12 ps input | 9 to 18 ps input |
|---|---|---|---|
| 16 : 16 | tt | +0.43 ps | +1.12 ps |
| 16 : 16 | ss | +0.54 ps | +1.41 ps |
| 16 : 48 | tt | +0.04 ps | +0.01 ps |
| 16 : 48 | ss | +0.05 ps | +0.01 ps |
| 16 : 48 | ff | -0.01 ps | -0.13 ps |

These come from a scratch deck of two inverter stages (second stage 16 : 16 into 3 fF) driven by ideal ramps, schematic. The first cut's pd in the loaded deck of the new bench (ref from 50 ohm loaded by rx, the divider and mon_in, fb from out_buf into 20 fF) gave -0.53 ps at tt against -0.08 ps with the 15 ps fb edge. With an ideal 18.2 ps fb ramp at ss it gave -1.88 ps against -0.37 ps.

## Fix

- The first inverter on each side now has 52 pull-down fins against 16 pull-up fins. Its trip point is low enough that a slow edge crosses it earlier, by as much as the output takes longer to follow, so the delay no longer depends on the input edge over the range the loop gives. The pull-up keeps 16 fins for mismatch.
- The offset bench now records ref and clk_out in a deck loaded as the loop loads them and replays those cycles into pd for the 30 mismatch seeds. It also runs the nominal pd with the first cut's 15 ps fb edge, so a change of edge dependence shows as a figure (doc/loop.md, Sampler).
