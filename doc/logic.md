# Loop logic

The loop logic (module `micskew_logic`, in rtl/ with one block a file) runs on lclk, the reference divided by 16, and makes one update a cycle. It reads the sampler decision `late` through two flops, searches for the coarse position one period long, calibrates k (fine codes in one coarse step), then tracks with the fine code and hands off to the tap at the ends of the fine range. Once locked it holds a two-code dither, and it learns the step of every tap boundary it hands off across. `rst_n` resets every flop asynchronously, and its release passes through a two-flop synchroniser on lclk, so the logic leaves reset at the second rising edge after `rst_n` rises and acts first at the third. The two ref_alive synchroniser flops are reset by `rst_n` directly and are also cleared by ref_alive.

## Blocks

`micskew_logic` keeps the ports and only wires its blocks together. Each file holds one module, and each block's assertions sit beside the logic they guard (see Assertions).

| file | module | contents |
|---|---|---|
| rtl/micskew_logic.sv | micskew_logic | ports and the wiring of the blocks |
| rtl/micskew_sync.sv | micskew_sync | reset, decision and ref_alive synchronisers |
| rtl/micskew_registers.sv | micskew_registers | CTRL, PRESET, PRESET_K and LOCK_CFG, and the register read |
| rtl/micskew_sequencer.sv | micskew_sequencer | state, band, tap and fine registers, the divider wait, the band search, the range shift, restarts, cal_fail and upd |
| rtl/micskew_calibration.sv | micskew_calibration | f1, f2 and the check, the mean divider, k |
| rtl/micskew_tracking.sv | micskew_tracking | fine steps and reversals (for calibration as well), lock, the locked dither, band ends, the loss count, and the lock and lol pins |
| rtl/micskew_handoff.sv | micskew_handoff | the hand-off condition and step, and the correction table with its judgement |

The sequencer holds the codes. In a calibration state it takes the next codes and count from calibration, and while tracking from tracking, and restarts, presets, the range shift and a failed calibration then override them. Calibration and tracking each tell the sequencer what they decided (a point taken, the check passed or failed, a failed calibration, the first reversal of a preset without k, a loss of lock), and the sequencer alone moves the state. The monitor sequencer is not built yet and will be one more block.

Flops, reset values and next-state functions are those of the single module of commit 1afb390. `python3 tools/logic_equiv.py 1afb390` (Yosys, both designs read with read_slang, flattened and run through async2sync) matched the 68 registers and 14 ports by name and proved all 352 of their bit pairs equivalent with equiv_simple and equiv_induct, in 191 s of CPU on the RTL of commit b2481fd. The same script with STRAY_MAX set to 4 in a copy of rtl/ left 12 of them unproven. The logic bench prints the same lines for both commits, and its case log is the same file.

## Registers

The register port is synchronous to lclk. A write takes effect at the rising edge where `reg_we` is high, and `reg_rdata` follows `reg_addr` without a clock. No write is taken before the third rising edge of lclk after `rst_n` rises, so a write driven on a falling edge must come after the second rising edge.

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0x00 | CTRL | read/write | 0 enable, 1 restart, 2 preset_load, 3 mon_enable, 4 mon_mode | 0x0001 |
| 0x01 | STATUS | read only | 0 lock, 1 lol (latched, cleared by the next lock), 2 cal_fail, 3 ref_alive, 6:4 state | |
| 0x02 | PRESET | read/write | 11:10 band, 9:6 tap, 5:0 fine | 0x0020 |
| 0x03 | CODES | read only | 11:10 band, 9:6 tap, 5:0 fine | 0x0020 |
| 0x04 | LOCK_CFG | read/write | 7:0 lock count (8 to 255), 15:8 loss count (24 to 255) | 0x1808 |
| 0x05 | CAL | read only | 5:0 k, 6 k calibrated since reset, 15:8 f1 in quarter codes | 0x000f |
| 0x06 | PRESET_K | read/write | 5:0 k, 6 valid | 0x0000 |
| 0x08 | MON_CFG | reserved | window start, vernier stride, sweeps | 0 |
| 0x09 | PERIOD_NOM | reserved | nominal period in 0.1 ps | 0 |
| 0x0a | MON_OPD | reserved | OPD code | 0 |
| 0x0b | MON_MEAN | reserved | mean-period word | 0 |
| 0x0c | MON_GAIN | reserved | vernier step in 0.01 ps | 0 |
| 0x40 to 0x7f | HIST0 to HIST63 | reserved | 8-bit hit count per vernier code | 0 |

The monitor registers have addresses but are not built yet, and they read 0. Every other unused address also reads 0.

- restart and preset_load are strobes. They act in the cycle of the write and read back as 0.
- A write to CTRL also writes enable, so a preset load is written as 0x0005 and a restart as 0x0003.
- enable = 0 holds the codes and clears lock. Setting it again clears cal_fail and restarts from the divider wait, as the restart strobe does.
- A preset load starts tracking from the PRESET codes and clears cal_fail. PRESET and PRESET_K are written before the CTRL strobe. With the valid bit set and k from 8 to 40 the load sets k and marks it calibrated, and the PRESET position is re-expressed in the band that leaves three taps on either side (see Range shift), so CODES can read another band and tap than PRESET. Otherwise it keeps k and the calibrated flag, the codes are taken as written, and calibration follows at the first reversal.
- A LOCK_CFG write below a floor stores the floor (lock count 8, loss count 24), and the register reads back what is stored.
- STATUS lock and lol read the pin values, which include ref_alive.
- lol is latched. It is set when a run of one sign restarts the search, and when the reference stops while locked, and it stays set until the next lock asserts. A restart does not clear it.
- The loss count is compared with a saturating count of decisions of one sign, so a count held at 255 never wraps back below the setting.

| state | code | meaning |
|---|---|---|
| IDLE | 0 | enable is low |
| SETTLE | 1 | 16 updates for the dividers, codes at band 0 tap 0 fine 32 |
| SEARCH | 2 | coarse search, and the search for the transition in a new band after the range shift |
| CAL_F1 | 3 | fine tracking at the found tap, f1 |
| CAL_F2 | 4 | fine tracking one tap away, f2 |
| TRACK | 5 | tracking with hand-off, lock and the locked dither |
| FAIL | 6 | cal_fail, codes held |
| CAL_CHECK | 7 | fine tracking back at the found tap, the mean compared with f1 |

## Sequencer

After reset the codes sit at band 0, tap 0, fine 32 for 16 updates while the dividers settle. The latency L from a code change to the first decision that sees it is three updates.

