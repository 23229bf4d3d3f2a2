# Logic layout

The loop logic (`micskew_logic` in rtl/, one block a file) is placed and routed with the stock OpenROAD-flow-scripts on the asap7 platform with RVT cells. `bash flow/run.sh` runs synthesis through detailed routing, times the routed and extracted layout at the slow and fast libraries, estimates power at the typical library, and prints four figures. The same script is the `flow` command bench in signoff/micskew.toml.

The script works in build/flow, or in the run folder that signoff gives it, and empties its own outputs first because the stock Makefile does not see a change to config.mk. It uses at most 4 cores and a fixed router seed. It exits non-zero when a flow step fails or when a report it reads is missing or does not parse. It also fails when `check_setup` finds an unconstrained port or endpoint, so that a new port cannot drop out of the slack figures unnoticed.

The script stops after the clock tree when the setup slack at the slow library is already negative there, timed on the placed database with the platform's layer RC (`estimate_parasitics -placement`). Detailed routing is about three quarters of the flow's time, so a netlist that cannot meet setup is not routed. The stopped flow prints the placement estimate as setup_slack_ps and no other figure, so flow_setup_slack fails on its value and the other three flow rows fail unmeasured. The flow fault (tests/faults/flow_status_budget.patch) stops there. In a run of the script on commit f6004f6's RTL with 2 cores, the estimate after the clock tree gave 102.2 ps against 100.8 ps after routing and extraction, and the flow took 1631 s. The same run with the flow fault patched in stopped at -380.7 ps after the clock tree, about five minutes in.

## Flow settings

| setting | value | note |
|---|---|---|
| front end | Yosys `read_slang` | `SYNTH_HDL_FRONTEND = slang` |
| synthesis library | slow | `CORNER = WC`, because the platform default is the fast library |
| repair corners | slow and fast | `CORNERS`, with the kit's SS and FF Liberty |
| core utilisation | 30% | placement density 0.45 |
| setup and hold margins | 20 ps | `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` |
| post-CTS repair | flow/post_cts.tcl | reads the SDC again with the built tree, then repairs and legalises |
| router seed | 7 | `OR_SEED` |

Timing repair after the clock tree is run from flow/post_cts.tcl instead of the stock step (`SKIP_CTS_REPAIR_TIMING = 1`). The port budgets count from the mean register clock arrival, and that reference only exists once the tree is built, so the SDC is sourced again there with `clock_tree_built` set.

The final timing in flow/report.tcl loads one library per OpenROAD session, so clock latencies of different corners are never mixed. It reads the final database and the OpenRCX SPEF of the routed layout.

| corner | Liberty | supply | temperature |
|---|---|---|---|
| slow | SS | 0.63 V | 100 °C |
| fast | FF | 0.77 V | 0 °C |
| typical | TT | 0.70 V | 25 °C |

The kit ships these three libraries only, so they stand in for the specification's corners (0.665 to 0.735 V, -40 to 125 °C). The slow library is at a lower supply but a lower temperature than the specification's slow corner.

## Constraints

lclk is the reference divided by 16, so the period is 3200 ps at 5 GHz. The SDC (flow/constraint.sdc, in ps and fF) sets 50 ps of setup and 20 ps of hold uncertainty, derates of 5% early and late on cells and nets, a BUFx2 driver on every input and 2 fF on every output.

| ports | budget (ps) | reason |
|---|---|---|
| reg_we, reg_addr, reg_wdata | input, max 1280, min 100 | register port, synchronous to lclk |
| late | input, max 1600, min 0 | launched by the retiming flop on the line side |
| band, tap, fine | output, max 1800, min 0 | the line latches open half an lclk after the edge, so the codes settle within 1400 ps |
| reg_rdata, lock, lol | output, max 1280, min 0 | register port and status pins |
| upd | output against the falling edge, max 0, min 0 | changed_q must reach the gate before lclk falls |
| rst_n, ref_alive | max delay 1600 without clock latency, no hold check | asynchronous inputs |

`upd` is `changed_q` gated by the low phase of lclk, and the line synchronises it to its own clock. The paths from the lclk port through the gate to `upd` are therefore false paths, since those edges are the clock itself. The data path from `changed_q` is kept and timed against the falling edge.

Note that OpenSTA infers no clock gating check at that gate, because its output reaches a port and no register. The hold side (changed_q must not move before lclk rises at the gate) holds by structure. The gate takes lclk from near the root of the tree, while changed_q leaves its flop only after the whole tree and the clock-to-output delay. In an earlier run (RTL sha1 460c7d3811), at the fast library, lclk reached the gate by 46 ps and changed_q no earlier than 114 ps. The script does not check this margin, and it was not read again for the run under Results.

## Power

Power is the OpenSTA estimate on the routed layout at the typical library, with lclk at 250 MHz (the 4 GHz reference divided by 16). Every net except the clock is given 0.1 transitions per lclk cycle at a duty of 0.5, and the clock tree switches every cycle. We do not propagate input activity, because the transition-density model multiplies activity through the XOR chains of the arithmetic. Propagating 0.1 from the inputs gave 1.2 mW on the same layout, far above what registers that change at most once a cycle can draw.

## Results

