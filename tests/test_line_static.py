import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import line
import line_static as ls
import linemeas as lm

PERIOD = line.PERIOD
VDD = 0.7


def tables(corner="tt", latency=None):
    coarse = {(b, t): 130.0 + 14.0 * (10 * b + t) for b in range(4) for t in range(16)}
    fine = {f: 0.6 * f for f in range(64)}
    return {"corner": corner, "coarse": coarse, "fine": fine, "latency": latency}


def square(edges, stop, step=1e-12, rise=10e-12):
    """Levels on a 1 ps grid; edges are (time, rising) in order."""
    time, values, level, index = [], [], 0.0, 0
    ordered = sorted(edges)
    t, k = 0.0, 0
    while t <= stop:
        while index < len(ordered) and ordered[index][0] + rise <= t:
            level = VDD if ordered[index][1] else 0.0
            index += 1
        value = level
        if index < len(ordered) and ordered[index][0] <= t:
            fraction = (t - ordered[index][0]) / rise
            value = VDD * fraction if ordered[index][1] else VDD * (1 - fraction)
        time.append(t)
        values.append(value)
        k += 1
        t = k * step
    return time, values


def clock(first, high, count, start_high=False):
    """Edges of a clock whose first rise (or fall) is at first, with a high pulse of high."""
    edges = []
    for k in range(count):
        at = first + k * PERIOD
        if start_high:
            edges += [(at, False), (at + PERIOD - high, True)]
        else:
            edges += [(at, True), (at + high, False)]
    return edges


# TABLE FILE

def test_tables_round_trip(tmp_path):
    path = tmp_path / "line_tables.txt"
    ls.write_tables(path, tables(latency=3))
    back = ls.read_tables(path)
    assert back["corner"] == "tt" and back["latency"] == 3
    assert back["coarse"][(3, 15)] == pytest.approx(130 + 14 * 45)
    assert back["coarse"][(1, 0)] == pytest.approx(270.0)
    assert back["fine"][63] == pytest.approx(37.8)
    ls.write_tables(path, tables())
    assert ls.read_tables(path)["latency"] is None


def test_tables_read_the_shared_case():
    case = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "line_tables_ss.txt")
    read = ls.read_tables(case)
    assert read["corner"] == "ss"
    assert read["coarse"][(2, 5)] == pytest.approx(617.5)
    assert read["fine"][1] == pytest.approx(0.7)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("coarse 2 7 ", "# coarse 2 7 "),
    lambda text: text.replace("fine 40 ", "# fine 40 "),
    lambda text: text.replace("corner tt\n", ""),
    lambda text: text.replace("fine 12 7.2000", "fine 12 7,2"),
    lambda text: text.replace("fine 12 7.2000", "fine 12 nan"),
    lambda text: text + "coarse 0 0 130.0\n",
    lambda text: text + "coarse 4 0 130.0\n",
    lambda text: text + "stray record\n",
    lambda text: text + "latency three\n",
])
def test_tables_missing_or_garbled_record_fails(tmp_path, change):
    path = tmp_path / "line_tables.txt"
    ls.write_tables(path, tables())
    path.write_text(change(path.read_text()))
    with pytest.raises(ValueError):
        ls.read_tables(path)


# HELD TIMING

def test_held_timing_known_delay_edge_and_pulses():
    stop = 2000e-12
    ref = square(clock(50e-12, 125e-12, 8), stop)
    # a node that falls 130 ps after each ref rise and stays high 110 ps
    node = square(clock(70e-12, 110e-12, 9), stop)
    time = ref[0]
    found = ls.held_timing(time, ref[1], node[1], VDD, 1000e-12, stop, falling=True)
    assert found["delay"] == pytest.approx(130e-12, abs=0.05e-12)
    assert found["high"] == pytest.approx(110e-12, abs=0.05e-12)
    assert found["low"] == pytest.approx(140e-12, abs=0.05e-12)
    assert found["spread"] == pytest.approx(0.0, abs=0.01e-12)
    rising = ls.held_timing(time, ref[1], node[1], VDD, 1000e-12, stop)
    assert rising["delay"] == pytest.approx(130e-12 + 140e-12 - PERIOD, abs=0.05e-12)


def test_held_timing_against_a_falling_reference():
    stop = 1500e-12
    ref = square(clock(50e-12, 125e-12, 6, start_high=True), stop)
    node = square(clock(50e-12 + 60e-12, 125e-12, 6), stop)
    found = ls.held_timing(ref[0], ref[1], node[1], VDD, 600e-12, stop, ref_rising=False)
    assert found["delay"] == pytest.approx(60e-12 + PERIOD - 125e-12 - PERIOD + 125e-12, abs=0.05e-12)


