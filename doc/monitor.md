# Self-sampled vernier monitor

The monitor measures the period and the phase of the sample clock on the die. It follows the self-sampled vernier delay line of "All-Digital CMOS Self-Sample Vernier Delay Line Circuit for Clock Jitter Measurement" (Chapter 4): a one-period-delay (OPD) circuit of two matched lines, one switched cell by cell from fast to slow, then a vernier of switched MOS capacitors and a TSPC hit flop that samples one line with the other. That design ran at 100 to 400 MHz in 0.35 um with a 15 ps vernier step (Section 5.1). We keep its structure and sequence and scale it to 4 GHz on ASAP7 with a step near 1 ps.

```
 clk, ref -> mon_in -> line_a -> opd reference line (24 opd_cell, fast) -> vernier reference (5 opd_cell, 64 ver_load held off) -> ref_end -> hit flop d
                    -> line_b -> opd delayed line (24 opd_cell, m slow) -> vernier delayed (5 opd_cell, 64 ver_load, n on)  -> del_end -> hit flop clk, div9
```

## Cells

| cell | ports | circuit |
|---|---|---|
| mon_in | clk ref en mode a b vdd vss | NAND3 into NAND2 on each line. The a path muxes clk (mode 0) or ref (mode 1), and the b path is a copy with its unused inputs tied on. en = 0 holds a and b low, so the idle monitor draws leakage only. |
| opd_cell | in out slow vdd vss | Pair of 1-fin inverters. Each node carries a 23-fin pmos whose gate is the node and whose source and drain are `slow`. |
| ver_load | node on vdd vss | One 2-fin pmos, gate on the line node, source and drain on `on`. |
| tspc_dff | d clk q vdd vss | Nine-transistor TSPC flop (rising edge), an output inverter, and a keeper on qb that is switched off while clk is high. |
| div9 | clk smp vdd vss | Five inverting TSPC stages with a NOR and a NAND in the ring, clocked on the falling edge of clk. |

A pmos whose channel is tied to the control net inverts only when the control is high and the node is low, so the load is in or out with no series switch. It slows the node's rising edge much more than its falling edge. In opd_cell the load on `mid` slows the falling output edge and the load on `out` the rising one, and equal sizes keep both edges within 0.1 ps a cell along a chain of slow cells (doc/failures/monitor_opd_duty.md). In the vernier all loads sit on nodes whose rising edge is the one the hit flop uses, so a load moves the measured edge by a full step and the falling edge by about 0.4 of it.

The hit flop output must stay static between decisions, because it is read half a cycle later. In tspc_dff the clk device of the output stack sits next to qb, so qb is cut from the stack node while clk is low, and a keeper from q holds qb through the low phase (doc/failures/monitor_hit_flop.md). The keeper's pull-up is gated by clk and its pull-down by a local inverted clock, so it is off while the output stage decides. A keeper that stayed on made each decision lean towards the previous one by 2.6 ps at tt, and the clocked keeper leaves 0.4 to 0.6 ps in a scratch flop deck and 0.9 ps in the tt sweep under Results (doc/failures/monitor_flop_memory.md).

In mon_in each output NAND2 has two stacks with the inputs in opposite order, so that x1 (clk) and x2 (ref) reach a with the same delay. In a hand run at tt (schematic, unloaded outputs) the rising edges at a and b differed by 0.1 ps in both modes, where a single stack gave 1.5 ps in phase mode.

## Monitor netlist

spice/opd.sp holds the two OPD lines. The reference line's first cell takes `ref_slow` and its other cells are tied fast. The delayed line takes the thermometer code m1 to m24.

spice/vernier.sp adds five fast opd_cell stages to each line. The first four outputs of the delayed line carry 16 ver_load each, dealt round-robin (load i on stage (i - 1) mod 4 + 1), so every node grows at the same rate. The reference line carries 64 matched ver_load with `on` tied low. The fifth stage buffers the line end.

spice/monitor.sp connects mon_in, opd, vernier, the hit flop (d = ref_end, clk = del_end) and div9 (clk = del_end). A mirror tspc_dff with d and clk swapped balances the flop loads on the two line ends.

| port | meaning |
|---|---|
| clk, ref | sample clock and reference |
| en, mode | enable; 0 for period mode, 1 for phase mode |
| ref_slow | first reference-line cell slow (phase mode and zero sweep) |
| m1 .. m24 | OPD thermometer code, m1 first |
| n1 .. n64 | vernier thermometer code, stride applied by the logic |
| hit | hit flop output, set by each del_end rising edge and held until the next |
| smp | sample strobe, one rising edge every nine del_end edges |

