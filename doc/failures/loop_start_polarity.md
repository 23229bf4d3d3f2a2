# Block run stopped on the start polarity after the band park

The first model and loop benches on the line with the band park (line commit 13acf72) stopped at
their block run at tt, ss and ff with "clk_out is high before the first reference edge, so the path
inverts". The check reads clk_out at the first reference edge of a deck that starts from zero
(`uic`) and takes a low level as proof that the path from ref to clk_out does not invert.

## Cause

The band hold flop in band_mux is a TSPC stage clocked by the rising edge of m, so it is dynamic
and has no defined state before the first edge reaches m. In the first 0.6 ns of the block deck
(saved with the hold node and m, `make loop-whole` folders of commit ac9dc90, rerun outside signoff for 0.6 ns) the
hold node stood at 0.354 V (tt), 0.347 V (ss) and 0.359 V (ff) until the first reference edge, and
NOR(m, hold) held the section parked, so clk_out stood high. The path itself was right: the first
rising clk_out edges then followed the reference as before (tt: from 0.87 ns, one every 250 ps).

## Fix

The block runs save the hold node, and the check now reads it at the first reference edge. With
the hold low, clk_out must be low, as before. With the hold anywhere above 20% of the supply the
section is parked, and clk_out must stand high, which still checks the path from the section to
clk_out but not the band mux ahead of it. tests/test_fit.py has the six combinations and a
clk_out between the rails, which must fail.

The hold flop settles at the first edge on m, which comes with the first reference edge, so the
part does not need a reset for it.
