import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import line
import line_change
import line_static
import linemeas as lm

PERIOD = line.PERIOD
FAST = line_change.FAST_PERIOD
VDD = 0.7


def slots(period=PERIOD):
    """The 4 GHz run ends with its band changes, the 5 GHz run makes the hand-offs alone."""
    return line_change.change_codes(band=period == PERIOD)


def schedule(period=PERIOD):
    codes, times, _, _, stop = line_change.schedule(slots(period), period)
    return codes, times, stop


CHANGE_CODES = schedule()[0]
KINDS = ("handoff at fine 8, row crossing", "handoff at fine 8, one column",
         "handoff at fine 55, row crossing", "handoff at fine 55, one column")

# In the 4 GHz run at ss the latches opened 1.65 to 2.57 periods after upd and stayed open up to
# 0.87 periods.
OPEN_FIRST, OPEN_LAST, OPEN_LENGTH = 1.65, 2.57, 0.87


# SCHEDULE

@pytest.mark.parametrize("codes", [CHANGE_CODES, line_static.HISTORY_CODES])
def test_taps_move_by_one_unless_the_band_changes(codes):
    for old, new in zip(codes, codes[1:]):
        if old[0] == new[0]:
            assert abs(old[1] - new[1]) <= 1


def test_every_handoff_runs_up_and_down_on_the_short_line():
    codes, times, _ = schedule()
    phases = line_change.change_phases(codes, times)
    for kind in KINDS:
        assert len(phases[(kind, "up")]) == 1 and len(phases[(kind, "down")]) == 1, kind
    assert {kind for kind, _ in phases} == set(KINDS) | {"tap step", "other", "band"}
    assert all(code[0] == 0 for code in codes[:-2])
    assert all(old != new for old, new in zip(codes, codes[1:]))
    fast = schedule(FAST)[0]
    assert fast == codes[:-2]


def test_band_changes_outlast_the_hold_window_with_one_upd():
    # the window of the band change's upd closed up to 7.97 periods after the change (ss)
    codes, times, strobes, widths, stop = line_change.schedule(slots(), PERIOD)
    band = [k for k in range(1, len(codes)) if codes[k][0] != codes[k - 1][0]]
    assert [codes[k] for k in band] == [(1, 6, 32), (0, 15, 32)]
    assert codes[band[0] - 1][2] != codes[band[0]][2]
    for k in band:
        end = times[k + 1] if k + 1 < len(times) else stop - 2 * PERIOD
        assert end - times[k] >= (7.97 + 1.0) * PERIOD
        assert strobes[k] == line_change.BAND_STROBE and widths[k] is None


@pytest.mark.parametrize("period", [PERIOD, FAST])
def test_changes_land_at_four_phases_a_quarter_period_apart(period):
    codes, times, _ = schedule(period)
    phases = sorted({round(t / period, 6) % 1 for t in times[1:]})
    assert phases == pytest.approx([0.0, 0.25, 0.5, 0.75])
    found = line_change.change_phases(codes, times, period)
    for kind in KINDS:
        assert found[(kind, "up")] != found[(kind, "down")]


def test_handoffs_move_the_tap_by_one_and_the_fine_code_by_twenty():
    for first, second in line_change.HANDOFFS:
        assert abs(first[1] - second[1]) == 1
        assert (second[1] - first[1]) * (first[2] - second[2]) == line_change.HANDOFF
    crossings = [pair for pair in line_change.HANDOFFS if min(pair[0][1], pair[1][1]) % 4 == 3]
    assert {min(pair[0][2], pair[1][2]) for pair in crossings} == {8, 35}
    assert {max(pair[0][2], pair[1][2]) for pair in crossings} == {28, 55}


def test_no_step_down_beyond_one_hand_off():
    # a fine step of 27 codes down cut a high pulse to 95.8 ps at ss, under 40% of the period
    for old, new in zip(CHANGE_CODES, CHANGE_CODES[1:]):
        if old[0] == new[0]:
            assert (new[1] - old[1]) * 20 + new[2] - old[2] > -8


