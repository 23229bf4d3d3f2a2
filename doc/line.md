# Delay line

The delay line takes the reference after rx through a coarse line of inverter-pair cells, a band
mux, a 16-cell tapped section, a tap mux, a fine stage and an output buffer into the 20 fF
sampling-switch load. The code latches and the update logic sit in the same subcircuit, so the
logic only has to present its codes and the upd strobe. spice/dll_line.sp holds the subcircuit,
and spice/dll.sp places it behind rx, beside pd and div16.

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

A coarse cell is a pair of 2-fin inverters with a third 2-fin inverter on its mid node as a dummy.
Its output drives the next cell and one tap_buf, a 2-fin inverter that serves as a tap buffer, a
band buffer or a dummy. Both nodes of every cell therefore drive two 2-fin inverter inputs
whatever the codes, and the P/N imbalance of the first inverter cancels in the second at every
corner. Dummy outputs carry the same wire load as a tap net, so every tap_buf switches the same
charge.

Three 10-cell segments feed band inputs 1 to 3, and rxo feeds input 0, so band b starts the
tapped section 10b cells after rx. Segment and section cells are the same cell with the same
loads, so a band is ten coarse steps. Tap t is the output of t section cells, with tap 0 at the
band mux output, and a tap_buf stands in for a sixteenth cell on tap 15. Position p = 10b + t
therefore runs from 0 to 45 coarse steps.

The band path has three inversions (band buffer, band tristate and the hold NAND), so the section
is inverted against rxo and clk_out. A tap's low phase comes just before clk_out's falling edge,
which is where the code update needs it.

## Band and tap selection

Both muxes take buffered inputs, so a select change never reaches the coarse line. Every mux input
is a tristate inverter with its input devices at the rails and its enable devices at the shared
node, so a disabled input keeps its edges off that node. The enables come from a one-hot decode of
two select bits (a NOR and an inverter for each line), which sits off the clock path.

- band_mux: four 4-fin tristates on node m, then a NAND with holdb that drives tap 0 like a
  coarse cell (2-fin pull-ups, 4-fin series pull-downs). The hold logic is unchanged.
- tap_mux: sixteen 4-fin tristates in four rows of four, enabled by the decode of tap1 and tap0,
  then four 4-fin row tristates, enabled by the decode of tap3 and tap2, onto tout. Every path has
  the same devices and loads, but not the same delay, because the unselected rows keep switching
  (0.98 ps spread over the 16 inputs at ss, see Hand runs).

tout is inverted against the tap, and line_sync clocks from it through one 2-fin inverter.

## Fine stage

The fine stage is a chain of eight inverters (6-fin pull-up, 5-fin pull-down) whose nodes n1 to
n7 and out carry the loads. A load unit is a 1-fin nmos switch with its gate on a code line, in
series with an slvt pmos whose gate forms the capacitor (2 fins, source and drain at vdd). With
the line high the switch connects the capacitor to the node, and with the line low the node sees
only the switch's overlap and junction, so the off-state load is small and most of the fine
stage's delay at code 0 is the eight inverters.

Every thermometer segment is eight units, one on each node. b2 is four units (n5 to n7 and out),
b1 two (n3, n4) and b0 one (n1). Because every segment is spread over the whole chain, it sees
the same edges as the binary units below it, and a carry changes the delay by about one unit.
Loads grouped on a few nodes did not behave this way (doc/failures/line_fine_switched_load.md).
Each segment loads four rising and four falling nodes, so both clk_out edges move by the same
amount. b0 loads n1 alone, which moves the rising edge of clk_out less than the falling edge
(0.55 and 1.11 ps at ss).

fine_decode turns fine5 .. fine3 into the thermometer lines after the latches, from the latch
complements. t3 is fine5 itself, so the fine5 latch's true output drives that line directly. The
true outputs of the fine4 and fine3 latches stay open. Their output inverters remain, so every
latch's qb carries the same load. Each thermometer line reaches eight switch gates and is static
between updates.

out_buf is an 8-fin inverter and a 32-fin inverter into the 20 fF load.

## Code update

The logic changes its codes at a rising lclk edge, and upd rises at the next falling edge. The
line never uses a code until upd has been taken into its own clock domain:

1. line_sync samples upd on two TSPC flops clocked by the inverse of tout through one 2-fin
   inverter, which keeps the flops' state-dependent load off the line. The enable stack
   (6 fins), the clkt pull-down pair (5 fins) and the 8-fin clock drivers are sized for the ss
   corner, where the window is tightest.
2. The enable is high for the first low phase of the selected tap after upd was seen. During it
   the taps on either side of the selected one are low as well, and the edge that follows is
   clk_out's falling edge. The sampling edge comes half a period later.
3. All twelve latches open in that window: clkt for band and tap, clkf for fine.

A band change needs more, because adjacent band inputs are ten cells apart and can be in opposite
phase. The band mux compares the band code from the logic with the latched band. On a difference,
a flop clocked on the falling edge of m holds the section high, two more falling edges later
(enough for the section to empty at every corner) open all twelve latches through clkt and clkf,
and the next falling edge of m releases the section. The fine latches open as well, because the
logic may change the fine code in the same update, and the fine stage is empty by then. The hold
also blocks the ordinary enable from clkt, so the tap mux cannot switch while edges are still in
the section. The clock pulses lost during a band change are acceptable, since band changes happen
only during the search.

Note that the latches can change a tap safely only by one step at a time unless the band changes
too. A tap jump within one band (a preset or a restart) can give one short output pulse.

div16 takes the reference from its own rx off the reference pin (spice/dll.sp), so the divider's
state never loads the line's input.

## Wire loads

Nets between cells carry 0.15 fF plus 0.1 fF for every device terminal they reach, times
wire_scale and wire_spread. These are the tap and band buffer outputs, rxo, the select and code
lines, tout, the fine stage output, and clkt and clkf, each of which reaches eighteen terminals.
Coarse nodes are abutted and carry only their cell's own 0.15 fF.

## Device count

| block | devices | count | total |
|---|---|---|---|
| coarse_cell | 6 | 45 | 270 |
| tap_buf | 2 | 49 | 98 |
| band_mux | 91 | 1 | 91 |
| tap_mux | 128 | 1 | 128 |
| fine_stage | 142 | 1 | 142 |
| fine_decode | 32 | 1 | 32 |
| out_buf | 4 | 1 | 4 |
| code_latch | 10 | 12 | 120 |
| line_sync | 40 | 1 | 40 |
| dll_line | | | 925 |

The first cut had 539 devices. Balancing the cells costs 184 (a dummy on every mid node and a
tap_buf on every cell output), and the decoded tristate muxes cost 94 more than the pass-gate trees
they replaced. The switched-load fine stage has 118 more devices than the two-inverter stage before
it, and fine_decode lost the inverter that made t3. At 36 us per device and time step the line
costs about 33 ms a step.

## Hand runs

The figures in this section are from schematic hand decks at the spice/dll.sp level, not from the
line bench. Each deck drives rx from a 50 ohm source with 15 ps edges at 4 GHz, loads clk_out with
20 fF, presents the codes as sources through 50 ohm and raises upd once after each code change. It
runs at 1 ps steps from `uic`. Corners are tt (0.70 V, 25 C, wire spread 1.0), ss (0.665 V,
125 C, 1.1) and ff (0.735 V, -40 C, 0.9). Delays are taken from the reference pin at half supply.

### Switched-load fine stage

The present fine stage was measured in two decks:

- The fine-stage deck holds two coarse cells and a tap buffer into the tap mux at tap 0, the
  line_sync inverter on tout, the fine stage with fine_decode and out_buf into 20 fF, and the
  codes as DC levels through 4-fin latch output inverters. It runs 2.5 ns a code, and delays are
  taken from the tap buffer output to clk_out.
- The static line deck is the dll-level deck above, with band 0 tap 0 at fine 0, 32 and 63 and
  then band 3 tap 15 at fine 0, 1.75 ns a code after a 2.5 ns start (8.5 ns in all).

Static line deck, with rx at 4 and 8 fins:

| figure | tt | ss | ff |
|---|---|---|---|
| fixed path (band 0 tap 0 fine 0) | 108.5 ps | 149.2 ps | 82.0 ps |
| start delay (fine 32) | 124.4 ps | 172.1 ps | 93.7 ps |
| fine 63 | 143.2 ps | 199.1 ps | 107.7 ps |
| fine span | 34.66 ps | 49.86 ps | 25.68 ps |
| coarse step, taps 0 to 15 | 10.70 ps | 14.60 ps | 8.23 ps |
| fine span in coarse steps | 3.24 | 3.41 | 3.12 |
| k, fine codes in a coarse step | 19.8 | 18.7 | 20.5 |
| band 3 tap 15, fine 0 | 589.2 ps | 804.7 ps | 452.5 ps |
| clk_out high pulse, band 0 tap 0 | 124.6 ps | 123.5 ps | 125.6 ps |
| clk_out high pulse, band 3 tap 15 | 125.3 ps | 124.2 ps | 125.9 ps |
| CPU seconds | 254 | 247 | 309 |

With rx at 2 and 4 fins the same deck gave a fixed path of 111.5, 153.8 and 84.0 ps and start
delays of 127.4, 176.7 and 95.7 ps (tt, ss, ff), with the same span and coarse step to within
0.02 ps.

The fine-stage deck at ss over all 64 codes gave a span of 49.87 ps on the rising edge of clk_out,
the same as the line deck. Every step is positive, from 0.49 to 1.07 ps with a mean of 0.79 ps,
and the largest steps are the carries into a thermometer segment (1.03 to 1.07 ps from fine 31
up). The falling edge has two steps below zero (-0.12 ps at fine 1 to 2, -0.06 ps at fine 5 to
6), because b0 loads one node only. The slowest node edge is 19.0 ps (20 to 80%, at fine 63) and
clk_out's edge 16.5 ps. Against the two-inverter stage in the same deck, fine 0 is 3.4 ps faster
(97.7 against 101.1 ps) and the span 1.85 times larger (49.87 against 26.98 ps), and that stage's
slowest node edge was 41.5 ps at fine 63.

The same units on 5/4-fin inverters (fine-stage deck, ss) gave 62.48 ps of span, 4.28 coarse
steps, but fine 0 was 2.2 ps slower (99.9 ps) and the slowest node edge reached 21.0 ps at
fine 63. We kept 6/5 fins, so the span is about 3.3 coarse steps at every corner instead of four.

The fixed path at ss is 149.2 ps, under the 150 ps of the plan. The fine stage took 4.4 ps off it
at fine 0 (153.8 against 158.2 ps, with the new code-line wire loads), and rx at 4 and 8 fins took 4.6 ps more (a deck of rx alone with the first coarse cell,
band buffer 0 and the divider's receiver on the pin gave 3.5 ps of it at the band buffer
output). The band path, the tap path and out_buf are unchanged.

Code changes, first clk_out rising edge after each latch opening against the steady delays of the
old and new codes (dll-level deck, 2 ns a code after a 2.5 ns start, upd 1.2 periods after each
change):

| change | tt | ss | ff |
|---|---|---|---|
| band change, band 0 tap 4 to band 1 tap 6, fine 32 | 0.94 ps beyond new | 2.40 ps beyond new | 0.43 ps beyond new |
| band change back, band 1 tap 6 to band 0 tap 4 | between | between | between |
| fine 32 to 55 at tap 4 | between | between | between |
| hand-off up, tap 4 fine 55 to tap 5 fine 35 | 0.38 ps beyond new | between | 0.53 ps beyond new |
| hand-off down, tap 5 fine 35 to tap 4 fine 55 | between | between | between |
| CPU seconds | 416 | 439 | 481 |

Before rx was enlarged the same deck gave the same results to within 0.03 ps at every corner. No
change gave a clk_out high pulse shorter than 120 ps. The hand-off up was made twice with the same
result. The first edge after the fine change from 32 to 55 still had the old delay (within 0.04
ps), probably because the fine latches open after that edge has passed most of the loaded nodes.
The next edge lay between the two delays (0.37 ps short of the new one at ss, within 0.03 ps of it
at tt and ff, before rx was enlarged).

