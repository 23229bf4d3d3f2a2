# Block fit put the tt lock point 4.5 codes low

The tt loop bench on the balanced line (`signoff sim signoff/micskew.toml loop --corner tt`,
schematic, commit e7634f4) fitted its lock codes at band 0 tap 12 fine 17 and started the
transistor loop six codes late, at fine 23. The decisions in the loop deck turned between fine
21 and 22, so the preset stood about 1.5 codes from lock instead of six, and the phase step on
which the model is compared was about 0.5 ps.

The step-cap comparison (doc/loop.md, Time step) ran the same loop deck at band 0 tap 12 fine 20,
which the fit put 1.05 ps late. The loop deck read -0.60 ps at a 0.5 ps cap and -0.12 ps at
1.25 ps. The block deck at 1 ps was therefore 1.2 ps longer than the loop deck at 1.25 ps, although
the smaller cap alone makes a deck shorter.

## Cause

The block deck was written for the first cut. It hung the first two divider stages on rx's
output and left mon_in out, while the balanced line gives div16 its own receiver (spice/dll.sp)
and the loop deck holds mon_in idle on clk_out and ref. The divider's input load slowed the line's
input in the block deck only. The block deck also ran at a 1 ps cap against the loop deck's
1.25 ps.

## Fix

The block deck now instantiates the dll level itself, with mon_in held idle, 1 fF on lclk and
late, and the loop deck's 1.25 ps cap, so the line, pd and div16 see the loads they have in the
loop. The block fit and the loop deck have not yet been compared on the same line with this
deck.
