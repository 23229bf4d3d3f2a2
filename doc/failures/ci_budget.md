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
