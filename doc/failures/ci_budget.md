# CI above its budget

CI must finish within 45 minutes and 240 CPU-minutes on 8 cores. The whole closed loop on
transistors at tt is the critical path, because it runs as one ngspice process and the faults
only start once every bench has finished.

## Attempt 1: one simulator a bench and the two-run form

Every bench was cut to one ngspice at a time, the decks with XSPICE devices set
`.options xtrtol=7`, and the loop at ss and ff went to the two-run form. The clean-clone run on
commit 1103de4 (first-cut line, 661 devices in the loop deck) took 66 minutes and 401.2
CPU-minutes of benches, with 465 s of faults after them. The line bench (134 CPU-minutes over
three corners) and the tt whole loop (58) were most of it.

## Attempt 2: one line bench by parts, one block run, a deck that stops on lock

- The line bench measures the static delays by parts with the codes held and checks the sum
  against whole-line settings, and runs the code changes at four phases in 17 ns, all in the bench
  named line because the locked rows read every line figure from it (doc/line.md).
- The loop and model benches measure the line in one block run, and the 30 sampler seeds run
  once (doc/loop.md).
- The whole-loop deck stops two updates after a whole locked dither cycle instead of running a
  fixed 144 ns (doc/failures/loop_tt_no_dither_cycle.md).

The balanced line went in at the same time, with 925 devices against 539, so every bench that
holds the line costs about 1.7 times as much a time step. The clean-clone run on commit 2c4de21
took 101 minutes and 407.7 CPU-minutes of benches:

| bench | tt | ss | ff | wire_scale 2 |
|---|---|---|---|---|
| line | 21.3 | 19.9 | 22.7 | refused |
| loop | 90.3 | 39.4 | 42.4 | refused |
| model | 9.7 | 9.4 | 11.4 | 10.2, 9.1, 10.7 |
| monitor | 13.0 | 11.8 | 15.6 | 12.3 at tt |
| supply | | 13.8 | | 16.0 at ss |
| flow, logic | 27.2, 1.6 | | | |

The faults took 585 s after the benches, and the run ended SIGNOFF OPEN.

The line bench fell from 134 to 64 CPU-minutes over three corners. The loop bench at ss and ff
rose from 29 and 32 to 39 and 42 CPU-minutes (the 40 ns short run alone takes 23 to 25), the
supply bench from 4.3 to 13.8 at ss (it now starts measuring at 2 ns, after the balanced line's
latches have loaded the codes), and the tt whole loop to 90.3 CPU-minutes (4402 s the 128 ns deck). The step cap cannot be raised:
at 2.5 ps the loop deck moved the clock by 2.1 ps and changed a decision (doc/loop.md).

What is left is a lighter loop deck or a shorter whole run at tt, and a cheaper short run at ss
and ff. The row stays pending (ci_budget).

## Attempt 3: the two-run form at every corner

The tt whole loop left CI and became `make loop-whole`. Every corner, and the wire-doubled twin at
tt, now runs the two-run form: a settling run in ngspice with the line and div16 behavioural (about
7 CPU-minutes) and a short run on the whole transistor deck through the update after its first
turn. The loop and model benches measure the blocks on band 0 alone, with `.options klu`. The line
bench now also runs at wire_scale 2 at every corner, for the wire-doubled stretch rows.