## Operation

**Period mode.** Both lines carry clk. With m delayed cells slow and n vernier codes on, the delayed edge trails the reference edge of the same cycle by

    T_OPD + n T_F = m T_O + n T_F

The hit flop reads the reference line's level at the delayed edge, so it reads 1 when that delay exceeds the period that follows the edge (it also reads 1 below half a period). A histogram of hits against n is then a CDF with one step for each period that the clock takes. Each period is reported as the nominal period plus the offset of its step from the mean step, times T_F.

**Gain.** The vernier step is found from a sweep at m - 1. The step of the shorter period moves up by s = T_O / T_F codes, and with the known nominal period

    T_F = T_nom / (m s + mean step position)

The equation takes every slow cell as adding exactly T_O, the lines as equal at code 0 and the hit flop as deciding when its inputs coincide. In the placement runs the line delay difference at code 0 differed from m T_O by -3 ps at tt and +12 ps at ss (the increments are not exactly equal along the line), and the decision offset below adds to it. Both enter T_F as a gain error of offset / T_nom. The shift s is read to half a code and enters m times, so it adds up to about 2.5% more. The gain errors of the runs under Results are at most 9.3%, or 0.75 ps on an 8 ps swing.

**Decision offset.** The TSPC hit flop still reads 1 when ref_end rises a few picoseconds after del_end (8.4 ps at tt, 12.1 ps at ss and 6.5 ps at ff in the skew runs under Results). Both periods are read against their mean, so period mode sees the offset only through the gain. Window placement and phase mode must allow for it.

**Phase mode.** The reference line carries ref and the delayed line carries clk. The delayed line is kept fast and the first reference-line cell is slow, so the window spans lags of either sign. A zero sweep first finds the code n0 at which the monitor sees no lag: mode 0 (clk on both lines), m = 0 and the first reference cell slow. A step at code n of the phase sweep then gives a lag of the sample clock behind the reference of

    lag = (n0 - n) T_F

with T_F from the gain sweep. The flop offset, the slow first cell and the mismatch of the fast lines are the same in both sweeps, so they cancel. Only the mon_in paths differ, and they match to 0.1 ps.

**Stride.** A code is 1 or 2 loads, whichever keeps a code between 0.8 and 1.5 ps. On these cells one load is near 1 ps at every corner, so the stride is 1.

## Rules for the monitor logic

These rules bind the monitor sequencer, which is not built yet.

- At 4 GHz div9 gives a sample every 2.25 ns while lclk ticks every 4 ns, so lclk logic would miss samples. The sample and hit counts must be kept in a small counter clocked by smp, and its total after 16 samples is handed to the lclk domain with a synchronised done flag.
- smp rises about half a cycle after the del_end edge that updated hit. A sample taken close to a transition leaves hit resolving for 100 ps or more (seen at ss), so hit must pass a second flop before it is counted.
- The OPD search steps m from 0 and stops at the first m with half the samples hitting or more after an m with none, then backs off one cell. At small m the hit flop reads 1 because the delay is below half a period, so "half hits" alone would stop at m = 1.
- Phase mode is read against a zero sweep taken first at the same stride: mode 0, m = 0 and ref_slow = 1, over ±6 ps around its transition. The lag of each phase transition is its distance below the zero transition, times T_F.
- The vernier steps one code every 16 samples. Because 9 is odd, consecutive samples alternate between even and odd cycles, so each code sees 8 samples of each phase of a pattern that repeats every two cycles.

## Decoding

tools/histogram.py turns hit counts into positions and figures. Its `decode` takes the record that the bench saves as counts.json and returns the periods, lags and errors, so a saved sweep can be decoded again without a simulation. For K periods of equal share, component j of the CDF is clip(K F - j, 0, 1), and its position is the window start minus half a code plus the sum of (1 - component) over the window. This is the mean of that step, so a clean step sits half a code below its first hit and a spread step is read at its centre.

Decoding fails when:

- the hits fall with the code (the line sense is reversed)
- the CDF is not 0 at the first code of the window or not at its expected top at the last code, which means a transition sits at an end of the window
- a count is missing, negative, above the sample count or not an integer, or a number is not finite