The band change up is worse than on the two-inverter stage (1.20 ps at ss, 0.28 ps at tt), and it
is the largest error here. doc/failures/line_fine_band_hold.md has the figures and a likely
cause in the units' nmos switches, which is not confirmed. The hand-off up at ff (0.53 ps) is just
over the 0.5 ps of code_transition.

### Two-inverter fine stage

The figures from here to the end of this section are from the line with the two-inverter fine
stage and rx at 2 and 4 fins. The coarse cells, muxes, latches and out_buf are the same in the
present line, so the coarse, tap and band figures still describe it. The fine, fixed-path and code-change figures do
not.

Static runs (band 0 tap 0, codes held, 2.2 ns):

| figure | tt | ss | ff |
|---|---|---|---|
| fixed path (fine 0) | 114.3 ps | 158.2 ps | 85.1 ps |
| fine 63 | 137.0 ps | 185.1 ps | 105.6 ps |
| fine span | 22.8 ps | 26.9 ps | 20.5 ps |
| coarse step, section cells 1 to 15 | 10.63 ps | 14.47 ps | 8.19 ps |
| fine span in coarse steps | 2.14 | 1.86 | 2.51 |
| rising less falling delay of a section cell | -0.08 ps | -0.15 ps | -0.03 ps |
| tap high pulse, tap 1 to tap 15 | 123.8 to 124.7 ps | 123.7 to 125.3 ps | 123.9 to 124.2 ps |
| clk_out high pulse | 125.5 ps | 124.1 ps | 126.6 ps |

At ss the fixed path splits into rx 14.9 ps, band path 32.3 ps (band buffer, band tristate and
NAND), tap path 42.5 ps (tap_buf, column and row tristates), fine stage 41.8 ps and out_buf
27.4 ps. These parts are from a run with slightly smaller wire loads on the code lines, which gave
158.8 ps in all. With the 45 coarse steps and the fine span, the delay range at ff is 389 ps.

At band 3 tap 15 (ss, fine 0) clk_out rose 812.7 ps after the reference pin, 45 steps of
14.54 ps above band 0 tap 0. After the thirty segment cells and the band mux the section input was
high for 120.8 ps (123.6 ps at band 0), so a segment cell loses 0.09 ps of high pulse like a
section cell, and clk_out was still high for 124.8 ps.

Sweeps at ss, one code every 1.25 ns, steady delay from the last two edges of each code:

- Fine 0, 1, 7, 8, 15, 16, 31, 32, 47, 48, 55, 56, 62 and 63 at band 0 tap 0 gave 158.15, 158.64,
  161.51, 161.61, 164.94, 165.08, 171.78, 171.93, 178.47, 178.62, 181.74, 182.05, 184.65 and
  185.08 ps. Every step is positive, the largest is the least significant bit (0.49 ps), and a
  carry into a thermometer segment is the smallest (0.10 ps at 7 to 8). The mean step is 0.43 ps.
  The start delay (fine 32) is 171.9 ps at ss, 124.9 ps at tt and 94.7 ps at ff (static runs).
- Taps 0 to 15 at fine 0 gave coarse steps of 14.29 to 15.36 ps at clk_out. The delay from a tap's
  falling edge to tout is 42.0 to 42.2 ps in rows 0 and 1 (42.5 ps at tap 0, which the NAND
  drives) and 42.7 to 43.0 ps in rows 2 and 3, so the spread over all 16 inputs is 0.98 ps. The
  three unselected row nodes keep switching, because a column enable reaches every row, and they
  couple into tout through the disabled row tristates. The step across a row boundary carries this
  offset (15.36 ps from tap 7 to 8).

Code changes, the first clk_out rising edge after each latch opening against the steady delays of
the old and new codes (2 ns a code at tt and ff, 1.25 ns at ss). "Between" means that the edge lay
between the two delays.

