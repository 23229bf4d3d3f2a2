import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import linemeas as lm
import logcheck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 250e-12        # 4 GHz
EDGE = 15e-12
CODE_EDGE = 20e-12
SKEW = 5e-12            # each code bit settles this much after the one before
STROBE_AT = 1.2         # upd rises this many periods after the codes change
SLOT = 3.5              # periods between code changes
BEFORE = 100e-12        # edges leaving the mux this close to a latch opening see a change
AFTER = PERIOD          # at ss the edge 48 to 91 ps after an opening still carries the old tap
# The step cap comes from one comparison with a 0.5 ps run at tt, made with LINE_STEP_CAP=0.5e-12.
STEP = float(os.environ.get("LINE_STEP_CAP", "1e-12"))
PROBES = "v(ref) v(clk_out) v(xline.tout) v(xline.clkf) v(xline.clkt)"
BITS = ["band1", "band0", "tap3", "tap2", "tap1", "tap0",
        "fine5", "fine4", "fine3", "fine2", "fine1", "fine0"]
LATCH_CELLS = ("code_latch", "sel_latch", "rst_latch", "set_latch")


BenchError = lm.BenchError


# SCHEDULES

def update_times(count, period, shift, first=4, slot=SLOT):
    """Code change times, one slot apart plus shift (a number, or one a slot), and the stop time."""
    shifts = shift if isinstance(shift, (list, tuple)) else [shift] * count
    if len(shifts) != count:
        raise ValueError(f"{len(shifts)} slot shifts for {count} updates")
    times, t = [], first * period
    for extra in shifts:
        times.append(t)
        t += slot * period + extra
    return times, t + 2 * period


# SHORT LINE

def short_line(text):
    """dll_line without the segment cells past p12, their dummies and the band 2 and 3 buffers, with band
    inputs 2 and 3 held low. A code at band 0 or 1 passes none of them, and p10 keeps two cells of load."""
    dropped = {f"xc{k}" for k in range(13, 31)} | {f"xd{k}" for k in range(13, 31)} | {"xbb2", "xbb3"}
    dropped |= {f"cw_pd{k}" for k in range(13, 31)} | {"cw_bb2", "cw_bb3"}
    kept, found = [], set()
    for row in re.sub(r"\n\+", " ", text).splitlines():
        fields = row.split()
        name = fields[0].lower() if fields else ""
        if name in dropped:
            found.add(name)
            continue
        if name == "xband":
            if fields[3:5] != ["bb2", "bb3"]:
                raise BenchError("band mux inputs 2 and 3 are not bb2 and bb3 in dll_line")
            row = " ".join(fields[:3] + ["vss", "vss"] + fields[5:])
            found.add(name)
        kept.append(row)
    for name in ("xc13", "xc30", "xbb2", "xbb3", "xband"):
        if name not in found:
            raise BenchError(f"no {name} in dll_line")
    gone = re.compile(r"^(p(1[3-9]|2\d|30)|pd(1[3-9]|2\d|30)|bb[23])$")
    for row in kept:
        if row.split()[:1] and not row.startswith("*") and any(gone.match(net) for net in row.split()[1:]):
            raise BenchError(f"short line still reaches a dropped net: {row}")
    return "\n".join(kept) + "\n"