@pytest.mark.parametrize("period", [PERIOD, FAST])
def test_slot_holds_its_code_until_its_latches_close(period):
    codes, times, strobes, _, stop = line_change.schedule(slots(period), period)
    ends = times[1:] + [stop]
    for at, strobe, end in zip(times, strobes, ends):
        assert at + (strobe + OPEN_LAST + OPEN_LENGTH) * period < end


@pytest.mark.parametrize("period", [PERIOD, FAST])
def test_upd_falls_a_period_before_the_next_rise(period):
    _, times, strobes, widths, stop = line_change.schedule(slots(period), period)
    for k in range(len(times) - 1):
        rise = times[k] + strobes[k] * period
        fall = times[k + 1] if widths[k] is None else min(times[k + 1], rise + widths[k])
        assert times[k + 1] + strobes[k + 1] * period - fall - line.CODE_EDGE >= period


@pytest.mark.parametrize("period", [PERIOD, FAST])
def test_codes_settle_before_the_earliest_opening(period):
    assert (line_change.STROBE + OPEN_FIRST) * period > (len(line.BITS) - 1) * line.SKEW + line.CODE_EDGE


def test_upd_stays_high_over_a_whole_period():
    assert line_change.STROBE_WIDTH * FAST - line.CODE_EDGE > FAST


def test_change_runs_fit_their_budget():
    # about 36 CPU-s a ns on the short line
    assert schedule()[2] == pytest.approx(16.625e-9)
    assert schedule(FAST)[2] == pytest.approx(9.6e-9)


def test_kinds_of_change():
    assert line_change.kind((0, 4, 31), (0, 4, 32)) == "carry"
    assert line_change.kind((0, 4, 55), (0, 5, 35)) == "handoff at fine 55, one column"
    assert line_change.kind((0, 5, 35), (0, 4, 55)) == "handoff at fine 55, one column"
    assert line_change.kind((0, 3, 55), (0, 4, 35)) == "handoff at fine 55, row crossing"
    assert line_change.kind((0, 5, 8), (0, 4, 28)) == "handoff at fine 8, one column"
    assert line_change.kind((0, 4, 8), (0, 3, 28)) == "handoff at fine 8, row crossing"
    assert line_change.kind((0, 8, 8), (0, 7, 28)) == "handoff at fine 8, row crossing"
    assert line_change.kind((0, 3, 28), (0, 4, 28)) == "tap step"
    assert line_change.kind((0, 15, 32), (1, 6, 32)) == "band"
    assert line_change.kind((0, 4, 31), (0, 4, 55)) == "other"


# EDGE ERRORS

ENV = {"SIGNOFF_DIR": "", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "0.7"}

RISING = ([(0, 3, 28), (0, 4, 8), (0, 3, 28)],
          [(0, 100e-12, False), (1, 101e-12, False), (1, 103e-12, True), (2, 100e-12, False)])
# falling edges: a hand-off edge 3 ps late, then a band change edge 5 ps late, which the falling
# figure leaves to the band hold
FALLING = ([(0, 4, 55), (0, 5, 35), (1, 6, 32)],
           [(0, 225e-12, False), (1, 229e-12, True), (1, 227e-12, False), (2, 140e-12, False), (2, 135e-12, True)])


def test_kind_errors_name_the_change_each_edge_borders():
    delays = {(0, 4, 31): 100e-12, (0, 4, 32): 101e-12, (0, 5, 11): 114e-12}
    applied = [(0, 4, 31), (0, 4, 32), (0, 4, 31), (0, 5, 11)]
    records = [(1, 98e-12, True), (2, 100e-12, False), (3, 116e-12, True), (3, 114e-12, False)]
    worst = line_change.kind_errors(delays, applied, records)
    assert worst["carry"] == pytest.approx(2e-12)
    assert worst["handoff at fine 11, one column"] == pytest.approx(2e-12)
    records = [(1, 101.5e-12, True), (3, 113e-12, True)]
    worst = line_change.kind_errors(delays, applied, records)
    assert worst["carry"] == pytest.approx(0.5e-12)
    assert worst["handoff at fine 11, one column"] == pytest.approx(0.0)


# ROW SWITCH