- **Search.** The position p = 10 band + tap moves up one coarse step every four updates. The decision is read only at the fourth update of each position, the first one that saw it. Until an early decision has been seen, the search steps whatever the decision, because a delay below half a period reads late. The search ends at the first late decision after that. After tap 15 the band steps and the tap goes to 6, so each step adds exactly one coarse step. Stepping past band 3 tap 15 sets cal_fail.
- **Range floor.** A search that would end below position 3 forgets the early decisions and goes on to the next early-to-late transition, so the loop locks on the second period with room for drift below it. This serves 5 GHz at ss, where the fixed path leaves too few taps below one period.
- **Range shift.** On every entry to tracking the position p is re-expressed in the band that leaves at least three taps on either side (band 0 below p = 13, band 1 below 23, band 2 below 33, else band 3). This is done before every calibration, whether it follows a search, a preset without k or a failed check, and at the load of a preset with k, which keeps its fine code and tracks from the new band and tap at once. Band changes happen only in the search, in these re-expressions and at a restart. A band is not exactly ten taps long on the line, so when the band changes the fine code goes to 32 and the search goes on in the new band. The first dwell reads the direction, and the tap then steps one every dwell until the decision changes sign. Calibration starts at the tap of the first late decision going up, or the tap above the first early decision going down, and at the band end when none is met.
- **Calibration.** The fine code tracks at the found tap until a dither cycle starts (a turn from rising to falling after at least two reversals), and f1 is the mean code over that whole cycle in quarter codes. The tap then steps down when f1 is below 32 and up otherwise (up from tap 0, down from tap 15), the fine code is moved by the present k, and f2 is taken the same way. f2 then stays within 8 to 55 for any k up to 23, whichever way the range shift or a band offset moved the found tap. k = |f2 - f1|, rounded. The codes then return to the found tap with fine at f1, and the mean over one more dither cycle must lie within 2 codes of f1 (CAL_CHECK). When it does, k is taken and tracking starts from the present codes. When it does not, the lock point has moved during calibration and calibration runs again from the range shift. k outside 8 to 40, a fine code held at 0 or 63 for 12 updates, a dither cycle longer than 31 updates or 120 updates without a result is a failed calibration.
- **Calibration retry.** The first failed calibration after a search, a preset or a restart starts the search again from band 0 tap 0, because a reference step during calibration can leave the lock point anywhere. The second sets cal_fail. A calibration that passes its check clears the retry. A search that steps past band 3 tap 15 sets cal_fail at once.
- **Mean division.** A sequential restoring divider gives two quotient bits an update, so each mean is ready four updates after its dither cycle closes. The calibration direction is taken at the close from the window sum (sum below 32 times the sample count), so it does not wait for the division. The step back to the found tap comes five updates after the f2 cycle closes, and the check ends five updates after its own cycle closes. Meanwhile the codes hold and the decisions are dropped.
- **Tracking.** The fine code moves one step per update in the direction of the decision (late moves it down). When it would reach 55 the tap goes up and the fine code drops by the step of that tap boundary, and when it would reach 8 the tap goes down and the fine code rises by it. The step is k until a correction has been learned for the boundary (see Hand-off correction). Codes saturate and never wrap. The L decisions after any tap move are ignored. With no calibrated k since reset no hand-off is taken, and the fine code saturates instead.
- **Locked dither.** The two-code mode starts in the update that asserts lock, which is always a reversal, and the fine code is set there to the centre of the swing between that reversal and the one before. From then on the two decisions (L - 1) after each fine move are skipped unless six acted decisions of one sign have come. A plain bang-bang loop with a latency of three updates settles in a five-step, ten-update cycle, and the two-code mode holds the code on two adjacent codes instead. The code of the lock update is already the locked one, so the dither counted from lock has no swing in it. The stored reversal codes are set to that code as well, so the dither counts as still from lock. A swing wider than five codes was still closing in, and its centre is no estimate of the lock point, so then the last two reversal codes are kept and repeated instead.
- **Held moves.** The edges of the swing are the highest and the lowest of the last four reversal codes. While locked in a still dither, a move that continues the previous move (not a reversal) from a code at or past the edge waits until three decisions of one sign in a row have seen a code at or past that edge. Skipped and held decisions count toward the three, so after a move past the edge the run carries the next move at once. A decision that disagrees is acted on as a reversal, and a held decision does not count toward the six. Moves inside the swing are not held. A still dither is one in which no two reversals of one kind over the last two cycles differ by more than one code. A drifting lock point is followed without the wait.
- **Lock.** lock is asserted at the first acted reversal after LOCK_CFG lock count updates (8) with no tap move and at least two reversals. It stays asserted through hand-offs and ramps. It clears when an acted decision asks for a code more than three codes outside the locked centre, when a code held at a band end is pushed past it (see Band ends), or when a run of one sign restarts the search. The locked centre is the span of the last three reversal codes (one whole dither cycle), widened on both sides by the largest change between reversals of one kind over the last two cycles. In the direction of a run it is widened further by the acted moves of the run, up to six, so it follows a ramp of one code every three updates. Once six acted decisions of one sign have ended the skipping, the code moves one code an update and leaves the centre, so a step clears lock four codes after that. The code asked for is the code the decision saw, moved by one step, so moves still in flight after the override are not counted. A hand-off moves the five stored reversal codes with the fine code, and the stray is not judged in the update of a hand-off, which lands on the shifted codes by construction. After a preset without k, lock waits for the calibration that the first reversal starts.
- **Band ends.** A code at a limit of its band (tap 15 with fine 63, tap 0 with fine 0) cannot follow the lock point past it. The locked dither there pushes past the limit for at most L - 1 decisions in a row, so L + 1 = 4 decisions in a row that push past it clear lock, and the loss count then runs.
- **Loss of lock.** LOCK_CFG loss count (24) decisions of one sign while lock is clear raise lol and restart the search from band 0 tap 0, fine 32, without the divider wait. The count starts at every entry to tracking (after calibration, after a preset and when lock clears) and is held at zero while lock is asserted, so a locked loop that follows a ramp never restarts. It runs on through hand-offs and ignored decisions, because after a step the hand-offs come every k updates, and it ends only at a decision of the other sign. It is not kept during a search or calibration. After a step from a still dither lock clears first, 25 updates after the step, and the restart follows 24 decisions later. The search then finds the first period again (the second where the range floor applies). A step small enough for tracking to reach the new lock point within those 24 decisions (4.0 to 3.8 GHz) relocks there without lol or a restart.
- **Hand-off correction.** Each tap boundary has its own step, learned at its hand-offs (see Hand-off correction below).
- **Preset.** A preset load starts tracking from the PRESET codes. With a usable k in PRESET_K the preset is tracked with hand-offs at once. Without one, hand-offs use k only when it has been calibrated since reset, and the first reversal starts calibration (range shift first), so a preset at band 1 tap 0 or band 0 tap 15 calibrates in the band that leaves room on both sides. A preset more than about a coarse step from the lock point meets the loss count before any reversal and restarts the search.


Several choices in these rules are ours:

