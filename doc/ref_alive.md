# Reference activity detector

lclk is the reference divided by 16, so the logic stops when the reference stops and would hold lock high with no sample clock (design review R12). ref_alive watches rx's output and falls about 20 ns after the last reference edge (16 to 26 ns over the corners). In the architecture the logic takes it as an asynchronous clear of lock and set of lol and restarts the search once it rises again, and it also sets the row and column latches of the tap mux to tap 0 (R52). Neither connection is made yet: the closed-loop deck, the settling run and the logic bench take an ideal ref_alive, and the line's rst pin is tied low there (signoff/pending, ref_alive). The leaf is drawn in cells/ref_alive.sch, on the kit's BSIM-CMG devices, 30 transistors in all.

| port | direction | meaning |
|---|---|---|
| in | input | rx's output, full swing |
| ref_alive | output | high while the reference toggles |
| vdd, vss | supply | |

## Circuit

A 1-fin inverter takes rx's output, so the leaf adds one small, fixed gate load to that node. Three more inverters delay its output, and two 4-fin nmos in series, gated by the first and the last of those inverters, pull the node `hold` to vss for about three gate delays after every falling reference edge. A 64-fin pmos whose gate is `hold` is the timing capacitor (about 4 fF, inverted while `hold` is below vdd/2). A pmos leak charges it back towards vdd. A Schmitt trigger and two inverters turn `hold` into ref_alive, so ref_alive is high while `hold` is near vss.

The leak must be near 0.1 uA to give about 20 ns on a few fF, far below what any on device gives and far more stable than an off device. In scratch operating points at the kit's corners, the off current of a 1-fin lvt pmos ranged from 3.8 pA (ff, -40 C) to 5.7 nA (ss, 125 C). It is therefore mirrored from a bias branch: a 16-fin sram pmos connected as a diode, carrying the current of five 1-fin sram nmos in series with their gates at vdd. The leak is three 1-fin sram pmos in series on that bias, so it carries about 1/50 of the bias current, and the ratio holds across corners because both sides follow the same threshold. The bias branch is the leaf's main static current.

| devices | size | reason |
|---|---|---|
| input inverter | 1 fin | least load on rx's output |
| three delay inverters | 1 fin | set the reset pulse width |
| reset stack, 2 nmos | 4 fins each | empties `hold` within two reference cycles of a restart |
| bias diode, pmos_sram | 16 fins | holds the bias just above threshold |
| bias stack, 5 nmos_sram | 1 fin each | bias current of a few uA |
| leak stack, 3 pmos_sram | 1 fin each | leak near 0.1 uA |
| timing capacitor, pmos_lvt | 64 fins | about 20 ns with the leak |
| Schmitt trigger, 6 devices | 1 fin | clean edge from the slow ramp on `hold` |
| two output inverters | 1 fin | drive the logic's asynchronous inputs |

Measured in a scratch deck of the leaf alone, with `hold` brought out as a port and held at 0 V, the leak was 114, 74 and 175 nA and the leaf's supply current 5.6, 3.6 and 9.0 uA at tt, ss and ff (schematic, commit 01b3362). While the reference toggles, each falling edge removes the little charge that leaked in during the period, so `hold` stays near vss at any reference period well below the stop time. When the reference stops in either state, the reset stack is off and `hold` ramps up. ref_alive falls when `hold` crosses the Schmitt trigger's upper threshold. On the first falling edge back, the reset stack pulls `hold` down again.

## Testbench

benches/ref_alive.py is a command bench (`ref_alive` in signoff/micskew.toml). Each deck holds:

- the reference from a 50 ohm source with 15 ps edges, into rx
- rx's other loads in the line, one coarse_cell and one tap_buf, with the wire load of dll_line.sp plus 0.1 fF for the leaf's terminal
- ref_alive on its own supply source, with 1 fF on its output for the logic's asynchronous inputs (an estimate)

Two runs toggle the reference for 2 ns, hold it still for 30 ns and toggle it for 2 ns more. At 3.0 GHz the reference is held low and at 5.0 GHz it is held high, so the last edge before the stop and the first edge after it are seen in both directions. A third run toggles at 4.0 GHz for 2.2 ns and gives the leaf's power over four whole periods from 1.2 ns. Runs start from power-up (`uic`), because the operating point failed in the first version of the bench (`Transient op failed, timestep too small`), so `hold` starts empty and ref_alive rises at once. The step cap is 1 ps.