def test_settled_needs_two_close_edges():
    assert ls.settled({"count": 2, "spread": 0.05e-12}, "x")
    with pytest.raises(lm.BenchError, match="did not settle"):
        ls.settled({"count": 2, "spread": 0.3e-12}, "x")
    with pytest.raises(lm.BenchError):
        ls.settled({"count": 1, "spread": 0.0}, "x")


def test_held_timing_without_edges_fails():
    time = [k * 1e-12 for k in range(500)]
    flat = [0.0] * 500
    ref = square(clock(50e-12, 125e-12, 2), 499e-12)[1]
    with pytest.raises(lm.BenchError):
        ls.held_timing(time, ref, flat, VDD, 0.0, 499e-12)


# FINE RUN

def fine_table(step_ps, moved=0.0, drop=None, source_delay=140e-12, span=0.0):
    """A fine run whose codes are step_ps apart, read with span as the guessed fine span."""
    phase = ls.fine_phase(source_delay)
    codes, times, rises = ls.fine_schedule(phase, span)
    slots = ls.fine_periods(codes)
    stop = rises[-1] + PERIOD
    source = square(clock(50e-12, 125e-12, int(stop / PERIOD) + 1, start_high=True), stop)
    edges = []
    for k, (code, slot) in enumerate(zip(codes, slots)):
        grid = rises[k] - ls.FINE_LEAD - (slot - 1) * PERIOD - span * code / 63
        extra = moved if k == len(codes) - 1 else code * step_ps * 1e-12
        for period in range(slot):
            last = period == slot - 1
            if k == drop and last:
                continue
            # the first rise of a slot is 0.3 ps early, as if the code had not settled
            rise = grid + ls.FINE_LEAD + period * PERIOD + extra - (0.0 if last else 0.3e-12)
            edges += [(rise, True), (rise + 120e-12, False)]
    out = square(edges, stop)
    return (source[0], [source[1], out[1]]), phase


def test_fine_read_known_steps():
    table, phase = fine_table(0.6)
    fine = ls.fine_read(table, VDD, phase)
    assert len(fine) == 64
    assert fine[0] == pytest.approx(0.0, abs=1e-15)
    assert fine[1] == pytest.approx(0.6e-12, abs=0.02e-12)
    assert fine[63] == pytest.approx(37.8e-12, abs=0.02e-12)


def test_fine_read_follows_a_wide_span_with_its_guess():
    # 1.1 ps a code puts fine 63 69.3 ps late, past the window of a fixed schedule
    span = 3.0 * 19e-12
    table, phase = fine_table(1.1, span=span)
    fine = ls.fine_read(table, VDD, phase, span)
    assert fine[63] == pytest.approx(69.3e-12, abs=0.02e-12)
    assert fine[40] == pytest.approx(44.0e-12, abs=0.02e-12)
    table, phase = fine_table(1.1)
    with pytest.raises(lm.BenchError, match="0 clk_out rises read for fine 5"):
        ls.fine_read(table, VDD, phase)


@pytest.mark.parametrize("span", [0.0, 40e-12, 60e-12])
def test_fine_changes_keep_their_lead_and_follow_the_rise_before(span):
    # actual delays up to a fifth above the guess, as a span of 3.6 coarse steps gives against 3.0
    codes, times, rises = ls.fine_schedule(ls.fine_phase(140e-12), span)
    late = [1.2 * span * code / 63 for code in codes]
    for k in range(1, len(codes)):
        assert rises[k] + late[k] - span * codes[k] / 63 - times[k] >= ls.FINE_LEAD - 1e-15
        assert times[k] - (rises[k - 1] + late[k - 1] - span * codes[k - 1] / 63) >= 25e-12
    assert ls.fine_deck_stop(rises) == pytest.approx(rises[-1] + PERIOD)


def test_fine_slots_hold_two_periods_at_a_thermometer_change():
    codes, times = ls.fine_times(0.0)
    slots = ls.fine_slots(codes)
    assert [code for code, slot in zip(codes, slots) if slot == 2] == [0, 8, 16, 24, 32, 40, 48, 56, 0]
    assert slots[4] == 1 and slots[12] == 1 and slots[7] == 1
    assert times[-1] - times[0] == pytest.approx((64 + 8) * PERIOD)
    assert ls.fine_slots([5, 6, 7, 8, 16, 17]) == [2, 1, 1, 2, 2, 1]
    assert ls.fine_periods(codes)[-1] == ls.FINE_LAST == 3


def test_tap_run_reads_after_the_power_up_windows():
    # line_sync's power-up windows last up to 3.65 periods, and tap 0 is read from half a period after its select
    times = ls.tap_times(FIRST, CELL)
    assert times[0] == pytest.approx(3 * PERIOD + 50e-12 + FIRST + ls.SWITCH_AFTER)
    assert times[0] + 0.5 * PERIOD > 3.65 * PERIOD
    codes, _, rises = ls.fine_schedule(0.0)
    assert rises[0] > 3.65 * PERIOD


