# Loop logic

The loop logic (rtl/micskew_logic.sv, module `micskew_logic`) runs on lclk, the reference divided by 16, and makes one update a cycle. It reads the sampler decision `late` through two flops, searches for the coarse position one period long, calibrates k (fine codes in one coarse step), then tracks with the fine code and hands off to the tap at the ends of the fine range. Once locked it holds a two-code dither, and it learns the step of every tap boundary it hands off across. Every flop is reset asynchronously by `rst_n`, and the two ref_alive synchroniser flops are also cleared by ref_alive.

## Registers

The register port is synchronous to lclk. A write takes effect at the rising edge where `reg_we` is high, and `reg_rdata` follows `reg_addr` without a clock.

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0x00 | CTRL | read/write | 0 enable, 1 restart, 2 preset_load, 3 mon_enable, 4 mon_mode | 0x0001 |
| 0x01 | STATUS | read only | 0 lock, 1 lol (latched, cleared by the next lock), 2 cal_fail, 3 ref_alive, 6:4 state | |
| 0x02 | PRESET | read/write | 11:10 band, 9:6 tap, 5:0 fine | 0x0020 |
| 0x03 | CODES | read only | 11:10 band, 9:6 tap, 5:0 fine | 0x0020 |
| 0x04 | LOCK_CFG | read/write | 7:0 lock count, 15:8 loss count | 0x1808 |
| 0x05 | CAL | read only | 5:0 k, 6 k calibrated since reset, 15:8 f1 in quarter codes | 0x000f |
| 0x08 | MON_CFG | reserved | window start, vernier stride, sweeps | 0 |
| 0x09 | PERIOD_NOM | reserved | nominal period in 0.1 ps | 0 |
| 0x0a | MON_OPD | reserved | OPD code | 0 |
| 0x0b | MON_MEAN | reserved | mean-period word | 0 |
| 0x0c | MON_GAIN | reserved | vernier step in 0.01 ps | 0 |
| 0x40 to 0x7f | HIST0 to HIST63 | reserved | 8-bit hit count per vernier code | 0 |

The monitor registers have addresses but are not built yet, and they read 0. Every other unused address also reads 0.

- restart and preset_load are strobes. They act in the cycle of the write and read back as 0.
- A write to CTRL also writes enable, so a preset load is written as 0x0005 and a restart as 0x0003.
- enable = 0 holds the codes and clears lock. Setting it again restarts from the divider wait.
- A preset load starts tracking from the PRESET codes and clears cal_fail. It keeps k and the calibrated flag.
- STATUS lock and lol read the pin values, which include ref_alive.
- lol is latched. It is set when a slew starts, and when the reference stops while locked, and it stays set until the next lock asserts. A restart does not clear it.
- The loss count is compared with a saturating count of decisions of one sign, so a count held at 255 never wraps back below the setting.

| state | code | meaning |
|---|---|---|
| IDLE | 0 | enable is low |
| SETTLE | 1 | 16 updates for the dividers, codes at band 0 tap 0 fine 32 |
| SEARCH | 2 | coarse search |
| CAL_F1 | 3 | fine tracking at the found tap, f1 |
| CAL_F2 | 4 | fine tracking one tap away, f2 |
| TRACK | 5 | tracking with hand-off, lock and the locked dither |
| FAIL | 6 | cal_fail, codes held |
| SLEW | 7 | one tap every four updates until the first decision of the other sign |

## Sequencer

After reset the codes sit at band 0, tap 0, fine 32 for 16 updates while the dividers settle. The latency L from a code change to the first decision that sees it is three updates.

