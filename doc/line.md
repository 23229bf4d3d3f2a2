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
| rst | in | chip reset, sets the tap select to tap 0 without a clock |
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

The band path has three inversions (band buffer, band tristate and the hold NOR), so the section
is inverted against rxo and clk_out. A tap's low phase comes just before clk_out's falling edge,
which is where the code update needs it.

## Band and tap selection

Both muxes take buffered inputs, so a select change never reaches the coarse line. Every mux input
is a tristate inverter with its input devices at the rails and its enable devices at the shared
node, so a disabled input keeps its edges off that node.

- band_mux: four 4-fin tristates on node m, enabled by a one-hot decode of the band latches, then
  a NOR with hold that drives tap 0 like a coarse cell (4-fin series pull-ups, 4-fin pull-downs).
  A held section stands low, with tout and clk_out high.
- tap_mux: sixteen 4-fin tristates in four rows, then four 4-fin row tristates onto tout. Tap t
  sits in row t mod 4 and column t / 4, so adjacent taps are always in different rows, the row
  crossings of a decoded select (3 and 4, 7 and 8, 11 and 12) included. Every path has the same
  devices and loads.

A one-tap step is therefore a swap of row enables while both rows' column selects stand still.

| signal | source | when it changes |
|---|---|---|
| en0 .. en3 (and complements) | one rst_latch (row 0) and three set_latch, one-hot, opened by clkr | in the update window, while both taps of the step are low |
| k{row}{column} (and complements) | one latch per row and column | while the row is idle, or in the window when the code stays in the row |
| clkr | line_sync, two stages after tout rises | once per update window, and in a band change's opening |

tap_decode turns the tap pins into the one-hot row and column codes ahead of every latch (an AND
of two literals and a 3-fin output inverter per line), so no gate follows a latch on the select
path. A column latch is transparent while its row is idle (col_gate), so an idle row's column
follows the code at once and is ready long before the window. A step from tap t to t + 1 leaves the
columns of both rows where they are, because each row's column already holds its own tap. A jump
within one row (tap 0 to tap 8, say) changes the active row's column in the window, which can give
one short pulse, as any tap jump within a band could before. Band changes and restarts that jump
the tap do so under the band hold.

Every row latch stores the complement of its enable, so the enable that turns a row on rises one
inverter after the storage node. With the true value stored, rows 1 to 3 turned on 69 ps after
tout rose at 5 GHz ss, and a hand-off down from tap 4 to tap 3 swapped rows 0.7 ps after its
window had closed (line bench at ss, commit b685fc0). rst clears row 0's latch and row 0's column
latches (rst_latch) and sets the other row latches (set_latch), through the keepers, so it needs
no clock and lands on tap 0. This
matters because an empty row enable stops tout, and clkr comes from tout.

tout is inverted against the tap, and line_sync clocks from it through one 3-fin inverter (lcd).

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
amount. The units on n1 to n4 take their lines from the early bank (th0 .. th6, fq0, fq1) and those
on n5 to out from the late bank (uh0 .. uh6, lq2), see Code update. b0 loads n1 alone, which moves the rising edge of clk_out less than the falling edge
(0.55 and 1.11 ps at ss).

fine_decode turns the fine5 .. fine3 pins into the thermometer lines ahead of the latches, so
both banks latch decoded lines and no gate follows a latch. t3 is fine5 itself. Each thermometer
line reaches four switch gates and is static between updates.

out_buf is an 8-fin inverter and a 32-fin inverter into the 20 fF load.

## Code update

The logic changes its codes at a rising lclk edge, and upd rises at the next falling edge. The
line never uses a code until upd has been taken into its own clock domain:

1. line_sync samples upd on three TSPC flops clocked by lcd, the inverse of tout through one
   4-fin inverter, which keeps the flops' state-dependent load off the line. The window is taken
   from the second and third flops, with the second's output regenerated by an inverter, so an
   upd edge that lands on a tout edge leaves the first flop's output mid-rail for at most one
   period and never the window (design review R44). This costs one line period, which the
   16-period update absorbs.
2. The window is the first high phase of tout after the second flop has taken upd, that is the
   first low phase of the selected tap. During it the taps on either side of the selected one are
   low as well, and the edge that follows is clk_out's falling edge. The sampling edge comes half
   a period later.
3. Three clocks open in that window. clkr (an OAI of lcd, the window and the band opening, two
   stages after tout) opens the row latches, and clkf (a second OAI of the same inputs, with its
   complement clkfb) the early fine bank. clkt (four stages) opens the band latches and lets the column latch of the row that
   keeps the code follow it. At 5 GHz ss a hand-off down must swap rows before the new tap rises,
   T/2 - s = 85 ps after the old tap falls, and on a step up after the new tap has fallen, s
   after the old one.
4. The early bank (ten sel_latch: six thermometer lines, fine5, and bits 2 to 0) drives the units on
   n1 to n4 and changes them once the sampling edge has passed n4 and before the falling edge
   enters the stage. On a hand-off down that falling edge comes through the new tap, s earlier
   than the half period.
5. The late bank (eight sel_latch: six thermometer lines, fine5 and bit 2) takes the early bank's
   outputs and is open while fout is high (clkg, an inverter on the fine stage's 2-fin tap of its
   output, and its complement clkgb). It drives the units on n5 to out, which therefore change
   only after the sampling edge has left the fine stage. Its keepers are off while it is open. A
   single bank on clkf changed these loads while the sampling edge was still on them (design
   review R28), and with a decode after it this bank settled after the falling edge of a 5 GHz
   hand-off down at ss (doc/failures/line_fine_bank_decode.md).

Timing at 5 GHz ss from the hand deck of a hand-off down (band 0 tap 5 fine 8 to tap 4 fine 28,
schematic, 1 ps cap, the line of this section), from the tout rise that opens the window:

| event | time |
|---|---|
| sampling edge leaves n4 | +23.8 ps |
| clkr rises | +27.9 ps |
| new row's enable rises, old row's falls | +48.4 ps, +52.8 ps |
| clkf rises | +35.5 ps |
| early thermometer line (th2) crosses half supply | +58.9 ps |
| clkg rises | +67.3 ps |
| late thermometer line (uh2) crosses half supply | +85.4 ps |
| falling edge reaches n1 | +93.4 ps |
| falling edge reaches n5 | +118.8 ps |

The first edge through a newly enabled row leaves the tap mux 1.6 ps early at 5 GHz ss, because
the idle row tristate's series nodes stand at the rails while the active one's follow tout (same
deck). That edge is clk_out's falling edge, which the fine stage's new loads move 0.8 ps more, so
a hand-off down moves it 2.2 to 2.8 ps (doc/failures/line_falling_handoff.md).

A band change needs more, because adjacent band inputs are ten cells apart and can be in opposite
phase. The band mux compares the band code from the logic with the latched band. On a difference,
a flop clocked on the rising edge of m (through two inverters, so m itself carries one 1-fin
gate) parks the section low, two more rising edges later (enough for the section to empty at
every corner) open the latches through clkt and clkf, and the next rising edge of m releases the
section. m is high at both moments, so the NOR's output is already low and no edge is cut. The
first edge out after the hold is a rising tap edge, which is clk_out's falling edge. The nodes
that stood still during the hold (the tap mux's tristate series nodes and the fine units' gates)
put their memory on that edge, and the sampling edge half a period later is clean. Parked the
other way, as in the first cut, the sampling edge took it (2.25 ps at ss). The fine latches open
as well, because the logic may change the fine code in the same update. fout stands high during
the hold, so the late bank follows. The hold also blocks the ordinary window from clkr and clkt,
so the tap mux cannot switch while edges are still in the section. The clock pulses lost during a band change are acceptable, since band changes happen
only during the search.

Note that the latches can change a tap safely only by one step at a time unless the band changes
too. A tap jump within one band (a preset or a restart) can give one short output pulse.

div16 takes the reference from its own rx off the reference pin (spice/dll.sp), so the divider's
state never loads the line's input.

## Wire loads

Nets between cells carry 0.15 fF plus 0.1 fF for every device terminal they reach, times
wire_scale and wire_spread. These are the tap and band buffer outputs, rxo, the select and code
lines, tout, the fine stage output and its tap, and clkt, clkf and clkg (eighteen, eighteen and
twelve terminals).
Coarse nodes are abutted and carry only their cell's own 0.15 fF.

## Device count

