import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line
import linemeas as lm

PERIOD = line.PERIOD
CHANGES = 2                 # changes of each kind in each direction
PHASE_STEP = PERIOD / (2 * CHANGES)
HANDOFF = 20                # fine codes moved at a hand-off


# SCHEDULE

def change_codes():
    """Codes of every slot and the shift added to each, starting from the preset first code.

    A slot of 3.5 periods moves the phase by half a period, and one phase step more on every carry and
    hand-off slot puts the changes of a kind at four phases, up and down interleaved. A band change
    takes a slot and a settling slot, seven periods, and one phase step is added to the pair."""
    codes, shifts = [(0, 4, 31)], [0.0]
    for k in range(2 * CHANGES):
        codes.append((0, 4, 32) if k % 2 == 0 else (0, 4, 31))
        shifts.append(PHASE_STEP)
    codes.append((0, 4, 55))
    shifts.append(0.0)
    for k in range(2 * CHANGES):
        codes.append((0, 5, 55 - HANDOFF) if k % 2 == 0 else (0, 4, 55))
        shifts.append(PHASE_STEP)

    # The first band change also moves the fine code. Every band change jumps the tap, which the held
    # section covers.
    for k in range(2 * CHANGES):
        code = (1, 6, 32) if k % 2 == 0 else (0, 15, 32)
        codes += [code, code]
        shifts += [PHASE_STEP, 0.0]
    return codes, shifts


def kind(old, new):
    if old[0] != new[0]:
        return "band"
    if old[1] != new[1]:
        return "handoff"
    if {old[2], new[2]} == {31, 32}:
        return "carry"
    return "other"


def change_phases(codes, times):
    """Phase of each kind of change in each direction, in ps modulo the period."""
    phases = {}
    for k in range(1, len(codes)):
        old, new = codes[k - 1], codes[k]
        if old != new:
            key = (kind(old, new), "up" if new > old else "down")
            phases.setdefault(key, []).append(round((times[k] % PERIOD) * 1e12, 2) % round(PERIOD * 1e12))
    return phases


def kind_errors(delays, applied, records):
    """Worst edge outside its two codes for each kind of change, by the opening the edge follows or precedes."""
    worst = {}
    for k, delay, _ in records:
        errors = []
        for j in (k - 1, k):
            if j < 0 or j + 1 >= len(applied) or applied[j] == applied[j + 1]:
                continue
            old, new = applied[j], applied[j + 1]
            if old not in delays or new not in delays:
                continue
            d_old = delays[old]
            d_new = lm.unwrap_near(delays[new], d_old, PERIOD)
            middle = (d_old + d_new) / 2
            errors.append((lm.outside(lm.unwrap_near(delay, middle, PERIOD), d_old, d_new), kind(old, new)))
        if errors:
            error, name = min(errors)
            worst[name] = max(worst.get(name, 0.0), error)
    return worst


# RUN

def change_part(env):
    """The whole line with codes changed at speed: runt_pulses, transition_error_ps, notes for stderr
    and the settled delay of every code."""
    vdd = float(env["SIGNOFF_VDD"])
    codes, shifts = change_codes()
    times, stop = line.update_times(len(codes), PERIOD, shifts, first=0)
    figures, notes = {}, []
    text = line.deck(env, "change", codes, times, stop, held=True)
    table = line.simulate(env, "change", text, stop)
    applied, records, runts, spoiled = line.edges(table, vdd, codes, times, start=times[0] + line.STROBE_AT * PERIOD)
    delays = line.code_delays(applied, records, spoiled)
    figures["runt_pulses"] = runts
    notes.append("worst edge by change: " + ", ".join(
        f"{name} {error * 1e12:.3g} ps" for name, error in sorted(kind_errors(delays, applied, records).items())))
    notes.append("settled delays of the change run: " + ", ".join(
        f"{line.setting(code)} {delay * 1e12:.2f} ps" for code, delay in sorted(delays.items())))
    try:
        figures["transition_error_ps"] = line.transition_error(delays, applied, records) * 1e12
    except lm.BenchError as problem:
        notes.append(f"transition_error_ps not printed: {problem}")
    return figures, notes, delays