tests/test_histogram.py holds known-answer cases: two clean steps at codes 12 and 28 that decode to exactly 242 and 258 ps, the periods exchanged, T_F off by a factor of 2, lags of +6 and -2 ps and their sign reversed, the worst error with the larger term first and last, a whole sweep record, a zero sweep moved by one code, a zero sweep with a transition at its start, and garbled input or a record with a sweep missing.

## Testbench

benches/monitor.py is the `monitor` command bench. Every run holds mon_in, opd, vernier, the hit and mirror flops and div9 from spice/monitor.sp, driven from 50 ohm sources with 15 ps edges. The hit output drives a tspc_dff clocked by smp, as the logic's first counter flop, on its own supply. Codes and modes come from PWL sources, as the logic would set them. Every run starts from rest (`uic`) because the TSPC stages leave no operating point (doc/failures/monitor_operating_point.md). The runs go one after another, one ngspice process at a time.

1. **Placement run.** One run at 250 ps holds the skew scan and then three OPD settings. The skew scan is phase mode with m = 0, code 0 and both lines fast. The sources set ref_end behind del_end by 1 and 3 ps, then 5 to 19 ps in steps of 1 ps, then 21 and 23 ps. The lines take 1 to 2.5 ps off the set skew, and the hit flop turned between set skews of 7 and 8 ps (ff) and 13 and 14 ps (ss) in the clean-clone run of 0f4ab2a, so every decision offset seen so far (6.5 to 15 ps) is read in the 1 ps part. The bench measures that skew on the line-end edges of each slot and reads the hit flop, and the decision offset is taken halfway between the last skew that reads 1 and the first that reads 0. The run fails if the readings are not all 1 below and all 0 above one point, or if they do not change at all. The scan also gives the delays of both fast lines. The run then holds m = 11 at code 0, m = 11 at code 32 and m = 10 at code 32, each for seven dropped edges and two settled ones (one after each period), which give the load step, T_O and the delays at code 0. One more edge closes the run.
2. **Choice of m.** The bench picks the stride and, of the m whose period window and gain window both fit the 64 loads, the one that needs the fewest loads (doc/failures/monitor_vernier_duty.md). The period window is centred where the delayed line trails the next reference edge by the decision offset, not where the two edges coincide (doc/failures/monitor_window_offset.md). If this m is not 11, placement_d measures it at code 0 (seven dropped edges, two settled ones and a closing edge), because the cell increments are not equal along the line, and the windows are placed from that delay. The logic would reach the same setting after its OPD search and one more back-off where the window allows it.
3. **Sweep run.** The clock period alternates 242 and 258 ps. Sweep A holds m and steps the vernier over ±12 ps around the nominal transition. Sweep B holds m - 1 and covers ±6 ps around the shorter period's transition. Sweep Z (the zero sweep) is mode 0 with m = 0 and the first reference cell slow, over ±6 ps around the predicted zero lag. Sweep C is phase mode with a 250 ps reference and the sample clock 6 ps behind it on even cycles and 2 ps ahead on odd cycles, over ±12 ps around the predicted zero lag. The phase window is cut at code 0, so it spans lags from -12 ps up to the zero-lag delay (about +11 ps). One closing slot follows the last sample so that its decision can be read, and the run ends 100 ps after that slot's edge is due at del_end.

Every code gets two samples, one on an even and one on an odd cycle, so each period or lag is sampled once a code. The hit flop decides at every del_end edge, and the bench reads each decision half a period after its edge rather than only at the strobe. For a clock that repeats every two cycles, two consecutive decisions equal two strobed samples nine cycles apart, and this cuts the run by a factor of 9. The strobe is still checked in the same run: smp must rise every ninth del_end edge (two strobe intervals may span the dropped edges of the setting changes), and the counter flop must hold the hit that preceded each strobe.

The transient step is capped at 2 ps. The line edges take 15 to 60 ps, and the cap sets the run time because a line edge is always in flight somewhere. A comparison with a 0.5 ps cap at tt is under Results.

