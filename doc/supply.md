# Supply-induced jitter

The delay path from the reference pin to the converter input holds one period of delay when locked (k = 1). A ripple on vdd modulates the delay of every stage along it (rx, the coarse line, band and tap multiplexers, fine stage and out_buf), so the sample edge moves by the delay's supply sensitivity times the ripple. The specification bounds this at 8 ps peak-to-peak for a 5 mV, 100 MHz ripple at 4 GHz, at the slow corner.

## Testbench

benches/supply.py is a command bench (`supply` in signoff/micskew.toml). Every run holds the same circuit:

- a 4 GHz reference from a 50 ohm source with 15 ps edges, into rx and spice/dll_line.sp
- 20 fF on clk_out
- static code inputs through 50 ohm, loaded by one upd strobe at 50 ps, after which the code latches hold them as they do while locked
- one supply source for rx and the line, at the corner's vdd, or with a sine of 5 mV amplitude (10 mV peak-to-peak) at 100 MHz added to it

The reference source keeps its nominal swing in the ripple run. Runs start from power-up (`uic`) because the line's update flops have no clean operating point. On the balanced line the latches open in the selected tap's low phase, so they load the codes only once the first edge has run the line. Both latch clocks (`clkt`, `clkf`) closed by 0.70 ns at ss, with wire_scale 1 and 2, in every run of the clean-clone sign-off run of commit 79524dc and of the runs under Results, and the delay at fixed codes was the same from 0.8 ns on to within 0.005 ps (to within 0.002 ps from 1.06 ns on in the static runs of the clean-clone run of 0f4ab2a). Every run therefore measures from 1.0 ns and checks that both latch clocks have closed at least one period before that, by 0.75 ns. The first edge measured crosses at 1.0575 ns, 57.5 ps after the start of the window, as in every earlier version of the bench. A run whose latches close later is taken again measuring from 2.0 ns, as is every later run of the bench, and a run that is still late fails.

The bench finds the codes itself with short static runs. Each measures one edge, since the delay at fixed codes repeats to well under a femtosecond. A static run ends a period after that edge's reference edge, and the first run a period later again, because its edge reaches p30 up to 0.56 ns after the reference (ss, wire_scale 2).

1. Band 0, tap 0, fine 0, with the arrival of one edge at the band inputs (p10, p20, p30) and at every tap. This predicts the delay of every band and tap.
2. The band and tap nearest to 0.75 of a coarse step below 250 ps, at fine 63. Where bands overlap, the setting with the most central tap is taken. The delay from the tap mux output to clk_out in runs 1 and 2 gives the fine stage's own span, because the fine stage follows the tap mux.
3. Fine codes until the two codes around 250 ps are both measured. The first is aimed along the fine curve, which rose about as (code / 63)^1.16 over the span in the ss searches with wire_scale 1 and 2, and every later one is interpolated between the measured codes around 250 ps. The code closest to 250 ps is used.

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

The ripple run holds the used codes. It measures three edges from 1.0 ns on a quiet supply. The sine starts at 2.0 ns (its delay parameter), once the last quiet edge has left the line, and the ripple window is one whole period from there. Its first edge crosses 57.5 ps after the sine starts, so the 40 edges meet the same ripple phases as in every earlier version of the bench. The quiet edges come from the same deck and step cap as the ripple window.

The search takes four static runs at ss with wire_scale 1 and 2 (five where the first fine code misses the two codes around 250 ps), the first of 1.75 ns and the others of 1.5 ns, at a 1 ps step cap, because the codes are chosen from absolute delays. The ripple run takes 12.25 ns at a 2 ps cap, since its figures are differences of delays in one deck (see Bench CPU). Should the latches close late, every run lasts 1.0 ns longer.

## Results

Schematic, balanced line. The first row is from the clean-clone run of `.ci/run` on commit 2c4de21 (bench supply at ss, wire_scale 1 and 2), with the bench as it was then. The third row is the bench of the first cut below, and the last two rows are this bench, `signoff sim signoff/micskew.toml supply --corner ss --at wire_scale=W -j 1 --out DIR` with W = 1 and 2.

