# Supply-induced jitter

The delay path from the reference pin to the converter input holds one period of delay when locked (k = 1). A ripple on vdd modulates the delay of every stage along it (rx, the coarse line, band and tap multiplexers, fine stage and out_buf), so the sample edge moves by the delay's supply sensitivity times the ripple. The specification bounds this at 8 ps peak-to-peak for a 5 mV, 100 MHz ripple at 4 GHz, at the slow corner.

## Testbench

benches/supply.py is a command bench (`supply` in signoff/micskew.toml). Every run holds the same circuit:

- a 4 GHz reference from a 50 ohm source with 15 ps edges, into rx and spice/dll_line.sp
- 20 fF on clk_out
- static code inputs through 50 ohm, loaded by one upd strobe at 50 ps, after which the code latches hold them as they do while locked
- one supply source for rx and the line, at the corner's vdd, or with a sine of 5 mV amplitude (10 mV peak-to-peak) at 100 MHz added to it

The reference source keeps its nominal swing in the ripple run. Runs start from power-up (`uic`) because the line's update flops have no clean operating point. Every run checks that both latch clocks (`clkt`, `clkf`) have closed at least one period before the first measured edge, at 2.0 ns. On the balanced line the latches open in the selected tap's low phase, so they load the codes only once the first edge has run the line, which took until 0.79 ns at ss (1.57 ns with wire_scale 2); the first measured edge was at 1.0 ns before.

The bench finds the codes itself with short static runs:

1. Band 0, tap 0, fine 0, with the arrival of one edge at the band inputs (p10, p20, p30) and at every tap. This predicts the delay of every band and tap.
2. The band and tap nearest to 0.75 of a coarse step below 250 ps, at fine 63. Where bands overlap, the setting with the most central tap is taken. The delay from the tap mux output to clk_out in runs 1 and 2 gives the fine stage's own span, because the fine stage follows the tap mux.
3. Fine codes by interpolation until the two codes around 250 ps are both measured. The code closest to 250 ps is used.

The bench fails when no code comes within 2 ps of 250 ps.

## Measurement

Each reference edge is followed stage by stage to its output edge, first to the next rising edge of the tap mux output and then to the next rising edge of clk_out. Both steps are shorter than a period, so the pairing holds for a delay near one period and is not upset by edges that the line drops before the codes load. Crossings are taken at half the nominal vdd.

| figure | meaning |
|---|---|
| sij_pp_ps | ripple_pp_ps less quiet_pp_ps |
| ripple_pp_ps | peak-to-peak delay over one whole ripple period (40 edges from 2.0 ns) |
| quiet_pp_ps | peak-to-peak delay of three edges at the same codes without ripple, which is the floor of the method |
| delay_ps | mean delay at the used codes without ripple |
| band_used, tap_used, fine_used | codes used |
| static_runs | static runs taken by the search |

The search takes four or five static runs of 3.1 ns (five in the ss run below), and the ripple run takes 12.4 ns, all at 1 ps steps.

## Results

Schematic, balanced line, from the clean-clone run of `.ci/run` on commit 2c4de21 (bench supply
at ss, wire_scale 1 and 2).

| corner | band, tap, fine | delay_ps | quiet_pp_ps | ripple_pp_ps | sij_pp_ps | limit | CPU |
|---|---|---|---|---|---|---|---|
| ss | 0, 6, 20 | 249.9 | 0.00012 | 4.20 | 4.20 | 8 | 13.8 min |
| ss, wire_scale 2 | | | | | 4.45 | 8 (stretch) | 16.0 min |

The figure is about 0.42 ps per mV of peak-to-peak ripple, above the budget of 0.3 ps/mV, and the
row keeps 3.8 ps of margin at ss. The tt and ff corners were run only on the first-cut line (4.02
ps at tt, by hand), and the balanced line has not been run there.

## Limitations

- rxo carries no divider load and clk_out no phase detector input, because the bench holds the cells of the line bench only. Both loads are small beside the 20 fF sampling load and the coarse line.
- The quiet floor comes from three edges, while the ripple figure comes from 40. The floor is below a femtosecond, so this does not change the figure.
- The ripple is a single tone at 100 MHz, and other ripple frequencies have not been run.
