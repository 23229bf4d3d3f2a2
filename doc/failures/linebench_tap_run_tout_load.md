# Composed delays 1.2 ps short of the whole line

The first composition on the balanced line at tt (`signoff sim signoff/micskew.toml line --corner tt`,
schematic) came out short of the whole-line held runs of an earlier run of the bench at every
setting compared:

| setting | composed | whole line | difference |
|---|---|---|---|
| band 0 tap 0 fine 0 | 112.245 ps | 113.477 ps | +1.232 ps |
| band 1 tap 8 fine 63 | 327.168 ps | 328.610 ps | +1.442 ps |
| band 2 tap 15 fine 0 | 485.902 ps | 487.163 ps | +1.261 ps |
| band 3 tap 15 fine 63 | 615.301 ps | 616.797 ps | +1.496 ps |

## Cause

The offset is the same at fine 0 in every band, so it lies in the tap run, which gives band 0
directly. In the line, tout also clocks line_sync through a 2-fin inverter, and the tap run left
that load off tout. The settings at fine 63 are 0.2 ps further off, which is the fine run's span
(22.55 ps at tt) about 1% short.

## Fix

The tap run now has line_sync on tout, wired to the band mux as in the line, and the fine run has
line_sync's 2-fin input inverter on its tout.
