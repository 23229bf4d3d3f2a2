# The short run's step was one code at tt

The short run first started at the second fine code above the sampler's threshold, which stops the deck at 48 ns and puts the clock one to two codes late. At tt the threshold fell at fine 25.9 of band 0 tap 12, so the preset at fine 27 stood 0.58 ps (1.07 codes) late of the lock point. The transistor errors on the way down were +0.66, +0.09, -0.42, -0.99 and -1.63 ps at fine 27 to 23, steps of 0.51 to 0.64 ps, while the model takes the lock-point run's slope of 0.543 ps. At fine 23 the model was 0.12 ps short, which is 20.8% of a one-code step, and agreement_pct missed the 20% limit. The same form at ss gave 15.1% on a step of 0.90 ps (1.05 codes).

Both runs: `signoff sim signoff/micskew.toml loop --corner tt|ss --at wire_scale=1` on commit ea90915, schematic, logic in d_cosim.

## Fix

The preset is now the third fine code above the threshold, so the clock starts two to three codes late. The turn comes one update later (update 10) and the deck stops at 52 ns, 4 ns and about 150 CPU-s more. The differences between the model's straight fine step and the transistors' come to about 0.1 ps over these codes, which is 6 to 9% of the larger step. The model is not given per-code fine delays, because the lock-point run measures two codes only.
