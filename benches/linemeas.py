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


# SWITCH WINDOWS

def node_edges(time, values, level):
    """Every crossing of level as (time, rising), in order."""
    return sorted([(t, True) for t in crossings(time, values, level, True)] +
                  [(t, False) for t in crossings(time, values, level, False)])


def same_level_spans(first, second):
    """Spans (start, end, high) in which two nodes given by their edges stand at the same level.

    Each node starts at the level its first edge leaves, so a node needs one edge at least."""
    if not first or not second:
        raise BenchError("a node has no edge to place its level")
    levels = [not first[0][1], not second[0][1]]
    marks = sorted([(t, 0, rising) for t, rising in first] + [(t, 1, rising) for t, rising in second])
    spans, last = [], None
    for t, which, rising in marks:
        if last is not None and levels[0] == levels[1] and t > last:
            spans.append((last, t, levels[0]))
        levels[which] = rising
        last = t
    return spans


def switch_margins(old, new, crossings_at):
    """Margins of a switch made at crossings_at (the two enable crossings) against the span in
    which the old and new nodes stand at the same level: the start margin is the earlier crossing
    less the span's start, the end margin the span's end less the later crossing.

    The span is the one that holds the earlier crossing. A switch that starts where the two
    nodes differ is measured against the nearer span on either side, so one margin is negative."""
    early, late = min(crossings_at), max(crossings_at)
    if not any(t < early for t, _ in old) or not any(t < early for t, _ in new):
        raise BenchError(f"a node has no edge before the switch at {early:.4e} s")
    spans = same_level_spans(old, new)
    holding = [span for span in spans if span[0] <= early < span[1]]
    before = [span for span in spans if span[1] <= early][-1:]
    after = [span for span in spans if span[0] > early][:1]
    if holding:
        start, end, high = holding[0]
    elif before and after:
        # the smaller of the two overruns: past the end of the span before, or ahead of the next
        start, end, high = before[0] if late - before[0][1] <= after[0][0] - early else after[0]
    elif before or after:
        start, end, high = (before or after)[0]
    else:
        raise BenchError(f"the two nodes never stand at the same level around the switch at {early:.4e} s")
    return {"start": start, "end": end, "high": high, "start_margin": early - start, "end_margin": end - late}


# LATE BANK

def late_settling(line_crossings, stage_edges, out_edges):
    """The falling output edge's arrival at a fine stage node less the last crossing of the code
    lines that load it.

    line_crossings are the code lines' crossings in one slot, stage_edges and out_edges the
    node's and the output's edges as (time, rising). The node's edge just ahead of an output fall
    gives the direction in which the falling edge crosses the node. The falling edge judged is the
    first one at the node after its last sampling edge ahead of the lines, so a line that moves
    after that edge has passed gives a negative margin."""
    if not line_crossings:
        raise BenchError("no code line moved")
    first, last = min(line_crossings), max(line_crossings)
    direction = None
    for fall in (t for t, rising in out_edges if not rising):
        ahead = [rising for t, rising in stage_edges if t < fall]
        if ahead:
            direction = ahead[-1]
            break
    if direction is None:
        raise BenchError("no fine stage edge ahead of a falling output edge")
    sampling = [t for t, rising in stage_edges if rising != direction and t <= first]
    if not sampling:
        raise BenchError("no sampling edge at the fine stage node before the code lines moved")
    arrival = [t for t, rising in stage_edges if rising == direction and t > sampling[-1]]
    if not arrival:
        raise BenchError("no falling edge at the fine stage node after the code lines moved")
    return arrival[0] - last