| corner | bench | band, tap, fine | delay_ps | quiet_pp_ps | ripple_pp_ps | sij_pp_ps | limit | CPU |
|---|---|---|---|---|---|---|---|---|
| ss | from 2.0 ns, 1 ps | 0, 6, 20 | 249.9 | 0.00012 | 4.20 | 4.20 | 8 | 13.8 min |
| ss, wire_scale 2 | from 2.0 ns, 1 ps | | | | | 4.45 | 8 (stretch) | 16.0 min |
| ss | from 1.25 ns, ripple at 2 ps | 0, 6, 20 | 249.8 | 0.00061 | 4.146 | 4.146 | 8 | 12.1 min |
| ss | from 1.0 ns, four static runs | 0, 6, 20 | 249.8 | 0.00086 | 4.146 | 4.146 | 8 | 8.5 min |
| ss, wire_scale 2 | from 1.0 ns, four static runs | 0, 3, 8 | 250.2 | 0.0022 | 4.416 | 4.414 | 8 (stretch) | 8.2 min |

The figure is about 0.42 ps per mV of peak-to-peak ripple, above the budget of 0.3 ps/mV, and the
row keeps 3.8 ps of margin at ss. The tt and ff corners were run only on the first-cut line (4.02
ps at tt, by hand), and the balanced line has not been run there. With wire_scale 2 the figure is
4.414 ps, the same as in the clean-clone run of 0f4ab2a.

### Bench CPU

The bench was planned at 5 CPU-minutes a corner and took 18.5 in the last clean-clone sign-off run (doc/failures/ci_budget.md). A run costs its simulated time times about 1010 devices, and more at a finer step cap. We changed three things, with the same search and the same codes:

- Every run measures from 1.25 ns instead of 2.0 ns, because both latch clocks closed by 0.70 ns at ss with wire_scale 1 and 2 (see Testbench). A late run is taken again from 2.0 ns.
- Each static run measures one edge instead of three, since the search needs only the delay. The quiet floor now comes from three edges at the start of the ripple run.
- The ripple run steps at up to 2 ps instead of 1 ps.

Both runs below are `signoff sim signoff/micskew.toml supply --corner ss --at wire_scale=1 -j 1 --out DIR` on the schematic, before on commit 0309428 and after on this bench, one after the other on a machine that held six to eight other ngspice runs. CPU of each run is from the bench's `cpu` lines, or before, which printed none, from the ngspice process's own CPU time. The bench total is cpu_seconds.

| run | simulated before (ns) | CPU before (s) | simulated after (ns) | CPU after (s) |
|---|---|---|---|---|
| static1 to static5 | 3.125 each | 110, 115, 130, 139, 117 | 1.875 each | 84, 79, 80, 73, 74 |
| ripple | 12.375 at 1 ps | 546 | 12.625 at 2 ps | 336 |
| bench | 28.0 | 1161.1 | 22.0 | 726.4 |

The search took the same five runs and codes (band 0, tap 6, fine 20) with the same delays to 0.01 ps (249.80 ps at fine 20, 250.55 ps at fine 21). The figures before and after:

| figure | before | after |
|---|---|---|
| sij_pp_ps | 4.1999 | 4.1457 |
| ripple_pp_ps | 4.2002 | 4.1463 |
| quiet_pp_ps | 0.00029 | 0.00061 |
| delay_ps | 249.796 | 249.795 |

sij_pp_ps fell by 0.054 ps, 1.4% of its 3.8 ps margin, and all of it comes from the step cap. An intermediate run of this bench with the ripple run still at 1 ps gave a ripple_pp_ps of 4.1997 over the same 40 ripple phases, and the ripple window of the run before reads 4.2002 from 1.25 ns as from 2.0 ns. That intermediate run started the ripple right after the third quiet edge had entered the line, so that edge met the first 0.2 mV of the ripple and read 0.012 ps early. The ripple now starts one period after the quiet edges. The same ripple deck run again at a 1 ps cap (a scratch copy of ripple.sp with only the cap changed, 516 s of CPU) gave sij_pp_ps 4.1990, ripple_pp_ps 4.1996 and quiet_pp_ps 0.00062, so the 2 ps cap moves sij_pp_ps by 0.053 ps and leaves the floor as it was. Its delays sit 0.71 ps above those at 1 ps, which the difference removes.