Run `bash flow/run.sh`, as the flow bench runs it, on the split logic of commit 1210ebc (rtl/micskew_logic.sv and its six blocks, the loss count while unlocked, the band ends and the centre that follows gated moves), extracted layout, with the run limited to two cores.

| figure | value | corner |
|---|---|---|
| setup slack | 146.1 ps | slow (worst) |
| setup slack | 238.1 ps | fast |
| setup slack | 205.6 ps | typical |
| hold slack | 64.5 ps | slow |
| hold slack | 20.2 ps | fast (worst) |
| hold slack | 38.6 ps | typical |
| detailed-route violations | 0 | |
| power | 0.296 mW | typical, 250 MHz |

The block has 4,917 standard cells besides fill and tap cells (320 of them flops and 322 tie cells), 562.2 µm² of them, on a 44.6 µm square die with the core at 32% after repair. The estimate after the clock tree gave 145.0 ps of setup slack at the slow library. The stock flow took 609 s on 2 cores, and the whole run used 1,053 s of CPU time.

The worst setup path at every library runs from ref_alive through the status read to `reg_rdata`, within the 1600 ps bound of the asynchronous inputs. The fast hold slack of 20.2 ps lies on the reset synchroniser (`reset_meta` to `reset_n`), at the 20 ps repair margin, which is a repair target and not a limit. The register-to-register paths were not timed in a separate session for this run.

Power is 37% clock tree, 34% combinational and 29% registers. The same estimate on the RTL of commit 0148e7a gave 0.254 mW (below), and a run on the single module before commit 1afb390 gave 0.258 mW with 317 flops (doc/logic.md). The split was proven equivalent to the single module of commit 1afb390 (doc/logic.md, Blocks), so the rise is that of the logic added in that commit, through synthesis. The flow was not run on commit 1afb390 itself.

The run on the RTL of commit 0148e7a (sha1 7729d9c2d9, the lock at a reversal, the held moves and the hand-off correction) gave 97.7, 215.9 and 174.1 ps of setup slack and 60.3, 19.1 and 36.1 ps of hold slack at the slow, fast and typical libraries, 0 violations and 0.254 mW, with 4,544 cells besides fill and tap (300 flops), 526.8 µm², on a 42.7 µm square die. Its stock flow took 871 s on 4 cores and the whole run 1,567 s of CPU. The longest register-to-register path of that layout (`late_sync` to `since_move_q`) had 500.3 ps of slack at the slow library, from a separate OpenSTA session (`report_checks` from all registers to all registers).

The same script on the RTL before the hand-off correction (`bash flow/run.sh` with MICSKEW_RTL pointing at a copy of rtl/micskew_logic.sv from commit e7634f4, 1,181 s of CPU) gave the figures below against those of commit 0148e7a. The hand-off correction is most of the difference: 75 flops of correction table, 12 of registered steps and 13 for the hand-off under judgement.

| figure | e7634f4 | 0148e7a |
|---|---|---|
| setup slack, slow | 61.1 ps | 97.7 ps |
| hold slack, fast | 19.4 ps | 19.1 ps |
| detailed-route violations | 0 | 0 |
| power | 0.177 mW | 0.254 mW |
| flops | 201 | 300 |
| cell area | 371.4 µm² | 526.8 µm² |
| die | 36.1 µm square | 42.7 µm square |

The first run with the hand-off correction failed setup by 257.2 ps at the slow library, because the step was computed and used in one cycle (doc/failures/logic_handoff_timing.md).

## Fault

tests/faults/flow_status_budget.patch gives the status outputs (`reg_rdata`, `lock`, `lol`) the 1800 ps output budget of the code outputs, a copy-paste slip in flow/constraint.sdc. The read paths into those outputs are combinational, so 1280 ps at the register inputs and 1800 ps at the outputs leave 70 ps of the period after the setup uncertainty, and the 1600 ps bound from ref_alive ends before the output budget starts. No repair can meet that. On the RTL of the earlier run with sha1 460c7d3811 (`bash flow/run.sh` on a patched copy) the setup slack fell to -411 ps at the slow library, -340 ps at the typical and -301 ps at the fast one, all on paths from ref_alive to `reg_rdata`, so the flow_setup_slack row fails. Hold and routing stayed clean (20 ps, 0 violations).

## Running

| command | result |
|---|---|
| `bash flow/run.sh` | the four figures on stdout (`setup_slack_ps`, `hold_slack_ps`, `route_violations`, `power_mw`) and the flow log in build/flow/flow.log |
| `make flow` | the same |
| `make flow-plot` | doc/plots/logic_layout.png from the routed GDS, running the flow first if the layout is older than the RTL or the flow settings |
| `signoff sim signoff/micskew.toml flow --corner tt` | the bench as signoff runs it |

The per-corner reports are build/flow/sta_slow.rpt, sta_fast.rpt and sta_typical.rpt. They contain the worst paths, the electrical violators and the `check_setup` output.

The flow's `make lvs` fails as installed, so the script does not run LVS on the logic.

The plot below shows M2 to M7 of the layout from the earlier run with sha1 460c7d3811, drawn by flow/plot.py (the script behind `make flow-plot`).

![Routed logic, M2 to M7](plots/logic_layout.png)