def test_fine_read_fails_on_a_missing_edge_or_a_moved_fine_0():
    table, phase = fine_table(0.6, drop=20)
    with pytest.raises(lm.BenchError, match="fine 20"):
        ls.fine_read(table, VDD, phase)
    table, phase = fine_table(0.6, moved=0.3e-12)
    with pytest.raises(lm.BenchError, match="moved"):
        ls.fine_read(table, VDD, phase)


# COMPOSITION

def tap_parts(stretch=0.0):
    """Tap run results: rxo at 12 ps, tap 0 30 ps after rxo, 14 ps a cell, 100 ps plus 0.5 ps a tap to clk_out."""
    nodes = [[42e-12 + 14e-12 * k for k in range(16)] for _ in range(16)]
    return {"rxo": 12e-12, "node": nodes,
            "out": [42e-12 + 14e-12 * k + 100e-12 + 0.5e-12 * k for k in range(16)],
            "out_high": [125e-12 - stretch] * 16, "out_low": [125e-12 + stretch] * 16}


def segments(mux=31e-12, highs=(125e-12, 124.5e-12, 124e-12, 123.5e-12)):
    return {"ends": [12e-12 + 140e-12 * b for b in range(4)], "high": list(highs), "mux": mux}


def test_compose_adds_segments_and_the_band_mux_path():
    coarse, runts = ls.compose(tap_parts(), segments())
    assert coarse[(0, 0)] == pytest.approx(142e-12)
    assert coarse[(0, 15)] == pytest.approx(142e-12 + 15 * 14.5e-12)
    # band 2 adds twenty segment cells, and its band mux path is 1 ps longer than band 0's
    assert coarse[(2, 5)] == pytest.approx(142e-12 + 5 * 14.5e-12 + 280e-12 + 1e-12)
    assert runts == set()


def test_compose_flags_runts_from_the_tap_run_and_the_segments():
    # a tap path that widens the output high pulse by 30 ps leaves a 95 ps low pulse everywhere
    coarse, runts = ls.compose(tap_parts(stretch=30e-12), segments())
    assert len(runts) == 64
    # a segment end whose high pulse is 26 ps longer than rxo's leaves band 3 with 99 ps low pulses
    coarse, runts = ls.compose(tap_parts(), segments(highs=(125e-12, 125e-12, 125e-12, 151e-12)))
    assert runts == {(3, t) for t in range(16)}
    coarse, runts = ls.compose(tap_parts(), segments(highs=(125e-12, 125e-12, 125e-12, 99e-12)))
    assert runts == {(3, t) for t in range(16)}


def test_agreement_picks_the_worst_in_either_order():
    coarse = {(b, t): 130e-12 + 14e-12 * (10 * b + t) for b in range(4) for t in range(16)}
    fine = [0.6e-12 * f for f in range(64)]
    good = ls.composed(coarse, fine, (1, 8, 63))
    low = ls.composed(coarse, fine, (0, 0, 0))
    for measured in ({(1, 8, 63): (good + 0.3e-12) % PERIOD, (0, 0, 0): low - 0.8e-12},
                     {(0, 0, 0): low - 0.8e-12, (1, 8, 63): (good + 0.3e-12) % PERIOD}):
        worst, where = ls.agreement(coarse, fine, measured)
        assert worst == pytest.approx(-0.8e-12)
        assert where == (0, 0, 0)


def test_lock_code_reaches_one_period_near_mid_fine():
    coarse = {(b, t): 130e-12 + 14e-12 * (10 * b + t) for b in range(4) for t in range(16)}
    fine = [0.6e-12 * f for f in range(64)]
    band, tap, code = ls.lock_code(coarse, fine, set())
    assert abs(coarse[(band, tap)] + fine[code] - PERIOD) <= 0.3e-12
    assert 3 <= tap <= 12
    assert (band, tap, code) == (0, 7, 37)
    # band 0 tap 7 with a runt leaves tap 8 at the low end of the fine range
    assert ls.lock_code(coarse, fine, {(0, 7)}) == (0, 8, 13)
    assert ls.lock_code({k: v + PERIOD for k, v in coarse.items()}, fine, set()) is None


def test_sweep_delays_leave_out_runts():
    coarse = {(b, t): 130e-12 + 14e-12 * (10 * b + t) for b in range(4) for t in range(16)}
    fine = [0.6e-12 * f for f in range(64)]
    delays = ls.sweep_delays(coarse, fine, {(0, 12)})
    assert (0, 12, 0) not in delays and (0, 11, 0) in delays
    assert delays[(0, 0, 63)] == pytest.approx(130e-12 + 37.8e-12)
    figures, notes = line.sweep_figures(delays)
    assert figures["coarse_reversals"] == 1
    assert "fine_span_steps" not in figures
    assert figures["start_delay_ps"] == pytest.approx(130 + 32 * 0.6)
    assert ls.sweep_delays(coarse, fine, {(0, 0)}).get((0, 0, 5)) is None