The clean-clone run of commit 79524dc ran with three whole-loop decks beside it for its first 75
minutes, so its CPU figures are high by up to about a third against a quiet machine. CPU minutes
of one bench at one corner (from each bench's cpu_seconds):

| bench | tt | ss | ff | wire_scale 2 |
|---|---|---|---|---|
| line | 31.3 | 34.8 | 33.5 | tt, ss, ff not finished when read |
| loop (stopped before its settling run) | 57.7 | 52.0 | 56.6 | tt not finished when read |
| settling run, run alone after the fix | 6.9 | 7.2 | 6.9 | |
| model | 10.7 | 11.4 | 12.9 | not finished when read |
| monitor | 14.9 | 15.0 | | |
| supply | | 18.5 | | not finished when read |
| logic | 3.3 | | | |

The loop bench is the critical path. Its short run alone took 39 to 44 CPU-minutes: the deck now
holds about 1130 devices (the line grew from 925 to 1003 with the band park and the late fine
bank), and the logic takes the preset two lclk cycles later behind its reset synchroniser, so the
short run lasts 60 to 64 ns. The sampler's 30 seeds and the loaded ramp take about 5.5 minutes.

Counting the wire-doubled runs at the single-run figures above, the whole sign-off comes to about
660 CPU-minutes, so about 85 minutes on 8 cores before the faults, against 60 minutes and 420
CPU-minutes. The parts still to come add about 80 CPU-minutes by estimate: ref_alive about 2 a
corner (a small leaf, 60 ns with the reference stopped and restarted), the jitter estimate about 10
a corner, the model-moving circuit fault about 12 a corner on the model bench, and the line fault
about 5 a corner on a short line deck.

What is left:

- A shorter short run. 28 of its 60 ns pass before the first move (reset synchroniser, three
  register writes, three ignored decisions), all on the full deck.
- The sampler's seeds on one deck instead of thirty.
- The line bench at 31 to 35 CPU-minutes, which the 5 GHz hand-offs at ss and the late bank raised.

ci_budget stays pending.

In that run signoff started the wire-doubled twins only after every base corner, at 61 to 77
minutes, and the loop bench's twin at tt had not started at 82 minutes. On a quiet machine it would
start at about 50 minutes and end at about 105, with the faults after it, too close to CI's 120
minutes. The loop bench therefore refuses wire_scale 2 again in CI, with a failure that names this
note, and the wire-doubled loop rows stay without a figure (pending wire2). The tt twin was run once outside CI on the line and logic before this landing (doc/loop.md,
commit fa539c9: agreement 9.77%, phase_error_ps 1.136, power 0.522 mW).

## Attempt 4: a shorter short run, a lighter model bench, and shorter waits in the other benches

No circuit, logic or limit changed. Each bench was cut where it waited or read more than its
figures need:

- The loop bench's short run clocks the logic through its reset release and three register
  writes while lclk first stands low, so the preset stands on the line before the first update
  and the short run lasts 40 ns instead of 60 to 64 (doc/loop.md). Its period is placed between two
  fine codes, which also met model_agreement at every corner.
- The model bench no longer measures the sampler, which moved lock_time by at most one update.
- The line bench raises upd one period sooner after carries, hand-offs and steps, holds fine codes
  that change only bit 2 for one period, and starts the tap and lock runs earlier
  (doc/failures/linebench_cpu_budget.md).
- The monitor bench makes one placement run instead of three, and the supply bench measures from
  1.25 ns with one edge a static run and a 2 ps cap on its ripple run (doc/monitor.md,
  doc/supply.md).

CPU minutes of one bench at one corner, each from the bench's cpu_seconds. The after figures are
`signoff sim` runs made side by side with other benches and three whole-loop decks (load average 7
to 9 on 8 cores). The before figures of the loop and model benches are from the clean-clone run of
79524dc, the others from runs of 0309428 made on the same loaded machine as the after runs:

| bench | before | after | plan |
|---|---|---|---|
| loop, tt and ss | 64.5, 59.0 | 53.7, 51.1 | 30 |
| model, tt and ss | 10.7, 11.4 | 11.8, 10.4 | 8 |
| line, tt and ss | 32.4, 34.7 | 30.7, 33.3 | 18 |
| monitor, tt | 16.2 | 14.1 | about 10 |
| supply, ss | 19.4 | 12.1 | 5 |

The line bench's devices times simulated time fell by 10% at tt and 12% at ss, more than its CPU
shows, because the machine was busier for the later runs.

Counting each bench where the rows ask for it (line and model six times, loop three, monitor four,
supply twice) at these loaded figures, with flow and logic at 30, the sign-off comes to about 530
CPU-minutes without the loop's wire-doubled twin and about 580 with it. signoff starts the
wire-doubled runs after every base run, so the loop's twin at tt would start at about an hour and
end near 110 minutes, with the faults after it, too close to CI's 120. The loop bench therefore
still refuses wire_scale 2 in CI. The twin was run once outside CI on the bench of this attempt, in
50.3 CPU-minutes, and met every wire-doubled loop row at tt (doc/loop.md).

The plan is not met. The short run (about 30 CPU-minutes of 40 ns on the 1130-device deck) is most
of the loop bench, and the block, sampler and lock-point runs that both the loop and model benches
make are about 15 more. What is left:

- a short-run deck that holds fewer devices, or a short run that ends at the first turn;
- one fit of the blocks shared by the loop and model benches instead of two;
- the line bench's change runs without the segments that no change passes through, and the 1.25 ps
  cap on its static runs, each to be shown against runs at both settings.

ci_budget stays pending.

## Attempt 5: shorter holds and waits, a short line for the change runs, and a flow that stops before routing a failing netlist

No circuit, logic or limit changed. Each bench was cut again where it held, waited or simulated
more than its figures need:

- The loop and model benches hold each block and lock-point setting only as long as the settled
  edges need (29 to 25 cycles, 20 to 18, and 65 to 56 for the model's block run), each sampler ramp
  waits one cycle before it counts decisions, and the settling run uses the short run's boot edges
  and stops at the update that shows its closing turn (doc/loop.md, doc/settle.md).
- The line bench runs each band change in one 8.25-period slot, places each fine code's read at
  its expected delay, and runs the change runs and the 0.5 ps history run on a line cut after
  segment cell 12, which bands 0 and 1 use (861 of 1007 devices), with `.options klu`. The same
  change made the bench work at wire_scale 2 at tt and ss again (doc/line.md,
  doc/failures/linebench_wire2_slots.md).
- The monitor bench's skew scan has 19 slots instead of 25 and its sweep ends one slot sooner. The
  supply bench aims its first fine code along the bowed fine curve, so it makes four static runs
  instead of five, each a period shorter (doc/monitor.md, doc/supply.md).
- The flow stops after the clock tree when the setup slack at the slow library is already negative
  there (doc/flow.md). The flow fault then costs about five minutes instead of a whole flow with
  its 15 minutes of detailed routing.

CPU minutes of one bench at one corner, each from the bench's cpu_seconds in `signoff sim` runs
made beside the other helpers' runs (before: the clean-clone run of 0f4ab2a):

| bench | before | after | plan |
|---|---|---|---|
| loop, tt and ss | 49.6, 48.3 | 45.9, 43.3 | 30 |
| loop twin at tt (outside CI) | 50.3 | 42.5 | 30 |
| model, tt and ss | 11.1, 10.7 | 10.2, 9.4 | 8 |
| line, tt, ss and ff | 29.4, 31.4, 31.1 | 25.1, 26.9, 27.7 | 18 |
| line at wire_scale 2, tt and ss | stopped | 24.7, 25.6 | 18 |
| monitor, tt and ff | 13.1, 16.1 | 10.4, 12.8 | about 10 |
| supply at ss, and at wire_scale 2 | 11.7, 11.2 | 8.5, 8.2 | 5 |

Part of each fall is a quieter machine, so the clean-clone run below is the figure to compare.

The clean-clone `.ci/run` of commit 60453db (8 cores, empty HOME, a loop deck at ff running beside
it for its first ten minutes) took 67 minutes in all, against 101 for 0f4ab2a, and 458.8
CPU-minutes of benches against 520.6. CPU minutes a bench and corner:

| bench | tt | ss | ff | wire_scale 2 |
|---|---|---|---|---|
| line | 26.2 | 27.9 | 27.7 | 22.0, 24.8, 24.0 |
| loop | 46.8 | 45.1 | 46.5 | refused |
| model | 9.3 | 9.7 | 10.3 | 7.5, 6.8, 8.2 |
| monitor | 12.9 | 12.3 | 15.4 | 10.4 at tt |
| supply | | 9.1 | | 7.6 at ss |
| flow, logic | 44.8, 3.3 | | | |

The faults took 259 s after the benches. In that run the flow fault was not caught, because the
stopped flow exited non-zero and left flow_setup_slack without a value, which signoff does not take
as a failing row. The flow now prints the estimate after the clock tree as its setup figure when it
stops, and exits zero (doc/flow.md).

The plan is not met: 67 minutes against 60, 459 CPU-minutes against 420 before ref_alive, the
jitter estimate and two more faults, and the loop bench at 45 to 47 CPU-minutes a corner against
30. Its short run (40 ns on 1130 devices, 25 to 27 CPU-minutes) is most of it, and 12 ns of that
run pass while the logic ignores its decisions after the preset, which the RTL sets. What is left:

- the loop's short run on fewer devices or fewer nanoseconds;
- the line bench's power-up opening preset with `.ic` (about 2 CPU-minutes a corner);
- the monitor's placement and sweep, and the supply bench's search and ripple, each in one
  shared-library session.

The loop's wire-doubled twin (42.5 CPU-minutes outside CI) would start after every other bench and
add about 30 minutes, so the bench still refuses it in CI. ci_budget stays pending.

## Quiet clean-clone run, commit ef7d3d0

With nothing else running on the machine (AMD EPYC, 8 cores, empty HOME), `.ci/run` on a clean
clone of commit ef7d3d0 took 45 minutes and 279.7 CPU-minutes of benches, and ended SIGNOFF PASS
with the loop's wire-doubled twin in it. The same benches cost about half the CPU-minutes of the
loaded runs above, so the budget was met once measured as the README states it, and ci_budget left
the pending list. CPU minutes a bench and corner:

| bench | tt | ss | ff | wire_scale 2 |
|---|---|---|---|---|
| line | 15.6 | 17.8 | 19.9 | 14.6, 16.3, 18.5 |
| loop | 23.8 | 22.7 | 25.0 | 21.8 at tt |
| model | 5.1 | 4.8 | 5.2 | 5.2, 4.6, 5.3 |
| monitor | 5.0 | 4.7 | 6.3 | 4.8 at tt |
| supply | | 5.5 | | 7.6 at ss |
| flow, logic | 18.5, 1.1 | | | |

The faults took 121 s after the benches. The line grew from 1003 to 1292 devices for the row-swap
tap select between the loaded runs and this one.

## Quiet clean-clone run, commit 28ebd3f

The same kind of run on commit 28ebd3f (the split logic with its drift cases, the ref_alive bench)
took 48 minutes and 292.8 CPU-minutes and ended SIGNOFF OPEN, with logic_bench open on its listed
misses. The ref_alive bench took 0.5 CPU-minutes a corner and the logic bench 2.4. The other benches
gave the figures of the run of ef7d3d0 and took within 1.5 CPU-minutes of it a corner (loop 23.3 to
26.2, line 15.0 to 20.9). The faults took 146 s.
