# Sampler, dividers and the closed loop

The loop closes through three pieces besides the delay line. pd compares the sample clock at the
converter input with the reference pin and tells the logic whether the clock is late. div16
divides rx's output by 16 to clock the logic. spice/dll.sp ties rx, dll_line, pd and div16
together, and benches/loopdeck.py runs that level on transistors with the logic in d_cosim.

## Sampler (pd)

| port | direction | meaning |
|---|---|---|
| ref | in | reference pin, after the 50 ohm source |
| fb | in | clk_out at the converter input |
| late | out | 1 when fb rose after ref, retimed |
| vdd, vss | supply | |

ref and fb each pass through two inverters, the same on both sides. A TSPC flop clocked by the
buffered fb (ck) samples the buffered ref (dref), so `late` is the level of ref at the rising fb
edge. The decision is therefore late whenever fb lands in the high half of ref, and below half a
period of delay every decision is late, which the search relies on. The first two TSPC stages
have 16 fins, because their mismatch adds to the buffers'.

The first inverter on each side has 52 pull-down fins against 16 pull-up fins. In the loop the
two pins do not see the same edge: ref comes from the 50 ohm source at about 9 ps (20 to 80%),
while clk_out comes from out_buf into 20 fF at 9 to 20 ps depending on the corner. With a
mid-supply trip point the first inverter takes longer to follow a slow edge, and for that reason
the first cut's threshold moved 0.45 ps earlier at tt and 1.5 ps earlier at ss
(doc/failures/pd_input_edges.md). The low trip point makes a slow edge switch the stage earlier by
about as much as the output takes longer to follow, so the buffer delay no longer depends on the
input edge. The second inverters (16 fins each) and their loads set the edges at the sampling
nodes, which change by less than 0.1 ps when the fb edge goes from 9 to 12 ps. The 16-fin
pull-up keeps every matched device at 16 fins or more.

The retime flop is a small TSPC clocked by the inverted fb, so it takes the sample on the falling
edge. The sampler's output then has half a period to settle, and the retime flop has no hold race
against a sampler output that moves a few ps after the rising edge. A 24-fin dummy inverter on
dref slows the ref side to cancel the flop's setup time, and its size centres the offset between
the slow and fast corners.

Each input draws the charge of 4.0 fF at tt, 3.5 fF at ss and 4.75 fF at ff over a full rising
edge (Miller charge included), against 1.9, 1.7 and 2.2 fF in the first cut. These come from a
scratch deck of the first two inverters driven by an ideal 9 ps ramp (schematic).

### Offset measurement

The offset is the skew (fb minus ref, at the pins) at which the decision turns from early to
late. `loopdeck.pd_offset` measures it with the edges that the loop gives the sampler:

- A short run of the dll level records ref and clk_out. ref comes from its 50 ohm source with
  15 ps edges and is loaded as in the loop by rx (with the line's first cell on its output), the
  divider as spice/dll.sp connects it, mon_in (held idle) and pd. clk_out comes from out_buf into
  20 fF with mon_in and pd on it. A stand-in for dll_line drives out_buf from its own 15 ps source
  through rx, so fb can be placed at any skew.
- One recorded cycle of each pin is replayed into pd alone by B sources, with fb running slightly
  slow so that the skew ramps across the threshold. The early decisions are counted, which puts
  the threshold within half a ramp step. The nominal pd is ramped at 0.05 ps a cycle. The first
  decision after the supply ramp is left out and the ramp counts from the second, because pd
  starts from zero volts.
- The same ramp is run on the loaded deck with the nominal pd, and the bench fails when the
  loaded and replayed offsets differ by more than 0.1 ps.
- Mismatch is delvtrand on every device of pd, drawn with 25 mV/sqrt(nfin) for seeds 1 to 30,
  and each seed is ramped at 0.1 ps a cycle over 2 ps about the nominal offset. A seed whose
  threshold falls outside is ramped again over 9 ps.
- The nominal pd is ramped once more with ref replayed and fb from a 50 ohm source with 15 ps
  edges, as the first cut's bench drove it.

The loop bench measures all of this once, inside its block fit, prints pd_offset_ps (loaded
deck), pd_seed_mean_ps, pd_seed_3sigma_ps and pd_offset_15ps_fb_ps, and hands the seeds to the
closed loop for the 3σ term. The model bench does not run the sampler, because lock_time moves by
one update at most when the offset goes to zero (doc/model.md).

### Results

| figure | tt | ss | ff |
|---|---|---|---|
| offset without mismatch, loaded deck | +0.06 ps | -0.15 ps | +0.20 ps |
| offset without mismatch, replayed | +0.06 ps | -0.15 ps | +0.20 ps |
| mean offset, 30 seeds | +0.11 ps | -0.10 ps | +0.26 ps |
| 3 sigma offset, 30 seeds | 0.66 ps | 0.86 ps | 0.50 ps |
| offset with the first cut's 15 ps fb edge | +0.16 ps | -0.02 ps | +0.27 ps |
| loop's edge against the 15 ps edge | -0.11 ps | -0.12 ps | -0.06 ps |
| ref edge at the pin | 9.1 ps | 9.1 ps | 9.1 ps |
| fb edge at the pin | 13.3 ps | 19.8 ps | 9.4 ps |
| dref edge | 5.8 ps | 8.0 ps | 4.5 ps |
| ck edge | 4.1 ps | 5.9 ps | 3.2 ps |
| CPU, whole measurement | 265 s | 347 s | 308 s |

These come from `loopdeck.pd_offset` called by hand at each corner on the schematic (the cell
netlists of `make netlists` with the corner's models, temperature, supply and wire load as
signoff sets them), seeds 1 to 30, one ngspice at a time with other jobs on the machine. The
edges are 20 to 80% and come from the loaded run. In these runs spice/dll.sp still hung div16 on
rx's output, so ref carried no divider buffer. The threshold moves by 0.12 ps or less between
the first cut's fb edge and the loop's, against 0.45 ps at tt and 1.5 ps at ss in the first cut.

The closed loop on the first-cut line put its in-loop threshold 0.34 ps early of this offset at
tt (sampler_error_ps in the results below).

## Dividers

tspc_div2 is a nine-transistor TSPC flop whose inverted output feeds its own input, followed by
an inverter for q and one more for qb. div16 chains four of them, each clocked by the q of the
one before. The dynamic node floats for at most the low half of the clock, so leakage was checked
at 3 GHz with the fast models at 125 °C and 0.665 V.

| corner | reference | first stage period | lclk period |
|---|---|---|---|
| tt | 4 GHz | 499.5 to 500.5 ps | 4000 ps |
| ss | 3 GHz | 666.1 to 667.2 ps | 5333 ps |
| ss | 5 GHz | 399.4 to 400.6 ps | 3200 ps |
| ff | 5 GHz | 399.6 to 400.4 ps | 3200 ps |
| ff models, 125 °C, 0.665 V | 3 GHz | 666.1 to 667.2 ps | 5333 ps |

These are from the div16 run (rx into div16 through the 50 ohm source, 72 reference cycles,
schematic). The first stage's period alternates by about 1 ps because rx's output duty cycle is
not exactly 50%.

## Closed-loop deck

The deck holds the reference source (4 GHz, 50 ohm, 15 ps edges), the dll level with clk_out
loaded by 20 fF, mon_in held idle (en = 0, its two outputs loaded by 1 fF) and the logic. The
logic is tb/cosim/loop_cosim.sv around rtl/micskew_logic.sv, compiled by `make cosim` into
build/cosim and run by d_cosim in Icarus. lclk, rst_n and late enter through adc bridges with
1 ps delays, and the logic's outputs follow lclk by 20 ps. The codes and upd leave through dac
bridges with 20 ps edges and reach the line's pins through 50 ohm, as in the line bench. lock and
lol leave through dac bridges with 10 ps edges into 1 fF.

The deck starts from zero volts with a 50 ps supply ramp, because the TSPC nodes have no DC
operating point. rst_n is pulsed low from 0.2 to 1 ns. The wrapper then makes three register
writes on successive falling lclk edges, from the first after reset:

| write | register | word |
|---|---|---|
| 1 | PRESET (0x02) | band, tap and fine of the preset |
| 2 | PRESET_K (0x06) | k in bits 5:0, bit 6 set when the bench gives `+preset_k=N` |
| 3 | CTRL (0x00) | 0x0005, enable and preset load |

The logic releases its reset through two flops on lclk, so the first write can be taken at the
third rising edge after reset and the load at the fifth (update 4, about 20 ns).
`+write_edge=N` moves the three writes N falling edges later together (loopdeck.WRITE_EDGE).
On the next two falling edges the wrapper sets the read address to PRESET and then PRESET_K and
writes what it reads back to loop_registers.txt. The bench fails when a word read back differs
from the word written, after the figures of the run have been printed.

lclk powers up high, falls at 1.9 to 2.0 ns and first rises at 3.9 to 4.0 ns at every corner, and
in the wire-doubled decks falls at 0.94, 1.97 and 1.42 ns and rises at 2.93, 3.96 and 3.41 ns (tt,
ss, ff). These come from a deck of rx, the divider's receiver and div16 behind the 50 ohm source,
run by hand at each corner and wire scale. The short run gives the wrapper `+boot`, and the
wrapper then clocks the logic itself while lclk first stands low: five edges 100 ps apart, from 50
ps after rst_n is released and lclk is low, two for the reset synchroniser and three for the
writes, counted with `+write_edge=1` (loopdeck.BOOT_WRITE_EDGE). upd for the preset codes then
rises about 1.4 ns before lclk's first rising edge, which is update 0 with the preset standing.
The wrapper stops the run with $fatal when lclk is not low at a boot edge or rises less than 1 ns
after the last one, which would leave the line too little time to load the codes. The logic sees
the same reset release, writes and preset as without the boot edges, and only the clock of those
five edges differs. The whole form keeps the writes on lclk.

The wrapper writes one line per rising lclk edge to loop_trace.txt with the decision it sampled
and the codes it set. While ngspice runs, the bench prints each new line of that trace to stderr
(simulated time, update, codes, late and lock), so a run of tens of minutes can be followed.
tb/cosim/run_end.sv raises `done`, on which the deck stops: in the whole form two updates after
the first whole locked dither cycle, and in the short form (`+short_form`) one update after the
first change of direction that follows the first move, so that the update after the turn has a
whole lclk cycle of clk_out edges.

The deck sets `.options xtrtol=7`, because the bridges would otherwise cut trtol to 1 for the
whole deck, and `.options klu`. The time step is capped at 1.25 ps (see Time step below).

`loopdeck.run` returns:

- the update trace (time, band, tap, fine, late, lock, lol), from the preset on, with the mean
  clock error in the last quarter of each update;
- the error of every clk_out edge against the nearest reference edge, positive when late;
- where lock was asserted and held to the end of the run;
- the mean error, the supply power, the dither and the alternate-edge difference over whole
  dither cycles after lock, with the window and the codes in it;
- the length of every lclk cycle in reference periods, and the first move off the preset with
  the error before it;
- the CPU time of the ngspice run.

A turn is the last update before the fine code changes direction, so a run of equal codes ends
at its last update. A dither cycle runs from one turn to the next turn of the same kind (peak to
peak or trough to trough). The window is every whole cycle between the update at which lock was
last asserted and the end of the run: it starts at the first turn at or after that update and
ends at the last turn of the same kind. `dither_codes` is the highest fine code less the lowest
over the updates of the window, end turn excluded, and `loopdeck.locked_dither` gives it for the
transistor trace and the model alike. A tap or band move inside the window fails the bench.
Lock asserts in the update that enters the two-code mode, at a reversal with the code set to the
centre of the swing (doc/logic.md), so the swing before it falls outside the window. With the
earlier rule lock came up to five updates before that entry, and the window counted part of the
swing.

Codes act in the low half of lclk, so both the window and each update's error are taken three
quarters of an lclk cycle after the edge. `loopdeck.run_loop` is the entry from the loop bench. It
runs the deck from the given preset and takes the sampler's offsets over the 30 seeds from the
block fit.

## Loop bench at each corner

The bench runs the two-run form at tt, ss and ff, and the wire-doubled twin at tt runs the same
form in CI beside them. Both runs
start from the same preset with the fitted k in it:

- a short run on transistors alone (the deck above);
- the settling run, with the line and div16 behavioural in d_cosim beside the logic and rx, the
  divider's receiver, out_buf and pd on transistors, from the same boot edges as the short run
  until the update that closes one whole dither cycle after lock, or 200 ns (benches/settledeck.py,
  doc/settle.md).

The whole loop on transistors is left to `make loop-whole` (below).

The preset is the third fine code above the sampler's threshold at the lock-point tap, so the
code three below it is the first to read early. The threshold is where the fitted delay is one
period plus the sampler's offset (pd_offset_ps, loaded deck). k is the fitted tap step over the
fitted fine step, rounded, and must lie within 8 to 40.

The short run's reference period is moved from 250 ps by at most half a fine step
(`loop.short_period`), so that the fitted threshold lies midway between two fine codes. The preset
then stands 2.5 codes late, and every code of the approach sits at least half a step (0.21 ps at
ff, 0.27 ps at tt, 0.43 ps at ss) from the fitted threshold. At 250 ps a code could sit within 0.1
ps of it, and one decision there turned the transistor loop a code lower than the model
(doc/failures/loop_short_turn.md). The bench prints the period as short_period_ps and the move in
fine steps. The settling run stays at 250 ps.

The short run takes the preset before update 0 (boot edges above). The logic ignores the three
decisions after a preset, so the first move comes at update 3 (about 16 ns) and sees the error of
the preset codes. The loop moves one code an update, and a decision sees the code of three
updates before, so the first early decision comes at update 8, the code turns at update 7 and the
deck stops at the start of update 9 (about 40 ns). The second code above the threshold would stop
one update sooner, but its step of one to two codes let the model's straight fine step miss by
20.8% at tt (doc/failures/loop_short_step.md). The deck stops at 52 ns at the latest, and a run
that has not turned by then fails.

The short run must show lclk cycles of exactly 16 reference periods, a first move against the
error before it, a turn after it, and an error in the update after the turn, or the bench fails.

| figure | run |
|---|---|
| locked | settling run holds lock for a whole dither cycle, and the short run shows the divider count and a first move of the right sign |
| phase_error_ps | settling run: mean error over whole dither cycles, plus the sampler's 3σ offset over 30 seeds on transistors |
| agreement_pct | short run against the model, on every update from the one before the first move to the one after the first turn |
| dither_codes | settling run, fine codes peak-to-peak over whole dither cycles |
| alternate_edge_ps | short run, while the preset codes stand (updates 0 to 3) |
| power_mw | short run, over the whole lclk cycles in which the preset codes stand (updates 0 to 2) |
| pd_offset_ps, pd_seed_mean_ps, pd_seed_3sigma_ps, pd_offset_15ps_fb_ps | sampler offset bench inside the fit |
| fit_t_fixed_ps, fit_t_coarse_ps, fit_t_fine_ps, fit_pd_offset_ps, fit_residual_ps | block and lock-point runs |

Each printed figure is preceded on stderr by a `loop.py:` line that names its run, and every part
prints its CPU (`loop.py: cpu PART`), with a summary at the end. The short run holds its codes 2.5
codes from the threshold for the power figure, which differs from the locked power only by the
line's fine code and by the short run's period, at most 0.17% from 4 GHz (0.43 ps at ss). The
model's latency is that of the logic and line pipeline, with no added updates (doc/model.md).

`alternate_edge_ps` is half the difference between the mean even and odd clk_out periods, which
is how far every second edge sits from the middle of its neighbours. An odd period at the end of
the span is dropped. In the first cut's CI run at tt the periods alternated 250.34 and 249.66 ps,
which gives 0.33 ps.

### Whole loop (`make loop-whole`)

`make -j3 loop-whole` runs the whole closed loop on transistors at tt, ss and ff, each corner as
its own `signoff sim` (`LOOP_FORM=whole`, `--at wire_scale=1`) with one ngspice at a time, the
three side by side. Each starts three codes late of the lock codes with the fitted k in the
preset, holds mon_in idle, and stops two updates after one whole dither cycle after lock, or at
200 ns. The recipe prints the bench's notes (the trace lines and the CPU of each part) with the
corner in front as they reach the log, and writes every figure, note and exit status to
build/loop-whole/figures.txt. It took 133 (tt), 100 (ss) and 110 (ff) CPU-minutes a corner on the line and logic of commit 0309428 with the machine loaded, so it is run once for each
change of the delay path or the logic and never by CI.

| figure | whole form |
|---|---|
| locked | lock held to the end, one whole dither cycle after lock |
| phase_error_ps | mean error over whole dither cycles, plus the sampler's 3σ offset over 30 seeds |
| agreement_pct | against the model, from the update before the first move to one update after the third turn |
| dither_codes, alternate_edge_ps, power_mw | over whole dither cycles |
| sampler_error_ps | mean error over whole dither cycles less the sampler's offset in its own bench |

`sampler_error_ps` is where the sampler's threshold sits in the loop against its own bench. The
mean error over whole dither cycles is the clock error at the pd input, since pd takes ref and
clk_out at the pins, and the nominal offset (no mismatch) from the sampler's own bench
(`pd_offset`) is taken off. The budget is 0.5 ps. The settling run's sampler is on transistors
too, so doc/settle.md gives the same figure for it.

## Results

Every run below is a transistor run of the schematic with the logic in d_cosim, except where a
figure says model or settling run.

### Whole loop on the row-swap line and the split logic

`make -j3 loop-whole` ran in a worktree at commit dac586c: the row-swap line of ef7d3d0, which
this landing keeps, and the logic of 1afb390, the single module with the drift and band-end rules.
tools/logic_equiv.py proved the split logic of this landing equal to it (doc/logic.md), so the run
stands for the landed logic. Every block was on transistors with the logic in d_cosim at 250 ps
(schematic). The machine ran the logic bench, the model bench at ss and the ref_alive bench's decks
beside it.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| preset, k | band 0 tap 12 fine 29, k 20 | band 0 tap 5 fine 39, k 17 | band 1 tap 9 fine 33, k 19 | |
| locked | 1 | 1 | 1 | 1 |
| phase_error_ps | 0.7359 | 1.011 | 0.5812 | at most 3 |
| model_agreement (agreement_pct) | 2.144 | 8.362 | 111.4 | at most 20 |
| power_mw | 0.4217 | 0.3835 | 0.498 | at most 1.2 at tt |
| dither_codes | 1 | 1 | 2 | at most 2 |
| alternate_edge_ps | 0.00031 | 0.00048 | 0.00131 | at most 0.05 |
| sampler_error_ps | -0.0035 | 0.0077 | -0.1742 | budget 0.5 |
| simulated, dither window | 120 ns, 86.9 to 110.9 ns | 120 ns, 87.0 to 110.9 ns | 164 ns, 106.9 to 154.9 ns | |
| whole loop deck CPU | 2934 s | 2717 s | 4157 s | |
| verdict | PASS | PASS | FAIL (model_agreement) | |

- The loop locked at every corner and held lock to the end. The agreement now meets its row at tt
  and ss, where the run of commit 0309428 gave 105.2% and 68.92%, and misses at ff, where that run
  gave 5.65%. The mechanism is the one of doc/failures/loop_short_turn.md: a code near the
  threshold turns one code away from the model. It was not probed on this run.
- The bench took 56, 52 and 77 CPU-minutes a corner in all, 81 minutes side by side.

### Row-swap tap select at ss, commit b685fc0

`signoff sim signoff/micskew.toml loop --corner ss --at wire_scale=1 --out /tmp/loop_ss` on the
line of commit b685fc0 (the row-swap tap select with its fine banks, before rows 1 to 3 moved to
set_latch in 03dd6a4, which changes no static delay), on a shared machine with three line benches
beside it. The line now takes a code one line period later after upd, and the model and the
settling run's line take it one edge later to match.

| figure | value | run |
|---|---|---|
| locked | 1 | settling run (line and div16 behavioural) and short run on transistors |
| phase_error_ps | 0.935 | settling run, with the sampler seeds' 3σ offset |
| dither_codes | 1 | settling run |
| agreement_pct | 9.166 | short run at 250.077 ps against the model, from band 0 tap 5 fine 39 with k 17 |
| power_mw | 0.3792 | short run, updates 0 to 2 with the preset codes standing |
| alternate_edge_ps | 0.00013 | short run |
| fit_t_fixed_ps, fit_t_coarse_ps, fit_t_fine_ps | 150.2, 14.6, 0.8572 | block run fit |

The bench took 2517 CPU seconds (42 minutes), of which the short run's deck took 1502 s on the
1417-device deck. Against the ss run of commit cb52107 (agreement 9.76%, phase error 1.348 ps),
lock and dither are unchanged. `make loop-whole` ran on this line later (above).

### Shorter block holds and the booted settling run, commit cb52107

`signoff sim -j 1 signoff/micskew.toml loop --corner tt|ss --at wire_scale=1` on commit cb52107,
both corners side by side with other benches and a flow run on the machine (load average 8 to
10 on 8 cores). The "before" figures are those of the clean-clone sign-off run of 0f4ab2a, whose
benches are those of f6004f6. Only the benches changed: the block and lock-point holds
(doc/model.md), one settle cycle before each sampler ramp instead of three, and the settling run
with the boot edges, a 7 ns calibration and its end at the update that closes its dither cycle
(doc/settle.md). The short run's deck is unchanged. The runs were started on commit b27ad1f,
which differs only in the calibration's length, and they loaded benches/settledeck.py at their
settling runs, after commit cb52107 was made, so every part ran as that commit has it.

| figure | tt before | tt now | ss before | ss now |
|---|---|---|---|---|
| fit: t_fixed, t_coarse, t_fine at the lock point | 109.5, 10.68, 0.5473 ps | 109.5, 10.68, 0.5472 ps | 150.6, 14.63, 0.8522 ps | 150.6, 14.63, 0.8521 ps |
| pd_offset_ps, pd_seed_mean_ps, pd_seed_3sigma_ps, pd_offset_15ps_fb_ps | 0.08027, 0.1179, 0.6591, 0.1645 | the same | -0.1673, -0.09889, 0.8512, -0.01782 | the same |
| lock codes, k | band 0 tap 12 fine 26, 20 | the same | band 0 tap 5 fine 36, 17 | the same |
| short_period_ps (printed to four figures) | 250.1846 | 250.1852 | 249.6620 | 249.6628 |
| short run errors from update 2 to update 8 | +1.46, +0.91, +0.33, -0.21, -0.74, -1.29, -0.74 ps | the same to 0.001 ps | +1.79, +1.02, +0.16, -0.64, -1.49, -2.27, -1.49 ps | 0.001 ps lower |
| agreement_pct | 2.449 | 2.447 | 10.31 | 9.757 |
| power_mw | 0.4135 | 0.4135 | 0.3763 | 0.3763 |
| alternate_edge_ps | 0.0007691 | 0.0007691 | 0.0004379 | 0.000438 |
| settling run: lock held from, window, end | update 19, 21 to 27, 124.2 ns | update 14, 16 to 22, 96.2 ns | update 18, 20 to 26, 120.2 ns | update 13, 15 to 21, 92.2 ns |
| mean error over the window | -0.281 ps | -0.281 ps | -0.497 ps | -0.497 ps |
| locked, phase_error_ps, dither_codes | 1, 0.9403, 1 | 1, 0.9398, 1 | 1, 1.349, 1 | 1, 1.348, 1 |

The sampler figures are the same to every printed digit, and the fit moved by 0.0001 ps a code,
because the shorter holds read the same settled edges. The short period moved with the fit by
0.0006 ps at tt and 0.0008 ps at ss, and every transistor error with it. At ss agreement_pct
moved by 0.55, because the model prints its errors to 0.01 ps: its error at the turn read
-2.46 ps against -2.47 ps before, which is 0.01 ps of a 1.96 ps step. That is less than a tenth
of the margin to 20%. The settling runs take the preset at update 0 instead of update 4, so every
update after it comes five updates sooner, and end at the update that shows the closing turn,
two updates sooner than before. They hold the same codes and give the same mean error to
0.001 ps.

At ff the short run was not repeated. The bench's fit, nominal sampler bench and settling run
were called by hand on commit cb52107 (a script outside the tree calling `loop.fitted_model` and
`loop.settling_run` with the clean-clone run's ff header and netlist). They gave the same lock
codes, preset (band 1 tap 9 fine 32), k (19) and pd_offset_ps (0.2193), a fine step of 0.4283 ps
against 0.4285 ps, and a short period of 249.8795 ps against 249.8790 ps, so the short run's deck
would differ only by that period. The settling run held lock from update 13 and gave a mean
error of +0.107 ps over updates 15 to 21 (+0.106 ps before), phase_error_ps 0.6429 with the
clean-clone run's 3σ of 0.5361 ps (0.6424 before) and dither 1, ending at 92.2 ns. Its parts took
276 s (block run), 135 s (sampler without mismatch), 203 s (lock point) and 237 s (settling run),
against 311, 150, 208 and 383 s.

### Two-run form with the boot edges and the period between codes, commit b84c5d8

`signoff sim signoff/micskew.toml loop --corner tt|ss --at wire_scale=1` on commit b84c5d8, one
corner at a time beside three whole-loop decks. At ff the short run was made by hand
(`loopdeck.run` with boot edges, then `agreement.compare` as the bench calls it) on the fit of a
separate block, sampler and lock-point run at ff, without the seeds or the settling run. The
wire-doubled twin was not run.

| figure | tt | ss | ff (short run by hand) | run |
|---|---|---|---|---|
| fit: t_fixed, t_coarse; fine step at the lock point | 109.5, 10.68; 0.5473 ps | 150.6, 14.63; 0.8522 ps | 82.82, 8.231; 0.4285 ps | block and lock-point runs |
| lock codes, fitted k | band 0 tap 12 fine 26, k 20 | band 0 tap 5 fine 36, k 17 | band 1 tap 9 fine 30, k 19 | fit |
| sampler offset, loaded deck; 3σ over 30 seeds | +0.080; 0.659 ps | -0.167; 0.851 ps | +0.219 ps; seeds not run | sampler bench |
| fitted threshold at 250 ps; short run period | fine 26.16; 250.185 ps | fine 35.90; 249.662 ps | fine 29.78; 249.879 ps | fit |
| preset | fine 29 | fine 38 | fine 32 | short run |
| lclk cycles | 9 of 16 reference periods | 9 of 16 | 9 of 16 | short run |
| first move | down at update 3 against +1.46 ps | down at update 3 against +1.79 ps | down at update 3 against +1.30 ps | short run |
| errors from the update before the first move to the one after the turn | +1.46, +0.91, +0.33, -0.21, -0.74, -1.29, -0.74 ps | +1.79, +1.02, +0.16, -0.64, -1.49, -2.27, -1.49 ps | +1.30, +0.78, +0.37, -0.03, -0.44, -0.89, -0.44 ps | short run |
| agreement_pct | 2.45 over 7 updates | 10.31 over 7 updates | 8.14 over 7 updates | short run against the model |
| power_mw, preset codes standing (updates 0 to 2) | 0.4135 | 0.3763 | 0.4882 | short run |
| alternate_edge_ps | 0.00077 | 0.00044 | 0.00058 | short run |
| locked | 1 | 1 | not run | settling run and short run |
| phase_error_ps | 0.940 (mean -0.281 ps, updates 21 to 27) | 1.349 (mean -0.497 ps, updates 20 to 26) | not run | settling run and sampler seeds |
| dither_codes | 1 | 1 | not run | settling run |
| short run, CPU | 40.0 ns, 1796 s | 39.9 ns, 1660 s | 39.9 ns, 1836 s | |

PRESET and PRESET_K read back as written in every short run. Against the clean-clone run of
79524dc the short run is 20 to 24 ns shorter, agreement_pct fell from 78.02 to 2.45 at tt, from
97.23 to 10.31 at ss and from 10.17 to 8.14 at ff, power_mw moved by less than 0.1% (0.414 to
0.4135 at tt, 0.376 to 0.3763 at ss, 0.488 to 0.4882 at ff), and the settling runs gave the same
figures as after the fix (phase_error_ps 0.940 at tt and 1.349 at ss, dither 1). The model meets
the transistor errors to 0.03 ps at tt, 0.20 ps at ss and 0.09 ps at ff. At ss the transistor
steps between fine 38 and 33 run from 0.77 to 0.86 ps against the lock-point run's slope of 0.852
ps, and the model's straight step gathers 0.20 ps of difference over the five codes (10.3% of a
1.96 ps step).

### Wire-doubled twin at tt, commit cb52107

`signoff sim -j 1 signoff/micskew.toml loop --corner tt --at wire_scale=2` on commit cb52107 with
the bench's refusal of wire_scale 2 taken out for this run only (schematic, logic in
d_cosim, beside the tt and ss runs above, other benches and a flow run). Every wire-doubled loop
row at tt is met.