- Only acted decisions count toward the six that end the skipping. Counting the skipped ones as well let the return from one overshoot fire the next, and one wrong decision started a six-code cycle (doc/failures/logic_override_cycle.md). Lock then cleared 15 updates after a 3.0 to 5.0 GHz or 4.0 to 3.8 GHz step (three updates of latency and four moves, one every three updates), against 10 updates for the 3.0 to 5.0 GHz step of case 5 with every decision counted. Since the centre follows the gated moves (below) it clears 25 updates after those steps.
- The locked centre is taken as the span of the last three reversal codes, so that one wrong decision does not move it past the codes before it. On the second period a ramp can move the lock point as fast as the gated moves follow it, so the span is widened by the recent drift between reversals and the moves in flight are left out (doc/failures/logic_second_period_drift.md). A still dither shows no drift.
- Lock waits for a reversal so that the two-code mode can start with it. Before, lock asserted at the eighth update with no tap move and the two-code mode followed at the next reversal, so the first locked updates held part of a five-code swing, and the locked_dither row read three codes from lock (doc/loop.md). The wait costs at most half a swing, and the cold starts then still locked within 124 to 166 updates at tt, as before the change.
- The held moves came from the sampler noise. With 0.3 ps rms of noise, about half a fine code, a lock point near one code makes single wrong decisions common, and each one moved the code off the pair. Holding every continuing move also made the steps clear lock later and the second-period ramps lose it, so the hold was first limited to the first two moves and to a still dither (doc/failures/logic_noise_dither.md). With one agreeing decision asked at each of those moves, two wrong decisions in a row still took the code to a fourth code on the ff tables, so the wait now sits at the edge of the swing, where it costs a step the same two updates (doc/failures/logic_noise_spread.md). A further wait past the edge made the second-period ramps lose lock.
- The hand-off correction is judged only from a still dither and against the code next to the hand-off point, because drift during the judgement would be learned as a step error, and the swing centre before the hand-off lies half a code behind the lock point that has just crossed it (doc/failures/logic_handoff_judging.md). With sampler noise a ramp looked still over two cycles often enough to be learned as a step error of up to eight codes, which the next hand-off across that boundary then put on the phase, so the dither must be still over three cycles before the hand-off and over two after it (doc/failures/logic_ramp_lock.md). A correction below two codes is not learned, so a line without mismatch keeps k at every boundary.
- The search in the new band after a range shift came from the measured tables, where a band is up to 2.4 coarse steps shorter than ten taps (doc/failures/logic_range_shift_band.md). It ends at the same taps as the slew that it replaced (doc/failures/logic_slew_calibration.md).
- A run of one sign restarts the search instead of slewing. The slew stopped at the first reversal with no period check, so a 3.0 to 4.6 or 5.0 GHz step relocked on two periods, and a preset carrying k could not leave its band (doc/failures/logic_slew_periods.md). The restart costs up to 24 + 184 + 60 + 40 updates.
- The loss count runs only while lock is clear, and the locked centre follows the gated moves of a run. With the count running while locked, the ramps of case 7 on each corner's tables with sampler noise restarted the search 31 times in 54 runs, and with a centre that only moved at reversals they still cleared lock 142 times, because a ramp that starts from a still dither looks like a step for its first 15 updates (doc/failures/logic_ramp_lock.md). A ramp and a step cannot be told apart in those updates, so a step now clears lock 10 updates later, once the override has ended the skipping.
- A code pinned at a band end would hold lock with the edge drifting away, because the centre follows the code and the loss count waits for lock to clear. L + 1 decisions past the end are the fewest that the locked dither at the end never gives.
- A preset with k is re-expressed at its load because it tracks from there at once, and a band end would leave it no room for drift. On the measured line a band is not exactly ten taps, so the re-expressed preset can start a few codes off, which tracking with hand-offs takes up.
- The calibration check costs one dither cycle and five updates at every calibration. Without it a step to 3.97 GHz as f2 started was accepted with k 27 against 24. A check that fails runs calibration again with no limit, so a lock point that keeps moving delays lock until it stops instead of setting cal_fail.

When ref_alive falls, the lock pin clears and the lol pin is asserted at once without a clock, because lclk stops with the reference. The two ref_alive synchroniser flops clear asynchronously with it and return high only two lclk edges after the reference does. Until then the logic holds in restart, clears lock_q and sets lol_q if it had been locked, and the pins are gated so that lock cannot pulse and lol cannot drop during those edges. The whole start-up then runs again.

## Hand-off correction

A hand-off moves the fine code by the step of the tap boundary it crosses, and the line's mismatch makes that step differ from k by up to about four codes. The logic therefore keeps a signed correction to k for each of the 15 tap boundaries of the band, and learns it from the hand-offs across that boundary. Boundary b lies between taps b and b + 1.

| register | bits | content |
|---|---|---|
| adjust_q[0] to adjust_q[14] | 5 each, signed | correction of boundary b in fine codes, -16 to 15 |
| k_up_q | 6 | step of the boundary above the tap, k plus its correction, limited to 8 to 40 |
| k_down_q | 6 | the same for the boundary below the tap |
| learn_armed_q | 1 | a hand-off waits for its judgement |
| learn_up_q | 1 | direction of that hand-off |
| learn_boundary_q | 4 | its boundary |
| learn_expect_q | 7 | lock point the shift predicts, in half codes |

The table is cleared when k is calibrated and at a preset load, so every boundary starts at k.

- **Use.** A hand-off up from tap t lowers the fine code by k_up_q and a hand-off down raises it by k_down_q, so the code lands inside 15 to 48 and never reaches a hand-off point. The five stored reversal codes move by the same step, so the locked centre moves with the fine code and the stray is not judged in the update of the hand-off. The two steps are registered and lag the tap, k and the table by one update. Three decisions are ignored after every tap move, calibration and preset, so the lag matters only for a hand-off in the update after a correction is written. That needs the code to run from the landing point to a hand-off point and sit still there within the 64 updates of the judgement, and that hand-off would then use the step from before the write.
- **Arming.** A hand-off is judged only when it fires while locked from a dither that is still over three cycles, which means at least three reversals at the old tap and the last five reversal codes alternating between two values. The lock point is then taken to be the code next to the hand-off point (54 going up, 9 going down), moved by the shift.
- **Judgement.** Within 64 updates of the hand-off, at the first acted reversal that is at least the third since the move and whose last two cycles are still (each of the last three pairs of reversals of one kind within one code), the centre of the last swing is compared with that estimate. When they differ by two codes or more, the difference, rounded to whole codes away from zero, is added to the correction of the boundary with the sign that would have made the shift right, and the sum is limited to -16 to 15.
- **Dropping.** Another tap move, a calibration, a preset or a restart drops a judgement that has not been made.


## Assertions

Immediate assertions in clocked blocks guard the loop's invariants. They sit in `ifndef SYNTHESIS` blocks, and read_slang defines SYNTHESIS, so the flow and the synthesis lint never see them. `make rtl` reads them once more with `read_slang --no-synthesis-define`, Verilator lints them with the rest, and Icarus runs them. A reset that is still unknown before rst_n first falls is not judged.

| assertion | block | judged | message after `micskew assertion:` |
|---|---|---|---|
| codes never wrap | sequencer | fine 63 to 0 or 0 to 63, tap 15 to 0 or 0 to 15, between two updates that both calibrate or track | code wrapped |
| the tap never jumps | sequencer | a tap change of more than one between two tracking updates | tap jumped |
| no band change outside the search | sequencer | a band change into any state but SEARCH or SETTLE, except at a preset load, whose re-expression may change it | band changed |
| never lock with cal_fail | tracking | lock_q and cal_fail_q both set | lock asserted with cal_fail |
| no code change while upd is high | sequencer | after a cycle with a code change, the codes at the rising edge against those at the falling edge before it | codes changed |