# HISTORY

def test_history_difference_sign_and_slots():
    applied = [(1, 0, 20), (1, 0, 10), (1, 0, 0), (1, 0, 10)]
    records = [(0, 300e-12 % PERIOD, False), (1, 294.1e-12 % PERIOD, False), (1, 294.3e-12 % PERIOD, False),
               (1, 200e-12, True), (2, 288e-12 % PERIOD, False), (3, 294.0e-12 % PERIOD, False)]
    diff, delays = ls.history_diff(applied, records, (1, 0, 30))
    assert diff == pytest.approx(0.2e-12, abs=1e-16)
    assert delays[(1, 0, 10)] == pytest.approx(44.2e-12)
    # the other order of approach gives the other sign
    applied = [(1, 0, 0), (1, 0, 10), (1, 0, 20), (1, 0, 10)]
    diff, _ = ls.history_diff(applied, records, (1, 0, 30))
    assert diff == pytest.approx(-0.2e-12, abs=1e-16)


def test_history_takes_the_held_first_code_as_the_one_before_the_first_opening():
    applied = [(1, 0, 10), (1, 0, 0), (1, 0, 10)]
    records = [(0, 44.3e-12, False), (1, 40e-12, False), (2, 44.0e-12, False)]
    diff, _ = ls.history_diff(applied, records, (1, 0, 20))
    assert diff == pytest.approx(0.3e-12, abs=1e-16)
    with pytest.raises(lm.BenchError, match="above"):
        ls.history_diff(applied, records, (1, 0, 10))


def test_history_needs_both_approaches():
    applied = [(1, 0, 20), (1, 0, 10), (1, 0, 0), (1, 0, 10)]
    records = [(1, 44e-12, False), (3, 44e-12, True)]
    with pytest.raises(lm.BenchError, match="below"):
        ls.history_diff(applied, records, (1, 0, 30))


def test_history_schedule_approaches_from_both_sides():
    codes = ls.HISTORY_CODES
    assert codes[1] == codes[3] == (1, 0, 10)
    assert codes[0] > codes[1] > codes[2]
    times, stop = ls.history_times()
    assert len(times) == len(codes) and times[0] == 0.0
    assert [b - a for a, b in zip(times[1:], times[2:])] == pytest.approx([ls.HISTORY_SLOT * PERIOD] * 2)
    assert stop > times[-1] + 3 * PERIOD


def test_history_strobe_falls_a_period_before_the_next_rise():
    env = {"SIGNOFF_VDD": "0.7", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    times, stop = ls.history_times()
    text = line.deck(env, "history", ls.HISTORY_CODES, times, stop, held=True, strobe_at=ls.HISTORY_STROBE,
                     first_strobe=False, strobe_width=ls.HISTORY_STROBE_WIDTH)
    strobe = [l for l in text.split("\n") if l.startswith("vs_upd")][0]
    values = [float(x) for x in strobe.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[::2], values[1::2]))
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w > 0]
    falls = [t for (t, v), (_, w) in zip(points, points[1:]) if v > 0 and w == 0]
    # no upd for the held first code, then one a change
    assert rises == pytest.approx([t + ls.HISTORY_STROBE * PERIOD for t in times[1:]])
    for rise, fall in zip(rises[1:], falls):
        assert rise - fall >= PERIOD


# MISMATCH

CELLS = """.subckt inv in out vdd vss
Np1 out in vdd vdd pmos_lvt nfin=1
Nn1 out in vss vss nmos_lvt nfin=4
C1 out vss {0.15f*wire_scale*wire_spread} m=1
.ends
.subckt buf in out vdd vss
Np1 mid in vdd vdd pmos_lvt nfin=2
Nn1 mid in vss vss nmos_lvt nfin=2
.ends
"""

LINE = """.subckt dll_line a b vdd vss
xa a m vdd vss inv
xb m n vdd vss inv
xc n b
+ vdd vss buf
.ends dll_line
"""


def draws(text):
    return [float(l.split("delvtrand=")[1]) for l in text.splitlines() if "delvtrand=" in l]