| change | tt | ss | ff |
|---|---|---|---|
| hand-off up, tap 4 fine 55 to tap 5 fine 35 | between | between | between |
| hand-off down, tap 5 fine 35 to tap 4 fine 55 | 0.01 ps out | 0.51 ps out | between |
| carry, fine 55 to 31 and 31 to 32 | between | between | between |
| band change, band 0 tap 4 to band 1 tap 6, fine 32 | 0.28 ps out | 1.20 ps out | 0.10 ps out |
| band change, band 1 tap 6 to band 0 tap 15, fine 32 | 0.21 ps out | 0.51 ps out | 0.10 ps out |
| row crossing, tap 3 to 4 at fine 55 | | 0.01 ps out | |
| row crossing, tap 4 to 3 at fine 55 | | 0.22 ps out | |

No change gave a clk_out pulse shorter than 40% of the period. The tt entries for the carry and the
band changes and the row crossings at ss come from runs before the last line_sync sizing (enable
stack 4 fins, clkt pull-down pair 3 fins, 4-fin clock drivers). Every other entry is from the
present schematic.

The band changes above keep fine 32. A band change with a fine change was run at tt and ss in
the line_change bench's form (skewed code bits, upd held until the next change, slots of 3.5
periods, 8 ns). Band 0 tap 4 fine 55 to band 1 tap 6 fine 32 gave its first edge 0.16 ps (tt) and
1.20 ps (ss) outside, with all twelve latches holding the new code, and the way back lay between
the two delays at both corners. The same band change with fine 55 held gave 0.41 and 1.66 ps out.
That error comes from the tap mux and the fine stage, whose tristate stack nodes and fine code
lines settle differently after the 1 ns hold than in steady running.
doc/failures/line_band_change_first_slot.md has the figures.

Approached from band 0 tap 15 and from band 2 tap 0, band 1 tap 0 fine 10 gave 224.83 and
224.82 ps at tt (the same deck, 2.5 ns a code). The same setting with an XSPICE device in the deck
(trtol cut to 1), with `.options xtrtol=7`, and with no XSPICE device gave 242.08 ps in all three,
so at a 1 ps step cap the trtol setting does not move the line. Those three runs took their codes
from power-up, and the band-change opening did not yet open clkf, so the fine latches kept their
power-up state and the figure is not that of fine 10.

The first load after power-up is a band change whenever the latches come up in another band. In a
deck built like the model bench's line deck (tt, band 0 tap 11 at fine 39 for 12 periods, then
fine 51 for 8), the latches came up at band 3, and the first upd opened clkt and clkf together.
Fine 39 read 247.21 ps and fine 51 read 251.37 ps. The line before the clkf change read 256.75 ps
in the first window, because its fine latches kept fine 63
(doc/failures/line_lock_point_first_load.md).

### Mismatch

Every device of dll_line was given its own delvtrand, drawn with a sigma of 25 mV over the root of
its fin count, in ten seeds at tt and ss (numpy's default generator, seed 1000 times the seed plus
1 at tt and 2 at ss). Each is a static hand run at band 0 tap 8 fine 0, 2.2 ns, as above. The
coarse steps are those of section cells 1 to 15, from tap to tap, so the tap mux's own mismatch is
not in them. The hand-off error is the largest difference between two neighbouring steps, which is
what a k calibrated at one tap misses at the next.

| figure | tt | ss |
|---|---|---|
| coarse step, nominal | 10.63 ps | 14.47 ps |
| standard deviation of the steps within one line, mean over seeds | 0.42 ps | 0.60 ps |
| smallest and largest step over all seeds | 9.59 to 11.97 ps | 13.08 to 16.52 ps |
| clk_out high pulse at band 0 tap 8 | 120.7 to 132.7 ps | 113.8 to 131.6 ps |
| hand-off error, worst seed | 1.74 ps (4.8 fine codes) | 2.88 ps (6.7 fine codes) |

The hand-off error is well above one fine code, so a k calibrated at one tap does not hold at the
next to within a code. The line bench was not run on this line.

## Testbench

benches/line.py is a command bench. It drives rx from a 50 ohm source with 15 ps edges at 4 GHz,
loads clk_out with 20 fF, and presents the codes as the logic would: each bit through 50 ohm with
20 ps edges and 5 ps more delay than the bit before it (55 ps from the first bit to the last), and
upd rising 1.2 periods after the codes. A code changes every 3.5 periods. Two transients run one
after the other, so the bench never holds more than one ngspice. Both start from power-up (`uic`)
at 1 ps steps and save only the five probed nodes:

- sweep: band 0 at every tap, the ends of bands 1 to 3 (every step between them is a band change),
  and fine 0 to 63 at band 0 tap 0 (95 updates, 84.6 ns)
- change: the mid-scale carry (fine 31 and 32), a hand-off (tap 4 fine 55 and tap 5 fine 35) and a
  band change (band 0 tap 15 and band 1 tap 6), each in both directions at every phase of the
  period in 10 ps steps (108 updates, 96.5 ns)

The latch clocks clkt and clkf are recorded, and each output edge is given the code of the last
latch opening before it left the tap mux. An edge is steady when it left the mux at least one
period after an opening that changed the code and more than 100 ps before the next such opening,
and when neither pulse beside it is longer than one period (the first edge after a band hold is
not steady). A code is settled when it has steady edges and every one of them has pulses of at
least 40% of the period on both sides. Its delay is then the median of its steady edges. Every
rising edge, steady or not, is checked against the delays of the codes on either side of the
opening it follows or precedes. Delays are taken modulo the period and unwrapped along the tap and fine
ramps. Each band start is placed ten mean coarse steps above the start of the band below, and each
band end fifteen steps above its own start, because the segment cells are faster than the section
cells and 30 of them fall 114 ps short of 30 section steps at ss, close to half a period. The
only assumption is that band 0, tap 0, fine 0 is shorter than one period.

| figure | meaning |
|---|---|
| span_ps | band 3 tap 15 plus the fine span, less band 0 tap 0, at fine 0 |
| band_overlap_steps | least of band b tap 15 less band b+1 tap 0, in mean coarse steps |
| coarse_reversals | non-increasing steps along band 0's taps, band starts and band ends |
| fine_step_max_ps, fine_reversals | over fine 0 to 63 |
| fine_span_steps | fine 63 less fine 0, over the largest coarse step of band 0 |
| runt_pulses | high or low pulses under 40% of the period in both runs |
| transition_error_ps | worst edge outside the old and new delays in both runs |
| start_delay_ps | reference pin to clk_out at band 0, tap 0, fine 32 |

### Settings with no settled delay

At ss the tapped section loses its low pulse from tap 9 upward, so the held output of those
settings has runts. The few full-width edges left there come right after a code change or a band
hold, and lie 3 to 15 ps off the setting's steady edges (doc/failures/line_ss_settled_edges.md),
so such a setting is given no delay at all. It must never help a figure, and the bench applies
these rules:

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

A figure left unprinted is named on stderr with the settings it lacks, so its row fails in
sign-off. When only one of the two runs could be judged in full, its transition error is given on
stderr as well. The bench still exits 0 when both transients ran, and prints every other figure.
A missing band 0 tap 0 fine 0, which anchors every delay, a delay that is not a number, an ngspice
error or a table that stops short of the run's end fails the bench.

## Results

Every figure below is from the schematic at 4 GHz, printed by the full bench (both transients,
one after the other) with `signoff sim signoff/micskew.toml line --corner C --out build/sim-line-C`
for C = tt, ss and ff. The CPU time is the bench's own (cpu_seconds), with three corners running
at once on a shared 8-core machine.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| span_ps | 551.7 | not printed (band 3 tap 15) | 408.2 | at least 333.4 |
| band_overlap_steps | 7.158 | not printed (band 0 to 2 tap 15) | 7.343 | at least 2 |
| coarse_reversals | 0 | 10 | 0 | 0 |
| fine_step_max_ps | 0.6446 | 0.7125 | 0.6104 | at most 1.5 at ss |
| fine_reversals | 0 | 0 | 0 | 0 |
| fine_span_steps | 2.145 | not printed (band 0 taps 9 to 15) | 2.772 | at least 1.5 |
| runt_pulses | 0 | 55 | 0 | 0 |
| transition_error_ps | 3.101 | not printed (see below) | 3.536 | at most 0.5 |
| start_delay_ps | 150.3 | 197.4 | 117.9 | below 200 |
| CPU seconds | 2553.8 | 2386.7 | 2861.6 | |

Other figures from the same runs, read from the sweep:

