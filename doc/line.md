# Delay line

The delay line takes the reference after rx through a coarse line of inverter-pair cells, a band
mux, a 16-cell tapped section, a tap mux, a fine stage and an output buffer into the 20 fF
sampling-switch load. The code latches and the update logic sit in the same subcircuit, so the
logic only has to present its codes and the upd strobe. spice/dll_line.sp holds the subcircuit.

| port | direction | meaning |
|---|---|---|
| rxo | in | reference after rx |
| clk_out | out | sample clock into the 20 fF load |
| band1, band0 | in | band code from the logic |
| tap3 .. tap0 | in | tap code from the logic |
| fine5 .. fine0 | in | fine code from the logic, binary |
| upd | in | strobe, high for the lclk low phase after a code change |
| vdd, vss | supply | |

## Coarse line

Three 10-cell segments feed the band mux inputs 1 to 3, and rx feeds input 0 directly, so band b
starts the tapped section 10b cells after rx. Tap t is the output of t section cells, with tap 0
at the band mux output. A sixteenth section cell loads tap 15 like every other tap. Position
p = 10b + t therefore runs from 0 to 45 coarse steps.

The band mux is a two-level pass-gate tree followed by a NAND with the hold signal, so the section
is inverted and a held section sits high. The tap mux is a four-level pass-gate tree ending in one
inverter, which restores the polarity. Both trees are balanced, and every select comes from a
latch output driven by an inverter.

## Fine stage

The fine stage is five inverters whose four inner nodes carry slvt nmos loads with the gate on a
code line and the channel on the node. A load with its line high adds channel charge to the rising
edge of its node. Each code line loads one node that rises on the clock edge and one that rises
on the other edge, so both output edges move by the same amount and the duty cycle holds. The
three binary bits weigh 1, 2 and 4 units and the seven thermometer segments 8 units each. All
binary loads share node pair 1 and 2 with four of the segments, and the other three segments sit
on node pair 3 and 4, so every carry changes the delay by about one unit.

fine_decode turns fine5 .. fine3 into the thermometer lines t0 .. t6 after the latches, from the
latch complements only.

## Code update

The logic changes its codes at a rising lclk edge, and upd rises at the next falling edge. The
line never uses a code until upd has been taken into its own clock domain:

