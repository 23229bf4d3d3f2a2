import math
import statistics


class BenchError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file: pairs of time and value for each vector."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise ValueError(f"{path}:{number}: expected {2 * columns} fields")
            try:
                values = [float(x) for x in fields]
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    time = [r[0] for r in rows]
    return time, [[r[2 * k + 1] for r in rows] for k in range(columns)]


def crossings(time, values, level, rising=True):
    """Times where the waveform crosses level in one direction, interpolated."""
    if len(time) != len(values) or len(time) < 2:
        raise ValueError("time and values differ in length or are too short")
    out = []
    for i in range(1, len(time)):
        t0, t1 = time[i - 1], time[i]
        v0, v1 = values[i - 1], values[i]
        if any(math.isnan(x) for x in (t0, t1, v0, v1)) or t1 < t0:
            raise ValueError(f"garbled sample near t={t1}")
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return out


def pulses(rises, falls):
    """High and low pulse widths from sorted edge lists."""
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    return [(b[0] - a[0], a[1]) for a, b in zip(edges, edges[1:])]


def runts(rises, falls, period, fraction=0.4):
    """Pulses (high or low) shorter than fraction of the period."""
    return sum(1 for width, _ in pulses(rises, falls) if width < fraction * period)


def drop_runts(rises, falls, period, fraction=0.4, longest=None):
    """Rising edges with a pulse of at least fraction of the period on both sides, none longer than longest."""
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    keep = []
    for i, (t, kind) in enumerate(edges):
        if kind != 1:
            continue
        before = t - edges[i - 1][0] if i > 0 else period
        after = edges[i + 1][0] - t if i + 1 < len(edges) else period
        if min(before, after) >= fraction * period and (longest is None or max(before, after) <= longest):
            keep.append(t)
    return keep


def reversals(values):
    """Settings whose value is not above the previous one."""
    return sum(1 for a, b in zip(values, values[1:]) if b <= a)


def max_step(values):
    if len(values) < 2:
        raise ValueError("need two values for a step")
    return max(abs(b - a) for a, b in zip(values, values[1:]))


def band_overlap(bands, step):
    """Least overlap of adjacent bands, in coarse steps; bands are (lowest, highest) delays."""
    if len(bands) < 2 or step <= 0:
        raise ValueError("need two bands and a positive step")
    return min((hi_a - lo_b) / step for (_, hi_a), (lo_b, _) in zip(bands, bands[1:]))


def outside(delay, old, new):
    """How far one edge delay lies outside the span of the old and new delays."""
    low, high = min(old, new), max(old, new)
    return max(0.0, low - delay, delay - high)


def transition_error(edges, old, new):
    """Worst edge outside the old and new delays over a hand-off."""
    if not edges:
        raise ValueError("no edges around the code change")
    return max(outside(d, old, new) for d in edges)


def merge(times, window):
    """Sorted times with any time closer than window to the one kept before it dropped."""
    kept = []
    for t in sorted(times):
        if not kept or t - kept[-1] >= window:
            kept.append(t)
    return kept


def unwrap_near(value, target, period):
    """value plus the whole number of periods that brings it nearest target."""
    return value + round((target - value) / period) * period


def unwrap_chain(values, period, first):
    """Each value unwrapped next to the one before it, the first next to first."""
    return unwrap_gaps(values, period, first)


def unwrap_gaps(values, period, first):
    """unwrap_chain over the values that are not None, leaving None in place."""
    out, last = [], first
    for v in values:
        if v is not None:
            last = unwrap_near(v, last, period)
        out.append(None if v is None else last)
    return out


def circular_median(values, period):
    """Median of delays known modulo the period, unwrapped around the first."""
    if not values:
        raise ValueError("no delays")
    return statistics.median(unwrap_near(v, values[0], period) for v in values)