| figure | tt, wire_scale 2 | run |
|---|---|---|
| fit: t_fixed, t_coarse; fine step at the lock point | 133.5, 13.00; 0.8427 ps | block and lock-point runs |
| lock codes, fitted k | band 0 tap 7 fine 36, k 15 | fit |
| sampler offset, loaded deck; seed mean; 3σ over 30 seeds; 15 ps fb edge | -0.2721; -0.219; 0.682; -0.1412 ps | sampler bench |
| short run | from fine 39 at 250.053 ps, 39.0 ns, 9 lclk cycles of 16 periods, first move down against +1.63 ps | short run |
| errors from update 2 to update 8 | +1.63, +0.82, +0.02, -0.81, -1.60, -2.44, -1.60 ps | short run |
| agreement_pct | 7.483 over 7 updates | short run against the model |
| power_mw, alternate_edge_ps | 0.5412, 0.0003678 | short run |
| locked, phase_error_ps, dither_codes | 1, 0.884 (mean -0.202 ps, updates 15 to 21), 1 | settling run and sampler seeds |
| CPU | blocks 233, sampler 142, seeds 222, lock point 149, short run 1488, settling run 309 s; bench 2549.8 s (42.5 minutes) | |

Against the run of commit 37222f2 below, every figure is the same to its printed digits except the
fine step (0.8428 ps there), agreement_pct (6.958 there, not traced further) and the settling
window, which comes five updates sooner with the boot edges.