FIRST_FALL = 300e-12   # tap 4 falls here and once a period after
STEP = 15e-12          # one coarse step, tap 5 later


def square(edges, stop, step=1e-12, rise=4e-12):
    """Levels on a grid from edges (time, rising), each a ramp of rise."""
    time, values, ordered = [], [], sorted(edges)
    for k in range(int(stop / step) + 1):
        t, level = k * step, 0.0
        for at, rising in ordered:
            if t < at:
                break
            fraction = min(1.0, (t - at) / rise)
            level = VDD * fraction if rising else VDD * (1 - fraction)
        time.append(t)
        values.append(level)
    return time, values


def row_node(tap, stop):
    """A row node following tap 4 or tap 5: high from the tap's fall for half a period."""
    first = FIRST_FALL + (tap - 4) * STEP - rise_half()
    edges = []
    at = first
    while at < stop:
        edges += [(at, True), (at + PERIOD / 2, False)]
        at += PERIOD
    return square(edges, stop)


def rise_half():
    return 2e-12       # half of the ramp, so the node crosses half supply at the tap's fall


def enable(at, rising, stop):
    return square([(at - rise_half(), rising)], stop)[1] if rising else \
        square([(0.0, True), (at - rise_half(), False)], stop)[1]


def switch_nodes(old_tap, new_tap, rise_at, fall_at, stop=2e-9):
    """Rows 0 and 1 following taps 4 and 5, en of the new row rising and en of the old one falling."""
    time, row0 = row_node(4, stop)
    nodes = {"row0": row0, "row1": row_node(5, stop)[1], "row2": [0.0] * len(time), "row3": [0.0] * len(time)}
    for r in range(4):
        nodes[f"en{r}"] = [VDD if r == old_tap & 3 else 0.0] * len(time)
    nodes[f"en{new_tap & 3}"] = enable(rise_at, True, stop)
    nodes[f"en{old_tap & 3}"] = enable(fall_at, False, stop)
    return time, nodes


def margins(old_tap, new_tap, rise_at, fall_at):
    time, nodes = switch_nodes(old_tap, new_tap, rise_at, fall_at)
    codes = [(0, old_tap, 8), (0, new_tap, 8)]
    return line_change.select_margins(time, nodes, VDD, codes, [0.0, 1e-9], 2e-9)


@pytest.mark.parametrize("old, new", [(4, 5), (5, 4)])
def test_row_switch_inside_the_window_of_both_rows_high(old, new):
    # tap 5 falls at 1315 ps, so both rows are high from 1315 to 1425 ps, when tap 4 rises
    (found,) = margins(old, new, 1335e-12, 1345e-12)
    assert found["high"] is True
    assert found["start"] == pytest.approx(1315e-12, abs=0.1e-12)
    assert found["end"] == pytest.approx(1425e-12, abs=0.1e-12)
    assert found["start_margin"] == pytest.approx(20e-12, abs=0.1e-12)
    assert found["end_margin"] == pytest.approx(80e-12, abs=0.1e-12)
    # the enables the other way round: the earlier crossing sets the start margin, the later the end
    (found,) = margins(old, new, 1405e-12, 1320e-12)
    assert found["start_margin"] == pytest.approx(5e-12, abs=0.1e-12)
    assert found["end_margin"] == pytest.approx(20e-12, abs=0.1e-12)


@pytest.mark.parametrize("old, new", [(4, 5), (5, 4)])
def test_row_switch_past_the_window_gives_a_negative_margin(old, new):
    # both rows low from 1190 to 1300 ps; a switch from 1297 to 1302 ps overruns that window's end
    (found,) = margins(old, new, 1297e-12, 1302e-12)
    assert found["high"] is False
    assert found["end_margin"] == pytest.approx(-2e-12, abs=0.1e-12)
    assert found["start_margin"] == pytest.approx(107e-12, abs=0.1e-12)
    # one that starts between the two rows' edges, nearer the next window, comes too early for it
    (found,) = margins(old, new, 1309e-12, 1310e-12)
    assert found["high"] is True
    assert found["start_margin"] == pytest.approx(-6e-12, abs=0.1e-12)
    assert found["end_margin"] == pytest.approx(115e-12, abs=0.1e-12)