def test_mismatched_line_gives_every_instance_its_own_draws():
    cells = ls.subckts(CELLS)
    assert set(cells) == {"inv", "buf"}
    text = ls.mismatched_line(LINE, cells, 1)
    assert ".subckt inv_xa in out vdd vss" in text and ".subckt inv_xb in out vdd vss" in text
    assert "xa a m vdd vss inv_xa" in text and "xc n b vdd vss buf_xc" in text
    assert all("delvtrand=" in l for l in text.splitlines() if l.startswith("N"))
    assert "delvtrand" not in "".join(l for l in text.splitlines() if l.startswith("C"))
    values = draws(text)
    assert len(values) == 6 and len(set(values)) == 6
    assert draws(ls.mismatched_line(LINE, cells, 1)) == values
    assert draws(ls.mismatched_line(LINE, cells, 2)) != values


def test_mismatch_sigma_falls_with_root_nfin():
    rng = np.random.default_rng(5)
    one, four = [], []
    for _ in range(2000):
        values = draws(ls.mismatched(ls.subckts(CELLS)["inv"], "inv_x", rng))
        one.append(values[0])
        four.append(values[1])
    assert np.std(one) == pytest.approx(0.025, rel=0.08)
    assert np.std(four) == pytest.approx(0.0125, rel=0.08)


def test_mismatched_line_fails_on_an_unknown_cell_or_device_without_fins():
    with pytest.raises(lm.BenchError, match="buf"):
        ls.mismatched_line(LINE, {"inv": ls.subckts(CELLS)["inv"]}, 1)
    with pytest.raises(lm.BenchError, match="nfin"):
        ls.mismatched(".subckt inv a b\nNn1 b a vss vss nmos_lvt\n.ends", "x", np.random.default_rng(1))


def test_mismatch_figures_known_answer():
    steps = [14e-12] * 15
    first = [20e-12 + sum(steps[:k]) for k in range(16)]
    second = list(first)
    for k in range(9, 16):
        second[k] += 1e-12          # step 8 to 9 is 15 ps
    runs = [{"taps": first, "out": {"high": 125e-12}}, {"taps": second, "out": {"high": 120e-12}}]
    figures = ls.mismatch_figures(runs, 9)
    assert figures["step_min_ps"] == pytest.approx(14.0)
    assert figures["step_max_ps"] == pytest.approx(15.0)
    assert figures["step_mean_ps"] == pytest.approx(14 + 1 / 30)
    # k taken from tap 8 to 9 (15 ps) and used from 9 to 10 (14 ps)
    assert figures["handoff_worst_ps"] == pytest.approx(1.0)
    assert figures["handoff_any_tap_worst_ps"] == pytest.approx(1.0)
    assert figures["duty_min_pct"] == pytest.approx(48.0)
    assert figures["duty_max_pct"] == pytest.approx(50.0)


# BAND AND TAP RUNS

def falling_clock(fall, stop, high=125e-12):
    """A clock that falls at fall + k periods and rises high before each fall."""
    count = int(stop / PERIOD) + 3
    first = fall % PERIOD
    edges = []
    for k in range(-1, count):
        at = first + k * PERIOD
        edges += [(at - high, True), (at, False)]
    return sorted(e for e in edges if e[0] > -PERIOD)


def rising_clock(rise, stop, high=125e-12):
    count = int(stop / PERIOD) + 3
    first = rise % PERIOD
    edges = []
    for k in range(-1, count):
        at = first + k * PERIOD
        edges += [(at, True), (at + high, False)]
    return sorted(edges)


def test_band_read_unwraps_along_the_line():
    band, stop = 2, 50e-12 + 7 * PERIOD
    ref = square(rising_clock(50e-12, stop), stop)
    rxo = rising_clock(50e-12 + 12e-12, stop)
    segments = [rising_clock(50e-12 + 12e-12 + 118e-12 * (k + 1), stop) for k in range(3)]
    # band 2 starts 30 ps after p20 and each tap is 14 ps after the one before, tap 3 with a 110 ps high pulse
    taps = [falling_clock(50e-12 + 12e-12 + 236e-12 + 30e-12 + 14e-12 * k, stop, 110e-12 if k == 3 else 125e-12)
            for k in range(16)]
    out = rising_clock(50e-12 + 12e-12 + 236e-12 + 30e-12 + 14e-12 * 15 + 105e-12, stop)
    columns = [ref[1], square(out, stop)[1], square(rxo, stop)[1]]
    columns += [square(e, stop)[1] for e in segments + taps]
    run = ls.band_read((ref[0], columns), VDD, band, stop)
    assert run["rxo"] == pytest.approx(12e-12, abs=0.05e-12)
    assert run["taps"][0] == pytest.approx(278e-12, abs=0.05e-12)
    assert run["taps"][15] == pytest.approx(278e-12 + 210e-12, abs=0.05e-12)
    assert run["cell"] == pytest.approx(14e-12, abs=0.05e-12)
    assert run["high"][3] == pytest.approx(110e-12, abs=0.05e-12)
    assert run["low"][3] == pytest.approx(140e-12, abs=0.05e-12)
    assert run["out"]["delay"] == pytest.approx((593e-12) % PERIOD, abs=0.05e-12)