| block | devices | count | total |
|---|---|---|---|
| coarse_cell | 6 | 45 | 270 |
| tap_buf | 2 | 49 | 98 |
| band_mux | 93 | 1 | 93 |
| tap_mux | 80 | 1 | 80 |
| tap_decode | 58 | 1 | 58 |
| rst_latch | 10 | 5 | 50 |
| set_latch | 10 | 3 | 30 |
| sel_latch | 10 | 20 | 200 |
| col_gate | 8 | 4 | 32 |
| fine_stage | 144 | 1 | 144 |
| fine_decode | 38 | 1 | 38 |
| out_buf | 4 | 1 | 4 |
| code_latch | 10 | 12 | 120 |
| line_sync | 75 | 1 | 75 |
| dll_line | | | 1292 |

The first cut had 539 devices. Balancing the cells costs 184 (a dummy on every mid node and a
tap_buf on every cell output), and the decoded tristate muxes cost 94 more than the pass-gate trees
they replaced. The switched-load fine stage has 118 more devices than the two-inverter stage before
it. The row-swap tap select costs 289 over the decoded one (1003 devices): per-row column latches,
one-hot row latches, the decode ahead of them, the third flop and the two row and fine clocks,
and a late bank that latches decoded lines. At 36 us per device and time step the line costs
about 46 ms a step.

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

One command bench, benches/line.py (bench line), holds the line. It runs a static part with the
codes held and a change part with the codes changed at speed, and prints every line figure. It
runs at wire_scale 1 and 2 alike, so the wire-doubled stretch rows have their figures. A part
that fails still lets the other run, but the bench then prints no figure and exits 1. Every run
drives rx from a 50 ohm source with 15 ps edges at 4 GHz, loads clk_out with 20 fF, and runs one
ngspice at a time from `uic` with one thread, a 1 ps step cap, trap integration and the KLU solver. A held run
starts with every latch of the line holding its code (an `.ic` on the latch's storage node and both
outputs), the row and column latches of the tap select included. The bench finds the latches in
spice/dll_line.sp and gives each the level that its input net carries at that code, so it follows
the netlist. rst is tied low in every run but the reset run. A run that changes codes presents them
as the logic would: each bit through 50 ohm with 20 ps edges and 5 ps more delay than the bit before
it, then upd. The bench names every run and its CPU seconds on stderr.

### Static part

The static part measures the line by parts and composes every band and tap from them:

| run | deck | codes | length |
|---|---|---|---|
| history_1ps | whole line through the latches | band 1 tap 0 at fine 20 (held), then 10, 0 and 10, four periods apart from four periods in | 18 periods |
| taps | rx with the first segment cell and band 0 buffer on rxo, band mux at band 0, the 15 section cells with their tap buffers, tap mux, line_sync on tout and the fine stage's output tap, fine stage at fine 0 driven by fine_decode and the latches of both fine banks, out_buf | row and column enables stepped through taps 0 to 15 from ideal sources, two periods each from three periods in | 37 periods |
| fine | rx, a section cell with one cell of load, a tap buffer, the selected column and row tristates of tap_mux with the three idle ones on each node, line_sync (no update) on tout and the fine stage's output tap, fine stage, fine_decode, the latches of both fine banks, out_buf | fine 0 to 63 and fine 0 again, one period a code when only bits 0 to 2 change, two when a thermometer line changes, three for the return to fine 0 | 79 periods and the fine span |
| history_0.5ps | short line (below) through the latches, 0.5 ps step cap | as history_1ps | 18 periods |
| lock | whole line, held | the lock codes found from the parts | 6 periods |

The part decks take the tap mux, line_sync, the fine stage, fine_decode and out_buf as
spice/dll_line.sp places them, with the wire loads of their nets, so they follow the line. The
latches between the fine pins and the fine stage are found in the same file, and each is held open
and kept as its two 4-fin output inverters, which are all that a held code passes through and what
drives the code lines.

- history_1ps also records rxo, the segment ends p10, p20 and p30, and tap node t0 over its last
  2.2 periods, each of which must repeat within 0.1 ps. These give the segment delays, the change
  of high pulse along the segments, and the band mux path (t0 less p10 at band 1).
- taps changes the select 60 ps after the newly selected tap falls, when the old and new taps are
  both low (doc/failures/linebench_tap_select_timing.md). Only the selected tap's row is enabled,
  and every row takes that tap's column, as the line's idle rows do. The fall times are estimated
  from history_1ps. Every tap node is read over each two-period slot. clk_out is read after the two
  falls of the selected node from half a period after the change, which must agree within 0.1 ps,
  and its pulses around the first. The first select comes three periods in. line_sync opens its
  windows twice after `uic` whatever its inputs, up to 3.65 periods in (ss, doubled wires), and
  its clock drivers moved tap 0's clk_out edge at 2.8 periods by 0.11 ps at ss, where the select
  came a period in. The fine run starts a period later than before for the same reason.
- fine changes each code 210 ps ahead of the clk_out rise it reads. That rise is placed at the
  code's delay guessed from a fine span of three mean coarse steps of band 0 in the tap run (3.1 to
  3.9 were measured), so the lead and the gap after the rise before stay near 210 and 40 ps at
  every corner and wire load. A fixed schedule put fine 63's rise after the next change at ss with
  doubled wires (doc/failures/linebench_wire2_slots.md). The rise must lie between 87.5 ps before
  and 62.5 ps after its guessed time, and the run ends a period after the last one. Fine 0 must come
  back within 0.1 ps at the end, held a period longer because its change keeps fine 63's shift.
- lock reads clk_out over its last 2.2 periods, which start after line_sync's power-up windows
  (up to 3.65 periods in) and after the first edge through the line. That first edge lay 0.28 ps off
  the next at ss with doubled wires, in a lock run of 3.5 periods.

The change runs and history_0.5ps hold bands 0 and 1 alone, so they run a short line that the
bench writes into its run folder from spice/dll_line.sp (dll_line_short.sp). It leaves out the
segment cells past p12 with their dummies and the band 2 and 3 buffers (146 of the 1003 devices),
holds band inputs 2 and 3 of the band mux low, and keeps two cells of load on p10. The settled
delays of the tt change run on it agreed with those on the whole line to 0.01 ps (see Run time).

The delay at band 0, tap t and fine 0 is the tap run's delay from the reference to clk_out at
select t. A higher band b adds the delay from rxo to the end of segment b and replaces the band mux
path of band 0 (taps) with that of band 1 (history_1ps), since inputs 1 to 3 are built alike. The
fine run adds fine f less fine 0. A held setting has a runt when the tap run's clk_out pulse,
widened by what the segments add to the high pulse, is under 40% of the period.

The composition is checked against every whole-line delay the bench measures: band 1 tap 0 at
fine 10 and 0 (history_1ps), the lock codes, and the settled delays of the change part on the short line (band 0 at
taps 3, 4 and 5 with fine 8, 28, 35 and 55, band 0 tap 15 and band 1 tap 6 at fine 32, and band 0
tap 0 fine 32 from the reset run). The bench fails when one
differs by more than 1.0 ps, which is under two fine steps at every corner and keeps the table file
within the resolution the model and the logic bench need. Bands 2 and 3 and the fine codes above 55
are composed but not checked against the whole line in the bench (see Results for the one check
made at tt).

The lock codes are the band and tap with taps 3 to 12 free of runts, whose fine code between 8 and
55 comes within one fine step of 250 ps, with the fine code nearest 32. The bench writes the line
table file line_tables.txt into its run folder (corner, 64 coarse and 64 fine records in ps, no
latency record) and names it on stderr. benches/line_static.py holds write_tables and read_tables
for the model fit and the logic bench.

| figure | meaning |
|---|---|
| span_ps | band 3 tap 15 plus the fine span, less band 0 tap 0, at fine 0 |
| band_overlap_steps | least of band b tap 15 less band b+1 tap 0, in mean coarse steps of band 0 |
| coarse_reversals | non-increasing steps along band 0's taps, band starts and band ends |
| fine_step_max_ps, fine_reversals | over fine 0 to 63 at band 0 tap 0 |
| fine_span_steps | fine 63 less fine 0, over the largest coarse step of band 0 |
| start_delay_ps | ref pin to clk_out at band 0, tap 0, fine 32 |
| history_diff_ps | band 1 tap 0 fine 10 reached from fine 20 less that reached from fine 0, the larger of the 1 ps and 0.5 ps runs (row code_history, the 0.5 ps run on the short line) |
| fixed_delay_ps | ref pin to clk_out at band 0, tap 0, fine 0, from the tap run (no row) |
| duty_pct | clk_out high time over the period at the lock codes, from the lock run (no row) |

