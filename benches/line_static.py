import math
import os
import re
import statistics
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import line
import line_tables
import linemeas as lm
from line_tables import read_tables  # noqa: F401

PERIOD = line.PERIOD
SETTLED = 0.1e-12       # largest spread of a held node's edges
TOLERANCE = 1.0e-12     # largest difference of a composed delay from the whole line
REPEAT = 0.1e-12        # fine 0 measured again after the sweep
SEGMENT_GUESS = 140e-12 # ten cells, within half a period of every corner
BAND_MUX_GUESS = 30e-12
CELL_GUESS = 15e-12
FINE_LEAD = 210e-12     # fine code change ahead of the first clk_out rise after it
FINE_SLOT = 2           # periods a fine code is held when a thermometer line changes
FINE_SHORT = 1          # periods for a change of bits 0 to 2 only
FINE_LAST = 3           # periods of fine 0 after fine 63
FINE_SPAN_GUESS = 3.0   # coarse steps in the fine span, on the low side of the 3.1 to 3.9 measured
TAP_SLOT = 2            # periods a tap select is held in the tap run
SWITCH_AFTER = 60e-12   # tap select change after the new tap falls
# line_sync opens its windows twice after `uic` whatever its inputs, up to 3.65 periods in (ss,
# doubled wires), and its clock drivers moved a clk_out edge in the tap run by 0.11 ps meanwhile.
# So every read starts after that: the part decks begin a period later than before, and a held
# whole-line run is read over its last 2.2 periods of six.
LEAD = 3                # periods before the first fine code
TAP_LEAD = 3            # periods before the first select
HELD_PERIODS = 6
MISMATCH_PERIODS = 6
HISTORY_CODES = [(1, 0, 20), (1, 0, 10), (1, 0, 0), (1, 0, 10)]
# The windows opened 1.73 (ss) to 2.12 (ss, doubled wires) periods after the end of the upd edge
# and stayed open up to 0.63 periods, so a slot of three periods with upd half a period in left
# no room at ss with doubled wires.
HISTORY_SLOT = 4        # periods between history code changes
HISTORY_FIRST = 4       # periods to the first history change
HISTORY_STROBE = 0.5    # upd this many periods after the codes in the history run
# line_sync acts on a rising upd, so upd must stay low for a period or more before the next rise
HISTORY_STROBE_WIDTH = 1.5 * PERIOD
HISTORY_CAP = 0.5e-12
SEGMENT_PROBES = "v(rxo) v(xline.p10) v(xline.p20) v(xline.p30) v(xline.t0)"
MISMATCH_SIGMA = 0.025  # V on one fin
MISMATCH_SEEDS = range(1, 11)


def setting(code):
    return line.setting(code)


# TABLE FILE

TABLE_HEADER = ["band tap delay from the ref pin to clk_out at fine 0, ps",
                "fine code delay over fine 0 at band 0 tap 0, ps"]


def write_tables(path, tables):
    """Write the line table file: corner, 64 coarse records, 64 fine records, latency if known."""
    line_tables.write_tables(path, tables, TABLE_HEADER)


# HELD TIMING

def held_timing(time, ref, node, vdd, start, stop, falling=False, ref_rising=True, name="node"):
    """A node's edges in [start, stop) against the reference edge before each, modulo the period:
    median delay, spread, and the narrowest high and low pulses wholly inside the window."""
    half = vdd / 2
    marks = lm.crossings(time, ref, half, ref_rising)
    rises = [t for t in lm.crossings(time, node, half, True) if start <= t < stop]
    falls = [t for t in lm.crossings(time, node, half, False) if start <= t < stop]
    edges = falls if falling else rises
    if not edges:
        raise lm.BenchError(f"{name}: no edge in the window")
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
    """The timing of a held node, or an error when it has fewer than two edges or they spread."""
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
        return settled(held_timing(time, ref, values, vdd, start, stop, falling, name=name), name)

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
    return [f".save {probes}"] + line.deck_tail(name, stop, step, probes)


def tap_times(first, cell):
    """Select changes, each 60 ps after the newly selected tap falls (first is tap 0's fall after the
    reference rise, cell the coarse step), so that the old and new taps are both low and the mux
    carries no edge. The last entry closes the last slot."""
    return [(TAP_LEAD + TAP_SLOT * tap) * PERIOD + 50e-12 + first + cell * tap + SWITCH_AFTER for tap in range(17)]


def tap_estimate(segments):
    """Tap 0's fall at band 0 and the coarse step, from the segment ends of a whole-line run."""
    return (segments["ends"][0] + segments["mux"]) % PERIOD, (segments["ends"][1] - segments["ends"][0]) / 10