### Wire-doubled twin at tt, commit 37222f2

`signoff sim signoff/micskew.toml loop --corner tt --at wire_scale=2` on the bench of commit
37222f2 with its refusal of wire_scale 2 taken out for this run only (schematic, logic in d_cosim,
beside other benches and whole-loop decks). It is the run behind the wire-doubled loop figures; CI
still leaves the twin out (doc/failures/ci_budget.md).

| figure | tt, wire_scale 2 | run |
|---|---|---|
| fit: t_fixed, t_coarse; fine step at the lock point | 133.5, 13.00; 0.8428 ps | block and lock-point runs |
| lock codes, fitted k | band 0 tap 7 fine 36, k 15 | fit |
| sampler offset, loaded deck; 3σ over 30 seeds | -0.272; 0.682 ps | sampler bench |
| short run | from fine 39 at 250.053 ps, 39.0 ns, 9 lclk cycles of 16 periods, first move down against +1.63 ps | short run |
| agreement_pct | 6.958 over 7 updates | short run against the model |
| power_mw, alternate_edge_ps | 0.5412, 0.00037 | short run |
| locked, phase_error_ps, dither_codes | 1, 0.884 (mean -0.202 ps, updates 20 to 26), 1 | settling run and sampler seeds |
| CPU | blocks 314, sampler 159, seeds 318, lock point 206, short run 1625, settling run 384 s; bench 3016 s | |