The bench stays at about 12 CPU-minutes, against 5 in the plan, and the ripple run alone (40 edges over one 10 ns ripple period on the whole line) takes about 5.6 minutes at 2 ps. doc/failures/supply_bench_cpu.md lists what would close the rest.

### Second cut

Devices times simulated time was cut again, with the same codes, ripple phases and figures:

- Every run measures from 1.0 ns instead of 1.25 ns. The check that both latch clocks closed a period earlier now asks for 0.75 ns, against 0.70 ns at the latest in every run seen. The first edge measured crosses 57.5 ps into the window as before, so the ripple meets the 40 edges at the same phases. A first version measured from 1.05 ns, which moved the ripple phases by 50 ps and sij_pp_ps by 0.006 ps (4.139 ps).
- A static run ends a period after the measured edge's reference edge instead of 1.5 periods, and the profile run a period later again. A version in which the profile run ended with the others stopped on its first run ("no edge on xline.p30 within a period"), because the profile's edge reaches p30 0.45 ns after its reference at ss and 0.56 ns with wire_scale 2.
- The ripple run ends a period after its window instead of 1.5 periods.
- The first fine run is aimed along the bowed fine curve instead of a straight line. The search then needs four static runs at ss with wire_scale 1 and 2 instead of five, and it ends on the same pair of codes around 250 ps. On a straight fine curve it would take one run more (tests/test_supply.py).

The before figures are from the clean-clone sign-off run of 0f4ab2a (its run folders), and the after figures from `signoff sim signoff/micskew.toml supply --corner ss --at wire_scale=W -j 1 --out DIR` on this bench, with the two corners side by side on a machine with a load average of about 8 on 8 cores. Both are from the schematic. CPU of each run is from the bench's `cpu` lines and the bench total from cpu_seconds.

| run | simulated before (ns) | CPU before, W = 1 and 2 (s) | simulated after (ns) | CPU after, W = 1 and 2 (s) |
|---|---|---|---|---|
| static1 (profile) | 1.875 | 83, 74 | 1.75 | 75, 72 |
| static2 (fine 63) | 1.875 | 77, 66 | 1.5 | 66, 60 |
| fine runs | 1.875 each | 75, 80, 86 and 64, 71, 68 | 1.5 each | 59, 57 and 60, 52 |
| ripple | 12.625 | 303, 327 | 12.25 | 256, 248 |
| bench | 22.0 | 704.5, 669.6 | 18.5 | 512.8, 491.9 |

The search ran fine codes 17, 20 and 21 before and 20 and 21 after at wire_scale 1, and 5, 7 and 8 before and 7 and 8 after at wire_scale 2, with the same delays to 0.01 ps. Read from the waveforms to a tenth of a femtosecond:

| figure | before, W = 1 | after, W = 1 | before, W = 2 | after, W = 2 |
|---|---|---|---|---|
| sij_pp_ps | 4.1457 | 4.1455 | 4.4144 | 4.4138 |
| ripple_pp_ps | 4.1463 | 4.1463 | 4.4159 | 4.4160 |
| quiet_pp_ps | 0.0006 | 0.0009 | 0.0015 | 0.0022 |
| delay_ps | 249.79 | 249.79 | 250.21 | 250.21 |

sij_pp_ps moved by 0.0002 and 0.0006 ps, under 0.02% of its 3.85 ps margin. The ripple window reads the same to 0.1 fs, and the quiet floor moved by under a femtosecond, which is the noise of the 2 ps step on a difference of delays. Simulated time fell by 16%. The CPU fell by 27%, partly because the machine was less loaded than during the sign-off run (the ripple run cost 20.9 CPU-s per ns against 24.0).

At 8.5 CPU-minutes the bench is still above the 5 in the plan. The ripple run alone takes 4.3 minutes, and the four static runs 4.3 more, of which 1.0 ns each is spent loading the codes. doc/failures/supply_bench_cpu.md lists what would close the rest.

## Limitations

- rxo carries no divider load and clk_out no phase detector input, because the bench holds the cells of the line bench only. Both loads are small beside the 20 fF sampling load and the coarse line.
- The quiet floor comes from three edges, while the ripple figure comes from 40. The floor is 0.3 fs at 1 ps steps and 0.6 fs at 2 ps, so this does not change the figure.
- The ripple is a single tone at 100 MHz, and other ripple frequencies have not been run.