Power-up leaves a few stray edges at the line ends, and a change of m can drop an edge from the delayed line, so no edge is paired by counting across a change (doc/failures/monitor_edge_pairing.md). The last setting of a placement run is paired from the run's last edges, which no later change can disturb. The closing edge is not measured, because the last edge of a run read up to 1.3 ps early at ss. Every earlier setting, and every sample of the sweep run, takes the edge nearest to its predicted time. In the placement run each prediction is built from the setting after it (T_O taken as 20 ps and a load as 1 ps, then the measured values), so it is off by a few picoseconds against the 100 ps that the pairing allows. Every setting changes 20 ps after the previous slot's edge leaves del_end, so no sample edge meets a load or an OPD cell while it switches. The placement runs take 1.6 ns as that delay, since they run before it is known. A change of m or mode therefore waits for the last edge launched with the old setting. In the sweep run the slots that follow it are dropped until the edge before the first sample can enter both lines 20 ps after the change has settled, allowing for the 8 ps swing and the 6 ps lag. This is five slots at about 1.05 ns of line delay. A switched load settles only over the low phase that precedes an edge, so the first edge that enters after a change is not yet settled (at ss the first edge after m went from 0 to 11 read 0.6 ps late). The placement runs drop seven edges after a change for the same reason. The bench fails before simulating if a sample slot would enter the lines before such a change has settled (doc/failures/monitor_vernier_duty.md). Waveforms stay in the run folder as placement.txt, placement_d.txt and sweep.txt, and the hit counts as counts.json. The bench prints the CPU time of each ngspice run (`cpu NAME: N s`).

The bench fails on any ngspice error in its logs, a waveform file that is short or garbled, a line edge more than 0.4 of a period from its expected time, a hit output between 20% and 80% of vdd when read (in the skew scan too), a skew scan that does not bracket one decision point, placement delays that disagree between the last two edges of a run, windows that no longer fit after placement_d, a wrong strobe spacing or capture, or any decoding error.

tests/test_monitor_bench.py checks the bench's own arithmetic without ngspice: slot timing and settings, edge crossings, windows, the choice of m with and without a decision offset, the decision offset from known readings in either order (readings reversed, never changing or garbled must fail), the zero-lag point and its fit, the hit level check, the slots dropped after a change (one more than the settings check needs), the pairing from the end of a run and from a prediction, and the whole placement run on made-up waveforms with two stray power-up edges and an edge lost at the change of m (a known load step, T_O, fast delays and offset).

| figure | meaning |
|---|---|
| error_ps | worst error of the two decoded periods against 242 and 258 ps |
| power_mw | vdd times the mean monitor supply current over sweep A, at 4 GHz |
| phase_error_ps | worst error of the two decoded lags against +6 and -2 ps |

## Results

Every figure in the table is from the schematic and from the bench as it was before the placement runs were merged (see Bench CPU below), one `signoff sim signoff/micskew.toml monitor --corner CORNER -j 1 --out build/sim-monitor-CORNER` run a corner, which also runs the corner with wire_scale = 2. CPU is the bench's own (cpu_seconds in the run folder), with one ngspice process at a time inside the bench while other benches ran on the machine. In a scratch run of the same bench on a less loaded machine ff took 720 s.

| corner | load step (ps) | T_O (ps) | flop offset (ps) | m | stride | T_F decoded (ps) | periods (ps) | error_ps | lags (ps) | phase_error_ps | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.014 | 19.80 | 8.42 | 11 | 1 | 1.075 | 241.40, 258.60 | 0.602 | 6.45, -1.08 | 0.925 | 505 |
| ss | 1.210 | 24.20 | 12.12 | 8 | 1 | 1.323 | 241.40, 258.60 | 0.598 | 5.95, -1.98 | 0.048 | 556 |
| ff | 0.884 | 17.30 | 6.54 | 13 | 1 | 0.890 | 241.55, 258.45 | 0.452 | 6.23, -1.78 | 0.228 | 856 |
| tt, wire_scale 2 | 1.015 | 19.75 | 10.25 | 11 | 1 | 1.035 | 241.72, 258.28 | 0.282 | 6.21, -2.07 | 0.211 | 695 |
| ss, wire_scale 2 | 1.226 | 24.08 | 14.99 | 8 | 1 | 1.520 | 240.88, 259.12 | 1.119 | 6.08, -3.04 | 1.040 | 588 |
| ff, wire_scale 2 | 0.886 | 17.30 | 7.52 | 13 | 1 | 0.894 | 241.95, 258.05 | 0.050 | 6.26, -1.79 | 0.261 | 656 |

power_mw at tt is 0.253 mW (monitor running at 4 GHz over sweep A, logic not included), 0.215 mW at ss and 0.307 mW at ff.