The history runs hold fine 20 from the start, so their first opening is the change to fine 10. In
a run from `uic` line_sync also opens the latches twice at power-up, up to 3.65 periods in, so the
first change comes four periods in. upd rises half a period after each change and falls 1.5
periods later, because line_sync acts on its rising edge. The latches opened 1.73 (ss) to 2.12
(ss, doubled wires) periods after upd had risen and stayed open up to 0.63 periods, which left no
room in a slot of three periods with doubled wires, so the changes are four periods apart. The run
ends six periods after its last change (doc/failures/linebench_history_last_edge.md).

### Change part

The change part (benches/line_change.py, called by line.py) changes the codes at speed on the
short line:

| run | corners | codes | length |
|---|---|---|---|
| change | tt, ss, ff at 4 GHz | the hand-offs below, then a band change each way | 16.6 ns |
| handoff_5ghz | ss and ff at 5 GHz | the hand-offs below | 9.6 ns |
| upd_tout | tt, ss, ff at 4 GHz | the change run's first hand-off, with upd on a tout fall | 3.2 ns |
| reset | tt, ss, ff at 4 GHz | band 0 tap 0 fine 32 held, from every row and column enable off and rst high | 2.0 ns |

A hand-off moves the tap by one and the fine code by 20, and is made at both ends of the fine range
on both kinds of tap pair:

| pair | hand-off |
|---|---|
| band 0 tap 3 fine 28 and tap 4 fine 8 | at fine 8, row crossing (rows 3 and 0, columns 0 and 1) |
| band 0 tap 4 fine 28 and tap 5 fine 8 | at fine 8, one column (rows 0 and 1) |
| band 0 tap 4 fine 35 and tap 3 fine 55 | at fine 55, row crossing |
| band 0 tap 4 fine 55 and tap 5 fine 35 | at fine 55, one column |

Each pair is changed once each way, in this order, from the first pair's first code. The steps
between pairs (tap 3 to 4 at fine 28, fine 28 to 35 and fine 35 to 55 at tap 4) go up, because a
step of 20 ps or more down shortens one high pulse by that much and makes a runt at ss whatever the
line does. The step from tap 3 to 4 is itself a row crossing, and fine 28 to 35 moves every line
that the mid-scale carry moves. The change run then goes from band 0 tap 4 fine 55 to band 1 tap 6
fine 32 and on to band 0 tap 15 fine 32. Both band changes jump the tap and swap rows and columns
under the held section, and the first moves the fine code as well.

| slot | length | upd |
|---|---|---|
| preset code | 4.75 periods | from 1.2 periods, 1.3 periods long |
| hand-off or step | 3.75 periods | from 0.2 periods, 1.3 periods long |
| band change | 9.25 periods | from 1.2 periods to the next change |

upd is low for at least a period before it rises, because line_sync acts on its rising edge. After
a hand-off or a step it rises 0.2 periods after the codes, while the last fine bits may still move.
line_sync takes upd through three flops, so each window opens a period later than with two. In the
runs of Results (tt, ss and ff, 4 and 5 GHz, commits 6e7826e and 03dd6a4) the ordinary windows
opened 1.62 to 2.60 periods after upd and closed at most 3.44 periods after their change. A slot of
3.75 periods holds that and moves each change a quarter period on, so the changes of a run cover
the four quarters of the period and the two directions of each hand-off land at different phases.
After a band change line_sync sees upd only once the hold has released the section, and that
window closed up to 7.98 periods after the change (ss), hence the band slot of 9.25 periods.
line_sync's power-up windows and the window of the preset's upd closed up to 4.35 periods in (ff,
5 GHz), within the preset slot of 4.75. A run fails when a window is still open when the next
code starts to change.

The upd run repeats the change run's first two slots, but upd crosses half supply at the first
tout fall of the change run that comes 0.2 periods or more after the second slot's codes. The two
runs are the same deck up to there, so that fall is the upd run's own, and the 20 ps pwl edge of
upd crosses half supply 10 ps after it starts. line_sync's first flop samples on the inverse of
tout, so upd lands on its sampling edge (design review R44). The run fails when upd's crossing lies
more than 2 ps from the nearest tout fall, and its edges are judged like the change run's.

The reset run starts with every row and column enable off (xrow0 and xcol00 storing a one, every
other row and column latch a zero), the band and fine latches holding the code, band 0 tap 0
fine 32 at the pins and rst high. rst falls three periods in, and clk_out is read over the last
2.2 periods of eight, where its edges must repeat within 0.1 ps (design review R52). That delay
joins the composition check as a whole-line delay, so the bench fails when clk_out has no edge or
lands more than 1.0 ps from the static part's delay of the same code.

At 5 GHz the falling edge follows the sampling edge by 100 ps, so the fine banks and the tap select
have the least room. The runts and edge errors of every run join the figures, and every judged
edge around a hand-off is named on stderr with its error.

Each edge is given the code of the last latch opening before it left the tap mux (tout rising for
a rising clk_out edge, falling for a falling one). An opening is a rising edge of clkf, clkt or
clkr. An edge is steady when it left the mux at least one period after an opening that changed the
code and more than 100 ps before the next such opening, and when neither pulse beside it is longer
than one period. A code is settled when it has steady edges and every one of them has pulses of at
least 40% of the period on both sides, and its delay is the median of its steady edges. Rising and
falling edges are measured apart, each from the reference's rising edge. Every edge is checked
against the delays of the codes on either side of the opening it follows or precedes, taken modulo
the period nearest the middle of the two delays.

For every tap change within a band the part prints the row-enable switch against the window of the
two rows (design review R42). The window is the span in which the old and new row nodes
(xline.xtap.row0 to row3) stand at the same level, from the later of their two edges before the
switch to the earlier of their next edges. The switch is the new row's enable (en0 to en3)
crossing half supply rising and the old row's falling, each exactly once in the slot, or the run
fails. The start margin is the earlier crossing less the window's start, and the end margin the
window's end less the later crossing. A switch that starts where the two rows differ is measured
against the nearer window, so one of its margins is negative.

For every change that moves a late-bank line (uh0 to uh6, lq2 and lq5), the part prints the
falling clk_out edge's arrival at the fine stage node n5 (xline.xfine.n5) less the last crossing of
those lines in the slot (design review R45). The falling edge is the first one after the lines
start to move, or the one before when clk_out is already low there, so a line that settles late
gives a negative margin. Every line that the codes move must cross, or the run fails.

| figure | meaning |
|---|---|
| runt_pulses | high or low pulses under 40% of the period (100 ps at 4 GHz, 80 ps at 5 GHz) |
| transition_error_ps | the worst rising (sampling) edge outside its codes, every kind of change (row code_transition) |
| falling_error_ps | the worst falling edge outside its codes at tap and fine changes (row falling_edge) |
| row_start_margin_ps, row_end_margin_ps | the least start and end margins of the row-enable switch (no row) |
| late_margin_ps | the least settling of the late bank ahead of the falling edge at n5 (no row) |

A falling edge beside a band change is judged against the other change beside it alone, or not at
all, because the first edge out of a band hold is a falling edge and band changes happen only
during the search. The part names the worst edge for each kind of change and edge, the settled
delay of every code at 4 GHz, each row switch and each late-bank settling on stderr.

The latches open in the line's own clock, so the phase of a change against the reference moves
only where upd falls against the synchroniser's clock, and a finer phase step mostly tests the
synchroniser. The runs leave these untested:

- a hand-off at each phase, and each direction at more than one phase
- hand-offs at other taps and the row crossings at taps 7 and 8 and 11 and 12, band changes other
  than between bands 0 and 1, and the carry from fine 31 to 32 on its own
- the 5 GHz hand-offs at tt, band changes at 5 GHz, and any change at 3 GHz
- a tap jump within one band (a preset or a restart), which can give one short pulse
- codes changed with upd later than 0.2 periods after a hand-off or 1.2 periods after a band change
  (the logic raises it half an lclk cycle later), upd on a tout rise, and rst released at other
  phases of the reference

### Settings with no settled delay

A held setting whose output has runts has no settled delay. The few full-width edges left at such a
setting come right after a code change or a band hold and lie 3 to 15 ps off its steady edges
(doc/failures/line_ss_settled_edges.md, first-cut line). It must never help a figure, and the
bench applies these rules:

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

