import math
import os
import re
import statistics
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line
import linemeas as lm

PERIOD = line.PERIOD
SETTLED = 0.1e-12       # largest spread of a held node's edges
TOLERANCE = 1.0e-12     # largest difference of a composed delay from the whole line
REPEAT = 0.1e-12        # fine 0 measured again after the sweep
SEGMENT_GUESS = 140e-12 # ten cells, within half a period of every corner
BAND_MUX_GUESS = 30e-12
CELL_GUESS = 15e-12
PATH_GUESS = 110e-12    # tap to clk_out at fine 0
FINE_LEAD = 210e-12     # fine code change ahead of the first clk_out rise after it
FINE_SLOT = 2           # periods a fine code is held; the last rise is read
TAP_SLOT = 5            # periods a tap select is held in the tap run
LEAD = 3                # periods before the first setting of a part run
BAND_PERIODS = {0: 5, 1: 6, 2: 7, 3: 8}
BAND_CODES = [(0, 0, 0), (1, 8, 63), (2, 15, 0), (3, 15, 63)]
HISTORY_CODES = [(1, 0, 20), (1, 0, 10), (1, 0, 0), (1, 0, 10)]
HISTORY_CAP = 0.5e-12
MISMATCH_SIGMA = 0.025  # V on one fin
MISMATCH_SEEDS = range(1, 11)


def setting(code):
    return line.setting(code)


# TABLE FILE