At ss, m = 8 measured 3.3 ps below its extrapolation from m = 11 and the windows were placed from the measured delay. At ff (m = 13) the same check gave +0.01 ps. Every transition lies inside its window, but not by the same margin at every corner. The period window sits centred within a code at ss, and the period transitions sit 2 codes (tt) and 3 codes (ff) above the window centre, so at ff the long period's transition is 1.5 codes below the window end. The line-end edges of the tt sweep show three parts of that shift. The flop decided at 7.3 ps for the short period, whose transition follows a 0, and at 8.2 ps for the long period, whose transition follows a 1, while the skew run (stepped upwards, so each transition follows a 1) gave 8.42 ps. The skew at the window start was 0.46 ps above the prediction from the placement run. The step that differs between the two periods (below) moves their mean up by about 0.6 code. In the ff sweep the flop decided at 5.9 ps, 0.6 ps below the skew run.

The period errors come mostly from the gain. T_F came out 6.0% (tt), 9.3% (ss) and 0.7% (ff) above the load step of the placement runs, so both periods sit about 0.6 ps outside 242 and 258 ps at tt and ss. Three terms add up here. The equation for T_F takes the lines as equal at code 0 and the flop as deciding at coincidence, and the decision offset alone is 12 ps at ss, 5% of the period. The shift s is also read to half a code, and it enters m times. The vernier step also depends on the low phase that precedes the edge. Read from the line-end edges of sweep A, a code moved the edges that follow a 258 ps period by 1.070 ps at tt, 1.358 ps at ss and 0.914 ps at ff, and those that follow a 242 ps period by 0.966, 1.169 and 0.820 ps. The likely cause is the loads' inversion charge, which builds up while the node is low and is less complete after a 117 ps low phase than after a 133 ps one. The two periods are therefore read with steps about 10% apart, which is the main term at ff and widens the decoded swing there. The lags keep up to 0.9 ps of flop memory (doc/failures/monitor_flop_memory.md) and one code of quantisation from the zero sweep and the phase sweep together.

The first ss run with wire_scale = 2 stopped before its sweep run, because the zero-lag point came out at 7.0 ps and the bench then asked for the zero window to start a whole code above code 0. The check now asks only that the zero window fits above code 0. The ss wire_scale 2 row is from a repeated run (`signoff sim signoff/micskew.toml monitor --corner ss -j 2 --out build/sim-monitor-ss2`), which gave the same ss figures as the first run with 644 s of CPU. With wire_scale = 2 at ss the gain is 24% high, because the shift came out at 17 codes where T_O over the load step gives 19.6, and the error is 1.12 ps. Only monitor_error_wire2 at tt is a locked row.

### Step cap