def test_row_switch_needs_one_crossing_of_each_enable():
    time, nodes = switch_nodes(4, 5, 1335e-12, 1345e-12)
    codes, times = [(0, 4, 8), (0, 5, 8)], [0.0, 1e-9]
    nodes["en1"] = [0.0] * len(time)
    with pytest.raises(lm.BenchError, match="en1 rose 0 times and en0 fell 1 times"):
        line_change.select_margins(time, nodes, VDD, codes, times, 2e-9)
    # an enable that glitches back and forth
    nodes["en1"] = square([(1330e-12, True), (1340e-12, False), (1350e-12, True)], 2e-9)[1]
    with pytest.raises(lm.BenchError, match="en1 rose 2 times"):
        line_change.select_margins(time, nodes, VDD, codes, times, 2e-9)


def test_row_switch_skips_changes_without_a_tap_step():
    time, nodes = switch_nodes(4, 5, 1335e-12, 1345e-12)
    codes = [(0, 4, 8), (0, 4, 28)]
    assert line_change.select_margins(time, nodes, VDD, codes, [0.0, 1e-9], 2e-9) == []


def test_switch_margins_need_edges_before_the_switch():
    old = [(100e-12, True), (225e-12, False)]
    new = [(115e-12, True), (240e-12, False)]
    with pytest.raises(lm.BenchError, match="no edge before"):
        lm.switch_margins(old, new, (90e-12, 95e-12))
    with pytest.raises(lm.BenchError):
        lm.switch_margins([], new, (150e-12, 160e-12))
    found = lm.switch_margins(old, new, (150e-12, 160e-12))
    assert found["start_margin"] == pytest.approx(35e-12)
    assert found["end_margin"] == pytest.approx(65e-12)


# LATE BANK

def test_late_lines_follow_the_thermometer_and_bits_2_and_5():
    assert line_change.late_lines(55) == {"uh0": 1, "uh1": 1, "uh2": 1, "uh4": 1, "uh5": 1, "uh6": 0,
                                          "lq2": 1, "lq5": 1}
    assert line_change.late_lines(35) == {"uh0": 1, "uh1": 1, "uh2": 1, "uh4": 0, "uh5": 0, "uh6": 0,
                                          "lq2": 0, "lq5": 1}
    assert line_change.late_lines(8) == {"uh0": 1, "uh1": 0, "uh2": 0, "uh4": 0, "uh5": 0, "uh6": 0,
                                         "lq2": 0, "lq5": 0}
    moved = {name for name, level in line_change.late_lines(28).items() if level != line_change.late_lines(8)[name]}
    assert moved == {"uh1", "uh2", "lq2"}
    assert line_change.late_lines(31) != line_change.late_lines(32)


def test_late_settling_against_the_falling_edge_at_the_node():
    # clk_out high from 100 to 225 ps, n5 carries the falling edge 30 ps ahead of it
    out = [(-25e-12, False), (100e-12, True), (225e-12, False), (350e-12, True)]
    stage = [(70e-12, False), (195e-12, True), (320e-12, False)]
    assert lm.late_settling([150e-12, 170e-12], stage, out) == pytest.approx(25e-12)
    assert lm.late_settling([170e-12, 150e-12], stage, out) == pytest.approx(25e-12)
    # a line that moves after the edge has passed n5
    assert lm.late_settling([150e-12, 200e-12], stage, out) == pytest.approx(-5e-12)
    # lines that move once clk_out is low again are judged against the edge they missed
    assert lm.late_settling([240e-12, 250e-12], stage, out) == pytest.approx(-55e-12)
    # lines that move after the sampling edge has passed the node but before it reaches clk_out
    assert lm.late_settling([85e-12, 90e-12], stage, out) == pytest.approx(105e-12)
    # a node of the other polarity (n1 follows tout inverted as n5 does, n2 does not)
    other = [(t, not rising) for t, rising in stage]
    assert lm.late_settling([150e-12, 170e-12], other, out) == pytest.approx(25e-12)