- **Search.** The position p = 10 band + tap moves up one coarse step every four updates. The decision is read only at the fourth update of each position, the first one that saw it. Until an early decision has been seen, the search steps whatever the decision, because a delay below half a period reads late. The search ends at the first late decision after that. After tap 15 the band steps and the tap goes to 6, so each step adds exactly one coarse step. Stepping past band 3 tap 15 sets cal_fail.
- **Range floor.** A search that would end below position 3 forgets the early decisions and goes on to the next early-to-late transition, so the loop locks on the second period with room for drift below it. This serves 5 GHz at ss, where the fixed path leaves too few taps below one period.
- **Range shift.** Before calibration, p is re-expressed in the band that leaves at least three taps on either side (band 0 below p = 13, band 1 below 23, band 2 below 33, else band 3). A band is not exactly ten taps long on the line, so when the band changes the logic reads one decision at the new tap and slews toward the transition before it calibrates (see Slew).
- **Calibration.** The fine code tracks at the found tap until a dither cycle starts (a turn from rising to falling after at least two reversals), and f1 is the mean code over that whole cycle in quarter codes. The tap then steps down when f1 is below 32 and up otherwise (up from tap 0, down from tap 15), the fine code is moved by the present k, and f2 is taken the same way. f2 then stays within 8 to 55 for any k up to 23, whichever way the range shift or a band offset moved the found tap. The codes return to the found tap with fine at f1, and k = |f2 - f1|, rounded. k outside 8 to 40, a fine code held at 0 or 63 for 12 updates, a dither cycle longer than 31 updates or 120 updates without a result sets cal_fail.
- **Mean division.** A sequential restoring divider gives two quotient bits an update, so each mean is ready four updates after its dither cycle closes. The calibration direction is taken at the close from the window sum (sum below 32 times the sample count), so it does not wait for the division. The step back to the found tap comes five updates after the f2 cycle closes, and meanwhile the codes hold and the decisions are dropped.
- **Tracking.** The fine code moves one step per update in the direction of the decision (late moves it down). When it would reach 55 the tap goes up and the fine code drops by the step of that tap boundary, and when it would reach 8 the tap goes down and the fine code rises by it. The step is k until a correction has been learned for the boundary (see Hand-off correction). Codes saturate and never wrap. The L decisions after any tap move are ignored. With no calibrated k since reset no hand-off is taken, and the fine code saturates instead.
- **Locked dither.** The two-code mode starts in the update that asserts lock, which is always a reversal, and the fine code is set there to the centre of the swing between that reversal and the one before. From then on the two decisions (L - 1) after each fine move are skipped unless six acted decisions of one sign have come. A plain bang-bang loop with a latency of three updates settles in a five-step, ten-update cycle, and the two-code mode holds the code on two adjacent codes instead. The code of the lock update is already the locked one, so the dither counted from lock has no swing in it.
- **Held moves.** While locked in a still dither, the first two moves that continue the previous move (not a reversal) each wait for the next decision, and are made only if it agrees. A decision that disagrees is acted on as a reversal, and a held decision does not count toward the six. A still dither is one in which no two reversals of one kind over the last two cycles differ by more than one code. A drifting lock point is followed without the wait.
- **Lock.** lock is asserted at the first acted reversal after LOCK_CFG lock count updates (8) with no tap move and at least two reversals. It stays asserted through hand-offs. It clears when an acted decision asks for a code more than three codes outside the locked centre, or when a slew starts. The locked centre is the span of the last three reversal codes (one whole dither cycle), widened on both sides by the largest change between reversals of one kind over the last two cycles. The code asked for is the code the decision saw, moved by one step, so moves still in flight after the override are not counted. A hand-off moves the five stored reversal codes with the fine code, and the stray is not judged in the update of a hand-off, which lands on the shifted codes by construction. Lock never clears on a count of decisions.
- **Loss of lock.** After LOCK_CFG loss count (24) decisions of one sign, lol is asserted, lock clears and the tap slews in the direction of the decisions.
- **Slew.** The tap steps one every four updates and the fourth decision is read. The slew ends at the first decision of the other sign. With k calibrated, tracking resumes there with the fine code k / 2 back toward the previous tap, because the lock point lies within one coarse step behind the reversal. With no calibrated k, or after a range shift, calibration follows at the tap that puts the lock point inside the fine range (slewing up, the tap below when the fine code is under 32, and slewing down, the tap above when it is 32 or more). A slew that meets the end of its band restarts the search, except after a range shift, where it calibrates at the band end.
- **Hand-off correction.** The logic keeps a signed 5-bit correction to k for each of the 15 tap boundaries of the band, cleared when k is calibrated and at a preset load. A hand-off across boundary b (between taps b and b + 1) shifts the fine code by k plus the correction of b, limited to 8 to 40, so the code lands inside 15 to 48 and never reaches a hand-off point. The two steps next to the tap are registered and lag the tap, k and the table by one update. Three decisions are ignored after every tap move, calibration and preset, so the lag matters only for a hand-off in the update after a correction is written. That needs the code to run from the landing point to a hand-off point and sit still there within the 64 updates of the judgement, and that hand-off would then use the step from before the write. A hand-off is judged when it fires while locked from a still dither (three reversals at the old tap, the last two of each kind equal). The lock point is then taken to be the code next to the hand-off point (54 going up, 9 going down), moved by the shift. Within 64 updates of the hand-off, at the first reversal that is at least the third since the move and whose swing is still (the last two reversals of its kind within one code), the centre of the last swing is compared with that estimate. When they differ by two codes or more, the difference, rounded to whole codes, is added to the correction of b with the sign that would have made the shift right. Another tap move, a slew or a restart drops the judgement.
- **Preset.** A preset load starts tracking from the PRESET codes. With k calibrated since reset, hand-offs use that k. Without it, a preset near the lock point locks with the fine code alone, and one that is further off slews after 24 decisions of one sign and calibrates after the first reversal.

