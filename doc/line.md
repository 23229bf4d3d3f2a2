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
latch opening before it left the tap mux. An edge is settled when the pulses on both sides of it
are at least 40% of the period and it left the mux more than 100 ps before and 40 ps after every
opening. The settled edges of a code set its delay (median). Every rising edge, settled or not,
is then checked against the delays of the codes on either side of the opening it follows or
precedes. Delays are taken modulo the period and unwrapped along the tap and fine ramps. Each band
start is placed ten mean coarse steps above the start of the band below, and each band end fifteen
steps above its own start, because the segment cells are faster than the section cells and 30 of
them can be more than half a period short of 30 section steps at ss. The only assumption is that
band 0, tap 0, fine 0 is shorter than one period.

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

### Settings with no settled edge

At ss the tapped section loses its low pulse at the upper taps, and a setting whose every output
pulse is a runt has no settled edge and no delay. Such a setting must never help a figure, so the
bench applies these rules:

| figure | a setting with no settled edge |
|---|---|
| coarse_reversals, fine_reversals | counts as one reversal, and the next measured setting is compared with the last measured one |
| runt_pulses | its runts are counted like any other |
| transition_error_ps | its edges are still judged, but an edge whose old or new code has no delay leaves the figure unprinted |
| span_ps | unprinted without band 3 tap 15 or fine 63 |
| band_overlap_steps | unprinted without band 0 to 2 tap 15 or band 1 to 3 tap 0 |
| fine_step_max_ps | unprinted without every fine code |
| fine_span_steps | unprinted without fine 63 and every band 0 tap, since the largest coarse step is then unknown |
| start_delay_ps | unprinted without band 0 tap 0 fine 32 |

A figure left unprinted is named on stderr with the settings it lacks, so its row fails in
sign-off. The bench still exits 0 when both transients ran, and prints every other figure. A
missing band 0 tap 0 fine 0, which anchors every delay, a delay that is not a number, an ngspice
error or a table that stops short of the run's end fails the bench.

## Results

All figures are schematic simulations at 4 GHz. The tt column is the full bench run (both
transients, 61 CPU-minutes and 35 minutes of wall time). The ss and ff columns are hand runs of
the sweep transient alone with the same code, so they have no change-run figures.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| span_ps | 551.5 | no figure | 408.0 | at least 333.4 |
| band_overlap_steps | 7.15 | no figure | 7.33 | at least 2 |
| coarse_reversals | 0 | no figure | 0 | 0 |
| fine_step_max_ps | 0.64 | 0.72 | 0.61 | at most 1.5 at ss |
| fine_reversals | 0 | 0 | 0 | 0 |
| fine_span_steps | 2.14 | 1.67 (taps 0 to 8) | 2.77 | at least 1.5 |
| runt_pulses | 2 | 26 (sweep only) | 0 (sweep only) | 0 |
| transition_error_ps | 3.62 | not run | 0.40 (sweep only) | at most 0.5 |
| start_delay_ps | 150.2 | 197.4 | 117.7 | below 200 |

Other tt figures from the same run:

- Band 0, tap 0, fine 0 is 131.5 ps from the reference pin, rx included.
- The coarse step averages 13.8 ps over band 0 but repeats a four-tap pattern from 11.5 to 17.5 ps.
  Edges on the unselected branches of the tap mux couple through the off pass gates, so each tap's
  delay depends on the phase of its neighbours.
- The segment cells carry no tap load, so a segment cell is about 10.8 ps (band 1 tap 0 less
  band 0 tap 0, over ten cells) against 13.8 ps in the section.
- The fine step is 0.62 ps, and the span 37.3 ps, so k is about 23 codes at tt. Carries into a
  thermometer segment are smaller steps (0.12 to 0.59 ps), because a segment adds about 6% less
  than eight binary units.

At ss the sweep run shows the same timing fault much worse. Every tap step from tap 9 upward gave
two to four runt pulses, taps 14 and 15 left no settled edge, and so span, band overlap and the
coarse reversals could not be measured. The fine sweep was clean: span 40.9 ps, largest step
0.72 ps, no reversal. Band 0, tap 0, fine 0 was 176.9 ps and the tap steps up to tap 8 ran from
16.1 to 24.5 ps.

At ff the sweep run was clean, with no runt pulse and every edge of its code changes within
0.40 ps of the old and new delays. Band 0, tap 0, fine 0 was 100.0 ps and the tap steps ran from
8.4 to 12.9 ps (10.2 ps on average).

The runs give three problems with code changes at tt:

- The first edge after a hand-off lies 3.6 ps beyond both codes' delays when the tap steps down,
  and 0.9 ps short of both when it steps up, at every phase. The latches open 33 ps after the tap
  mux output falls, and the new tap of a step down starts to rise about 50 ps later. The mid-scale
  carry alone stays within 0.47 ps. These figures are from the 2-fin latch outputs; the Limits
  below give the change.
- The first edge after a band change hold is up to 1.4 ps late.
- The two runt pulses both came from a tap jump from 5 to 15 without a band change in the change
  schedule. The schedule now passes through a band change there, and the bench has not been run
  again since.

The bench printed transition_error_ps = 0 in that run, because its measurement then checked only
edges that left the mux within 100 ps of a latch opening. The figure above is the same run read
again with the current measurement, which checks every edge.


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