def test_late_settling_fails_without_its_edges():
    out = [(100e-12, True), (225e-12, False)]
    stage = [(70e-12, False), (195e-12, True)]
    with pytest.raises(lm.BenchError, match="no code line"):
        lm.late_settling([], stage, out)
    with pytest.raises(lm.BenchError, match="no sampling edge"):
        lm.late_settling([50e-12], stage, out)
    with pytest.raises(lm.BenchError, match="ahead of a falling output edge"):
        lm.late_settling([150e-12], stage, out[:1])
    with pytest.raises(lm.BenchError, match="ahead of a falling output edge"):
        lm.late_settling([150e-12], [], out)
    with pytest.raises(lm.BenchError, match="no falling edge at the fine stage node"):
        lm.late_settling([330e-12], stage + [(320e-12, False)], out)


def late_nodes(moves, stop=1e-9):
    """Late lines at fine 28 that step to fine 8 at the given times, with clk_out and n5 as above."""
    time, out = square([(100e-12 + k * PERIOD, True) for k in range(4)] +
                       [(225e-12 + k * PERIOD, False) for k in range(4)], stop)
    nodes = {"clk_out": out,
             "n5": square([(70e-12 + k * PERIOD, False) for k in range(4)] +
                          [(195e-12 + k * PERIOD, True) for k in range(4)], stop)[1]}
    before, after = line_change.late_lines(28), line_change.late_lines(8)
    for name in line_change.LATE_LINES:
        edges = [(0.0, True)] if before[name] else []
        if name in moves:
            edges.append((moves[name] - rise_half(), bool(after[name])))
        nodes[name] = square(edges, stop)[1]
    return time, nodes


def test_late_margins_take_the_last_line_to_move():
    time, nodes = late_nodes({"uh1": 400e-12, "uh2": 410e-12, "lq2": 430e-12})
    codes = [(0, 3, 28), (0, 4, 8)]
    (found,) = line_change.late_margins(time, nodes, VDD, codes, [0.0, 300e-12], 1e-9)
    assert found["line"] == "lq2"
    # clk_out falls at 477 ps, and n5 carries that edge at 447 ps
    assert found["margin"] == pytest.approx(447e-12 - 430e-12, abs=0.1e-12)
    time, nodes = late_nodes({"uh1": 460e-12, "uh2": 410e-12, "lq2": 430e-12})
    (found,) = line_change.late_margins(time, nodes, VDD, codes, [0.0, 300e-12], 1e-9)
    assert found["line"] == "uh1" and found["margin"] == pytest.approx(-13e-12, abs=0.1e-12)


def test_late_margins_fail_when_a_line_does_not_move():
    time, nodes = late_nodes({"uh1": 400e-12, "lq2": 430e-12})
    with pytest.raises(lm.BenchError, match="late line uh2 did not move"):
        line_change.late_margins(time, nodes, VDD, [(0, 3, 28), (0, 4, 8)], [0.0, 300e-12], 1e-9)
    # a tap step keeps the fine code, so no late line is looked for
    assert line_change.late_margins(time, nodes, VDD, [(0, 3, 28), (0, 4, 28)], [0.0, 300e-12], 1e-9) == []


def test_margin_figures_keep_the_least_in_either_order():
    switches = [{"start_margin": 20e-12, "end_margin": 5e-12}, {"start_margin": 8e-12, "end_margin": 30e-12}]
    settling = [{"margin": 12e-12}, {"margin": -3e-12}]
    for order in (1, -1):
        figures = line_change.margin_figures(switches[::order], settling[::order])
        assert figures == pytest.approx({"row_start_margin_ps": 8.0, "row_end_margin_ps": 5.0, "late_margin_ps": -3.0})
    assert line_change.margin_figures([], []) == {}


