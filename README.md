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
| logic | rtl/micskew_logic.sv | doc/logic.md |
| model and its fit | model/, tools/fit.py, tools/agreement.py, benches/loop.py | doc/model.md |
| monitor | cells/, spice/opd.sp, spice/vernier.sp, spice/monitor.sp, tools/histogram.py | doc/monitor.md |
| supply-induced jitter | benches/supply.py | doc/supply.md |
| logic layout | flow/ | doc/flow.md |

## Results

Every figure below is from the schematic (transistor netlists of the xschem leaves, no layout)
unless it says model. They come from the clean-clone run of `.ci/run` on commit 2c4de21 (8 cores,
empty HOME; report in build/signoff/micskew/report.json). Hand runs are named in the block
documents.

At ss and ff the closed loop runs in the specification's two-run form: a settling run of the model
fitted at that corner, then 40 ns on transistors started three codes from lock, which must show
16 reference periods in every lclk cycle and a first move against the error. At tt the whole loop
runs on transistors until two updates after a whole locked dither cycle. doc/loop.md says which
run gives each figure.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| delay_range (line.span_ps) | >= 333.4 ps | 515.0 | 704.9 | 395.9 |
| band_overlap (line.band_overlap_steps) | >= 2 | 4.96 | 5.04 | 4.95 |
| coarse_monotonic (line.coarse_reversals) | 0 | 0 | 0 | 0 |
| fine_step (line.fine_step_max_ps) | <= 1.5 ps at ss | 0.722 | 1.059 | 0.546 |
| fine_monotonic (line.fine_reversals) | 0 | 0 | 0 | 0 |
| fine_span (line.fine_span_steps) | >= 1.5 | 3.20 | 3.27 | 3.09 |
| code_glitch (line.runt_pulses) | 0 | 0 | 0 | 0 |
| code_transition (line.transition_error_ps) | <= 0.5 ps | 0.952 | 2.251 | 0.540 |
| start_delay (line.start_delay_ps, project row) | < 200 ps | 124.3 | 171.9 | 93.6 |
| code_history (line.history_diff_ps, project row) | <= 0.1 ps | 0.0087 | 0.0110 | 0.0222 |
| supply_jitter (supply.sij_pp_ps) | <= 8 ps at ss | | 4.20 (4.45 with wire_scale 2) | |
| lock_typical, lock_corners (loop.locked) | 1 | 1 (whole loop, 128 ns, lock from update 20) | 1 (two-run form) | 1 (two-run form) |
| static_phase_error (loop.phase_error_ps) | <= 3 ps | 0.82 (mean -0.16 over whole dither cycles, plus 0.66 sampler 3σ) | 1.30 (model mean, plus sampler 3σ) | 0.86 (model mean, plus sampler 3σ) |
| model_agreement (loop.agreement_pct) | <= 20% | 8.89 over 20 updates | 3.20 over 4 updates | 7.08 over 4 updates |
| locked_dither (loop.dither_codes, project row) | <= 2 | 1 (transistors and model) | 1 (model) | 1 (model) |
| alternate_edge (loop.alternate_edge_ps, project row) | <= 0.05 ps | 0.0010 | 0.0006 (short run) | 0.00001 (short run) |
| power_locked (loop.power_mw) | <= 1.2 mW | 0.405 | | |
| lock_time (model.lock_time_us) | <= 2 us | 1.12 | 0.84 | 1.50 |
| monitor_error (monitor.error_ps) | <= 2 ps | 0.602 (0.282 with wire_scale 2) | 0.598 | 0.452 |
| monitor_phase (monitor.phase_error_ps, stretch) | <= 2 ps | 0.925 | 0.048 | 0.228 |
| monitor_power (monitor.power_mw, stretch) | no limit | 0.253 | | |
| logic_power (flow.power_mw, stretch) | no limit | 0.254 (flow estimate, routed logic) | | |
| power_monitor_total_mw (goal) | <= 2.0 mW | 0.912 (loop 0.405, logic 0.254, monitor 0.253) | | |
| logic_bench, logic_cal_fail, logic_reset | 0, 1, 0 | 0, 1, 0 (model, Icarus) | | |
| flow_setup_slack, flow_hold_slack, flow_violations | >= 0, >= 0, 0 | +97.7 ps, +19.1 ps, 0 (routed and extracted logic) | | |

The line is the balanced line: equal cells with a dummy gate on every mid node and a buffer on
every tap, decoded tristate muxes, code latches that open in the selected tap's low phase, a
switched-load fine stage of about three coarse steps, and div16 on its own receiver. Its fixed
path (band 0, tap 0, fine 0) is 108.6, 149.3 and 82.0 ps at tt, ss and ff, and clk_out's duty
cycle at the lock codes is 49.8, 49.2 and 50.3%. The first edge after a band hold still lands
outside the old and new delays, so code_transition is pending.

With every local wire load doubled, the model bench gives lock_time_us 1.111 at tt and 1.319 at ff
(stretch row lock_time_wire2); at ss one of its lock presets (band 1 tap 4 fine 47) locked a whole
period away from the reference edge, and the bench stopped. The wire-doubled line and loop runs are
not made in CI (pending wire2).

The clean-clone run took 101 minutes and 407.7 CPU-minutes of benches on 8 cores, with 585 s of
fault runs after them, and ended SIGNOFF OPEN. That is above the budget of 45 minutes and 240
CPU-minutes (pending ci_budget, doc/failures/ci_budget.md). The tt whole loop (90.3 CPU-minutes,
4402 s of it the 128 ns deck) is the critical path. The line bench takes 64 CPU-minutes over three
corners (134 before it was rebuilt by parts), the loop bench 39 and 42 at ss and ff, the model
bench 61 (half at wire_scale 2), the monitor 53 and the supply bench 30.

## Tools

The project needs ngspice 45 with the kit's BSIM-CMG OSDI model, xschem, Icarus Verilog,
Verilator, Yosys with read_slang, OpenROAD-flow-scripts with the asap7 platform, Python 3 with
numpy (pytest and matplotlib are installed from PyPI by `.ci/run`), and `signoff`, the sign-off
command installed on the machine. `signoff run signoff/micskew.toml` judges every row of the
locked limits (signoff/micskew.limits.toml, a copy of the locked file). Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its
reason.

## Use

The main job, the closed loop on transistors at the typical corner:

    make all && signoff sim signoff/micskew.toml loop --corner tt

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
