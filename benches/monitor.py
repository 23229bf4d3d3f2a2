import json
import math
import os
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import histogram
import logcheck

PERIOD = 250e-12
SWING = 8e-12                 # periods alternate PERIOD - SWING, PERIOD + SWING
LAGS = (6e-12, -2e-12)        # phase mode, sample clock behind reference, even and odd cycles
HIGH = 125e-12
EDGE = 15e-12
CODE_EDGE = 10e-12
WINDOW = 12e-12
CELLS = 24
LOADS = 64
GUESS_CELLS = 11
GUESS_CELL_STEP = 20e-12
GUESS_LOAD_STEP = 1e-12
PLACE_DELAY = 1.6e-9          # longest line delay expected before placement
FILL = 6                      # clock edges before the first edge that crosses both lines
SAMPLES = 2                   # settled edges a placement setting, one after each period
CHANGE_MARGIN = 20e-12        # first sample after a change of m or mode enters this much after it settles
FIRST_PARITY = {"a": 0, "b": 1, "z": 0, "c": 0}   # slot index of each sweep's first sample, modulo 2
STEP = 2e-12                  # step cap, checked against 0.5 ps in doc/monitor.md
# Skews set at the sources, ref_end after del_end. The lines take 1 to 2.5 ps off them, and the
# hit flop has turned between set skews of 7 and 18 ps, so the scan steps 1 ps from 5 to 19 ps
# and 2 ps outside that.
SKEWS = [1e-12 * s for s in [1, 3] + list(range(5, 20)) + [21, 23]]
ZERO_WINDOW = 6e-12
START = 300e-12               # first clock edge, after the power-up transient
SWEEP_TAIL = 100e-12          # sweep run end after the last slot's edge leaves del_end


