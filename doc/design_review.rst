Design review
=============

The plan was reviewed before design work by reading only, by reviewers who had no part in it. Each
fault below came with a failing case worked through the plan's own numbers. The table keeps the case,
its severity, the fix that the design carries, and the test or run that covers it. A second reading of
the plan added the cases S1 to S6.

The last column says what exists in the project now. "Pending" means the test or run is not built yet,
and the item is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At 3.0 GHz tt the start delay is below T/2, so fb lands in ref's high half, every decision reads
       late, and a search that steps only on early decisions never moves.
     - Blocks the design
     - The tap steps every four updates whatever the decision until an early decision has been seen;
       the search ends at the first late decision after it.
     - Logic bench: cold starts from 3.0 to 5.0 GHz in 0.25 GHz steps at the tt and ff parameter sets (model). Covered, passing.
   * - R2
     - A band change from band b tap 15 to band b+1 tap 10 skipped positions 16 to 19, and the search
       stopped 21 ps long at 3.0 GHz tt.
     - Blocks the design
     - After tap 15 the band steps and the tap goes to 6.
     - Logic bench: the lock point at each of the 45 coarse positions (model). Covered, passing. The deliberate test bug logic_band_step plants this slip and the bench catches it.
   * - R3
     - A slew after eight decisions of one sign fired on the loop's own approach from 6 codes off, and
       the loop never locked.
     - Blocks the design
     - Slew only after 24 decisions of one sign; ignore the L decisions after a tap move. With S3, a
       loss of lock restarts the search.
     - Logic bench: a 6-code preset locks in 18 updates with no tap move. Model bench: lock_time_us from presets half a period long and short and at the band ends, at every corner. Covered.
   * - R4
     - With 5 fine bits and k near 13, calibration drove the fine code into its limit.
     - Blocks the design at about a tenth of frequencies
     - 6 fine bits, hand-off at 8 and 55, f1 and f2 taken as means over a whole dither cycle.
     - Logic bench: the lock point swept across one coarse step in 0.1-code steps at the tt and ss parameter sets, no cal_fail (model). Covered, passing.
   * - R5
     - A hand-off or a skewed fine carry moved single edges by up to a coarse step.
     - Breaks glitch-free codes while locked
     - Codes go through line-clocked latches; the fine MSBs are thermometer-coded.
     - Line bench: transition_error_ps and runt_pulses at every corner (schematic). Built. The mid-scale carry is clean at tt, but a hand-off tap step is not, so code_transition and code_glitch are pending.
   * - R6
     - The OPD search stopped at m = 1, because the hit flop reads 1 at small m.
     - Blocks the monitor
     - Stop at the first m with half hits after an m with none, then back off one cell.
     - Not built. The rule is written for the monitor sequencer in doc/monitor.md, and the case is pending (monitor_logic).
   * - R7
     - Twenty-five codes of 0.6 ps span only ±7.2 ps at ff and miss the ±8 ps transitions.
     - Misses monitor_error at ff
     - A vernier stride of 1 or 2 loads a code keeps a code between 0.8 and 1.5 ps.
     - Monitor bench: the stride is chosen from the measured load step, the windows are centred with the hit flop's decision offset measured at each corner, and the decoding fails when a transition sits at an end of the window (unit tests). Covered: the bench decodes at tt, ss and ff, with error_ps 0.602, 0.598 and 0.452 ps (schematic, signoff sim runs named in doc/monitor.md).
   * - R8
     - Four-fin sampler devices with 15 ps edges gave 3.1 ps of offset at 3σ at ss.
     - Misses static_phase_error at ss
     - 16 fins or more on each matched device and edges of at most 10 ps at the sampler at ss.
     - Loop bench: 30 fixed delvtrand seeds on the sampler, 3σ printed into phase_error_ps (schematic). Covered at tt in CI, hand runs at ss and ff.
   * - R9
     - A 4-update averaging window sat up to 1.5 codes off the dither centre.
     - Misses static_phase_error at ss
     - Average over whole dither cycles found from the code sequence.
     - Loop bench: the mean error is taken over whole dither cycles found from the code sequence, and the window is printed. Covered at tt.
   * - R10
     - The benches, wire-doubled rows and faults added up to about 75 minutes of CI on 8 cores.
     - Weakens the CI margin
     - Wire-doubled loop and monitor rows at tt only in CI; faults aim at short benches.
     - .ci/run prints every bench's CPU time per corner, and the README gives CI's run time. Covered.
   * - R11
     - A lock point one tap from a band's end had no room for drift, and bands do not change while
       locked.
     - Turns drift into loss of lock
     - Before calibration the end position is re-expressed in the band with three taps either side.
     - Logic bench: the line delays ramp by ±10% after lock from end positions at every tap of a band, and lock holds (model). Covered, passing.
   * - R12
     - A stopped reference also stops lclk, so lock stayed asserted with no sample clock.
     - Blocks a safe product
     - A ref_alive leaf clears lock and sets lol asynchronously; the search restarts when the
       reference returns.
     - Logic bench: a stopped reference clears lock and sets lol, and the search restarts (model).
       The ref_alive bench (schematic) stops the reference for 30 ns at 3.0 and 5.0 GHz at tt, ss
       and ff: ref_alive falls 16.1 to 25.7 ns after the last edge and rises within 0.56 ns of the
       first edge back, with no fall while the reference runs (doc/ref_alive.md). The loop deck
       and the line's reset do not use the leaf yet (pending ref_alive).
   * - S1
     - Code bits leave the logic on lclk with tens of ps of skew and cross to the line's clock with no
       common enable, so a latch could close between the bits of a hand-off (0111 to 1000).
     - Breaks glitch-free codes while locked
     - The logic holds the new code and raises upd half an lclk later; the line synchronises upd and
       opens all code latches together in one low phase.
     - Line: line_sync synchronises upd to the tap mux output and opens all twelve code latches in one low phase. The line bench drives the code bits with 5 ps of skew between bits. Built. A hand-off still puts one edge outside the old and new delays, so code_transition is pending.
   * - S2
     - At 4 GHz div9 gives a sample every 2.25 ns and lclk ticks every 4 ns, so lclk logic misses
       samples and the period-mode search can stop one cell late.
     - Blocks period mode at some ratios
     - Samples and hits are counted by a small counter on the div9 strobe, and the total after 16
       samples is handed to lclk with a synchronised done flag.
     - Not built. The rule (a counter on the div9 strobe with a synchronised done flag) is written in doc/monitor.md, and the case is pending (monitor_logic).
   * - S3
     - A preset half a period too long (1.56 T at ss) slews up inside its band and locks at 2T; so does a
       reference step from 3 to 5 GHz.
     - Locks at the wrong period
     - On loss of lock the search restarts from band 0, tap 0; the worst case is about 324 updates,
       within the 375 of the lock-time limit.
     - Fixed in the logic: loss of lock restarts the search. Logic bench: presets half a period long and short at 3.0 GHz lock at one period, and a step from 3 to 5 GHz relocks (model). Passing.
   * - S4
     - span_ps is a difference, so a fixed path of 170 ps would pass it while the search starts past T at
       5 GHz and locks at 2T.
     - Locks at the wrong period at 5 GHz
     - The line bench prints the absolute delay at band 0, tap 0, fine 32, held below 200 ps by the
       project's row start_delay.
     - Fixed: the line bench prints start_delay_ps, held below 200 ps by the project row start_delay at every corner (schematic). 150.3 ps at tt, 197.4 ps at ss and 117.9 ps at ff in the signoff sim runs of doc/line.md, so the ss margin is 2.6 ps.
   * - S5
     - After a preset start k has never been calibrated, so a hand-off at fine 55 leaves fine at 55
       and the edge jumps by a coarse step.
     - Breaks glitch-free codes while locked
     - k resets to 15, and a preset load keeps the last calibrated k.
     - Fixed in the logic: k resets to 15, and a preset load keeps the last calibrated k. Logic bench: a hand-off after a preset start moves fine by k (model). Passing.
   * - S6
     - Adjacent band_mux inputs are ten cells (120 ps) apart, so at 4 GHz both are low together for
       only about 5 ps, and a band change cuts a pulse or adds an edge.
     - Breaks code_transition on band changes
     - A gate timed from rx holds the tapped section's input low while band and tap change, and
       reopens in a low phase.
     - Built: band_mux holds the tapped section while band and tap change, and releases it on a falling edge of the new band. The first edge after a band change was 1.4 ps outside the old and new delays at tt, so code_transition is pending.

