import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line
import line_static as ls
import linemeas as lm

PERIOD = line.PERIOD
FAST_PERIOD = 200e-12       # 5 GHz
FAST_CORNERS = ("ss", "ff")
HANDOFF = 20                # fine codes moved at a hand-off
# Each pair is run up and down, in this order, and every step from one pair to the next goes up,
# because a step of 20 ps or more down cuts one high pulse below 40% of the period at ss.
HANDOFFS = (((0, 3, 8 + HANDOFF), (0, 4, 8)),       # fine 8, row crossing 3 to 4
            ((0, 4, 8 + HANDOFF), (0, 5, 8)),       # fine 8, rows 0 and 1 of column 1
            ((0, 4, 55 - HANDOFF), (0, 3, 55)),     # fine 55, row crossing
            ((0, 4, 55), (0, 5, 55 - HANDOFF)))     # fine 55, one column

# SLOTS
# Lengths in periods. line_sync takes upd through three flops, and at 4 GHz ss the latches opened
# 1.65 to 2.57 periods after upd and closed up to 3.33 periods after the change. 3.75 periods also
# moves each change a quarter period on.
FIRST_SLOT = 4.75           # preset code, past the power-up opening and the preset's own update
SLOT = 3.75
STROBE = 0.2                # upd after the codes, while the last fine bits may still move
STROBE_WIDTH = 1.3          # leaves upd low for a period or more before the next rise
PRESET_STROBE = 1.2
# upd comes once the section is parked, and stays high to the next change. line_sync sees it only
# once the hold has released the section, so its window closed up to 7.97 periods after a band
# change at ss, where the band hold's own window had closed by 6.50.
BAND_SLOT = 9.25
BAND_STROBE = 1.2
BAND_CODES = ((1, 6, 32), (0, 15, 32))  # from the last hand-off code, so the first moves the fine code too
UPD_TAIL = 6.0              # periods after the change of the upd run
UPD_NEAR = 2e-12            # largest distance of upd's crossing from the tout fall it aims at
RESET_CODE = (0, 0, 32)
RESET_HIGH = 3              # periods with rst high from the start
RESET_PERIODS = 8

# PROBES
# ref, clk_out, tout, clkf, clkt and clkr come first, in the order line.edges takes them.
ROWS = [f"row{r}" for r in range(4)]
ENABLES = [f"en{r}" for r in range(4)]
LATE_LINES = ["uh0", "uh1", "uh2", "uh4", "uh5", "uh6", "lq2", "lq5"]
NAMES = ["ref", "clk_out", "tout", "clkf", "clkt", "clkr"] + ROWS + ENABLES + LATE_LINES + ["n5"]
VECTORS = (["v(ref)", "v(clk_out)", "v(xline.tout)", "v(xline.clkf)", "v(xline.clkt)", "v(xline.clkr)"]
           + [f"v(xline.xtap.{row})" for row in ROWS] + [f"v(xline.{net})" for net in ENABLES + LATE_LINES]
           + ["v(xline.xfine.n5)"])


# SCHEDULE

def slot(code, length, strobe=STROBE, width=STROBE_WIDTH):
    return code, length, strobe, width


def change_codes(band=False):
    """Every slot of a change run as code, length and upd rise and width in periods: each hand-off
    pair up and down, with a step up to the next pair between them, and with band a band change
    each way after them."""
    slots = [slot(HANDOFFS[0][0], FIRST_SLOT, PRESET_STROBE)]
    for index, (first, second) in enumerate(HANDOFFS):
        if index:
            slots.append(slot(first, SLOT))
        slots += [slot(second, SLOT), slot(first, SLOT)]
    # Each band change jumps the tap and swaps rows and columns under the held section.
    if band:
        slots += [slot(code, BAND_SLOT, BAND_STROBE, None) for code in BAND_CODES]
    return slots


