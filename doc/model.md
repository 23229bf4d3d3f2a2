# Loop model and its fit

The loop model is the logic's own RTL (rtl/micskew_logic.sv) closed around real-number models of the delay line, the sampler and the divide-by-16 (model/). It runs in Icarus and is used for cold start, lock time and long runs, where the transistor deck would take hours. Its parameters come from short transistor runs that the `model` bench makes at each corner, so the model always describes the netlists of that corner. The `loop` bench repeats the fit, runs the closed loop on transistors, and compares the two on the response to a phase step.

Both benches are one script, `benches/loop.py`, with the measurement and fitting code in `tools/fit.py` and the model runs and the comparison in `tools/agreement.py`.

## Model equations

The delay from the ref pin to clk_out, both at half swing, is

    delay(band, tap, fine) = t_fixed + band_delay[band] + tap_delay[tap] + fine t_fine

and the phase error of an edge is `err = delay - T`, because the loop locks on the first period. The sampler reads late when `err > pd_offset`. Codes reach the line through upd, which the line model synchronises to its own clock before it takes the new code, and every edge in flight keeps the delay it started with.

The coarse delay is a pair of measured tables rather than one step. On the first-cut line a tapped cell took 13.8 ps and a segment cell 10.3 ps at tt, the tap step changed along the section, and band 1 added 6 ps more than the bands above it. On the balanced line every cell drives the same load, and at tt the tap step (10.66 ps) and the segment step (10.69 ps) differ by 0.03 ps.

The model's line takes a coarse table of 46 delays indexed by position `10 band + tap`. We build it with the band that the logic uses for each position while tracking (positions below 13 in band 0, below 23 in band 1, below 33 in band 2, the rest in band 3), so locked operation follows the measurements. During the band search the logic visits positions 13 to 15, 23 to 25 and 33 to 35 in the band below, where the table gives the next band's delay.

| parameter | meaning | measured from |
|---|---|---|
| t_fixed_ps | delay at band 0, tap 0, fine 0 | block run, first setting |
| t_fine_ps | one fine code, taken as linear | model bench: fine 0 and 63 at band 0, tap 0; loop bench: slope over the lock-point run |
| tap delays | delay of each tap over tap 0 in band 0 | taps 0 and 15, linear between them |
| band delays | delay of each band over band 0 at the same codes | bands 1, 2 and 3 at tap 15 |
| t_coarse_ps | mean tap step, tap 15 delay over 15 | printed only |
| t_segment_ps | band 3 delay over 30 | printed only |
| pd_offset_ps | clk_out minus ref at which the sampler turns late, no mismatch | loop bench: loaded deck (doc/loop.md); the model bench takes zero |

`fit_residual_ps` is the largest distance of a measured setting from the straight line of t_fixed, t_coarse, t_segment and t_fine. It shows how far a single-step model would be off. The tables meet every measured setting.

## Block runs

Each bench measures the line in one transient. The deck includes the corner's header, the cells' netlists and the dll level (spice/dll.sp), so the line, pd and div16 on its own receiver see the loads they have in the loop, with 20 fF on clk_out. It runs at 4 GHz with ref from a 50 ohm source with 15 ps edges, and starts from zero (`uic`) with the supply ramped in 50 ps, because the TSPC stages and the switched fine loads have no DC operating point. The step is capped at 1.25 ps, as in the loop deck, and the deck uses `.options klu`.

| setting | band | tap | fine | cycles |
|---|---|---|---|---|
| 1 | 0 | 0 | 0 | 9 |
| 2 | 0 | 0 | 63 | 8 |
| 3 | 0 | 15 | 0 | 8 |
| 4 | 1 | 15 | 0 | 10 |
| 5 | 2 | 15 | 0 | 11 |
| 6 | 3 | 15 | 0 | 10 |

The codes change at the start of a setting, as at a rising lclk edge, and upd follows a cycle later for two cycles so that line_sync catches it on the line's own clock. The first setting takes its whole periods from the first edge after start, fine 63 is unwrapped against it, and the coarse settings are unwrapped in order of position.