| figure | tt | ss | ff |
|---|---|---|---|
| band 0, tap 0, fine 0 from the reference pin (rx included) | 131.7 ps | 176.9 ps | 100.1 ps |
| coarse step, mean over band 0 | 13.80 ps | 19.39 ps (taps 0 to 8) | 10.15 ps |
| coarse steps of band 0 | 11.6 to 17.4 ps | 16.2 to 24.5 ps (taps 0 to 8) | 8.4 to 12.8 ps |
| segment cell (band 1 tap 0 less band 0 tap 0, over ten) | 10.82 ps | 15.58 ps | 7.77 ps |
| fine span, fine 0 to 63 | 37.30 ps | 40.86 ps | 35.60 ps |
| fine steps | 0.13 to 0.65 ps | 0.11 to 0.71 ps | 0.12 to 0.61 ps |

- The coarse step repeats a four-tap pattern. Edges on the unselected branches of the tap mux
  couple through the off pass gates, so each tap's delay depends on the phase of its neighbours.
- The segment cells carry no tap load, so they are faster than the section cells.
- The mean fine step is 0.59 ps at tt, so k is about 23 codes. Carries into a thermometer segment
  are the smallest steps, because a segment adds about 6% less than eight binary units.

At ss the tapped section loses its low pulse from tap 9 upward. With the codes held, every one of
band 0 taps 9 to 15 gives output low pulses under 100 ps (86 to 100 ps), and so do the tap 15 ends
of bands 1 to 3 once the band hold has passed (95 to 100 ps). These ten settings have no settled
delay. They are the ten coarse reversals, and they leave span_ps, band_overlap_steps and
fine_span_steps unprinted. The settled taps 0 to 8 and the band starts are in order, and the fine
sweep at tap 0 is clean. Every one of the 55 runts is a short low pulse at an upper tap: 27 in the
sweep, while band 0 taps 10 to 15 and the tap 15 ends are held or being left, and 28 in the change
run, around the band changes between band 0 tap 15 and band 1 tap 6.

transition_error_ps is not printed at ss, because band 0 tap 15 fine 32 in the change run and the
ten settings above in the sweep have no settled delay. The edges that could be judged reach
3.82 ps in the sweep and 9.46 ps in the change run, where the first edge after a hand-off step
down lies 9.46 ps beyond both codes at every phase. The mid-scale carry stays within 0.36 ps.

The change run gives two problems with code changes at tt and ff, with no runt pulse at either
corner:

- The first edge after a band change lies 3.10 ps outside both codes at tt (1.98 ps at ff).
- The first edge after a hand-off lies 1.68 ps outside both codes at tt (3.54 ps at ff). The
  mid-scale carry stays within 0.04 ps at tt and 0.02 ps at ff.

## Run time

The bench used to start its two transients side by side. It took 3440 CPU seconds at tt in CI, and
2199.9 s at ss on this machine (`--out build/sim-line-ss-old`, the bench before these changes). It
now runs them one after the other, which took 40 to 49 minutes of wall time a corner here. The
CPU time did not fall: the runs above took 2553.8, 2386.7 and 2861.6 s, and an earlier run of the
same decks at tt, ss and ff took 2588.6, 2439.8 and 2890.7 s, so the ss figure against the old
bench's 2199.9 s is within the spread of this shared machine. The 3440 s from CI came from another
machine under an 8-job sign-off and cannot be compared directly. The schedule holds each code once
and makes each change once at each of the 25 phases, so there is little to cut there, and we
looked at the simulator instead:

- The decks now save only the five probed nodes. Every time point and every written sample stay
  exactly the same (the trial deck below wrote the same 9024 rows), and a full transient no longer
  keeps about 1 GB of vectors. The CPU time it saves was within the spread of repeated runs on the
  shared machine (86 to 134 s for the same trial deck).
- A larger maximum time step cuts the time but moves the delays, so we kept 1 ps. The table below
  is from a trial deck at tt (band 0 fine 32, taps 0 to 3 at fine 0, fine 1 and 2 at tap 3,
  8 updates, 8.5 ns), run by hand with `.tran 1p STOP 0 TMAX uic`. The spread is the largest
  difference between the steady edges of one code, and the shift is that of every code's delay
  against the 1 ps run.

