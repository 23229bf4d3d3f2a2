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
 ref (50 ohm, 15 ps) -+-> rx -+-> [3 x 10-cell segments] -> band_mux -> [16-cell tapped section] -> tap_mux -> fine_stage -> out_buf -+-> clk_out (20 fF)
                      |       |                 band[1:0]                          tap[3:0]         fine[5:0]                           |
                      |       +-> div16 (TSPC) -> lclk            code_latch x12, opened by line_sync on the line's own clock          |
                      +-> pd: matched buffers, TSPC sampler, retime <-------------------------------------------------------------------+
                                   late -> micskew_logic (lclk): search, calibration, tracking, lock, registers -> codes, upd
 clk_out, ref -> mon_in -> OPD lines (reference fast, delayed fast to slow) -> vernier loads -> TSPC hit flop; div9 sets the stride
```

| block | where | document |
|---|---|---|
| rx, coarse line, band_mux, tap_mux, fine_stage, fine_decode, code_latch, line_sync, out_buf | cells/, spice/dll_line.sp | doc/line.md |
| pd, tspc_div2, div16, dll level, closed-loop deck | cells/, spice/dll.sp, spice/div16.sp, benches/loopdeck.py | doc/loop.md |
| logic | rtl/micskew_logic.sv | doc/logic.md |
| model and its fit | model/, tools/fit.py, tools/agreement.py, benches/loop.py | doc/model.md |
| monitor | cells/, spice/opd.sp, spice/vernier.sp, spice/monitor.sp, tools/histogram.py | doc/monitor.md |
| supply-induced jitter | benches/supply.py | doc/supply.md |
| logic layout | flow/ | doc/flow.md |

## Results

Every figure below is from the schematic (transistor netlists of the xschem leaves, no layout)
unless it says model. They come from the clean-clone run of `.ci/run` on commit 42a42f4 (8 cores,
empty HOME; report in build/signoff/micskew/report.json), whose sign-off failed only on three
pending rows that it showed met (lock_corners, static_phase_error and model_agreement). Those rows
were removed, and a second clean-clone run on commit 1103de4 gave the same figures and ended SIGNOFF
OPEN. Hand runs are named in the block documents.

At ss and ff the closed loop runs in the specification's two-run form: a settling run of the model
fitted at that corner, then 40 ns on transistors started three codes from lock, which must show
16 reference periods in every lclk cycle and a first move against the error. At tt the whole loop
runs on transistors. doc/loop.md says which run gives each figure.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| delay_range (line.span_ps) | >= 333.4 ps | 551.7 | not printed (band 3 tap 15 has no settled delay) | 408.2 |
| band_overlap (line.band_overlap_steps) | >= 2 | 7.16 | not printed | 7.34 |
| coarse_monotonic (line.coarse_reversals) | 0 | 0 | 10 | 0 |
| fine_step (line.fine_step_max_ps) | <= 1.5 ps at ss | 0.645 | 0.713 | 0.610 |
| fine_monotonic (line.fine_reversals) | 0 | 0 | 0 | 0 |
| fine_span (line.fine_span_steps) | >= 1.5 | 2.15 | not printed | 2.77 |
| code_glitch (line.runt_pulses) | 0 | 0 | 55 | 0 |
| code_transition (line.transition_error_ps) | <= 0.5 ps | 3.10 | not printed | 3.54 |
| start_delay (line.start_delay_ps, project row) | < 200 ps | 150.3 | 197.4 | 117.9 |
| supply_jitter (supply.sij_pp_ps) | <= 8 ps at ss | | 3.82 (3.69 with wire_scale 2) | |
| lock_typical, lock_corners (loop.locked) | 1 | 1, lock held from update 20 (whole loop) | 1 (two-run form) | 1 (two-run form) |
| static_phase_error (loop.phase_error_ps) | <= 3 ps | 0.94 (mean -0.28 over whole dither cycles, plus 0.66 sampler 3σ) | 0.90 (model mean -0.04, plus 0.86) | 0.82 (model mean +0.32, plus 0.50) |
| model_agreement (loop.agreement_pct) | <= 20% | 5.5 over 22 updates | 11.6 over 4 updates | 7.95 over 4 updates |
| locked_dither (loop.dither_codes, project row) | <= 2 | 3 | 3 (model) | 3 (model) |
| alternate_edge (loop.alternate_edge_ps, project row) | <= 0.05 ps | 0.34 | 0.47 | 0.25 |
| power_locked (loop.power_mw) | <= 1.2 mW | 0.213 | | |
| lock_time (model.lock_time_us) | <= 2 us | 1.21 | 0.93 | 1.42 | 
| monitor_error (monitor.error_ps) | <= 2 ps | 0.602 (0.282 with wire_scale 2) | 0.598 | 0.452 |
| monitor_phase (monitor.phase_error_ps, stretch) | <= 2 ps | 0.925 | 0.048 | 0.228 |
| monitor_power (monitor.power_mw, stretch) | no limit | 0.253 | | |
| logic_power (flow.power_mw, stretch) | no limit | 0.177 (flow estimate, routed logic) | | |
| power_monitor_total_mw (goal) | <= 2.0 mW | 0.643 (loop 0.213, logic 0.177, monitor 0.253) | | |
| logic_bench, logic_cal_fail, logic_reset | 0, 1, 0 | 0, 1, 0 (model, Icarus) | | |
| flow_setup_slack, flow_hold_slack, flow_violations | >= 0, >= 0, 0 | +61.1 ps, +19.4 ps, 0 (routed and extracted logic) | | |

The sampler's in-loop error (the whole loop's mean error less the pd bench's offset) is -0.34 ps
at tt against a budget of 0.5 ps. The wire-doubled model bench does not lock in 2000 updates at
any corner, and the wire-doubled line and loop runs are not made in CI (pending wire2).

The line in this tree is still the first cut. A balanced line was built and run by hand, and is
held back with its reasons in doc/failures/line_balanced_attempt.md; the line rows at ss, the
alternate-edge row and the review cases R13, R14, R21, R22, R25 and R26 wait for it.

The second clean-clone run took 66 minutes and 401.2 CPU-minutes of benches on 8 cores, with
465 s of fault runs on top (the first took 73 minutes and 451.6 CPU-minutes on a busier machine).
That is well above the budget of 45 minutes and 240 CPU-minutes, and the pending row ci_budget
says so. The line bench (134 CPU-minutes over three corners), the loop bench (118, of which 58 at
tt) and the model bench (76, half of it at wire_scale 2) are most of it.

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