The fine run reads one rise a code, so a runt at a fine code other than 0 is seen only at the codes
of the whole-line runs. A figure left unprinted is named on stderr with the settings it lacks, so
its row fails in sign-off. A node that does not repeat in a held run, a composition more than
1.0 ps off the whole line, a history code with no settled delay from either side, a delay that is
not a number, an ngspice error or a table that stops short of the run's end fails the bench.

### Line mismatch

`make line-mismatch` runs the whole line at tt and ss over seeds 1 to 10, with delvtrand drawn
with sigma 25 mV/sqrt(nfin) on every one of its devices (each cell instance gets its own copy of
its cell). Each seed is a band 0 run held at the lock codes of that corner's table file (made by
`signoff sim` first if absent) and prints the coarse steps of band 0 and the duty cycle. The run
ends with the spread of the coarse step, the hand-off error of a k calibrated from the step below
the lock tap and used on the step above it, and the duty cycle range.

## Results

Every figure below is from the schematic of the row-swap tap select (commit 03dd6a4), printed by
`signoff sim signoff/micskew.toml line --corner C --at wire_scale=1 --out /tmp/lb_C` with the
three corners side by side on a shared 8-core machine, with the bench of commit 1eae96e. CPU minutes are the sum of the bench's run
times on that loaded machine.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| span_ps | 515.7 | 705.0 | 396.2 | at least 333.4 |
| band_overlap_steps | 4.992 | 5.019 | 4.964 | at least 2 |
| coarse_reversals | 0 | 0 | 0 | 0 |
| fine_step_max_ps | 0.7234 | 1.068 | 0.547 | at most 1.5 at ss |
| fine_reversals | 0 | 0 | 0 | 0 |
| fine_span_steps | 3.227 | 3.401 | 3.108 | at least 1.5 |
| runt_pulses | 0 | 0 | 0 | 0 |
| transition_error_ps | 0.0237 | 0.1009 | 0.078 | at most 0.5 |
| falling_error_ps | 0.1331 | 1.584 | 0.0800 | at most 2 |
| start_delay_ps | 123.4 | 171.1 | 92.93 | below 200 |
| history_diff_ps | 0.00709 | 0.00934 | 0.01185 | at most 0.1 |
| fixed_delay_ps | 107.5 | 148.3 | 81.28 | below 150 at ss (plan) |
| duty_pct | 50.1 | 49.47 | 50.62 | |
| row_start_margin_ps | 39.42 | 54.46 | 29.15 | |
| row_end_margin_ps | 49.16 | 15.38 | 34.71 | |
| late_margin_ps | 73.65 | 26.32 | 62.85 | |
| reset run, tap 0 fine 32 after rst | 123.62 ps | 171.52 ps | 93.13 ps | |
| CPU minutes | 34.2 | 37.4 | 41.7 | |

- Every line row is met at every corner. code_glitch, code_transition and falling_edge were
  missed at ss on the decoded tap select (below) and are met now, at 5 GHz too.
- The worst falling edge is the hand-off down at fine 8 across the row crossing at 5 GHz ss
  (1.58 ps). Its first edge through the newly enabled row leaves the tap mux early, because an
  idle row tristate's series nodes stand at the rails (doc/failures/line_falling_handoff.md).
  At 4 GHz ss the worst falling edge is 0.30 ps, and at 5 GHz ff 0.08 ps.
- The row swap lies at least 15.4 ps inside its window at 5 GHz ss and 29 ps or more elsewhere.
  The late fine bank settles 26 ps before the falling edge reaches n5 at 5 GHz ss.
- The upd run, with upd's rising edge within 2 ps of a tout fall, moved no edge by more than
  0.10 ps at any corner.
- The reset run starts with every row and column enable off and rst high. After rst falls the line
  gives band 0 tap 0 fine 32 at its static delay (start_delay_ps) within 0.4 ps at every corner.
- The line has 1292 devices against 1003, and the bench took 34 to 42 CPU-minutes a corner on the
  loaded machine. In the clean-clone CI run of commit ef7d3d0 with nothing else running it took
  15.6, 17.8 and 19.9 CPU-minutes (tt, ss, ff) and printed every figure of the table above to the
  last digit.
- The wire-doubled rows come from the sign-off run, not from these runs (below).

### Wire-doubled line, clean-clone CI run of ef7d3d0

The same bench at wire_scale 2, from the clean-clone `.ci/run` of commit ef7d3d0 (schematic):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| span_ps | 631.8 | 892.1 | 467.4 | at least 333.4 |
| fine_step_max_ps | 1.055 | 1.621 | 0.7413 | at most 1.5 at ss (stretch) |
| fine_span_steps | 3.68 | 3.899 | 3.5 | at least 1.5 |
| runt_pulses | 0 | 0 | 0 | 0 |
| transition_error_ps | 0.0318 | 0.1491 | 0.0276 | at most 0.5 (stretch) |
| falling_error_ps | 0.1043 | 6.792 | 0.0674 | project row at wire_scale 1 only |
| start_delay_ps | 152.2 | 217.9 | 110.7 | project row at wire_scale 1 only |
| fixed_delay_ps | 130.9 | 186.0 | 95.7 | |
| row_start_margin_ps | 49.83 | -10.21 | 36.02 | |
| row_end_margin_ps | 48.97 | -3.437 | 43.98 | |
| late_margin_ps | 54.49 | -2.737 | 51.14 | |
| CPU minutes | 14.6 | 16.3 | 18.5 | |

- code_transition_wire2 is met at every corner on the row swap. On the decoded tap select it was
  6.818 ps at ss with doubled wires.
- fine_step_wire2 misses at ss (1.621 ps, pending). The doubled wire load on the fine stage's
  switched nodes widens the fine span from 3.40 to 3.90 coarse steps over the same 64 codes.
- At ss with doubled wires the row swap falls outside its window at 5 GHz (start margin -10.2 ps,
  end margin -3.4 ps), the late bank settles up to 2.7 ps after the falling edge reaches n5 (lq2,
  hand-offs up at fine 55), and the hand-offs at fine 55 move a falling edge by 5.1 to 6.8 ps. Which
  of the two moves it was not probed. No sampling edge moves by more than 0.15 ps and no pulse is a
  runt.
  The fixed path grows to 186 ps, so the first edge after start-up lands at 217.9 ps.
  Neither falling_edge nor start_delay has a wire-doubled row.

The same bench with its late-bank margin read from n5's own edges (commit 9a638f2, same figures on
these runs) was run on commit 03dd6a4 at tt and ss as well (`--out /tmp/linebench2_C`, schematic),
and printed every figure of the table above to the last digit, in 1912.8 (tt) and 2167.7 (ss) CPU
seconds.

### Row swap as it landed

The row-swap line as it first landed (commit 6e7826e: row latches 1 to 3 storing their enable, the
early fine bank on clkf four stages from tout and a decode behind the late latches) was run with the
bench of commit 9ffd7e0, `signoff sim signoff/micskew.toml line --corner C --at wire_scale=1 --out
/tmp/linebench_C` from an export of that commit, schematic, two corners at a time on the shared
machine:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| span_ps | 515.8 | 705.2 | 396.3 | at least 333.4 |
| band_overlap_steps | 4.991 | 5.02 | 4.964 | at least 2 |
| coarse_reversals, fine_reversals | 0, 0 | 0, 0 | 0, 0 | 0 |
| fine_step_max_ps | 0.7327 | 1.066 | 0.5401 | at most 1.5 at ss |
| fine_span_steps | 3.24 | 3.415 | 3.113 | at least 1.5 |
| runt_pulses | 0 | 0 | 0 | 0 |
| transition_error_ps | 0.02722 | 0.1783 | 0.06084 | at most 0.5 |
| falling_error_ps | 0.1658 | 4.62 | 0.09855 | at most 2 |
| start_delay_ps | 124 | 172.1 | 93.48 | below 200 |
| history_diff_ps | 0.01243 | 0.01373 | 0.01427 | at most 0.1 |
| fixed_delay_ps | 108.1 | 149.1 | 81.77 | |
| duty_pct | 49.98 | 49.25 | 50.55 | |
| row_start_margin_ps | 40.87 | 56.43 | 30.77 | |
| row_end_margin_ps | 40.3 | -0.7048 | 30.19 | |
| late_margin_ps | 67.46 | 12.06 | 59.02 | |
| reset run, band 0 tap 0 fine 32 | 124.31 ps | 172.50 ps | 93.67 ps | |
| lock codes | band 0 tap 12 fine 28 | band 0 tap 5 fine 38 | band 1 tap 9 fine 32 | |
| worst composed delay less the whole line | +0.316 ps | +0.429 ps | +0.210 ps | 1.0 ps either way |
| CPU seconds (cpu_seconds) | 1637.6 | 1925.0 | 2425.7 | |