The loop bench runs settings 1 to 3 only and adds a lock-point run. Settings 1 to 3 place the lock point (fine code between 16 and about 16 plus one tap), with the bands above band 0 taken as ten mean tap steps each. That band and tap are then measured at four fine codes below the lock code and eight above it, which covers the approach from a preset a few codes late and the dither, and the model is made to meet both: the fine step becomes their slope and the coarse delay at that band and tap their intercept. The closed-loop runs start at exactly these codes and stay at that tap, so the band settings, which the lock-point run replaces, are left out. At ff the lock point lies in band 1, where the guess from band 0 only chooses the tap to measure. The model bench leaves the lock-point run out, because its lock-time runs take the line tables, which do not use it, and it keeps every band for them.

The pd, div16 and mon_in stay in both decks, because they load ref and clk_out, whose edges set the delay. Without them the deck would hold 929 devices instead of 1051, a saving of about an eighth.

The sampler's offset comes from `loopdeck.pd_offset` (doc/loop.md) in the loop bench, with the loaded deck, which the replayed pins must meet within 0.1 ps, and the 30 mismatch seeds. The model bench no longer measures the sampler and takes its offset as zero (Lock time, below).

Three effects of the netlists set the hold times:

- Successive edges alternate by about 0.3 ps, so each delay is the mean of the last two pairs of edges of its setting, and the pair means must agree within 0.3 ps or the run fails.
- The first clk_out edges after power-up leave 3.4 to 3.9 cycles in, and a fine or tap move reaches clk_out on the fourth edge of its setting. The edge that carries a tap move sits up to 0.13 ps early, and every later edge is within 0.01 ps of the setting's delay.
- A band change holds the tapped section's input low, so no edge leaves the line for four to five cycles. The first edge after it already carries the new delay.

Each setting holds about a cycle more than it takes to give four settled edges after the last one that is not, in the slowest of the block runs below. A shorter hold would put an edge of the old code among the last four, which the pair check catches for a band or tap setting, since the old delay is many ps away, but not for the first edge of a tap move, which would bias the delay by 0.03 ps. The lock-point run holds its first setting 10 cycles and its second 8.

| setting | cycles now (before) | fourth settled edge, cycles into the setting: tt, ss, ff | tt, ss, ff at wire_scale 2 |
|---|---|---|---|
| 1: band 0 tap 0 fine 0 | 9 (12) | 6.47, 7.63, 6.36 | 7.57, 7.79, 6.42 |
| 2: fine 63 | 8 (8) | 6.61, 7.83, 6.47 | 7.76, 7.08, 6.56 |
| 3: tap 15 | 8 (9) | 7.11, 7.51, 6.86 | 7.35, 6.89, 7.00 |
| 4: band 1 | 10 (11) | 8.54, 9.09, 8.19 | 8.87, 8.62, 8.39 |
| 5: band 2 | 11 (12) | 8.97, 9.68, 8.52 | 9.38, 9.34, 8.77 |
| 6: band 3 | 10 (13) | 9.39, 9.26, 8.85 | 8.90, 9.07, 9.16 |
| lock-point run, first setting | 10 (12) | 7.02, 9.01, 7.02 | not read |
| lock-point run, second setting | 8 (8) | 6.04, 7.05, 6.04 | not read |

A settled edge lies within 0.02 ps of the mean of its setting's last four. The edges were read from blocks.dat and lock.dat of the model and loop benches in the clean-clone sign-off run of 0f4ab2a (schematic), which held every setting at the old length, with a script outside the tree that calls `fit.crossings` and `loop.windows`.