def line_text(path=None):
    with open(path or os.path.join(line.ROOT, "spice", "dll_line.sp")) as handle:
        return re.sub(r"\n\+", " ", handle.read())


def line_wires(nets, path=None, optional=False):
    """The wire loads that spice/dll_line.sp puts on the named nets, so a part deck loads them as the
    line does. A net without one fails, unless optional."""
    found = {}
    for text in line_text(path).splitlines():
        fields = text.split()
        if len(fields) == 4 and fields[0].lower().startswith("cw_") and fields[2] == "vss":
            found[fields[1]] = fields[3]
    missing = [net for net in nets if net not in found]
    if missing and not optional:
        raise lm.BenchError("no wire load in dll_line for " + " ".join(missing))
    return [f"cw_{net} {net} vss {found[net]}" for net in nets if net in found]


def instance(name, path=None):
    found = [text for text in line_text(path).splitlines() if text.split()[:1] == [name]]
    if len(found) != 1:
        raise lm.BenchError(f"no single {name} in dll_line")
    return found[0]


def tap_path(path=None):
    """The tap mux as dll_line places it, and its select nets (row and column enables), in order."""
    mux = instance("xtap", path)
    fields = mux.split()
    if fields[1:17] != [f"tb{k}" for k in range(16)] or fields[-4:] != ["tout", "vdd", "vss", "tap_mux"]:
        raise lm.BenchError(f"tap mux of dll_line not wired as tb0 .. tb15, selects, tout: {mux}")
    selects = fields[17:-4]
    unknown = [net for net in selects if select_level(net, 0) is None]
    if unknown:
        raise lm.BenchError("tap mux select nets the tap run does not drive: " + " ".join(unknown))
    return mux, selects


def select_level(net, tap):
    """Level of a row enable (en0 .. en3, and en0b ..) or a column enable (k00 .. k33, and k00b ..)
    at tap: row tap & 3 is enabled, and every row takes column tap >> 2 as the line's idle rows do.
    None for any other net."""
    match = re.fullmatch(r"(en(\d)|k(\d)(\d))(b?)", net)
    if not match:
        return None
    if match.group(2) is not None:
        on = int(match.group(2)) == tap & 3
    else:
        on = int(match.group(4)) == tap >> 2
    return int(on != bool(match.group(5)))


def sync_path(nets, path=None):
    """line_sync as dll_line places it, with the named ports tied elsewhere (upd, open, holdb)."""
    fields = instance("xsync", path).split()
    ports = ["upd", "tout", "open", "holdb"]
    if fields[1:5] != ports:
        raise lm.BenchError(f"line_sync of dll_line does not start with {' '.join(ports)}")
    return " ".join([fields[0]] + [nets.get(net, net) for net in fields[1:5]] + fields[5:])


def fine_path(path=None):
    """The fine stage, fine_decode and out_buf as dll_line places them, the latches that carry the
    code from the pins fine5 .. fine0 to the fine stage held open, and the code nets among them.

    A latch held open passes its d net through its two 4-fin output inverters (qb, then q), which
    drive the code lines, so the part decks keep those and leave the rest of the latch out. The
    decks take all of it from the line, so they follow its fine code wiring."""
    lines = [instance(name, path) for name in ("xfine", "xdec", "xbuf")]
    pins = {f"fine{bit}" for bit in range(6)}
    decoded = set(lines[1].split()[1:-1]) - pins - {"vdd", "vss"}
    # the fine stage may take a latch's q net or its qb net
    by_output = {net: (name, d, q, qb) for name, d, q, qb in line.latches(path) for net in (q, qb)}
    wanted = [net for net in lines[0].split()[1:-1] if net in by_output]
    if not wanted:
        raise lm.BenchError("no latch drives the fine stage in dll_line")
    chain, seen = [], set()
    while wanted:
        name, d, q, qb = by_output[wanted.pop(0)]
        if name in seen:
            continue
        seen.add(name)
        chain.append((name, d, q, qb))
        if d in by_output:
            wanted.append(d)
        elif d not in pins | decoded:
            raise lm.BenchError(f"{name} takes {d}, which is neither a fine pin, a decode line nor a latch output")
    for name, d, q, qb in sorted(chain):
        lines += [f"N{name}p1 {qb} {d} vdd vdd pmos_lvt nfin=4",
                  f"N{name}n1 {qb} {d} vss vss nmos_lvt nfin=4",
                  f"N{name}p2 {q} {qb} vdd vdd pmos_lvt nfin=4",
                  f"N{name}n2 {q} {qb} vss vss nmos_lvt nfin=4"]
    nets = sorted(decoded | {net for _, _, q, qb in chain for net in (q, qb)})
    return lines, nets


