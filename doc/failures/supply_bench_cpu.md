# Supply bench above its planned CPU

The supply bench was planned at 5 CPU-minutes a corner. In the clean-clone sign-off run of commit 79524dc it took 1108.6 s at ss and 1076.9 s at ss with wire_scale 2, against 4.3 minutes on the first-cut line. The balanced line holds about 1010 devices, and every run waited until 2.0 ns before it measured, so five static runs of 3.1 ns and a ripple run of 12.4 ns, all at a 1 ps step cap, made 28 ns of simulation.

## Attempt 1: earlier window, one-edge static runs, ripple run at 2 ps

- Every run measures from 1.25 ns. Both latch clocks closed by 0.70 ns at ss in every run of the 79524dc sign-off run, with wire_scale 1 and 2. A run whose latches close later is taken again from 2.0 ns.
- A static run measures one edge, and the quiet floor comes from three edges at the start of the ripple run. The ripple starts one period after them, once the last quiet edge has left the line. In a first version it started right after the third quiet edge had entered the line, which then read 0.012 ps early and lowered sij_pp_ps by as much.
- The ripple run steps at up to 2 ps. It moved sij_pp_ps by 0.054 ps, 1.4% of the 3.8 ps margin.

`signoff sim signoff/micskew.toml supply --corner ss --at wire_scale=1 -j 1` took 1161.1 s on commit 0309428 and 726.4 s on this bench, for 28.0 and 22.0 ns of simulation, with sij_pp_ps at 4.1999 and 4.1457 ps (doc/supply.md, Bench CPU). That is 12.1 minutes against 5.

## What is left

The ripple run covers one whole 10 ns ripple period on the whole line and takes 336 s at 2 ps, more than the plan on its own, and the five static runs take 390 s. The following would cut more, and none has been tried:

- The search in one run, with the tap and fine codes loaded by upd strobes inside the deck, so that the four runs after the profile share one start. By estimate this saves about 1.5 ns of the 9.4 ns, 60 s.
- The search and the ripple run in one ngspice session driven from the bench through the shared library, which is installed, so that the codes change between stops of one transient. By estimate this leaves about 17 ns in all, at most 9 minutes.
- A deck without the coarse segment past p1 (xc2 to xc30 and their 28 tap_bufs, about 236 devices) when band 0 is used, as it is at ss. It would cut a quarter of every run. The segment loads rxo and drives the band mux's unused inputs, so such a deck must first be checked against the whole line to a tenth of the margin.