The transient step was 1 ps before and is 2 ps now. On placement_a at tt (scratch runs of the bench's `settled_delays`, schematic, with the first, unclocked keeper in the hit flop) the CPU time was 151 s at 0.5 ps, 86.5 s at 1 ps, 39.4 s at 2 ps and 38.0 s at 4 ps, so the error control sets the step above 2 ps. Against 0.5 ps, the 2 ps cap moved the delay difference of the two lines by 0.18 ps at code 0 and 0.21 ps at code 32, and the load step by less than 0.001 ps. Both shifts are common to every code of a sweep.

The whole bench was also run at tt with the cap set to 0.5 ps (STEP = 0.5e-12 set before `main()` in a scratch copy of the command, same header and netlists as the tt run above, schematic). Every hit count in counts.json came out the same, so the decoded figures are the same: error_ps 0.602, phase_error_ps 0.925, m = 11 and the same windows. The decision offset was 8.37 ps against 8.42 ps, T_O 19.81 ps against 19.80 ps and power_mw 0.2528 against 0.2529. That run took 2043 s of CPU against 505 s.

### Bench CPU

The bench was planned at about 10 CPU-minutes a corner and took 15 in the last clean-clone sign-off run (doc/failures/ci_budget.md). Its cost is simulated time times about 620 devices at the 2 ps cap, so we cut simulated time and left every sweep, window and sample count as it was:

- The two placement runs and the skew run are now one placement run, which saves two starts and two tails of 2.4 ns. Each setting keeps seven dropped edges and two settled ones, one after each period, where the separate runs dropped six and averaged four. The edges after a short and a long period differ by up to 1 ps at code 32 and repeat to 0.02 ps, so two edges give the same mean.
- In the sweep run the slots dropped after a change of m or mode follow from the line delay and keep each sweep on its old slot parity, which gives five, five and four slots at tt where the bench dropped seven, seven and eight.

The two runs below ran side by side, `signoff sim signoff/micskew.toml monitor --corner tt --at wire_scale=1 -j 1 --out DIR` on the schematic, before on commit 0309428 and after on this bench, on a machine with a load average of 4 to 5. CPU of each run is from the bench's `cpu` lines, or before, which printed none, from the ngspice process's own CPU time. The bench total is cpu_seconds.

| run | simulated before (ns) | CPU before (s) | simulated after (ns) | CPU after (s) |
|---|---|---|---|---|
| placement_a, placement_b, placement_c | 7.14, 4.64, 10.40 | 98, 60, 139 | | |
| placement | | | 16.65 | 222 |
| sweep (184 and 176 clock edges) | 47.40 | 670 | 45.40 | 626 |
| bench | 69.6 | 970.1 | 62.1 | 848.6 |

Simulated time fell by 11% and CPU by 12.5%. An earlier pair of runs one after the other, with an intermediate version of this bench that dropped one slot fewer after each change, gave 766.7 s before and 842.8 s after, because the machine was busier during the second (the sweep cost 11.0 and 14.5 CPU-s per simulated ns). At 848.6 s the bench stays at about 14 CPU-minutes on this machine against 10 in the plan, and doc/failures/monitor_bench_cpu.md lists what is left.

Every printed figure came out the same: error_ps 0.602, power_mw 0.2529, phase_error_ps 0.925, periods 241.40 and 258.60 ps, lags 6.45 and -1.08 ps, T_F 1.075 ps, shift 19.00 codes, m = 11, a flop offset of 8.42 ps and windows from codes 9, 27, 3 and 0, and every hit count was the same. The load step came out 1.012 ps against 1.014 ps and T_O 19.74 ps against 19.80 ps. The last edge of each separate run read early (0.03 ps at tt, and 0.45 ps at m = 11 and 1.3 ps at m = 10 at ss in a scratch run of the old placement runs), and the old means took it in with three other edges. The placement runs now end with a closing edge that is not measured. It came after the runs above and adds 0.25 ns to each placement run.

At ss the intermediate version (`signoff sim signoff/micskew.toml monitor --corner ss --at wire_scale=1 -j 1`, 770.5 s of CPU: placement 211 s, placement_d 49 s, sweep 510 s) gave error_ps 0.598, phase_error_ps 0.048 and power_mw 0.2148, as in the table, with m = 8 and T_F 1.323 ps. Its first edge after m went from 0 to 11 read 0.6 ps late, which moved the load step to 1.196 ps and T_O to 23.79 ps against 1.210 and 24.20 ps, and m = 8 came out 4.84 ps below its extrapolation against 3.3 ps. The bench now drops one edge more after every change. At ss that version (`signoff sim signoff/micskew.toml monitor --corner ss --at wire_scale=1 -j 1`, 770 s: placement 181 s, placement_d 37 s, sweep 552 s) gave error_ps 0.598 and power_mw 0.2148 as before, but phase_error_ps 1.275 with lags of 7.28 and -1.98 ps. Its gaps had moved the phase sweep to odd slots, so every code took its -2 ps sample before its +6 ps one, and the hit flop's memory moved the +6 ps transition by a code. The sweeps now start on the slot parity they always had (A, Z and C even, B odd), at most one slot more a change. Its T_O, 24.35 ps, also took in the early last edge of the run. A scratch run of the placement run with the closing edge at ss (the bench's `place`, same header and netlists) gave a load step of 1.205 ps, T_O 23.78 ps and a flop offset of 12.12 ps, against 1.210, 24.20 and 12.12 ps from the old runs, whose T_O took in a quarter of their early last edge. The bench with the parity rule and the closing edge has not been run whole yet.

### Second cut

Two more parts of the runs were cut, with every sweep, window and sample count as it was:

- The skew scan holds 19 slots instead of 25 (see Testbench).
- The sweep run ends on one closing slot, 100 ps after its edge, instead of two slots and 500 ps.

The before figures are from the clean-clone sign-off run of 0f4ab2a (its run folders), and the after figures from `signoff sim signoff/micskew.toml monitor --corner C --at wire_scale=1 -j 1 --out DIR` on this bench. Both are from the schematic. CPU of each run is from the bench's `cpu` lines and the bench total from cpu_seconds.