def schedule(slots, period):
    """Codes, change times, upd rises in periods and widths in seconds, and the stop two periods after the last slot."""
    codes, lengths, strobes, widths = zip(*slots)
    times, stop = line.update_times(len(slots), period, [length * period for length in lengths], first=0, slot=0)
    return list(codes), times, list(strobes), [None if w is None else w * period for w in widths], stop


def kind(old, new):
    if old[0] != new[0]:
        return "band"
    if old[1] != new[1]:
        lower, upper = sorted((old, new), key=lambda code: code[1])
        if lower[2] == upper[2]:
            return "tap step"
        # named by the end of the fine range that the hand-off leaves, and by the rows it swaps
        place = "row crossing" if lower[1] % 4 == 3 else "one column"
        return f"handoff at fine {lower[2] if lower[2] >= 32 else upper[2]}, {place}"
    if {old[2], new[2]} == {31, 32}:
        return "carry"
    return "other"


def change_phases(codes, times, period=PERIOD):
    """Phase of each kind of change in each direction, in ps modulo the period."""
    phases = {}
    for k in range(1, len(codes)):
        old, new = codes[k - 1], codes[k]
        if old != new:
            key = (kind(old, new), "up" if new > old else "down")
            phases.setdefault(key, []).append(round((times[k] % period) * 1e12, 2) % round(period * 1e12))
    return phases


def edge_errors(delays, applied, records, period=PERIOD):
    """Each judged edge: its opening index, delay, error outside its two codes and the kind of change."""
    found = []
    for k, delay, _ in records:
        errors = []
        for j in (k - 1, k):
            if j < 0 or j + 1 >= len(applied) or applied[j] == applied[j + 1]:
                continue
            old, new = applied[j], applied[j + 1]
            if old not in delays or new not in delays:
                continue
            d_old = delays[old]
            d_new = lm.unwrap_near(delays[new], d_old, period)
            middle = (d_old + d_new) / 2
            errors.append((lm.outside(lm.unwrap_near(delay, middle, period), d_old, d_new), kind(old, new)))
        if errors:
            error, name = min(errors)
            found.append((k, delay, error, name))
    return found


def kind_errors(delays, applied, records, period=PERIOD):
    """Worst edge outside its two codes for each kind of change, by the opening the edge follows or precedes."""
    worst = {}
    for _, _, error, name in edge_errors(delays, applied, records, period):
        worst[name] = max(worst.get(name, 0.0), error)
    return worst


def not_band(old, new):
    return old[0] == new[0]


# MARGINS

def late_lines(fine):
    """Level of every late-bank code line at a fine code: the thermometer lines of fine >> 3, with
    t3 from the fine5 latch (lq5), and bit 2 (lq2)."""
    segment = fine >> 3
    levels = {f"uh{k}": int(segment > k) for k in (0, 1, 2, 4, 5, 6)}
    levels.update(lq2=(fine >> 2) & 1, lq5=(fine >> 5) & 1)
    return levels


def slot_end(times, stop, k):
    return times[k + 1] if k + 1 < len(times) else stop


def select_margins(time, nodes, vdd, codes, times, stop):
    """The row-enable switch of every tap change within a band against its window, from the
    rows and enables in nodes: slot, old and new code, both crossings and the margins."""
    half = vdd / 2
    rows = [lm.node_edges(time, nodes[row], half) for row in ROWS]
    found = []
    for k in range(1, len(codes)):
        old, new = codes[k - 1], codes[k]
        if old[0] != new[0] or old[1] == new[1]:
            continue
        begin, end = times[k], slot_end(times, stop, k)
        before, after = old[1] & 3, new[1] & 3
        rises = [t for t in lm.crossings(time, nodes[f"en{after}"], half, True) if begin <= t < end]
        falls = [t for t in lm.crossings(time, nodes[f"en{before}"], half, False) if begin <= t < end]
        if len(rises) != 1 or len(falls) != 1:
            raise lm.BenchError(f"after the change to {line.setting(new)} at {begin:.4e} s en{after} rose "
                                f"{len(rises)} times and en{before} fell {len(falls)} times")
        margins = lm.switch_margins(rows[before], rows[after], (rises[0], falls[0]))
        found.append({"slot": k, "old": old, "new": new, "rise": rises[0], "fall": falls[0], **margins})
    return found