Edges are taken at half the corner's vdd, at the ref pin (after the 50 ohm) and at ref_alive.

| figure | meaning |
|---|---|
| stop_3g_ns, stop_5g_ns | last reference edge to ref_alive falling, in each run |
| return_3g_ns, return_5g_ns | first reference edge back to ref_alive rising, in each run |
| stop_min_ns, stop_max_ns | least and greatest stop time over the two runs |
| return_ns | greatest return time over the two runs |
| drops | falls of ref_alive after its first rise, other than the one in the stop |
| power_uw | leaf's mean supply power while the reference toggles at 4.0 GHz |

The bench fails when the reference has no pause or more than one, when ref_alive is not high at the last edge, does not fall before the restart, is not low at the first edge back or does not rise after it, when a run ends early, and when ngspice exits non-zero or its log holds a failure (tools/logcheck.py). tests/test_ref_alive.py holds its unit tests.

| row | figure | limit |
|---|---|---|
| ref_alive_stop | stop_min_ns | at least 5 ns |
| ref_alive_stop_max | stop_max_ns | at most 40 ns |
| ref_alive_return | return_ns | at most 2 ns |
| ref_alive_drops | drops | 0 |

The floor of 5 ns keeps a slow reference from looking stopped. The ceiling of 40 ns is twice the architecture's 20 ns and bounds how long lock stays asserted with no sample clock. 2 ns for the return is six cycles at 3.0 GHz and negligible beside the 2 us lock time.

## Results

Schematic, `signoff sim signoff/micskew.toml ref_alive --corner C --out /tmp/alive_C` on commit 01b3362, one corner at a time on a machine with a load average near 2.5 on 8 cores. CPU is the bench's cpu_seconds.

| corner | stop_3g_ns | stop_5g_ns | stop_min_ns | stop_max_ns | return_3g_ns | return_5g_ns | return_ns | drops | power_uw | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 19.38 | 19.43 | 19.38 | 19.43 | 0.5616 | 0.2618 | 0.5616 | 0 | 6.974 | 29.6 |
| ss | 25.68 | 25.63 | 25.63 | 25.68 | 0.2943 | 0.1326 | 0.2943 | 0 | 5.03 | 39.4 |
| ff | 16.14 | 16.24 | 16.14 | 16.24 | 0.5485 | 0.2485 | 0.5485 | 0 | 10.23 | 34.2 |

Every row is met at every corner. The stop time follows the leak current, which is lowest at ss. At 3.0 GHz the first edge back is a rising edge, and `hold` is reset only at the falling edge half a period later, so return_3g_ns is the longer of the two. At ss `hold` has risen least by the end of the 30 ns, and the first reset brings it under the Schmitt trigger's lower threshold. At tt and ff the second one does. About 4 uW of the power at tt is the bias branch, which flows whether the reference toggles or not.

Two checks on the tt runs, from scratch copies of the decks in /tmp/alive_tt:

- The 3.0 GHz deck at a 0.5 ps step cap gave a stop time of 19.376 ns and a return time of 0.5616 ns, the same as at 1 ps to within 0.01 ns.
- The 4.0 GHz deck run for 30 periods gave 6.948 uW over periods 12 to 16 and 20 to 24, against 6.974 uW over periods 4 to 8, so the bias has settled in the bench's window to within 0.4%.

## Limitations

- The leaf is not yet in the closed-loop deck or in spice/dll_line.sp, so its gate load on rx's output (one 1-fin inverter) is not in the line's figures.
- Mismatch, supply ripple, the corner crossings and wire_scale 2 have not been run. The leak mirror's ratio depends on the match of 1-fin sram devices, which is the likeliest source of spread.
- References slower than 3.0 GHz have not been run. From the leak and the capacitor, `hold` rises by about 40 mV per ns at ff, so a reference period of a few ns should still hold ref_alive high (estimate).
- At power-up `hold` can start anywhere, and ref_alive is not defined until the first reference edge or the leak's ramp, whichever comes first. The logic is held in reset over that time.