- ss missed falling_edge at 5 GHz alone (0.82 ps at 4 GHz). Every miss was a hand-off down: 4.62 ps
  from tap 4 to tap 3 at fine 55 (row crossing), 3.25 ps from tap 5 to tap 4 at fine 8, 2.42 ps from
  tap 4 to tap 3 at fine 8 and 1.38 ps from tap 5 to tap 4 at fine 55.
- On the row crossings down the new row's enable (en3, the latch's second inverter) rose 0.7 ps
  after rows 0 and 3 stopped standing low, and 14.5 ps later than en0 rose on the step down within
  a column.
- The same 5 GHz ss deck run by hand with the early bank's lines and n1 saved
  (/tmp/lb_probe_ss5, schematic) put the last early line 3.5 to 4.3 ps (th2, hand-offs down at
  fine 8) and 10.0 to 10.3 ps (th5, at fine 55) ahead of the falling edge at n1, against 39 to 45 ps
  on the steps up. The late bank settled 12.1 ps or more ahead of n5.
- Commits b685fc0 (both fine banks on sel_latch, the early one on a clock two stages from tout) and
  03dd6a4 (every row latch storing the complement of its enable) answer these two, and the first
  table under Results is from them.

### Decoded tap select, before the row swap

Every figure below is from the schematic of the line with the band park, the two fine banks and
the 4-fin NOR pull-downs (commits 0304f81 and 13acf72), printed by
`signoff sim signoff/micskew.toml line --corner C --at wire_scale=1 --out /tmp/line4_C` with the
bench of commit f7efef6. CPU seconds are the bench's own (cpu_seconds), on a shared 8-core machine
with other runs going. The bench of commit 998e6a8 moves the transition and falling-edge errors by
up to 0.02 ps at tt and ss (see Run time), and was not run at ff.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| span_ps | 515.2 | 705.3 | 396.1 | at least 333.4 |
| band_overlap_steps | 4.969 | 5.044 | 4.956 | at least 2 |
| coarse_reversals | 0 | 0 | 0 | 0 |
| fine_step_max_ps | 0.7265 | 1.06 | 0.5364 | at most 1.5 at ss |
| fine_reversals | 0 | 0 | 0 | 0 |
| fine_span_steps | 3.217 | 3.28 | 3.092 | at least 1.5 |
| runt_pulses | 0 | 4 | 0 | 0 |
| transition_error_ps | 0.0208 | 1.124 | 0.06174 | at most 0.5 |
| falling_error_ps | 0.8142 | 22.17 | 0.15 | at most 2 |
| start_delay_ps | 124.1 | 171.7 | 93.36 | below 200 |
| history_diff_ps | 0.008566 | 0.0104 | 0.0286 | at most 0.1 |
| fixed_delay_ps | 108.3 | 149 | 81.76 |  |
| duty_pct | 50.25 | 49.64 | 50.74 |  |
| lock codes | band 0 tap 12 fine 29 | band 0 tap 5 fine 38 | band 1 tap 9 fine 33 | |
| worst composed delay less the whole line | +0.193 ps | +0.308 ps | +0.098 ps | 1.0 ps either way |
| worst rising edge at 4 GHz | 0.021 ps (band) | 0.166 ps (hand-off at fine 8) | 0.062 ps (hand-off at fine 55) | |
| worst falling edge at 4 GHz, tap and fine changes | 0.814 ps (hand-off at fine 8) | 13.1 ps (hand-off at fine 8) | 0.150 ps (hand-off at fine 8) | |
| worst rising and falling edge at 5 GHz | | 1.12 and 22.2 ps (hand-off at fine 8) | | |

- tt and ff meet every line row, code_transition and falling_edge included. The first edge out of
  a band hold no longer moves the sampling edge (0.021 ps at tt, 0.025 ps at ss and 0.012 ps at
  ff, against 0.95, 2.25 and 0.43 ps before). At 4 GHz the sampling edge after a carry or a
  hand-off stays within 0.07 ps of its codes at tt and ff and within 0.17 ps at ss.
- ss misses three rows, all through the tap select (doc/failures/line_falling_handoff.md). At
  4 GHz a hand-off moves the falling edge by up to 13.1 ps, with no runt and the sampling edge
  within 0.17 ps. At 5 GHz a hand-off down moves the falling edge by up to 22.2 ps, which leaves
  four low pulses of 77.4 to 77.7 ps (under the 80 ps of 40%), and the sampling edge after the
  hand-off down at fine 8 lies 1.12 ps outside its codes.
- delay_range, band_overlap, coarse_monotonic, fine_step, fine_monotonic, fine_span, start_delay
  and code_history are met at tt, ss and ff. code_glitch is met at tt and ff, and at ss in the
  4 GHz run alone.
- The fixed path is 149.0 ps at ss and the clk_out duty cycle at the lock codes 49.6 to 50.7%.

Other figures from the table files of the same runs:

| figure | tt | ss | ff |
|---|---|---|---|
| coarse step, mean over band 0 | 10.67 ps | 14.62 ps | 8.21 ps |
| coarse steps, all bands | 10.37 to 10.72 ps | 14.47 to 15.12 ps | 8.14 to 8.27 ps |
| band b+1 tap 0 less band b tap 0 | 106.84 to 106.99 ps | 145.37 to 145.58 ps | 82.38 to 82.50 ps |
| band b tap 15 less band b+1 tap 0 | 52.99 to 53.15 ps | 73.75 to 73.96 ps | 40.70 to 40.82 ps |
| fine span, fine 0 to 63 | 34.50 ps | 49.61 ps | 25.56 ps |
| fine steps | 0.340 to 0.727 ps | 0.502 to 1.060 ps | 0.244 to 0.536 ps |
| k, fine codes in a mean coarse step | 19.5 | 18.6 | 20.2 |

With every local wire load doubled (`--at wire_scale=2`, the stretch rows), the bench printed the
figures below: tt from commit 5dbc7cf and ss from commit 23489f3 (`--out /tmp/line3_r1_tt_w2` and
`/tmp/line3_r2_ss_w2`), ff from the clean-clone sign-off run of commit 0f4ab2a (bench of commit
f6004f6). doc/failures/linebench_wire2_slots.md has the two runs that stopped before.

| figure | tt | ss | ff | limit of the stretch row |
|---|---|---|---|---|
| span_ps | 631.7 | 891 | 467.6 | at least 333.4 |
| band_overlap_steps | 5.007 | 4.991 | 5.008 | at least 2 |
| coarse_reversals | 0 | 0 | 0 | 0 |
| fine_step_max_ps | 1.045 | 1.587 | 0.7433 | at most 1.5 at ss |
| fine_reversals | 0 | 0 | 0 | 0 |
| fine_span_steps | 3.629 | 3.886 | 3.374 | at least 1.5 |
| runt_pulses | 0 | 0 | 0 | 0 |
| transition_error_ps | 0.03688 | 6.818 | 0.06027 | at most 0.5 |
| falling_error_ps | 0.6781 | 11.32 | 0.3032 | |
| start_delay_ps | 153.6 | 220.8 | 111.2 | |
| history_diff_ps | 0.01218 | 0.01055 | 0.01838 | |
| fixed_delay_ps | 132.3 | 189.1 | 96.32 | |
| duty_pct | 50.13 | 48.97 | 50.64 | |
| lock codes | band 0 tap 7 fine 39 | band 0 tap 3 fine 8 | band 1 tap 4 fine 38 | |
| composed delays less the whole line, worst | +0.359 ps | +0.593 ps | +0.236 ps | 1.0 ps either way |

- tt and ff meet every wire-doubled row.
- ss misses fine_step_wire2 and code_transition_wire2. The largest fine step is 1.587 ps (fine 55
  to 56, a thermometer line, as at wire_scale 1), since the fine span grows from 49.6 to 71.5 ps.
  At 5 GHz the sampling edge after a hand-off lies up to 6.82 ps (fine 8) and 4.98 ps (fine 55)
  outside its codes, against 1.13 ps at wire_scale 1, and at 4 GHz up to 1.23 ps (fine 8). The
  sign-off run's change part gave the same figures. We take it to be the late tap select of Limits,
  but have not probed these runs.

