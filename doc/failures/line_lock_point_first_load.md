# Fine codes read in reverse at the lock point

The lock-point run of the loop bench's block fit at tt (`signoff sim signoff/micskew.toml loop
--corner tt`, schematic) held band 0 tap 11 at fine 39 and then at fine 51, and read 257.2 ps and
then 252.8 ps, so the higher code read 4.5 ps shorter. The ff run read fine 17 and 29 in the right
order (248.8 and 252.8 ps). The line was the one before the band-change opening loaded the fine latches
(642cbaa).

This is a line fault, the one in line_band_fine_code.md, reached through the first load after
power-up. The run starts from `uic`, and the code latches come up holding a code of their own. At
tt with band 0 tap 11 fine 39 on the code pins they came up at band 3, so the first upd was a band
change. On the old line that opening drove clkt only. The band and tap latches took band 0 tap 11,
the fine latches kept fine 63, and the first window read tap 11 at fine 63. The second window was
an ordinary opening, which drove clkf, so fine 51 was read correctly.

A band change starts as soon as the band pins differ from the latched band, without waiting for
upd, and the hold blocks the ordinary opening while it runs. At ff the band-change opening came
before the first upd pulse, and that pulse then gave an ordinary opening that loaded the fine
code. At tt the band-change opening fell inside the upd pulse and took its place. Which corner
lost its first fine code was therefore a matter of timing.

## Runs

Hand decks built like the model bench's line deck: ref through 50 ohm with 15 ps edges at 4 GHz,
first edge at 500 ps, supply ramped in 50 ps, rx, dll_line, pd and two tspc_div2 stages on rxo,
20 fF on clk_out. The codes are PWL sources that move at the start of each window, and upd is two
periods wide, four periods into the first window and one period into the second. Band 0 tap 11
is held at fine 39 for 12 periods and then at fine 51 for 8 periods, 1 ps steps from `uic`,
schematic, tt. The delay is read as the bench reads it, from the last four clk_out rising edges
of each window, and the latch state is read from the latch outputs at the end of each window.

| line | power-up latches | fine 39 window | fine 51 window | CPU |
|---|---|---|---|---|
| 642cbaa | band 3 tap 15 fine 63 | 256.75 ps, latches hold fine 63 | 252.32 ps, fine 51 | 143 s |
| present schematic | band 3 tap 15 fine 55 | 247.21 ps, fine 39 | 251.37 ps, fine 51 | 165 s |

On the old line clkt opened at 1.035 ns and clkf not at all until the second window (3.474 ns).
On the present schematic both opened at 1.04 ns. The old-line deck gives the bench's figures to
within 0.5 ps. The rest was not traced, since the deck uses this line's pd cell and a hand-written
corner header rather than the bench's. On the present schematic the step is 4.16 ps for 12 codes
(0.35 ps a code).

The same deck at ff with the bench's ff codes (band 1 tap 9, fine 17 for 12 periods, then fine 29
for 8) on the old line came up at band 3 tap 15 fine 57 as well. The band-change opening drove
clkt at 0.941 ns, the first upd gave clkt and clkf at 1.49 ns, and the two windows read 248.50 ps
at fine 17 and 252.50 ps at fine 29 (182 CPU seconds), within 0.3 ps of the bench.

At ss on the present schematic (band 0 tap 5, fine 28 for 12 periods, then fine 40 for 8,
147 CPU seconds) the latches came up at band 3 again, and both latch clocks opened at 1.18 ns.
Fine 28 read 245.23 ps. Fine 40 lay within half a ps of one period, so its rising edges came
alternately 0.34 ps after and 0.09 ps before a reference edge (250.34 and 249.91 ps, mean
250.13 ps). Averaged as phases modulo the period, as the model bench's settled phase takes them,
the same four edges give 125.12 ps, and both pairs agree, so the settling check passes. The phases
of a delay this close to a whole period must be unwrapped before they are averaged.

## Fix

None was needed on the present line. Since clkf follows the band-change opening as well, the
first load applies all three codes whatever band the latches come up in.