Every wire-doubled loop row at tt is met on this run.

### Two-run form at tt, both wire scales

`signoff sim signoff/micskew.toml loop --corner tt --at wire_scale=1` and the same with
`wire_scale=2`, on commit fa539c9, side by side with other benches on the machine. The logic of
this branch has no PRESET_K register, so k was written but not held (read back as 0), and each
bench printed its figures and then exited 1 on that check, which leaves every loop row
unmeasured in signoff's table. The settling run is benches/settledeck.py as it stood in the tree
then.

| figure | tt | tt, wire_scale 2 | run |
|---|---|---|---|
| fit: t_fixed, t_coarse; fine step at the lock point | 109.8, 10.67; 0.5431 ps | 134.4, 12.99; 0.8371 ps | block and lock-point runs |
| lock codes, fitted k | band 0 tap 12 fine 26, k 20 | band 0 tap 7 fine 36, k 16 | fit |
| sampler offset, loaded deck; 3σ over 30 seeds | +0.080; 0.659 ps | -0.272; 0.682 ps | sampler bench |
| preset, taken at | fine 28, update 2 | fine 38, update 3 | short run |
| lclk cycles | 10 of 16 reference periods each | 10 of 16 | short run |
| first move | down against +1.21 ps | down against +1.45 ps | short run |
| errors from the update before the first move to the one after the turn | +1.21, +0.66, +0.09, -0.42, -0.99, -1.63, -0.99 ps | +1.45, +0.67, -0.16, -0.97, -1.78, -2.57, -1.78 ps | short run, 52 and 55 ns |
| agreement_pct | 10.66 over 7 updates | 9.77 over 7 updates | short run against the model |
| alternate_edge_ps | 0.00068 | 0.00041 | short run, preset codes standing |
| power_mw | 0.400 | 0.522 | short run, preset codes standing |
| locked | 1 | 1 | settling run (lock held) and short run |
| mean error over whole dither cycles | -0.135 ps (updates 18 to 24) | -0.454 ps (updates 18 to 24) | settling run |
| phase_error_ps | 0.794 | 1.136 | settling run and sampler seeds |
| dither_codes | 1 | 1 | settling run |
| bench CPU | 2770 s | 2669 s | below |

In the wire-doubled run the divider's first edges fell so that the three writes began one
falling edge later, the preset took hold at update 3 and the deck stopped one update later, at
55 ns. The errors at tt are those of the earlier run below, one code higher, and the model now
meets them to 0.12 ps on a step of 2.1 codes.

### Two-run form at tt and ss, short run from the second code above the threshold

`signoff sim signoff/micskew.toml loop --corner tt --at wire_scale=1` and the same at ss, on
commit ea90915, side by side with other benches on the machine. The logic of this branch has no
PRESET_K register, so k was written but not held (read back as 0), and each bench printed its
figures and then exited 1 on that check, which leaves every loop row unmeasured in signoff's
table. The settling run is benches/settledeck.py as it stood in the tree then.

| figure | tt | ss | run |
|---|---|---|---|
| fit: t_fixed, t_coarse; fine step at the lock point | 109.8, 10.67; 0.5431 ps | 150.9, 14.62; 0.8518 ps | block and lock-point runs |
| lock codes, fitted k | band 0 tap 12 fine 26, k 20 | band 0 tap 5 fine 36, k 17 | fit |
| sampler offset, loaded deck; 3σ over 30 seeds | +0.080; 0.659 ps | -0.167; 0.851 ps | sampler bench |
| preset | fine 27 | fine 37 | short run |
| lclk cycles | 9 of 16 reference periods each | 9 of 16 | short run |
| first move | down at update 6 against +0.66 ps | down at update 6 against +0.73 ps | short run |
| errors from update 5 to 10 | +0.66, +0.09, -0.42, -0.99, -1.63, -0.99 ps | +0.73, -0.11, -0.92, -1.76, -2.53, -1.76 ps | short run, 48 ns |
| agreement_pct | 20.82 over 6 updates, fails | 15.1 over 6 updates | short run against the model |
| alternate_edge_ps | 0.00077 | 0.00059 | short run, updates 2 to 6 |
| power_mw | 0.400 | 0.364 | short run, updates 3 to 5 |
| locked | 1 | 1 | settling run (lock held, window updates 17 to 23) and short run |
| mean error over whole dither cycles | -0.121 ps | -0.435 ps | settling run |
| phase_error_ps | 0.780 | 1.286 | settling run and sampler seeds |
| dither_codes | 1 | 1 | settling run |
| bench CPU | 3349 s | 3234 s | doc/failures/loop_bench_budget.md |

At tt the model's straight fine step missed the transistors' steps between fine 27 and 23 by
0.12 ps, on a step of one code (doc/failures/loop_short_step.md), and the preset moved to the
third code above the threshold. The fit's lock codes and fine steps are those of the full block
deck in the clean-clone run below, so the lighter block run changes none of them.

### Sign-off run at every corner

The clean-clone run of `.ci/run` on commit 2c4de21 (balanced line, logic that asserts lock at the
two-code entry, one block run a bench). At tt the whole loop ran on transistors from band 0 tap 12
fine 32 and stopped at 128 ns, two updates after its first whole locked dither cycle; at ss and ff
the two-run form ran, with the short transistor run 40 ns long.

| figure | tt | ss | ff |
|---|---|---|---|
| fit: t_fixed, t_coarse, t_segment, t_fine | 109.8, 10.67, 10.71, 0.543 ps | 150.9, 14.62, 14.55, 0.852 ps | 83.05, 8.228, 8.264, 0.423 ps |
| sampler offset, no mismatch; 3σ over 30 seeds | +0.080; 0.659 ps | -0.167; 0.851 ps | +0.219; 0.536 ps |
| transistor run | whole loop, lock from update 20 | from band 0 tap 5 fine 39, 7 lclk cycles of 16, first move down against +2.37 ps | from band 1 tap 9 fine 32, 7 lclk cycles of 16, first move down against +1.37 ps |
| locked | 1 (whole loop) | 1 (model settling run from fine 42, and the short run) | 1 (model settling run from fine 35, and the short run) |
| mean error over whole dither cycles | -0.162 ps (94.9 to 118.9 ns) | -0.445 ps (model, updates 24 to 198) | +0.325 ps (model, updates 23 to 197) |
| phase_error_ps | 0.822 | 1.296 | 0.861 |
| agreement_pct | 8.89 over 20 updates | 3.20 over 4 updates | 7.08 over 4 updates |
| dither_codes | 1 (transistors and model) | 1 (model) | 1 (model) |
| alternate_edge_ps | 0.0010 | 0.0006 (short run) | 0.00001 (short run) |
| sampler_error_ps | -0.243 | not printed | not printed |
| power_mw | 0.405 | | |
| deck CPU | 4402 s | 1367 s | 1508 s |

The dither window at tt holds codes 25, 26, 26, 26, 25 and 25, so the two-code mode is in force
from the update at which lock asserts, and the transistor and logic-bench measures now agree.
div16 on its own receiver takes the alternate-edge difference from 0.344 ps (first cut) to
0.001 ps. The locked power rose from 0.213 to 0.405 mW with the balanced line's tap buffers,
dummies and eight-stage fine stage.

### Whole loop at ss and ff (`make loop-corners`)

`make loop-corners` ran once, at commit 5ae5e24 (first-cut line, the logic and benches before the
balanced line), one ngspice at a time. Each corner ran the whole loop on transistors for 144 ns
from six codes above the fitted lock point. `signoff sim` exited 1 at both corners, because rows
failed there (below), and both decks ran to the end.