### Line before the band park and the two fine banks

Every figure in this subsection is from the schematic of the balanced line with the switched-load
fine stage and the larger rx (commits de6b6d0 and 7c6c952, after which only notes changed up to
commit 0e4430f) at 4 GHz, printed by `signoff sim signoff/micskew.toml line --corner C --out build/sim-line-C` with
the bench of commit ecbc25e. CPU seconds are the bench's own (cpu_seconds) and those it names for
each run, on a shared 8-core machine with other runs going.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| span_ps | 515 | 704.9 | 395.9 | at least 333.4 |
| band_overlap_steps | 4.963 | 5.038 | 4.951 | at least 2 |
| coarse_reversals | 0 | 0 | 0 | 0 |
| fine_step_max_ps | 0.7219 | 1.059 | 0.5461 | at most 1.5 at ss |
| fine_reversals | 0 | 0 | 0 | 0 |
| fine_span_steps | 3.204 | 3.267 | 3.091 | at least 1.5 |
| runt_pulses | 0 | 0 | 0 | 0 |
| transition_error_ps | 0.9524 | 2.251 | 0.5396 | at most 0.5 |
| start_delay_ps | 124.3 | 171.9 | 93.57 | below 200 |
| history_diff_ps | 0.00868 | 0.01099 | 0.02219 | at most 0.1 |
| fixed_delay_ps | 108.6 | 149.3 | 82.03 |  |
| duty_pct | 49.8 | 49.23 | 50.32 |  |
| lock codes | band 0 tap 12 fine 28 | band 0 tap 5 fine 38 | band 1 tap 9 fine 32 | |
| worst composed delay less the whole line | +0.230 ps at band 0 tap 4 fine 55 | +0.397 ps at band 0 tap 4 fine 55 | +0.131 ps at band 0 tap 4 fine 55 | 1.0 ps either way |
| worst edge by change | band 0.952 ps, carry 0.28 ps, handoff 0.375 ps, other 0 ps | band 2.25 ps, carry 0.471 ps, handoff 0.00639 ps | band 0.434 ps, carry 0.197 ps, handoff 0.54 ps, other 0 ps | |

- Every static figure is printed at every corner, because the balanced line has no runt with its
  codes held (design review R13). delay_range, band_overlap, coarse_monotonic, fine_step,
  fine_monotonic, fine_span, code_glitch, start_delay and code_history are met at tt, ss and ff.
  The composed delays lie within 0.40 ps of the nine whole-line settings at every corner.
- code_transition is missed at every corner (0.95, 2.25 and 0.54 ps at tt, ss and ff). The worst
  edge is the first one out of the band hold, which lies 0.95, 2.25 and 0.43 ps outside the settled
  delays of the two codes at tt, ss and ff. The hand-off gives 0.38, 0.01 and 0.54 ps and the carry
  0.28, 0.47 and 0.20 ps (design review R14).
- The history difference is at most 0.022 ps, so the line's delay does not depend on how a code was
  reached (design review R21).
- The duty cycle of clk_out at the lock codes is 49.2 to 50.3%.

Other figures from the table files of the same runs:

| figure | tt | ss | ff |
|---|---|---|---|
| coarse step, mean over band 0 | 10.66 ps | 14.61 ps | 8.21 ps |
| coarse steps, all bands | 10.31 to 10.73 ps | 14.47 to 15.13 ps | 8.17 to 8.24 ps |
| band b+1 tap 0 less band b tap 0 | 106.84 to 106.99 ps | 145.37 to 145.58 ps | 82.38 to 82.49 ps |
| band b tap 15 less band b+1 tap 0 | 52.90 to 53.05 ps | 73.62 to 73.83 ps | 40.64 to 40.76 ps |
| fine span, fine 0 to 63 | 34.38 ps | 49.42 ps | 25.48 ps |
| fine steps | 0.346 to 0.722 ps | 0.502 to 1.059 ps | 0.236 to 0.546 ps |
| k, fine codes in a mean coarse step | 19.5 | 18.6 | 20.3 |

Before the fine stage rework the same bench (commits 3f5a340, 3d6f9ea and 2d71a87) gave a fine span
of 22.6, 26.7 and 20.4 ps at tt, ss and ff (k of 30, 34 and 25), fine steps of at most 0.48 ps,
and transition_error_ps of 0.51, 1.16 and 0.36 ps, with every other row met.

The composition was also compared once with the whole-line held runs of an earlier form of the
bench at tt (four band runs of `signoff sim signoff/micskew.toml line --corner tt` on commit
62f9e66, before the fine stage rework). The composed delays of the tt run on commit 3f5a340 lie
within 0.18 ps of them:

| setting | composed | whole line |
|---|---|---|
| band 0 tap 0 fine 0 | 113.489 ps | 113.477 ps |
| band 1 tap 8 fine 63 | 328.478 ps | 328.610 ps |
| band 2 tap 15 fine 0 | 487.150 ps | 487.163 ps |
| band 3 tap 15 fine 63 | 616.615 ps | 616.797 ps |

The band mux path from each band input to t0 was 22.58 ps for band 0 and 22.73 ps for bands 1 to
3 within 0.01 ps in those runs, which is why the composition takes band 1's path for bands 2 and 3.

### Step cap

Every run uses a 1 ps step cap except history_0.5ps. The cap was chosen on the first-cut line, where
both earlier benches were compared with 0.5 ps runs at tt (`LINE_STEP_CAP=0.5e-12 signoff sim ...`,
schematic, static bench with a tap run of three periods a select and a fine run of one period a
code):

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
| runt_pulses | 0 | 0 |
| transition_error_ps | 15.00 | 15.01 |
| worst edge at a carry, hand-off, band change | 0.039, 1.673, 15.00 ps | 0.040, 1.727, 15.01 ps |

There the composed coarse delays moved by -0.05 to -0.94 ps at 0.5 ps, the coarse steps by at most
0.03 ps, the fine steps by at most 0.011 ps and the change run's settled delays by -0.11 to
-0.38 ps. The transition error moved by 0.01 ps and the worst hand-off edge by 0.05 ps, because an
edge is judged against settled delays of the same run. On the balanced line the bench prints the
history codes' delays at 0.5 ps less those at 1 ps at every corner. In the runs of the results
table they are -0.36 to -0.39 ps at tt, -0.24 to -0.27 ps at ss and -0.47 to -0.52 ps at ff, and
they cancel in the history difference.

The change part was run once at 0.5 ps at tt on the balanced line before the fine stage rework
(`LINE_PART=change LINE_STEP_CAP=0.5e-12 signoff sim signoff/micskew.toml line --corner tt`,
commit 2d71a87, 816 CPU seconds against 467). transition_error_ps came out 0.5113 ps against
0.5115 ps at 1 ps, the worst carry, band and hand-off edges 0.511, 0.29 and 0.010 ps against 0.512,
0.307 and 0.025 ps, and runt_pulses 0 in both. The settled delays moved by -0.14 to -0.36 ps, and
the transition error by 0.0002 ps, which is well under a tenth of any margin.

The bench of commit 23489f3 was also run at a 1.25 ps cap at tt and ss (`LINE_STEP_CAP=1.25e-12`,
wire_scale 1, history_0.5ps still at 0.5 ps). Against its 1 ps runs of Run time, history_diff_ps
rose from 0.008566 to 0.01676 ps (tt) and from 0.0104 to 0.02266 ps (ss), more than a tenth of its
margin at ss, so the cap stays at 1 ps. The other figures moved by less than a tenth of their
margins (span_ps +0.5 ps, fine_step_max_ps +0.005 ps, transition_error_ps +0.027 ps at tt and
+0.005 ps at ss, falling_error_ps at most 0.01 ps), ss kept runt_pulses 4, and the composed coarse
delays rose by 0.09 to 0.73 ps. The lock codes at tt moved from fine 29 to 28.

The fine run holds a code one period when only bits 0 and 1 change. We compared this with two
periods for every code on the fine deck at ss (decks written by benches/line_static.py with the ss
header and run by hand with `ngspice -b`, the fine latches then still whole): the fine delays agreed
within 0.0095 ps (at fine 63), the steps within 0.009 ps, and the smallest step was 0.101 ps in
both, for 81.4 against 147.4 CPU seconds. A reading one period after a thermometer change put
fine 24 and 40 0.3 ps low at ss on the first-cut line, so those changes keep two periods.

