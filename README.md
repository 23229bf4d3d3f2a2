# micskew

micskew is a digital deskew DLL for the sampling clock of a 3 to 5 GS/s data converter on ASAP7
(0.7 V ±5%, -40 to 125 °C). The reference is delayed by a coarse line, a fine line of switched
MOS-gate loads and an output buffer, so that the sample edge at the converter input lands on the
next reference edge (one period of delay). A TSPC sampler at the converter input tells the logic
whether the clock is early or late, and the logic moves the fine code once every 16 reference
cycles. An on-die self-sampled vernier monitor measures the period and the phase of the sample
clock and reports them as histograms.

Every analog block is a transistor-level xschem leaf on the kit's BSIM-CMG models, with
hand-written SPICE above the leaves. The logic is synthesisable SystemVerilog, and the model is
real-number SystemVerilog block models around that same logic.

## Block diagram

```
 ref (50 ohm, 15 ps) -+-> rx ---> [3 x 10-cell segments] -> band_mux -> [16-cell tapped section] -> tap_mux -> fine_stage -> out_buf -+-> clk_out (20 fF)
                      |                         band[1:0]                          tap[3:0]         fine[5:0]                           |
                      +-> rx -> div16 (TSPC) -> lclk           code_latch x12, opened by line_sync on the line's own clock          |
                      +-> pd: matched buffers, TSPC sampler, retime <-------------------------------------------------------------------+
                                   late -> micskew_logic (lclk): search, calibration, tracking, lock, registers -> codes, upd
 clk_out, ref -> mon_in -> OPD lines (reference fast, delayed fast to slow) -> vernier loads -> TSPC hit flop; div9 sets the stride
```

| block | where | document |
|---|---|---|
| rx, coarse line, tap_buf, band_mux, tap_mux, fine_stage, fine_decode, code_latch, line_sync, out_buf | cells/, spice/dll_line.sp | doc/line.md |
| pd, tspc_div2, div16, dll level, closed-loop deck | cells/, spice/dll.sp, spice/div16.sp, benches/loopdeck.py | doc/loop.md |
| settling run of the two-run form | tb/cosim/settle_*.sv, benches/settledeck.py | doc/settle.md |
| logic (micskew_logic wiring synchronisers, registers, sequencer and search, calibration, tracking, hand-off) | rtl/ | doc/logic.md |
| model and its fit | model/, tools/fit.py, tools/agreement.py, benches/loop.py | doc/model.md |
| monitor | cells/, spice/opd.sp, spice/vernier.sp, spice/monitor.sp, tools/histogram.py | doc/monitor.md |
| ref_alive (reference presence) | cells/ref_alive.sch, benches/ref_alive.py | doc/ref_alive.md |
| supply-induced jitter | benches/supply.py | doc/supply.md |
| logic layout | flow/ | doc/flow.md |

## Results

The figures below come from the clean-clone run of `.ci/run` on commit 28ebd3f (AMD EPYC, 8
cores, empty HOME, nothing else running on the machine), read from each bench's log in
build/signoff/micskew/spec, except where a cell names another run. That run ended SIGNOFF OPEN,
with logic_bench open on its four listed misses (signoff/pending). The run column says which run gave each figure and what stood in it. A run on transistors is
of the schematic (transistor netlists of the xschem leaves, no layout).

The closed loop runs in the specification's two-run form at every corner, and its figures come
from these runs:

- The settling run is ngspice at 250 ps with the line and div16 behavioural in d_cosim beside the
  logic, fitted at that corner, and out_buf and pd on transistors. rx and the divider's receiver
  are on transistors as loads only, because their delays enter the behavioural line as constants
  from the same bench's calibration run.
- The short run is the whole deck on transistors with the logic in d_cosim, from three codes above
  the threshold with the fitted k in the preset, through the update after its first turn. It runs
  at the period of the short run, 250 ps moved by up to half a fine step so that the threshold lies
  between two codes. The bench prints that period as short_period_ps in its log (250.0, 250.1 and
  250.1 ps at tt, ss and ff in the run of 28ebd3f).
- The sampler seeds are pd alone on transistors, with the loop's edges replayed at its pins, over
  30 mismatch seeds inside the loop bench's fit.