def test_combine_adds_runts_and_keeps_the_worst():
    first = {"runt_pulses": 1, "transition_error_ps": 0.2, "falling_error_ps": 3.0, "row_start_margin_ps": 10.0,
             "row_end_margin_ps": 4.0, "late_margin_ps": 6.0}
    second = {"runt_pulses": 2, "transition_error_ps": 0.4, "falling_error_ps": 1.0, "row_start_margin_ps": 12.0,
              "row_end_margin_ps": -1.0, "late_margin_ps": 2.0}
    for a, b in ((first, second), (second, first)):
        figures = line_change.combine(dict(a), dict(b))
        assert figures == pytest.approx({"runt_pulses": 3, "transition_error_ps": 0.4, "falling_error_ps": 3.0,
                                         "row_start_margin_ps": 10.0, "row_end_margin_ps": -1.0,
                                         "late_margin_ps": 2.0})
    # an error that one run leaves open stays open
    figures = line_change.combine(dict(first), {k: v for k, v in second.items() if k != "transition_error_ps"})
    assert "transition_error_ps" not in figures


# UPD AGAINST TOUT

def test_upd_aims_at_the_first_tout_fall_after_the_strobe():
    codes, times, _ = schedule()
    change = times[1]
    stop = change + 2e-9
    # tout falls 30 ps into every period from the change on, and once just before the strobe
    falls = [change + 30e-12 + k * PERIOD for k in range(8)]
    time, tout = square([(0.0, True)] + [edge for at in falls for edge in ((at - rise_half(), False),
                                                                          (at + 125e-12, True))], stop)
    base = {"period": PERIOD, "times": times, "codes": codes, "time": time, "nodes": {"tout": tout}, "vdd": VDD}
    slots, aim = line_change.upd_slots(base)
    assert aim == pytest.approx(change + 280e-12, abs=0.1e-12)
    assert slots[0] == line_change.change_codes()[0]
    code, length, strobe, width = slots[1]
    assert code == codes[1] and length == line_change.UPD_TAIL
    # the pwl edge crosses half supply half its rise after it starts
    assert change + strobe * PERIOD + line.CODE_EDGE / 2 == pytest.approx(aim)
    base["nodes"]["tout"] = [VDD] * len(time)
    with pytest.raises(lm.BenchError, match="no tout fall"):
        line_change.upd_slots(base)


def test_upd_offset_from_the_nearest_tout_fall():
    stop = 1e-9
    time, tout = square([(0.0, True), (298e-12, False), (420e-12, True), (548e-12, False)], stop)
    _, upd = square([(296.5e-12, True)], stop)
    assert line_change.upd_offset(time, upd, tout, VDD, 100e-12) == pytest.approx(-1.5e-12, abs=0.05e-12)
    _, upd = square([(551e-12, True)], stop)
    assert line_change.upd_offset(time, upd, tout, VDD, 100e-12) == pytest.approx(3e-12, abs=0.05e-12)
    with pytest.raises(lm.BenchError, match="no upd rise"):
        line_change.upd_offset(time, upd, tout, VDD, 600e-12)


# RESET

def held_waveforms(delay, stop, period=PERIOD):
    ref = square([edge for k in range(int(stop / period) + 1)
                  for edge in ((50e-12 + k * period, True), (175e-12 + k * period, False))], stop)
    out = square([edge for k in range(2, int(stop / period) + 1)
                  for edge in ((50e-12 + delay + k * period, True), (175e-12 + delay + k * period, False))], stop)
    return ref[0], [ref[1], out[1]]


def preset_levels(text):
    """Node and level of every .ic in a deck."""
    levels = {}
    for row in text.split("\n"):
        if row.startswith(".ic "):
            for item in row.split()[1:]:
                node, value = item.split("=")
                levels[node[len("v(xline."):-1]] = float(value)
    return levels


def test_reset_run_gives_the_settled_delay(monkeypatch, tmp_path):
    decks = []

    def simulate(env, name, text, stop, columns):
        decks.append(text)
        return held_waveforms(171.7e-12, stop)
    monkeypatch.setattr(line, "simulate", simulate)
    delay, note = line_change.reset_run(dict(ENV, SIGNOFF_DIR=str(tmp_path)))
    assert delay == pytest.approx(171.7e-12, abs=0.05e-12)
    assert "band 0 tap 0 fine 32 settled at 171.70 ps" in note
    text = decks[0]
    assert "c_upd c_rst vdd vss dll_line" in text and "dll_line_short.sp" in text
    assert f"vs_rst s_rst 0 pwl(0.00000e+00 0.7000 {3 * PERIOD:.5e} 0.7000" in text
    levels = preset_levels(text)
    assert all(levels[f"en{r}"] == 0 and levels[f"en{r}b"] == 0.7 for r in range(4))
    assert all(levels[f"k{r}{j}"] == 0 and levels[f"k{r}{j}b"] == 0.7 for r in range(4) for j in range(4))


