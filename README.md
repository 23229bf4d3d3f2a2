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
unless it says model. "CI" is the sign-off run of `.ci/run` on a clean clone (report in
build/signoff/micskew/report.json); hand runs are named in the block documents.

| row | limit | figure | run |
|---|---|---|---|
| delay_range (line.span_ps) | >= 333.4 ps | 551.7 tt, 408.2 ff; not printed at ss (band 3 tap 15 has no settled delay) | line bench, CI |
| band_overlap (line.band_overlap_steps) | >= 2 | 7.16 tt, 7.34 ff; not printed at ss | line bench, CI |
| coarse_monotonic, fine_monotonic | 0 | 0 tt, 0 ff; 10 and 0 at ss | line bench, CI |
| fine_step (line.fine_step_max_ps) | <= 1.5 ps at ss | 0.71 ss; 0.64 tt, 0.61 ff | line bench, CI |
| fine_span (line.fine_span_steps) | >= 1.5 | 2.15 tt, 2.77 ff; not printed at ss | line bench, CI |
| code_glitch (line.runt_pulses) | 0 | 0 tt, 0 ff, 55 ss | line bench, CI |
| code_transition (line.transition_error_ps) | <= 0.5 ps | 3.10 tt, 3.54 ff, not printed at ss, unmet | line bench, CI |
| start_delay (line.start_delay_ps, project row) | < 200 ps | 150.3 tt, 117.9 ff, 197.4 ss | line bench, CI |
| supply_jitter (supply.sij_pp_ps) | <= 8 ps at ss | 3.82 ss | supply bench, CI |
| lock_typical (loop.locked) | 1 at tt | 1 (lock held from update 20) | closed loop, CI, schematic with the logic in d_cosim |
| static_phase_error (loop.phase_error_ps) | <= 3 ps | 1.41 tt (mean -0.56 ps over whole dither cycles, 102.9 to 142.9 ns, plus 0.84 ps sampler 3σ from 30 seeds) | closed loop, CI |
| model_agreement (loop.agreement_pct) | <= 20% | 6.3 tt, over 12 updates from the first move | closed loop against the model, CI |
| power_locked (loop.power_mw) | <= 1.2 mW | 0.204 tt | closed loop, CI |
| lock_time (model.lock_time_us) | <= 2 us | 1.009 tt, 0.78 ss, 1.18 ff | model, fitted to schematic block runs, CI |
| logic_power (flow.power_mw) | stretch | 0.130 | flow estimate, routed logic, typical library, CI |
| monitor_error (monitor.error_ps) | <= 2 ps | 0.602 tt, 0.598 ss, 0.452 ff; 0.282 tt with wire_scale 2 | monitor bench, CI |
| monitor_phase (monitor.phase_error_ps, stretch) | <= 2 ps | 0.925 tt, 0.048 ss, 0.228 ff | monitor bench, CI |
| monitor_power (monitor.power_mw, stretch) | no limit | 0.253 tt, monitor running at 4 GHz, logic not included | monitor bench, CI |
| power_monitor_total_mw (goal) | <= 2.0 mW | 0.587 tt (loop 0.204, logic 0.130, monitor 0.253) | sign-off goal from the three rows, CI |
| logic_bench, logic_cal_fail, logic_reset | 0, 1, 0 | 0, 1, 0 | logic bench (model), Icarus, CI |
| flow_setup_slack, flow_hold_slack, flow_violations | >= 0, >= 0, 0 | +81.3 ps, +20.0 ps, 0 | flow, routed and extracted logic, CI |

The closed-loop transistor deck holds about 661 devices. In CI it took 2574 s of CPU for the
144 ns deck at tt and 3744 s for the whole loop bench with the block fit and the 30 sampler seeds,
so CI runs it at the typical corner only. The specification's two-run form for the other corners
is not built yet, and signoff/pending says so. Every bench runs one ngspice at a time. The line
bench runs its sweep and change transients one after the other, 45 to 51 CPU-minutes a corner.

The last clean-clone run of `.ci/run` (8 cores, empty HOME) took 68 minutes and 333 CPU-minutes
and ended SIGNOFF OPEN. That is above the budget of 45 minutes and 240 CPU-minutes, and the
pending row ci_budget says so. The line bench (144 CPU-minutes over three corners) and the tt loop
bench (62 CPU-minutes) are most of it.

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