| figure | ss | ff |
|---|---|---|
| fit: t_fixed, t_coarse, t_segment, t_fine; residual | 180.2, 19.04, 14.85, 0.618 ps; 6.33 ps | 102.1, 10.15, 7.35, 0.552 ps; 3.17 ps |
| preset; lock | band 0 tap 3 fine 30; held from update 19 | band 1 tap 5 fine 41; held from update 20 |
| locked | 1 | 1 |
| mean error over whole dither cycles | -0.065 ps (99.0 to 123.0 ns) | -0.070 ps (102.9 to 126.9 ns) |
| sampler 3σ over 30 seeds | 0.861 ps | 0.497 ps |
| phase_error_ps | 0.926 | 0.567 |
| sampler_error_ps | +0.083 | -0.272 |
| agreement_pct (model added latency) | 52.5 (0), fails | 6.26 (0) |
| dither_codes | 3 (transistors and model), fails | 3 (transistors and model), fails |
| alternate_edge_ps | 0.452, fails | 0.278, fails |
| power_mw | 0.192 | 0.250 |
| deck CPU | 2321 s | 2719 s |

The ss deck ran to 144 ns without the time-step failure of the earlier hand run
(doc/failures/loop_ss_timestep.md). The ss agreement misses because the first-cut line cannot be
fitted at ss, where the tapped section loses its duty cycle: the straight-line fit leaves 6.3 ps of
residual, so the model's fine step and lock point are not those of the transistors. The dither
and alternate-edge misses are those of the first-cut line and logic, which the balanced line
(div16 on its own receiver) and the lock at the two-code entry replace. The whole loop at ss and
ff has not been run on the balanced line.

### Two-run form at ss, first-cut line

`signoff sim signoff/micskew.toml loop --corner ss` at commit 967e7a5 (first-cut line and logic,
sampler offset with 15 ps edges, agreement step taken from the reference edge). 1708 s of CPU for
the bench, of which 571 s for the 40 ns short run.

| figure | value | run |
|---|---|---|
| fit (model bench part) | t_fixed 179.5 ps, t_coarse 19.04 ps, t_segment 14.85 ps, t_fine 0.636 ps, pd_offset -2.00 ps | block runs |
| lock codes, presets | band 0 tap 2 fine 48; short run from fine 51, settling run from fine 54 | fit |
| lclk cycles | 7 of 16 reference periods each | short run |
| first move | down, against +0.20 ps | short run |
| errors after the moves | -0.49, -1.17, -1.86 ps (model -0.44, -1.07, -1.71 ps) | short run, model |
| locked | 1 | settling run (model, lock from update 22) and short run |
| phase_error_ps | 3.04 (mean -2.11 ps, model, plus 0.93 ps 3σ over 30 seeds) | settling run and sampler seeds |
| agreement_pct | 76.9 printed, 6.9 with the step taken from the sampler offset | short run against the model |
| dither_codes | 5 | settling run (model, logic before the two-code mode) |
| alternate_edge_ps | 0.505 | short run, updates 2 to 6 |

The printed agreement divided a worst difference of 0.15 ps by a step of 0.20 ps, because at ss
the sampler turns about 2 ps early and the preset three codes late put the clock only 0.2 ps
late of the reference edge. The step is now taken from the fitted sampler offset (doc/model.md),
which gives 2.2 ps and 6.9% on the same traces. The phase error misses the 3 ps limit because the
model settles where its sampler turns, 2 ps early. The sampler has since been rebuilt with a low
trip point and is benched with the loop's edges, and the sign-off run above gives 0.90 ps at ss.

### First-cut runs

These came before the two-run form, with the first-cut line and logic, the code pins driven
straight from the bridges, and no xtrtol (the tt 132 ns run and the ss run) or xtrtol=7 (CI).

| run | corner | preset | lock held from | window | mean error | power | CPU |
|---|---|---|---|---|---|---|---|
| tt, 132 ns | tt | band 1 tap 0 fine 14 | update 16 | updates 20 to 30 (86.9 to 126.9 ns), fine 9 to 14 | -0.86 ps | 0.202 mW | 3178 s |
| tt, 120 ns | tt | band 1 tap 0 fine 19 | update 25 | none, the run ended first | | | 2474 s |
| ss, 132 ns | ss | band 0 tap 3 fine 24 | update 15 | troughs at updates 19 and 29 (82.0 to 122.0 ns), fine 20 to 25 | -1.87 ps | 0.183 mW | aborted |

All three are transistor runs of the schematic with the logic in d_cosim. The ss run stopped at
122.0 ns with "Timestep too small" on the vss source, after two whole dither cycles had passed
since lock. Its window was therefore taken by hand from the saved waveform, starting half an lclk
cycle after each edge instead of three quarters so that it ends before the abort. Every dither
cycle in that run gave the same mean.

With the 3 sigma sampler offsets above, the static phase error is 0.86 + 0.84 = 1.70 ps at tt and
1.87 + 0.93 = 2.80 ps at ss. The dither runs over six fine codes at both corners, and lock
asserted 14 updates after the preset at tt and 13 at ss.