def tap_deck(env, first, cell, step=line.STEP):
    """Tapped section, tap buffers, tap mux, fine stage at fine 0 and out_buf, with the selects stepped through every tap."""
    vdd, lines = part_header(env, "micskew line tap run", False)
    # rxo carries the first segment cell and the band 0 buffer, and band 0 goes through the band mux,
    # so tap 0 has the edge it has in the line
    lines += ["xc1 rxo p1 vdd vss coarse_cell",
              "xd1 p1 pd1 vdd vss tap_buf",
              "xbb0 rxo bb0 vdd vss tap_buf",
              "xband bb0 vss vss vss vss vss t0 vdd vdd vss vss open holdb vdd vss band_mux"]
    lines += [f"xs{k} t{k - 1} t{k} vdd vss coarse_cell" for k in range(1, 16)]
    lines += ["xd31 t15 tend vdd vss tap_buf"]
    lines += [f"xtb{k} t{k} tb{k} vdd vss tap_buf" for k in range(16)]
    mux, selects = tap_path()
    lines += [mux, "cload clk_out vss 20f",
              # line_sync clocks from tout, and its input inverter adds 1.2 ps to the path
              sync_path({"upd": "vss"})]
    # Fine 0 through the decode and the latches' output stages, whose drive on the code lines
    # moves the path by 0.5 ps against ideal code lines.
    fine, nets = fine_path()
    lines += fine + [f"vpin{bit} fine{bit} 0 0" for bit in range(6)]
    lines += line_wires(["rxo", "pd1", "bb0", "tend", "tout", "fout", "fend", "clkt", "clkf", "clkg"]
                        + [f"tb{k}" for k in range(16)])
    lines += line_wires(nets + ["clkr", "clkrb"] + selects, optional=True)
    times = tap_times(first, cell)
    for net in selects:
        level = select_level(net, 0)
        points = [(0.0, level * vdd)]
        for tap, at in enumerate(times[1:16], 1):
            new = select_level(net, tap)
            if new != level:
                points += [(at, level * vdd), (at + line.CODE_EDGE, new * vdd)]
                level = new
        lines.append(f"vsel_{net} {net} 0 pwl({line.pwl(points)})")
    # the last pulse read ends up to 240 ps after the last slot
    stop = times[-1] + PERIOD
    probes = "v(src) v(clk_out) v(rxo) " + " ".join(f"v(t{k})" for k in range(16))
    return "\n".join(lines + part_tail("taps", stop, step, probes)) + "\n", stop


def tap_read(table, vdd, first, cell):
    """At every select: the delay to every tap node and to clk_out, clk_out's pulses, and rxo's delay.

    Every node is read over the whole slot, since the buffered taps do not see the select. clk_out is
    read after the selected node's falls from half a period after the select change, and its pulses
    only around the first, whose high phase ends before the next change."""
    time, columns = table
    source, out, rxo, nodes = columns[0], columns[1], columns[2], columns[3:19]
    times = tap_times(first, cell)
    half = vdd / 2
    marks = lm.crossings(time, source, half, True)
    rises = lm.crossings(time, out, half, True)
    falls = lm.crossings(time, out, half, False)
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    result = {"out": [], "out_high": [], "out_low": [], "node": [],
              "rxo": settled(held_timing(time, source, rxo, vdd, times[0], times[-1], name="tap run rxo"),
                             "tap run rxo")["delay"]}
    for tap in range(16):
        begin, end = times[tap], times[tap + 1]
        found, guess = [], result["rxo"] + BAND_MUX_GUESS
        for k, values in enumerate(nodes):
            name = f"tap run node {k} at tap {tap}"
            timing = settled(held_timing(time, source, values, vdd, begin, end, True, name=name), name)
            guess = lm.unwrap_near(timing["delay"], guess, PERIOD)
            found.append(guess)
            guess += CELL_GUESS
        node_falls = [t for t in lm.crossings(time, nodes[tap], half, False) if begin + 0.5 * PERIOD <= t < end]
        delays = []
        for fall in node_falls:
            after = [k for k, (t, kind) in enumerate(edges) if t > fall and kind == 1]
            if not after or edges[after[0]][0] - fall > PERIOD:
                raise lm.BenchError(f"tap run: no clk_out rise after tap node {tap} falls at {fall:.4e}")
            k = after[0]
            if k == 0 or k + 1 >= len(edges):
                raise lm.BenchError(f"tap run: clk_out rise at tap {tap} has no pulse on each side")
            mark = max((m for m in marks if m <= fall), default=None)
            if mark is None:
                raise lm.BenchError("tap run: node edge with no reference edge before it")
            delays.append(lm.unwrap_near(fall - mark, found[tap], PERIOD) + edges[k][0] - fall)
            if len(delays) == 1:
                result["out_low"].append(edges[k][0] - edges[k - 1][0])
                result["out_high"].append(edges[k + 1][0] - edges[k][0])
        if len(delays) < 2 or max(delays) - min(delays) > SETTLED:
            raise lm.BenchError(f"tap run: clk_out at tap {tap} did not settle ({len(delays)} edges, "
                                f"spread {(max(delays, default=0) - min(delays, default=0)) * 1e12:.3g} ps)")
        result["out"].append(statistics.median(delays))
        result["node"].append(found)
    return result