Several choices in these rules are ours:

- Only acted decisions count toward the six that end the skipping. Counting the skipped ones as well let the return from one overshoot fire the next, and one wrong decision started a six-code cycle (doc/failures/logic_override_cycle.md). Lock now clears 15 updates after a 3.0 to 5.0 GHz or 4.0 to 3.8 GHz step (three updates of latency and four moves, one every three updates), against 10 updates for the 3.0 to 5.0 GHz step of case 5 with every decision counted.
- The locked centre is taken as the span of the last three reversal codes, so that one wrong decision does not move it past the codes before it. On the second period a ramp can move the lock point as fast as the gated moves follow it, so the span is widened by the recent drift between reversals and the moves in flight are left out (doc/failures/logic_second_period_drift.md). A still dither shows no drift, so a step from it clears lock after the same four codes.
- Lock waits for a reversal so that the two-code mode can start with it. Before, lock asserted at the eighth update with no tap move and the two-code mode followed at the next reversal, so the first locked updates held part of a five-code swing, and the locked_dither row read three codes from lock (doc/loop.md). The wait costs at most half a swing, and the cold starts still lock within the same 124 to 166 updates at tt.
- The held moves came from the sampler noise. With 0.3 ps rms of noise, about half a fine code, a lock point near one code makes single wrong decisions common, and each one moved the code off the pair. Holding every continuing move also made the steps clear lock later and the second-period ramps lose it, so the hold is limited to the first two moves and to a still dither (doc/failures/logic_noise_dither.md).
- The hand-off correction is judged only from a still dither and against the code next to the hand-off point, because drift during the judgement would be learned as a step error, and the swing centre before the hand-off lies half a code behind the lock point that has just crossed it (doc/failures/logic_handoff_judging.md). A correction below two codes is not learned, so a line without mismatch keeps k at every boundary.
- The slew after a range shift, and the choice of calibration tap at a slew reversal, came from the measured tables, where a band is up to 2.4 coarse steps shorter than ten taps (doc/failures/logic_range_shift_band.md, doc/failures/logic_slew_calibration.md).

When ref_alive falls, the lock pin clears and the lol pin is asserted at once without a clock, because lclk stops with the reference. The two ref_alive synchroniser flops clear asynchronously with it and return high only two lclk edges after the reference does. Until then the logic holds in restart, clears lock_q and sets lol_q if it had been locked, and the pins are gated so that lock cannot pulse and lol cannot drop during those edges. The whole start-up then runs again.

## Code update

Codes change at a rising lclk edge and hold for the whole cycle. upd is high for the lclk low phase after every cycle in which a code changed, and also after reset, because the line latches still hold the codes from before the reset. upd is the registered change flag gated by the low phase of lclk, which cannot glitch because the flag only moves while lclk is high. The line synchronises upd to its own clock and opens all its code latches once per pulse.

