# Sampling edge after a band hold and a fine change

code_transition (at most 0.5 ps at every corner) was missed at 0.95, 2.25 and 0.54 ps (tt, ss,
ff) on the balanced line with the switched-load fine stage. Three earlier attempts dealt with the
tap step, the window and the stack nodes (line_tap_step.md, line_band_change_first_slot.md,
line_fine_band_hold.md). The attempts here address two other causes:

- The band hold parked the section high and clk_out low, so the first edge through every node
  that had stood still for about 1 ns was the sampling edge (design review R27).
- One fine latch bank, opened 42 ps after tout rose at ss, changed the loads of n5 to out while
  the sampling edge was still on them, and the falling edge half a period later met them half
  changed (R28, R37).

Every figure is from the schematic at ss (0.665 V, 125 C, wire spread 1.1) with 1 ps steps from
`uic`, drives and loads as in the line bench. "Hold deck" is a 7 ns whole-line run at 4 GHz
(band 0 tap 4 fine 55, hand-off to tap 5 fine 35 and back, band change to band 1 tap 6 fine 32
and to band 0 tap 15 fine 32, 3.5 periods a slot, 62.5 ps of phase step). "5 GHz deck" is a
6.35 ns whole-line run at 5 GHz (hand-offs at fine 55 up, down and up, a step to tap 4 fine 28,
then hand-offs at fine 8 up, down and up, 50 ps of phase step). The error is how far the first edges after each
opening lie outside the settled delays of the two codes.

## Attempt 1: park low, early bank on n4, late bank on fout with a held window

The section input became NOR(m, hold) with the hold flops clocked on the rising edge of m, so a
held section stands low and clk_out high. The fine loads of n1 to n4 were given their own latches
(clkf = en and n4, or open) and those of n5 to out a second bank of four latches and a second
decode (clkg = fout and a window set by en and held while fout is high).

| hold deck | rising edge | falling edge |
|---|---|---|
| hand-off up, fine 55 | 0.019 ps | 1.32 ps |
| hand-off down, fine 55 | 0.007 ps | 13.79 ps |
| band change and band change back | 0 | 0 |

The band change no longer moves the sampling edge (2.25 ps in the bench before). But clkf opened
76 to 83 ps and clkg 110 to 128 ps after tout rose, while the falling edge entered the stage 127
to 132 ps after it, which leaves no room at 5 GHz. The falling edge after a hand-off down is the
tap select (line_falling_handoff.md). Run: 336 CPU seconds. Not kept.

## Attempt 2: early bank on clkf as before, late bank open while fout is high

clkf went back to en or open (41 ps after tout at ss), which already comes after the sampling
edge has passed n4. The late bank latches the early bank's outputs for bits 5 to 2 whenever fout
is high (clkg is an inverter on a 2-fin tap of fout, 23 ps after fout rises at ss).

| deck | change | rising edge | falling edge |
|---|---|---|---|
| hold deck | hand-off up, fine 55 | 0.019 ps | 2.39 ps |
| hold deck | hand-off down, fine 55 | 0.007 ps | 17.69 ps |
| hold deck | band change and back | 0 | 0 |
| 5 GHz deck | hand-off up, fine 55 | 0.021 ps | 10.85 ps |
| 5 GHz deck | hand-off down, fine 55 | 0 | 6.63 ps |
| 5 GHz deck | tap 5 fine 35 to tap 4 fine 28 | 0.473 ps | 0 |
| 5 GHz deck | hand-off up, fine 8 | 0.031 ps | 11.81 ps |
| 5 GHz deck | hand-off down, fine 8 | 0.875 ps | 7.22 ps |

Runs: 336 and 310 CPU seconds. This is the line of commit 0304f81. The line bench on it
(`signoff sim signoff/micskew.toml line --corner C --at wire_scale=1`, bench of the same commit)
gave:

| figure | tt | ss | ff |
|---|---|---|---|
| transition_error_ps | 0.0318 | 0.8725 | 0.0511 |
| worst rising edge at 4 GHz | 0.0318 ps | 0.193 ps | 0.0511 ps |
| falling_error_ps | 0.9946 | 18.28 | 0.1508 |
| runt_pulses | 0 | 2 | 0 |
| fixed_delay_ps | 110.6 | 152.6 | 83.73 |
| start_delay_ps | 126.4 | 175.3 | 95.34 |
| bench CPU seconds | 2194 | 2419 | 2285 |

At ss the rising edge misses only in the 5 GHz run (0.873 ps, the hand-off down at fine 8), and
every falling edge beyond 2 ps is the tap select (line_falling_handoff.md). The two runts were the
schedule's own: its step from the fine 55 pair to the fine 8 pair (tap 4 fine 55 to 28, 23 ps
down at ss) cut one high pulse to 95.8 ps, and the same step at 5 GHz (tap 5 fine 35 to tap 4
fine 28) to 74.7 ps. Any line shortens one pulse by a step of its own delay, so the schedule now
steps up between the pairs. The fixed path is in line_fixed_path.md.

## Attempt 2 with 4-fin NOR pull-downs

The same line with the NOR's pull-downs at 4 fins (commit 13acf72, line_fixed_path.md), run by
the line bench of commit f7efef6, whose schedule steps up between the hand-off pairs:

| figure | tt | ss | ff |
|---|---|---|---|
| transition_error_ps | 0.0208 | 1.124 | 0.06174 |
| worst rising edge at 4 GHz | 0.021 ps | 0.166 ps | 0.062 ps |
| falling_error_ps | 0.8142 | 22.17 | 0.15 |
| runt_pulses | 0 | 4 | 0 |
| bench CPU seconds | 1688 | 1884 | 1784 |

code_transition is met at tt and ff and missed at ss, where only the 5 GHz run misses (1.12 ps,
the sampling edge after a hand-off down at fine 8). The four runts at ss are low pulses of 77.4
to 77.7 ps in the 5 GHz run after each hand-off down, whose falling edge the tap select delays by
up to 22.2 ps (line_falling_handoff.md). This is the line in the tree.

## Attempt 3: the split at n5, the late bank on the segment lines

To give the late bank more room at 5 GHz, the early bank took n1 to n5 and the late bank n6 to
out, and the late bank latched the early bank's decoded segment lines and fq2 (eight latches, no
decode behind them, clkg at 8 fins from a 3-fin tap). The 5 GHz deck gave a runt, settled delays
that moved by up to 4 ps, and first edges up to 11.65 ps (rising) outside their codes. It was
not investigated further (294 CPU seconds) and is not in the line.

## Not tried

A pmos beside each unit's nmos switch (R27) was not built. It would add 63 pmos switches, seven
complement segment lines and about 17.6 ps at fine 32, with the fixed path at 149.0 ps at ss
(doc/line.md). The rising-edge miss that remains at ss comes with the late tap select, so we
fixed neither until the select is moved.