def test_band_read_fails_on_a_node_that_does_not_repeat():
    band, stop = 0, 50e-12 + 6 * PERIOD
    ref = square(rising_clock(50e-12, stop), stop)
    flat = [0.0] * len(ref[0])
    columns = [ref[1]] + [flat] * 21
    with pytest.raises(lm.BenchError):
        ls.band_read((ref[0], columns), VDD, band, stop)


FIRST, CELL = 42e-12, 14e-12


def tap_table(stop_node=None):
    """Tap run table: rxo 12 ps after the reference, tap node k falls 42 + 14k ps after it, and clk_out
    rises 100 + 0.5 t ps after the selected node t falls and falls 120 ps later. Node stop_node stops
    switching."""
    times = ls.tap_times(FIRST, CELL)
    stop = times[-1] + PERIOD

    def select_at(t):
        return max([0] + [k for k, at in enumerate(times[:16]) if at <= t])

    ref = square(rising_clock(50e-12, stop), stop)
    rxo = square(rising_clock(62e-12, stop), stop)[1]
    nodes, edges = [], []
    for k in range(16):
        falls = falling_clock(50e-12 + FIRST + CELL * k, stop)
        if k == stop_node:
            falls = [e for e in falls if e[0] < 3e-9]
        nodes.append(square(falls, stop)[1])
        # clk_out follows the selected node inverted, with its high pulse 5 ps short
        for at, rising in falls:
            if select_at(at) == k:
                edges.append((at + 100e-12 + 0.5e-12 * k - (5e-12 if rising else 0.0), not rising))
    out = square(sorted(edges), stop)[1]
    return (ref[0], [ref[1], out, rxo] + nodes)


def test_tap_times_fall_between_the_old_and_new_taps():
    times = ls.tap_times(FIRST, CELL)
    for tap in range(1, 16):
        phase = (times[tap] - 50e-12) % PERIOD
        new = (FIRST + CELL * tap) % PERIOD
        assert (phase - new) % PERIOD == pytest.approx(ls.SWITCH_AFTER)
        assert times[tap] - times[tap - 1] == pytest.approx(ls.TAP_SLOT * PERIOD + CELL)


def test_tap_read_delay_to_every_node_and_to_clk_out():
    taps = ls.tap_read(tap_table(), VDD, FIRST, CELL)
    assert taps["rxo"] == pytest.approx(12e-12, abs=0.05e-12)
    assert taps["node"][4][0] == pytest.approx(42e-12, abs=0.05e-12)
    # tap 15 falls 252 ps after the reference, past the period
    assert taps["node"][9][15] == pytest.approx(252e-12, abs=0.05e-12)
    assert taps["out"][0] == pytest.approx(142e-12, abs=0.05e-12)
    assert taps["out"][15] == pytest.approx(252e-12 + 107.5e-12, abs=0.05e-12)
    assert taps["out_high"][3] == pytest.approx(120e-12, abs=0.05e-12)
    assert taps["out_low"][3] == pytest.approx(130e-12, abs=0.05e-12)
    assert min(taps["out_low"]) == pytest.approx(130e-12, abs=0.05e-12)
    assert ls.fine_source_delay(taps) == pytest.approx(12e-12 + 14e-12 + 100.5e-12, abs=0.05e-12)


def test_tap_read_fails_on_a_node_that_stops_or_a_missing_rise():
    with pytest.raises(lm.BenchError, match="node 6"):
        ls.tap_read(tap_table(stop_node=6), VDD, FIRST, CELL)
    table = tap_table()
    time, columns = table
    columns[1] = [0.0] * len(time)
    with pytest.raises(lm.BenchError, match="clk_out"):
        ls.tap_read(table, VDD, FIRST, CELL)


def test_tap_estimate_from_the_segment_ends():
    first, cell = ls.tap_estimate(segments())
    assert first == pytest.approx(12e-12 + 31e-12)
    assert cell == pytest.approx(14e-12)


def test_segment_read_ends_pulses_and_band_mux_path():
    stop = 50e-12 + ls.HELD_PERIODS * PERIOD + 6 * PERIOD
    ref = square(rising_clock(50e-12, stop), stop)
    flat = [0.0] * len(ref[0])
    ends = [12e-12 + 140e-12 * k for k in range(4)]
    columns = [ref[1]] + [flat] * 4
    columns += [square(rising_clock(50e-12 + d, stop, high), stop)[1]
                for d, high in zip(ends, (125e-12, 124.6e-12, 124.2e-12, 123.8e-12))]
    columns.append(square(falling_clock(50e-12 + ends[1] + 31e-12, stop), stop)[1])
    found = ls.segment_read((ref[0], columns), VDD, stop)
    assert found["ends"] == pytest.approx(ends, abs=0.05e-12)
    assert found["high"][3] == pytest.approx(123.8e-12, abs=0.05e-12)
    assert found["mux"] == pytest.approx(31e-12, abs=0.05e-12)
    columns[8] = flat
    with pytest.raises(lm.BenchError, match="p30"):
        ls.segment_read((ref[0], columns), VDD, stop)