- The whole loop is `make -j3 loop-whole` on commit dac586c (the row-swap line and the drift-rule
  logic, which the landed split logic equals), every block on transistors with the logic in
  d_cosim at 250 ps, until one whole dither cycle after lock. It is not a CI run (doc/loop.md).

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| delay_range (line.span_ps) | >= 333.4 ps | 515.7 | 705.0 | 396.2 | line bench, static part: the line on transistors, composed from part runs at 4 GHz |
| band_overlap (line.band_overlap_steps) | >= 2 | 4.99 | 5.02 | 4.96 | line bench, static part |
| coarse_monotonic, fine_monotonic | 0 | 0, 0 | 0, 0 | 0, 0 | line bench, static part |
| fine_step (line.fine_step_max_ps) | <= 1.5 ps at ss | 0.723 | 1.068 | 0.547 | line bench, static part (fine run) |
| fine_span (line.fine_span_steps) | >= 1.5 | 3.23 | 3.40 | 3.11 | line bench, static part |
| code_glitch (line.runt_pulses) | 0 | 0 | 0 | 0 | line bench, change part: the short line (bands 0 and 1) on transistors, hand-offs and band changes at speed at 4 GHz, and hand-offs at 5 GHz at ss and ff |
| code_transition (line.transition_error_ps) | <= 0.5 ps | 0.024 | 0.101 | 0.078 | line bench, change part |
| falling_edge (line.falling_error_ps, project row) | <= 2 ps | 0.133 | 1.584 | 0.080 | line bench, change part |
| start_delay (line.start_delay_ps, project row) | < 200 ps | 123.4 | 171.1 | 92.9 | line bench, static part |
| code_history (line.history_diff_ps, project row) | <= 0.1 ps | 0.0071 | 0.0093 | 0.0119 | line bench, history runs on the whole line and, at 0.5 ps, on the short line |
| supply_jitter (supply.sij_pp_ps) | <= 8 ps at ss | | 4.11 | | supply bench: rx and the line on transistors at the locked 4 GHz codes, 5 mV of 100 MHz ripple |
| lock_typical, lock_corners (loop.locked) | 1 | 1 | 1 | 1 | settling run holds lock for a whole dither cycle, and the short run shows the divider count and a first move of the right sign |
| static_phase_error (loop.phase_error_ps) | <= 3 ps | 0.760 | 0.939 | 0.636 | settling run's mean error over whole dither cycles, plus the 3σ offset of the sampler seeds |
| locked_dither (loop.dither_codes, project row) | <= 2 | 1 | 1 | 2 | settling run, over whole dither cycles |
| model_agreement (loop.agreement_pct) | <= 20% | 1.96 | 9.19 | 7.57 | short run against the model, at the period of the short run (250.0, 250.1 and 250.1 ps) |
| alternate_edge (loop.alternate_edge_ps, project row) | <= 0.05 ps | 0.0003 | 0.0001 | 0.0009 | short run, while the preset codes stand (updates 0 to 3) |
| power_locked (loop.power_mw) | <= 1.2 mW | 0.417 (short run); 0.4217 locked (whole loop) | 0.379 (short run); 0.3835 locked (whole loop) | 0.492 (short run); 0.498 locked (whole loop) | short run over updates 0 to 2, with the preset codes standing before lock asserts; whole loop over whole dither cycles after lock |
| lock_time (model.lock_time_us) | <= 2 us | 1.180 | 0.924 | 1.329 | model bench: block models around the RTL in Icarus (model), on the line tables of its own block run, at 3.0 GHz |
| monitor_error (monitor.error_ps) | <= 2 ps | 0.602 | 0.598 | 0.452 | monitor bench on transistors, a 4 GHz clock whose period alternates by 8 ps either way |
| monitor_phase (monitor.phase_error_ps, stretch) | <= 2 ps | 0.925 | 0.048 | 0.228 | monitor bench on transistors, phase mode on known skews |
| monitor_power (monitor.power_mw, stretch) | no limit | 0.253 | | | monitor bench on transistors, running at 4 GHz |
| logic_power (flow.power_mw, stretch) | no limit | 0.296 | | | flow estimate, routed logic |
| power_monitor_total_mw (goal) | <= 2.0 mW | 0.966 (loop 0.417, logic 0.296, monitor 0.253) | | | sum of the short run, the flow estimate and the monitor bench |
| flow_setup_slack, flow_hold_slack, flow_violations | >= 0, >= 0, 0 | +146.1 ps, +20.2 ps, 0 | | | flow, routed and extracted logic |
| logic_bench, logic_cal_fail, logic_reset | 0, 1, 0 | 4 of 1675 (pending), 1, 0 | | | logic bench and reset test, RTL around the block models in Icarus (model) |
| ref_alive_stop, ref_alive_stop_max (ref_alive.stop_min_ns, stop_max_ns, project rows) | >= 5 ns, <= 40 ns | 19.38, 19.43 | 25.63, 25.68 | 16.14, 16.24 | ref_alive bench: rx and the leaf on transistors, the reference stopped for 30 ns at 3.0 and 5.0 GHz |
| ref_alive_return, ref_alive_drops (project rows) | <= 2 ns, 0 | 0.562, 0 | 0.294, 0 | 0.549, 0 | ref_alive bench |