def late_margins(time, nodes, vdd, codes, times, stop):
    """For every change that moves a late-bank line: slot, codes, the last line to move and the
    falling edge's arrival at n5 less that line's crossing."""
    half = vdd / 2
    moves = {name: lm.crossings(time, nodes[name], half, True) + lm.crossings(time, nodes[name], half, False)
             for name in LATE_LINES}
    stage = lm.node_edges(time, nodes["n5"], half)
    out = lm.node_edges(time, nodes["clk_out"], half)
    found = []
    for k in range(1, len(codes)):
        old, new = late_lines(codes[k - 1][2]), late_lines(codes[k][2])
        if old == new:
            continue
        begin, end = times[k], slot_end(times, stop, k)
        inside = {name: [t for t in moves[name] if begin <= t < end] for name in LATE_LINES}
        still = [name for name in LATE_LINES if old[name] != new[name] and not inside[name]]
        if still:
            raise lm.BenchError(f"late line {', '.join(still)} did not move after the change to "
                                f"{line.setting(codes[k])} at {begin:.4e} s")
        last = max((t, name) for name in LATE_LINES for t in inside[name])
        margin = lm.late_settling([t for name in LATE_LINES for t in inside[name]], stage, out)
        found.append({"slot": k, "old": codes[k - 1], "new": codes[k], "line": last[1], "at": last[0],
                      "margin": margin})
    return found


def margin_notes(label, switches, settling):
    notes = []
    for found in switches:
        level = "high" if found["high"] else "low"
        notes.append(f"{label}: tap {found['old'][1]} to {found['new'][1]} ({kind(found['old'], found['new'])}) "
                     f"at slot {found['slot']}: en{found['new'][1] & 3} up at {found['rise'] * 1e9:.4f} ns, "
                     f"en{found['old'][1] & 3} down at {found['fall'] * 1e9:.4f} ns, rows both {level} from "
                     f"{found['start'] * 1e9:.4f} to {found['end'] * 1e9:.4f} ns, start margin "
                     f"{found['start_margin'] * 1e12:+.1f} ps, end margin {found['end_margin'] * 1e12:+.1f} ps")
    for found in settling:
        notes.append(f"{label}: late bank after {line.setting(found['old'])} to {line.setting(found['new'])}: "
                     f"{found['line']} last at {found['at'] * 1e9:.4f} ns, falling edge at n5 "
                     f"{found['margin'] * 1e12:+.1f} ps after it")
    return notes


def margin_figures(switches, settling):
    """The worst start and end margins of the row switches and the worst late-bank settling, in ps."""
    figures = {}
    if switches:
        figures["row_start_margin_ps"] = min(found["start_margin"] for found in switches) * 1e12
        figures["row_end_margin_ps"] = min(found["end_margin"] for found in switches) * 1e12
    if settling:
        figures["late_margin_ps"] = min(found["margin"] for found in settling) * 1e12
    return figures


# RUN

def measure(table, vdd, codes, times, period, start):
    """Rising and falling edges of one run: the code openings, records, runts and settled delays of each."""
    found = {}
    time, columns = table
    for name, falling in (("rising", False), ("falling", True)):
        applied, records, runts, spoiled = line.edges((time, columns[:6]), vdd, codes, times, start=start,
                                                      falling=falling, period=period)
        found[name] = (applied, records, runts, line.code_delays(applied, records, spoiled, period))
    return found


