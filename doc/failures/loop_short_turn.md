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