def fail(message):
    print(f"monitor bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("environment lacks " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[name]):
            fail(f"{name} file {env[name]} not found")
    return env


# SLOTS
# One slot is one clock edge with the settings it meets on its way through the
# lines; use names the sweep and code whose histogram it counts in.
class Slot:
    def __init__(self, mode, cells, code, use=None, lag=0.0, slow=None):
        self.mode, self.cells, self.code, self.use, self.lag = mode, cells, code, use, lag
        self.slow = mode if slow is None else slow
        self.clk = self.ref = 0.0


def clock_times(slots, start):
    t = start
    parity = 0
    for slot in slots:
        if slot.mode == 0:
            slot.clk = t
            slot.ref = t
            t += PERIOD - SWING if parity == 0 else PERIOD + SWING
        else:
            slot.ref = t
            slot.clk = t + slot.lag
            t += PERIOD
        parity ^= 1
    return t


def pwl(points):
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def clock_pwl(times, vdd, stop):
    points = [(0.0, 0.0)]
    for t in times:
        points += [(t, 0.0), (t + EDGE, vdd), (t + HIGH, vdd), (t + HIGH + EDGE, 0.0)]
    points.append((stop, 0.0))
    return pwl(points)


def level_pwl(changes, vdd, stop):
    """changes: list of (time, 0 or 1), first at time 0."""
    points = []
    for t, level in changes:
        value = vdd * level
        if points:
            points.append((t, points[-1][1]))
            points.append((t + CODE_EDGE, value))
        else:
            points.append((0.0, value))
    points.append((stop, points[-1][1]))
    return pwl(points)


def deck(env, name, slots, changes, stop, probes):
    vdd = float(env["SIGNOFF_VDD"])
    cells = " ".join(f"m{i}" for i in range(1, CELLS + 1))
    loads = " ".join(f"n{i}" for i in range(1, LOADS + 1))
    lines = [
        f"micskew monitor bench {name}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {os.path.join(ROOT, 'spice', 'opd.sp')}",
        f".include {os.path.join(ROOT, 'spice', 'vernier.sp')}",
        f".include {os.path.join(ROOT, 'spice', 'monitor.sp')}",
        ".options method=trap",
        f"vdd vdd 0 {vdd}",
        f"vlogic vlogic 0 {vdd}",
        f"vclk clk_src 0 pwl({clock_pwl([s.clk for s in slots], vdd, stop)})",
        "rclk clk_src clk 50",
        f"vref ref_src 0 pwl({clock_pwl([s.ref for s in slots], vdd, stop)})",
        "rref ref_src ref 50",
        f"ven en 0 {vdd}",
    ]
    for net, points in changes.items():
        lines.append(f"v{net} {net} 0 pwl({level_pwl(points, vdd, stop)})")
    lines += [
        f"xmon clk ref en mode ref_slow {cells} {loads} hit smp vdd 0 monitor",
        "* The first sample counter flop of the logic, on its own supply",
        "xcapture hit smp sample vlogic 0 tspc_dff",
        "* The dynamic nodes of the TSPC stages leave no DC solution, so the run starts",
        "* from rest and the first edges are dropped.",
        f".tran {STEP:.2e} {stop:.4e} 0 {STEP:.2e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def controls(slots, delay_of):
    """Level changes of mode, ref_slow, m1..m24 and n1..n64, one list per net."""
    nets = {"mode": [], "ref_slow": []}
    nets.update({f"m{i}": [] for i in range(1, CELLS + 1)})
    nets.update({f"n{i}": [] for i in range(1, LOADS + 1)})

    def set_level(net, t, level):
        if not nets[net] or nets[net][-1][1] != level:
            nets[net].append((t if nets[net] else 0.0, level))

    previous = None
    changed = 0.0
    for slot in slots:
        loads = slot.code
        if previous is None:
            t_settings = t_code = 0.0
        else:
            # Every setting changes just after the previous edge leaves del_end, so no
            # sample edge sees a load or a cell switch under it. A change of m or mode
            # waits for the last edge with the old setting, and the slots in flight
            # across it must be dropped ones.
            t_code = t_settings = previous.clk + delay_of(previous) + 20e-12
            if (slot.mode, slot.cells, slot.slow) != (previous.mode, previous.cells, previous.slow):
                changed = t_settings + CODE_EDGE
        if slot.use is not None and slot.clk < changed:
            fail(f"sample slot at {1e9 * slot.clk:.3f} ns enters the lines before m or mode settles")
        set_level("mode", t_settings, slot.mode)
        set_level("ref_slow", t_settings, slot.slow)
        for i in range(1, CELLS + 1):
            set_level(f"m{i}", t_settings, 1 if i <= slot.cells else 0)
        for i in range(1, LOADS + 1):
            set_level(f"n{i}", t_code, 1 if i <= loads else 0)
        previous = slot
    return nets


# SIMULATION
def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(env, name, slots, delay_of, probes, tail=2 * PERIOD):
    folder = env["SIGNOFF_DIR"]
    stop = slots[-1].clk + delay_of(slots[-1]) + tail
    text = deck(env, name, slots, controls(slots, delay_of), stop, probes)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    waves = os.path.join(folder, f"{name}.txt")
    if os.path.exists(waves):
        os.remove(waves)
    before = children_cpu()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    print(f"cpu {name}: {children_cpu() - before:.0f} s", file=sys.stderr)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    line = logcheck.failure(log)
    if line is not None:
        fail(f"ngspice reports '{line}' in {name}.log")
    if done.returncode != 0:
        fail(f"ngspice exited {done.returncode} on {name}")
    if not os.path.exists(waves):
        fail(f"{name} wrote no waveforms")
    data = np.loadtxt(waves, skiprows=1)
    with open(waves) as handle:
        header = handle.readline().split()
    if data.ndim != 2 or data.shape[1] != len(header) or data[-1, 0] < 0.99 * stop:
        fail(f"{name} waveforms are short or garbled")
    return {key: data[:, i] for i, key in enumerate(header)}


def rising(time, wave, level):
    above = wave >= level
    index = np.where(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def value_at(time, wave, t):
    return float(np.interp(t, time, wave))


def line_edges(waves, slots, vdd):
    """Rising line-end edges after the power-up transient, delayed line first."""
    settled = slots[0].clk + 0.3e-9
    result = []
    for probe in ("v(xmon.del_end)", "v(xmon.ref_end)"):
        edges = rising(waves["time"], waves[probe], vdd / 2)
        result.append(edges[edges > settled])
    return result


def edge_near(edges, t, what):
    if len(edges) == 0:
        fail(f"no line edge at all for {what}")
    index = int(np.argmin(np.abs(edges - t)))
    if abs(edges[index] - t) > 0.4 * PERIOD:
        fail(f"no line edge within {0.4e12 * PERIOD:.0f} ps of {what}")
    return index


def delay_from_end(edges, launches, what):
    """Mean delay of the settled edges of a run's last setting, one after each period,
    paired with its last edges but one. Only the closing edge follows them and no
    setting changes under them, so they cannot be mispaired."""
    count = len(launches) + 1
    if len(launches) < 2 or len(edges) < count:
        fail(f"{what} has {len(edges)} line edges")
    delays = [edge - launch for edge, launch in zip(edges[-count:-1], launches)]
    if max(delays) - min(delays) > 0.1 * PERIOD:
        fail(f"{what} ends with delays of " + " and ".join(f"{1e12 * d:.1f}" for d in delays) + " ps")
    return sum(delays) / len(delays)


def delays_near(edges, launches, delay, what):
    """Delay of each launch to the edge nearest its predicted arrival."""
    return [edges[edge_near(edges, t + delay, what)] - t for t in launches]


# PLACEMENT
# One run measures the line delays at fixed settings, so that m and the windows
# can be set directly, as the logic would after its OPD search. The last setting
# is paired from the end of the run and every earlier one from a prediction
# within a few picoseconds, because a change of m can drop an edge.
def settled_slots(settings):
    # One edge more than FILL, so that the low phase before the first settled edge
    # also comes after the change: at ss the first edge read 0.6 ps late. One more
    # edge ends the run, because the last edge of a run read up to 1.3 ps early at ss.
    slots = []
    for cells, code in settings:
        slots += [Slot(0, cells, code) for _ in range(FILL + 1)]
        slots += [Slot(0, cells, code, ("settled", cells, code)) for _ in range(SAMPLES)]
    slots.append(Slot(0, cells, code))
    return slots


def picks(slots, use):
    return [k for k, slot in enumerate(slots) if slot.use == use]


def settled_delay(slots, delayed, cells, code, guess):
    """Mean delayed-line delay at one setting, and the slots it was taken from."""
    chosen = picks(slots, ("settled", cells, code))
    found = delays_near(delayed, [slots[k].clk for k in chosen], guess, f"m = {cells}, code {code}")
    return float(np.mean(found)), chosen


def settled_run(env, vdd, name, cells):
    """Delays at one m and code 0, for an m away from the placement run."""
    slots = settled_slots([(cells, 0)])
    clock_times(slots, START)
    waves = run(env, name, slots, lambda slot: PLACE_DELAY, ["v(xmon.del_end)", "v(xmon.ref_end)"])
    delayed, _ = line_edges(waves, slots, vdd)
    chosen = picks(slots, ("settled", cells, 0))
    return delay_from_end(delayed, [slots[k].clk for k in chosen], name)


def read_hit(time, hit, t, vdd, what):
    level = value_at(time, hit, t)
    if not (level <= 0.2 * vdd or level >= 0.8 * vdd):
        fail(f"hit flop output at {level:.3f} V in {what}")
    return 1 if level > vdd / 2 else 0


def decision_offset(pairs):
    """Largest lag of ref_end behind del_end at which the hit flop still reads 1,
    from (skew, hit) pairs that bracket it."""
    for skew, hit in pairs:
        if isinstance(hit, bool) or hit not in (0, 1) or not math.isfinite(skew):
            fail(f"skew run gave a garbled decision ({skew!r}, {hit!r})")
    ones = [skew for skew, hit in pairs if hit == 1]
    zeros = [skew for skew, hit in pairs if hit == 0]
    if not ones or not zeros:
        fail("the skew run does not bracket the hit flop's decision point")
    if max(ones) > min(zeros):
        fail(f"hit flop reads 1 at {1e12 * max(ones):.2f} ps and 0 at {1e12 * min(zeros):.2f} ps")
    return (max(ones) + min(zeros)) / 2


PLACEMENT_SETTINGS = [(GUESS_CELLS, 0), (GUESS_CELLS, 32), (GUESS_CELLS - 1, 32)]


def placement_slots():
    """The skew scan first, in phase mode with both lines fast: the sources set a known
    skew on every slot. Then m = 11 at codes 0 and 32, and m = 10 at code 32."""
    slots = [Slot(1, 0, 0, lag=-SKEWS[0], slow=0) for _ in range(FILL)]
    slots += [Slot(1, 0, 0, ("skew", k), lag=-skew, slow=0) for k, skew in enumerate(SKEWS)]
    slots += settled_slots(PLACEMENT_SETTINGS)
    clock_times(slots, START)
    return slots


def place(env, vdd):
    slots = placement_slots()
    waves = run(env, "placement", slots, lambda slot: PLACE_DELAY,
                ["v(xmon.del_end)", "v(xmon.ref_end)", "v(hit)"])
    delayed, reference = line_edges(waves, slots, vdd)

    # SETTLED DELAYS
    last_cells, last_code = PLACEMENT_SETTINGS[-1]
    last = picks(slots, ("settled", last_cells, last_code))
    one_less = delay_from_end(delayed, [slots[k].clk for k in last], "placement run")
    reference_delay = delay_from_end(reference, [slots[k].ref for k in last], "placement run")
    at_load, _ = settled_delay(slots, delayed, GUESS_CELLS, 32, one_less + GUESS_CELL_STEP)
    at_zero, chosen = settled_delay(slots, delayed, GUESS_CELLS, 0, at_load - 32 * GUESS_LOAD_STEP)
    load_step = (at_load - at_zero) / 32
    cell_step = at_load - one_less
    base = at_zero - GUESS_CELLS * cell_step
    if not 0.3e-12 < load_step < 3e-12 or not 5e-12 < cell_step < 50e-12:
        fail(f"placement gave a load step of {1e12 * load_step:.2f} ps and T_O of {1e12 * cell_step:.1f} ps")
    references = delays_near(reference, [slots[k].ref for k in chosen], reference_delay, "the reference line")
    reference_delay = float(np.mean(references))

    # SKEW SCAN
    # The hit flop is read just before the next delayed-line edge.
    scan = [k for k, slot in enumerate(slots) if slot.use is not None and slot.use[0] == "skew"]
    launches = [slots[k].clk for k in scan]
    fast = delays_near(delayed, launches, at_zero - GUESS_CELLS * cell_step, "the skew scan")
    references = delays_near(reference, [slots[k].ref for k in scan], reference_delay, "the skew scan")
    pairs = []
    for k, delay, reference_delay_k in zip(scan, fast, references):
        edge = slots[k].clk + delay
        later = delayed[delayed > edge + 1e-12]
        if len(later) == 0 or not 0.5 * PERIOD <= later[0] - edge <= 1.5 * PERIOD:
            fail(f"skew scan slot {k} has no quiet time to read the hit flop")
        level = read_hit(waves["time"], waves["v(hit)"], later[0] - 10e-12, vdd, f"skew scan slot {k}")
        pairs.append((slots[k].ref + reference_delay_k - edge, level))
    return (base, cell_step, load_step, reference_delay, float(np.mean(fast)),
            float(np.mean(references)), decision_offset(pairs))


def stride_for(load_step):
    stride = next((s for s in (1, 2) if 0.8e-12 <= s * load_step <= 1.5e-12), None)
    if stride is None:
        fail(f"no stride puts a code between 0.8 and 1.5 ps with a {1e12 * load_step:.2f} ps load")
    return stride


def choose(base, cell_step, load_step, reference_delay, offset):
    stride = stride_for(load_step)
    code_step = stride * load_step
    top = (LOADS // stride - 1) * code_step
    # Take the m that needs the fewest loads. Every load narrows the high phase of
    # the delayed line by about half a step, and at ss a code of 55 loads swallowed
    # the pulse. The flop still reads 1 with ref_end up to the offset behind
    # del_end, so the transition needs that much less vernier delay.
    best = None
    for cells in range(1, CELLS + 1):
        centre = PERIOD - offset - (base + cells * cell_step - reference_delay)
        if fits(centre, cell_step, code_step, top) and (best is None or centre < best[1]):
            best = (cells, centre)
    if best is None:
        fail("no m puts the period window and the gain window inside the vernier")
    return (stride, code_step) + best


def fits(centre, cell_step, code_step, top):
    """Period window at least two codes above zero, gain window inside the vernier."""
    return centre - WINDOW >= 2 * code_step and centre - SWING + cell_step + 6e-12 <= top


def zero_lag(cell_step, fast, reference_fast, offset, top):
    """Vernier delay at which the phase sweeps see a zero lag: the slow first
    reference cell, less the flop offset, plus the line mismatch at code 0."""
    zero = cell_step + reference_fast - fast - offset
    if zero - ZERO_WINDOW < 0 or zero + WINDOW > top:
        fail(f"the phase windows around {1e12 * zero:.1f} ps do not fit the vernier")
    return zero


def gap_after(delay):
    """Slots dropped after a change of m or mode. The change waits until the last edge
    with the old setting has left del_end. The edge before the first sample must then
    enter both lines CHANGE_MARGIN after the change has settled, whatever the swing or
    lag, because a switched load only settles over the low phase that precedes an edge."""
    span = delay + 20e-12 + CODE_EDGE + CHANGE_MARGIN + SWING + max(abs(lag) for lag in LAGS)
    return max(0, math.ceil(span / PERIOD))


def window(centre, half, code_step):
    first = max(0, math.floor((centre - half) / code_step + 1e-6))
    last = math.ceil((centre + half) / code_step - 1e-6)
    return list(range(first, last + 1))


def sweep_slots(cells, stride, codes_a, codes_b, codes_z, codes_c, delay_of):
    """Slots of the sweep run. Codes are counted in strides here and in loads on the slots."""
    sweeps = [("a", 0, cells, 0, codes_a), ("b", 0, cells - 1, 0, codes_b),
              ("z", 0, 0, 1, codes_z), ("c", 1, 0, 1, codes_c)]
    slots = [Slot(0, cells, stride * codes_a[0]) for _ in range(FILL)]
    for name, mode, sweep_cells, slow, codes in sweeps:
        if name != "a":
            dropped = gap_after(delay_of(slots[-1]))
            # Each sweep starts on the slot parity it always had. The hit flop leans
            # towards its last decision, so swapping the two samples of every code moved
            # the +6 ps lag by a code at ss.
            dropped += (len(slots) + dropped + FIRST_PARITY[name]) % 2
            slots += [Slot(mode, sweep_cells, stride * codes[0], slow=slow) for _ in range(dropped)]
        for code in codes:
            slots += [Slot(mode, sweep_cells, stride * code, (name, code), slow=slow) for _ in range(2)]
    # One closing slot gives the last sample an edge to be read before.
    slots.append(Slot(1, 0, stride * codes_c[-1], slow=1))
    for k, slot in enumerate(slots):
        if slot.mode == 1:
            slot.lag = LAGS[k % 2]
    clock_times(slots, START)
    return slots


# MAIN RUN
def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    base, cell_step, load_step, reference_delay, fast, reference_fast, offset = place(env, vdd)
    stride, code_step, cells, centre = choose(base, cell_step, load_step, reference_delay, offset)
    top = (LOADS // stride - 1) * code_step

    # The cell increments differ along the line, so an m away from the placement
    # runs is measured once more rather than extrapolated by whole cells.
    correction = 0.0
    if cells != GUESS_CELLS:
        at_cells = settled_run(env, vdd, "placement_d", cells)
        correction = at_cells - (base + cells * cell_step)
        centre -= correction
        if not fits(centre, cell_step, code_step, top):
            fail(f"m = {cells} measured {1e12 * correction:.1f} ps off its prediction, "
                 "and the windows no longer fit the vernier")
    zero = zero_lag(cell_step, fast, reference_fast, offset, top)
    codes_a = window(centre, WINDOW, code_step)
    codes_b = window(centre - SWING + cell_step, 6e-12, code_step)
    codes_z = window(zero, ZERO_WINDOW, code_step)
    codes_c = window(zero, WINDOW, code_step)

    def delay_of(slot):
        if slot.mode == 1 or slot.cells == 0:
            return fast + slot.code * load_step
        return base + correction + slot.cells * cell_step + slot.code * load_step

    slots = sweep_slots(cells, stride, codes_a, codes_b, codes_z, codes_c, delay_of)

    probes = ["v(xmon.del_end)", "v(xmon.ref_end)", "v(hit)", "v(smp)", "v(sample)", "i(vdd)"]
    waves = run(env, "sweep", slots, delay_of, probes, SWEEP_TAIL)
    time = waves["time"]
    edges = rising(time, waves["v(xmon.del_end)"], vdd / 2)

    # DECISIONS
    # Each sample slot takes the delayed-line edge nearest to its predicted time.
    decisions = {}
    for k, slot in enumerate(slots):
        if slot.use is None:
            continue
        # Read just before the next edge, because a sample close to the transition
        # leaves the TSPC flop resolving for 100 ps or more.
        index = edge_near(edges, slot.clk + delay_of(slot), f"slot {k}")
        if index + 1 >= len(edges) or edges[index + 1] - edges[index] < 0.5 * PERIOD:
            fail(f"slot {k} has no quiet time to read the hit flop")
        level = read_hit(time, waves["v(hit)"], edges[index + 1] - 10e-12, vdd, f"slot {k}")
        decisions.setdefault(slot.use, []).append(level)

    # STROBE
    # The counter flop clocked by smp must hold the hit seen just before each strobe,
    # and the strobe must come every ninth line edge.
    strobes = rising(time, waves["v(smp)"], vdd / 2)
    used = [k for k, slot in enumerate(slots) if slot.use is not None and slot.use[0] != "b"]
    first, last = slots[used[0]].clk + delay_of(slots[used[0]]), slots[used[-1]].clk
    strobes = strobes[(strobes > first) & (strobes < last)]
    if len(strobes) < 8:
        fail("div9 strobe is missing")
    spacing = [int(np.sum((edges > a) & (edges <= b))) for a, b in zip(strobes[:-1], strobes[1:])]
    if sum(s == 9 for s in spacing) < len(spacing) - 2:
        fail(f"div9 strobe spacing in line edges is {spacing}, not 9")
    compared = 0
    for t in strobes[:-1]:
        before = value_at(time, waves["v(hit)"], t - 5e-12)
        if 0.2 * vdd < before < 0.8 * vdd:
            continue
        compared += 1
        after = value_at(time, waves["v(sample)"], t + 0.5 * PERIOD)
        if (before > vdd / 2) != (after > vdd / 2):
            fail(f"strobed sample at {1e9 * t:.3f} ns disagrees with the hit flop")
    if compared < 8:
        fail(f"only {compared} strobes found a settled hit")

    def counts(sweep, codes):
        hits = []
        for code in codes:
            pair = decisions.get((sweep, code))
            if pair is None or len(pair) != 2:
                fail(f"sweep {sweep} code {code} has no pair of samples")
            hits.append(sum(pair))
        return hits

    period_hits = counts("a", codes_a)
    gain_hits = counts("b", codes_b)
    zero_hits = counts("z", codes_z)
    phase_hits = counts("c", codes_c)
    record = {
        "corner": env["SIGNOFF_CORNER"], "period_ps": 1e12 * PERIOD, "swing_ps": 1e12 * SWING,
        "lags_ps": [1e12 * lag for lag in LAGS], "cells": cells, "stride": stride,
        "period_start": codes_a[0], "period_hits": period_hits,
        "gain_start": codes_b[0], "gain_hits": gain_hits,
        "zero_start": codes_z[0], "zero_hits": zero_hits,
        "phase_start": codes_c[0], "phase_hits": phase_hits,
    }
    with open(os.path.join(env["SIGNOFF_DIR"], "counts.json"), "w") as handle:
        json.dump(record, handle, indent=1)

    # DECODING
    try:
        figures = histogram.decode(record)
    except histogram.DecodeError as problem:
        fail(f"decoding: {problem}")
    shift, step_ps = figures["shift"], figures["step_ps"]
    measured, skews = figures["periods_ps"], figures["lags_ps"]

    # POWER
    start = slots[FILL].clk + delay_of(slots[FILL])
    end = slots[FILL + 2 * len(codes_a) - 1].clk
    inside = (time >= start) & (time <= end)
    current = -np.trapezoid(waves["i(vdd)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    power_mw = 1e3 * vdd * current

    corner = env["SIGNOFF_CORNER"]
    print(f"monitor {corner}: placement runs gave a load step of {1e12 * load_step:.3f} ps, "
          f"T_O of {1e12 * cell_step:.2f} ps and a flop offset of {1e12 * offset:.2f} ps")
    print(f"monitor {corner}: m {cells} ({1e12 * correction:+.2f} ps from the extrapolation), stride {stride}, "
          f"shift {shift:.2f} codes, T_F {step_ps:.3f} ps, T_O {shift * step_ps:.2f} ps")
    print(f"monitor {corner}: windows from codes {codes_a[0]}, {codes_b[0]}, {codes_z[0]} and {codes_c[0]}, "
          f"zero lag at code {figures['zero']:.2f}")
    print(f"monitor {corner}: periods {measured[0]:.2f} and {measured[1]:.2f} ps, "
          f"lags {skews[0]:.2f} and {skews[1]:.2f} ps")
    print(f"error_ps = {figures['error_ps']:.3f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"phase_error_ps = {figures['phase_error_ps']:.3f}")


if __name__ == "__main__":
    main()
