import bisect
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import linemeas as lm
import logcheck

LINE = os.path.join(ROOT, "spice", "dll_line.sp")
PERIOD = 250e-12
EDGE = 15e-12
FIRST_EDGE = 50e-12
LOAD = 20e-15
RIPPLE = 5e-3               # amplitude, so 10 mV peak-to-peak
RIPPLE_FREQUENCY = 100e6
UPD_AT = 50e-12
# The balanced line opens its latches in the selected tap's low phase, so the codes load only once the
# first edge has run the line. Both latch clocks closed by 0.70 ns at ss, with wire_scale 1 and 2.
# The first reference edge measured crosses 57.5 ps after SETTLE, as it did from 1.25 ns, so the
# ripple meets the edges at the same phases.
SETTLE = 1.0e-9             # measuring starts here, after the latches have loaded the codes
LATE_SETTLE = 2.0e-9        # taken instead when the latches close too late for SETTLE
STATIC_EDGES = 1            # delays at fixed codes repeat to well under a femtosecond
# The profile's edge reaches p30 0.56 ns after its reference edge at ss with wire_scale 2, so the
# profile run lasts a period longer than the other static runs.
PROFILE_PERIODS = 1
STEP = 1e-12                # step cap of the static runs, which set the codes from absolute delays
RIPPLE_STEP = 2e-12         # step cap of the ripple run, checked against 1 ps in doc/supply.md
QUIET_EDGES = 3             # the ripple run's quiet edges, ahead of the ripple
TOLERANCE = 2e-12           # farthest from one period that still counts as a lock point
# The fine delay rises faster at high codes, about as (code / 63) ** 1.16 over the span in the ss
# searches at wire_scale 1 and 2, so the first fine run is aimed along that curve.
FINE_BOW = 1.16
SEGMENT = 10
TAPS = 16
FINE_CODES = 64
BITS = ["band1", "band0", "tap3", "tap2", "tap1", "tap0",
        "fine5", "fine4", "fine3", "fine2", "fine1", "fine0"]
PROFILE = ["rxo"] + [f"xline.p{SEGMENT * b}" for b in (1, 2, 3)] + [f"xline.t{k}" for k in range(TAPS)]


class BenchError(Exception):
    pass


class LateLatches(BenchError):
    pass


