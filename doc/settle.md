## Settling run

The settling run is the long half of the two-run form. It is an ngspice run in which the delay
line and div16 are behavioural, fitted to the block runs of the same corner and run in d_cosim
beside micskew_logic, while rx, the divider's rx, out_buf, pd and mon_in (held idle) stay on
transistors. The sampler therefore sees out_buf's real edge into its real load, and the run costs
about a tenth of the whole loop on transistors. `settledeck.settle` in benches/settledeck.py
makes the run and returns the same figures as `loopdeck.run`, read by the same `loopdeck.analyse`,
except the power and the alternate-edge difference, which belong to the transistor line.

### Deck

| part | form | notes |
|---|---|---|---|
| ref | PULSE, 4 GHz, 15 ps edges, 50 ohm | as in the closed-loop deck |
| rx | transistors | rxo loaded by the line's first coarse_cell, the band 0 tap_buf and their wire loads |
| divider's rx | transistors | refd loaded by the first tspc_div2 and its wire load |
| delay line | behavioural (tb/cosim/settle_line.sv) | rxo to fout, from the fitted table |
| fout | dac bridge | linear edges with the fine stage's 20 to 80% times |
| out_buf | transistors | into 20 fF, pd and mon_in |
| pd | transistors | late into 1 fF, then an adc bridge to the logic |
| div16 | behavioural (tb/cosim/settle_div.sv) | lclk from the reference's known edges |
| logic | micskew_logic in tb/cosim/settle_cosim.sv | register preset, update trace and run_end as in loop_cosim |

The deck holds 99 devices. It starts from zero with the supply ramped in 50 ps, pulses rst_n low
from 0.2 to 1 ns, caps the step at 1.25 ps, sets `.options xtrtol=7` and stops once run_end
raises done or at the stop time (200 ns by default). done rises at the update that shows the
closing turn of a whole locked dither cycle. The window ends three quarters of an lclk cycle after
that turn, before the update that shows it, so no later update is needed. `make settle-cosim`, which `make all` includes, compiles build/cosim/settle_cosim.vvp.

The wrapper writes PRESET (0x02), PRESET_K (0x06) and CTRL 0x0005 on successive falling edges
after reset and reads PRESET and PRESET_K back, as loop_cosim does, into loop_registers.txt. As
in the short run, it is given `+boot`: the behavioural lclk stands high from 0.2 to 2.2 ns and
low until its first traced edge at 4.2 ns, and the wrapper clocks the logic with five edges of its
own in that low phase (doc/loop.md), so the preset codes stand from update 0. `settle(..., k=N)` passes `+preset_k=N`, which writes k with the valid bit
(bit 6). Without k the wrapper writes PRESET_K without the valid bit, which leaves k to be
calibrated. The bench fails when PRESET does not read back. A PRESET_K that does not read back
means the logic ignored it and the preset carried no k, and the run's name says so. The bench
fails when the first update does not stand at the preset codes.

### Calibration runs

The behavioural parts need the delays and edges of the transistor parts around them. Two short
runs at the corner measure them before the settling deck is written:

1. The transistor parts alone for 7 ns: the reference and both receivers with their loads, the
   whole div16 on transistors, and the fine stage at the preset's fine code driving out_buf into
   the settling deck's load. tout is driven from its own 15 ps source through 50 ohm.
2. The same loads for 2.5 ns with fout driven by a PULSE with the bridge's linear edges.

| figure | from | used for |
|---|---|---|
| first_ref_ps | run 1, ref pin crossing of the first edge, extrapolated | every behavioural edge |
| rx_ps | run 1, ref pin to rxo | taken off the table, added back at each launch |
| fout_rise_ps, fout_fall_ps | run 1, 20 to 80% of the fine stage's output | the bridge's ramps (over 0.6) |
| out_buf_ps | run 2, linear fout edge to clk_out | taken off the table |
| tout_fout_ps | run 1, tout to fout | the line_sync sampling time |
| div_rise_ps, div_fall_ps | run 1, last ref edge before lclk to lclk | the behavioural divider |