Review of the first transistor landing
--------------------------------------

The first landing (the loop locked at tt on transistors) was read as a designer would read it,
with short schematic runs at tt, ss and ff and a script of the loop rules. The plan was then read
once more by one reviewer given only the requirements and the changed plan. The cases below came
from both readings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - With the P/N current ratio at 0.78 (ss, 125 °C), a cell carrying the whole tap mux tree put
       12.0 ps between its rising and falling delays, and the section's high pulse fell from 125 to
       95 ps over band 0 at 4 GHz.
     - Blocks every line row at ss
     - A 1-fin buffer on every tap, an equal dummy gate on every mid node, the same loads on the
       segment cells.
     - Line bench at ss over all 46 positions with runt_pulses 0, and the duty cycle at the lock
       codes per corner. Met on the balanced line (schematic, line bench at tt, ss and ff): no runt
       at any corner, every static line row met at ss, clk_out duty cycle at the lock codes 49.8,
       49.2 and 50.3%.
   * - R14
     - A tap step moved eight level-1 mux nodes under an edge in flight, and the latches opened in
       the selected tap's high phase, so a hand-off moved the sampling edge by up to 3.6 ps.
     - Misses code_transition
     - Tap buffers, and the latch window in the tap-low phase.
     - code_transition at most 0.5 ps at every corner (line bench). Pending after three recorded
       attempts: on the balanced line the first edge after a band hold is 0.95, 2.25 and 0.43 ps
       out at tt, ss and ff, and a hand-off 0.54 ps at ff (doc/failures/line_fine_band_hold.md).
   * - R15
     - Segment cells were faster than section cells, so a band was up to 31 ps short of ten taps,
       and a cold start at 3.0 GHz tt on band and tap tables set cal_fail.
     - Blocks lock at some frequencies
     - Equal cells, and calibration steps the tap down when f1 is below 32 and up otherwise.
     - Logic bench: cold starts from 3.0 to 5.0 GHz on the tt, ss and ff tables, and on tables with
       every band offset by ±1.5 steps (model). Passing on tables from the first-cut line's model
       bench runs.
   * - R16
     - Band 0 tap 0 fine 0 was 177 ps at ss, so the first period at 5 GHz sat near band 0 tap 1
       with no room for drift below it.
     - Weakens range and drift margin
     - A fixed path under 150 ps at ss, and a search that ends below position 3 locks on the
       second period.
     - Logic bench: 5 GHz on the ss tables locks on the second period with three taps below
       (model), passing. The line bench prints the fixed path: 108.6, 149.3 and 82.0 ps at tt, ss
       and ff on the balanced line (rx of 4 and 8 fins, switched-load fine stage).
   * - R17
     - With latency L = 3 the bang-bang code follows a five-step, ten-update limit cycle, a 25 MHz
       tone at 4 GHz (2.98 ps peak-to-peak in the model at tt, six codes on transistors).
     - Degrades the converter
     - Once locked, the L - 1 decisions after each fine move are ignored unless six of one sign
       have come; the mode starts at a reversal with the code at the swing's centre.
     - Project row locked_dither (at most two codes) from the loop bench at every corner, and the
       logic bench's dither cases on every corner's tables (model). Lock now asserts in the update
       that enters the two-code mode, and a still dither holds its first two continuing moves for
       a second decision (doc/logic.md); the logic bench measures high less low from the lock
       update on, with and without 0.3 ps rms noise.
   * - R18
     - With the two-code mode, a rule that clears lock after 8 decisions of one sign cleared it 36
       times in 600 updates at 0.3 ps rms of sampler noise; the first cut kept lock for 80 ns with
       150 ps of error after a 3 to 5 GHz step.
     - Blocks holding lock
     - Lock clears when the code strays more than three codes from its locked centre or a slew
       starts.
     - Logic bench: each entry into lock, a 3 to 5 GHz and a 4.0 to 3.8 GHz step (lock cleared in
       15 updates), 2000 locked updates with 0.3 ps rms sampler noise on a fixed seed at every
       corner, and drift ramps of 10% over 300 updates from every end position (model). Passing. A
       hand run of the second-period ramps on the ff parameter set cleared lock 5 times a ramp
       (doc/failures/logic_second_period_drift.md).
   * - R19
     - k reset to 15 against fitted values of about 23, 29.5 and 18, so one hand-off after a preset
       moved the error from -1.58 to +3.84 ps.
     - Misses lock_time, breaks glitch-free hand-offs
     - No hand-off before k is calibrated since reset; a preset start slews first and calibrates
       after the first reversal.
     - Logic bench: presets at 0.5 T and 1.5 T and one fine code either side on each corner's
       tables, and the kept-k case (model). Passing.
   * - R20
     - clk_out's edge at the pd was 12.2 ps at tt and 18.2 ps at ss against ref's 9.0 ps, and the
       in-loop threshold sat 0.9 ps (tt) and 1.9 ps (ss) early.
     - Uses most of the static phase error at ss
     - Matched edges at both pd inputs, benched with the loop's edges.
     - pd offset bench replaying the loop's edges at each corner (schematic): the offset with the
       first cut's 15 ps fb edge is within 0.12 ps of the loop's edge. The loop bench prints the
       in-loop sampler error at tt (sampler_error_ps); the budget is 0.5 ps.
   * - R21
     - Two tt loop runs gave band 1 tap 0 fine 10 at +0.60 and -1.80 ps.
     - Unknown until found
     - A band change in the first cut opens only the tap and band latches, so a fine code sent in
       the same update is applied one update late.
     - Project row code_history (at most 0.1 ps), band 1 tap 0 fine 10 approached from both
       sides at the bench's step and at 0.5 ps: 0.009, 0.011 and 0.022 ps at tt, ss and ff on the
       balanced line, which opens the fine latches on a band change.
   * - R22
     - The line is nearly all 1-fin devices and was never run with mismatch.
     - Unknown k error at hand-offs
     - A 10-seed static run at tt and ss.
     - `make line-mismatch` at tt and ss (ten seeds, balanced line): worst hand-off error 2.27 ps
       at tt and 3.30 ps at ss, well above one fine code. The logic learns a correction to k for
       each tap boundary from a still locked dither after a hand-off (doc/logic.md); logic-bench
       case 18 crosses a boundary whose step is 5 codes off k, and the second crossing lands within
       one code (model).
   * - R23
     - A model with a linear fine step, three-point taps, built-in latency and no band blanking
       agreed only near a six-code step (an extra update of latency scored 30.8% at 6.5 codes but
       16% at 12.5).
     - Misses model_agreement at other corners
     - Tables per band, tap and fine code, latency from the transistor trace, band blanking.
     - Agreement unit tests at 6, 9.5 and 12.5 codes (over 20% for a factor-2 fine step or one more
       update of latency), and the model takes +line_tables. The model bench still fits its tables
       from its own block runs.
   * - R24
     - CI needed 418 CPU-minutes.
     - CI fails its 120 minutes on a smaller machine
     - One ngspice a bench, the line bench split, the two-run form at ss and ff.
     - .ci/run prints CPU per bench and corner. One ngspice a bench and the two-run form are built.
       The locked rows read every line figure from the bench named line, so the static and change
       parts run in that one bench (18 to 21 CPU-minutes a corner). The whole loop on the balanced
       line costs about 70 CPU-minutes of deck at tt, so ci_budget is pending.
   * - R25
     - Select lines, tap nets, thermometer lines and ref carried only their driver's 0.15 fF.
     - Optimistic delays
     - Wire loads from fan-out at the SPICE level.
     - In spice/dll_line.sp: 0.15 fF plus 0.1 fF a terminal reached, scaled with wire_scale and
       wire_spread.
   * - R26
     - The first divider stage loads rx's output differently on alternate cycles, so alternate
       clk_out periods were 250.34 and 249.66 ps at tt.
     - Degrades the converter
     - div16 from its own receiver off the reference pin.
     - Project row alternate_edge (at most 0.05 ps) from the loop bench at every corner. div16 now
       has its own receiver: 0.0006 ps in the ss short run, and 0.004 ps read from the waveform of
       a tt whole-loop run on the balanced line.