Bit 2 changes (fine 4, 12 and so on to 60) held two periods as well until the runs of the results
table. In their fine runs the first rise after each such change lay within 0.0001 ps (tt and ff)
and 0.0019 ps (ss) of the rise a period later, so these codes now hold one period, which takes 8
of the 85 periods off the run. The first rise after a thermometer change still lay up to 0.025 ps
(tt), 0.31 ps (ss, fine 24) and 0.003 ps (ff) short of the next one, so those keep two periods.

### Line mismatch

`make line-mismatch` ran at tt and ss on the table files of the results above (lock codes band 0
tap 12 fine 28 and band 0 tap 5 fine 38), ten seeds each, schematic, 28 to 52 CPU seconds a seed:

| figure | tt | ss |
|---|---|---|
| coarse step, mean | 10.74 ps | 14.66 ps |
| standard deviation of the steps over all seeds | 0.456 ps | 0.664 ps |
| smallest and largest step | 9.58 to 12.20 ps | 13.00 to 16.79 ps |
| hand-off error at the lock tap (the step above it less the step below), standard deviation | 0.96 ps | 0.80 ps |
| hand-off error at the lock tap, worst seed | 2.27 ps (4.2 fine codes) | 1.26 ps (1.6 fine codes) |
| hand-off error at any tap, worst seed | 2.27 ps | 3.30 ps (4.2 fine codes) |
| clk_out duty cycle at the lock codes | 48.8 to 52.0% | 46.9 to 51.4% |

On the row-swap line (commit ef7d3d0, nominal tables from the clean-clone CI run of that commit,
lock codes band 0 tap 12 fine 29 at tt and band 0 tap 5 fine 39 at ss, schematic) the same target
gave a step standard deviation of 0.436 and 0.630 ps, steps of 9.53 to 11.87 and 13.01 to 16.32 ps,
and a worst hand-off error of 1.419 and 1.615 ps at the lock tap and 1.928 and 2.696 ps at any tap
(tt, ss). The table above is from the line before the row swap. The logic bench's mismatch tables
come from this run (doc/logic.md).

A k calibrated at one tap is therefore off by several fine codes at the next, as in the hand runs
of the mismatch section above (design review R22). Before the fine stage rework and the larger rx
the same run gave the same coarse steps and a duty cycle of 47.7 to 53.3% at tt and 45.9 to 53.2%
at ss.

### Run time

The bench of commit 23489f3 runs the change runs and history_0.5ps on the short line, uses the KLU
solver, gives a band change one 8.25-period slot, shifts each fine code by its guessed delay and
holds the lock run five periods (doc/failures/linebench_cpu_budget.md, attempt 3, and
doc/failures/linebench_wire2_slots.md). CPU seconds of each run before, from the clean-clone
sign-off run of commit 0f4ab2a (its run folders, bench of commit f6004f6), and after, from
`signoff sim signoff/micskew.toml line --corner C --at wire_scale=1 --out /tmp/line3_r2_C_w1`, all on
the schematic with other benches and a flow run sharing the machine. The work column is devices
times simulated nanoseconds at the 1 ps cap, with the 0.5 ps run counted twice.

| run | devices | simulated | work | tt before | tt after | ss before | ss after |
|---|---|---|---|---|---|---|---|
| history_1ps | 1007 | 3.50 ns | 3524 | 158.6 | 161.1 | 148.0 | 146.8 |
| taps | 654 | 8.81 ns | 5762 | 250.5 | 226.3 | 228.3 | 209.7 |
| fine | 345 | 19.19 to 19.65 ns | 6621 to 6779 | 208.0 | 162.6 | 202.3 | 165.1 |
| history_0.5ps | 1007 to 861 | 3.50 ns | 7049 to 6027 | 261.2 | 177.6 | 263.7 | 179.6 |
| lock | 1007 | 0.93 to 1.30 ns | 931 to 1309 | 41.7 | 53.0 | 28.9 | 35.5 |
| change, 4 GHz | 1007 to 861 | 18.13 to 19.13 ns | 18252 to 16467 | 832.3 | 710.2 | 756.6 | 646.8 |
| change, 5 GHz (ss) | 1007 to 861 | 6.00 ns | 6042 to 5166 | | | 243.4 | 216.0 |
| bench (cpu_seconds) | | | | 1765.1 | 1507.4 | 1886.0 | 1614.2 |

The work fell by 5.4% at tt (42139 to 39868) and 6.5% at ss (48181 to 45034), and KLU took
about 3% off every run in a hand comparison (a 0.5 ns lock deck at tt, 15.1 against 14.7 CPU
seconds, the same clk_out edge to 0.01 fs). The bench's CPU fell by 14.6% at tt and 14.4% at ss.
The rest is load: the unchanged fine deck took 251.1 s in the tt run of commit 5dbc7cf and
162.6 s in the run above. The wire-doubled runs took 1482.6 s at tt (commit 5dbc7cf) and
1537.1 s at ss, where the sign-off run stopped after 1719.1 and 1559.3 s.

Every figure printed at tt and ss, before and after:

| figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| span_ps | 515.2 | 515.2 | 705.3 | 705.3 |
| band_overlap_steps | 4.969 | 4.969 | 5.044 | 5.044 |
| coarse_reversals | 0 | 0 | 0 | 0 |
| fine_step_max_ps | 0.7264 | 0.7247 | 1.06 | 1.053 |
| fine_reversals | 0 | 0 | 0 | 0 |
| fine_span_steps | 3.216 | 3.217 | 3.28 | 3.281 |
| runt_pulses | 0 | 0 | 4 | 4 |
| transition_error_ps | 0.0411 | 0.04174 | 1.133 | 1.133 |
| falling_error_ps | 0.8188 | 0.8198 | 22.14 | 22.1 |
| start_delay_ps | 124.1 | 124.1 | 171.7 | 171.7 |
| history_diff_ps | 0.008566 | 0.008566 | 0.0104 | 0.0104 |
| fixed_delay_ps | 108.3 | 108.3 | 149 | 149 |
| duty_pct | 50.25 | 50.25 | 49.63 | 49.64 |
| lock codes | band 0 tap 12 fine 29 | same | band 0 tap 5 fine 38 | same |
| composed delays less the whole line, worst | +0.187 ps | +0.185 ps | +0.304 ps | +0.295 ps |

The coarse table did not move. The fine table moved by at most 0.004 ps at tt and its steps by at
most 0.008 ps, because the high codes are now read about 210 ps after their change instead of up
to 245 ps (tt) and 260 ps (ss) after it. The settled delays of the tt change run on the short line
were those of the whole line to 0.01 ps (164.59 to 180.75 ps at band 0, 34.15 and 45.32 ps at the
band change codes), and the worst rising edge at a band change moved from 0.0208 to 0.0231 ps with
the single upd. The history delays at 0.5 ps, now on the short line, less those at 1 ps moved by
0.002 ps at tt (-0.381 to -0.379 ps) and 0.004 ps at ss, and the 0.5 ps history difference from
-0.001 to -0.001 ps (tt) and +0.000 to +0.001 ps (ss). With doubled wires at ss it is +0.011 ps
against +0.004 ps at 1 ps, the one run where the 0.5 ps run gives the larger difference. ss still misses code_glitch, code_transition and falling_edge with the same
figures. Each move is under a tenth of its figure's margin.

At ff the same bench (`--out /tmp/line3_r3_ff_w1`) took 1661.9 CPU seconds against 1868.4 in the
sign-off run, with the same figures but fine_step_max_ps 0.5365 (0.5364), transition_error_ps
0.03717 (0.0354), falling_error_ps 0.1483 (0.1494) and the composition +0.084 ps (+0.083 ps).

The bench stays above the plan's 18 CPU-minutes: 25.1 (tt), 26.9 (ss) and 27.7 (ff) CPU-minutes
here.
doc/failures/linebench_cpu_budget.md lists what would close the gap.

#### Earlier runs

The bench of commit 998e6a8 took shorter waits in the change part, the fine run and the lock run
(doc/failures/linebench_cpu_budget.md). CPU seconds of the runs of the bench before (commit
0309428, the bench of commit f7efef6) and after this change (commit 998e6a8), both made with
`signoff sim signoff/micskew.toml line --corner C --at wire_scale=1` on the schematic, with three
whole-loop decks and other benches on the machine. The run folders were /tmp/line2_before_C and
/tmp/line2_final_C.

