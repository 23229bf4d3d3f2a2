# Slew and tracking took turns after a preset

In the first version of the slew, tracking resumed at the reversal tap with the fine code it had while slewing. The lock point then lay up to one coarse step behind, about 20 fine codes away, and the approach gave another 24 decisions of one sign, which started the next slew. The loop slewed up and down between two taps and never locked.

The case was the kept-k preset (logic bench, model, t_coarse 12 ps, t_fine 0.6 ps, k 20, 4 GHz), preset at tap 10 fine 46 with the lock point at fine 62, so the approach alone brought 24 decisions of one sign.

At a reversal with k calibrated, the fine code now starts half a coarse step (k / 2) back toward the previous tap, so the lock point is within k / 2 codes and the approach stays below the loss count. The same preset then locked after one slew. Because that case asserts lol, the kept-k case now starts at fine 48 with the lock point at fine 60, so that it shows the hand-off by the calibrated k without a slew.

The slew has since been removed, and a run of one sign restarts the search (doc/failures/logic_slew_periods.md).