The range shift before calibration changes the band only when it enters the search in the new band, so it passes the band assertion as part of the search.

A firing assertion prints `ERROR: file:line: micskew assertion: ...` with Icarus. The logic bench passes its output through tools/logic_failures.py, which adds one failure for each such line and prints `check failed: RTL assertions: N fired`, and signoff also takes an ERROR line as a failed run. No assertion fired in the logic bench, the reset test, or three model_top runs (a cold start, a preset and a line too short to lock), on the RTL of commit b2481fd.

tests/test_assertions.py shows each assertion firing. It copies rtl/ to a temporary folder, applies one patch of tests/mutants/ (each a deliberate test bug), and runs tests/assert_tb.sv in Icarus, which drives micskew_logic against a delay counted in fine codes (100 + 15 per tap + the fine code, a period of 280) instead of the model. The unchanged RTL must print no assertion in any scenario, and each scenario must reach the state it is there for.

| mutant | scenario | assertion that fires |
|---|---|---|
| fine_wrap: the upward fine step no longer saturates | preset with k at band 3 tap 15 fine 60, every decision early | code wrapped from tap 15 fine 63 to tap 15 fine 0 |
| tap_jump: a hand-off up moves the tap by two | preset with k at band 0 tap 10 fine 50, every decision early | tap jumped from 10 to 12 |
| band_in_tracking: tracking takes the band of the range shift | preset with k at band 0 tap 12 fine 50, every decision early | band changed from 0 to 1 |
| cal_fail_kept: leaving idle keeps cal_fail | every decision late until cal_fail, then the delay, CTRL written 0 and 1 | lock asserted with cal_fail |
| code_on_falling_edge: the fine register takes the falling edge | cold start against the delay | codes changed while upd was high |

