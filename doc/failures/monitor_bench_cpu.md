# Monitor bench above its planned CPU

The monitor bench was planned at about 10 CPU-minutes a corner and took 15 at tt in the clean-clone sign-off run of commit 79524dc (12 to 16 in the runs before). The deck holds about 620 devices at a 2 ps step cap. At tt the bench simulated 69.6 ns: three placement runs of 22.2 ns in all and a sweep run of 47.4 ns. The sweep's 152 sample slots (two a code over the four windows) take 38 ns of that, and the rest went to power-up fills, the slots dropped after each change of m or mode, and the start and tail of every run.

## Attempt 1: one placement run, sweep gaps from the line delay

The placement runs and the skew run became one run, with two settled edges a setting. The sweep run drops five, five and four slots at tt after its changes, from the line delay, where it dropped seven, seven and eight. Side by side at tt (`signoff sim signoff/micskew.toml monitor --corner tt --at wire_scale=1 -j 1`, doc/monitor.md, Bench CPU), the bench took 970.1 s on commit 0309428 and 848.6 s on this bench, for 69.6 and 62.1 ns of simulation, with every decoded figure the same. That is about 14 minutes on a machine that charged 13 to 14 CPU-s per simulated ns, or about 11.5 minutes at the 11 CPU-s per ns of a quieter hour.

## Attempt 2: a shorter skew scan and one closing slot

- The skew scan steps 1 ps over set skews of 5 to 19 ps, where the hit flop has turned at every corner so far (between 7 and 8 ps at ff and between 13 and 14 ps at ss), and 2 ps outside it, from 1 to 23 ps. It holds 19 slots instead of 25.
- The sweep run ends on one closing slot, 100 ps after its edge is due at del_end, instead of two slots and 500 ps.

At tt (`signoff sim signoff/micskew.toml monitor --corner tt --at wire_scale=1 -j 1 --out DIR`, schematic) the placement run fell from 16.91 to 15.41 ns and the sweep run from 45.40 to 44.76 ns, 3.4% in all, with every printed figure and hit count as in the clean-clone run of 0f4ab2a except T_O (19.75 ps against 19.76 ps). The bench took 622.0 s against 785.7 s, most of the difference from a quieter machine, and about 757 s at the sign-off run's CPU per ns. That is 12.6 CPU-minutes against about 10. At ff every figure and hit count came out the same, in 767.4 s against 966.2 s.

Two more cuts were tried and taken out:

- The change of mode from the zero sweep to the phase sweep switches only mon_in, so it was made 50 ps after the last zero-sweep pulse had fallen at both inputs, and one or two slots were dropped instead of four or five (0.75 ns at tt). With it the bench gave the same figures at tt, ss and tt with wire_scale 2, but the ff sweep run stopped at 43.2 ns on "Timestep too small" at the code source of n64. The clean-clone run's sweep deck at ff holds the same sources up to its end, so the change of mode again waits for the whole line delay.
- A first scan held set skews of 4, 6, 8 to 22 and 24 ps, from a pairing of the old scan's edges that put the turn of the flop 3 ps too high. At ff the flop turned between 7 and 8 ps, so the offset was read to 2 ps (6.00 ps against 6.54 ps) and the windows moved up a code, with the same decoded figures.

## What is left

The 152 sample slots (two a code over the four windows) are 38 ns, about 7.6 CPU-minutes on their own at 12 CPU-s per ns. The plan then leaves about 2.4 minutes for the placement run, the power-up fill, the gaps and the tails, which take about 22 ns, so about 10 ns more must go. None of the following has been tried:

- Placement and sweep in one ngspice session driven through the shared library, so that the sweep follows the placement without a new start. This saves the sweep's start and fill (1.8 ns), the placement run's tail (2.1 ns) and, at ss and ff, the 4.1 ns placement_d run.
- Settings in the placement run changed from a measured delay instead of the 1.6 ns bound. Each of its three settings drops seven edges, and a code change alone needs about four. This needs the delay of the fast line before the settings, which the same session would give.
- A change of m that waits only until the last edge has passed the highest cell that changes. It saves about two slots at each of the two changes of m, but it needs the delay of a fast cell apart from mon_in and the vernier, which no run measures now, and like the short change of mode above it moves the sweep's timeline, so it must be run at every corner.
- `.options klu`, which saved about 3% on the loop deck.

A coarser cap does not help: in scratch runs a 4 ps cap took 38.0 s where 2 ps took 39.4 s (doc/monitor.md, Step cap).
