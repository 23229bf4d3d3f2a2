# Supply bench above its planned CPU

The supply bench was planned at 5 CPU-minutes a corner. In the clean-clone sign-off run of commit 79524dc it took 1108.6 s at ss and 1076.9 s at ss with wire_scale 2, against 4.3 minutes on the first-cut line. The balanced line holds about 1010 devices, and every run waited until 2.0 ns before it measured, so five static runs of 3.1 ns and a ripple run of 12.4 ns, all at a 1 ps step cap, made 28 ns of simulation.

## Attempt 1: earlier window, one-edge static runs, ripple run at 2 ps

- Every run measures from 1.25 ns. Both latch clocks closed by 0.70 ns at ss in every run of the 79524dc sign-off run, with wire_scale 1 and 2. A run whose latches close later is taken again from 2.0 ns.
- A static run measures one edge, and the quiet floor comes from three edges at the start of the ripple run. The ripple starts one period after them, once the last quiet edge has left the line. In a first version it started right after the third quiet edge had entered the line, which then read 0.012 ps early and lowered sij_pp_ps by as much.
- The ripple run steps at up to 2 ps. It moved sij_pp_ps by 0.054 ps, 1.4% of the 3.8 ps margin.

`signoff sim signoff/micskew.toml supply --corner ss --at wire_scale=1 -j 1` took 1161.1 s on commit 0309428 and 726.4 s on this bench, for 28.0 and 22.0 ns of simulation, with sij_pp_ps at 4.1999 and 4.1457 ps (doc/supply.md, Bench CPU). That is 12.1 minutes against 5.

## Attempt 2: an earlier window, shorter runs and a better first fine code

- Every run measures from 1.0 ns. Both latch clocks must close a period earlier, by 0.75 ns, and they closed by 0.70 ns in every run seen. A first version measured from 1.05 ns (`signoff sim signoff/micskew.toml supply --corner ss --at wire_scale=1 -j 1`, 515.2 s). Its first ripple edge then crossed 7.5 ps after the sine started where every earlier run had 57.5 ps, and sij_pp_ps came out 4.139 ps against 4.146 ps. From 1.0 ns the phases are those of every earlier run.
- The static runs end a period after their reference edge. A version that ended the profile run there too stopped on its first run (57 s), because the profile's edge reaches p30 0.45 ns after its reference at ss (0.56 ns with wire_scale 2). The profile run now lasts a period longer. The 1.05 ns version above had passed only because its window started 50 ps later, and it would have stopped with wire_scale 2.
- The ripple run ends a period after its window instead of 1.5.
- The first fine run is aimed along the fine curve, which rises about as (code / 63)^1.16, so the search takes four static runs instead of five at ss with wire_scale 1 and 2.

At ss the bench took 512.8 s against 704.5 s in the clean-clone run of 0f4ab2a, and 491.9 s against 669.6 s with wire_scale 2, with the same codes and sij_pp_ps within 0.001 ps (doc/supply.md, Bench CPU). That is 8.5 CPU-minutes against 5.

## What is left

The ripple run covers one whole 10 ns ripple period on the whole line and takes about 250 s at 2 ps, close to the plan on its own, and the four static runs take about 260 s, of which 1.0 ns each goes to loading the codes. The following would cut more, and none has been tried:

- The search and the ripple run in one ngspice session driven from the bench through the shared library, which is installed, so that the codes change between stops of one transient. upd passes two synchroniser flops on the line's own clock before the latches open (doc/line.md, Code update), so by estimate this would leave about 12 ns of ripple run and about 1 ns a static setting, near 6 minutes in all. A code history can move a delay by up to 0.1 ps on this line, so the session's delays must first be checked against separate runs, because the fine code is chosen to 0.2 ps at ss.
- A deck without the coarse segment past p1 (xc2 to xc30 and their 28 tap_bufs, about 236 devices) for the static runs after the profile when band 0 is used, as it is at ss. It would cut a quarter of those runs. The segment loads rxo and drives the band mux's unused inputs, so such a deck must first be checked against the whole line to a tenth of the margin, and the ripple run must keep the whole line.