In that run the benches took 292.8 CPU-minutes (flow 17.7 with its four threads) and the whole of
CI 48 minutes, against a budget of 60 minutes on 8 cores and about 420 CPU-minutes. No bench took
more than 26.2 CPU-minutes at a corner (loop 23.3 to 26.2, line 15.0 to 20.9, model 4.2 to 5.7,
monitor 4.6 to 6.1, supply 6.3 and 7.3, ref_alive 0.5, logic 2.4, faults 2.4). Not yet in that
figure are the jitter estimate, the monitor sequencer and two faults. Earlier figures of 67
minutes and 459 CPU-minutes came from runs beside other loads (doc/failures/ci_budget.md).

The wire-doubled rows ran in the same run, with the figures of the run of ef7d3d0. The loop's twin at tt met every wire-doubled loop row
(locked 1, phase error 1.075 ps, agreement 11.62%, power 0.5345 mW). At ss fine_step_wire2 misses
(1.621 ps against 1.5, pending) and code_transition_wire2 is met (0.149 ps). supply_jitter_wire2
is 4.32 ps at ss, lock_time_wire2 0.77 to 1.23 us (model) and monitor_error_wire2 0.282 ps at tt
(doc/line.md).

Every one-tap change of the line, the row crossings included, is a swap of one-hot row enables
latched two stages after tout, so the tap select switches while both taps are low. The fixed path
is 107.5, 148.3 and 81.3 ps (tt, ss, ff), and reset sets the select to tap 0 without a clock
(doc/line.md).

The logic holds lock through ramps of one code every three updates: the loss run counts 24
decisions of one sign only while lock is clear, from every entry to tracking, and a code pinned at a
band end clears lock after four decisions that push past it. A preset with k is re-expressed into
the band that leaves three taps on either side, and leaving idle clears cal_fail. Each block of the
logic is its own module with its assertions beside it (doc/logic.md).

## Tools

The project needs ngspice 45 with the kit's BSIM-CMG OSDI model, xschem, Icarus Verilog,
Verilator, Yosys with read_slang, OpenROAD-flow-scripts with the asap7 platform, Python 3 with
numpy (pytest and matplotlib are installed from PyPI by `.ci/run`), and `signoff`, the sign-off
command installed on the machine. `signoff run signoff/micskew.toml` judges every row of the
locked limits (signoff/micskew.limits.toml, a copy of the locked file). Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its
reason.

## Use

The main job, the whole closed loop on transistors at the typical corner (from three codes off with
the fitted k in the preset, mon_in held idle, until one whole dither cycle after lock). It prints
the loop's progress and took 56 CPU-minutes on one core on commit dac586c, with other runs on the
machine (doc/loop.md):

    make all && make loop-whole-tt

It ends with one verdict line from tools/loop_verdict.py, which holds the run's figures against
every loop row at wire_scale 1 at tt, the locked limits' and the project's own (lock_typical,
lock_corners, static_phase_error, model_agreement, power_locked, locked_dither, alternate_edge).
A stretch row is printed and does not fail. The target fails when signoff sim failed, a figure
is missing or unreadable, or a figure misses its row. The last recorded run at tt (commit dac586c)
passed, with agreement_pct 2.144%.

`make -j3 loop-whole` runs tt, ss and ff side by side (52 and 77 CPU-minutes at ss and ff, 81
minutes in all, on commit dac586c), lets every corner finish, writes build/loop-whole/figures.txt
with a verdict for each corner, and fails when any corner fails. On that commit ss passed and ff
failed on model_agreement (111.4%, pending loop_whole_agreement).

The tests (netlists, RTL lint and compile, and the unit tests of every measurement the project writes):

    make test

CI runs `.ci/run`, which installs what it uses, builds everything from source, runs `make test`,
then `signoff run signoff/micskew.toml` and prints the CPU time of every bench at every corner.

## Repository

| folder | contents |
|---|---|
| cells/ | xschem leaves and the nfet and pfet device symbols |
| spice/ | SPICE levels above the leaves |
| benches/ | command benches that signoff runs |
| rtl/, model/, tb/ | logic, block models, logic and reset benches, d_cosim wrapper |
| flow/ | the logic's OpenROAD flow |
| tools/ | measurement, fit, decoding and budget code |
| tests/ | unit tests, cases written here, deliberate test bugs (faults) |
| signoff/ | configuration, locked limits, pending list |
| doc/ | design notes, design review, failure notes, plots |