`python3 -m pytest -q tests/test_assertions.py` ran its 18 tests (the ten runs above, one that every patch has its run, six on the failure count of the bench and one on the equivalence script's refusal of an unknown commit) in 0.6 s on commit 58dd790.

## Code update

Codes change at a rising lclk edge and hold for the whole cycle. upd is high for the lclk low phase after every cycle in which a code changed, and also after reset, because the line latches still hold the codes from before the reset. upd is the registered change flag gated by the low phase of lclk, which cannot glitch because the flag only moves while lclk is high. The line synchronises upd to its own clock and opens all its code latches once per pulse.

## Model

The loop model that closes the RTL in Icarus, its table files and its plusargs are described in doc/model.md (SystemVerilog model).

## Logic bench

`make -s logic-bench` lints and compiles the RTL (`make rtl`, into build/rtl/), runs the reset test and then tb/logic_tb.sv, which closes the loop around the model in Icarus. It prints `failures`, `cal_fail_flagged` and `reset_unknown_outputs`, and a line for every check that fails. `failures` includes every RTL assertion that fired (see Assertions). Each case and check is written to build/logic/logic_cases.log. On the vvp command line, `+case=N` runs a single case and `+trace` adds one line an update to the log, with the codes, the decision, lock, the five stored reversal codes and the hand-off under judgement, read from the tracking and hand-off blocks. The bench exits non-zero only when it could not run to the end, and a missing or garbled table file stops it.

Cases 1 to 10 use the parametric line (tt 100/12/0.8, ff 70/8/0.5 and ss 150/18/1.3 for t_fixed, t_coarse and t_fine in ps) at 4 GHz unless they say otherwise. Cases 11 to 19, 22 and 23 use the line tables in tests/cases/line_tables/{tt,ss,ff}.txt with four reference cycles of band blanking and the default latency. The tables there now are interim ones, built by tools/line_tables.py from the first-cut line's model bench at each corner, and the line's static bench will replace them. A case that locks checks that cal_fail never rose, that the lock is on the expected period, and that the mean error while locked is within two fine steps.

| case | what it shows | checks |
|---|---|---|
| 1 cold starts | 3.0 to 5.0 GHz in 0.25 GHz steps at tt and ff lock within 375 updates and hold lock (R1) | 18 starts |
| 2 lock position sweep | with t_coarse 4.5 ps and t_fine 0.3 ps the lock point is placed at each of positions 1 to 45. From 3 up each locks at exactly that position (R2), and at 1 and 2 the search passes the transition and, since the second period lies beyond this short line, sets cal_fail (R16) | 45 starts |
| 3 preset 6 codes | presets 6.5 codes early and late, carrying k 15, lock within 20 updates with no tap move (R3) | 2 presets |
| 4 half-period presets | presets half a period long and short at 3.0 GHz and tt, ff, ss, with no k and with k = t_coarse / t_fine rounded, restart the search once and lock at one period within 375 updates (R3) | 12 presets |
| 5 reference step | after lock at 3.0 GHz the reference steps to 5.0 GHz, lock clears within 15 updates, lol is asserted, the search restarts once and the loop relocks on the first period within 375 updates (R18) | 1 step |
| 6 lock point sweep | the fixed delay steps in 0.1 fine codes across one coarse step at tt and ss, with no cal_fail and k within 2 codes of t_coarse / t_fine (R4) | 289 starts |
| 7 drift ramps | after lock from end positions 1 to 15, all delays ramp to +10%, to -10% and back over 1200 updates, and lock holds without a restart, with the error within 6 fine steps (R11); positions 1 and 2 lock on the second period | 15 ramps |
| 8 stopped reference | with the reference stopped, lock clears and lol is asserted within 25 ns while lclk is still, the search restarts when it returns, and the pins do not pulse on the return (R12) | 1 stop |
| 9 preset k | with k 20 on the line, k reads 15 and uncalibrated after reset, and a preset start with no k takes no hand-off above fine 55, calibrates at its first reversal before lock and finds k 18 to 22. A preset with no k after a cold start hands off by the calibrated k before its first reversal (R19) | 2 presets |
| 10 calibration cannot succeed | t_fine of 0.25 ps (k = 48), 2.4 ps (k = 5) and a line shorter than one period at 3.0 GHz set cal_fail and never lock; `cal_fail_flagged` is 1 when all three do | 3 starts |
| 11 table cold starts | 3.0 to 5.0 GHz in 0.25 GHz steps on each corner's tables, as measured and with band b moved by +1.5 b and -1.5 b mean coarse steps, lock within 375 updates and hold lock; on the second period where band 0 tap 2 fine 32 is already a period long (R15) | 81 starts |
| 12 range floor | 5 GHz on the ss tables locks on the second period with at least three taps below the lock tap (R16) | 1 start |
| 13 locked dither | at 3.0, 4.0 and 5.0 GHz on each corner's tables the fine code stays on two adjacent codes over 300 locked updates, counted from 20 updates after lock (R17) | 9 starts |
| 14 lock entries and steps | on the tt tables lock rises only after 8 updates with no tap move and is followed by the two-code dither, from a cold start, a kept-k preset 6 codes late, a half-period preset (one restart, then calibration) and a 4.0 to 3.8 GHz step; that step and a 3.0 to 5.0 GHz step clear lock within 15 updates (R18) | 5 entries, 2 steps |
| 15 sampler noise | 2000 locked updates at 4 GHz with 0.3 ps rms sampler noise (seeds 7, 8 and 9) hold lock at every corner (R18), with the fine code high less low at most 2 | 3 runs |
| 16 table presets | presets at 0.5 T and 1.5 T at 3.0 GHz and one fine code either side, with no k and with the tables' mean k, lock within 375 updates on the period a cold start finds, on each corner's tables (R19) | 36 presets |
| 17 dither from lock | from the update that asserts lock, over 300 updates, the fine code high less low is at most 1 without noise (3.0, 4.0 and 5.0 GHz) and at most 2 with 0.3 ps rms sampler noise (4 GHz, seeds 21, 22 and 23), with lock held and no tap move, on each corner's tables (R17) | 18 starts |
| 18 hand-off correction | at 4 GHz on each corner's tables, the period is ramped so that the lock point crosses the tap boundary away from the calibration taps up, down and up again (0.1 fine codes an update, a tenth of that within six codes of a hand-off point, held for 80 updates after each crossing). With the tables as measured every crossing shifts the fine code by exactly k and nothing is learned. With that boundary's step moved by +5 and by -5 fine codes, the first crossing shifts by k, and the second and third shift within one code of the step and hold lock (R22) | 9 starts, 27 crossings |
| 19 reference steps | after lock, 3.0 to 4.6, 3.0 to 5.0, 5.0 to 3.0 and 4.0 to 3.8 GHz steps on each corner's tables relock within 375 updates on the period a cold start finds, by tracking or after at most one restart (R30, R38, R46) | 12 steps |
| 20 band-end presets | with no k, presets at band 1 tap 0 fine 32 with the lock point at position 9.5, and at band 0 tap 15 fine 32 with it at 15.5, lock within 375 updates with k within 2 codes, at tt, ff and ss (R40) | 6 presets |
| 21 preset and ramps | presets 6 codes either side of the lock point at tap 10, with no k and with k 15, lock (with k within 20 updates and no tap move) and then hold lock through the ramps of case 7 with no lol and no restart (R31) | 4 presets |
| 22 LOCK_CFG floors | 0 written to LOCK_CFG while locked at 4 GHz on the tt tables reads back 0x1808, and 2000 updates with 0.3 ps rms sampler noise (seed 31) give no lol, no tap move and no restart (R32) | 1 run |
| 23 steps during calibration | steps from 4.0 to 3.8, 3.97, 4.03 and 4.2 GHz twelve updates into f1, as f2 starts and as the codes return to the found tap, on each corner's tables, lock with no cal_fail and k within 2 codes of the step between the calibration taps at the new period (R34) | 36 steps |

In case 18 the step of a crossing is the difference between the lock codes of the two taps at the period of the crossing, interpolated in the fine table. The tap step is moved with `move_tap_step` of the line model (doc/model.md), on the side of the boundary away from the lock tap, so that calibration and the lock point do not change. Each crossing also prints where the code lands against the lock code of the new tap. That figure also holds the distance of the lock point from the hand-off code when the hand-off fired, up to about one code, so it is not checked.

The reset test (tb/reset_tb.sv) drives every register address with reset held and no clock edge, with lclk high and low, then releases reset while `late` is still unknown and runs 80 updates with a seeded random decision. `reset_unknown_outputs` counts the output ports that were unknown at any of these points.

Some presets cannot be placed where the case asks:

- In case 4 at ss the shortest delay is above half a period at 3.0 GHz, so the short preset starts at band 0 tap 0, and at ff the longest delay is 1.38 periods, so the long preset starts at band 3 tap 15.
- In case 16 at ss the shortest delay (179.5 ps) is above 0.5 T, so the three short presets are band 0 tap 0 fine 0, 0 and 1.

Cases 2, 3, 4, 5, 7, 9, 14 and 16 changed with the rules. The range floor moved positions 1 and 2 of cases 2 and 7 to the second period. A preset without k now calibrates before lock, so case 3 carries k to keep its 20-update lock, and case 9 checks the calibration that follows the first reversal. A loss of lock restarts the search, so case 5 checks one restart and the first period, case 14 the restart of its half-period preset, and cases 4 and 16 the period a cold start finds (before, a 1.5 T preset that read early could lock on the second period). Cases 4 and 16 also run each preset with k.

A restart is counted when the state enters SEARCH other than for the search after a range shift.


### Fault

tests/faults/logic_band_step.patch makes the search enter the next band at tap 10 instead of tap 6, in rtl/micskew_sequencer.sv. The fault runs `make -s logic-case CASE=2`, the lock position sweep alone, which must print `logic-case: case 2 failed`. signoff judges a fault only against a check that passes without it, and the whole bench keeps its listed misses (below), so the fault is aimed at the case that exercises the band change. On a copy of the merged tree (`git archive`, the patch, `make rtl`) case 2 gave 30 failures in 4 CPU-s, and 0 on the clean copy. `make logic-case` fails when CASE is not set or the case ran no check. The whole bench gave 64 failures with the patch on commit 1210ebc: 30 in the lock position sweep, 12 in the half-period presets, 10 in the cold starts, 2 in the table cold starts and 10 in the reference steps, the six misses of that commit among them.

### Results

Logic bench, model, all cases as above, on the split RTL of commit 1210ebc, whose bench output is that of the single module of commit 1afb390. `make -s logic-bench` took 78 s of CPU with the lint and compile:

| figure | value |
|---|---|
| failures | 6 of 1472 checks (4 of 1675 once cases 24 to 30 joined, below) |
| cal_fail_flagged | 1 |
| reset_unknown_outputs | 0 |

The six failures were checks written for the rules before commit 1afb390, and none is a limit of the specification:

- Cases 5 and 14 ask for lock to clear within 15 updates of the 3.0 to 5.0 GHz step and of the 4.0 to 3.8 GHz step. It clears after 25 updates in all three, because the locked centre now follows the gated moves of a run (doc/failures/logic_ramp_lock.md).
- Case 19 asked for a restart with lol after each step. After the 4.0 to 3.8 GHz step at tt, ss and ff the code is tracked to the new lock point within the 24 decisions that the loss count now waits for after lock clears, so the loop relocks there on the first period at 51, 46 and 48 updates, with no lol and no restart. Design review R46 names that outcome, so the check now asks for at most one restart, and the period check of the case stands.

The three checks of cases 5 and 14 stay in the bench as listed misses (signoff/pending). A ramp at the rate of the gated moves and a step give the same decisions until the override ends the skipping, so a centre that follows such a ramp cannot tell a step before then, and lock clears 3 + 6 x 3 updates plus the stray margin after a step. No attempt was made beyond the rule of doc/failures/logic_ramp_lock.md.

On the RTL of commit ef7d3d0 the same bench gave 0 failures. Besides those six, only these figures moved: the relock after the steps of cases 5, 14 and 19 that restart the search comes 25 to 30 updates later, the 4.0 to 3.8 GHz step of case 14 relocks 105 updates sooner, and the first crossings of case 18 with a step error no longer clear lock.

Before the held moves moved to the edge of the swing, three noise runs failed with their fine code spread over four codes and lock held (case 15 at ff, case 17 seed 22 at tt and ff). doc/failures/logic_noise_spread.md gives the cause, the three attempts and the seed runs that show the margin left.

| case | result |
|---|---|
| cold starts | lock at 149 to 191 updates at tt and 178 to 233 at ff |
| lock position sweep | positions 3 to 45 lock at their own position by update 291, positions 1 and 2 pass their transition and set cal_fail |
| preset 6 codes | lock at 18 updates either side with k 15, no tap move |
| half-period presets | each of the 12 restarts the search once and locks at one period, at 197 updates at tt, 239 to 240 at ff and 148 to 151 at ss, with or without k |
| reference step | lock cleared 25 updates after the step, one restart, relock at 180 updates on the first period (200.0 ps) |
| lock point sweep | 150 points at tt and 139 at ss, no cal_fail, every k within 2 codes |
| drift ramps | lock held from every end position, peak error 1.22 ps from positions 3 to 15 and 1.63 ps from positions 1 and 2 on the second period |
| stopped reference | lock cleared 20.6 ns after the stop, relock at 162 updates |
| preset k | with no k, no hand-off up to fine 62, calibration at update 18 and lock at 119 with k 20. With the kept k, a hand-off of exactly 20 codes before calibration |
| calibration cannot succeed | all three flagged, no lock |
| table cold starts | all 81 lock, at 141 to 206 updates on the tt tables, 151 to 237 on ss and 152 to 251 on ff |
| range floor | ss 5 GHz locks at band 0 tap 11 on the second period at update 186 |
| locked dither | two adjacent codes at all nine points |
| lock entries and steps | all five entries followed by the two-code dither, the two steps cleared lock 25 updates after the step. The 4.0 to 3.8 GHz step relocked by tracking 45 updates after it, and the 3.0 to 5.0 GHz step relocked after one restart at 171 updates |
| sampler noise | no lock drop and no lol in 2000 updates at tt, ss and ff, fine code high less low 2 at every corner, peak error 0.77 ps |
| table presets | all 36 lock at one period, at 200 to 215 updates on the tt tables, 146 to 167 on ss and 240 to 248 on ff |
| dither from lock | high less low 1 at all nine points without noise. With noise 2 in eight runs and 1 in one (seed 23 at ff), no tap move and no lock drop |
| hand-off correction | see below |
| reference steps | the nine steps to and from 3.0 GHz restart once with lol and relock on the period a cold start finds, 173 to 270 updates after the step. The three 4.0 to 3.8 GHz steps relock by tracking on the first period, 46 to 51 updates after the step, with no lol and no restart |
| band-end presets | all six lock at 116 or 117 updates, position 10 fine 24 to 26 and position 16 fine 24 to 26, k 15, 16 and 13 at tt, ff and ss |
| preset and ramps | with k, lock at 17 and 18 updates with no tap move, without k at 100 and 106 after calibration. No lock drop or lol in any of the four ramps, peak error 1.24 ps |
| LOCK_CFG floors | reads back 0x1808 after the write of 0, no lol, no tap move and no restart in 2000 noisy updates |
| steps during calibration | all 36 lock with no cal_fail and k within 2 codes, at 82 to 234 updates. The check ran calibration again in 20 and the search ran again in 7 |

Case 18 gave these shifts on the boundary next to the lock tap (band 0 taps 7 and 8 at tt, band 0 taps 3 and 4 at ss, band 1 taps 6 and 7 at ff), as the shift less the step in fine codes. They are the same as before the held moves changed, except at the first ff crossing, where the step read 18.28 codes instead of 18.29:

| corner | k | step as measured, crossings 1, 2, 3 | step +5 codes, crossings 1, 2, 3 | step -5 codes, crossings 1, 2, 3 |
|---|---|---|---|---|
| tt | 24 | +0.23, +0.03, +0.23 | -4.82, -0.03, +0.18 | +5.29, -0.91, -0.71 |
| ss | 30 | -0.08, -0.08, -0.08 | -5.11, +0.89, +0.89 | +5.01, -0.99, -0.99 |
| ff | 18 | -0.28, -0.54, -0.29 | -5.33, +0.42, +0.67 | +4.76, -0.50, -0.24 |

- With the tables as measured, nothing was learned and every crossing shifted by exactly k.
- With a step error, the first crossing learned 5 or 6 codes (-6 or -5 for the shorter step). The second and third crossings held lock at every corner.
- No crossing cleared lock. Before the locked centre followed the gated moves (commit ef7d3d0), the first crossing cleared lock and relocked in five of the six runs with a step error, because the code then strayed more than three codes from the locked centre.
- Calibration stepped down at every corner, so every run crossed up first and the step error was always put above the lock tap. The bench's other branch, with the error below the lock tap, was not used.
- Where the code landed against the lock code of the new tap was within 0.72 to 1.48 codes on the line as measured, and within 0.04 to 1.94 codes on the second and third crossings with a step error.

Case 7 from positions 1 and 2 failed with lock cleared 19 times in each ramp before the locked centre was widened. The three attempts and the margin left are in doc/failures/logic_second_period_drift.md. The attempts at the held moves, with the margin left against sampler noise, are in doc/failures/logic_noise_dither.md.

### Layout

The flow was run once on the split RTL (`bash flow/run.sh` as the flow bench runs it, on commit 1210ebc, routed and extracted layout, doc/flow.md) with OpenROAD on two cores, and took 1,053 s of CPU.

| figure | value | library |
|---|---|---|
| setup slack | +146.1 ps | slow (worst), on the path from ref_alive to `reg_rdata[1]` |
| hold slack | +20.2 ps | fast (worst), from `reset_meta` to `reset_n` |
| detailed-route violations | 0 | |
| power | 0.296 mW | typical, 250 MHz |
| flops | 320 | |
| cell area | 562.2 µm² | standard cells besides fill and tap |

The run before, on the single module before commit 1afb390 (`signoff sim signoff/micskew.toml flow`, 2,599 s of CPU), gave +145.3 ps of setup slack, +19.7 ps of hold slack, 0 violations, 0.258 mW, 317 flops and 524.3 µm². The band-end count adds two flops, and the centre that follows the gated moves, the re-expression of a preset with k and the longer stillness tests of the hand-off judgement add the rest of the logic. A run on an earlier RTL failed setup by 257.2 ps at the slow library before the hand-off steps were registered (doc/failures/logic_handoff_timing.md).

## Drift, band-end and step cases

Cases 24 to 30 of tb/logic_tb.sv take the loop through slow drift, to the ends of the code range and through reference steps, at the points where the design review found gaps (R46 to R48, R53 to R56). They use the model, table files and plusargs of cases 1 to 23, the parametric lines of cases 1 to 10 (tt 100/12/0.8, ff 70/8/0.5, ss 150/18/1.3) and the interim tables in tests/cases/line_tables. A point of these cases that fails a check also prints a `miss:` line on the bench output with the case number, the point and its figures, so `grep '^miss:'` lists the misses. Its failed checks count in `failures` like any other.

| case | what it shows | runs |
|---|---|---|
| 24 ramps with noise | case 7's ramps (+10%, to -10% and back over 1200 updates) after a cold-start lock on the tt, ss and ff tables at 3.0, 4.0 and 5.0 GHz, with 0.3 ps rms sampler noise on seeds 41 to 46. Each corner and frequency must show no lock drop, no lol and no restart over its six seeds, and a peak locked error below 6 fine steps of its table, the bound of case 7 (R46) | 54 |
| 25 ramps on the mismatch steps | the same ramps without noise on the line bench's nominal tables at tt and ss, and on the ten mismatch tables of each corner, at 3.0, 4.0 and 5.0 GHz. The nominal table and the ten seeds are judged as separate points with the checks of case 24 (R53) | 66 |
| 26 band-end preset with k under a ramp | on case 20's line with the lock point at position 15.5, a preset at band 0 tap 15 fine 32 carrying k (t_coarse / t_fine, rounded), then every delay ramped down by 10% over 300 updates and held 100 more. The codes, lock and phase error are logged every 25 updates. Lock must hold with no lol and no restart, and the locked error must stay below 6 fine steps (R54, R55) | 3 |
| 27 steps at the code limits | a preset carrying k locks within three codes of a limit (band 0 tap 15 and band 3 tap 15 with the lock point at fine 60.5, band 0 tap 0 with it at fine 2.5) on the fewest whole periods at 4 GHz that leave 60 ps of fixed delay. The period then steps by +4% at the upper limits and -4% at the lower, which asks for 10 ps a period past the limit. Lock must clear and lol must be asserted, and the loop must relock within 375 updates with no cal_fail and a mean locked error within two fine steps (R54) | 9 |
| 28 step after calibration | on each corner's tables at 3.0 GHz, a step to 4.6 GHz 20 updates and 5 updates after CAL_CHECK hands over to tracking must relock within 375 updates on the period a cold start finds, with the checks of case 19 (R56) | 6 |
| 29 band-end presets under ramps | case 20's six presets without k, then the ramps of case 7 with its checks (R48) | 6 |
| 30 cal_fail and an enable cycle | with t_fine 2.4 ps the loop ends in cal_fail. t_fine then goes back to 0.8 ps and CTRL is written 0, then 1. The loop must lock within 375 updates with STATUS lock 1 and cal_fail 0, never show lock with cal_fail, and calibrate k within 2 codes of 15 (R47) | 1 |

Some choices in these cases:

- In case 27 the points at band 3 tap 15 and band 0 tap 0 are the ends of the line, which no re-expression can move. Band 0 tap 15 is a limit only while a preset with k skips the re-expression (R55). Once it does not, that preset tracks in band 1 and the point becomes an ordinary step.
- In case 28 lock followed the hand-over to tracking by 10 updates on all three tables, so the step 20 updates after it comes while locked. The step after 5 updates falls in the window before the first lock that R56 describes.
- The period a cold start finds is the first, except at ss 4.6 GHz, where the range floor puts it on the second.

### Mismatch tables

The line-mismatch run holds ten seeds of the whole line at the lock codes of the nominal tables, and prints each seed's 15 coarse steps of band 0 (section cells 1 to 15, tap to tap). Every band drives the same tapped section after its segments, so the same cells set the tap steps of every band. tools/mismatch_tables.py therefore writes, for each seed, the nominal tables with every band's taps spaced by that seed's steps from the band's own tap 0. Band starts, the fine table and the latency record stay nominal, because the run does not measure the segment cells or the fine stage per seed. The tap mux's own mismatch is not in the steps. The tool also writes the nominal tables, so that case 25 can separate the effect of the steps from that of the ramp. A log with a missing, garbled, repeated or short seed line, or with no closing line of the run, stops the tool (tests/test_mismatch_tables.py).

The 22 files in tests/cases/mismatch_tables (tt_nominal.txt, tt_seed1.txt to tt_seed10.txt and the same for ss) were made as follows, and each file's header gives the command:

1. The nominal tables came from the clean-clone CI run of commit ef7d3d0 (build/signoff/micskew/spec/line/{tt,ss}/line_tables.txt, schematic). They were copied to build/sim-line-CORNER/spec/line/CORNER/ so that `make line-mismatch` did not run the line bench again.
2. `make line-mismatch` ran on the same commit (schematic, one ngspice at a time). The steps were read from the wire_scale 1 command.log at each corner.
3. `python3 tools/mismatch_tables.py --corner CORNER --nominal build/sim-line-CORNER/spec/line/CORNER/line_tables.txt --log build/line-mismatch-CORNER/spec/line/CORNER/command.log --run ... --out-dir tests/cases/mismatch_tables` wrote the files.

| figure, from that run (schematic) | tt | ss |
|---|---|---|
| lock codes of the seeds | band 0 tap 12 fine 29 | band 0 tap 5 fine 39 |
| mean coarse step of band 0, nominal table | 10.69 ps | 14.59 ps |
| mean coarse step over the seeds | 10.66 ps | 14.55 ps |
| standard deviation of the steps | 0.436 ps | 0.630 ps |
| smallest and largest step | 9.53 to 11.87 ps | 13.01 to 16.32 ps |
| hand-off error, worst at the lock tap | 1.419 ps | 1.615 ps |
| hand-off error, worst at any tap | 1.928 ps | 2.696 ps |
| mean fine step, nominal table | 0.550 ps | 0.791 ps |

`make line-mismatch` took 1,211 CPU-s (20.2 CPU-minutes) and 10.5 minutes, because the rule also runs the ten seeds at wire_scale 2. The wire_scale 1 seeds took 331 CPU-s at tt and 295 CPU-s at ss (cpu_seconds of each run), and the wire_scale 2 seeds 299 and 281 CPU-s. The wire_scale 2 steps are not used. The run has no ff corner, so case 25 has no ff point.

Case 25 runs all ten seeds at all three frequencies, because its 66 runs take about 30 CPU-s and the whole bench then stays near 2.3 CPU-minutes. It runs without sampler noise so that its misses come from the line and the logic alone, and case 24 covers the noise.

### Results

`make -s logic-bench` on the merged tree (split RTL of commit 28c5f20 with cases 24 to 30, model) gave failures 4 of 1675 checks, cal_fail_flagged 1 and reset_unknown_outputs 0, with no RTL or model assertion fired. Three are the step checks of cases 5 and 14 (above). The fourth is case 25 on the tt mismatch tables at 3.0 GHz, where seed 10 reached a peak locked error of 3.65 ps (6.6 fine steps) against 6 fine steps (3.30 ps). The other nine seeds there stayed within 2.54 ps, and the run was not probed further. Every run of cases 24 and 25 held lock with no lol and no restart.

| case 24, six seeds with 0.3 ps rms noise | 3.0 GHz | 4.0 GHz | 5.0 GHz |
|---|---|---|---|
| tt, peak locked error | 2.16 ps | 1.80 ps | 2.27 ps |
| ss | 2.15 ps | 1.76 ps | 2.09 ps |
| ff | 2.08 ps | 1.75 ps | 1.70 ps |

| case 25, peak locked error | 3.0 GHz | 4.0 GHz | 5.0 GHz |
|---|---|---|---|
| tt nominal table | 1.93 ps | 1.63 ps | 1.84 ps |
| tt, ten seeds | 3.65 ps (miss) | 2.48 ps | 2.57 ps |
| ss nominal table | 2.68 ps | 1.44 ps | 1.69 ps |
| ss, ten seeds | 3.27 ps | 3.39 ps | 2.85 ps |

- Case 26 held lock through the -10% ramp at every corner. The preset with k at band 0 tap 15 loaded at band 1 tap 5, locked at update 18 or 19, and the peak locked error was 1.20, 1.64 and 0.89 ps (tt, ss, ff).
- Case 27 at the line ends (band 3 tap 15 and band 0 tap 0) cleared lock 9 to 17 updates after the step, with the code pinned at fine 63 or 0, then raised lol, restarted once and relocked 148 to 241 updates after the step. At band 0 tap 15 the preset loaded at band 1 tap 6, so the step was tracked: lock cleared 32 to 34 updates after it and relocked 46 to 58 updates after it with no lol, on the same period. The check for lol at that point was dropped, since the point is no longer a limit.
- Case 28 relocked on the period a cold start finds after every step, 143 to 237 updates after it, each time through one restart with lol.
- Case 29 locked every preset and held lock through the ramps.
- Case 30 locked 161 updates after the enable with STATUS lock 1 and cal_fail 0, and never showed lock with cal_fail.

The model bench at ss (`signoff sim signoff/micskew.toml model --corner ss`, on the merged tree of commit 63b545f, block runs on the schematic, lock time from the model) gave lock_time_us 0.924 at wire_scale 1 and 0.7693 at wire_scale 2, the figures of the clean-clone CI run of ef7d3d0 on the single module, with fit_t_fine_ps 0.7923 and fit_t_coarse_ps 14.59. Its block runs took 269 and 241 CPU-s.

### Results on the rules before commit 1afb390


`make logic-bench` at commit 11bcdb2 (model, RTL as at ef7d3d0) gave failures 82, that is 42 of its 1678 checks and 40 model assertions, all of the assertions in case 30. cal_fail_flagged was 1 and reset_unknown_outputs 0. Cases 1 to 23 had no failure. The make target took 135.6 CPU-s on one thread, with the lint, compile and reset test, on the 8-core machine of this run with little else running. The bench as it was before cases 24 to 30 took 74.4 CPU-s of vvp on the same machine, so the new cases add about 62 CPU-s. The 3.3 CPU-minutes of the `logic` bench in CI came from a loaded machine, so about 6 CPU-minutes there is an estimate from the same ratio.

The figures below are from that whole-bench run. A single case run with `+case=N` starts at another simulation time, and its noisy runs can give other counts (case 24 alone gave 3 lol and 4 restarts at tt 3.0 GHz, against 4 and 6 in the whole bench). The whole bench gives the same log on every run.

Case 24 missed at every corner and frequency:

| corner | GHz | lock drops | lol | restarts | peak locked error |
|---|---|---|---|---|---|
| tt | 3.0 | 33 | 4 | 6 | 2.16 ps (3.6 fine steps) |
| tt | 4.0 | 7 | 1 | 2 | 4.53 ps (7.7) |
| tt | 5.0 | 6 | 2 | 3 | 2.27 ps (3.8) |
| ss | 3.0 | 18 | 1 | 1 | 2.65 ps (4.1) |
| ss | 4.0 | 2 | 1 | 2 | 2.06 ps (3.2) |
| ss | 5.0 | 14 | 2 | 3 | 2.70 ps (4.2) |
| ff | 3.0 | 17 | 5 | 8 | 3.32 ps (5.9) |
| ff | 4.0 | 7 | 2 | 3 | 5.86 ps (10.4) |
| ff | 5.0 | 12 | 3 | 5 | 2.78 ps (4.9) |

Every run locked before its ramps. The counts are totals over the six seeds.

Case 25, with the nominal table as one run and the ten seeds as totals:

| corner | GHz | nominal: drops, lol, restarts, peak | ten seeds: drops, lol, restarts, peak | result |
|---|---|---|---|---|
| tt | 3.0 | 0, 0, 0, 1.93 ps | 20, 2, 4, 3.65 ps (6.6 fine steps) | seeds miss |
| tt | 4.0 | 0, 0, 0, 1.63 ps | 3, 1, 2, 2.48 ps | seeds miss |
| tt | 5.0 | 1, 1, 2, 1.84 ps | 10, 8, 14, 2.57 ps | both miss |
| ss | 3.0 | 1, 1, 1, 2.68 ps | 9, 2, 3, 3.40 ps | both miss |
| ss | 4.0 | 0, 0, 0, 1.44 ps | 2, 2, 4, 3.39 ps | seeds miss |
| ss | 5.0 | 1, 0, 0, 1.71 ps | 3, 3, 4, 2.85 ps | both miss |

At tt 3.0 and 4.0 GHz and ss 4.0 GHz the nominal line held lock and the mismatch seeds did not, which is the hand-off error of R53. Where the nominal line also missed, the ramp alone already restarted the search (R46).

Case 26 missed at tt and ff. The code reached fine 63 at band 0 tap 15 about 225 updates into the ramp at tt and 150 at ff, and lock held there with the locked error within 2.17 ps (tt) and 1.66 ps (ff) until the loss run, which this RTL counts while locked, restarted the search. The search then relocked in band 1 (at tt by the end of the hold, at ff not yet). At ss the code ended at fine 61 with lock held, no restart and a peak error of 1.64 ps.

Case 27 met every check. Lock cleared 25 or 26 updates after the step (17 at ss band 3 tap 15), always through a restart by the loss run, and the loop relocked 132 to 226 updates after the step. While lock still held, the error reached the whole step, 10.25 to 39.35 ps (10 ps a period).

Case 28 met every check. Every step restarted the search once with lol and relocked 143 to 210 updates after it, on the first period at tt and ff and on the second at ss.

Case 29 met every check. The presets locked in band 0 at tap 10 and band 1 at tap 6, and held lock through the ramps with peak errors of 1.23 ps (tt), 0.91 ps (ff) and 2.14 ps (ss).

Case 30 missed. cal_fail was set after 600 updates with t_fine 2.4 ps. After the enable cycle the loop locked at update 161 with k 15, but STATUS read cal_fail 1, all 40 locked updates that the case ran showed lock with cal_fail, and the model's assertion fired 40 times.