Run 1 lasted 10 ns until the loop bench's CPU was cut. The calibration runs of the clean-clone
sign-off run of 0f4ab2a, read again up to 7 ns, give the same figures to 0.005 ps except
div_fall_ps, which moves by 0.03 ps at tt, 0.08 ps at ss and 0.04 ps at ff, because lclk's fall
after power-up (about 2 ns in) weighs more in the mean. upd then reaches the line's pins that much
earlier, against sync margins of 166 ps or more (below).

Behind the real fine-stage edge out_buf is 0.5 ps slower than behind a linear edge with the same
20 to 80% time, so the table takes out_buf's delay from the second run
(doc/failures/settle_bridge_edge.md).

### Behavioural line

settle_line reads settle_line.txt from the run folder (the deck cannot pass a file name,
doc/failures/settle_sim_args_file.md). The table holds the delay from rxo to fout at fine 0 for
each band and tap, and the delay over fine 0 for each fine code. It is the fitted delay from the
ref pin to clk_out less rx_ps and out_buf_ps. The fitted delay comes from the line table file
when the parameters name one (`line_tables`), and from `agreement.delay_ps` otherwise.

Every edge is timed from the reference's known edges, never from a bridged one. Rising edge n
of the ref pin crosses at `first_ref_ps + n T`, and the line schedules fout's event at that time
plus rx_ps and the table's delay, less the cosim delay (20 ps) and half the bridge's ramp. d_cosim
places an output exactly its delay after the logic's own time, and the bridge's ramp starts on
that event, so fout crosses mid-supply where the fit puts it and clk_out follows by out_buf's
delay. Falling edges are launched half a period later in the same way. Edges are scheduled with
intra-assignment delays, so an edge in flight keeps the delay it was launched with.

Codes reach the line as on transistors. The logic changes them at a rising lclk edge and raises
upd in the low phase, and both reach the line's pins 30 ps later, as the closed-loop deck's
bridges deliver them. The line samples upd at every falling tout edge, which it places at the
falling ref edge plus rx_ps plus the table's coarse delay less tout to fout at fine 0. The first
sample that sees upd high opens the latches in the following tout high phase: the rising edge
launched one cycle after that sample keeps the old code, the next is the first with the new
code, and the falling edge between them takes it. This is line_sync's rule (doc/line.md, Code
update), so the code lands in the same lclk half cycle as on transistors and the loop's latency
stays three updates.

tout's timing is estimated, because the fine stage in the calibration is driven from a source
rather than from tap_mux. Only the falling tout edge nearest upd matters, though. At the runs'
band and tap upd reaches the pins 32 ps (tt), 84 ps (ss) and 5 ps (ff) after the falling tout
edge before the one that samples it, and 218, 166 and 245 ps ahead of that one
(`sync_margins`), so an error below those leaves the first edge with the new code where it is.

A band change is taken from the pins without upd and blanks three rising edges, a rough
stand-in for the band mux's hold that has not been fitted. The settling run starts
a few codes off lock and never changes band, and a band or tap move inside the dither window
fails the bench.

### Behavioural divider

settle_div raises lclk div_rise_ps after every sixteenth ref edge and lowers it div_fall_ps after
the eighth edge in between. The lclk node leads the logic's lclk by the cosim delay and half the
bridge's 10 ps ramp, so the node crosses mid-supply when the logic sees the edge, and the update
trace lines up with lclk as in the closed-loop deck.

### Edge check

After the run every rising clk_out edge in an update whose codes also stood through the update
before is compared with the fitted delay less one period. The bench fails when any of them
strays by more than 0.5 ps. Because the behavioural edges are timed from the reference's known
edges, the step cap adds no jitter to them. What remains is the bridge and out_buf against the
second calibration run, and the loading of ref in the settling deck against the first.

The step cap was checked at tt by running the first 48 ns of the tt run below again at 0.5 ps,
calibration included (`loopdeck.step_difference` against the 0.5 ps run). Both runs made the same
decisions and codes on updates 2 to 10, their update errors differ by 0.028 ps at most, and the
same clk_out edges differ by +0.015 ps on average (0.028 ps at most, 191 edges). At 0.5 ps clk_out
met the fitted delay within 0.002 ps. That run took 230 s for the calibration and 296 s for the
deck (6.2 CPU-s per simulated ns).

### Figures