1. line_sync samples upd on two TSPC flops clocked by the tap mux output (through two small
   inverters, which keep the flops' state-dependent load off the line).
2. The enable is high for the first low half-period of the tap mux output after upd was seen.
   During it the taps on either side of the selected one are low, and the rising edge that
   follows is the first to see the new code.
3. All twelve latches open in that window: clkt for band and tap, clkf for fine.

A band change needs more, because adjacent band inputs are ten cells apart and can be in
opposite phase. The band mux compares the band code from the logic with the latched band. On a
difference, a flop clocked on the falling band edge holds the section high, two more falling
edges later (enough for the section to empty at every corner) open the band and tap latches
through clkt, and the next falling edge of the new band releases the section. The hold also
blocks the ordinary enable from clkt, so the tap mux cannot switch while edges are still in the
section. The clock pulses lost during a band change are acceptable, since band changes happen only
during the search.

Note that the latches can change a tap safely only by one step at a time unless the band changes
too. A tap jump within one band (a preset or a restart) can give one short output pulse.

## Device count

| block | devices | count | total |
|---|---|---|---|
| coarse_cell | 4 | 46 | 184 |
| band_mux | 63 | 1 | 63 |
| tap_mux | 62 | 1 | 62 |
| fine_stage | 30 | 1 | 30 |
| fine_decode | 34 | 1 | 34 |
| out_buf | 6 | 1 | 6 |
| code_latch | 10 | 12 | 120 |
| line_sync | 40 | 1 | 40 |
| dll_line | | | 539 |

This is well above the 330 devices planned for the line. The latches (120), the band hold (about
45 in band_mux) and the synchroniser (40) make up most of the excess.

## Testbench

Two command benches hold the line. Both drive rx from a 50 ohm source with 15 ps edges at 4 GHz,
load clk_out with 20 fF and run one ngspice at a time with `uic`, one thread, a 1 ps step cap
and trap integration. A held run starts with every code latch already holding its code (an `.ic`
on the latch's storage node and both outputs), so it needs no upd. A run that changes codes
presents them as the logic would: each bit through 50 ohm with 20 ps edges and 5 ps more delay
than the bit before it, and upd rising 1.2 periods after the codes.

### Static bench (line)

benches/line.py measures the line by parts with the codes held and checks the parts against the
whole line. The parts are:

| run | deck | codes | length |
|---|---|---|---|
| band0 .. band3 | whole line | band 0 tap 0 fine 0, band 1 tap 8 fine 63, band 2 tap 15 fine 0, band 3 tap 15 fine 63 | 5, 6, 7 and 8 periods |
| taps | rx, band mux at band 0, the 16 section cells and the load cell, tap mux, fine stage at fine 0, out_buf | select stepped through taps 0 to 15 from ideal sources, 5 periods each | 83 periods |
| fine | rx, one section cell with one cell of load, an inverter like the tap mux output stage (4 fins), fine stage, fine_decode, the six fine latches held transparent, out_buf | fine 0 to 63 and fine 0 again, two periods each | 133 periods |
| lock | whole line | the lock codes found from the parts | 5 to 8 periods |
| history | whole line through the latches | band 1 tap 0 at fine 20, 10, 0 and 10, 3.5 periods an update | at 1 ps and again at 0.5 ps |

A band run reads the segment ends (p10, p20, p30) and every tap node (t0 .. t15) over its last
2.2 periods, and each node must repeat within 0.1 ps. Every band needs its own run. Bands 1 and 2
read from the band 3 run (its p10 and p20 ends with the band 3 section after them) came out
6.5 ps short at tt, because the selected segment end also drives the band mux tree.

The tap run gives the delay from each tap node to clk_out with that tap selected, and also how far
each tap node moves when its own tap is selected instead of the one its band run held. On the current line this move is up to 6 ps,
because the tap mux loads the selected tap's cell. After a select change the nodes move for up to
three periods at ss (the mux nodes settle, and the disturbed edges travel down the section), so
each select is read from its fourth period. The fine run changes the code 210 ps ahead of a clk_out
rise and reads the rise one period later, and fine 0 must come back within 0.1 ps at the end. A
reading one period after the change put the first code of a thermometer segment (24 and 40) about
0.3 ps low at ss, which made a fine reversal that the line does not have when the code is held.

The delay at band b, tap t and fine f is then composed as the band run's tap t node, plus the
tap run's move of that node, plus the tap run's path from the node to clk_out, plus the fine run's
delay of fine f over fine 0. A held setting has a runt when the composed high or low pulse of
clk_out is under 40% of the period. The composition is checked against every whole-line delay
that the bench measures (the four band runs, the lock run and the three codes of the history run).
The bench fails when any of them differs by more than 1.0 ps, which is under two fine steps at
every corner and keeps the table file within the resolution the model and the logic bench need.

The bench writes the line table file line_tables.txt into its run folder (corner, 64 coarse and
64 fine records, in ps, no latency record) and names it on stderr. benches/line_static.py holds
write_tables and read_tables for the model fit and the logic bench.

| figure | meaning |
|---|---|
| span_ps | band 3 tap 15 plus the fine span, less band 0 tap 0, at fine 0 |
| band_overlap_steps | least of band b tap 15 less band b+1 tap 0, in mean coarse steps of band 0 |
| coarse_reversals | non-increasing steps along band 0's taps, band starts and band ends |
| fine_step_max_ps, fine_reversals | over fine 0 to 63 at band 0 tap 0 |
| fine_span_steps | fine 63 less fine 0, over the largest coarse step of band 0 |
| start_delay_ps | ref pin to clk_out at band 0, tap 0, fine 32 |
| history_diff_ps | band 1 tap 0 fine 10 reached from fine 20 less that reached from fine 0, the larger of the 1 ps and 0.5 ps runs (row code_history) |
| fixed_delay_ps | ref pin to clk_out at band 0, tap 0, fine 0, from the band 0 run (no row) |
| duty_pct | clk_out high time over the period at the lock codes, from the lock run (no row) |

The lock codes are the band and tap with taps 3 to 12 free of runts, whose fine code between 8
and 55 comes within one fine step of 250 ps, with the fine code nearest 32. The history run reaches
each setting through the latches, so it also covers the code update that the held runs skip.

### Change bench (line_change)

benches/line_change.py runs the whole line once with codes changed at speed. It makes the
mid-scale carry (fine 31 and 32 at band 0 tap 4), a hand-off (band 0 tap 4 fine 55 and tap 5
fine 35) and a band change (band 0 tap 15 and band 1 tap 6, fine 32), each four times in each
direction, with a settling slot after every band change. A slot is 3.5 periods, and every change
slot is 31.25 ps longer, so each kind of change in one direction lands at four phases of the
reference 62.5 ps apart, and the two directions together cover the period in 31.25 ps steps.
The run has 38 slots (35.2 ns).

We chose this from the budget. At about 14 CPU-seconds a nanosecond of the whole line, 10
CPU-minutes hold about 40 slots. The previous run (25 phases of each change in 10 ps steps,
96.5 ns) took 2387 to 2862 CPU-seconds with its sweep. The latches open in the line's own clock,
so the phase of a change against the reference moves only where upd falls against the
synchroniser's clock. A finer phase step therefore mostly tests the synchroniser, and a phase
between our steps is not tested. A band change that also changes the fine code is made only once,
on the way into the band changes, and a tap change of more than one step only with a band change.

Each rising edge is given the code of the last latch opening before it left the tap mux. An edge is
steady when it left the mux at least one period after an opening that changed the code and more than
100 ps before the next such opening, and when neither pulse beside it is longer than one period. A
code is settled when it has steady edges and every one of them has pulses of at least 40% of the
period on both sides, and its delay is the median of its steady edges. Every rising edge is checked
against the delays of the codes on either side of the opening it follows or precedes, taken
modulo the period nearest the middle of the two delays. The bench prints runt_pulses (high or low
pulses under 40% of the period) and transition_error_ps (the worst such edge), and names the worst
edge for each kind of change on stderr.

### Settings with no settled delay

At ss the tapped section of the current line loses its low pulse from tap 9 upward, so the held
output of those settings has runts. The few full-width edges left there come right after a code
change or a band hold and lie 3 to 15 ps off the setting's steady edges
(doc/failures/line_ss_settled_edges.md), so such a setting is given no delay at all. It must never
help a figure, and the benches apply these rules:

| figure | a setting with no settled delay |
|---|---|
| coarse_reversals, fine_reversals | counts as one reversal, and the next settled setting is compared with the last settled one |
| runt_pulses | its runts are counted like any other |
| transition_error_ps | its edges are still judged, but an edge whose old or new code has no delay leaves the figure unprinted |
| span_ps | unprinted without band 3 tap 15 or fine 63 |
| band_overlap_steps | unprinted without band 0 to 2 tap 15 or band 1 to 3 tap 0 |
| fine_step_max_ps | unprinted without every fine code |
| fine_span_steps | unprinted without fine 63 and every band 0 tap, since the largest coarse step is then unknown |
| start_delay_ps | unprinted without band 0 tap 0 fine 32 |

In the static bench a held setting with a runt is one with no settled delay. The fine run reads
one rise a code, so a runt at a fine code other than 0 is seen only at the codes of the whole-line
runs. A figure left unprinted is named on stderr with the settings it lacks, so its row fails in
sign-off, and the bench still exits 0. A node that does not repeat in a held run, a composition
more than 1.0 ps off the whole line, a history code with no settled delay from either side, a
delay that is not a number, an ngspice error or a table that stops short of the run's end fails
the bench.

### Line mismatch

`make line-mismatch` runs the whole line at tt and ss over seeds 1 to 10, with delvtrand drawn
with sigma 25 mV/sqrt(nfin) on every one of its devices (each cell instance gets its own copy of
its cell). Each seed is a band 0 run held at the lock codes of that corner's table file (made by
`signoff sim` first if absent) and prints the coarse steps of band 0 and the duty cycle. The run
ends with the spread of the coarse step, the hand-off error of a k calibrated from the step below
the lock tap and used on the step above it, and the duty cycle range.

## Results

Every figure below is from the schematic of the current line (before the balanced line) at
4 GHz, printed by `signoff sim signoff/micskew.toml line --corner C --out build/sim-line-C` and
`signoff sim signoff/micskew.toml line_change --corner C --out build/sim-line_change-C` for
C = tt, ss and ff. The CPU time is the bench's own (cpu_seconds), on a shared 8-core machine with
other runs going.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| span_ps | 551.6 | not printed (band 3 tap 15) | failed | at least 333.4 |
| band_overlap_steps | 7.157 | not printed (band 0 to 2 tap 15) | failed | at least 2 |
| coarse_reversals | 0 | 10 | failed | 0 |
| fine_step_max_ps | 0.6367 | 0.7101 | failed | at most 1.5 at ss |
| fine_reversals | 0 | 0 | failed | 0 |
| fine_span_steps | 2.157 | not printed (band 0 taps 9 to 15) | failed | at least 1.5 |
| start_delay_ps | 150.2 | 197.2 | failed | below 200 |
| history_diff_ps | 0.0007 | 0.0063 | failed | at most 0.1 |
| fixed_delay_ps | 131.7 | 176.9 | failed | |
| duty_pct at the lock codes | 50.65 | 54.04 | failed | |
| lock codes | band 0 tap 7 fine 39 | band 0 tap 3 fine 30 | band 1 tap 5 fine 36 | |
| worst composed delay less the whole line | +0.170 ps | -0.800 ps | -1.429 ps at band 1 tap 5 fine 36 | 1.0 ps either way |
| CPU seconds | 536.2 | 513.0 | 575.0 | 480 |

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| runt_pulses | 0 | 11 | 0 | 0 |
| transition_error_ps | 15.00 | not printed (band 0 tap 15 fine 32) | 13.34 | at most 0.5 |
| worst edge at the carry | 0.039 ps | 0.359 ps | 0.035 ps | |
| worst edge at a hand-off | 1.673 ps | 9.46 ps | 3.53 ps | |
| worst edge at a band change | 15.00 ps (1.46 ps where fine stays 32) | no band change judged | 13.34 ps (0.25 ps where fine stays 32) | |
| CPU seconds | 443.1 | 528.1 | 572.4 | 600 |

At ff the static bench failed its composition check at the lock codes, so it printed no figure
there ("failed" above). The lock codes fall in band 1 at tap 5, while the band 1 run holds tap 8,
and the move of a tap node between those selects taken from the tap run was 1.43 ps off the whole
line. This is the select-dependent tap load of the current line, which the buffered taps remove.
The tt and ss static runs were made with a tap run half a period shorter at its end, which ff
needed to find two clk_out pulses at tap 15.

Other figures from the same static runs, read from the table files:

| figure | tt | ss | ff |
|---|---|---|---|
| coarse step, mean over band 0 | 13.79 ps | 19.03 ps | |
| coarse steps, all bands | 11.54 to 17.33 ps | 16.07 to 24.60 ps | |
| segment cell (band b+1 tap 0 less band b tap 0, over ten) | 9.80 to 10.82 ps | 14.16 to 15.60 ps | |
| band b tap 15 less band b+1 tap 0 | 98.7 to 109.5 ps | 129.5 to 145.0 ps | |
| fine span, fine 0 to 63 | 37.27 ps | 40.89 ps | |
| fine steps | 0.12 to 0.64 ps | 0.11 to 0.71 ps | |

- The static figures at tt agree with the previous whole-line sweep within 0.01 in every figure
  but fine_step_max_ps (0.6367 against 0.6446 ps), which the fine run reads on a smaller deck.
  At ss they agree within 0.2 ps and give the same ten settings with no settled delay.
- At ss the held output has a runt at band 0 taps 9 to 15 and at taps 13 to 15 of bands 1 to 3,
  since the section loses its low pulse. The ten of these settings on the coarse ramp are the ten
  coarse reversals and leave span_ps, band_overlap_steps and fine_span_steps unprinted.
- The history difference is far below 0.1 ps at tt and ss, so the 2.4 ps seen between two
  loop runs does not come from the line's code history at band 1 tap 0 fine 10.
- The tt change run was made before the bench named the worst edge for each kind of change, and
  those three figures were read from its waveforms with the same function (kind_errors).
- The 15.0 ps at tt and 13.34 ps at ff come from the one change that moves the band and the fine
  code together (band 0 tap 4 fine 55 to band 1 tap 6 fine 32). Its whole first slot lies at the
  delay of fine 55, and the next update with the same code corrects it
  (doc/failures/linebench_band_fine_change.md). The other band changes stay within 1.46 ps at tt
  and 0.25 ps at ff, and the hand-off within 1.67 ps at tt and 3.53 ps at ff.
- At ss band 0 tap 15 fine 32 has no settled delay in the change run, so the band changes cannot be
  judged and transition_error_ps is not printed. The judged edges reach 9.46 ps after a hand-off.
  All 11 runts are low pulses of 93 to 96 ps while band 0 tap 15 is held or being left.
- The change bench is within its 600 CPU seconds at every corner, and the static bench is over its
  480 at tt and ss. The static bench spends about a quarter of
  its time in the tap run, which holds each select five periods because a select change moves the
  unbuffered section for three periods at ss. With a buffer on every tap a select change should not
  reach the section, and the tap run can then hold each select two or three periods.

### Step cap

We compared each bench at tt with the 1 ps cap against the same bench at 0.5 ps
(`LINE_STEP_CAP=0.5e-12 signoff sim ...`, schematic). The static comparison was made with an
earlier form of the static bench (tap run 3 periods a select, fine run one period a code), whose
decks were otherwise those above.

| figure | 1 ps | 0.5 ps |
|---|---|---|
| span_ps | 551.6 | 550.7 |
| band_overlap_steps | 7.157 | 7.164 |
| fine_step_max_ps | 0.6497 | 0.6462 |
| fine_span_steps | 2.158 | 2.158 |
| start_delay_ps | 150.2 | 150.2 |
| history_diff_ps | 0.0007 | 0.0005 |
| fixed_delay_ps | 131.7 | 131.6 |
| duty_pct | 50.65 | 50.64 |
| static CPU seconds | 416.8 | 731.8 |
| runt_pulses | 0 | 0 |
| transition_error_ps | 15.00 | 15.01 |
| worst edge at a carry, hand-off, band change | 0.039, 1.673, 15.00 ps | 0.040, 1.727, 15.01 ps |
| line_change CPU seconds | 443.1 | 884.6 |

At 0.5 ps the composed coarse delays move by -0.05 to -0.94 ps (most at band 3), the coarse
steps by at most 0.03 ps, the fine delays by at most 0.024 ps and the fine steps by at most
0.011 ps. The settled delays of the change run move by -0.11 to -0.38 ps. Every figure that
a row judges is a difference and moves by less than a tenth of its margin or of a fine step, so
both benches keep the 1 ps cap, which halves their CPU time.

### Line mismatch

`make line-mismatch` has not been run yet. Its unit tests pass, but the ten seeds at tt and ss wait
for the line to be final (the balanced line), so the coarse step spread, the hand-off error of a
calibrated k and the duty cycle under mismatch are still unknown.

### Run time

The previous line bench ran a sweep (84.6 ns) and a change run (96.5 ns) on the whole line, 2553.8,
2386.7 and 2861.6 CPU seconds at tt, ss and ff. The static bench measures the same figures by parts
and the change bench makes fewer changes, so together they take 536.2 + 443.1 s at tt and 513.0 + 528.1 s at ss against 2553.8 and 2386.7 s before, and
572.4 s for the change bench at ff (the static bench failed there after 575.0 s).

The static bench misses its 8 CPU-minutes (480 s) at every corner run. We tried these forms, each
with `signoff sim signoff/micskew.toml line` on the schematic:

| form | result |
|---|---|
| tap run 3 periods a select read from the second, fine run one period a code | 416.8 s at tt with every figure; at ss a tap node did not settle (2.74 ps), and later a fine reversal at code 24 that the held line does not have |
| tap run 5 periods a select read from the fourth, fine run as above | 499.6 s at ss, fine reversal at code 24 and fine_step_max_ps 0.99 ps |
| fine run two periods a code, bands 1 and 2 read from the band 3 run | composition 6.5 ps off at band 1 tap 0 (tt), 9.4 ps (ss) |
| band runs at taps 0 and 15 only, tap run 3 and then 4 periods a select | composition 2.2 ps off at band 1 tap 0 (tt), and a tap node unsettled at ss (0.4 ps) |
| the final form (tap run 5 periods, fine run two periods, four band runs) | 536.2 s at tt and 513.0 s at ss, within 0.8 ps of the whole line; at ff 1.43 ps off at the lock codes after 575.0 s |

## Limits

- A hand-off tap step still moves one edge outside the old and new delays. With the latch
  outputs at 4 fins the first edge after a hand-off is 1.67 ps out at tt (it was 3.62 ps with
  2 fins), and the first edge after a band change 1.46 ps. Faster selects or an earlier window
  only move the error from one step direction to the other, which points to charge sharing in the
  level-1 nodes of the tap mux tree rather than to late selects. An inverter on every tap ahead of
  the mux is the likely fix (32 more devices), not yet tried. doc/failures/line_tap_step.md has
  the runs.
- At ss the tap mux output's low pulse is 82 to 105 ps at taps 8 to 15 with the codes held, below
  the 100 ps (40% of the period) that the runt count allows, so the ss runts are a duty-cycle loss
  along the section and not a code-change fault.
- The fixed path is too slow for the plan. Band 0, tap 0, fine 0 is 176.9 ps at ss against the
  150 ps that 5 GHz needs, and the start delay at ss (197.4 ps) has almost no margin to 200 ps.
  The fine stage alone is about 52 ps at code 0 at tt, because the off-state load of the switched
  devices is about as large as the switched part.
- The coarse step is 13.8 ps at tt on average and up to 24.5 ps at ss, above the 12 ps and 18 ps of
  the plan, and the tap mux is far from equal delay on every path.
- Section cells carry the tap mux load and the segment cells do not, so band b+1 tap 6 is about
  one coarse step earlier than band b tap 15 rather than one step later. Each search step across
  a band change therefore does not add a coarse step.
- A deck holding dll_line has no DC operating point and must start with `uic`.
