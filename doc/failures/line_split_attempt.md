# Split of the line bench, first attempt held back

The line bench runs a sweep and a change transient on the whole line, 45 to 51 CPU-minutes a
corner, which is most of CI's CPU. A split was tried: a static bench that measures the line in
parts with the codes held (one whole-line run per band recording every tap node, a run stepping
the tap select, a run stepping the 64 fine codes, then the sum checked against eight whole-line
settings within 1.0 ps) and a change bench with each change made four times in each direction,
62.5 ps of phase apart (38 slots, 35.2 ns). It also measured the same code (band 1 tap 0 fine 10)
reached from above and from below, at 1 ps and at 0.5 ps.

Runs of both on the first-cut line (`signoff sim signoff/micskew.toml line` and `line_change`,
schematic, a shared 8-core machine):

| figure | tt | ss | ff |
|---|---|---|---|
| static bench CPU | 536 s | 513 s | 575 s |
| worst sum less the whole line | +0.17 ps | -0.80 ps | -1.43 ps, bench failed |
| history difference | 0.0007 ps | 0.0063 ps | none |
| change bench CPU | 443 s | 528 s | 572 s |
| runt_pulses | 0 | 11 | 0 |
| transition_error_ps | 15.00 | not printed | 13.34 |

The tt static figures matched the whole-line bench within 0.01 (fine step 0.6367 against
0.6446 ps). At a 0.5 ps cap the static bench moved by less than 0.9 ps and its steps by at most
0.03 ps, and the change bench's transition error by 0.01 ps.

It is held back for three reasons:

- The locked rows code_glitch and code_transition read line.runt_pulses and
  line.transition_error_ps, so the change run's figures must come from the bench named line. A
  separate change bench would leave those rows with no figure.
- On the first-cut line a tap's timing depends on the selected tap, so the sum of parts missed the
  whole line by 1.43 ps at ff. The parts hold only on a line with buffered taps, and the static
  bench's 513 to 575 s are over the 480 s a corner planned for it.
- The 15 ps transition error is the first cut's band change with a fine change, which applies the
  fine code one update late (line_balanced_attempt.md). It is a real fault of the first cut that
  the present change run does not make.
