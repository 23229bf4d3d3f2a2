import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line
import linemeas as lm

PERIOD = line.PERIOD
FAST_PERIOD = 200e-12       # 5 GHz
CHANGES = 2                 # changes of each kind in each direction
HANDOFF = 20                # fine codes moved at a hand-off
HIGH_HANDOFF = ((0, 4, 55), (0, 5, 55 - HANDOFF))
LOW_HANDOFF = ((0, 4, 8 + HANDOFF), (0, 5, 8))

# SLOTS
# Lengths in periods. A slot of 2.75 periods moves the phase of the next change by three quarters of
# a period, so the four changes of a kind land at four phases a quarter period apart.
FIRST_SLOT = 3.5            # preset code, until the latches' power-up openings have closed
SLOT = 2.75                 # carry and hand-off
STEP_SLOT = 2.5             # the step from one pair of codes to the next
# The band hold's latch window closed up to 7.36 periods after a band change (tt, wire_scale 2) and
# its end did not follow the line's delay, so a band change keeps 8.25 periods, which lands the
# four band changes a quarter period apart.
BAND_SLOT = 8.25
STROBE = 0.2                # upd after a carry, hand-off or step, at the phase 1.2 periods gave
STROBE_WIDTH = 1.3          # leaves upd low for a period or more before the next rise
BAND_STROBE = 1.2           # after a band change upd comes once the section is parked
PRESET_STROBE = 1.2


# SCHEDULE

def alternate(pair):
    """Two changes of a pair each way, starting from its first code."""
    return [pair[(k + 1) % 2] for k in range(2 * CHANGES)]


def slot(code, length, strobe=STROBE, width=STROBE_WIDTH):
    return code, length, strobe, width


def pair_slots(pair):
    """The step to the pair's first code, then its four changes."""
    return [slot(pair[0], STEP_SLOT)] + [slot(code, SLOT) for code in alternate(pair)]


def change_codes():
    """Every slot of the 4 GHz run as code, length and upd rise and width in periods, from the preset code.

    Carries, hand-offs and band changes each land at four phases, up and down interleaved."""
    slots = [slot((0, 4, 31), FIRST_SLOT, PRESET_STROBE)]
    slots += [slot(code, SLOT) for code in alternate(((0, 4, 31), (0, 4, 32)))]
    # The step between the two hand-off pairs goes up, because a step of 20 ps or more down cuts
    # one high pulse below 40% of the period at ss (a runt of the schedule, not of the line).
    slots += pair_slots(LOW_HANDOFF) + pair_slots(HIGH_HANDOFF)

    # The first band change also moves the fine code. Every band change jumps the tap, which the held
    # section covers. upd stays high to the next change, as the hold blocks it anyway. A band change
    # gets one upd, as from the logic, because a second one inside the hold window can open the
    # latches again after it.
    for k in range(2 * CHANGES):
        slots.append(slot((1, 6, 32) if k % 2 == 0 else (0, 15, 32), BAND_SLOT, BAND_STROBE, None))
    return slots


def handoff_codes():
    """Hand-offs at fine 8 and at fine 55, each twice each way, for the 5 GHz run."""
    slots = [slot(LOW_HANDOFF[0], FIRST_SLOT, PRESET_STROBE)]
    slots += [slot(code, SLOT) for code in alternate(LOW_HANDOFF)]
    return slots + pair_slots(HIGH_HANDOFF)


def schedule(slots, period):
    """Codes, change times, upd rises in periods and widths in seconds, and the stop two periods after the last slot."""
    codes, lengths, strobes, widths = zip(*slots)
    times, stop = line.update_times(len(slots), period, [length * period for length in lengths], first=0, slot=0)
    return list(codes), times, list(strobes), [None if w is None else w * period for w in widths], stop


def kind(old, new):
    if old[0] != new[0]:
        return "band"
    if old[1] != new[1]:
        # named by the end of the fine range that the hand-off leaves
        lower, upper = sorted((old, new), key=lambda code: code[1])
        return f"handoff at fine {lower[2] if lower[2] >= 32 else upper[2]}"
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


# RUN

def measure(table, vdd, codes, times, period, start):
    """Rising and falling edges of one run: the code openings, records, runts and settled delays of each."""
    found = {}
    for name, falling in (("rising", False), ("falling", True)):
        applied, records, runts, spoiled = line.edges(table, vdd, codes, times, start=start,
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


def edge_notes(found, times, period, label, select=lambda kind_name: True):
    """One note a judged edge around a change: time, direction, kind and error."""
    notes = []
    for name in ("rising", "falling"):
        applied, records, _, delays = found[name]
        for k, delay, error, kind_name in edge_errors(delays, applied, records, period):
            if select(kind_name):
                notes.append(f"{label}: {name} edge after opening {k} ({line.setting(applied[k])}), "
                             f"{kind_name}, delay {delay * 1e12:.2f} ps, outside by {error * 1e12:.3f} ps")
    return notes


def run(env, name, slots, period):
    vdd = float(env["SIGNOFF_VDD"])
    codes, times, strobes, widths, stop = schedule(slots, period)
    if any(code[0] > 1 for code in codes):
        raise lm.BenchError(f"{name} reaches band 2 or 3, which the short line leaves out")
    text = line.deck(env, name, codes, times, stop, held=True, period=period, strobe_at=strobes, strobe_width=widths,
                     line_file=line.short_line_file(env))
    table = line.simulate(env, name, text, stop)
    return measure(table, vdd, codes, times, period, times[0] + strobes[0] * period), times


def change_part(env):
    """The whole line with codes changed at speed: runt_pulses, transition_error_ps, falling_error_ps,
    notes for stderr and the settled delay of every code at 4 GHz. At ss the hand-offs run again at
    5 GHz."""
    figures, notes = {}, []
    found, times = run(env, "change", change_codes(), PERIOD)
    figures["runt_pulses"] = found["rising"][2]
    delays = found["rising"][3]
    figures.update(errors_of(found, PERIOD, notes, "4 GHz"))
    notes += edge_notes(found, times, PERIOD, "4 GHz", lambda kind_name: kind_name.startswith("handoff"))
    notes.append("settled delays of the change run: " + ", ".join(
        f"{line.setting(code)} {delay * 1e12:.2f} ps" for code, delay in sorted(delays.items())))

    # FAST HAND-OFFS
    # At 5 GHz the falling edge follows the sampling edge by 100 ps, so the slow corner is where the
    # fine banks have least room.
    if env.get("SIGNOFF_CORNER") == "ss":
        fast, times = run(env, "handoff_5ghz", handoff_codes(), FAST_PERIOD)
        figures["runt_pulses"] += fast["rising"][2]
        more = errors_of(fast, FAST_PERIOD, notes, "5 GHz")
        notes += edge_notes(fast, times, FAST_PERIOD, "5 GHz")
        for figure in ("transition_error_ps", "falling_error_ps"):
            if figure in figures and figure in more:
                figures[figure] = max(figures[figure], more[figure])
            else:
                figures.pop(figure, None)
    return figures, notes, delays