def errors_of(found, period, notes, label):
    """Transition error of the rising edges, and that of the falling edges at tap and fine changes."""
    figures = {}
    for name, figure, keep in (("rising", "transition_error_ps", None), ("falling", "falling_error_ps", not_band)):
        applied, records, _, delays = found[name]
        try:
            figures[figure] = line.transition_error(delays, applied, records, period, keep=keep) * 1e12
        except lm.BenchError as problem:
            notes.append(f"{label}: {figure} not printed: {problem}")
        notes.append(f"{label}: worst {name} edge by change: " + ", ".join(
            f"{kind_name} {error * 1e12:.3g} ps"
            for kind_name, error in sorted(kind_errors(delays, applied, records, period).items())))
    return figures


def edge_notes(found, period, label, select=lambda kind_name: True):
    """One note a judged edge around a change: direction, kind and error."""
    notes = []
    for name in ("rising", "falling"):
        applied, records, _, delays = found[name]
        for k, delay, error, kind_name in edge_errors(delays, applied, records, period):
            if select(kind_name):
                notes.append(f"{label}: {name} edge after opening {k} ({line.setting(applied[k])}), "
                             f"{kind_name}, delay {delay * 1e12:.2f} ps, outside by {error * 1e12:.3f} ps")
    return notes


def run(env, name, slots, period, more=()):
    """One change run on the short line: its schedule, table by probe name and measured edges."""
    vdd = float(env["SIGNOFF_VDD"])
    codes, times, strobes, widths, stop = schedule(slots, period)
    if any(code[0] > 1 for code in codes):
        raise lm.BenchError(f"{name} reaches band 2 or 3, which the short line leaves out")
    vectors = VECTORS + [vector for _, vector in more]
    text = line.deck(env, name, codes, times, stop, probes=" ".join(vectors), held=True, period=period,
                     strobe_at=strobes, strobe_width=widths, line_file=line.short_line_file(env))
    time, columns = line.simulate(env, name, text, stop, len(vectors))
    nodes = dict(zip(NAMES + [label for label, _ in more], columns))
    found = measure((time, columns), vdd, codes, times, period, times[0] + strobes[0] * period)
    return {"codes": codes, "times": times, "stop": stop, "time": time, "nodes": nodes, "found": found,
            "period": period, "vdd": vdd}


def judge(result, label, notes, select=lambda kind_name: True):
    """Figures of one run: runts, both edge errors and the margins, with its notes."""
    found, period, vdd = result["found"], result["period"], result["vdd"]
    figures = {"runt_pulses": found["rising"][2]}
    figures.update(errors_of(found, period, notes, label))
    notes += edge_notes(found, period, label, select)
    arguments = (result["time"], result["nodes"], vdd, result["codes"], result["times"], result["stop"])
    switches, settling = select_margins(*arguments), late_margins(*arguments)
    notes += margin_notes(label, switches, settling)
    figures.update(margin_figures(switches, settling))
    return figures


def combine(figures, more):
    """Runts add up, the edge errors keep the worst and the margins the least. An error figure
    that one run leaves unprinted stays unprinted."""
    for name in ("transition_error_ps", "falling_error_ps"):
        if name in figures and name in more:
            figures[name] = max(figures[name], more[name])
        else:
            figures.pop(name, None)
    figures["runt_pulses"] += more["runt_pulses"]
    for name in ("row_start_margin_ps", "row_end_margin_ps", "late_margin_ps"):
        if name in more:
            figures[name] = min(figures.get(name, more[name]), more[name])
    return figures


# UPD AGAINST TOUT

def upd_slots(base):
    """The upd run: the change run's preset slot, then its first change with upd crossing half
    supply at the first tout fall of the change run after STROBE.

    Both runs are the same deck up to that change, so the change run's tout falls there are
    those of the upd run, and the pwl edge of upd crosses half supply CODE_EDGE / 2 after it starts."""
    period, change = base["period"], base["times"][1]
    falls = [t for t in lm.crossings(base["time"], base["nodes"]["tout"], base["vdd"] / 2, False)
             if t >= change + STROBE * period]
    if not falls:
        raise lm.BenchError("no tout fall in the change run after its first change")
    strobe = (falls[0] - line.CODE_EDGE / 2 - change) / period
    first = change_codes()[0]
    return [first, slot(base["codes"][1], UPD_TAIL, strobe)], falls[0]