| corner, run | simulated before (ns) | CPU before (s) | simulated after (ns) | CPU after (s) |
|---|---|---|---|---|
| tt, placement | 16.91 | 221 | 15.41 | 143 |
| tt, sweep | 45.40 | 564 | 44.76 | 478 |
| tt, bench | 62.3 | 785.7 | 60.2 | 622.0 |
| ff, placement | 16.91 | 224 | 15.41 | 157 |
| ff, placement_d | 4.64 | 52 | 4.64 | 42 |
| ff, sweep | 50.18 | 689 | 49.53 | 567 |
| ff, bench | 71.7 | 966.2 | 69.6 | 767.4 |

At tt every printed figure and every hit count in counts.json came out the same: error_ps 0.602, power_mw 0.2529, phase_error_ps 0.925, a load step of 1.012 ps, a flop offset of 8.42 ps, m = 11, shift 19.00 codes, T_F 1.075 ps and windows from codes 9, 27, 3 and 0. T_O read 19.75 ps against 19.76 ps. Simulated time fell by 3.4%. The machine held a load average of about 4.5 during the after run against about 8 during the sign-off run, so the CPU fell by more (9.3 and 10.7 CPU-s per ns against 13.1 and 12.4). At the sign-off run's rate the bench would take about 757 s, 12.6 CPU-minutes against about 10 in the plan. At ff every printed figure and every hit count came out as in the clean-clone run, T_O included. The final bench has not been run at ss or at tt with wire_scale 2, which only the runs of the first version below cover.

Two other cuts were tried and taken out again (doc/failures/monitor_bench_cpu.md, Attempt 2). A change of mode alone, from sweep Z to sweep C, was made 50 ps after the last zero-sweep pulse instead of after the whole line delay, which dropped one or two slots instead of four or five. A first scan held set skews of 4, 6, 8 to 22 and 24 ps. With both, the bench gave every printed figure and hit count of the clean-clone run at tt (724.6 s: placement 191 s, sweep 533 s, 59.4 ns). At ss (695.8 s against 724.3 s) and at tt with wire_scale 2 (692.3 s against 823.5 s) every decoded figure came out the same. At ss the zero sweep started a code higher, because the predicted zero lag moved from 9.61 to 9.84 ps. The line-end delays of the skew scan vary with the skew by up to 1.2 ps (the reference line's rises as ref leaves clk behind, and the delayed line's steps by 0.6 ps where the hit flop turns), so their means depend on the skews the scan holds. With wire_scale 2, T_O read 19.72 ps against 19.73 ps. At ff (984.7 s against 966.2 s) the flop turned between set skews of 7 and 8 ps, outside the 1 ps part of that scan, so the offset read 6.00 ps against 6.54 ps and the windows moved up a code, with the same decoded figures and power_mw 0.3068 against 0.3066. The scan now steps 1 ps from 5 to 19 ps. With it and the short change of mode, the ff sweep run stopped at 43.2 ns on 'Timestep too small' at the code source of n64 (see Hazards), so the change of mode again waits for the whole line delay, and the sweep deck is the one of the clean-clone run up to its closing slot.

The 152 sample slots alone are 38 ns, about 7.6 minutes at 12 CPU-s per ns, and doc/failures/monitor_bench_cpu.md lists what could take the rest.

### Earlier runs

Before these changes no sweep had decoded at any corner. At tt every slot was read, but decoding failed because the short period's transition lay below the period window (doc/failures/monitor_window_offset.md). At ss the period and gain sweeps were read and the bench stopped on the hit flop level in the first phase sample (doc/failures/monitor_hit_flop.md). At ff an earlier bench version stopped on edge pairing (doc/failures/monitor_edge_pairing.md). The last CI run took 20 to 25 CPU-minutes a corner for the monitor bench.

## Hazards

- The switched loads draw their channel charge from the code nets. When the loads' channels were tied straight to the vdd rail in a scratch run, trap integration stalled at steps of 0.02 ps. The code nets are driven from their own sources here, as they will be from logic outputs on the die. A sweep deck at ff whose phase sweep started 0.75 ns earlier than usual stopped at 43.2 ns on 'Timestep too small' at the source of n64, so a change to a sweep's timeline must be run at every corner.
- T_O is about 20 ps and the fast cell is about 26 ps at tt, so each OPD line is near 0.8 ns long and holds three clock edges at once. Every setting must be held until the edges in flight have left the cell that changed.
