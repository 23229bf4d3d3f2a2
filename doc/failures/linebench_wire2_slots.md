# Line bench at wire_scale 2 after the shorter slots

The clean-clone sign-off run of commit 0f4ab2a ran the line bench at wire_scale 2 at every corner
for the stretch rows. ff gave every figure (span 467.6 ps, transition_error_ps 0.060,
falling_error_ps 0.303, history_diff_ps 0.018). tt and ss stopped and gave none:

| corner | where it stopped | CPU |
|---|---|---|
| tt, wire_scale 2 | change part: latches opened at 13.036 ns were still open when the codes changed at 14.000 ns | 1719 s |
| ss, wire_scale 2 | static part, fine run: no clk_out rise read for fine 63 in its slot (the change part had run, with transition_error_ps 6.817 and falling_error_ps 11.32) | 1559 s |

## Cause

Both come from the cuts of ci_budget attempt 4 (doc/failures/linebench_cpu_budget.md), which were
measured at wire_scale 1 only. The change runs now raise upd 0.2 periods after a carry, hand-off
or step instead of 1.2, and with every local wire load doubled the latch window at tt stays open
past the next code change, which the new window check catches. The fine run's last slot is shorter
by the same cut, and at ss with doubled wires the line is slow enough that fine 63's rise lands
after the run ends.

## Fix, not yet made

Take the slot lengths from the line's own delay at the corner and wire scale, as the band changes
already keep their longer slot, instead of fixed period counts, and end the fine run one period
after the last slot's expected rise. Each needs a line run at wire_scale 2 at tt and ss. The
wire-doubled line rows stay without a figure at tt and ss until then (pending wire2).