def upd_offset(time, upd, tout, vdd, change):
    """upd's first rise past half supply after change less the nearest tout fall."""
    rises = [t for t in lm.crossings(time, upd, vdd / 2, True) if t > change]
    falls = lm.crossings(time, tout, vdd / 2, False)
    if not rises or not falls:
        raise lm.BenchError("upd run: no upd rise after the change or no tout fall")
    return rises[0] - min(falls, key=lambda t: abs(t - rises[0]))


def upd_run(env, base):
    slots, aim = upd_slots(base)
    result = run(env, "upd_tout", slots, base["period"], more=[("upd", "v(c_upd)")])
    nodes = result["nodes"]
    offset = upd_offset(result["time"], nodes["upd"], nodes["tout"], result["vdd"], result["times"][1])
    if abs(offset) > UPD_NEAR:
        raise lm.BenchError(f"upd run: upd crossed half supply {offset * 1e12:+.2f} ps from the nearest tout "
                            f"fall, more than {UPD_NEAR * 1e12:g} ps")
    note = f"upd run: upd crossed half supply {offset * 1e12:+.2f} ps from a tout fall aimed at {aim * 1e9:.4f} ns"
    return result, note


# RESET

def reset_run(env):
    """The short line from every row and column enable off with rst high for RESET_HIGH periods:
    the settled delay of clk_out over the last 2.2 periods, and a note."""
    vdd = float(env["SIGNOFF_VDD"])
    stop = RESET_PERIODS * PERIOD
    text = line.deck(env, "reset", [RESET_CODE], [], stop, probes="v(ref) v(clk_out)", held=True,
                     line_file=line.short_line_file(env), reset=RESET_HIGH * PERIOD)
    time, (ref, out) = line.simulate(env, "reset", text, stop, 2)
    name = "clk_out after reset"
    timing = ls.settled(ls.held_timing(time, ref, out, vdd, stop - 2.2 * PERIOD, stop, name=name), name)
    note = (f"reset run: {line.setting(RESET_CODE)} settled at {timing['delay'] * 1e12:.2f} ps "
            f"({timing['count']} edges within {timing['spread'] * 1e12:.3f} ps) after rst fell at "
            f"{RESET_HIGH * PERIOD * 1e9:.2f} ns")
    return timing["delay"], note


def change_part(env):
    """Runs with codes changed at speed: runt_pulses, transition_error_ps, falling_error_ps and the
    margins, notes for stderr, and the settled delays of the 4 GHz run and the reset run. At ss
    and ff the hand-offs run again at 5 GHz."""
    notes = []
    base = run(env, "change", change_codes(band=True), PERIOD)
    figures = judge(base, "4 GHz", notes, lambda kind_name: kind_name.startswith("handoff"))
    delays = dict(base["found"]["rising"][3])
    notes.append("settled delays of the change run: " + ", ".join(
        f"{line.setting(code)} {delay * 1e12:.2f} ps" for code, delay in sorted(delays.items())))

    # FAST HAND-OFFS
    # At 5 GHz the falling edge follows the sampling edge by 100 ps, so the fine banks and the tap
    # select have the least room.
    if env.get("SIGNOFF_CORNER") in FAST_CORNERS:
        fast = run(env, "handoff_5ghz", change_codes(), FAST_PERIOD)
        figures = combine(figures, judge(fast, "5 GHz", notes))

    # UPD NEAR A TOUT FALL
    result, note = upd_run(env, base)
    notes.append(note)
    figures = combine(figures, judge(result, "upd run", notes))

    # RESET
    delays[RESET_CODE], note = reset_run(env)
    notes.append(note)
    return figures, notes, delays
