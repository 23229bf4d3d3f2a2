# Line bench above its CPU budget

The plan gives the line bench 8 CPU-minutes for the static part and 10 for the change part at each
corner, 18 in all, and signoff runs it six times (tt, ss and ff, each again at wire_scale 2). The
bench of commit f7efef6 took 1688 to 1884 CPU seconds a corner in the runs of the results table in
doc/line.md, and 1942 (tt) and 2083 (ss) CPU seconds in the runs made for this note
(`signoff sim signoff/micskew.toml line --corner C --at wire_scale=1`, commit 0309428, schematic,
with three whole-loop decks and other benches on the machine). ngspice takes its 1 ps step cap at
almost every step on these decks, so a run costs its devices times its simulated time.

## Attempt 1: shorter waits, same decks

No circuit, limit or case changed. Every change kind, phase and hand-off at 4 and 5 GHz stays.

- Change part: upd after a carry, a hand-off or a step rises 0.2 periods after the codes instead of
  1.2. That is the same phase of the reference, so the latches open where they did, a period
  sooner, and those slots are a period shorter (2.75 periods for a carry or hand-off, 2.5 for a
  step). The band change and its settling slot keep 3.75 and 3.5 periods, because the band window
  stays open up to 6.97 periods after the change at ss. The 4 GHz run fell from 21.6 to 18.1 ns,
  the 5 GHz run from 7.8 to 6.0 ns. A run now fails when a latch window is still open when the next
  code starts to change.
- Fine run: bit 2 changes hold one period instead of two (85 to 77 periods, see Step cap in
  doc/line.md for the readings that allow it).
- Tap run: the first select comes one period in instead of two (36 to 35 periods).
- Lock run: 3.5 periods instead of 4.5.

With fewer steady edges after each change, the settled delay of a carry or hand-off code is the
median of 1 to 4 edges instead of 3 to 7 (tt), and a hand-off code may rest on one edge. The edges
one to two periods after an opening still lie up to 0.03 ps short of the later ones, so the settled
delays at tt moved by -0.01 to -0.03 ps and transition_error_ps from 0.0208 to 0.0411 ps (carry
0.0128 to 0.0411 ps, hand-off at fine 8 0.0126 to 0.0325 ps), a tenth of the 0.48 ps margin or
less. At ss transition_error_ps went from 1.124 to 1.133 ps and falling_error_ps from 22.17 to
22.14 ps, with runt_pulses 4 in both, so the three misses there still show.

## Attempt 2: the tap run ending at tout

The tap run was cut at tout, with the fine stage and out_buf left as its load and the code lines
held low instead of driven by the two decodes and the fine latches' output stages (104 of its 654
devices), and the path from tout to clk_out taken from the fine run. Every composed delay fell by
0.37 to 0.40 ps at tt and about 0.65 ps at ss, and the composition moved from +0.193 to +0.562 ps
of the whole line at tt and from +0.308 to +0.953 ps at ss, against the 1.0 ps it is allowed (the
same `signoff sim` runs with the bench of attempt 1 and this tap run). The lock codes at ss moved
from fine 38 to 39. The fine run's copy of the tap mux output evidently does not give tout the edge
that the whole mux gives it. The saving was about 35 CPU seconds a corner, so the tap run went back
to clk_out.

## Result

The bench of attempt 1 (commit 998e6a8) took 1842 CPU seconds at tt and 1997 at ss in
`signoff sim signoff/micskew.toml line --corner C --at wire_scale=1`, on a busier machine than the
runs before it (the unchanged history decks took 10% and 28% more). Devices times simulated time
fell by 9.9% at tt and 11.8% at ss, which puts the bench at about 25 and 28 CPU-minutes at the load
of the runs in doc/line.md's results table. The limit stays missed by 7 to 10 CPU-minutes a
corner. doc/line.md (Run time) has every run and every figure before and after.

## Attempt 3: the short line, KLU and what the wire-doubled runs needed

The clean-clone sign-off run of commit 0f4ab2a took 1765 (tt), 1886 (ss) and 1868 (ff) CPU seconds
a corner at wire_scale 1, with every bench of the run sharing the machine. No circuit, limit or
case changed.

- The change runs (4 and 5 GHz) and history_0.5ps hold bands 0 and 1 alone and now run a short
  line with 861 of the deck's 1007 devices (doc/line.md, Static part). The tt change run's settled
  delays came out the same to 0.01 ps as on the whole line. history_1ps keeps the whole line,
  because it gives the segment ends of bands 2 and 3.
- Every deck uses the KLU solver, about 3% less CPU for the same edges.
- Two changes cost time, as the wire-doubled runs needed them (doc/failures/linebench_wire2_slots.md):
  a band change is one 8.25-period slot instead of a 7.25-period pair (the 4 GHz run grew from
  72.5 to 76.5 periods), and the lock run lasts 5 periods instead of 3.5. The fine run grew by
  1.84 periods (19.19 to 19.65 ns at tt), as fine 0 is held a period longer at the end and the run
  ends a period after the last rise read.

Devices times simulated time fell by 5.4% at tt and 6.5% at ss, and the bench's CPU by 14.6% and
14.4% (1507 and 1614 CPU seconds, runs and figures in doc/line.md, Run time). The bench is still
7 (tt) and 9 (ss) CPU-minutes above the plan's 18.

Two ideas were weighed and not taken:

- The 0.5 ps history run starting from the state of the 1 ps run before its first change was not
  tried, so it still runs its first three periods.
- A band pair of 6.25 periods without the settling slot's upd: without that upd the band window
  still closed 7.36 periods after a change (tt, wire_scale 2), so the band slot could not shrink.

## What is left

The bench's work is now the whole line in history_1ps, the lock run and, on the short line, the
change runs and history_0.5ps (about two thirds at tt), with the tap and fine part decks the rest.
None of the following has been adopted:

- A step cap of 1.25 ps for every run but history_0.5ps, as the loop decks use, takes about a fifth
  off those runs (about 250 CPU seconds a corner). It needs runs at both caps at every corner
  showing that every printed figure moves by less than a tenth of its margin, and history_diff_ps,
  whose margin is 0.09 ps, is the tightest. We ran the bench of commit 23489f3 with
  `LINE_STEP_CAP=1.25e-12` at tt and ss (wire_scale 1, every run but history_0.5ps at 1.25 ps,
  run folders /tmp/line3_r3_C_w1_cap125). history_diff_ps rose from 0.008566 to 0.01676 ps at tt
  and from 0.0104 to 0.02266 ps at ss, a move of 0.0123 ps against the 0.0090 ps that a tenth of
  its margin allows, so the cap was not taken. The lock codes at tt moved from fine 29 to 28. The
  bench took 1338 (tt) and 1478 (ss) CPU seconds, 11% and 8% less, almost all in the whole-line
  runs: the tap and fine decks took about the same time at either cap. Keeping history_1ps at 1 ps
  would save about 140 CPU seconds a corner, but the row code_history then no longer reads "the
  bench's step cap".
- The latches' power-up opening costs three periods at the start of each history run, 3.5 of the
  change run and most of the lock run. Presetting line_sync's flops (s1b high, so en stays low) with
  `.ic` might remove it, which would save about 120 CPU seconds a corner. It needs runs showing
  the same figures.
- The band hold takes 33 of the 76.5 periods of the 4 GHz run. A hold window that closed sooner is
  a circuit change.
