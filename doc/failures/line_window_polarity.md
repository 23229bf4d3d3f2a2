# Latch window before the sampling edge

The balanced line first kept the section in the same polarity as rxo (band buffer and band mux
NAND, two inversions). line_sync opens the latches in the low phase of tout, and tout followed the
tap, so the window did sit in the tap-low phase. The next tap edge after the window was then the
tap's rising edge, which reaches clk_out as its rising edge. The first edge through a new path was
the sampling edge, the reverse of what the window is for.

In a hand run at tt (band 0 tap 4 fine 55 to tap 5 fine 35, 4 GHz, 1 ps steps, `uic`) the first
edge after the hand-off was 0.66 ps outside the old and new delays.

## Fix

A tap_buf now sits ahead of each band input, so the band path has three inversions and the section
is inverted against rxo and clk_out. A tap-low window is then followed by clk_out's falling edge,
and the sampling edge comes half a period later. The tap path was rebuilt at the same time so that
tout keeps the tap's polarity (doc/failures/line_fixed_path.md).