With the boot edges and the earlier end, the loop bench's settling runs on commit cb52107
(`signoff sim signoff/micskew.toml loop --corner tt|ss --at wire_scale=1`) held lock from update
14 at tt and 13 at ss, ended at 96.2 and 92.2 ns against 124.2 and 120.2 ns in the clean-clone
sign-off run of 0f4ab2a, and gave the same codes, dither and mean error (-0.281 ps at tt, -0.497
ps at ss) to 0.001 ps. They took 302 and 294 CPU-s with the calibration, against 413 and 425 s
(doc/loop.md).

The runs below are older.

The runs below were made by calling `settledeck.settle` from a script outside the tree, with the
header and cell netlists of `signoff sim signoff/micskew.toml model --corner CORNER` (schematic,
that corner's models, temperature, supply and wire load) and that run's fit: its line table file
(line_tables.txt) for the delays and fit_pd_offset_ps for the lock codes. The preset and k are the
loop bench's (`short_preset`, the second code above the threshold, and `fitted_k`). The logic of
this branch does not decode PRESET_K yet, so its read-back was zero and the preset carried no k.
Every figure is from the settling deck, with the line and div16 from the model's fit and the
rest on the schematic.

| figure | tt | ss | ff |
|---|---|---|
| preset (band, tap, fine), k written | (0, 12, 24), 19 | (0, 5, 34), 18 | (1, 9, 27), 20 |
| locked | yes | yes | yes |
| lock_update | 17 | 15 | 15 |
| window (updates) | 22 to 34 | 17 to 23 | 17 to 23 |
| mean_error_ps | -0.059 | -0.315 | +0.155 |
| dither_codes | 2 | 1 | 1 |
| end of run | 152.2 ns | 108.2 ns | 108.2 ns |
| CPU, calibration and settling deck | 473 s | 351 s | 397 s |
| rx_ps | 9.107 | 11.372 | 7.461 |
| out_buf_ps (linear edge) | 17.460 | 24.627 | 13.199 |
| fine stage edge, rise and fall (20 to 80%) | 6.81 and 5.87 ps | 11.40 and 9.81 ps | 5.07 and 4.60 ps |
| div_rise_ps | 67.33 | 89.09 | 53.12 |
| clk_out against the fitted delay, mean and worst | +0.020 and 0.025 ps over 256 edges | +0.008 and 0.011 ps over 160 edges | +0.009 and 0.014 ps over 160 edges |

The calibration took about 100 s of the tt run and 90 s of the ss run (from the run folders'
file times, with other jobs on the machine), so the settling deck ran at about 2.4 CPU-s per
simulated ns at both corners. The ff run printed its parts: 108 s for the calibration and 289 s
for the deck, 2.7 CPU-s per simulated ns. An earlier tt run from fine 28, with the fit parameters of
doc/model.md instead of the table, locked at update 22 with a mean error of -0.061 ps and 2 codes
of dither, and ran to 200 ns (doc/failures/settle_run_end_ports.md).

Before lock the tt run moved down from the preset one code an update to fine 19, three codes
past the threshold (fine 22.25 in the fit), because each decision reaches the logic three updates
after the clk_out edges it judged. It came back up to fine 25, and the reversal there entered the
two-code mode at fine 22 at update 17. The dither then swung between fine 21 and 23 about 22,
with three updates on each code. At ss the same pattern ended in the two-code mode at fine 32 at
update 15, and the dither took fine 32 and 33 for three updates each. The threshold there lies
at fine 32.73 in the fit (-0.72 ps at fine 32 and +0.07 ps at fine 33 against the reference, with
the sampler's offset at -0.14 ps), so the clock spends half the cycle 0.7 ps early. ff went the
same way to the two-code mode at fine 25 at update 15 and dithered between fine 25 and 26
(-0.06 and +0.35 ps, threshold at fine 25.75 with the sampler's offset at +0.25 ps).

At ff upd reached the pins only 5 ps after a falling tout edge, against 32 ps at tt and 84 ps at
ss. An error of that size in the estimated tout timing would let the earlier edge take the code,
one reference period sooner. That moves the first clk_out edge with the new code by one period
but not the update that judges it, so the latency stays three updates. As far as the calibrated
delays tell, the transistor line has upd just as close to that edge at these codes, so there too
its two-flop synchroniser decides which edge takes the code.
