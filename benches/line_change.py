import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line
import linemeas as lm

PERIOD = line.PERIOD
PHASE_STEP = 31.25e-12  # added to a change slot: a change of one kind and direction moves 62.5 ps a time
CHANGES = 4             # changes of each kind in each direction
HANDOFF = 20            # fine codes moved at a hand-off


# SCHEDULE

def change_codes():
    """Codes of every slot and the shift added to each, starting from the preset first code."""
    codes = [(0, 4, 31), (0, 4, 31)]
    for k in range(2 * CHANGES):
        codes.append((0, 4, 32) if k % 2 == 0 else (0, 4, 31))
    codes += [(0, 4, 55), (0, 4, 55)]
    for k in range(2 * CHANGES):
        codes.append((0, 5, 55 - HANDOFF) if k % 2 == 0 else (0, 4, 55))
    shifts = [PHASE_STEP] * len(codes)

    # Every band change is followed by a settling slot with no shift, so a pair of slots moves the
    # phase by the same step as one slot above. The held section covers the tap jump.
    for code in [(1, 6, 32)] + [(0, 15, 32) if k % 2 == 0 else (1, 6, 32) for k in range(2 * CHANGES)]:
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

def main():
    env = line.environment("line_change")
    if env is None:
        return 1
    vdd = float(env["SIGNOFF_VDD"])
    codes, shifts = change_codes()
    times, stop = line.update_times(len(codes), PERIOD, shifts, first=2)
    figures, notes = {}, []
    try:
        text = line.deck(env, "change", codes, times, stop, held=True)
        table = line.simulate(env, "change", text, stop)
        applied, records, runts, spoiled = line.edges(table, vdd, codes, times)
        delays = line.code_delays(applied, records, spoiled)
        figures["runt_pulses"] = runts
        notes.append("worst edge by change: " + ", ".join(
            f"{name} {error * 1e12:.3g} ps" for name, error in sorted(kind_errors(delays, applied, records).items())))
        try:
            figures["transition_error_ps"] = line.transition_error(delays, applied, records) * 1e12
        except lm.BenchError as problem:
            notes.append(f"transition_error_ps not printed: {problem}")
    except (lm.BenchError, ValueError, OSError) as problem:
        print(f"line_change bench failed: {problem}", file=sys.stderr)
        return 1
    line.report(figures, notes, "line_change")
    return 0


if __name__ == "__main__":
    sys.exit(main())
