# Behavioural clk_out 0.5 ps early of the fitted delay

In the first settling deck the line's table took off out_buf's delay as measured behind the real fine stage (18.01 ps at tt). clk_out then crossed 0.52 ps earlier than the fitted delay at the preset codes (band 0 tap 12 fine 28, 2.70 ps late of the reference against 3.21 ps expected), and the fout to clk_out delay in that run was 17.49 ps. This is from a 24 ns piece at tt on the schematic with the fit parameters of doc/model.md (run folder /tmp/settle_work/smoke).

## Cause

The bridge drives fout with a linear edge whose 20 to 80% time is the fine stage's. The real edge has slower tails and a steeper middle, so out_buf crosses mid-supply 0.52 ps later behind it than behind the linear edge with the same 20 to 80% time.

## Fix

The calibration has a second short run with out_buf behind the linear edge itself, with the same loads, and that delay (17.47 ps at tt) is the one taken off the table. The delay behind the real edge is kept as `edge_out_buf_ps` for the record. The bench now compares every steady clk_out edge with the fitted delay and fails beyond 0.5 ps.
