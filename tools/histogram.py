import math


class DecodeError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DecodeError(f"{name} is not a finite number: {value!r}")
    return float(value)


def cdf(hits, samples):
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise DecodeError(f"samples a code must be a positive integer, got {samples!r}")
    if hits is None or len(hits) < 3:
        raise DecodeError("a histogram needs at least three codes")
    fractions = []
    for code, count in enumerate(hits):
        if isinstance(count, bool) or not isinstance(count, int):
            raise DecodeError(f"hit count at code {code} is not an integer: {count!r}")
        if not 0 <= count <= samples:
            raise DecodeError(f"hit count {count} at code {code} is outside 0..{samples}")
        fractions.append(count / samples)
    return fractions


def transitions(start, hits, samples, components=2, found=None):
    """Code positions of the first `found` of `components` equal-share transitions."""
    found = components if found is None else found
    if not 1 <= found <= components:
        raise DecodeError(f"cannot find {found} of {components} transitions")
    fraction = cdf(hits, samples)
    top = found / components

    # WINDOW ENDS
    if fraction[0] >= top and fraction[-1] == 0.0:
        raise DecodeError("hits fall with the code; the line sense is reversed")
    if fraction[0] != 0.0:
        raise DecodeError("a transition sits at the start of the window")
    if fraction[-1] != top:
        raise DecodeError("a transition sits at the end of the window")

    # MEAN OF EACH STEP
    # Each component is taken as its own CDF, so the position is the mean of that
    # component and is not fooled by an odd bubble from noise.
    positions = []
    for index in range(found):
        share = [min(1.0, max(0.0, components * value - index)) for value in fraction]
        positions.append(start - 0.5 + sum(1.0 - value for value in share))
    return positions


def vernier_step(nominal_ps, cells, positions, shift):
    """Vernier step from the known nominal period and the shift at one cell less."""
    nominal_ps = _number(nominal_ps, "nominal period")
    shift = _number(shift, "shift")
    if isinstance(cells, bool) or not isinstance(cells, int) or cells < 1:
        raise DecodeError(f"OPD cell count must be a positive integer, got {cells!r}")
    if not positions:
        raise DecodeError("no transitions to take the mean of")
    if shift <= 0:
        raise DecodeError(f"the transition must move up at one cell less, moved {shift:g} codes")
    mean = sum(_number(p, "position") for p in positions) / len(positions)
    total = cells * shift + mean
    if nominal_ps <= 0 or total <= 0:
        raise DecodeError("nominal period and total delay must be positive")
    return nominal_ps / total


def periods(nominal_ps, positions, step_ps):
    nominal_ps = _number(nominal_ps, "nominal period")
    step_ps = _number(step_ps, "vernier step")
    if step_ps <= 0:
        raise DecodeError(f"vernier step must be positive, got {step_ps:g}")
    if len(positions) < 2:
        raise DecodeError("a period histogram needs two or more transitions")
    values = [_number(p, "position") for p in positions]
    mean = sum(values) / len(values)
    return [nominal_ps + (p - mean) * step_ps for p in values]


def lags(positions, zero, step_ps):
    """Lag of the sample clock behind the reference, (n0 - n) T_F, where n0 is the
    transition seen with the sample clock on both lines."""
    zero = _number(zero, "zero-lag position")
    step_ps = _number(step_ps, "vernier step")
    if step_ps <= 0:
        raise DecodeError(f"vernier step must be positive, got {step_ps:g}")
    if not positions:
        raise DecodeError("no transitions to decode")
    return [(zero - _number(p, "position")) * step_ps for p in positions]


def worst_error(measured, truth):
    if len(measured) != len(truth) or not measured:
        raise DecodeError(f"{len(measured)} values measured against {len(truth)} known")
    return max(abs(_number(a, "measured") - _number(b, "known")) for a, b in zip(measured, truth))


def decode(record):
    """Periods, lags and their errors from one sweep's counts, as the bench saves them."""
    names = ("period_ps", "swing_ps", "lags_ps", "cells", "period_start", "period_hits",
             "gain_start", "gain_hits", "zero_start", "zero_hits", "phase_start", "phase_hits")
    if not isinstance(record, dict):
        raise DecodeError("counts record is not a mapping")
    missing = [name for name in names if name not in record]
    if missing:
        raise DecodeError("counts record lacks " + ", ".join(missing))
    nominal = _number(record["period_ps"], "period")
    swing = _number(record["swing_ps"], "swing")
    known_lags = record["lags_ps"]
    if not isinstance(known_lags, list) or len(known_lags) != 2:
        raise DecodeError(f"two known lags are needed, got {known_lags!r}")
    starts = [record[name] for name in ("period_start", "gain_start", "zero_start", "phase_start")]
    if any(isinstance(s, bool) or not isinstance(s, int) or s < 0 for s in starts):
        raise DecodeError(f"window starts must be codes, got {starts!r}")

    period_positions = transitions(record["period_start"], record["period_hits"], 2)
    gain_positions = transitions(record["gain_start"], record["gain_hits"], 2, found=1)
    shift = gain_positions[0] - period_positions[0]
    step_ps = vernier_step(nominal, record["cells"], period_positions, shift)
    measured = periods(nominal, period_positions, step_ps)
    zero = transitions(record["zero_start"], record["zero_hits"], 2, components=1)[0]
    phase_positions = transitions(record["phase_start"], record["phase_hits"], 2)
    skews = lags(phase_positions, zero, step_ps)
    return {
        "shift": shift,
        "zero": zero,
        "step_ps": step_ps,
        "periods_ps": measured,
        "lags_ps": skews,
        "error_ps": worst_error(measured, [nominal - swing, nominal + swing]),
        "phase_error_ps": worst_error(skews, sorted((_number(v, "lag") for v in known_lags), reverse=True)),
    }