# PART DECKS

ENV = {"SIGNOFF_VDD": "0.7", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}


def test_part_decks_take_their_wire_loads_from_the_line():
    with open(os.path.join(line.ROOT, "spice", "dll_line.sp")) as handle:
        loads = {l.split()[1]: l.split()[3] for l in handle if l.startswith("cw_")}
    text, stop = ls.tap_deck(ENV, FIRST, CELL)
    assert f"cw_tout tout vss {loads['tout']}" in text and f"cw_tb7 tb7 vss {loads['tb7']}" in text
    assert stop > ls.tap_times(FIRST, CELL)[-1]
    assert "xtap tb0 tb1" in text and "band_mux" in text
    text, stop = ls.fine_deck(ENV, 100e-12)
    _, nets = ls.fine_path()
    assert [net for net in nets if net in loads]
    assert all(f"cw_{net} {net} vss {loads[net]}" in text for net in nets if net in loads)
    assert "code_latch" not in text and "fine_decode" in text
    with pytest.raises(lm.BenchError, match="tb99"):
        ls.line_wires(["tout", "tb99"])


def pwl_level(text, net, at):
    """Level of the ideal source on net at a time, from its pwl points."""
    source = [l for l in text.split("\n") if l.startswith(f"vsel_{net} ")][0]
    values = [float(x) for x in source.split("pwl(")[1].rstrip(")").split()]
    level = values[1]
    for t, v in zip(values[0::2], values[1::2]):
        if t <= at:
            level = v
    return level


def test_tap_deck_steps_the_select_at_every_slot():
    text, _ = ls.tap_deck(ENV, FIRST, CELL)
    times = ls.tap_times(FIRST, CELL)
    for tap in range(16):
        middle = (times[tap] + times[tap + 1]) / 2
        rows = [r for r in range(4) if pwl_level(text, f"en{r}", middle) == pytest.approx(VDD)]
        assert rows == [tap & 3]
        assert all(pwl_level(text, f"en{r}b", middle) == pytest.approx(VDD - pwl_level(text, f"en{r}", middle))
                   for r in range(4))
        # every row takes the tap's column, as the line's idle rows do
        for r in range(4):
            columns = [j for j in range(4) if pwl_level(text, f"k{r}{j}", middle) == pytest.approx(VDD)]
            assert columns == [tap >> 2]
            assert pwl_level(text, f"k{r}{tap >> 2}b", middle) == pytest.approx(0.0)
    # en0 and en1 swap at the first select change
    source = [l for l in text.split("\n") if l.startswith("vsel_en1 ")][0]
    assert float(source.split("pwl(")[1].split()[2]) == pytest.approx(times[1], abs=1e-16)


def test_select_levels_of_rows_and_columns():
    assert ls.select_level("en1", 5) == 1 and ls.select_level("en1b", 5) == 0
    assert ls.select_level("en0", 5) == 0 and ls.select_level("en0b", 5) == 1
    assert ls.select_level("k31", 5) == 1 and ls.select_level("k31b", 5) == 0
    assert ls.select_level("k30", 5) == 0 and ls.select_level("k13", 12) == 1
    assert ls.select_level("s0", 5) is None and ls.select_level("tq0", 5) is None


def test_tap_and_sync_paths_follow_the_line(tmp_path):
    mux, selects = ls.tap_path()
    assert mux.startswith("xtap tb0 tb1 ") and mux.endswith(" tout vdd vss tap_mux")
    assert len(selects) == 40 and "en3b" in selects and "k23b" in selects
    assert ls.sync_path({"upd": "vss", "open": "vss", "holdb": "vdd"}).startswith("xsync vss tout vss vdd clkt ")
    path = tmp_path / "dll_line.sp"
    path.write_text(".subckt dll_line a b\nxtap tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15"
                    " s0 s1 tout vdd vss tap_mux\nxsync tout upd open holdb clkt vdd vss line_sync\n.ends\n")
    with pytest.raises(lm.BenchError, match="s0 s1"):
        ls.tap_path(str(path))
    with pytest.raises(lm.BenchError, match="upd tout open holdb"):
        ls.sync_path({}, str(path))
    path.write_text(".subckt dll_line a b\n.ends\n")
    with pytest.raises(lm.BenchError, match="no single xtap"):
        ls.tap_path(str(path))