def test_reset_run_fails_without_clock_edges(monkeypatch, tmp_path):
    def simulate(env, name, text, stop, columns):
        time, (ref, out) = held_waveforms(171.7e-12, stop)
        return time, [ref, [0.0] * len(time)]
    monkeypatch.setattr(line, "simulate", simulate)
    with pytest.raises(lm.BenchError, match="no edge"):
        line_change.reset_run(dict(ENV, SIGNOFF_DIR=str(tmp_path)))


# THE PART

def fake_part(monkeypatch, corner_runs, rising=RISING, falling=FALLING, offset=0.4e-12):
    """change_part with every simulation stood in for: each run's name, its edges and margins."""
    def simulate(env, name, text, stop, columns=5):
        corner_runs.append(name)
        if name == "reset":
            return held_waveforms(130e-12, stop)
        return [0.0, stop], [[0.0, 0.0]] * columns

    def edges(table, vdd, codes, times, start=None, falling_edges=False, period=PERIOD, **more):
        applied, records = falling if more.get("falling", falling_edges) else rising
        return applied, records, 3 if period == PERIOD else 1, set()
    monkeypatch.setattr(line, "simulate", simulate)
    monkeypatch.setattr(line, "edges", edges)
    monkeypatch.setattr(line_change, "select_margins", lambda time, nodes, vdd, codes, times, stop: [
        {"slot": 1, "old": (0, 3, 28), "new": (0, 4, 8), "rise": 1e-9, "fall": 1e-9, "start": 0.9e-9,
         "end": 1.05e-9, "high": False, "start_margin": 100e-12 * len(times), "end_margin": 50e-12}])
    monkeypatch.setattr(line_change, "late_margins", lambda time, nodes, vdd, codes, times, stop: [
        {"slot": 1, "old": (0, 3, 28), "new": (0, 4, 8), "line": "lq2", "at": 1e-9, "margin": 30e-12 / len(times)}])
    monkeypatch.setattr(line_change, "upd_slots", lambda base: ([line_change.change_codes()[0],
                                                                 line_change.slot((0, 4, 8), 6, 0.7)], 1e-9))
    monkeypatch.setattr(line_change, "upd_offset", lambda time, upd, tout, vdd, change: offset)


@pytest.mark.parametrize("corner, runs", [("tt", ["change", "upd_tout", "reset"]),
                                          ("ss", ["change", "handoff_5ghz", "upd_tout", "reset"]),
                                          ("ff", ["change", "handoff_5ghz", "upd_tout", "reset"])])
def test_change_part_runs_5_ghz_at_ss_and_ff(monkeypatch, tmp_path, corner, runs):
    found = []
    fake_part(monkeypatch, found)
    figures, notes, delays = line_change.change_part(dict(ENV, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER=corner))
    assert found == runs
    # 3 runts at 4 GHz in the change and upd runs, 1 at 5 GHz
    assert figures["runt_pulses"] == 3 + 3 + (1 if corner != "tt" else 0)
    assert figures["transition_error_ps"] == pytest.approx(2.0)
    assert figures["falling_error_ps"] == pytest.approx(2.0)
    # the upd run has two slots, the change runs twelve and fourteen
    assert figures["row_start_margin_ps"] == pytest.approx(200.0)
    assert figures["row_end_margin_ps"] == pytest.approx(50.0)
    assert figures["late_margin_ps"] == pytest.approx(30 / 14)
    assert delays[line_change.RESET_CODE] == pytest.approx(130e-12, abs=0.05e-12)
    assert delays[(0, 4, 8)] == pytest.approx(101e-12)
    assert any(note.startswith("4 GHz: worst rising edge by change: handoff at fine 8, row crossing 2 ps")
               for note in notes)
    assert any(note.startswith("4 GHz: worst falling edge by change: band 5 ps") for note in notes)
    assert any(note.startswith("upd run: upd crossed half supply +0.40 ps") for note in notes)
    assert any(note.startswith("reset run: band 0 tap 0 fine 32 settled at 130.00 ps") for note in notes)
    assert any(note.startswith("4 GHz: late bank after band 0 tap 3 fine 28") for note in notes)