def fine_slots(codes):
    """Periods each fine code is held. The binary bits settle within one period (bit 2 within 0.002 ps
    at ss), and a thermometer change needs two (0.31 ps short after one at ss)."""
    slots = [FINE_SLOT]
    for old, new in zip(codes, codes[1:]):
        slots.append(FINE_SHORT if (old >> 3) == (new >> 3) else FINE_SLOT)
    return slots


def fine_span_guess(taps):
    """Fine 63 less fine 0 guessed from band 0's mean coarse step in the tap run."""
    node = taps["node"][0]
    return FINE_SPAN_GUESS * (node[15] - node[0]) / 15


def fine_schedule(phase, span=0.0):
    """Codes, change times and the clk_out rise each code is read at.

    A code's change comes FINE_LEAD ahead of its rise at the delay guessed from span, so the lead and
    the gap after the rise before do not shrink as the fine delay grows with a slow corner or doubled
    wires. The return to fine 0 keeps fine 63's shift, so it still comes after fine 63's rise, and
    it is held a period longer for that."""
    codes = list(range(64)) + [0]
    slots = fine_periods(codes)
    times, rises, at = [], [], LEAD
    for k, (code, slot) in enumerate(zip(codes, slots)):
        grid = at * PERIOD + 50e-12 + phase
        guess = span * code / 63
        times.append(grid + (guess if k < 64 else span))
        rises.append(grid + FINE_LEAD + (slot - 1) * PERIOD + guess)
        at += slot
    return codes, times, rises


def fine_times(phase, span=0.0):
    codes, times, _ = fine_schedule(phase, span)
    return codes, times


def fine_periods(codes):
    """fine_slots of the sweep, with the return to fine 0 held FINE_LAST periods."""
    return fine_slots(codes)[:-1] + [FINE_LAST]


def fine_phase(source_delay):
    """Offset of every fine code change from a reference edge, FINE_LEAD ahead of the clk_out rise."""
    return (source_delay - FINE_LEAD) % PERIOD


def fine_source_delay(taps):
    """The fine run's reference to clk_out delay: rx and one section cell, then tap 1 to clk_out, from the tap run."""
    node = taps["node"][1]
    return taps["rxo"] + (node[1] - node[0]) + (taps["out"][1] - node[1])


def tristate(name, out, data, enabled, vdd_net="vdd", vss_net="vss"):
    """A 4-fin tristate inverter like those of tap_mux; a disabled one only loads out."""
    on, off = (vss_net, vdd_net) if enabled else (vdd_net, vss_net)
    return [f"N{name}pi {name}p {data} vdd vdd pmos_lvt nfin=4",
            f"N{name}pe {out} {on} {name}p vdd pmos_lvt nfin=4",
            f"N{name}ne {out} {off} {name}n vss nmos_lvt nfin=4",
            f"N{name}ni {name}n {data} vss vss nmos_lvt nfin=4"]


def fine_deck_stop(rises):
    """One period after the last rise read."""
    return rises[-1] + PERIOD


