# Sampler, dividers and the closed loop

The loop closes through three pieces besides the delay line. pd compares the sample clock at the
converter input with the reference pin and tells the logic whether the clock is late. div16
divides rx's output by 16 to clock the logic. spice/dll.sp ties rx, dll_line, pd and div16
together, and benches/loopdeck.py runs that level on transistors with the logic in d_cosim.

## Sampler (pd)

| port | direction | meaning |
|---|---|---|
| ref | in | reference pin, after the 50 ohm source |
| fb | in | clk_out at the converter input |
| late | out | 1 when fb rose after ref, retimed |
| vdd, vss | supply | |

ref and fb each pass through two inverters, the same on both sides. A TSPC flop clocked by the
buffered fb (ck) samples the buffered ref (dref), so `late` is the level of ref at the rising fb
edge. The decision is therefore late whenever fb lands in the high half of ref, and below half a
period of delay every decision is late, which the search relies on. The first two TSPC stages
have 16 fins, because their mismatch adds to the buffers'.

The first inverter on each side has 52 pull-down fins against 16 pull-up fins. In the loop the
two pins do not see the same edge: ref comes from the 50 ohm source at about 9 ps (20 to 80%),
while clk_out comes from out_buf into 20 fF at 9 to 20 ps depending on the corner. With a
mid-supply trip point the first inverter takes longer to follow a slow edge, and for that reason
the first cut's threshold moved 0.45 ps earlier at tt and 1.5 ps earlier at ss
(doc/failures/pd_input_edges.md). The low trip point makes a slow edge switch the stage earlier by
about as much as the output takes longer to follow, so the buffer delay no longer depends on the
input edge. The second inverters (16 fins each) and their loads set the edges at the sampling
nodes, which change by less than 0.1 ps when the fb edge goes from 9 to 12 ps. The 16-fin
pull-up keeps every matched device at 16 fins or more.

The retime flop is a small TSPC clocked by the inverted fb, so it takes the sample on the falling
edge. The sampler's output then has half a period to settle, and the retime flop has no hold race
against a sampler output that moves a few ps after the rising edge. A 24-fin dummy inverter on
dref slows the ref side to cancel the flop's setup time, and its size centres the offset between
the slow and fast corners.

Each input draws the charge of 4.0 fF at tt, 3.5 fF at ss and 4.75 fF at ff over a full rising
edge (Miller charge included), against 1.9, 1.7 and 2.2 fF in the first cut. These come from a
scratch deck of the first two inverters driven by an ideal 9 ps ramp (schematic).

### Offset measurement

The offset is the skew (fb minus ref, at the pins) at which the decision turns from early to
late. `loopdeck.pd_offset` measures it with the edges that the loop gives the sampler:

- A short run of the dll level records ref and clk_out. ref comes from its 50 ohm source with
  15 ps edges and is loaded as in the loop by rx (with the line's first cell on its output), the
  divider as spice/dll.sp connects it, mon_in (held idle) and pd. clk_out comes from out_buf into
  20 fF with mon_in and pd on it. A stand-in for dll_line drives out_buf from its own 15 ps source
  through rx, so fb can be placed at any skew.
- One recorded cycle of each pin is replayed into pd alone by B sources, with fb running slightly
  slow so that the skew ramps across the threshold. The early decisions are counted, which puts
  the threshold within half a ramp step. The nominal pd is ramped at 0.05 ps a cycle.
- The same ramp is run on the loaded deck with the nominal pd, and the bench fails when the
  loaded and replayed offsets differ by more than 0.1 ps.
- Mismatch is delvtrand on every device of pd, drawn with 25 mV/sqrt(nfin) for seeds 1 to 30,
  and each seed is ramped at 0.1 ps a cycle over 2 ps about the nominal offset. A seed whose
  threshold falls outside is ramped again over 9 ps.
- The nominal pd is ramped once more with ref replayed and fb from a 50 ohm source with 15 ps
  edges, as the first cut's bench drove it.

The model bench prints pd_offset_ps (loaded deck), pd_seed_mean_ps, pd_seed_3sigma_ps and
pd_offset_15ps_fb_ps at every corner, and the fit takes pd_offset_ps as the lock target.

### Results

| figure | tt | ss | ff |
|---|---|---|---|
| offset without mismatch, loaded deck | +0.06 ps | -0.15 ps | +0.20 ps |
| offset without mismatch, replayed | +0.06 ps | -0.15 ps | +0.20 ps |
| mean offset, 30 seeds | +0.11 ps | -0.10 ps | +0.26 ps |
| 3 sigma offset, 30 seeds | 0.66 ps | 0.86 ps | 0.50 ps |
| offset with the first cut's 15 ps fb edge | +0.16 ps | -0.02 ps | +0.27 ps |
| loop's edge against the 15 ps edge | -0.11 ps | -0.12 ps | -0.06 ps |
| ref edge at the pin | 9.1 ps | 9.1 ps | 9.1 ps |
| fb edge at the pin | 13.3 ps | 19.8 ps | 9.4 ps |
| dref edge | 5.8 ps | 8.0 ps | 4.5 ps |
| ck edge | 4.1 ps | 5.9 ps | 3.2 ps |
| CPU, whole measurement | 265 s | 347 s | 308 s |

These come from `loopdeck.pd_offset` called by hand at each corner on the schematic (the cell
netlists of `make netlists` with the corner's models, temperature, supply and wire load as
signoff sets them), seeds 1 to 30, one ngspice at a time with other jobs on the machine. The
edges are 20 to 80% and come from the loaded run. In these runs spice/dll.sp still hung div16 on
rx's output, so ref carried no divider buffer. The threshold moves by 0.12 ps or less between
the first cut's fb edge and the loop's, against 0.45 ps at tt and 1.5 ps at ss in the first cut.

The model bench calls the same function. With mon_in added to its cell list,
`signoff sim signoff/micskew.toml model --corner tt` printed the same four figures at tt, and the
sampler took 276 s of its 772 s of CPU (lock_time_us 0.999). The committed cell list of the model bench does not hold mon_in
yet, and pd_offset stops when the netlist lacks mon_in or pd, so the model bench fails until it
does. ss and ff were not run through signoff.

The closed loop has not been run with this sampler. The in-loop threshold is expected at the
loaded-deck offset above, because that deck holds every load the loop puts on the two pins.

## Dividers

tspc_div2 is a nine-transistor TSPC flop whose inverted output feeds its own input, followed by
an inverter for q and one more for qb. div16 chains four of them, each clocked by the q of the
one before. The dynamic node floats for at most the low half of the clock, so leakage was checked
at 3 GHz with the fast models at 125 °C and 0.665 V.

| corner | reference | first stage period | lclk period |
|---|---|---|---|
| tt | 4 GHz | 499.5 to 500.5 ps | 4000 ps |
| ss | 3 GHz | 666.1 to 667.2 ps | 5333 ps |
| ss | 5 GHz | 399.4 to 400.6 ps | 3200 ps |
| ff | 5 GHz | 399.6 to 400.4 ps | 3200 ps |
| ff models, 125 °C, 0.665 V | 3 GHz | 666.1 to 667.2 ps | 5333 ps |

These are from the div16 run (rx into div16 through the 50 ohm source, 72 reference cycles,
schematic). The first stage's period alternates by about 1 ps because rx's output duty cycle is
not exactly 50%.

## Closed-loop deck

The deck holds the reference source (4 GHz, 50 ohm, 15 ps edges), the dll level with clk_out
loaded by 20 fF, mon_in held idle (en = 0, its two outputs loaded by 1 fF) and the logic. The
logic is tb/cosim/loop_cosim.sv around rtl/micskew_logic.sv, compiled by `make cosim` into
build/cosim and run by d_cosim in Icarus. lclk, rst_n and late enter through adc bridges, and the
codes, upd, lock and lol leave through dac bridges. Every bridge has its delays in ps (1 ps in,
10 ps edges out) and the logic's outputs follow lclk by 20 ps.

The deck starts from zero volts with a 50 ps supply ramp, because the TSPC nodes have no DC
operating point. rst_n is pulsed low from 0.2 to 1 ns. The wrapper then writes PRESET and a
preset load through the register port on the second and third falling lclk edges, so tracking
starts from the preset at the second or third update. It writes one line per rising lclk edge to
loop_trace.txt with the decision it sampled and the codes it set.

`loopdeck.run` returns:

- the update trace (time, band, tap, fine, late, lock, lol), from the preset on, with the mean
  clock error in the last quarter of each update;
- the error of every clk_out edge against the nearest reference edge, positive when late;
- where lock was asserted and held to the end of the run;
- the mean error and the supply power over whole dither cycles after lock, with the window and
  the codes in it;
- the CPU time of the ngspice run.

A dither cycle runs from one turn of the fine code to the next turn of the same kind, starting
at the first turn after lock. Codes act in the low half of lclk, so both the window and each
update's error are taken three quarters of an lclk cycle after the edge. `loopdeck.run_loop` is
the entry from the loop bench: it picks the preset 6 codes late of the lock codes that the fitted
line gives, and runs the 30 sampler seeds beside the loop.

## Results

| run | corner | preset | lock held from | window | mean error | power | CPU |
|---|---|---|---|---|---|---|---|
| tt, 132 ns | tt | band 1 tap 0 fine 14 | update 16 | updates 20 to 30 (86.9 to 126.9 ns), fine 9 to 14 | -0.86 ps | 0.202 mW | 3178 s |
| tt, 120 ns | tt | band 1 tap 0 fine 19 | update 25 | none, the run ended first | | | 2474 s |
| ss, 132 ns | ss | band 0 tap 3 fine 24 | update 15 | troughs at updates 19 and 29 (82.0 to 122.0 ns), fine 20 to 25 | -1.87 ps | 0.183 mW | aborted |

All three are transistor runs of the schematic with the logic in d_cosim. The ss run stopped at
122.0 ns with "Timestep too small" on the vss source, after two whole dither cycles had passed
since lock. Its window was therefore taken by hand from the saved waveform, starting half an lclk
cycle after each edge instead of three quarters so that it ends before the abort. Every dither
cycle in that run gave the same mean.

With the 3 sigma sampler offsets above, the static phase error is 0.86 + 0.84 = 1.70 ps at tt and
1.87 + 0.93 = 2.80 ps at ss. The dither runs over six fine codes at both corners, and lock
asserted 14 updates after the preset at tt and 13 at ss.

## Limits

- The dll level had 607 devices in these runs and mon_in 32, so the deck held 639 against the
  500 it was planned for. Most of it is the line (517 with its sync and decode, 539 since).
- At tt the deck cost about 24 s of CPU for each simulated ns with other jobs on the machine,
  3178 s for 132 ns. A run that starts 6 codes from lock and ends one whole dither cycle after
  lock needs about 130 ns, so the closed loop on transistors takes over 30 minutes a corner.
- In the loop the sampler turns to late with the clock 0.9 ps early at tt and 1.9 ps early at ss,
  against -0.08 ps and -0.37 ps in its own bench, because the edges at its inputs differ there.
  At ss this uses most of the margin of the static phase error. Making the ref side's dummy load
  larger would move the threshold later, and it has not been tried.
- The same codes gave different delays in the two tt runs: band 1 tap 0 fine 10 was 0.60 ps late
  in the 120 ns run and 1.80 ps early in the 132 ns run. Within each run the delay follows the
  code, so the loop still locks, but its lock point depends on the history of the codes.
- ff has not been run in the closed loop.