Review of the balanced-line landing
-----------------------------------

The balanced line, the loop rules and the two-run form were read again with the line's netlists,
the RTL, the model, the benches and their CPU, and the sign-off run of a clean clone. The cases
below came with short schematic runs, extra logic-bench cases and timing runs of the closed-loop
deck. Figures in the last column name their run. The line figures come from the line bench at each
corner on line commit 13acf72 (schematic), the logic figures from the logic bench (model).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R27
     - band_mux made the section's input NAND(m, holdb), so a band hold parked clk_out low and the
       first edge after the release was the sampling edge, carrying the memory of the idle tap_mux
       series nodes and fine unit gates (+1.10 ps tt, +2.62 ps ss, +0.52 ps ff).
     - Misses code_transition
     - The section's input is NOR(m, hold), with the hold flops clocked on the rising edge of m, so
       clk_out stands high during a hold and the first edge out is a falling edge.
     - Line bench, band changes at four phases: the first sampling edge after a hold is 0.021,
       0.025 and 0.012 ps outside its codes at tt, ss and ff (doc/failures/line_band_park_fine_banks.md).
   * - R28
     - One fine latch bank opened 22 to 42 ps after a tout rise, while that edge was still inside
       the fine stage (a hand-off edge 0.54 ps early at ff).
     - Misses code_transition at ff
     - The fine loads are split into an early bank (nodes n1 to n4) and a late bank (n5 to the
       output) whose latches open while the stage's output is high.
     - Line bench, hand-offs and carries at four phases: code_transition 0.021 ps at tt and 0.062 ps
       at ff (met). At ss the 4 GHz run gives 0.166 ps; the 5 GHz hand-off down gives 1.124 ps,
       from the tap select of R29, so code_transition is pending at ss.
   * - R29
     - A hand-off down moved one falling clk_out edge by +12.2 ps at ss while locked.
     - Pulse-width glitch on the track phase
     - Cause found: on a hand-off down the tap select (tq0) switches 70.8 ps after tout rises, and
       the new lower tap has already risen at 67.9 ps (doc/failures/line_falling_handoff.md). Two
       fixes are written up there, a second tap mux with a 2:1 stage or select latches clocked
       ahead of the mux; neither is built.
     - Project row falling_edge (at most 2 ps) from the line bench: 0.814 ps at tt, 0.150 ps at ff,
       22.17 ps at ss, pending. The 5 GHz hand-off down at ss also leaves four low pulses of 77.4
       to 77.7 ps against the 80 ps of code_glitch, pending at ss.
   * - R30
     - 24 decisions of one sign always slewed, and the slew stopped at the first reversal with no
       period check: 3.0 to 4.6 and 3.0 to 5.0 GHz steps relocked on two periods at tt.
     - Misses supply_jitter in that state
     - 24 decisions of one sign restart the search from band 0 tap 0. The slew is removed.
     - Logic bench case 19: the four reference steps at every table corner restart once with lol
       and relock on the cold-start period, 146 to 243 updates after the step. The same case on the
       earlier RTL relocked at 435.2 and 399.6 ps at tt.
   * - R31
     - A preset near lock never calibrated k, so it could never hand off, and the ±10% ramps then
       raised lol.
     - Normal drift asserts lol
     - PRESET_K (0x06) carries k with a valid bit. A preset with k from 8 to 40 marks k calibrated;
       without it, the first reversal after the preset enters calibration and lock waits for it.
     - Logic bench case 21: presets near lock with and without k, each followed by the ramps, hold
       lock with no lol (peak error 1.24 ps).
   * - R32
     - LOCK_CFG had no floor: loss count 0 slewed for ever, 8 dropped lock on sampler noise.
     - A register write breaks the loop
     - Clamped on write to a lock count of at least 8 and a loss count of at least 24.
     - Logic bench case 22: 0 written to both while locked reads back 8 and 24, with no restart or
       lol over a noisy run.
   * - R33
     - Over the 4 updates of the 40 ns short run a model with one more update of latency scored
       0.0%, and the latency was fitted as the best of 0, 1 and 2 added updates.
     - model_agreement says little at ss and ff
     - The model's latency comes from its own pipeline (two synchroniser flops and the line's upd
       synchroniser), with no added updates. The short run lasts one update past its first turn.
       Lock-time presets are rounded to the short side of 1.5 T, and where the line cannot reach
       1.5 T the short half-period preset starts the run.
     - tests/test_agreement.py: on the short window, from presets 2.1 to 2.9 codes late, one more
       update of latency and a fine step twice or half the fit's each give over 20%
       (doc/model.md). In the clean-clone run of 79524dc the short window gave 10.17% at ff but
       78.02% at tt and 97.23% at ss, from one decision next to the sampler threshold
       (doc/failures/loop_short_turn.md), so model_agreement is pending.
   * - R34
     - A reference step during calibration ended in cal_fail or in a wrong k (27 against 24).
     - The loop stops or hands off by a wrong step
     - After f2 the codes return to the found tap and the mean over one dither cycle must match f1
       within 2 codes, or calibration runs again. A failed calibration restarts the search once
       before cal_fail.
     - Logic bench case 23: steps at f1, at f2 and at the return, 36 runs, all lock with no
       cal_fail and k within 2 codes.
   * - R35
     - The whole loop on transistors costs 46 to 67 CPU-minutes a corner, and CI took 101 of its
       120 minutes with parts still to come.
     - CI cannot hold the specification
     - The two-run form at every corner in CI, tt included, and for the wire-doubled twin. The
       whole loop is `make loop-whole`, run once per change of the delay path or the logic.
     - .ci/run prints CPU per bench and corner; doc/failures/ci_budget.md. The loop bench still
       takes more than 30 CPU-minutes a corner (doc/failures/loop_bench_budget.md), so ci_budget
       stays pending.
   * - R36
     - The monitor cannot place its own window on the die.
     - Blocks the monitor in the product
     - The sequencer sweeps all 64 codes, and the mean-period word is m·s + n̄.
     - Not built (monitor_logic, pending).
   * - R37
     - A fine latch bank clocked at the stage's output leaves about 17 ps before the falling edge
       at 5 GHz ss.
     - Falling edge meets a half-new fine code
     - Each fine bank is clocked from the part of the stage that it loads (early and late banks,
       R28).
     - Line bench at ss: hand-offs at fine 8 and 55 at 4.0 and 5.0 GHz, with the error of every
       edge printed. The falling-edge error that remains comes from the tap select (R29).
   * - R38
     - After a 3.0 to 4.6 GHz step lock cleared about 16 updates before the 24th decision of one
       sign, so a restart from the locked state never fired.
     - R30 stays
     - The count of 24 runs at any time after a lock or a preset, whether or not lock is still
       asserted, through hand-offs, and ends only at a decision of the other sign.
     - Logic bench case 19 checks that the restart took place.
   * - R39
     - A preset carrying k tracked with hand-offs and could not leave its band.
     - The loop stalls
     - The rule of R38: a preset more than about a coarse step off meets 24 decisions of one sign
       and restarts the search.
     - Logic bench case 4: half-period presets at 3.0 GHz with and without k at every corner
       restart once and lock on the first period in 148 to 240 updates (model).
   * - R40
     - Calibration after a preset at a band end had to step its tap past the band end.
     - cal_fail on an ordinary preset
     - Before every calibration the position is re-expressed in the band that leaves three taps on
       either side, and a failed calibration restarts the search once before cal_fail.
     - Logic bench case 20: band 1 tap 0 fine 32 and band 0 tap 15 without k lock at 116 to 117
       updates with k correct.
   * - R41
     - The settling run had no transistors in it, so the loop rows could not see the sampler's
       in-loop threshold.
     - Loop rows blind to the sampler
     - The settling run is an ngspice run with the line and div16 behavioural in d_cosim beside
       the logic, and rx, the divider's receiver, out_buf and pd on transistors
       (benches/settledeck.py, doc/settle.md).
     - The loop bench names the settling run for locked, phase_error_ps and dither_codes at every
       corner. Run alone on the block data of the clean-clone run of 79524dc it locked at tt, ss
       and ff with k in the preset, phase_error_ps 0.940, 1.348 and 0.642, dither 1 code
       (doc/loop.md).
   * - R42
     - At 5 GHz ss a one-tap change must switch the tap mux while both taps are low, within 85 ps of
       the old tap's fall on a step down and from s to 100 ps on a step up. The decoded select,
       latched four stages after tout, switched 132 to 150 ps after it: a hand-off down moved a
       falling clk_out edge by 22.1 ps and left low pulses of 77.4 ps.
     - Misses code_glitch, code_transition and falling_edge at ss while locked
     - Tap t sits in row t mod 4 and column t / 4, so every one-tap step is a swap of one-hot row
       enables, latched on clkr two stages after tout. Columns load while their row is idle, every
       decode sits ahead of its latch, and every row latch drives its enable from the inverter next
       to its storage node (doc/line.md, doc/failures/line_falling_handoff.md).
     - Line bench change run: hand-offs up and down at fine 8 and 55, within a column and across
       the row crossing at taps 3 and 4, at 4 GHz at every corner and at 5 GHz at ss and ff, every
       edge judged, and the row-enable switch printed against both windows (row_start_margin_ps,
       row_end_margin_ps). Figures in doc/line.md, Results.
   * - R43
     - The row crossings 3/4, 7/8 and 11/12 changed row and column enables together and were not
       run; the four taps involved span more than the half period at 5 GHz ss.
     - A glitch at a row crossing
     - R42's row swap makes a crossing like any other one-tap step.
     - The change run's hand-offs across taps 3 and 4 at 4 and 5 GHz.
   * - R44
     - line_sync's first TSPC stage fed the window enable directly, so an upd edge near a tout edge
       could leave the enable mid-rail for half a period at every update at a fixed frequency.
     - A partial window, a code applied at a random time
     - upd passes a second regenerating flop (and an inverter) before the window is formed, which
       costs one line period. The model's line and the settling run's line take the code one edge
       later to match.
     - The line bench's upd run places upd's rising edge within 2 ps of a tout fall and judges a
       row-crossing hand-off's edges as in R42.
   * - R45
     - Once R42 is built, the falling edge of a 5 GHz ss hand-off down reaches the fine stage about
       15 ps earlier, close to where the late bank's loads settled.
     - A falling-edge error while locked
     - Both fine banks latch decoded thermometer lines on sel_latch, whose keepers are off while
       open, and the early bank opens on clkf two stages after tout. In a 5 GHz ss hand deck the
       late lines settled 33 ps before the falling edge reached n5
       (doc/failures/line_fine_bank_decode.md).
     - The change run prints the late bank's settling against the falling edge at n5
       (late_margin_ps).
   * - R46
     - The loss run counted while lock was asserted, and a locked loop follows a ramp at one code every
       three updates with every decision of one sign, so case 7's ramps restarted the search with lock
       high, at ss 4.25 and 5.0 GHz without noise and in up to four of six seeds with 0.3 ps rms
       sampler noise.
     - A search from band 0 with lock asserted
     - The loss run counts 24 decisions of one sign only while lock is clear, from every entry to
       tracking. The locked centre is widened in the direction of a run by its acted moves, up to
       six, so it follows a ramp of one code every three updates, and a hand-off is learned only from
       a dither still over three cycles (doc/logic.md, doc/failures/logic_ramp_lock.md).
     - Logic bench case 24: case 7's ramps on the tt, ss and ff tables at 3.0, 4.0 and 5.0 GHz with
       0.3 ps rms noise over six seeds, with no lock drop, lol or restart and peak locked errors of
       1.70 to 2.27 ps (model). A step now clears lock 25 updates after it against the bench's 15
       (cases 5 and 14, listed misses in signoff/pending).
   * - R47
     - With t_fine 2.4 ps the loop ended in cal_fail, and after CTRL was written 0 then 1 with t_fine
       mended it locked with cal_fail still high.
     - Lock reported with cal_fail
     - Leaving idle clears cal_fail, as the restart strobe does. An assertion in the tracking block
       fires on lock with cal_fail.
     - Logic bench case 30: lock at update 161 after the enable with STATUS cal_fail 0 and no update
       with both. tests/test_assertions.py fires the assertion under a deliberate bug.
   * - R48
     - A mutant that calibrates at the preset's own band and tap passed case 20, locking at band
       ends with no room for drift.
     - A preset locks with no room for drift
     - None needed in the logic.
     - Logic bench case 29: case 20's six presets, then case 7's ramps with their checks, all held.
   * - R49
     - The logic was one 1030-line module with no assertion, and one always_comb assigned about 45
       signals.
     - No place for the monitor sequencer, invariants checked only in the model
     - micskew_logic wires micskew_sync, micskew_registers, micskew_sequencer (sequencer and search),
       micskew_calibration, micskew_tracking and micskew_handoff, one module a file. Assertions sit
       beside the logic they guard: no code wrap and no tap jump, no band change outside the search
       and the re-expression, never cal_fail with lock, no code change while upd is high.
     - tools/logic_equiv.py proved the split equal to the single module of commit 1afb390 in Yosys
       (352 bit pairs). tests/test_assertions.py fires each assertion under its own deliberate bug
       in a copy of rtl/, and none on the clean RTL. The reset test gives 0 unknown outputs, and the
       flow on the split logic gave +146.1 ps setup, +20.2 ps hold and no route violation
       (doc/flow.md).
   * - R50
     - The README said every figure came from the schematic unless it said model, but locked,
       static_phase_error and locked_dither come from the settling run, with the line and div16
       behavioural and rx and the divider's receiver on transistors only as loads, whose delays
       enter as constants from the same bench's calibration run. power_mw is the short run's over
       updates 0 to 2, with the preset codes standing before lock asserts, and agreement_pct is
       taken at a period moved by up to half a fine step from 250 ps.
     - A reader takes settling-run figures for transistor figures
     - Every cell of the README's results table names its run and what stood in it. The period of
       the short run stands beside agreement_pct, and the whole loop's locked power (0.4180,
       0.3806 and 0.4912 mW at tt, ss and ff, ``make loop-whole``) beside the short run's.
     - Read at review (README.md, Results).
   * - R51
     - The short run's log check looked for "fatal" in lower case while Icarus prints "FATAL", so
       the wrapper's boot guards were not caught by it, and ``make loop-whole-tt`` exited 0 whatever
       the run gave.
     - A failed run reads as a run
     - The line, loop, loop deck, settling, supply and monitor benches check their logs through
       tools/logcheck.py, in any letter case. A deck's title line and its own stop ("doAnalyses:
       pause requested", seen in every passing settling run) are not read as failures. Each
       ``make loop-whole-CORNER`` ends with the verdict of tools/loop_verdict.py against the loop
       rows at wire_scale 1 and fails when signoff sim failed, a figure is missing or unparsed, or
       a figure misses. ``make loop-whole`` lets every corner finish and fails when any corner does.
     - tests/test_logcheck.py: logs holding FATAL or ERROR fail, the log of a passing settling run
       passes, a missing or empty log fails, and the loop bench's and loop deck's runs of a deck
       that prints FATAL fail, and so do the line bench's. tests/test_loop_verdict.py: figures that meet every limit pass, and
       a miss, a missing figure, a garbled file or a failed signoff sim fails. The make targets run
       there with a stand-in for signoff sim.
   * - R52
     - Latches holding one-hot row enables power up in any state, and with no row enabled tout stops,
       and with it the clock of those latches. A decoded select always chose a tap.
     - No clock after power-up or reset, so every enable ends in cal_fail
     - dll_line has a rst pin that clears row 0's latch and column latches and sets the other row
       latches through their keepers, with no clock. The decks start from zero, which also lands on
       tap 0. ref_alive will drive the same pin once it is built.
     - The line bench's reset run starts with every row and column enable off and rst high, and
       after rst falls the line gives tap 0's settled delay (doc/line.md, Results).
   * - R53
     - The line's 10-seed run gave hand-off errors up to 2.27 ps at tt and 3.30 ps at ss, and a
       ramp crosses one or two hand-offs each way, while case 7 ran on equal-step tables.
     - Lock drops while locked
     - A hand-off moves the locked centre by the step it uses, k with the learned correction of
       that boundary, and the centre that follows gated moves takes up what is left
       (doc/logic.md, Hand-off correction).
     - Logic bench case 25: case 7's ramps on tables with each seed's tap steps from
       ``make line-mismatch`` at tt and ss, 3.0, 4.0 and 5.0 GHz, with no lock drop, lol or restart.
       At tt 3.0 GHz seed 10 reached a peak locked error of 3.65 ps against 6 fine steps (listed
       miss).
   * - R54
     - At tap 15 fine 63 no hand-off is possible, so a locked centre that follows the code never
       clears and the loss count, which waits for a clear, never runs.
     - Lock asserted with the edge drifting away
     - L + 1 = 4 decisions in a row that push past a band end (tap 15 fine 63, tap 0 fine 0) clear
       lock, so the loss count runs.
     - Logic bench case 27: at the line ends the step clears lock 9 to 17 updates after it, and the
       loop raises lol and relocks after one restart. Case 26: a preset with k at band 0 tap 15
       under a -10% ramp holds lock, peak error 0.89 to 1.64 ps.
   * - R55
     - A preset with k kept its band end, and one without k changed band at its first reversal,
       outside the search.
     - A preset with no room for drift, or a band change the assertion forbids
     - The position is re-expressed in the band that leaves three taps on either side at every entry
       to tracking, at the load of a preset with k too. The band-change assertion allows only the
       search and the re-expression.
     - Logic bench cases 26 and 27: the band 0 tap 15 presets with k load at band 1 tap 5.
       tests/test_assertions.py fires the band assertion under a deliberate bug.
   * - R56
     - Between calibration and the first lock a 3.0 to 4.6 GHz step could pin the code at a band end
       with lock, lol and cal_fail low for good.
     - No recovery, or a lock on the second period
     - The loss count runs from every entry to tracking while lock is clear, with R54's rule.
     - Logic bench case 28: the step 5 and 20 updates after calibration at tt, ss and ff relocks on
       the period a cold start finds after one restart with lol.
   * - R57
     - Five recorded attempts cut benches against a CI budget read from runs beside other loads. A
       clean-clone ``.ci/run`` of commit c096a55 on a quiet 8-core machine (Intel Xeon at 2.6 GHz,
       empty HOME) took 37 minutes and 249.4 CPU-minutes, against 67 minutes and 458.8 CPU-minutes
       for the clean-clone run of 60453db with a loop deck beside it. signoff starts runs in the
       order of the rows, and the loop's wire-doubled rows stood last, so its twin would have
       started after every other run.
     - The loop's wire-doubled twin stayed out of CI
     - The README's CI figures come from a clean-clone run with nothing beside it, naming the
       machine. The locked limits list the loop's wire-doubled rows beside its base rows, so the
       twin starts with them, and the loop bench takes wire_scale 2 in CI again.
     - The clean-clone ``.ci/run`` of commit ef7d3d0 with nothing else running (AMD EPYC, 8 cores)
       took 45 minutes and 279.7 CPU-minutes and ended SIGNOFF PASS, with the twin at tt meeting
       every wire-doubled loop row, so ci_budget left the pending list (README.md,
       doc/failures/ci_budget.md). tests/test_fit.py checks that the loop bench runs at both wire
       scales.