def write_tables(path, tables):
    """Write the line table file: corner, 64 coarse records, 64 fine records, latency if known."""
    coarse, fine = tables["coarse"], tables["fine"]
    lines = ["# band tap delay from the ref pin to clk_out at fine 0, ps",
             "# fine code delay over fine 0 at band 0 tap 0, ps",
             f"corner {tables['corner']}"]
    for band in range(4):
        for tap in range(16):
            lines.append(f"coarse {band} {tap} {coarse[(band, tap)]:.4f}")
    for code in range(64):
        lines.append(f"fine {code} {fine[code]:.4f}")
    if tables.get("latency") is not None:
        lines.append(f"latency {int(tables['latency'])}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_tables(path):
    """Read the line table file; a missing, repeated or unparsed record raises ValueError."""
    corner, coarse, fine, latency = None, {}, {}, None
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            fields = text.split("#", 1)[0].split()
            if not fields:
                continue
            where = f"{path}:{number}"
            try:
                if fields[0] == "corner" and len(fields) == 2 and corner is None:
                    corner = fields[1]
                elif fields[0] == "coarse" and len(fields) == 4:
                    key = (int(fields[1]), int(fields[2]))
                    if key in coarse or not (0 <= key[0] < 4 and 0 <= key[1] < 16):
                        raise ValueError
                    coarse[key] = float(fields[3])
                elif fields[0] == "fine" and len(fields) == 3:
                    key = int(fields[1])
                    if key in fine or not 0 <= key < 64:
                        raise ValueError
                    fine[key] = float(fields[2])
                elif fields[0] == "latency" and len(fields) == 2 and latency is None:
                    latency = int(fields[1])
                else:
                    raise ValueError
            except ValueError:
                raise ValueError(f"{where}: unparsed line: {text.strip()}") from None
            values = list(coarse.values()) + list(fine.values())
            if values and not math.isfinite(values[-1]):
                raise ValueError(f"{where}: delay is not a number")
    if corner is None:
        raise ValueError(f"{path}: no corner record")
    if len(coarse) != 64 or len(fine) != 64:
        raise ValueError(f"{path}: {len(coarse)} coarse and {len(fine)} fine records, 64 of each needed")
    return {"corner": corner, "coarse": coarse, "fine": fine, "latency": latency}


# HELD TIMING

def held_timing(time, ref, node, vdd, start, stop, falling=False, ref_rising=True):
    """A node's edges in [start, stop) against the reference edge before each, modulo the period:
    median delay, spread, and the narrowest high and low pulses wholly inside the window."""
    half = vdd / 2
    marks = lm.crossings(time, ref, half, ref_rising)
    rises = [t for t in lm.crossings(time, node, half, True) if start <= t < stop]
    falls = [t for t in lm.crossings(time, node, half, False) if start <= t < stop]
    edges = falls if falling else rises
    if not edges:
        raise lm.BenchError("no edge in the window")
    delays = []
    for t in edges:
        before = [m for m in marks if m <= t]
        if not before:
            raise lm.BenchError("edge with no reference edge before it")
        delays.append(lm.unwrap_near(t - before[-1], t - before[-1] if not delays else delays[0], PERIOD))
    widths = lm.pulses(rises, falls)
    high = [w for w, kind in widths if kind == 1]
    low = [w for w, kind in widths if kind == 0]
    return {"delay": statistics.median(delays), "spread": max(delays) - min(delays),
            "count": len(delays), "high": min(high) if high else None, "low": min(low) if low else None}


def settled(timing, name):
    if timing["count"] < 2 or timing["spread"] > SETTLED:
        raise lm.BenchError(f"{name} did not settle ({timing['count']} edges, "
                              f"spread {timing['spread'] * 1e12:.3g} ps)")
    return timing


# BAND RUNS

def band_probes():
    taps = " ".join(f"v(xline.t{k})" for k in range(16))
    return f"v(ref) v(clk_out) v(rxo) v(xline.p10) v(xline.p20) v(xline.p30) {taps}"


def band_read(table, vdd, band, stop):
    """Delays of the segment ends and every tap from the ref pin, unwrapped along the line."""
    time, columns = table
    ref, out, rxo, segments, taps = columns[0], columns[1], columns[2], columns[3:6], columns[6:22]
    start = stop - 2.2 * PERIOD

    def timing(values, name, falling=False):
        return settled(held_timing(time, ref, values, vdd, start, stop, falling), name)

    ends = [timing(rxo, "rxo")["delay"]]
    for k, values in enumerate(segments):
        guess = ends[-1] + SEGMENT_GUESS if k == 0 else 2 * ends[-1] - ends[-2]
        ends.append(lm.unwrap_near(timing(values, f"p{10 * (k + 1)}")["delay"], guess, PERIOD))
    guess = ends[band] + BAND_MUX_GUESS
    tap_delays, highs, lows = [], [], []
    for tap, values in enumerate(taps):
        found = timing(values, f"band {band} tap node {tap}", falling=True)
        guess = lm.unwrap_near(found["delay"], guess, PERIOD)
        tap_delays.append(guess)
        highs.append(found["high"])
        lows.append(found["low"])
        guess += CELL_GUESS
    output = timing(out, "clk_out")
    return {"taps": tap_delays, "high": highs, "low": lows, "out": output, "rxo": ends[0],
            "cell": tap_delays[1] - tap_delays[0], "ends": ends}


# PART DECKS

def part_header(env, title, inverted):
    vdd = float(env["SIGNOFF_VDD"])
    low, high = (vdd, 0) if inverted else (0, vdd)
    return vdd, [
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".options method=trap",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vref src 0 pulse({low} {high} 50p {line.EDGE:.3e} {line.EDGE:.3e} {PERIOD / 2 - line.EDGE:.4e} {PERIOD:.4e})",
        "rref src ref 50",
        "xrx ref rxo vdd vss rx",
    ]


def part_tail(name, stop, step, probes):
    return [
        f".save {probes}",
        f".tran {step * 1e12:g}p {stop:.5e} uic",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {name}.dat {probes}",
        ".endc",
        ".end",
    ]


def tap_times():
    return [(LEAD + TAP_SLOT * tap) * PERIOD + 50e-12 for tap in range(16)]


def tap_deck(env, step=line.STEP):
    """Tapped section, tap mux, fine stage at fine 0 and out_buf, with the selects stepped through every tap."""
    vdd, lines = part_header(env, "micskew line tap run", False)
    # band 0 through the band mux, so tap 0 has the edge it has in the line
    lines += ["xband rxo vss vss vss vss vss t0 vdd vdd vss vss open holdb vdd vss band_mux"]
    lines += [f"xs{k} t{k - 1} t{k} vdd vss coarse_cell" for k in range(1, 16)]
    lines += ["xs16 t15 tend vdd vss coarse_cell",
              "xtap " + " ".join(f"t{k}" for k in range(16)) + " s0 s1 s2 s3 tout s0b s1b s2b s3b vdd vss tap_mux",
              "xfine tout fout vss vss vss vss vss vss vss vss vss vss vdd vss fine_stage",
              "xbuf fout clk_out vdd vss out_buf",
              "cload clk_out vss 20f"]
    times = tap_times()
    for bit in range(4):
        level = 0
        points = [(0.0, 0.0)]
        for tap, at in enumerate(times[1:], 1):
            new = (tap >> bit) & 1
            if new != level:
                points += [(at, level * vdd), (at + line.CODE_EDGE, new * vdd)]
                level = new
        inverse = [(t, vdd - v) for t, v in points]
        lines.append(f"vsel{bit} s{bit} 0 pwl({line.pwl(points)})")
        lines.append(f"vselb{bit} s{bit}b 0 pwl({line.pwl(inverse)})")
    # the last select is read up to 60 ps past its slot, like every other
    stop = times[-1] + (TAP_SLOT + 0.5) * PERIOD
    probes = "v(src) v(clk_out) " + " ".join(f"v(t{k})" for k in range(16))
    return "\n".join(lines + part_tail("taps", stop, step, probes)) + "\n", stop


def tap_read(table, vdd):
    """At every select: each tap node's delay and pulses, and the selected node to clk_out delay and pulses."""
    time, columns = table
    source, out, nodes = columns[0], columns[1], columns[2:18]
    times = tap_times() + [tap_times()[-1] + TAP_SLOT * PERIOD]
    result = {"path": [], "out_high": [], "out_low": [], "node": [], "node_high": [], "node_low": []}
    for tap in range(16):
        # A select change moves the tap nodes for up to three periods at ss (the mux nodes settle and
        # the disturbed edges travel down the section), so the nodes are read after that and clk_out
        # from edges that left them then.
        begin = times[tap] + 3 * PERIOD
        start, stop = begin + 0.6 * PERIOD, times[tap + 1] + 60e-12
        found = []
        for k, values in enumerate(nodes):
            timing = held_timing(time, source, values, vdd, begin, times[tap + 1], True)
            if k == tap or tap in {code[1] for code in BAND_CODES}:
                settled(timing, f"tap run node {k} at tap {tap}")
            found.append(timing)
        output = held_timing(time, source, out, vdd, start, stop)
        if output["high"] is None or output["low"] is None:
            raise lm.BenchError(f"tap run: too few clk_out edges at tap {tap}")
        result["path"].append(lm.unwrap_near(output["delay"] - found[tap]["delay"], PATH_GUESS, PERIOD))
        result["out_high"].append(output["high"])
        result["out_low"].append(output["low"])
        result["node"].append([f["delay"] for f in found])
        result["node_high"].append([f["high"] for f in found])
        result["node_low"].append([f["low"] for f in found])
    return result


def fine_times(phase):
    codes = list(range(64)) + [0]
    return codes, [(LEAD + FINE_SLOT * k) * PERIOD + 50e-12 + phase for k in range(len(codes))]


def fine_phase(source_delay):
    """Offset of every fine code change from a reference edge, FINE_LEAD ahead of the clk_out rise."""
    return (source_delay - FINE_LEAD) % PERIOD


def fine_source_delay(band, taps):
    """The fine run's reference to clk_out delay: rx and one cell from band 0, tap 0 to clk_out from the tap run."""
    return band["rxo"] + band["cell"] + taps["path"][0]


def fine_deck(env, phase, step=line.STEP):
    """The tap mux output inverter, fine stage, decode, transparent fine latches and out_buf, one fine code a slot."""
    # This deck has no band mux, so its reference falls where the line's rises and the mux
    # input falls on it as tap 0 does in the line.
    vdd, lines = part_header(env, "micskew line fine run", True)
    # the output inverter of tap_mux (4 fins each), driven by a section cell
    lines += ["xdrive rxo t0 vdd vss coarse_cell",
              "xload t0 tl vdd vss coarse_cell",
              "Nmp tout t0 vdd vdd pmos_lvt nfin=4",
              "Nmn tout t0 vss vss nmos_lvt nfin=4",
              "xfine tout fout th0 th1 th2 th3 th4 th5 th6 fq0 fq1 fq2 vdd vss fine_stage",
              "xdec fqb5 fqb4 fqb3 th0 th1 th2 th3 th4 th5 th6 vdd vss fine_decode",
              "xbuf fout clk_out vdd vss out_buf",
              "cload clk_out vss 20f"]
    codes, times = fine_times(phase)
    for bit in range(6):
        level = 0
        points = [(0.0, 0.0)]
        for code, at in zip(codes[1:], times[1:]):
            new = (code >> bit) & 1
            if new != level:
                points += [(at, level * vdd), (at + line.CODE_EDGE, new * vdd)]
                level = new
        lines += [f"vf{bit} sf{bit} 0 pwl({line.pwl(points)})",
                  f"rf{bit} sf{bit} f{bit} 50",
                  f"xl{bit} f{bit} vdd fq{bit} fqb{bit} vdd vss code_latch"]
    stop = times[-1] + FINE_SLOT * PERIOD
    probes = "v(src) v(clk_out)"
    return "\n".join(lines + part_tail("fine", stop, step, probes)) + "\n", stop


def fine_read(table, vdd, phase):
    """Delay of every fine code over fine 0, from the last clk_out rise of each code's slot."""
    time, (source, out) = table
    codes, times = fine_times(phase)
    rises = lm.crossings(time, out, vdd / 2, True)
    marks = lm.crossings(time, source, vdd / 2, False)
    delays = []
    for code, at in zip(codes, times):
        expected = at + FINE_LEAD + (FINE_SLOT - 1) * PERIOD
        found = [t for t in rises if expected - 0.35 * PERIOD <= t < expected + 0.25 * PERIOD]
        if len(found) != 1:
            raise lm.BenchError(f"fine run: {len(found)} clk_out rises read for fine {code} in slot {len(delays)}")
        mark = max((m for m in marks if m <= found[0]), default=None)
        if mark is None:
            raise lm.BenchError("fine run: clk_out rise with no reference edge before it")
        delays.append(found[0] - mark)
    base = delays[0]
    fine = [lm.unwrap_near(d - base, 0.0, PERIOD) for d in delays[:64]]
    again = lm.unwrap_near(delays[64] - base, 0.0, PERIOD)
    if abs(again) > REPEAT:
        raise lm.BenchError(f"fine run: fine 0 moved {again * 1e12:.3g} ps over the sweep")
    return fine


# COMPOSITION

def compose(bands, taps, held=tuple(code[1] for code in BAND_CODES)):
    """Delay of every band and tap at fine 0, and the settings whose held output has a runt.

    A band run sees its taps with its own select held, so each tap is moved by what the tap run
    shows between that select and its own."""
    coarse, runts = {}, set()
    for band, run in enumerate(bands):
        fixed = held[band]
        for tap in range(16):
            move = lm.unwrap_near(taps["node"][tap][tap] - taps["node"][fixed][tap], 0.0, PERIOD)
            coarse[(band, tap)] = run["taps"][tap] + move + taps["path"][tap]
            pulses = (run["high"][tap], run["low"][tap], taps["node_high"][fixed][tap], taps["node_low"][fixed][tap])
            if None in pulses:
                runts.add((band, tap))
                continue
            low = pulses[0] - pulses[2] + taps["out_low"][tap]
            high = pulses[1] - pulses[3] + taps["out_high"][tap]
            if min(low, high) < 0.4 * PERIOD:
                runts.add((band, tap))
    return coarse, runts


def composed(coarse, fine, code):
    band, tap, code_fine = code
    return coarse[(band, tap)] + fine[code_fine]


def agreement(coarse, fine, measured):
    """Worst difference of the composed delays from the whole-line delays, each unwrapped near its composition."""
    if not measured:
        raise lm.BenchError("no whole-line delay to check the composition against")
    worst, where = 0.0, None
    for code, delay in measured.items():
        expected = composed(coarse, fine, code)
        error = lm.unwrap_near(delay, expected, PERIOD) - expected
        if where is None or abs(error) > abs(worst):
            worst, where = error, code
    return worst, where


def lock_code(coarse, fine, runts, period=PERIOD):
    """Band, tap and fine code that lock the first period: taps 3 to 12, fine 8 to 55, fine nearest 32."""
    best = None
    for (band, tap), base in sorted(coarse.items()):
        if not 3 <= tap <= 12 or (band, tap) in runts:
            continue
        code = min(range(8, 56), key=lambda f: abs(base + fine[f] - period))
        if abs(base + fine[code] - period) > max(abs(b - a) for a, b in zip(fine, fine[1:])):
            continue
        if best is None or abs(code - 32) < abs(best[2] - 32):
            best = (band, tap, code)
    return best


def sweep_delays(coarse, fine, runts):
    """The held settings in the form the figures take: every band and tap at fine 0, every fine code at band 0 tap 0."""
    delays = {(band, tap, 0): value for (band, tap), value in coarse.items() if (band, tap) not in runts}
    if (0, 0) not in runts:
        delays.update({(0, 0, f): coarse[(0, 0)] + fine[f] for f in range(64)})
    return delays


# HISTORY

def history_times():
    return line.update_times(len(HISTORY_CODES), PERIOD, 0.0, first=1)


def history_diff(applied, records, target=(1, 0, 10)):
    """Settled delay of target reached from above less that reached from below, and every slot's delay."""
    slots = {}
    for k, delay, near in records:
        if not near:
            slots.setdefault(k, []).append(delay)
    reached, delays = {}, {}
    for k, code in enumerate(applied):
        if k not in slots:
            continue
        value = lm.circular_median(slots[k], PERIOD)
        delays.setdefault(code, value)
        if code == target and k > 0 and applied[k - 1] != target:
            reached["above" if applied[k - 1] > target else "below"] = value
    if set(reached) != {"above", "below"}:
        raise lm.BenchError(f"no settled delay at {setting(target)} from "
                              + " and ".join(sorted({"above", "below"} - set(reached))))
    return lm.unwrap_near(reached["above"], reached["below"], PERIOD) - reached["below"], delays


# MISMATCH

def subckts(text):
    """Every .subckt in a netlist by name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        found[match.group(1)] = match.group(0)
    return found


def mismatched(cell_text, name, rng):
    """A cell renamed, with delvtrand drawn for every device (MISMATCH_SIGMA over root nfin)."""
    lines = cell_text.splitlines()
    head = lines[0].split()
    lines[0] = " ".join([head[0], name] + head[2:])
    for index, text in enumerate(lines):
        if text[:1] in "Nn":
            match = re.search(r"\bnfin=(\d+)", text)
            if not match:
                raise lm.BenchError(f"device without nfin: {text}")
            lines[index] = f"{text} delvtrand={rng.normal(0.0, MISMATCH_SIGMA / math.sqrt(int(match.group(1)))):.6f}"
    return "\n".join(lines)


def mismatched_line(line_text, cells, seed):
    """dll_line with every leaf instance given its own copy of its cell and its own draws."""
    rng = np.random.default_rng(seed)
    joined = re.sub(r"\n\+", " ", line_text)
    copies, body = [], []
    for text in joined.splitlines():
        fields = text.split()
        if fields and fields[0][:1] in "xX":
            cell = fields[-1]
            if cell not in cells:
                raise lm.BenchError(f"no cell {cell} in the netlist for {fields[0]}")
            copy = f"{cell}_{fields[0]}"
            copies.append(mismatched(cells[cell], copy, rng))
            text = " ".join(fields[:-1] + [copy])
        body.append(text)
    if not copies:
        raise lm.BenchError("no cell instance in dll_line")
    return "\n".join(copies + body) + "\n"


def mismatch_figures(runs, lock_tap):
    """Coarse step spread over band 0, hand-off error of k taken at the lock tap and used at the next, duty."""
    steps, handoffs, worst, duties = [], [], 0.0, []
    for run in runs:
        taps = run["taps"]
        step = [b - a for a, b in zip(taps, taps[1:])]
        steps += step
        handoffs.append(step[lock_tap] - step[lock_tap - 1])
        worst = max(worst, max(abs(b - a) for a, b in zip(step, step[1:])))
        duties.append(100 * run["out"]["high"] / PERIOD)
    return {"step_mean_ps": statistics.mean(steps) * 1e12, "step_sigma_ps": statistics.stdev(steps) * 1e12,
            "step_min_ps": min(steps) * 1e12, "step_max_ps": max(steps) * 1e12,
            "handoff_sigma_ps": statistics.stdev(handoffs) * 1e12,
            "handoff_worst_ps": max(abs(h) for h in handoffs) * 1e12,
            "handoff_any_tap_worst_ps": worst * 1e12,
            "duty_min_pct": min(duties), "duty_max_pct": max(duties)}


def mismatch_main(env, tables_path):
    """Ten seeds of the whole line held at the lock codes of a nominal table file."""
    vdd = float(env["SIGNOFF_VDD"])
    tables = read_tables(tables_path)
    coarse = {k: v * 1e-12 for k, v in tables["coarse"].items()}
    fine = [tables["fine"][f] * 1e-12 for f in range(64)]
    lock = lock_code(coarse, fine, set())
    if lock is None or lock[0] != 0:
        raise lm.BenchError(f"the table's lock codes are not in band 0: {lock}")
    with open(env["SIGNOFF_NETLIST"]) as handle:
        cells = subckts(handle.read())
    with open(os.path.join(line.ROOT, "spice", "dll_line.sp")) as handle:
        line_text = handle.read()
    runs = []
    stop = 50e-12 + BAND_PERIODS[0] * PERIOD
    for seed in MISMATCH_SEEDS:
        path = os.path.join(env["SIGNOFF_DIR"], f"dll_line_seed{seed}.sp")
        with open(path, "w") as handle:
            handle.write(mismatched_line(line_text, cells, seed))
        name = f"seed{seed}"
        text = line.deck(env, name, [lock], [], stop, probes=band_probes(), held=True, line_file=path)
        run = band_read(line.simulate(env, name, text, stop, 22), vdd, 0, stop)
        runs.append(run)
        print(f"seed {seed}: steps {', '.join(f'{(b - a) * 1e12:.2f}' for a, b in zip(run['taps'], run['taps'][1:]))} ps, "
              f"duty {100 * run['out']['high'] / PERIOD:.2f}%")
    print(f"lock codes {setting(lock)}, {len(runs)} seeds")
    for name, value in mismatch_figures(runs, lock[1]).items():
        print(f"{name} = {value:.4g}")
