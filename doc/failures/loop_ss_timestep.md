# Closed loop at ss stopped on "Timestep too small"

The first closed-loop run at ss (preset band 0 tap 3 fine 24, 132 ns deck, schematic of the first-cut line, logic in d_cosim) stopped at about 122 ns with "Timestep too small" on the vss source. Lock had been held from update 15 and two whole dither cycles had passed. Its deck and log were not kept, so the cause is not known for certain.

## What the deck was then

- The bridges cut trtol to 1 for the whole deck, because the deck had no `.options xtrtol=7`.
- The twelve code pins and upd were driven straight from dac bridges with 10 ps edges, so every update stepped ideal sources onto the latch inputs.
- The step cap was 1.25 ps with trap integration, as now.

The tt runs of the same deck never stopped, and the ss run had passed more than 20 code updates before the abort, so a code update alone does not trigger it.

## Reproduction attempt

We ran a 40 ns piece at ss on the current netlists, from band 0 tap 2 fine 51 (three codes late of the fitted lock codes), twice:

| deck | result | CPU |
|---|---|---|
| current (xtrtol=7, codes and upd through 50 ohm with 20 ps edges) | ran to the end | 571 s |
| first-cut settings (no xtrtol, codes and upd straight from the bridges with 10 ps edges) | ran to the end | 642 s |

Both gave the same error on every update to 0.001 ps (+0.198 ps at the preset, then -0.487, -1.173 and -1.863 ps after the three moves). The first is the short run of the ss loop bench (`signoff sim signoff/micskew.toml loop --corner ss`), and the second is the same deck rebuilt with the first-cut settings by hand. The approach from a preset therefore does not reproduce the abort, and the first-cut settings only cost 12% more CPU there.

## Open

What differs after lock is that the sampler sees a skew near its threshold on every update, so its TSPC stages resolve slowly and `late` can sit near half the supply, where the adc bridge on `late` switches. That is where we would look next, but it has not been shown. The deck that would show whether the abort returns is the whole loop at ss past 122 ns, which `make loop-whole` runs (it replaced `make loop-corners`). It was not run, because it takes about an hour of CPU a corner.

The current deck keeps xtrtol=7 and the 50 ohm code drivers, so it differs from the one that stopped in both respects named above.