Until this change the model bench also measured taps 8 and fine codes 21 and 42, and the loop bench repeated the fine codes. In the tt loop run on the balanced line (`signoff sim signoff/micskew.toml loop --corner tt`, schematic, divider on rx's output in the block deck) the straight lines through the end points met those settings within 0.20 ps at tap 8 and 0.09 ps at fine 21 and 42, less than one fine code (0.35 ps). The lock-point run put the delay at band 0 tap 12, fine 0 0.15 ps above the line through taps 0 and 15, and its fine step (0.351 ps) 2.7% below the slope from fine 0 to 63 (0.361 ps).

## Lock time

The model then runs at 3.0 GHz from three or four presets, and `lock_time_us` is the longest time from the end of reset to lock:

- codes whose model delay is 0.5 T (half a period early),
- codes whose model delay is 1.5 T (half a period late), rounded down to the fine code on the short side of 1.5 T, where the line reaches 1.5 T,
- tap 0 and tap 15, fine 32, of the band that holds the lock point.

Where the line ends short of 1.5 T (ff, about 480 ps at band 3 tap 15 fine 63 from the fit below against 500 ps), the half-period start is the short preset alone. Before this change the long preset was clamped to the end of the line, which at ff is about 0.44 T late rather than half a period.

A lock two periods long looks the same to the sampler. Each run's final error must therefore lie within a quarter period of the reference edge, or the bench fails. A long preset on the short side of 1.5 T reads late, and it is more than a coarse step off, so the logic meets 24 decisions of one sign and restarts the search from band 0 tap 0 (doc/logic.md), which locks on the first period. The wire-doubled model bench at ss stopped on such a preset because the logic of that time slewed to the nearest reversal, and its preset, rounded to the nearest code, read early and slewed to 2 T. With the restart rule the bench takes the restart's lock time, and the quarter-period check stays, so a lock on another period still fails the bench. That case has not been rerun here, because the logic with the restart rule is not on this branch.

The lock-time runs take the sampler at zero offset. The sampler only decides where the loop settles, and a fraction of a picosecond moves the lock code by less than one fine code. We ran `model_lock_time` at four offsets on the interim tables of tests/cases/line_tables, with the presets placed by the fits of the Figures table below (model runs in Icarus, called from a script outside the tree, so the lock times differ from that table's):

| corner | measured offset | lock_time_us at the measured offset | at 0 | at +0.5 ps | at -0.5 ps |
|---|---|---|---|---|---|
| tt | +0.057 ps | 1.169 | 1.164 | 1.159 | 1.164 |
| ss | -0.140 ps | 0.908 | 0.908 | 0.903 | 0.908 |
| ff | +0.248 ps | 1.345 | 1.340 | 1.335 | 1.351 |

The largest move is one update at 3 GHz (0.0053 µs) from the measured offset to zero, and two updates for 0.5 ps either way, against a limit of 2 µs. The sampler's replayed ramps took 63 s of the model bench at tt, so the bench leaves them out and prints no fit_pd_offset_ps.

These runs take the line from a table file (`line_tables.txt` in the bench folder) built from the same block delays by tools/line_tables.py, with a delay for every band and tap. The search and calibration visit taps 13 to 15 of bands 0 to 2, where the coarse table of 46 positions gives the next band's delay, about 30 ps short at tt. With the logic's calibration rules, the early preset at tt then ended in cal_fail at band 0 tap 13 fine 63 with -12.9 ps of error. On the per-band tables every preset locks:

| corner | worst preset | lock_time_us (model) |
|---|---|---|
| tt | band 2 tap 10 fine 33 | 1.121 |
| ss | band 1 tap 7 fine 47 | 0.945 |
| ff | band 0 tap 4 fine 43 | 1.426 |

These are model figures from the block runs of the first-cut line in the clean-clone CI run (commit 2ac22d1, build/signoff/micskew/spec/model), refitted by `model_lock_time` with the logic of merge 99e23ff and the per-band tables. The balanced line's figures are below.

## Agreement with the transistors

The `loop` bench takes the lock point at 4 GHz from the lock-point run and starts the short transistor run of the two-run form (doc/loop.md) at the third fine code above it, with the fitted k in the preset. The short run's reference period is moved from 250 ps by at most half a fine step, so that the fitted threshold lies midway between two fine codes, and the model runs at the same period. `make loop-whole` starts the whole loop three codes late of the lock codes. The model then runs from the same preset codes and k on the same corner's fit. The transistor trace gives each update the mean error of the clk_out edges in the last quarter of its lclk cycle. The model prints the error of the last edge before each rising lclk edge, so its errors are moved back by one update to match.

The two runs are compared on the response to the phase step:

- Both traces are lined up at their first fine move away from the preset.
- The step is the transistor error just before that move, measured from the fitted sampler offset (pd_offset_ps), where the loop settles. On the first-cut line the sampler turned about 2 ps early at ss, so a preset three codes late put the clock only 0.2 ps late of the reference edge but 2.2 ps from lock.
- The model's fixed delay is set so that its error before the move equals the transistors'. The comparison is on the response, so the fit's error in t_fixed must not count.
- The whole run is compared from the update before the first move to one update after the third turn of the transistor fine code. That covers the approach and one whole dither cycle after it.
- The short run is compared on every update from the one before the first move to the one after the first turn (`agreement.short_window`), which is where its deck stops.

`agreement_pct` is the largest difference in phase error at the same update over that span, as a percentage of the step. The span runs past the approach because an extra update of latency shows as one more code of overshoot at each turn, which a large step hides (doc/failures/model_agreement_large_step.md), and the short window ends one update after the turn for the same reason: a model with one more update of latency holds the same codes up to the turn and first differs in the update after it.

The model's latency is that of its own pipeline, with no added updates (`+extra_latency=0`): the logic's two synchroniser flops on late, and the line model, which synchronises upd to its own clock and takes the codes two line edges after the edge that first sees it, as line_sync and the code latches do on transistors (the block run sees the new code from the fourth edge of a setting). Until this change the bench chose 0, 1 or 2 added updates by the best agreement with the transistor trace. Over the four updates of the 40 ns short run those choices tied, so the settling runs took an arbitrary latency, and a latency error could not be seen (design review R33).

tests/test_agreement.py checks both windows against the nominal model. On the whole window, at steps of 6, 9.5 and 12.5 codes, a model whose fine step is twice or half the fit's, or whose decisions come one update later (`+extra_latency=1`), gives more than 20%. On the short window, from presets 2.1, 2.5 and 2.9 codes late, the same models give the figures below. The bench's preset stands 2.5 codes late of the fitted threshold, and the other two cover a threshold in the loop up to 0.4 codes away from the fitted one.

| model | 2.1 codes | 2.5 codes | 2.9 codes |
|---|---|---|---|
| nominal, t_fixed 0.3 ps off | 0.0% | 0.0% | 0.0% |
| one more update of latency | 95.2% | 80.0% | 69.0% |
| fine step doubled | 190% | 160% | 138% |
| fine step halved | 119% | 100% | 86.2% |

The window holds 7 updates. These are model against model figures, from the Icarus runs of the test.

When the fit holds a line table file (`line_tables` in the parameters, in the format that the static line run writes), the model is given `+line_tables=PATH` in place of the coarse table. The model side of that option and the static line run are not on this branch yet, so every figure below comes from the block runs described above.

## Figures

With the shorter holds, `signoff sim -j 1 signoff/micskew.toml model --corner tt|ss --at
wire_scale=1` on commit b27ad1f at tt and cb52107 at ss, whose model benches are the same
(schematic, beside the loop benches, other benches and a flow run), gave the figures below, against the model benches of the clean-clone sign-off run of 0f4ab2a.

| figure | tt before | tt now | ss before | ss now |
|---|---|---|---|---|
| fit_t_fixed_ps, fit_t_coarse_ps, fit_t_segment_ps | 109.5, 10.68, 10.71 | 109.5, 10.68, 10.71 | 150.6, 14.63, 14.55 | 150.6, 14.63, 14.55 |
| fit_t_fine_ps | 0.5501 | 0.5501 | 0.7924 | 0.7924 |
| fit_residual_ps | 0.08462 | 0.083 | 0.1496 | 0.1485 |
| lock_time_us (model) | 1.185 | 1.185 | 0.9293 | 0.9293 |
| CPU: block run, lock-time runs | 653 s, 9 s | 601 s, 8 s | 633 s, 8 s | 556 s, 9 s |
| bench (cpu_seconds) | 663.0 s (11.1 min) | 610.2 s (10.2 min) | 641.7 s (10.7 min) | 566.1 s (9.4 min) |

The block run holds 56 cycles against 65 (14.0 ns against 16.25 ns). It took 10.7 CPU-s a cycle
at tt against 10.0 in the clean-clone run, because the machine was busier, so the tt bench came
down by 8% rather than 14%. At ss it took 9.9 against 9.7 and came down by 12%. At the
clean-clone run's rates the benches would take about 570 s at tt and 550 s at ss, 9.5 and 9.2
minutes, still above the 8 minutes of the plan. The residual moved by 0.002 ps and no other
printed figure moved.

The block parameters are schematic figures and the lock times are model figures. They come from
`signoff sim signoff/micskew.toml model --corner CORNER` on the line and logic of this round
(the switched-load fine stage, lock at the two-code entry), one corner at a time. The wire-doubled
twin of each run was stopped, so it gave no figure.

| corner | t_fixed_ps | t_coarse_ps | t_segment_ps | t_fine_ps | pd_offset_ps | residual_ps | lock_time_us | worst preset | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 109.8 | 10.67 | 10.71 | 0.549 | +0.057 | 0.08 | 1.121 | band 3 tap 4 fine 48 | 603 s |
| ss | 150.9 | 14.62 | 14.55 | 0.791 | -0.140 | 0.15 | 0.839 | band 1 tap 12 fine 35 | 459 s |
| ff | 83.05 | 8.228 | 8.264 | 0.407 | +0.248 | 0.03 | 1.495 | band 3 tap 15 fine 63 | 539 s |

- t_fine_ps is the slope from fine 0 to 63 at band 0, tap 0, since the model bench has no
  lock-point run. The loop bench at ss measured 0.852 ps at its lock codes.
- pd_offset_ps is the replayed offset. The loop bench's loaded deck must meet it within 0.1 ps.
- Every lock-time run ended in lock within a quarter period of the reference edge.

Without the sampler, on commit b84c5d8 (`signoff sim signoff/micskew.toml model --corner tt|ss
--at wire_scale=1`, schematic, beside three whole-loop decks and other benches), the line with the
band park and the two fine banks gave:

| corner | t_fixed_ps | t_coarse_ps | t_segment_ps | t_fine_ps | residual_ps | lock_time_us | worst presets | CPU: blocks, lock-time runs, bench |
|---|---|---|---|---|---|---|---|---|
| tt | 109.5 | 10.68 | 10.71 | 0.5501 | 0.0846 | 1.185 | band 0 tap 3 fine 46 and band 1 tap 0 fine 32 | 700 s, 9 s, 709.6 s |
| ss | 150.6 | 14.63 | 14.55 | 0.7924 | 0.1496 | 0.929 | band 0 tap 0 fine 20, band 0 tap 15 fine 32 and band 1 tap 12 fine 35 | 616 s, 8 s, 624.7 s |

The bench is its block run. That run took 700 s at tt against 696 s on commit f2ec4cf, with the
same 65 cycles, and the bench came to 11.8 CPU-minutes against 10.7 (sampler included) in the
clean-clone run of 79524dc, so the 63 s of the sampler are hidden by a busier machine. At ss it
came to 10.4 CPU-minutes against 11.4. On a quiet machine the 16.75 ns of the
1130-device deck would take about 480 s by estimate (28.6 CPU-s per ns), which is the budget of
8 minutes. The hold times of the band settings, which the blank after a band change sets, are the
only other part left to shorten, and no run here measured how much of them the line needs.

The model bench at tt with the presets rounded to the short side of 1.5 T and `.options klu` in
the block deck (`signoff sim signoff/micskew.toml model --corner tt`, commit f2ec4cf, schematic,
both wire scales) gave:

| run | t_fixed_ps | t_coarse_ps | t_segment_ps | t_fine_ps | pd_offset_ps | residual_ps | lock_time_us | worst preset | CPU, blocks and sampler |
|---|---|---|---|---|---|---|---|---|---|
| tt | 109.8 | 10.67 | 10.71 | 0.5491 | +0.0568 | 0.0800 | 1.121 | band 3 tap 4 fine 47 | 696 s and 63 s |
| tt, wire_scale 2 | 134.4 | 12.99 | 12.97 | 0.7653 | -0.2441 | 0.163 | 1.036 | band 2 tap 6 fine 36 | 651 s and 62 s |

The model bench of commit b7bb50a (no klu) ran the same tt netlists on the machine at the same
time and gave the same fit to four figures (residual 0.0799 ps against 0.0800 ps) for a block
run of 751 s against 696 s, so klu saves about 7% there. The long preset at tt moved from fine 48
to 47, 499.5 ps against 500 ps. It reads late, and with the logic of this branch it tracked down
to fine 27, raised lol at update 28 after 24 late decisions, slewed the tap down and locked on the
first period at update 211 (1.29 ps of error). The lock-time runs' CPU was not counted in that run; the bench now prints it as
`cpu model runs for lock_time`.

The model bench on the first-cut line, with the logic of that time, gave lock times of 1.009,
0.785 and 1.180 µs at tt, ss and ff. On the balanced line before the fine stage's rework, with
the logic before this round, the tt bench gave 1.409 µs. At ss one preset ended in cal_fail with
the fine code held at 63 at band 0 tap 10, where k would be 34 codes, above the 23 for which
calibration keeps f2 inside 8 to 55 (not traced further). At ss with wire_scale 2 a preset ended
in cal_fail at band 1 tap 15.

## SystemVerilog model

The real-number models in model/ close the loop around the RTL in Icarus. They run with 1 ps time units.

| file | module | behaviour |
|---|---|---|
| micskew_line.sv | micskew_line | delay from the ref pin to clk_out, from the line tables by band, tap and fine code, or from t_fixed, t_coarse and t_fine; a tap step error in the tables; codes taken a set number of line edges after upd; band blanking |
| micskew_sampler.sv | micskew_sampler | at each fb rising edge, late = level of ref at the fb edge minus the offset and a Gaussian noise draw, retimed by one fb cycle |
| micskew_div16.sv | micskew_div16 | lclk from the receiver output divided by 16 |
| micskew_loop.sv | micskew_loop | reference source, line, sampler, divider, optional added latency and micskew_logic, with the phase error and the assertions |
| model_top.sv | model_top | the loop configured from plusargs, one line per update |

With tables loaded the delay is `scale (coarse_delay[band][tap] + fine_delay[fine])`, where coarse_delay is the delay at fine 0 and fine_delay the delay over fine 0. Without them it is `scale (t_fixed + coarse(p) + fine(f))` with p = 10 band + tap, as before, and the older 46-entry coarse table and 64-entry fine table still replace p t_coarse and f t_fine. `scale` is 1 except in drift ramps.

The line synchronises upd to its own clock and takes the codes `latency_edges` edges after the edge that first sees upd high (2 by default). The latency of three updates comes out of this pipeline, as on transistors: a code set at update n is latched by the line during the following low phase, the sampler sees it before update n + 1, and the two synchroniser flops hand it to the logic at update n + 3. When the band changes, the next `band_blank_edges` input cycles launch no edge and the output stays low, as the band change holds the tapped section's input on transistors. Edges already in flight keep the delay they started with.

The sampler's noise is `noise_rms_ps` times a draw of `$dist_normal` on `noise_seed`, taken once per fb edge, so a run is repeatable for a given seed. A positive pd_offset_ps makes the loop settle with clk_out that much after the reference edge.

`load_preset(band, tap, fine, k)` in micskew_loop writes PRESET, PRESET_K and then CTRL 0x0005 on successive falling edges of lclk, as software would. A k below 0 (the default) writes PRESET_K with the valid bit clear. The logic releases its reset on the second rising edge of lclk after rst_n, so the task waits for that edge before the first write.

The model asserts that no code changes while upd is high, that no code is unknown, that the fine code never jumps by more than 32 and the tap never passes between 0 and 15 within one band, and that lock is never asserted with cal_fail. The tap and fine checks apply between two updates in calibration, its check or tracking.

### Line tables

`load_tables(path)` in micskew_line reads the line table file, in which '#' starts a comment and each record is one line:

| record | meaning |
|---|---|
| corner NAME | corner of the measurement |
| coarse B T PS | delay from the ref pin to clk_out at band B (0 to 3), tap T (0 to 15), fine 0, in ps; all 64 |
| fine F PS | delay at fine F (0 to 63) less the delay at fine 0, at band 0 tap 0, in ps; all 64 |
| latency N | optional, reference cycles from upd rising to the first clk_out edge with the new code |

A missing, repeated or unparsed record, a delay that is not a positive number, or a file that cannot be opened stops the run with $fatal. A latency record sets `latency_edges` to N - 2, because the edge that first sees upd comes up to a cycle after it and the clk_out edge with the new code leaves one period after the edge that launched it, at lock. N must be 3 to 17.

A tap step of the loaded tables can be moved to model mismatch between coarse cells. `move_tap_step(band, tap, ps, hold_below)` makes the step from tap - 1 to tap of that band longer by ps (shorter for a negative ps). With hold_below set the taps from tap up move by ps, and otherwise the taps below it move by -ps, so a lock point on the held side keeps its delay. The task stops the run with $fatal when no tables are loaded or the tap is outside 1 to 15. The logic bench uses it for the hand-off correction (doc/logic.md, case 18).

tests/cases/line_tables/{tt,ss,ff}.txt hold interim tables until the line's static bench writes measured ones. `python3 tools/line_tables.py` builds them from the first-cut line's model bench (delays.txt and command.log of `python3 benches/loop.py model` in the clean-clone CI run of commit 2ac22d1). That bench measured band 0 at taps 0, 8 and 15, bands 1 to 3 at tap 15, and fine codes 0, 21, 42 and 63 at band 0 tap 0, so the taps and fine codes in between are interpolated linearly and every band carries band 0's tap profile. Each file's first lines name the run and the command. tools/line_tables.py has its own reader of the format until benches/line_static.py is in the tree.

### Running model_top

`make model-top` compiles build/logic/model_top.vvp, which is run as `vvp -n build/logic/model_top.vvp +period_ps=250 ...`. Reals are in ps.

| plusarg | default | meaning |
|---|---|---|
| +period_ps | 250 | reference period |
| +t_fixed_ps | 100 | delay at band 0, tap 0, fine 0 from the ref pin to clk_out |
| +t_coarse_ps | 12 | coarse step |
| +t_fine_ps | 0.8 | fine step |
| +pd_offset_ps | 0 | sampler offset |
| +extra_latency | 0 | whole updates added between sampler and logic (0 to 15) |
| +coarse_table | none | file of 46 delays, the coarse part at p = 0 to 45, replacing p t_coarse |
| +fine_table | none | file of 64 delays, the fine part at codes 0 to 63, replacing f t_fine |
| +line_tables | none | line table file as above, replacing t_fixed, t_coarse, t_fine and the two files before |
| +latency_edges | 2, or from the table file | line edges from the one that first sees upd to the one that takes the codes (1 to 15), overriding the file's latency |
| +band_blank_edges | 0 | input cycles with no output edge after a band change (0 to 64) |
| +tap_step | none | BAND,TAP,PS: the step from TAP - 1 to TAP of BAND made PS longer, the taps from TAP up moved (needs +line_tables) |
| +noise_rms_ps | 0 | rms of the sampler's Gaussian timing noise |
| +noise_seed | 1 | seed of the noise |
| +preset | 0 | 1 loads PRESET and starts tracking from it as soon as the logic takes writes after reset |
| +preset_band, +preset_tap, +preset_fine | 0, 0, 32 | preset codes |
| +preset_k | none | k written to PRESET_K with the valid bit (0 to 63), none writes PRESET_K as 0 |
| +max_updates | 600 | length of the run |
| +period_step_at | none | update index at which the period changes |
| +period2_ps | period_ps | period after the change |

The 46 and 64 delay files hold one delay in ps a line. Default line parameters follow the planned corners: tt 100/12/0.8, ss 150/18/1.3 and ff 70/8/0.5 (t_fixed, t_coarse, t_fine in ps).

Each update prints one line after the logic has acted:

```
update N t_ns T band B tap P fine F late L lock K lol O cal_fail C err_ps E
```

N counts updates from the end of reset, late is the decision the logic used, and E is the last clk_out edge minus the reference edge one period after the edge that launched it. At the end the run prints `lock_time_us = X`, the time from the end of reset to the first lock. The run exits non-zero when lock never asserts, when a model assertion fails, or when a plusarg or table is invalid. tests/test_logic_model.py checks that a preset with k locks with no tap move and that one without a usable k (none, 5 or 41) calibrates first, and that a garbled or out-of-range +preset_k stops the run. tests/test_model_tables.py checks the table delays at three presets, a tap step error on both sides of its boundary, garbled table files and tap step settings, the settings that must fail, and that the noise repeats on one seed and changes with another.