def short_line_file(env):
    """The short line in the run folder, for runs that hold bands 0 and 1 only."""
    with open(os.path.join(ROOT, "spice", "dll_line.sp")) as handle:
        text = short_line(handle.read())
    path = os.path.join(env["SIGNOFF_DIR"], "dll_line_short.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


# DECK

def bits_of(code):
    band, tap, fine = code
    return [(band >> 1) & 1, band & 1, (tap >> 3) & 1, (tap >> 2) & 1, (tap >> 1) & 1, tap & 1,
            (fine >> 5) & 1, (fine >> 4) & 1, (fine >> 3) & 1, (fine >> 2) & 1, (fine >> 1) & 1, fine & 1]


def pwl(points):
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def latches(path=None):
    """Every code latch of dll_line as name, d net, q net and qb net, in netlist order."""
    with open(path or os.path.join(ROOT, "spice", "dll_line.sp")) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    found = []
    for row in text.splitlines():
        fields = row.split()
        if len(fields) > 5 and fields[0][:1].lower() == "x" and fields[-1] in LATCH_CELLS:
            found.append((fields[0].lower(), fields[1], fields[-5], fields[-4]))
    if not found:
        raise BenchError("no code latch in dll_line")
    return found


def net_level(net, code, select=True):
    """Logic level of a latch input net when the line holds code: a code pin, a fine bit (f, fq),
    a thermometer line of fine >> 3 before or after the early latches (tc, th; t3 is fine5), or a
    row (e) or column (c) decode of the tap, each with a b before or after its index for the
    complement. Tap t sits in row t & 3 and column t >> 2. With select False every row and
    column decode is off, which leaves every row and column enable off."""
    band, tap, fine = code
    pins = dict(zip(BITS, bits_of(code)))
    if net in pins:
        return pins[net]
    match = re.fullmatch(r"(fq|f|tc|th|e|c)(b?)(\d)(b?)", net)
    if not match or (match.group(2) and match.group(4)):
        raise BenchError(f"no preset level for the latch input {net}")
    kind, index, inverse = match.group(1), int(match.group(3)), bool(match.group(2) or match.group(4))
    if kind in ("f", "fq"):
        level = (fine >> index) & 1
    elif kind in ("tc", "th"):
        level = int((fine >> 3) > index)
    elif kind == "e":
        level = select and (tap & 3) == index
    else:
        level = select and (tap >> 2) == index
    return int(bool(level) != inverse)


def preset(code, vdd, select=True, path=None):
    """Initial conditions that start every code latch of dll_line holding code: its storage node
    and both outputs. With select False every row and column enable starts off instead.

    Row 0's latches store complements (en0b, k00b), which their inputs e0b and c0b carry."""
    return [f".ic v(xline.{name}.s)={level * vdd:g} v(xline.{q})={level * vdd:g} v(xline.{qb})={(1 - level) * vdd:g}"
            for name, d, q, qb in latches(path) for level in [net_level(d, code, select)]]


def deck(env, name, codes, times, stop, probes=PROBES, step=STEP, held=False, line_file=None,
         strobe_at=STROBE_AT, first_strobe=True, strobe_width=None, period=PERIOD, reset=None):
    """A run of the line with codes[k] presented from times[k]. With reset, rst stands high from
    the start until reset and every row and column enable starts off; otherwise rst is tied to vss."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        f"micskew line bench {name}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {line_file or os.path.join(ROOT, 'spice', 'dll_line.sp')}",
        ".options method=trap",
        ".options klu",
        # keeping only the probes saves memory and time, and leaves every time point as it was
        f".save {probes}",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vref src 0 pulse(0 {vdd} 50p {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
        "rref src ref 50",
        "xrx ref rxo vdd vss rx",
        "xline rxo clk_out " + " ".join(f"c_{b}" for b in BITS) + f" c_upd {'vss' if reset is None else 'c_rst'} "
        "vdd vss dll_line",
        "cload clk_out vss 20f",
    ]
    if reset is not None:
        lines += [f"vs_rst s_rst 0 pwl({pwl([(0.0, vdd), (reset, vdd), (reset + CODE_EDGE, 0.0)])})",
                  "rs_rst s_rst c_rst 50"]

    # CODE SOURCES
    for index, bit in enumerate(BITS):
        level = bits_of(codes[0])[index] * vdd
        points = [(0.0, level)]
        for at, code in zip(times[1:], codes[1:]):
            new = bits_of(code)[index] * vdd
            if new != level:
                begin = at + index * SKEW
                points += [(begin, level), (begin + CODE_EDGE, new)]
                level = new
        lines.append(f"vs_{bit} s_{bit} 0 pwl({pwl(points)})")
        lines.append(f"rs_{bit} s_{bit} c_{bit} 50")

    # STROBE
    # A held run starts with its first code in the latches, so its first slot may go without upd.
    # strobe_at and strobe_width may give one value a slot, and a width of None holds upd to the next change.
    rises = strobe_at if isinstance(strobe_at, (list, tuple)) else [strobe_at] * len(times)
    widths = strobe_width if isinstance(strobe_width, (list, tuple)) else [strobe_width] * len(times)
    if len(rises) != len(times) or len(widths) != len(times):
        raise ValueError(f"{len(rises)} strobe times and {len(widths)} widths for {len(times)} slots")
    points = [(0.0, 0.0)]
    for k, at in enumerate(times):
        if k == 0 and not first_strobe:
            continue
        rise = at + rises[k] * period
        end = times[k + 1] if k + 1 < len(times) else stop
        if widths[k] is not None:
            end = min(end, rise + widths[k])
        points += [(rise, 0.0), (rise + CODE_EDGE, vdd), (end, vdd), (end + CODE_EDGE, 0.0)]
    lines.append(f"vs_upd s_upd 0 pwl({pwl(points)})")
    lines.append("rs_upd s_upd c_upd 50")

    # The TSPC flops leave dynamic nodes floating at DC, where the operating point does not
    # converge, so the run starts from zero and the first slots let the line settle.
    if held:
        lines += preset(codes[0], vdd, select=reset is None)
    lines += deck_tail(name, stop, step, probes)
    return "\n".join(lines) + "\n"


def deck_tail(name, stop, step, probes):
    return [
        f".tran {step * 1e12:g}p {stop:.5e} uic",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {name}.dat {probes}",
        ".endc",
        ".end",
    ]


def simulate(env, name, text, stop, columns=5):
    folder = env["SIGNOFF_DIR"]
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"line bench: run {name} took {seconds:.1f} CPU seconds for {stop * 1e9:.2f} ns", file=sys.stderr)
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()
    if code != 0:
        raise BenchError(f"ngspice exit {code} in {name}")
    failure = logcheck.failure(text)
    if failure is not None:
        raise BenchError(f"ngspice reported '{failure}' in {name}")
    table = lm.read_table(os.path.join(folder, f"{name}.dat"), columns)
    if table[0][-1] < stop - 1e-12:
        raise BenchError(f"ngspice stopped {name} at {table[0][-1]:.4e} s of {stop:.4e} s")
    return table


# MEASUREMENT

def edges(table, vdd, codes, times, start=None, falling=False, period=PERIOD):
    """Output edges with delay modulo the period and the code each one carries or straddles, the
    rising edges or with falling the falling ones. Latch openings before start (by default the
    first slot) are power-up pulses and are dropped. The table holds ref, clk_out, tout, clkf and
    clkt, and may go on with more latch clocks (clkr), which open the latches as well."""
    time, (ref, out, tout, clkf, clkt, *more) = table
    half = vdd / 2
    ref_rise = lm.crossings(time, ref, half, True)
    out_rise = lm.crossings(time, out, half, not falling)
    out_fall = lm.crossings(time, out, half, falling)
    mux_rise = lm.crossings(time, tout, half, not falling)
    latch_clocks = [clkf, clkt] + more
    opens = lm.merge([t for clock in latch_clocks for t in lm.crossings(time, clock, half, True)], period / 4)
    clocks = [(lm.crossings(time, clock, half, True), lm.crossings(time, clock, half, False)) for clock in latch_clocks]
    first = times[0] if start is None else start
    opens = [t for t in opens if t > first]
    if not opens or len(opens) < len(codes) // 2:
        raise BenchError(f"only {len(opens)} latch openings for {len(codes)} updates")

    applied = []
    for at in opens:
        index = sum(1 for t in times if t <= at) - 1
        changed = index > 0 and codes[index] != codes[index - 1]
        if changed and at - times[index] < len(BITS) * SKEW + CODE_EDGE:
            raise BenchError(f"latches opened at {at:.4e} while the codes were changing")
        # short slots leave little room after an opening, so a window still open when the next
        # code starts to change fails the run instead of loading that code early
        later = [t for t, code in zip(times[index + 1:], codes[index + 1:]) if code != codes[index]]
        if later and window_end(clocks, at, period) >= later[0]:
            raise BenchError(f"latches opened at {at:.4e} were still open when the codes changed at {later[0]:.4e}")
        applied.append(codes[index])

    # Every rising edge is kept for the transition error, but only steady edges set the delay of a
    # code: away from the openings that change it and from the pulse that a band hold stretches.
    # A code is spoiled when one of its steady edges borders a runt, because at ss the few full
    # pulses left at such a setting come right after a change or a hold and lie 3 to 15 ps off.
    after = AFTER * period / PERIOD
    full = set(lm.drop_runts(out_rise, out_fall, period))
    clean = set(lm.drop_runts(out_rise, out_fall, period, longest=period))
    records, spoiled = [], set()
    for t_out in (t for t in out_rise if t > opens[0] + period):
        mux = max((m for m in mux_rise if m < t_out), default=None)
        ref_edge = max((r for r in ref_rise if r < t_out), default=None)
        if mux is None or ref_edge is None:
            raise BenchError("output edge with no reference or mux edge before it")
        k = sum(1 for at in opens if at <= mux) - 1
        if k < 0:
            continue
        # an opening that applies the code already held changes nothing
        near = (k + 1 < len(opens) and applied[k + 1] != applied[k] and opens[k + 1] - mux < BEFORE) or \
            ((k == 0 or applied[k] != applied[k - 1]) and mux - opens[k] < after)
        if not near and t_out not in full:
            spoiled.add(applied[k])
        records.append((k, t_out - ref_edge, near or t_out not in clean))
    runts = lm.runts([t for t in out_rise if t > opens[0]], [t for t in out_fall if t > opens[0]], period)
    return applied, records, runts, spoiled


def window_end(clocks, at, period):
    """When the last latch clock that rose with the opening at at falls again, or infinity."""
    end = -math.inf
    for rises, falls in clocks:
        if any(abs(t - at) < period / 4 for t in rises):
            end = max(end, min((t for t in falls if t > at), default=math.inf))
    return end


def code_delays(applied, records, spoiled=(), period=PERIOD):
    """Median delay of every code but the spoiled ones, over the edges that are not marked."""
    by_code = {}
    for k, delay, near in records:
        if not near and applied[k] not in spoiled:
            by_code.setdefault(applied[k], []).append(delay)
    return {code: lm.circular_median(values, period) for code, values in by_code.items()}


def setting(code):
    band, tap, fine = code
    return f"band {band} tap {tap} fine {fine}"


def sweep_figures(delays):
    """Figures of the static sweep, and a note for each figure that unsettled settings leave open."""
    if (0, 0, 0) not in delays:
        raise BenchError("no settled delay at band 0 tap 0 fine 0, which anchors every delay")
    garbled = [c for c, v in delays.items() if not isinstance(v, float) or not math.isfinite(v)]
    if garbled:
        raise BenchError(f"garbled delay for {setting(garbled[0])}")

    figures, notes = {}, []

    def open_codes(name, codes):
        absent = [c for c in codes if c not in delays]
        if absent:
            notes.append(f"{name} not printed: no settled delay at " + ", ".join(setting(c) for c in absent))
        return absent

    # RAMPS
    base = delays[(0, 0, 0)]
    taps = lm.unwrap_gaps([delays.get((0, t, 0)) for t in range(16)], PERIOD, base)
    fine = lm.unwrap_gaps([delays.get((0, 0, f)) for f in range(64)], PERIOD, base)
    measured = [(t, d) for t, d in enumerate(taps) if d is not None]
    step = (measured[-1][1] - base) / measured[-1][0] if len(measured) > 1 else None

    # BAND ENDS
    # Segment cells are faster than section cells, so each band start is placed from the one below
    # it and each band end from its own start, never from band 0 across 30 cells.
    starts, ends = [taps[0]], [taps[15]]
    if step is not None:
        guess = base
        for band in (1, 2, 3):
            guess += 10 * step
            low, high = delays.get((band, 0, 0)), delays.get((band, 15, 0))
            if low is not None:
                guess = lm.unwrap_near(low, guess, PERIOD)
            starts.append(None if low is None else guess)
            ends.append(None if high is None else lm.unwrap_near(high, guess + 15 * step, PERIOD))

    # COARSE FIGURES
    ramp = [(0, t, 0) for t in range(16)]
    band_codes = [(b, t, 0) for b in (1, 2, 3) for t in (0, 15)]
    if step is None:
        notes.append("coarse_reversals and span_ps not printed: fewer than two band 0 taps have a settled delay")
    else:
        # a setting with no settled delay counts as a reversal, and the next one is compared with the last measured
        absent = [c for c in ramp + band_codes if c not in delays]
        figures["coarse_reversals"] = len(absent) + sum(
            lm.reversals([d for d in chain if d is not None]) for chain in (taps, starts, ends))
    fine_span = None if fine[63] is None else fine[63] - fine[0]
    if step is not None and not open_codes("span_ps", [(3, 15, 0), (0, 0, 63)]):
        figures["span_ps"] = (ends[3] + fine_span - taps[0]) * 1e12
    if not open_codes("band_overlap_steps", [(0, 15, 0)] + band_codes[:-1]):
        figures["band_overlap_steps"] = lm.band_overlap(list(zip(starts, ends)), (taps[15] - taps[0]) / 15)

    # FINE FIGURES
    figures["fine_reversals"] = fine.count(None) + lm.reversals([d for d in fine if d is not None])
    if not open_codes("fine_step_max_ps", [(0, 0, f) for f in range(64)]):
        figures["fine_step_max_ps"] = lm.max_step(fine) * 1e12
    if not open_codes("fine_span_steps", ramp + [(0, 0, 63)]):
        figures["fine_span_steps"] = fine_span / max(b - a for a, b in zip(taps, taps[1:]))
    if not open_codes("start_delay_ps", [(0, 0, 32)]):
        figures["start_delay_ps"] = fine[32] * 1e12
    return figures, notes


def transition_error(delays, applied, records, period=PERIOD, keep=None):
    """Worst edge outside the delays of the codes on either side of the opening it follows or precedes.
    With keep, an edge beside a change that keep refuses is judged against the other changes beside
    it alone, and not at all when there are none."""
    worst, unsettled = 0.0, set()
    for k, delay, _ in records:
        pairs = [(applied[j], applied[j + 1]) for j in (k - 1, k) if 0 <= j and j + 1 < len(applied)]
        if keep is not None and not all(keep(old, new) for old, new in pairs if old != new):
            pairs = [(old, new) for old, new in pairs if old != new and keep(old, new)]
        errors = []
        for old, new in pairs:
            if old not in delays or new not in delays:
                unsettled.update(c for c in (old, new) if c not in delays)
                continue
            d_old = delays[old]
            d_new = lm.unwrap_near(delays[new], d_old, period)
            # a band change moves the delay by up to half a period, so the edge is placed near the middle
            errors.append(lm.outside(lm.unwrap_near(delay, (d_old + d_new) / 2, period), d_old, d_new))
        if errors:
            worst = max(worst, min(errors))
    if unsettled:
        # an edge that cannot be judged must not leave a smaller worst case behind
        raise BenchError(f"no settled delay at {', '.join(setting(c) for c in sorted(unsettled))} "
                         f"(the edges that could be judged reach {worst * 1e12:.3g} ps)")
    return worst


ORDER = ["span_ps", "band_overlap_steps", "coarse_reversals", "fine_step_max_ps", "fine_reversals",
         "fine_span_steps", "runt_pulses", "transition_error_ps", "falling_error_ps", "start_delay_ps", "history_diff_ps",
         "fixed_delay_ps", "duty_pct", "row_start_margin_ps", "row_end_margin_ps", "late_margin_ps"]


def report(figures, notes, bench="line"):
    for name in ORDER:
        if name in figures:
            print(f"{name} = {figures[name]:.4g}")
    for note in notes:
        print(f"{bench} bench: {note}", file=sys.stderr)


def environment(bench):
    """The signoff environment, or None after saying what is missing or why the bench does not run."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        print(f"{bench} bench failed: missing " + " ".join(missing), file=sys.stderr)
        return None
    return os.environ


def held_run(env, name, code, stop, probes, columns, step=STEP):
    text = deck(env, name, [code], [], stop, probes=probes, step=step, held=True)
    return simulate(env, name, text, stop, columns)


def history_run(env, cap, probes=PROBES, line_file=None):
    """The history codes through the latches at one step cap: the difference, the delay of each code and the table."""
    import line_static as ls
    vdd = float(env["SIGNOFF_VDD"])
    name = f"history_{cap * 1e12:g}ps"
    times, stop = ls.history_times()
    text = deck(env, name, ls.HISTORY_CODES, times, stop, probes=probes, step=cap, held=True, line_file=line_file,
                strobe_at=ls.HISTORY_STROBE, first_strobe=False, strobe_width=ls.HISTORY_STROBE_WIDTH)
    time, values = simulate(env, name, text, stop, len(probes.split()))
    applied, records, _, spoiled = edges((time, values[:5]), vdd, ls.HISTORY_CODES, times,
                                         start=times[1] + ls.HISTORY_STROBE * PERIOD)
    if spoiled:
        raise BenchError(f"runt beside a held edge of {', '.join(setting(c) for c in sorted(spoiled))} in {name}")
    diff, delays = ls.history_diff(applied, records, ls.HISTORY_CODES[0])
    return diff, delays, (time, values), stop


def static_runs(env):
    """Every simulation of the static part, measured as it comes."""
    import line_static as ls
    vdd = float(env["SIGNOFF_VDD"])
    notes = []

    # HISTORY AT THE STEP CAP
    # This run comes first, because its segment ends time the tap run.
    diff, measured, table, stop = history_run(env, STEP, PROBES + " " + ls.SEGMENT_PROBES)
    diffs = [diff]
    segments = ls.segment_read(table, vdd, stop)

    # PART RUNS
    first, cell = ls.tap_estimate(segments)
    text, stop = ls.tap_deck(env, first, cell)
    taps = ls.tap_read(simulate(env, "taps", text, stop, 19), vdd, first, cell)
    phase = ls.fine_phase(ls.fine_source_delay(taps))
    span = ls.fine_span_guess(taps)
    text, stop = ls.fine_deck(env, phase, span)
    fine = ls.fine_read(simulate(env, "fine", text, stop, 2), vdd, phase, span)
    coarse, runts = ls.compose(taps, segments)

    # HISTORY AT 0.5 PS
    # The history codes sit in band 1, so this run leaves out the segment cells that only bands 2 and 3 use.
    diff, fine_cap, _, _ = history_run(env, ls.HISTORY_CAP, line_file=short_line_file(env))
    diffs.append(diff)
    for cap, diff in zip((STEP, ls.HISTORY_CAP), diffs):
        notes.append(f"history difference {diff * 1e12:+.3f} ps at a {cap * 1e12:g} ps step cap")
    notes.append("history delays at 0.5 ps less those at the bench's step cap: " + ", ".join(
        f"{setting(code)} {(lm.unwrap_near(fine_cap[code], delay, PERIOD) - delay) * 1e12:+.3f} ps"
        for code, delay in sorted(measured.items()) if code in fine_cap))

    # LOCK CODES
    lock = ls.lock_code(coarse, fine, runts)
    duty = None
    if lock is None:
        notes.append("duty_pct not printed: no band and tap with taps 3 to 12 and fine 8 to 55 reach one period")
    else:
        stop = 50e-12 + ls.HELD_PERIODS * PERIOD
        time, (ref, out) = held_run(env, "lock", lock, stop, "v(ref) v(clk_out)", 2)
        name = "clk_out at the lock codes"
        output = ls.settled(ls.held_timing(time, ref, out, vdd, stop - 2.2 * PERIOD, stop, name=name), name)
        measured[lock] = output["delay"]
        duty = 100 * output["high"] / PERIOD
        notes.append(f"lock codes at 4 GHz: {setting(lock)}")
    return taps, coarse, fine, runts, lock, duty, diffs, measured, notes


def static_part(env):
    """Figures and notes of the static part, and the coarse and fine delays with the whole-line
    delays that check them. The line table file is written first."""
    import line_static as ls
    taps, coarse, fine, runts, lock, duty, diffs, measured, notes = static_runs(env)

    # TABLE FILE
    path = os.path.join(env["SIGNOFF_DIR"], "line_tables.txt")
    ls.write_tables(path, {"corner": env.get("SIGNOFF_CORNER", "unknown"), "latency": None,
                           "coarse": {k: v * 1e12 for k, v in coarse.items()},
                           "fine": {k: v * 1e12 for k, v in enumerate(fine)}})
    print(f"line bench: line table file {path}", file=sys.stderr)

    delays = ls.sweep_delays(coarse, fine, runts)
    figures, more = sweep_figures(delays)
    if runts:
        notes.append("settings whose held output has a runt: " + ", ".join(
            f"band {b} tap {t}" for b, t in sorted(runts)))
    figures["history_diff_ps"] = max(abs(d) for d in diffs) * 1e12
    figures["fixed_delay_ps"] = coarse[(0, 0)] * 1e12
    if duty is not None:
        figures["duty_pct"] = duty
    return figures, more + notes, (coarse, fine, measured)


def composition_check(coarse, fine, measured):
    """Fail when a composed delay is further than the tolerance from a whole-line delay."""
    import line_static as ls
    worst, where = ls.agreement(coarse, fine, measured)
    print(f"line bench: composed delays within {worst * 1e12:+.3f} ps of the whole line "
          f"({len(measured)} settings, worst at {setting(where)})", file=sys.stderr)
    if abs(worst) > ls.TOLERANCE:
        raise BenchError(f"composed delay {worst * 1e12:+.3f} ps off the whole line at {setting(where)}, "
                         f"more than {ls.TOLERANCE * 1e12:g} ps")


def main():
    import line_change
    import line_static as ls
    env = environment("line")
    if env is None:
        return 1

    # MISMATCH RUN
    # make line-mismatch names a nominal table file here, and the bench then runs the seeds only.
    if os.environ.get("LINE_MISMATCH_TABLES"):
        try:
            ls.mismatch_main(env, os.environ["LINE_MISMATCH_TABLES"])
        except (BenchError, ValueError, OSError) as problem:
            print(f"line mismatch run failed: {problem}", file=sys.stderr)
            return 1
        return 0

    # Both parts run even when the first fails, so one run shows every problem. A failed part
    # leaves every figure off stdout. LINE_PART=static or change runs one part, for hand runs.
    figures, notes, failed, found = {}, [], [], {}
    parts = (("static", static_part), ("change", line_change.change_part))
    chosen = os.environ.get("LINE_PART")
    if chosen and chosen not in dict(parts):
        print(f"line bench failed: no part {chosen}", file=sys.stderr)
        return 1
    for name, part in parts:
        if chosen and name != chosen:
            continue
        try:
            more, text, found[name] = part(env)
        except (BenchError, ValueError, OSError) as problem:
            failed.append(f"{name} part: {problem}")
            continue
        figures.update(more)
        notes += text

    # COMPOSITION CHECK
    # The settled delays of the change run are whole-line delays too, at taps and fine codes the
    # static part does not hold.
    if "static" in found:
        coarse, fine, measured = found["static"]
        try:
            composition_check(coarse, fine, {**found.get("change", {}), **measured})
        except BenchError as problem:
            failed.append(f"composition: {problem}")

    if failed:
        for note in notes:
            print(f"line bench: {note}", file=sys.stderr)
        print("line bench: figures of the parts that ran: " + ", ".join(
            f"{name} {figures[name]:.4g}" for name in ORDER if name in figures), file=sys.stderr)
        print("line bench failed: " + "; ".join(failed), file=sys.stderr)
        return 1
    report(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
