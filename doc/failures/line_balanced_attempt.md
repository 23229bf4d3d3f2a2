# Balanced line, first attempt held back

The line in this tree is still the first cut, whose tap mux loads only each cell's out node, so the
tapped section loses its low pulse at ss (line_ss_settled_edges.md). A balanced line was built and
run by hand, but it is not in the product yet, because its loop and bench runs are not clean.

## What was built

- Every coarse cell is a pair of 2-fin inverters with a 2-fin dummy inverter on its mid node, and
  every cell output drives the next cell and one 2-fin tap buffer (or a dummy), segment cells
  included, so both nodes of every cell carry two 2-fin gates whatever the codes.
- The band and tap muxes take the buffered taps through decoded 4-fin tristate inverters (the tap
  mux in four rows of four, then four row tristates), so no select change reaches the line.
- The section is inverted against clk_out, so the latches open in the selected tap's low phase.
- The fine stage became two inverters carrying slvt pmos loads, and out_buf two stages of 8 and
  32 fins.
- Nets between cells carry 0.15 fF plus 0.1 fF for every device terminal they reach.
- div16 takes the reference through its own rx off the reference pin.

The line grew from 539 to 809 devices, about 29 ms a time step.

## Hand runs

Schematic hand decks at the dll level, 4 GHz, 50 ohm and 15 ps edges on ref, 20 fF on clk_out,
codes through 50 ohm, 1 ps steps, 58 to 564 s of CPU each.

| figure | tt | ss | ff |
|---|---|---|---|
| fixed path, band 0 tap 0 fine 0 | 114.3 ps | 158.2 ps | 85.1 ps |
| start delay, fine 32 | 124.9 ps | 171.9 ps | 94.7 ps |
| coarse step, section cells 1 to 15 | 10.63 ps | 14.47 ps | 8.19 ps |
| fine span | 22.8 ps | 26.9 ps | 20.5 ps |
| fine span in coarse steps | 2.14 | 1.86 | 2.51 |
| clk_out high pulse, band 0 tap 0 | 125.5 ps | 124.1 ps | 126.6 ps |

- At ss, band 3 tap 15 (fine 0) gave 812.7 ps with clk_out high for 124.8 ps, so the duty cycle
  loss of the first cut is gone (about 0.1 ps of high pulse a cell).
- The fine sweep at ss had every step positive, the largest 0.49 ps.
- The tap-to-tout delay spread 0.98 ps over the 16 inputs at ss, against the 0.3 ps planned,
  because unselected rows keep switching and couple into tout through the disabled row tristates.
- A hand-off up lay between the old and new delays at every corner. A hand-off down lay 0.51 ps
  outside at ss, and a band change 1.20 ps outside at ss (0.28 ps at tt, 0.10 ps at ff).
- The same code reached from band 0 tap 15 and from band 2 tap 0 gave 224.83 and 224.82 ps at tt.
  In the first cut a band change opened only the tap and band latches, so a fine code sent in the
  same update waited one more update. That can explain the 2.4 ps between two first-cut loop runs
  at band 1 tap 0, and the balanced line opens the fine latches on a band change too.

Ten mismatch seeds (delvtrand of 25 mV over the root of the fin count on every line device, static
band 0 tap 8) gave a coarse step standard deviation of 0.42 ps at tt and 0.60 ps at ss, a clk_out
high pulse of 120.7 to 132.7 ps at tt and 113.8 to 131.6 ps at ss, and a worst hand-off error
(neighbouring steps apart) of 1.74 ps at tt and 2.88 ps at ss, 4.8 and 6.7 fine codes. That is
well above one fine code, so the logic will need a correction for it.

## Why it is held back

- The fine span is about two coarse steps instead of four, so k is 29 to 34 codes. Calibration
  keeps f2 within 8 to 55 only for k up to 23, so a lock point with f1 near mid-scale cannot be
  calibrated. A larger span costs about as much again in the fixed path, which is already 158.2 ps
  at ss against the 150 ps planned.
- The loop bench's block fit at tt (hand run of `signoff sim signoff/micskew.toml loop --corner tt`
  on the balanced line) read band 0 tap 11 fine 51 as 4.5 ps shorter than fine 39 (252.8 against
  257.2 ps) and stopped. The ff fit of the same bench was clean (delay at band 0 tap 0 fine 0
  87.0 ps, tap step 8.21 ps, segment cell 8.24 ps, fine step 0.333 ps, 0.06 ps from one straight
  line). Hand runs of the same deck found the cause. The latches come up holding band 3, so the
  first upd is a band change, and that version of the line opened only the tap and band latches
  on a band change. The fine latches kept fine 63 through the fine 39 window (256.75 ps in the
  hand run). A later version opens the fine latches on a band change too, and the same deck then
  read 247.21 ps at fine 39 and 251.37 ps at fine 51 at tt (schematic hand runs, 143 and 165 s).
- With that version, the first edge after a band hold lands 1.20 ps outside the old and new delays
  at ss with a fine change and 1.66 ps with fine 55 held (0.16 and 0.41 ps at tt). Probing every
  stage put 1.0 ps in the tap mux, whose tristate stacks settle nearer the rail during the hold,
  and 0.7 ps in the fine stage, whose high code lines are no longer pulled by the edges before.
- tools/fit.py averaged the last four phases of a setting modulo the period. At ss one lock-point
  setting sat within 0.4 ps of a period, its edges alternated between 0.34 and 249.91 ps of phase,
  and the mean read 125.12 ps. The phases are now unwrapped against the first before averaging.
- No closed-loop figure and no line bench figure exist on the balanced line at any corner.

The fixes needed before it goes in were a fine stage with about four coarse steps of span inside
the fixed path, tap mux stacks and fine code drivers that settle the same after a band hold, and
the line, loop and model benches run on it at every corner.

## Switched-load fine stage

The fine stage is now eight inverters whose nodes carry switched units (a 1-fin nmos switch and a
2-fin pmos gate behind it), each thermometer segment spread over all eight nodes
(line_fine_switched_load.md). Static line decks at the dll level (8.5 ns, 247 to 309 s of CPU)
gave:

| figure | tt | ss | ff |
|---|---|---|---|
| fixed path, band 0 tap 0 fine 0 | 108.5 ps | 149.2 ps | 82.0 ps |
| start delay, fine 32 | 124.4 ps | 172.1 ps | 93.7 ps |
| fine span | 34.66 ps | 49.86 ps | 25.68 ps |
| fine span in coarse steps | 3.24 | 3.41 | 3.12 |
| k | 19.8 | 18.7 | 20.5 |

These are with rx at 4 and 8 fins (it was 2 and 4).

- k is now inside the 8 to 23 that calibration can hold at every corner, but above the 15 of the
  plan, and the span is about 3.3 coarse steps, not four.
- The fixed path fell by 9.0 ps at ss, 4.4 ps from the fine stage and 4.6 ps from rx, and is now
  0.8 ps under 150 ps.
- At ss every rising-edge step over the 64 codes is positive (0.49 to 1.07 ps) in the fine-stage
  deck, and the slowest node edge is 19.0 ps.

Code-change decks at the dll level (2 ns a code, 416 to 481 s of CPU) put the first edge after a
band change up 2.40 ps beyond the new delay at ss (0.94 ps at tt, 0.43 ps at ff), worse than the
1.20 ps of the two-inverter stage (line_fine_band_hold.md). The way back, the fine change and the
hand-off down lay between the old and new delays at every corner. The hand-off up lay between at
ss, 0.38 ps beyond the new delay at tt and 0.53 ps beyond the new delay at ff. The
line, loop and model benches have not been run on this line.
