# Band change with a fine change, first slot one fine span off

In the tt line_change run (`signoff sim signoff/micskew.toml line_change --corner tt`, schematic),
the change from band 0 tap 4 fine 55 to band 1 tap 6 fine 32 gave steady edges 13.7 ps above the
settled delay of band 1 tap 6 fine 32, for the whole slot (two steady edges at 105.40 and
105.36 ps modulo the period, against 91.69 ps). The next upd, with the same code, brought the
delay to 91.69 ps. The line_change figure transition_error_ps is 15.0 ps from this change.

## Cause

Not yet found. The 13.7 ps is what 23 fine codes give at 0.59 ps a code, so the delay is that of
band 1 tap 6 at fine 55, and the fine latches most likely did not take the new code while the band
hold was in progress. During a band change the hold blocks the ordinary enable from clkt, and this
is the only change in the run that moves the band and the fine code at once. The band changes that
keep fine 32 lie within 1.5 ps of their codes.

## Fix

None in the line yet. The bench keeps the change in its schedule, so the figure stays open until
the line applies a fine code that arrives with a band change.

The ff run (`signoff sim signoff/micskew.toml line_change --corner ff`) shows the same: the first
slot after this change lies 13.07 ps above band 1 tap 6 fine 32, and transition_error_ps is 13.34 ps.