The CI run at tt (first cut, `.ci/run` on a clean clone) held lock from update 20 and gave a mean
error of -0.56 ps over 102.9 to 142.9 ns, with codes 32 to 37. Re-read with the measures above,
its saved waveform gives dither_codes 5, alternate_edge_ps 0.332 and sampler_error_ps -0.49
(against -0.075 ps in the sampler's bench then), and agreement_pct 6.3 over 22 updates against the
model with the first-cut logic and the step taken from the reference edge.

## Time step

The loop deck and the block fits both cap the step at 1.25 ps. The cap was chosen from one
comparison at tt on the balanced line, made with

    LOOP_PRESET="0 12 20" make loop-step

which runs the first 24 ns of the loop deck from band 0 tap 12 fine 20 at caps of 1.25, 2.5 and
0.5 ps (schematic, one ngspice at a time) and compares every clk_out edge with the 0.5 ps run.
The preset was the lock code of the tt block fit plus three, and it takes hold at update 2
(11.9 ns). The comparison is in build/loop-step/spec/loop/tt/command.log.

| cap | CPU | mean step | codes and decisions | error at the preset codes (updates 2 to 4) | edge error against 0.5 ps, mean and worst |
|---|---|---|---|---|---|
| 0.5 ps | 1246 s | 0.49 ps | | -0.60 ps | |
| 1.25 ps | 759 s | 1.18 ps | same as 0.5 ps | -0.12 ps | +0.28 ps, 0.52 ps |
| 2.5 ps | 418 s | 2.22 ps | late at update 3 where 0.5 ps reads early | +1.54 ps | +1.19 ps, 2.26 ps |

The mean step is the run's length over its time points, so the simulator takes the cap almost
everywhere, and the CPU follows the number of steps. The edges before the preset takes hold
(fine 32 at tap 0) sit less than 0.3 ps apart at 1.25 ps, and the gap grows to about 0.5 ps once
the line runs at one period of delay.

We keep 1.25 ps. It makes the same decisions as 0.5 ps and costs 61% of it, while 2.5 ps moves
the clock by 2.1 ps at the lock codes and changes a decision. The 0.5 ps cap would make the tt
deck about 2.7 hours of CPU. What the 1.25 ps cap leaves is a line about 0.5 ps long at one
period, the same at neighbouring codes, so differences between codes (dither, agreement, the
alternate-edge difference) carry little of it. In the closed loop the chosen code takes up the
line's share, and the mean error at lock moves only by what the cap does inside the sampler,
whose two inputs pass through matched stages. That share was not measured on its own.

The block fits ran at 1 ps until now. They take 1.25 ps as well, so that the lock codes they give
sit where the loop deck at the same cap locks. The sampler's offset bench stays at 0.5 ps,
because it places a threshold to 0.05 ps.

## CPU

CPU seconds of one bench at one corner, one ngspice at a time, on a machine shared with other
runs. The loop decks ran at 32 to 45 CPU-s per simulated ns in the runs of this round, against
26.6 for the same deck on a quieter machine (design review R35), so a figure can move by half
between runs. Each bench prints a `loop.py: cpu` line for every part and a summary at the end.

CPU seconds of the runs of commit cb52107 above, against the clean-clone sign-off run of 0f4ab2a
(`cpu by part` and cpu_seconds of each run folder):

| part | simulated, before and now | tt before | tt now | ss before | ss now |
|---|---|---|---|---|---|
| block run | 29 and 25 cycles | 288 | 265 | 283 | 241 |
| sampler, no mismatch | each ramp 2 cycles shorter | 143 | 130 | 148 | 139 |
| sampler, 30 seeds | 24 and 22 cycles a seed | 255 | 259 | 269 | 274 |
| lock-point run | 20 and 18 cycles | 207 | 180 | 189 | 166 |
| short run | 40 ns, unchanged | 1659 | 1612 | 1577 | 1475 |
| settling run, calibration included | 124 and 96 ns at tt, 120 and 92 ns at ss | 413 | 302 | 425 | 294 |
| bench (cpu_seconds) | | 2973.4 (49.6 min) | 2755.1 (45.9 min) | 2899.6 (48.3 min) | 2597.7 (43.3 min) |

The short run's deck is the same in both, and it took 3% less CPU at tt and 6% less at ss in
these runs, so the machine ran about as fast as in the clean-clone run. The seeds' ramps are 8%
shorter but took 1 to 2% more CPU, so the seed runs vary by about a tenth between runs. The
settling run is 23% shorter in simulated time and took 27 and 31% less CPU.

Earlier runs:

| part | tt whole loop, clean-clone run of 2c4de21 | two-run form, commit ea90915, tt and ss | two-run form, commit fa539c9, tt and tt wire_scale 2 |
|---|---|---|---|
| block run | 66 cycles at 1.25 ps (553 s at tt in the model bench) | band 0 alone, 29 cycles with klu: 303 s and 278 s | 266 s and 230 s |
| sampler, no mismatch | 120 s at ss | 156 s and 159 s | 107 s and 101 s |
| sampler, 30 seeds | 216 s at ss | 296 s and 285 s | 226 s and 209 s |
| lock-point run | 156 s at ss | 162 s and 189 s | 162 s and 149 s |
| transistor deck | whole loop, 4402 s (128 ns) | short run, 2140 s and 2017 s (48 ns) | short run, 1768 s (52 ns) and 1732 s (55 ns) |
| model runs | about 11 s | below 1 s | below 1 s |
| settling run | model only | 292 s and 306 s | 241 s and 248 s |
| bench | 5418 s (90.3 minutes) | 3349 s and 3234 s (55.8 and 53.9 minutes) | 2770 s and 2669 s (46.2 and 44.5 minutes) |

With the boot edges and the reset synchroniser in the logic, on commit b84c5d8 (`signoff sim
signoff/micskew.toml loop --corner tt|ss --at wire_scale=1`, load average 7 to 9 on 8 cores):

| part | tt, clean-clone run of 79524dc | tt, commit b84c5d8 | ss, clean-clone run of 79524dc | ss, commit b84c5d8 |
|---|---|---|---|---|
| block run | 274 s | 301 s | 262 s | 299 s |
| sampler, no mismatch | 105 s | 144 s | 109 s | 158 s |
| sampler, 30 seeds | 220 s | 303 s | 234 s | 307 s |
| lock-point run | 201 s | 243 s | 189 s | 207 s |
| short run | 2656 s (64.0 ns) | 1796 s (40.0 ns) | 2320 s (60.0 ns) | 1660 s (39.9 ns) |
| settling run | 416 s (run alone after the fix) | 423 s | 430 s (run alone after the fix) | 429 s |
| bench | about 3870 s (64.5 minutes) | 3219 s (53.7 minutes) | about 3540 s (59 minutes) | 3069 s (51.1 minutes) |

The bench stays above its budget of 30 CPU-minutes a corner (doc/failures/loop_bench_budget.md).
The short run is more than half of it. The block, sampler and lock-point runs took 10 to 45%
more CPU than in the clean-clone run with the same decks, so the machine was busier in these runs.

The model bench at tt took 696 s for its block run and 63 s for the sampler on commit f2ec4cf
(doc/model.md), against a budget of 8 CPU-minutes. It no longer runs the sampler, and on commit
b84c5d8 it took 709.6 s at tt and 624.7 s at ss, nearly all of it the block run (doc/model.md).

Until commit b27ad1f we kept the hold times of the block settings, because the tt block run shows
the new code in the line from the fourth edge of a setting onward, and a setting is read from its
last four edges. The edges of every corner and both wire scales in the clean-clone run of 0f4ab2a
then showed how much of each hold the fit reads, and each hold now ends about a cycle after its
fourth settled edge (doc/model.md).

## Limits

- In the clean-clone CI run of commit ef7d3d0 with nothing else running (AMD EPYC, 8 cores) the
  loop bench took 23.8, 22.7 and 25.0 CPU-minutes at tt, ss and ff and its wire-doubled twin 21.8,
  within 30 a corner. The figures of 45.9 and 43.3 CPU-minutes of commit cb52107 came from a loaded
  machine (doc/failures/loop_bench_budget.md).
- The model bench took 4.6 to 5.3 CPU-minutes a corner in the same run, within 8 (doc/model.md).
- `make loop-whole` ran at tt, ss and ff on the delay path and logic of commit 0309428 and locked at
  every corner; its whole-run agreement missed at tt (105.2%) and ss (68.92%), where a code lies
  within 0.16 code of the threshold at 4.0 GHz (below). On the row-swap line and the split logic
  it met agreement at tt (2.144%) and ss (8.362%) and missed at ff (111.4%).
- The loop bench runs its wire-doubled twin at tt in CI, and the locked limits list the twin's rows
  beside the base rows, so signoff starts it with them. In the CI run of ef7d3d0 the twin locked
  with phase error 1.075 ps, agreement 11.62% at 249.9 ps and power 0.5345 mW (schematic). Each `make loop-whole-CORNER` ends with the
  verdict of tools/loop_verdict.py against the loop rows and exits non-zero on a miss.

## Runs on the band park, the two fine banks and the restart logic

### Sign-off run of a clean clone, commit 79524dc

`.ci/run` on a clean clone, with `make -j3 loop-whole` running beside it for most of the run.
Every loop bench stopped at its settling run, whose calibration deck still named the fine
stage's old ports, after printing the short run's figures. The short runs are schematic with the
logic in d_cosim, from three codes above the threshold with the fitted k in the preset.

| figure | tt | ss | ff |
|---|---|---|---|
| lock codes, fitted k | band 0 tap 12 fine 26, k 20 | band 0 tap 5 fine 36, k 17 | band 1 tap 9 fine 30, k 19 |
| sampler offset, loaded deck; 3σ over 30 seeds | +0.080; 0.659 ps | -0.167; 0.851 ps | +0.219; 0.536 ps |
| short run | 64.0 ns, 11 lclk cycles of 16 periods | 60.0 ns, 10 cycles | 59.9 ns, 10 cycles |
| first move | down against +1.64 ps | down against +1.45 ps | down against +1.18 ps |
| agreement_pct | 78.02 | 97.23 | 10.17 |
| power_mw, preset codes standing | 0.414 | 0.376 | 0.488 |
| alternate_edge_ps | 0.0007 | 0.0004 | 0.0004 |
| CPU: blocks, sampler, seeds, lock point, short run | 274, 105, 220, 201, 2656 s | 262, 109, 234, 189, 2320 s | 280, 99, 225, 203, 2583 s |

### Settling runs after the fix, commit 243fa65

The settling run alone (`settledeck.settle` through `loop.settling_run`), on the block and
lock-point data of the clean-clone run above with their sampler offsets, at a 1.25 ps cap. The
logic read back PRESET and PRESET_K in every run, so the preset carried k.

| figure | tt | ss | ff |
|---|---|---|---|
| preset | (0, 12, 29) k 20 | (0, 5, 38) k 17 | (1, 9, 32) k 19 |
| lock held from update | 19 | 18 | 18 |
| whole dither cycle | updates 21 to 27 | 20 to 26 | 20 to 26 |
| mean error over it | -0.281 ps | -0.497 ps | +0.106 ps |
| phase_error_ps (with the short run's sampler 3σ) | 0.940 | 1.348 | 0.642 |
| dither_codes | 1 | 1 | 1 |
| simulated, CPU | 124.2 ns, 416 s | 120.2 ns, 430 s | 120.2 ns, 415 s |

With the short runs' divider count and first move, locked is 1 at every corner. These figures
were not made by `signoff run`; the sign-off run was not repeated after the fix.

### Whole loop (`make -j3 loop-whole`) on the delay path and logic of commit 0309428

`make -j3 loop-whole` on commit 0309428 (line with the band park and two fine banks, logic with
the search restart, PRESET_K and the reset synchroniser), schematic with the logic in d_cosim,
from three codes above the lock codes with the fitted k in the preset, mon_in idle, at 4.0 GHz.
The three corners ran side by side with three other benches on the machine. ss and ff ran to their
end. The first tt deck reached 136 ns and was stopped by the bench's two-hour time-out one or two
updates before the end of its dither cycle. The time-out is now four hours, and tt was run again
with `make loop-whole-tt` on commit 8955e88 (same line, logic and whole-form deck), beside the
clean-clone sign-off run of 0f4ab2a.

| figure | tt | ss | ff |
|---|---|---|---|
| lock codes, fitted k | band 0 tap 12 fine 26, k 20 | band 0 tap 5 fine 36, k 17 | band 1 tap 9 fine 30, k 19 |
| preset | fine 29 | fine 39 | fine 33 |
| first move, turn | down at update 8, turns at fine 23 (update 13) | down at update 8, turns at fine 33 (update 13) | down at update 8, turns at fine 27 (update 13) |
| lock held from | update 20 (83.9 ns) | update 19 (79.9 ns) | update 19 (79.9 ns) |
| whole dither cycle | updates 25 to 37, fine 25 to 27 | updates 21 to 27, fine 35 and 36 | updates 21 to 27, fine 29 and 30 |
| locked | 1 | 1 | 1 |
| mean error over the cycle | -0.027 ps | -0.577 ps | +0.048 ps |
| phase_error_ps (with the 3σ of 30 sampler seeds) | 0.686 | 1.428 | 0.584 |
| sampler_error_ps | -0.107 | -0.410 | -0.171 |
| dither_codes | 2 | 1 | 1 |
| power_mw | 0.4180 | 0.3806 | 0.4912 |
| alternate_edge_ps | 0.00043 | 0.00018 | 0.00108 |
| agreement_pct, 17 updates | 105.2 (missed) | 68.92 (missed) | 5.65 |
| deck, CPU | 164 ns, 6980 s | 124 ns, 5115 s | 124 ns, 5738 s |

Every figure but agreement_pct meets its row at every corner on the whole loop. At tt the
fitted threshold lies at fine 26.16, so fine 26 sits 0.16 code from it, and the loop holds each
of fine 25, 26 and 27 for three updates, a dither of two codes (the limit) against one code in the
settling run. At ss the fitted
threshold at 250 ps lies at fine 35.90, so fine 36 sits about 0.1 code from it, and the whole run
turns one code away from the model at each turn, as the short run did before its period was placed
between codes (doc/failures/loop_short_turn.md). The whole form runs at exactly 4.0 GHz and its
agreement is not a CI row.

## Whole loop on the balanced line at tt

The balanced line of commit e7634f4 (equal cells, a buffer on every tap, div16 on its own
receiver, the switched-gate fine stage before its rework) ran the whole loop at tt with the
logic and benches of that commit:

    signoff sim signoff/micskew.toml loop --corner tt --out build/sim-loop-tt

The block fit put the lock codes at band 0 tap 12 fine 17 and started the deck at fine 23. The
deck is schematic with the logic in d_cosim, 144 ns at a 1.25 ps cap.

| update | 2 to 5 | 6 to 11 | 12 to 17 | 18 | 19 to 23 | 24 to 26 | 27 to 29 | 30 to 32 | 33 to 35 |
|---|---|---|---|---|---|---|---|---|---|
| fine code | 23 | 22 down to 17 | 18 up to 23 | 22 | 21 down to 17 | 20 | 21 | 20 | 19 |
| lock | 0 | 0 | 0 | 1 | 1 | 1 | 1 | 1 | 1 |

| figure | value |
|---|---|
| lock | asserted at update 18 (75.9 ns) and held to the end |
| locked | 0: a trough at update 23 and a peak at 29, and the run ended before a second turn of either kind |
| error per fine code, from the update errors | 0.38 to 0.40 ps |
| error at fine 20 and 21 | -0.12 ps and +0.26 ps, so the sampler turns between them |
| error at the preset (fine 23) | +1.05 ps, against 2.1 ps expected from the fit |
| agreement_pct | 96.4 over 21 updates, model_added_latency 1 |
| model settling run | lock from update 24, 5 codes peak-to-peak over updates 30 to 189 |
| lclk cycles | 16 reference periods each |
| first move | down against +1.05 ps |
| sampler offset, loaded deck; 3σ over 30 seeds | +0.074 ps; 0.653 ps |
| bench CPU | 5703 s |

The bench stopped at "the transistor loop did not hold lock for a whole dither cycle", so it
printed no phase error, dither, power or alternate-edge figure. Read from the saved waveform of
the same run (`loopdeck.analyse` on build/sim-loop-tt/spec/loop/tt/loop, not over whole dither
cycles), the clk_out edges from the two-code entry at update 24 to the end have a mean error of
-0.06 ps (164 edges), and alternate edges sit 0.004 ps apart there and 0.001 ps apart while the
preset codes stand (updates 2 to 6). The first cut gave 0.34 ps, so div16 on its own receiver
removes the period-2 pattern at tt (design review R26).

The lock asserted six updates before the logic entered its two-code mode, and that mode then
stepped from 20 to 21 and back to 19 within the run. The logic of this round asserts lock only
at the entry (doc/logic.md), and the run has not been repeated with it. The large agreement figure
comes from the block fit, whose deck read the lock point 4.5 codes low, so the phase step was
about 1 ps instead of 2.1 (doc/failures/model_block_deck_loads.md).

The earlier attempts on the balanced line stopped in the block fit, at tt on the lock-point run
of a version of the line that did not open the fine latches after power-up, and at ff before the
short run ended (doc/failures/model_first_setting.md, doc/failures/line_balanced_attempt.md).

## Two-run form at ss on the line of this round

`signoff sim -j 1 signoff/micskew.toml loop --corner ss --out build/sim-loop-ss` on the merge of
the reworked fine stage and the logic that locks at the two-code entry (schematic, wire-doubled
twin not run). The short run is 40 ns on transistors at a 1.25 ps cap.

| figure | ss |
|---|---|
| fit: t_fixed, t_coarse, t_segment | 150.9, 14.62, 14.55 ps |
| fit: fine step at the lock point | 0.852 ps |
| sampler offset, loaded deck; replayed; 3σ over 30 seeds | -0.167 ps; -0.140 ps; 0.851 ps |
| short run preset | band 0 tap 5 fine 39 (lock code 36 plus three) |
| short run | 7 lclk cycles of 16 reference periods, first move down at update 6 against +2.37 ps |
| locked | 1 (model settling run from fine 42, lock from update 22, and the short run) |
| phase_error_ps | 1.296 (model mean -0.445 ps over updates 24 to 198, plus 0.851 ps) |
| agreement_pct | 3.20 over 4 updates, model_added_latency 0 |
| dither_codes | 1 (model settling run, updates 24 to 198) |
| alternate_edge_ps | 0.0006 (short run, updates 2 to 6) |
| bench CPU | 2181 s: blocks 492, sampler 120 and seeds 216, lock point 156, short run 1191 |

The model's mean sits 0.28 ps below the sampler's offset (-0.17 ps). With a fine step of
0.85 ps at ss, the two-code dither can hold its mean anywhere within about half a step of the
threshold, depending on where the two codes fall. The whole loop at ss has not been run on this
line. The ff loop bench on the same tree was started with
`signoff sim -j 1 signoff/micskew.toml loop --corner ff --out build/sim-loop-ff` and had not
finished when these notes were written. Its block run had taken 537 s, and the sampler, the
lock-point run and the short run were still to come.