def test_falling_error_judges_the_falling_edges_alone(monkeypatch, tmp_path):
    # the same records in the other order: the rising edges now carry the hand-off
    fake_part(monkeypatch, [], rising=FALLING, falling=RISING)
    figures, _, _ = line_change.change_part(dict(ENV, SIGNOFF_DIR=str(tmp_path)))
    assert figures["transition_error_ps"] == pytest.approx(5.0)
    assert figures["falling_error_ps"] == pytest.approx(2.0)


def test_change_part_fails_when_upd_misses_the_tout_fall(monkeypatch, tmp_path):
    fake_part(monkeypatch, [], offset=-2.3e-12)
    with pytest.raises(lm.BenchError, match="-2.30 ps from the nearest tout fall"):
        line_change.change_part(dict(ENV, SIGNOFF_DIR=str(tmp_path)))


def test_change_part_leaves_the_error_open_for_an_unsettled_code(monkeypatch, tmp_path):
    fake_part(monkeypatch, [], rising=([(0, 4, 31), (0, 15, 32)], [(0, 100e-12, False), (1, 140e-12, True)]))
    figures, notes, delays = line_change.change_part(dict(ENV, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.665"))
    assert (0, 15, 32) not in delays
    assert "transition_error_ps" not in figures and figures["runt_pulses"] == 6
    assert any("transition_error_ps not printed" in note and "band 0 tap 15 fine 32" in note for note in notes)


def test_change_part_fails_on_a_failed_run(monkeypatch, tmp_path):
    def stopped(env, name, text, stop, columns=5):
        raise line.BenchError("ngspice stopped change at 1e-9 s")
    monkeypatch.setattr(line, "simulate", stopped)
    with pytest.raises(line.BenchError, match="stopped"):
        line_change.change_part(dict(ENV, SIGNOFF_DIR=str(tmp_path)))


def test_change_runs_use_the_short_line_save_every_probe_and_refuse_band_2(monkeypatch, tmp_path):
    decks, widths = [], []

    def simulate(env, name, text, stop, columns=5):
        decks.append((text, columns))
        return [0.0, stop], [[0.0, 0.0]] * columns

    def edges(table, vdd, codes, times, start=None, falling=False, period=PERIOD):
        widths.append(len(table[1]))
        return [(0, 3, 28)], [(0, 100e-12, False)], 0, set()
    monkeypatch.setattr(line, "simulate", simulate)
    monkeypatch.setattr(line, "edges", edges)
    env = dict(ENV, SIGNOFF_DIR=str(tmp_path))
    result = line_change.run(env, "change", slots(), PERIOD, more=[("upd", "v(c_upd)")])
    text, columns = decks[0]
    assert f".include {tmp_path / 'dll_line_short.sp'}\n" in text
    assert "xbb2" not in (tmp_path / "dll_line_short.sp").read_text()
    assert columns == len(line_change.NAMES) + 1
    assert "v(xline.xtap.row3) v(xline.en0)" in text and "v(xline.xfine.n5) v(c_upd)\n" in text
    assert set(result["nodes"]) == set(line_change.NAMES) | {"upd"}
    # the edges see ref, clk_out, tout and the three latch clocks
    assert widths == [6, 6] and line_change.NAMES[:6] == ["ref", "clk_out", "tout", "clkf", "clkt", "clkr"]
    assert " c_upd vss vdd vss dll_line" in text
    with pytest.raises(line.BenchError, match="band 2 or 3"):
        line_change.run(env, "change", [line_change.slot((2, 4, 31), 3.5)], PERIOD)