def fine_deck(env, phase, span=0.0, step=line.STEP):
    """A tap buffer and the tap mux path, fine stage, decode, the fine latches' output stages and out_buf, one fine code a slot."""
    # This deck has no band mux, so its reference falls where the line's rises and the tap node
    # falls on it as tap 0 does in the line.
    vdd, lines = part_header(env, "micskew line fine run", True)
    lines += ["xdrive rxo t0 vdd vss coarse_cell",
              "xload t0 tl vdd vss coarse_cell",
              "xtb0 t0 tb0 vdd vss tap_buf"]
    # the selected column and row of tap_mux, with the three idle tristates that share each node
    lines += tristate("c0", "r0", "tb0", True)
    for k in (1, 2, 3):
        lines += tristate(f"c{k}", "r0", "vss", False)
    lines += tristate("y0", "tout", "r0", True)
    for k in (1, 2, 3):
        lines += tristate(f"y{k}", "tout", "vss", False)
    # line_sync loads tout and both fine stage taps as in the line, with no update
    lines += [sync_path({"upd": "vss", "open": "vss", "holdb": "vdd"}),
              "cw_r0 r0 vss {0.15f*wire_scale*wire_spread}",
              "cload clk_out vss 20f"]
    fine, nets = fine_path()
    lines += fine + line_wires(["tb0", "tout", "fout", "fend", "clkt", "clkf", "clkg"])
    lines += line_wires(nets + ["clkr", "clkrb"], optional=True)
    codes, times, rises = fine_schedule(phase, span)
    for bit in range(6):
        level = 0
        points = [(0.0, 0.0)]
        for code, at in zip(codes[1:], times[1:]):
            new = (code >> bit) & 1
            if new != level:
                points += [(at, level * vdd), (at + line.CODE_EDGE, new * vdd)]
                level = new
        lines += [f"vf{bit} sf{bit} 0 pwl({line.pwl(points)})",
                  f"rf{bit} sf{bit} fine{bit} 50"]
    stop = fine_deck_stop(rises)
    probes = "v(src) v(clk_out)"
    return "\n".join(lines + part_tail("fine", stop, step, probes)) + "\n", stop


def fine_read(table, vdd, phase, span=0.0):
    """Delay of every fine code over fine 0, from the last clk_out rise of each code's slot."""
    time, (source, out) = table
    codes, _, expected_rises = fine_schedule(phase, span)
    rises = lm.crossings(time, out, vdd / 2, True)
    marks = lm.crossings(time, source, vdd / 2, False)
    delays = []
    for code, expected in zip(codes, expected_rises):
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

def segment_read(table, vdd, stop):
    """From a whole-line run at band 1: delays and high pulses of rxo and the segment ends, and the band mux path."""
    time, columns = table
    ref, nodes = columns[0], columns[5:10]
    start = stop - 2.2 * PERIOD

    def timing(values, name, falling=False):
        return settled(held_timing(time, ref, values, vdd, start, stop, falling, name=name), name)

    found = [timing(values, name) for values, name in zip(nodes[:4], ("rxo", "p10", "p20", "p30"))]
    ends = [found[0]["delay"]]
    for k in range(1, 4):
        guess = ends[-1] + SEGMENT_GUESS if k == 1 else 2 * ends[-1] - ends[-2]
        ends.append(lm.unwrap_near(found[k]["delay"], guess, PERIOD))
    t0 = lm.unwrap_near(timing(nodes[4], "band 1 tap node 0", falling=True)["delay"], ends[1] + BAND_MUX_GUESS, PERIOD)
    if None in [f["high"] for f in found]:
        raise lm.BenchError("a segment end has no whole high pulse in the history run")
    return {"ends": ends, "high": [f["high"] for f in found], "mux": t0 - ends[1]}


def compose(taps, segments):
    """Delay of every band and tap at fine 0, and the settings whose held output has a runt.

    Band 0 is the tap run. A higher band adds its segment cells, and its band mux path replaces that of
    band 0; every input from a segment end is taken to have the path of input 1."""
    coarse, runts = {}, set()
    own = lm.unwrap_near(taps["node"][0][0] - taps["rxo"], BAND_MUX_GUESS, PERIOD)
    for band in range(4):
        shift, widen = 0.0, 0.0
        if band:
            shift = segments["ends"][band] - segments["ends"][0] + segments["mux"] - own
            widen = segments["high"][band] - segments["high"][0]
        for tap in range(16):
            coarse[(band, tap)] = taps["out"][tap] + shift
            high, low = taps["out_high"][tap] + widen, taps["out_low"][tap] - widen
            if min(high, low) < 0.4 * PERIOD:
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
    """The first code is held from the start. The first change comes after the latches' power-up
    openings, which last until 3.65 periods in from `uic`."""
    times = [0.0] + [(HISTORY_FIRST + HISTORY_SLOT * k) * PERIOD for k in range(len(HISTORY_CODES) - 1)]
    # The last opening comes up to 3.3 periods after its change, a steady edge leaves the mux a
    # period after that, and clk_out follows up to 0.7 periods later.
    return times, times[-1] + 6 * PERIOD


def history_diff(applied, records, preset, target=(1, 0, 10)):
    """Settled delay of target reached from above less that reached from below, and every slot's delay.
    The code held from the start (preset) comes before the first opening."""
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
        before = applied[k - 1] if k > 0 else preset
        if code == target and before != target:
            reached["above" if before > target else "below"] = value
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
    stop = 50e-12 + MISMATCH_PERIODS * PERIOD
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