| run | devices | tt before | tt after | ss before | ss after |
|---|---|---|---|---|---|
| history_1ps, 3.5 ns | 1007 | 139.6 | 163.3 | 119.9 | 147.9 |
| taps, 36 to 35 periods | 654 | 250.1 | 225.4 | 208.5 | 225.3 |
| fine, 85 to 77 periods | 345 | 220.1 | 257.1 | 214.9 | 239.5 |
| history_0.5ps, 3.5 ns | 1007 | 252.8 | 269.6 | 217.9 | 285.9 |
| lock, 1.18 to 0.93 ns | 1007 | 48.6 | 46.7 | 45.6 | 43.7 |
| change at 4 GHz, 21.6 to 18.1 ns | 1007 | 1015.2 | 863.7 | 918.8 | 765.9 |
| change at 5 GHz, 7.8 to 6.0 ns | 1007 | | | 344.0 | 272.4 |
| bench (cpu_seconds) | | 1942.1 | 1841.5 | 2082.6 | 1996.7 |

The machine was busier during the runs after the change: the two history runs, whose decks did not
change, took 10% (tt) and 28% (ss) more. Devices times simulated time, with the 0.5 ps run counted
twice, fell by 9.9% at tt and 11.8% at ss. Applied to the runs of the results table below (1688 and
1884 CPU seconds) that gives about 1520 CPU seconds at tt and 1660 at ss (25 and 28 CPU-minutes),
against the 18 CPU-minutes of the plan. doc/failures/linebench_cpu_budget.md lists what would close
the gap.

The figures that moved, before and after:

| figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| transition_error_ps | 0.0208 | 0.0411 | 1.124 | 1.133 |
| falling_error_ps | 0.8142 | 0.8188 | 22.17 | 22.14 |
| fine_span_steps | 3.217 | 3.216 | 3.28 | 3.28 |
| fine_step_max_ps | 0.7265 | 0.7264 | 1.06 | 1.06 |
| duty_pct | 50.25 | 50.25 | 49.64 | 49.63 |
| composed delays less the whole line, worst | +0.193 ps | +0.187 ps | +0.308 ps | +0.304 ps |

Every other figure printed the same four digits, the lock codes did not change, and runt_pulses
stayed 0 at tt and 4 at ss. The line table files agree within 0.0007 ps (coarse) and 0.0022 ps
(fine, at ss) before and after. The transition errors moved because the settled delay of a carry or
hand-off code now comes from 1 to 4 steady edges instead of 3 to 7 (tt), and the edges one to two
periods after an opening still lie up to 0.03 ps short of the later ones (at tt band 0 tap 4 fine 32
settled at 166.92 against 166.95 ps). Each move is under a tenth of the figure's margin, and ss
still misses code_glitch, code_transition and falling_edge.

CPU seconds of the runs in the results table (bench of commit f7efef6, line of commit 13acf72),
with three line benches and other helpers' runs sharing the machine:

| run | tt | ss | ff |
|---|---|---|---|
| history_1ps | 127.2 | 136.2 | 140.3 |
| taps | 232.8 | 190.7 | 194.6 |
| fine | 212.5 | 218.7 | 223.9 |
| history_0.5ps | 213.4 | 218.2 | 236.5 |
| lock | 47.6 | 38.6 | 54.6 |
| change, 4 GHz | 842.1 | 791.1 | 922.8 |
| change, 5 GHz | | 278.6 | |
| bench (cpu_seconds) | 1687.7 | 1883.6 | 1784.3 |

The change part grew from 17.0 to 21.6 ns with the hand-offs at fine 8, the ss change part has
the 5 GHz run (7.8 ns) as well, and the line has 1003 devices instead of 925. On the per-nanosecond
cost of the runs below (26.7 CPU seconds a nanosecond for the ss change run) the bench would take
about 25 CPU-minutes at ss. In these runs the whole line cost 36.6 to 42.7 (change runs) CPU seconds a nanosecond.

The runs below are those of the line before the band park and the fine banks:

| run | tt | ss | ff |
|---|---|---|---|
| history_1ps | 91.1 | 125.8 | 146.9 |
| taps | 168.1 | 142.2 | 171.8 |
| fine | 112.1 | 140.7 | 144.9 |
| history_0.5ps | 199.7 | 155.7 | 178.0 |
| lock | 44.6 | 31.5 | 41.9 |
| change | 582.0 | 453.7 | 545.7 |
| static part | 615.6 | 595.9 | 683.5 |
| bench (cpu_seconds) | 1205.0 | 1057.2 | 1238.3 |

The budget is 480 CPU seconds for the static part and 600 for the change part at each corner. The
change part is within it. The static part is not: it took 616, 596 and 684 s at tt, ss and ff,
against 456, 411 and 469 s before the fine stage rework. The switched-load fine stage has 142
devices in place of 24, and both part decks carry it at every time step, so the tap run went from
106 to 168 s and the fine run from 68 to 112 s at tt. The first history change also moved from one
to three periods in (doc/failures/linebench_history_last_edge.md), which adds 0.5 ns to each
history run. The whole line (925 devices) costs 22 to 42 CPU-milliseconds a picosecond of
simulated time at a 1 ps cap on this machine, depending on the load from other runs, so one run's
CPU time varies by a third from run to run.

The next saving would be a tap run that ends at tout, loaded by the fine stage's input stage, with
the path from tout to clk_out taken from the fine run, which would take about 100 s off. We have
not made it, because the composition would then also rest on the fine run's copy of the tap mux
output. The line bench takes 1057 to 1238 CPU seconds a corner, about 58 CPU-minutes for the three
corners, against 2387 to 2862 CPU seconds a corner (134 CPU-minutes) for the previous bench, a
sweep of 84.6 ns and a change run of 96.5 ns on the first-cut line.

The static part came to this form in these steps, each measured with
`signoff sim signoff/micskew.toml line --corner tt` on the schematic before the fine stage rework:

| form | static CPU at tt |
|---|---|
| first-cut form on the balanced line: four whole-line band runs (26 periods), tap run of three periods a select, fine run of two periods a code, history at 17 periods | 789 s (band runs 203 s, taps 149 s, fine 111 s, lock 35 s, history 129 and 163 s) |
| segment ends and band mux path from the history run instead of band runs, tap run of two periods a select, mixed fine slots, history at 12.5 periods, whole-line check at band 3 tap 15 fine 63 | 546 s (the check 66 s) |
| the check at band 3 tap 15 fine 63 replaced by the change part's settled delays, history at 12 periods | 456 s |

## Limits

- At ss the tap select reaches the tap mux after the lower neighbour of the selected tap has risen,
  so a hand-off down moves the falling clk_out edge by about a coarse step, and a hand-off up clips
  it. falling_error_ps is 22.17 ps at ss against the 2 ps of falling_edge. At 5 GHz ss the
  select lands after the falling edge, and the sampling edge after a hand-off down at fine 8 is
  then the first through the new tap (1.12 ps, against the 0.5 ps of code_transition). The cause
  and two ways to fix it are in doc/failures/line_falling_handoff.md.
- The fixed path is 149.0 ps at ss (doc/failures/line_fixed_path.md has every version we
  tried), and the start delay 171.7 ps, under its 200 ps row.
- The fine span is about 3.2 coarse steps, so k is 18.6 to 20.2 codes, not the four steps and k
  near 15 of the plan. It meets the three steps (k at most 21) that calibration needs at every
  corner. More span needs weaker drivers or more units on a node, which pass the 20 ps edge limit
  at ss.
- The tap mux is not equal on every path. At ss the delay from a tap to tout spreads by 0.98 ps,
  against 0.3 ps in the plan, because the unselected rows keep switching.
- The fine units' nmos switches still pass the high level only partly. After the band park their
  memory lands on the falling edge, which falling_edge does not judge because band changes happen
  only during the search (the bench names it with the kind band, up to 0.91 ps at tt and 0.46 ps
  at ff). A pmos beside each switch (design review R27) was not built.
- The bench takes 1507 (tt) and 1614 (ss) CPU seconds a corner on this machine with other runs
  going, 25 and 27 CPU-minutes, against the 18 CPU-minutes of the plan and the 30 it is allowed
  (see Run time).
- With mismatch, neighbouring coarse steps differ by up to 2.27 ps at tt and 3.30 ps at ss (ten
  seeds, line before the fine banks), several fine codes, so k calibrated at one tap is off by that
  much at the next. The present line has not been run with mismatch.
- A deck holding dll_line has no DC operating point and must start with `uic`.