| TMAX | CPU | time points | delay shift | spread |
|---|---|---|---|---|
| 1 ps | 97.6 s | 9024 | | 0.017 ps |
| 1.5 ps | 82.3 s | 6167 | +0.08 to +0.18 ps | 0.051 ps |
| 2 ps | 52.6 s | 4728 | +0.18 to +0.43 ps | 0.075 ps |
| 2.5 ps | 41.2 s | 3926 | +0.30 to +0.77 ps | 0.144 ps |

At 2 ps the spread is more than half of the smallest fine step at tt (0.13 ps), so fine_reversals
could count a reversal that the line does not have, and the delays move by up to 0.43 ps, two
thirds of a mean fine step.

The measurement changed for ss, so we compared it with the old one on the same tt run. The old
measurement read from the tt waveforms of this run gives span 551.69, overlap 7.156, fine step
0.645, fine span 2.146, start delay 150.31 and transition error 3.096, with no reversal or runt.
These are the CI figures at tt (551.7, 7.16, 0.64, 2.15, 150.3, 3.10), so the decks are unchanged,
and the new measurement differs from them by at most 0.01 in every figure.

| figure | tt, CI (old bench) | tt, this run |
|---|---|---|
| span_ps | 551.7 | 551.7 |
| band_overlap_steps | 7.16 | 7.158 |
| coarse_reversals | 0 | 0 |
| fine_step_max_ps | 0.64 | 0.6446 |
| fine_reversals | 0 | 0 |
| fine_span_steps | 2.15 | 2.145 |
| runt_pulses | 0 | 0 |
| transition_error_ps | 3.10 | 3.101 |
| start_delay_ps | 150.3 | 150.3 |
| CPU seconds | 3440 | 2553.8 |

## Limits

- The fixed path is 149.2 ps at ss, 0.8 ps under the 150 ps of the plan
  (doc/failures/line_fixed_path.md has every version we tried). The start delay at ss (172.1 ps)
  leaves 28 ps to its 200 ps row.
- The fine span is about 3.3 coarse steps (3.41 at ss, 3.24 at tt, 3.12 at ff), so k is 18.7
  to 20.5 codes, not the four steps and k near 15 of the plan. It meets the three steps (k at most
  21) that calibration needs at every corner. More span needs weaker drivers or more units on a
  node, which pass the 20 ps edge limit at ss.
- The tap mux is not equal on every path. At ss the delay from a tap to tout spreads by 0.98 ps,
  against 0.3 ps in the plan, because the unselected rows keep switching.
- At ss the update is late in the tap-low window. On the two-inverter stage, a hand-off down with
  a fine change (tap 5 fine 35 to tap 4 fine 55) put the first edge 1.47 ps outside both codes
  with the earlier line_sync sizes and 0.51 ps with the present ones. With the present fine stage
  that hand-off lies between the two delays at every corner, and the hand-off up lies 0.53 ps
  beyond the new delay at ff (0.38 ps at tt), just over the 0.5 ps of code_transition. At 5 GHz
  the window would be shorter still.
- The first edge after a band change up lies 2.40 ps beyond the new delay at ss (0.94 ps at tt,
  0.43 ps at ff) at fine 32, against 1.20 ps at ss on the two-inverter stage. It is the first edge
  into a section that has been held for about 0.9 ns. On the two-inverter stage the tap mux made
  1.0 ps of it, because the internal nodes of its tristate stacks sit closer to the rail after the
  pause (doc/failures/line_band_change_first_slot.md). The present fine stage adds about 1.2 ps
  more, probably through its units on the nodes that stand high during the hold
  (doc/failures/line_fine_band_hold.md). The band change back lies between the two delays.
- With mismatch, neighbouring coarse steps differ by up to 1.74 ps at tt and 2.88 ps at ss (ten
  seeds, run on the line with the two-inverter fine stage). That is 3 to 4 codes of the present
  fine stage (0.55 ps a code at tt, 0.79 ps at ss), so k calibrated at one tap is off by that much
  at the next. The new fine stage has not been run with mismatch.
- A deck holding dll_line has no DC operating point and must start with `uic`.
