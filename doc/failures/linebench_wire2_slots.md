# Line bench at wire_scale 2 after the shorter slots

The clean-clone sign-off run of commit 0f4ab2a ran the line bench at wire_scale 2 at every corner
for the stretch rows. ff gave every figure (span 467.6 ps, transition_error_ps 0.060,
falling_error_ps 0.303, history_diff_ps 0.018). tt and ss stopped and gave none:

| corner | where it stopped | CPU |
|---|---|---|
| tt, wire_scale 2 | change part: latches opened at 13.036 ns were still open when the codes changed at 14.000 ns | 1719 s |
| ss, wire_scale 2 | static part, fine run: no clk_out rise read for fine 63 in its slot (the change part had run, with transition_error_ps 6.817 and falling_error_ps 11.32) | 1559 s |

## Cause

We read the latch clocks and clk_out of those runs (change.dat and fine.dat in their run folders).

- tt: the window at 13.036 ns belongs to the band change at 12.1875 ns (band 1 tap 6 to band 0
  tap 15), not to a carry or hand-off. It opened 3.4 periods after the change and stayed open 3.93
  periods, to 7.32 periods after it, past the next band change 7.25 periods after it. The carry and
  hand-off windows of the same run closed 0.46 periods or more before the next change. The band
  windows of the six runs of that sign-off closed 5.5 to 7.32 periods after their change, and the
  latest did not come at the slowest line (ss closed by 6.76 periods). The settling slot's upd rose
  inside every band window and at tt with wire_scale 1 opened the latches once more after it, 0.19
  periods before the next change.
- ss: the fine run changed each code at a fixed phase, 210 ps ahead of fine 0's clk_out rise, a
  period before the next code. A higher code's rise comes later by its fine delay, so above about
  40 ps of fine delay the next code arrived before the rise it was read at. At ss with wire_scale 1
  fine 63's rise came 9.4 ps after the change back to fine 0 (3.3 ps before it at tt). With
  doubled wires it came 23.4 ps after that change, 63.4 ps after fine 0's timing, just past the end
  of its read window at 62.5 ps.

So neither stop came from the shorter carry and hand-off slots. Both were hazards of the earlier
schedules that the wider wire loads exposed, and the window check turned the first into a failure.

## Fix

- A band change is one slot of 8.25 periods with one upd, as the logic gives, in place of a
  3.75-period slot and a settling slot with its own upd (7.25 periods). The four band changes
  still land a quarter period apart. Since the window's end does not follow the line's delay, the
  length is fixed from the latest end seen plus a margin.
- The fine run places each code's change 210 ps ahead of the rise it reads at that code's delay,
  guessed from a fine span of three mean coarse steps of band 0 in the tap run, reads the rise in
  a window around that time and ends one period after the last rise read. The return to fine 0
  keeps fine 63's shift and is held three periods.
- The first run with these fixes stopped at ss in the lock run: clk_out at the lock codes did not
  settle (two edges 0.277 ps apart, at 557.46 and 807.74 ps). The 3.5-period lock run read the
  first edge through the line at those codes. The lock run now lasts five periods and reads its
  last 2.2 periods, after the latches' power-up opening.

## Runs

`signoff sim signoff/micskew.toml line --corner C --at wire_scale=W --out /tmp/line3_rN_C_wW`,
schematic. Round 1 is commit 5dbc7cf (lock run of 3.5 periods), round 2 commit 23489f3.

| run | result | CPU |
|---|---|---|
| tt, wire_scale 2, round 1 | every figure (below) | 1482.6 s |
| ss, wire_scale 2, round 1 | change part ran, static part stopped in the lock run (above) | 1598.1 s |
| ss, wire_scale 2, round 2 | every figure (below) | 1537.1 s |
| tt, wire_scale 1, rounds 1 and 2 | every figure, the same in both rounds and within a tenth of each margin of the sign-off run (doc/line.md, Run time) | 1569.7 s, 1507.4 s |

| figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| span_ps | 631.7 | 631.7 | | 891 |
| band_overlap_steps | 5.007 | 5.007 | | 4.991 |
| coarse_reversals | 0 | 0 | | 0 |
| fine_step_max_ps | 1.05 | 1.045 | | 1.587 |
| fine_reversals | 0 | 0 | | 0 |
| fine_span_steps | 3.628 | 3.629 | | 3.886 |
| runt_pulses | | 0 | 0 | 0 |
| transition_error_ps | | 0.03688 | 6.817 | 6.818 |
| falling_error_ps | | 0.6781 | 11.32 | 11.32 |
| start_delay_ps | 153.6 | 153.6 | | 220.8 |
| history_diff_ps | 0.01218 | 0.01218 | | 0.01055 |
| fixed_delay_ps | 132.3 | 132.3 | | 189.1 |
| duty_pct | 50.13 | 50.13 | | 48.97 |

Before is what the parts that ran in the sign-off run gave. At ss with doubled wires the line
misses fine_step_wire2 (1.587 ps) and code_transition_wire2 (6.818 ps, from the 5 GHz hand-offs),
which are findings on the line, not on the bench (doc/line.md, Results).

The band windows in these runs opened 2.0 to 3.4 periods after their change and closed 5.5 to 7.36
periods after it (7.36 at tt with doubled wires, now without the settling slot's upd), so the
band slot leaves at least 0.89 periods. The carry and hand-off windows closed at least 0.10
periods (tt, wire_scale 1) and 0.15 periods (ss, wire_scale 2) before the next change, as before.