## Model

The loop model that closes the RTL in Icarus, its table files and its plusargs are described in doc/model.md (SystemVerilog model).

## Logic bench

`make -s logic-bench` lints and compiles the RTL (`make rtl`, into build/rtl/), runs the reset test and then tb/logic_tb.sv, which closes the loop around the model in Icarus. It prints `failures`, `cal_fail_flagged` and `reset_unknown_outputs`, and a line for every check that fails. Each case and check is written to build/logic/logic_cases.log. On the vvp command line, `+case=N` runs a single case and `+trace` adds one line an update to the log, with the codes, the decision, lock, the five stored reversal codes and the hand-off under judgement. The bench exits non-zero only when it could not run to the end, and a missing or garbled table file stops it.

Cases 1 to 10 use the parametric line (tt 100/12/0.8, ff 70/8/0.5 and ss 150/18/1.3 for t_fixed, t_coarse and t_fine in ps) at 4 GHz unless they say otherwise. Cases 11 to 18 use the line tables in tests/cases/line_tables/{tt,ss,ff}.txt with four reference cycles of band blanking and the default latency. The tables there now are interim ones, built by tools/line_tables.py from the first-cut line's model bench at each corner, and the line's static bench will replace them. A case that locks checks that cal_fail never rose, that the lock is on the expected period, and that the mean error while locked is within two fine steps.

| case | what it shows | checks |
|---|---|---|
| 1 cold starts | 3.0 to 5.0 GHz in 0.25 GHz steps at tt and ff lock within 375 updates and hold lock (R1) | 18 starts |
| 2 lock position sweep | with t_coarse 4.5 ps and t_fine 0.3 ps the lock point is placed at each of positions 1 to 45. From 3 up each locks at exactly that position (R2), and at 1 and 2 the search passes the transition and, since the second period lies beyond this short line, sets cal_fail (R16) | 45 starts |
| 3 preset 6 codes | presets 6.5 codes early and late lock within 20 updates with no tap move (R3) | 2 presets |
| 4 half-period presets | presets half a period long and short at 3.0 GHz and tt, ff, ss lock at one period within 375 updates (R3) | 6 presets |
| 5 reference step | after lock at 3.0 GHz the reference steps to 5.0 GHz, lock clears within 15 updates, lol is asserted, and the loop relocks on a whole number of periods (R18) | 1 step |
| 6 lock point sweep | the fixed delay steps in 0.1 fine codes across one coarse step at tt and ss, with no cal_fail and k within 2 codes of t_coarse / t_fine (R4) | 289 starts |
| 7 drift ramps | after lock from end positions 1 to 15, all delays ramp to +10%, to -10% and back over 1200 updates, and lock holds without a restart, with the error within 6 fine steps (R11); positions 1 and 2 lock on the second period | 15 ramps |
| 8 stopped reference | with the reference stopped, lock clears and lol is asserted within 25 ns while lclk is still, the search restarts when it returns, and the pins do not pulse on the return (R12) | 1 stop |
| 9 preset k | with k 20 on the line, k reads 15 and uncalibrated after reset and a preset start takes no hand-off above fine 55, while a preset after a cold start hands off by the calibrated k (R19) | 2 presets |
| 10 calibration cannot succeed | t_fine of 0.25 ps (k = 48), 2.4 ps (k = 5) and a line shorter than one period at 3.0 GHz set cal_fail and never lock; `cal_fail_flagged` is 1 when all three do | 3 starts |
| 11 table cold starts | 3.0 to 5.0 GHz in 0.25 GHz steps on each corner's tables, as measured and with band b moved by +1.5 b and -1.5 b mean coarse steps, lock within 375 updates and hold lock; on the second period where band 0 tap 2 fine 32 is already a period long (R15) | 81 starts |
| 12 range floor | 5 GHz on the ss tables locks on the second period with at least three taps below the lock tap (R16) | 1 start |
| 13 locked dither | at 3.0, 4.0 and 5.0 GHz on each corner's tables the fine code stays on two adjacent codes over 300 locked updates, counted from 20 updates after lock (R17) | 9 starts |
| 14 lock entries and steps | on the tt tables lock rises only after 8 updates with no tap move and is followed by the two-code dither, from a cold start, a kept-k preset 6 codes late, a half-period preset (slew then calibration) and a 4.0 to 3.8 GHz step; that step and a 3.0 to 5.0 GHz step clear lock within 15 updates (R18) | 5 entries, 2 steps |
| 15 sampler noise | 2000 locked updates at 4 GHz with 0.3 ps rms sampler noise (seeds 7, 8 and 9) hold lock at every corner (R18), with the fine code high less low at most 2 | 3 runs |
| 16 table presets | presets at 0.5 T and 1.5 T at 3.0 GHz and one fine code either side, with no calibrated k, lock within 375 updates on each corner's tables (R19) | 18 presets |
| 17 dither from lock | from the update that asserts lock, over 300 updates, the fine code high less low is at most 1 without noise (3.0, 4.0 and 5.0 GHz) and at most 2 with 0.3 ps rms sampler noise (4 GHz, seeds 21, 22 and 23), with lock held and no tap move, on each corner's tables (R17) | 18 starts |
| 18 hand-off correction | at 4 GHz on each corner's tables, the period is ramped so that the lock point crosses the tap boundary away from the calibration taps up, down and up again (0.1 fine codes an update, a tenth of that within six codes of a hand-off point, held for 80 updates after each crossing). With the tables as measured every crossing shifts the fine code by exactly k and nothing is learned. With that boundary's step moved by +5 and by -5 fine codes, the first crossing shifts by k, and the second and third shift within one code of the step and hold lock (R22) | 9 starts, 27 crossings |