SHORT_FINE = """.subckt dll_line a b
xfine tout fout th0 fq5 lq5 uh0 fend vdd vss fine_stage
xdec fine5 fine4 fine3 fine2 fine1 fine0 tcb0 fb5 vdd vss fine_decode
xbuf fout clk_out vdd vss out_buf
xlfine5 fb5 clkf fqb5 fq5 vdd vss code_latch
xlth0 tcb0 clkf thb0 th0 vdd vss code_latch
xlate5 fqb5 clkg clkgb lqb5 lq5 vdd vss sel_latch
xluh0 thb0 clkg clkgb uhb0 uh0 vdd vss sel_latch
xlband0 band0 clkt bq0 bqb0 vdd vss code_latch
.ends
"""


def test_fine_path_follows_the_latches_from_the_pins_to_the_fine_stage(tmp_path):
    path = tmp_path / "dll_line.sp"
    path.write_text(SHORT_FINE)
    lines, nets = ls.fine_path(str(path))
    assert lines[:3] == SHORT_FINE.split("\n")[1:4]
    # each latch held open: the inverter next to the storage node drives its qb net, the next one its q net
    for stage in ("Nxlfine5p1 fq5 fb5 vdd vdd pmos_lvt nfin=4", "Nxlfine5n2 fqb5 fq5 vss vss nmos_lvt nfin=4",
                  "Nxlate5p1 lq5 fqb5 vdd vdd pmos_lvt nfin=4", "Nxluh0p1 uh0 thb0 vdd vdd pmos_lvt nfin=4",
                  "Nxlth0p2 thb0 th0 vdd vdd pmos_lvt nfin=4"):
        assert stage in lines
    assert not any(l.startswith("Nxlband0") for l in lines)
    assert len(lines) == 3 + 4 * 4
    assert set(nets) == {"tcb0", "fb5", "fq5", "fqb5", "th0", "thb0", "lq5", "lqb5", "uh0", "uhb0"}


def test_fine_path_fails_on_a_line_it_cannot_follow(tmp_path):
    path = tmp_path / "dll_line.sp"
    path.write_text(".subckt dll_line a b\nxfine a b t0 fine_stage\nxbuf b c vdd vss out_buf\n.ends\n")
    with pytest.raises(lm.BenchError, match="xdec"):
        ls.fine_path(str(path))
    path.write_text(SHORT_FINE.replace("xluh0 thb0", "xluh0 zz"))
    with pytest.raises(lm.BenchError, match="xluh0 takes zz"):
        ls.fine_path(str(path))
    path.write_text(SHORT_FINE.replace("th0 fq5 lq5 uh0", "t0 f5 l5 u0"))
    with pytest.raises(lm.BenchError, match="no latch drives the fine stage"):
        ls.fine_path(str(path))


def test_part_decks_place_the_fine_stage_as_the_line_does():
    with open(os.path.join(line.ROOT, "spice", "dll_line.sp")) as handle:
        placed = [l.strip() for l in handle if l.split()[:1] in (["xfine"], ["xdec"], ["xbuf"])]
    assert len(placed) == 3
    fine_nets = placed[0].split()[3:-4]
    for text in (ls.tap_deck(ENV, FIRST, CELL)[0], ls.fine_deck(ENV, 100e-12)[0]):
        rows = text.split("\n")
        for instance in placed:
            assert instance in rows
        # every code line of the fine stage is driven by a latch's output stage
        driven = {row.split()[1] for row in rows if row.startswith("N") and " pmos_lvt nfin=4" in row}
        assert set(fine_nets) <= driven
        assert "code_latch" not in text and "sel_latch" not in text
    assert "vpin5 fine5 0 0" in ls.tap_deck(ENV, FIRST, CELL)[0]
    assert "rf5 sf5 fine5 50" in ls.fine_deck(ENV, 100e-12)[0]


@pytest.mark.parametrize("cell, stages", [("code_latch", ("Np3 qb s", "Np5 q qb")), ("sel_latch", ("Np2 qb s", "Np3 q qb"))])
def test_latch_output_stages_have_the_fins_the_part_decks_give_them(cell, stages):
    with open(os.path.join(line.ROOT, "build", "cells", f"{cell}.spice")) as handle:
        text = handle.read()
    for stage in stages:
        (row,) = [l for l in text.split("\n") if l.startswith(stage)]
        assert row.endswith("nfin=4")


def test_lock_run_reads_after_the_power_up_opening():
    start = 50e-12 + (ls.HELD_PERIODS - 2.2) * PERIOD
    assert start > 3.65 * PERIOD
    # the first clk_out edge through the line at a delay of one period leaves the line two periods in
    assert start > 50e-12 + 2 * PERIOD + 15e-12
