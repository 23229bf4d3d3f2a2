# Monitor bench above its planned CPU

The monitor bench was planned at about 10 CPU-minutes a corner and took 15 at tt in the clean-clone sign-off run of commit 79524dc (12 to 16 in the runs before). The deck holds about 620 devices at a 2 ps step cap. At tt the bench simulated 69.6 ns: three placement runs of 22.2 ns in all and a sweep run of 47.4 ns. The sweep's 152 sample slots (two a code over the four windows) take 38 ns of that, and the rest went to power-up fills, the slots dropped after each change of m or mode, and the start and tail of every run.

## Attempt 1: one placement run, sweep gaps from the line delay

The placement runs and the skew run became one run, with two settled edges a setting. The sweep run drops five, five and four slots at tt after its changes, from the line delay, where it dropped seven, seven and eight. Side by side at tt (`signoff sim signoff/micskew.toml monitor --corner tt --at wire_scale=1 -j 1`, doc/monitor.md, Bench CPU), the bench took 970.1 s on commit 0309428 and 848.6 s on this bench, for 69.6 and 62.1 ns of simulation, with every decoded figure the same. That is about 14 minutes on a machine that charged 13 to 14 CPU-s per simulated ns, or about 11.5 minutes at the 11 CPU-s per ns of a quieter hour.

## What is left

None of these has been tried:

- The skew scan spans -1 to +23 ps for offsets of 6.5 to 15 ps seen so far. Each picosecond less saves 0.25 ns, but a scan that misses the offset stops the bench.
- Placement and sweep in one ngspice session driven through the shared library, so that the sweep follows the placement without a new start. This saves a start and a tail (2.4 ns) and, at ss and ff, the 4.1 ns placement_d run.
- `.options klu`, which saved about 3% on the loop deck.

A coarser cap does not help: in scratch runs a 4 ps cap took 38.0 s where 2 ps took 39.4 s (doc/monitor.md, Step cap).