In case 18 the step of a crossing is the difference between the lock codes of the two taps at the period of the crossing, interpolated in the fine table. The tap step is moved with `move_tap_step` of the line model (doc/model.md), on the side of the boundary away from the lock tap, so that calibration and the lock point do not change. Each crossing also prints where the code lands against the lock code of the new tap. That figure also holds the distance of the lock point from the hand-off code when the hand-off fired, up to about one code, so it is not checked.

The reset test (tb/reset_tb.sv) drives every register address with reset held and no clock edge, with lclk high and low, then releases reset while `late` is still unknown and runs 80 updates with a seeded random decision. `reset_unknown_outputs` counts the output ports that were unknown at any of these points.

Some presets cannot be placed where the case asks:

- In case 4 at ss the shortest delay is above half a period at 3.0 GHz, so the short preset starts at band 0 tap 0, and at ff the longest delay is 1.38 periods, so the long preset starts at band 3 tap 15.
- In case 16 at ss the shortest delay (179.5 ps) is above 0.5 T, so the three short presets are band 0 tap 0 fine 0, 0 and 1.

Cases 2, 5, 7 and 9 changed with the rules. The range floor moved positions 1 and 2 of cases 2 and 7 to the second period, a loss of lock now slews instead of restarting the search, so the 3.0 to 5.0 GHz step of case 5 relocks on the second period (400 ps), and a preset start with no calibrated k no longer hands off, which case 9 used to check with k 15.

### Results

Logic bench, model, all cases as above, on the RTL with the lock at a reversal, the held moves and the hand-off correction. `make -s logic-bench` took 67.2 s of CPU with the lint and compile, and `signoff sim signoff/micskew.toml logic --out build/sim-logic` 84.5 s with the flow running beside it, with the same figures:

| figure | value |
|---|---|
| failures | 0 of 1117 checks |
| cal_fail_flagged | 1 |
| reset_unknown_outputs | 0 |

