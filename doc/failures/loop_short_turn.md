# Short-run agreement on the line with the band park and the reworked logic

The sign-off run of a clean clone of commit 79524dc (line with the band park and two fine banks,
logic with the search restart, PRESET_K and the reset synchroniser) gave agreement_pct 78.02 at
tt, 97.23 at ss and 10.17 at ff, against 20%. Before the merge the same bench gave 10.66 at tt
(doc/loop.md).

## What the traces show

Short run on transistors against the model's run (`loopdeck.analyse` on the short folders and the
model's log of that run, read again with the same functions), errors of the codes in ps:

| corner | sampler offset (replay bench) | codes and errors on the way down | transistor | model |
|---|---|---|---|---|
| tt | +0.080 | 27 +0.51, 26 -0.03, 25 -0.55 | turns at 23 | turns at 24 |
| ss | -0.167 | 37 +0.68, 36 -0.17, 35 -0.98 | turns at 33 | turns at 34 |
| ff | +0.219 | 30 +0.24, 29 -0.15 | turns at 27 | turns at 27 |

The codes' errors agree with the model within 0.1 ps. At tt and ss the transistor loop read one
more late decision than the model, at the code next to the threshold (26 at tt, 36 at ss), so it
turned one code lower. At ss that code sits 0.003 ps from the sampler's bench offset. At tt it is
0.11 ps below it, so the sampler's threshold inside the loop lies at least 0.11 ps below the
offset from its own bench. With the preset three codes from the threshold the step is 1.5 to 1.6
ps, and one code of overshoot (0.55 to 0.85 ps) at the turn and after it gives 78% and 97%.

## Cause and what is left

One decision within about 0.1 ps of the threshold decides this figure, so the short window
measures the sampler's in-loop threshold as much as the loop's response. The bench does not yet
place the preset so that no code on the way sits that close to the threshold, and the in-loop
threshold is not measured. The row is pending (model_agreement). Not tried in this round:
placing the model's threshold from the transistor run's own decisions, and a preset that keeps
every code of the approach at least a quarter step from the threshold.

## Attempt: the threshold midway between two codes

The short run's reference period is moved from 250 ps by at most half a fine step, so that the
fitted threshold (one period plus the sampler's loaded offset, at the lock-point run's delays) lies
midway between two fine codes. Every code of the approach then sits at least half a step from the
fitted threshold, against 0.003 to 0.11 ps before. The preset stays the third code above the
threshold, so it now stands exactly 2.5 codes late, and the model runs at the same period. We did
not take the model's threshold from the transistor decisions, because that would fit the one
parameter that the comparison is meant to check.

| corner | threshold at 250 ps | period | preset | errors from the update before the first move to the one after the turn | agreement_pct |
|---|---|---|---|---|---|
| tt | fine 26.16 of band 0 tap 12 | 250.185 ps (+0.34 steps) | (0, 12, 29) | +1.46, +0.91, +0.33, -0.21, -0.74, -1.29, -0.74 ps (model +1.46, +0.91, +0.36, -0.19, -0.73, -1.28, -0.73 ps) | 2.45 (78.02 before) |
| ss | fine 35.90 of band 0 tap 5 | 249.662 ps (-0.40 steps) | (0, 5, 38) | +1.79, +1.02, +0.16, -0.64, -1.49, -2.27, -1.49 ps (model +1.79, +0.94, +0.09, -0.76, -1.61, -2.47, -1.61 ps) | 10.31 (97.23 before) |
| ff | fine 29.78 of band 1 tap 9 | 249.879 ps (-0.28 steps) | (1, 9, 32) | +1.30, +0.78, +0.37, -0.03, -0.44, -0.89, -0.44 ps (model +1.30, +0.87, +0.44, +0.01, -0.41, -0.84, -0.41 ps) | 8.14 (10.17 before) |

The tt and ss rows come from `signoff sim signoff/micskew.toml loop --corner tt|ss --at
wire_scale=1` on commit b84c5d8. The ff row comes from the short run alone, called by hand through
`loopdeck.run` with the fit of a separate block and lock-point run at ff (sampler offset +0.219 ps,
fine step 0.428 ps, k 19), and compared by `agreement.compare` as the bench does. All three are
schematic runs with the logic in d_cosim, on the short run with the wrapper's boot edges
(doc/loop.md).

At every corner the transistor loop now turns at the same code and update as the model, and the
figure measures the response: at ss the 0.20 ps that remain are the straight fine step of the
model against transistor steps of 0.77 to 0.86 ps over the five codes of the approach. The code
nearest the sampler's offset sat 0.25 ps above it at tt (fine 27, +0.33 ps against +0.08 ps), 0.33
ps above it at ss (fine 36) and 0.15 ps above it at ff (fine 30), so the in-loop threshold would
have to move by that much before a decision turned again. model_agreement meets its limit at tt
and ss in these runs, on the same 20% and the same window.

## Whole loop on the row-swap line

`make -j3 loop-whole` on commit dac586c (row-swap line, drift-rule logic, schematic, doc/loop.md)
gave agreement_pct 2.144 at tt and 8.362 at ss, within the 20% of model_agreement, and 111.4 at ff,
over 21 updates from the update before the first move to one after the third turn. In the run of
commit 0309428 the misses were at tt and ss and ff met its row. The ff run started at band 1 tap 9
fine 33 with k 19 and dithered over two codes, against one at tt and ss. Which update the
transistor loop turned at against the model was not read from this run, so the cause is taken to be
the one above and is not confirmed. loop_whole_agreement stays pending.