def fail(message):
    print(f"supply bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def note(message):
    print(f"supply: {message}", file=sys.stderr)


# EDGE TIMING

def chained_delays(ref_edges, stages, period):
    """Delay from each reference edge to the output, following it through stages of less than a period.

    Counting edges from the start would break on any edge that the line swallows before the codes load.
    """
    pairs = []
    for ref in ref_edges:
        at = ref
        for edges in stages:
            index = bisect.bisect_right(edges, at)
            if index == len(edges):
                return pairs
            if edges[index] - at >= period:
                raise ValueError(f"no edge within a period after {at:.4e} s")
            at = edges[index]
        pairs.append((ref, at - ref))
    return pairs


def in_window(pairs, start, length, period):
    """Delays of the reference edges in [start, start + length); the run must cover the window."""
    if not pairs or pairs[-1][0] < start + length - period:
        raise ValueError("run ends before the end of the window")
    if pairs[0][0] > start + period:
        raise ValueError("window starts before the first paired edge")
    delays = [delay for at, delay in pairs if start <= at < start + length]
    if len(delays) < round(length / period) - 1:
        raise ValueError("edges missing inside the window")
    return delays


def peak_to_peak(values):
    if len(values) < 2:
        raise ValueError("need two delays for a peak-to-peak figure")
    return max(values) - min(values)


def supply_jitter(ripple_delays, quiet_delays):
    """Peak-to-peak delay with ripple, less the peak-to-peak of the quiet run (the method's own floor)."""
    return peak_to_peak(ripple_delays) - peak_to_peak(quiet_delays)


# CODE SEARCH

def predicted_delays(base_delay, arrival):
    """Delay of every band and tap at the profile's fine code, from one run at band 0, tap 0."""
    inputs = [arrival["rxo"]] + [arrival[f"xline.p{SEGMENT * b}"] for b in (1, 2, 3)]
    taps = [arrival[f"xline.t{k}"] for k in range(TAPS)]
    return {(band, tap): base_delay + inputs[band] - inputs[0] + taps[tap] - taps[0]
            for band in range(4) for tap in range(TAPS)}


def choose_position(predicted, target):
    """Nearest band and tap; where bands overlap, the setting with the most central tap."""
    step = (predicted[(0, TAPS - 1)] - predicted[(0, 0)]) / (TAPS - 1)
    if step <= 0:
        raise ValueError("coarse delays do not rise")
    best = min(abs(d - target) for d in predicted.values())
    near = [(code, d) for code, d in predicted.items() if abs(d - target) <= best + step / 4]

    def rank(item):
        (band, tap), delay = item
        return (-min(tap, TAPS - 1 - tap), abs(delay - target))

    return min(near, key=rank)[0]


def first_fine(low, high, target):
    """Fine code to run first, from the delays at codes 0 and 63 of the chosen tap."""
    if high <= low:
        raise ValueError("fine delay does not rise with the code")
    fraction = (target - low) / (high - low)
    if fraction <= 0:
        return 0
    if fraction >= 1:
        return FINE_CODES - 1
    return round((FINE_CODES - 1) * fraction ** (1 / FINE_BOW))


def next_fine(measured, target):
    """Next fine code to run, or None once the two codes around the target are both known."""
    codes = sorted(measured)
    if len(codes) < 2:
        raise ValueError("need two fine codes")
    below = [c for c in codes if measured[c] <= target]
    above = [c for c in codes if measured[c] > target]
    if below and above and min(above) - max(below) == 1:
        return None
    if not above and max(codes) == FINE_CODES - 1 or not below and min(codes) == 0:
        return None
    low = max(below) if below else min(codes)
    high = min(above) if above else max(codes)
    if low == high:
        low, high = codes[0], codes[-1]
    slope = (measured[high] - measured[low]) / (high - low)
    if slope <= 0:
        raise ValueError("fine delay does not rise with the code")
    guess = round(low + (target - measured[low]) / slope)
    lower = max(below) + 1 if below else 0
    upper = min(above) - 1 if above else FINE_CODES - 1
    return min(max(guess, lower), upper)


def mean(values):
    return sum(values) / len(values)


def closest(measured, target):
    return min(measured, key=lambda code: (abs(measured[code] - target), code))


# DECKS

def bits_of(band, tap, fine):
    return [(band >> 1) & 1, band & 1, (tap >> 3) & 1, (tap >> 2) & 1, (tap >> 1) & 1, tap & 1,
            (fine >> 5) & 1, (fine >> 4) & 1, (fine >> 3) & 1, (fine >> 2) & 1, (fine >> 1) & 1, fine & 1]


def deck(env, name, codes, stop, ripple_from, probes, step=STEP):
    vdd = float(env["SIGNOFF_VDD"])
    if ripple_from is not None:
        supply = f"vdd vdd 0 sin({vdd} {RIPPLE:.4e} {RIPPLE_FREQUENCY:.4e} {ripple_from:.4e} 0 0)"
    else:
        supply = f"vdd vdd 0 {vdd}"
    lines = [
        "micskew supply bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {LINE}",
        # Runs start from power-up (uic on .tran) because the update flops have no clean operating point.
        ".options method=trap noopiter gminsteps=0",
        supply,
        "vss vss 0 0",
        f"vref src 0 pulse(0 {vdd} {FIRST_EDGE:.3e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        "rref src ref 50",
        "xrx ref rxo vdd vss rx",
        "xline rxo clk_out " + " ".join(f"c_{b}" for b in BITS) + " c_upd vss vdd vss dll_line",
        f"cload clk_out vss {LOAD:.3e}",
    ]

    # CODES
    for bit, level in zip(BITS, bits_of(*codes)):
        lines.append(f"vs_{bit} s_{bit} 0 {level * vdd}")
        lines.append(f"rs_{bit} s_{bit} c_{bit} 50")

    # One strobe: the latches load the codes once and then hold them, as they do while locked.
    lines.append(f"vs_upd s_upd 0 pwl(0 0 {UPD_AT:.3e} 0 {UPD_AT + 20e-12:.3e} {vdd})")
    lines.append("rs_upd s_upd c_upd 50")

    vectors = " ".join(f"v({node})" for node in ["ref", "clk_out"] + list(probes))
    lines += [
        f".tran {step:.3e} {stop:.4e} uic",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {name}.dat {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_log(text):
    line = logcheck.failure(text)
    if line is not None:
        raise BenchError(f"ngspice reported '{line}'")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(env, name, text, columns):
    run_dir = env["SIGNOFF_DIR"]
    with open(os.path.join(run_dir, f"{name}.sp"), "w") as handle:
        handle.write(text)
    before = children_cpu()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, capture_output=True, text=True)
    note(f"cpu {name}: {children_cpu() - before:.0f} s")
    log = result.stdout + result.stderr
    with open(os.path.join(run_dir, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode} in {name}")
    check_log(log)
    path = os.path.join(run_dir, f"{name}.dat")
    if not os.path.exists(path):
        raise BenchError(f"{name} wrote no waveform")
    return lm.read_table(path, columns)


def missing_cells(netlist_text, line_text):
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text + "\n" + line_text, re.M | re.I))
    joined = re.sub(r"\n\s*\+", " ", line_text)
    used = set()
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            used.add(fields[-1])
    return sorted(used - defined)


# RUNS

class Bench:
    def __init__(self, env):
        self.env = env
        self.vdd = float(env["SIGNOFF_VDD"])
        self.runs = 0
        self.settle = SETTLE

    def run(self, name, codes, length, probes, ripple=False):
        """One run from power-up that measures from self.settle for length, with the ripple
        if asked. A run whose latches close too late for SETTLE is taken again from
        LATE_SETTLE, and so is every later run."""
        try:
            return self.attempt(name, codes, length, probes, ripple)
        except LateLatches as late:
            if self.settle == LATE_SETTLE:
                raise
            note(f"{late}; measuring from {LATE_SETTLE * 1e9:.2f} ns from now on")
            self.settle = LATE_SETTLE
            return self.attempt(name, codes, length, probes, ripple)

    def attempt(self, name, codes, length, probes, ripple):
        nodes = ["ref", "clk_out", "xline.tout", "xline.clkt", "xline.clkf"] + list(probes)
        ripple_from = self.settle + (QUIET_EDGES + 1) * PERIOD if ripple else None
        step = RIPPLE_STEP if ripple else STEP
        text = deck(self.env, name, codes, self.settle + length, ripple_from, nodes[2:], step)
        time, columns = simulate(self.env, name, text, len(nodes))
        waves = dict(zip(nodes, columns))
        half = self.vdd / 2
        for clock in ("xline.clkt", "xline.clkf"):
            closes = lm.crossings(time, waves[clock], half, False)
            if not closes or waves[clock][-1] >= half:
                raise BenchError(f"{name}: the code latches on {clock} never closed")
            if closes[-1] > self.settle - PERIOD:
                raise LateLatches(f"{name}: {clock} closed at {closes[-1]:.4e} s, too late for the window")
        return {node: lm.crossings(time, waves[node], half, True) for node in nodes}

    def static(self, codes, probes=()):
        """Edges at fixed codes with a quiet supply: delays, the part after the tap mux, and arrivals."""
        self.runs += 1
        name = f"static{self.runs}"
        periods = STATIC_EDGES + 1 + (PROFILE_PERIODS if probes else 0)
        rises = self.run(name, codes, periods * PERIOD, probes)
        ref = [t for t in rises["ref"] if t >= self.settle]
        pairs = chained_delays(ref, [rises["xline.tout"], rises["clk_out"]], PERIOD)
        mux = chained_delays(ref, [rises["xline.tout"]], PERIOD)
        if len(pairs) < STATIC_EDGES:
            raise BenchError(f"{name}: {len(pairs)} edges reach the output at codes {codes}")
        delays = [delay for _, delay in pairs[:STATIC_EDGES]]
        after_mux = mean(delays) - mean([delay for _, delay in mux[:STATIC_EDGES]])
        arrival = profile_arrivals(ref[0], rises) if probes else {}
        note(f"{name} band {codes[0]} tap {codes[1]} fine {codes[2]}: {mean(delays) * 1e12:.2f} ps")
        return delays, after_mux, arrival

    def ripple(self, codes):
        """Delays of QUIET_EDGES edges on a quiet supply, then of every edge over one ripple period.
        The ripple starts a period after the quiet edges, once the last of them has left the line."""
        quiet_length = QUIET_EDGES * PERIOD
        rises = self.run("ripple", codes, quiet_length + PERIOD + 1 / RIPPLE_FREQUENCY + PERIOD, (),
                         ripple=True)
        start = self.settle + quiet_length + PERIOD
        ref = [t for t in rises["ref"] if t >= self.settle]
        pairs = chained_delays(ref, [rises["xline.tout"], rises["clk_out"]], PERIOD)
        quiet = in_window(pairs, self.settle, quiet_length, PERIOD)
        if len(quiet) != QUIET_EDGES:
            raise BenchError(f"ripple: {len(quiet)} quiet edges where {QUIET_EDGES} were expected")
        return quiet, in_window(pairs, start, 1 / RIPPLE_FREQUENCY, PERIOD)


def profile_arrivals(ref, rises):
    """Arrival of one reference edge at the band inputs and at every tap, stage by stage."""
    def after(at, node):
        index = bisect.bisect_right(rises[node], at)
        if index == len(rises[node]) or rises[node][index] - at >= PERIOD:
            raise BenchError(f"profile: no edge on {node} within a period")
        return rises[node][index]

    arrival = {"rxo": after(ref, "rxo")}
    previous = arrival["rxo"]
    for band in (1, 2, 3):
        node = f"xline.p{SEGMENT * band}"
        arrival[node] = previous = after(previous, node)
    previous = arrival["rxo"]
    for tap in range(TAPS):
        node = f"xline.t{tap}"
        arrival[node] = previous = after(previous, node)
    return arrival


def search(bench, target):
    """Codes for one period of delay: a profile at fine 0, the chosen tap at fine 63, then the fine code."""
    delays, fine_low, arrival = bench.static((0, 0, 0), PROFILE)
    predicted = predicted_delays(delays[0], arrival)
    step = (predicted[(0, TAPS - 1)] - predicted[(0, 0)]) / (TAPS - 1)

    # The fine span is at least 1.5 coarse steps, so aim the tap 0.75 of a step below the target.
    band, tap = choose_position(predicted, target - 0.75 * step)
    delays, fine_high, _ = bench.static((band, tap, FINE_CODES - 1))
    top = mean(delays)
    if abs(top - fine_high + fine_low - predicted[(band, tap)]) > PERIOD / 4:
        raise BenchError("static delay disagrees with the profile by over a quarter period")

    # Code 0 at this tap is known from the two runs, since the fine stage follows the tap mux.
    estimate = {0: top - fine_high + fine_low, FINE_CODES - 1: top}
    measured = {FINE_CODES - 1: top}
    fine = first_fine(estimate[0], top, target)
    while fine not in measured:
        if len(measured) == 5:
            raise BenchError("fine search did not converge")
        delays, _, _ = bench.static((band, tap, fine))
        measured[fine] = estimate[fine] = mean(delays)
        fine = next_fine(estimate, target)
        if fine is None:
            fine = closest(estimate, target)
    fine = closest(measured, target)
    if abs(measured[fine] - target) > TOLERANCE:
        raise BenchError(f"no code within {TOLERANCE * 1e12:.1f} ps of one period: best "
                         f"{measured[fine] * 1e12:.2f} ps at band {band} tap {tap} fine {fine}")
    return (band, tap, fine), measured[fine]


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        fail("missing " + " ".join(missing))
    env = os.environ
    with open(env["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    with open(LINE) as handle:
        absent = missing_cells(netlist, handle.read())
    if absent:
        fail("the cell netlist lacks " + " ".join(absent))

    bench = Bench(env)
    try:
        codes, delay = search(bench, PERIOD)
        quiet, ripple = bench.ripple(codes)
        figures = {
            "sij_pp_ps": supply_jitter(ripple, quiet) * 1e12,
            "ripple_pp_ps": peak_to_peak(ripple) * 1e12,
            "quiet_pp_ps": peak_to_peak(quiet) * 1e12,
            "delay_ps": delay * 1e12,
            "band_used": codes[0],
            "tap_used": codes[1],
            "fine_used": codes[2],
            "static_runs": bench.runs,
        }
    except (BenchError, ValueError) as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