| case | result |
|---|---|
| cold starts | lock at 124 to 166 updates at tt and 153 to 208 at ff |
| lock position sweep | positions 3 to 45 lock at their own position by update 266, positions 1 and 2 pass their transition and set cal_fail |
| preset 6 codes | lock at 18 updates either side, no tap move |
| half-period presets | lock at 117 to 254 updates, with one restart in four of the six |
| reference step | lock cleared 15 updates after the step, relock at 58 updates on the second period (399.2 ps) |
| lock point sweep | 150 points at tt and 139 at ss, no cal_fail, every k within 2 codes |
| drift ramps | lock held from every end position, peak error 1.22 ps from positions 3 to 15 and 1.63 ps from positions 1 and 2 on the second period |
| stopped reference | lock cleared 20.5 ns after the stop, relock at 137 updates |
| preset k | no hand-off up to fine 62 with k uncalibrated, a hand-off of exactly 20 codes with k 20 |
| calibration cannot succeed | all three flagged, no lock |
| table cold starts | all 81 lock, at 116 to 178 updates on the tt tables, 126 to 201 on ss and 127 to 223 on ff |
| range floor | ss 5 GHz locks at band 0 tap 11 on the second period at update 161 |
| locked dither | two adjacent codes at all nine points |
| lock entries and steps | all five entries followed by the two-code dither, the three steps cleared lock 15 updates after the step |
| sampler noise | no lock drop in 2000 updates at tt, ss and ff, fine code high less low 2 at every corner, peak error 0.77 ps |
| table presets | all 18 lock at one period, at 146 to 277 updates |
| dither from lock | high less low 1 at all nine points without noise, 2 in all nine noise runs, no tap move and no lock drop |
| hand-off correction | see below |

Case 18 gave these shifts of the fine code on the boundary next to the lock tap (band 0 taps 7 and 8 at tt, band 0 taps 3 and 4 at ss, band 1 taps 6 and 7 at ff), as the shift less the step in fine codes.

| corner | k | step as measured, crossings 1, 2, 3 | step +5 codes, crossings 1, 2, 3 | step -5 codes, crossings 1, 2, 3 |
|---|---|---|---|---|
| tt | 24 | +0.23, +0.03, +0.23 | -4.82, -0.03, +0.18 | +5.29, -0.91, -0.71 |
| ss | 30 | -0.08, -0.08, -0.08 | -5.11, +0.89, +0.89 | +5.01, -0.99, -0.99 |
| ff | 18 | -0.29, -0.54, -0.29 | -5.33, +0.42, +0.67 | +4.76, -0.50, -0.24 |

- With the tables as measured, nothing was learned and every crossing shifted by exactly k.
- With a step error, the first crossing learned 5 or 6 codes (-6 or -5 for the shorter step). The second and third crossings held lock at every corner.
- The first crossing cleared lock and relocked in five of the six runs with a step error, because the code then strays more than three codes from the locked centre.
- Calibration stepped down at every corner, so every run crossed up first and the step error was always put above the lock tap. The bench's other branch, with the error below the lock tap, was not used.
- Where the code landed against the lock code of the new tap was within 0.69 to 1.51 codes on the line as measured, and within 0.04 to 1.94 codes on the second and third crossings with a step error.

Case 7 from positions 1 and 2 failed with lock cleared 19 times in each ramp before the locked centre was widened. The three attempts and the margin left are in doc/failures/logic_second_period_drift.md. The attempts at the held moves, with the margin left against sampler noise, are in doc/failures/logic_noise_dither.md.

### Layout

The flow was run once on this RTL (`bash flow/run.sh`, as the flow bench runs it, routed and extracted layout, doc/flow.md) and took 1,567 s of CPU.

| figure | value | library |
|---|---|---|
| setup slack | +97.7 ps | slow (worst), on the path from ref_alive to `reg_rdata` |
| hold slack | +19.1 ps | fast (worst) |
| detailed-route violations | 0 | |
| power | 0.254 mW | typical, 250 MHz |
| flops | 300 | |
| cell area | 526.8 µm² | |

The same flow on the RTL before the lock at a reversal, the held moves and the hand-off correction (commit e7634f4) gave +61.1 ps of setup slack, +19.4 ps of hold slack, 0 violations, 0.177 mW, 201 flops and 371.4 µm². The correction table (75 flops), its registered steps (12) and the hand-off under judgement (13) add 100 flops, the held-move flag adds one and the two-code flag went, so the correction is most of the added 0.077 mW and 155 µm². A first run failed setup by 257.2 ps at the slow library before the steps were registered (doc/failures/logic_handoff_timing.md).
