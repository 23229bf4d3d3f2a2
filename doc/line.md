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
