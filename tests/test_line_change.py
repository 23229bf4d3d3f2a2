import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import line
import line_change
import line_static

PERIOD = line.PERIOD


def schedule(slots=None, period=PERIOD):
    codes, times, _, _, stop = line_change.schedule(slots or line_change.change_codes(), period)
    return codes, times, stop


CHANGE_CODES = schedule()[0]
FAST_CODES = schedule(line_change.handoff_codes(), line_change.FAST_PERIOD)[0]


@pytest.mark.parametrize("codes", [CHANGE_CODES, line_static.HISTORY_CODES])
def test_taps_move_by_one_unless_the_band_changes(codes):
    for old, new in zip(codes, codes[1:]):
        if old[0] == new[0]:
            assert abs(old[1] - new[1]) <= 1


def test_band_change_outlasts_the_hold_window_with_one_upd():
    # the band hold's window closed up to 7.36 periods after the change (tt, wire_scale 2)
    codes, times, strobes, widths, stop = line_change.schedule(line_change.change_codes(), PERIOD)
    band = [k for k in range(1, len(codes)) if codes[k][0] != codes[k - 1][0]]
    assert len(band) == 4
    for k in band:
        end = times[k + 1] if k + 1 < len(times) else stop
        assert end - times[k] >= (7.36 + 0.5) * PERIOD
        assert strobes[k] == line_change.BAND_STROBE and widths[k] is None
    assert all(codes[k] != codes[k - 1] for k in range(1, len(codes)))


KINDS = ("carry", "handoff at fine 55", "handoff at fine 8", "band")


def test_every_change_in_each_direction_at_two_phases_125_ps_apart():
    codes, times, _ = schedule()
    phases = line_change.change_phases(codes, times)
    for kind in KINDS:
        for direction in ("up", "down"):
            found = sorted(set(phases[(kind, direction)]))
            assert len(found) == 2, (kind, direction)
            assert found[1] - found[0] == pytest.approx(125.0)
        # the two directions together fill the period in 62.5 ps steps
        both = sorted(set(phases[(kind, "up")]) | set(phases[(kind, "down")]))
        assert [b - a for a, b in zip(both, both[1:])] == pytest.approx([62.5] * 3)


def test_fast_handoffs_at_four_phases_of_the_5_ghz_period():
    period = line_change.FAST_PERIOD
    codes, times, stop = schedule(line_change.handoff_codes(), period)
    phases = line_change.change_phases(codes, times, period)
    for kind in KINDS[1:3]:
        both = sorted(set(phases[(kind, "up")]) | set(phases[(kind, "down")]))
        assert [b - a for a, b in zip(both, both[1:])] == pytest.approx([50.0] * 3)
    assert {kind for kind, _ in phases} == {"handoff at fine 55", "handoff at fine 8", "other"}
    assert stop == pytest.approx(6.0e-9)


def test_change_run_fits_its_budget():
    # about 37 CPU-s a ns on the whole line on a loaded machine
    _, _, stop = schedule()
    assert stop == pytest.approx(19.125e-9)


@pytest.mark.parametrize("period", [PERIOD, line_change.FAST_PERIOD])
def test_upd_falls_a_period_before_the_next_rise(period):
    slots = line_change.change_codes() if period == PERIOD else line_change.handoff_codes()
    _, times, strobes, widths, stop = line_change.schedule(slots, period)
    for k in range(len(times) - 1):
        rise = times[k] + strobes[k] * period
        fall = times[k + 1] if widths[k] is None else min(times[k + 1], rise + widths[k])
        assert times[k + 1] + strobes[k + 1] * period - fall - line.CODE_EDGE >= period


@pytest.mark.parametrize("period", [PERIOD, line_change.FAST_PERIOD])
def test_latch_window_closes_before_the_next_change(period):
    # In the runs the latches opened 0.77 to 1.58 periods after upd and stayed open up to 0.68 periods.
    slots = line_change.change_codes() if period == PERIOD else line_change.handoff_codes()
    codes, times, strobes, _, _ = line_change.schedule(slots, period)
    for k in range(len(times) - 1):
        if strobes[k] == line_change.STROBE:
            assert times[k] + (strobes[k] + 1.58 + 0.68) * period < times[k + 1]


@pytest.mark.parametrize("period", [PERIOD, line_change.FAST_PERIOD])
def test_upd_keeps_the_phases_of_upd_a_period_after_the_codes(period):
    # upd 0.2 periods after a change lands where upd 1.2 periods after it did, against the reference
    slots = line_change.change_codes() if period == PERIOD else line_change.handoff_codes()
    _, times, strobes, _, _ = line_change.schedule(slots, period)
    for at, strobe in zip(times, strobes):
        assert strobe in (line_change.STROBE, line_change.BAND_STROBE, line_change.PRESET_STROBE)
        assert round(((at + strobe * period) % period) / period * 4, 6) % 1 == pytest.approx(0.0) or \
            round(((at + strobe * period) % period) / period * 4 - 0.8, 6) % 1 == pytest.approx(0.0)


@pytest.mark.parametrize("period", [PERIOD, line_change.FAST_PERIOD])
def test_codes_settle_before_the_earliest_opening(period):
    # upd may rise while the last fine bits move, since the latches open 0.77 periods after it at the earliest
    assert (line_change.STROBE + 0.77) * period > (len(line.BITS) - 1) * line.SKEW + line.CODE_EDGE


def test_upd_stays_high_over_a_whole_period():
    assert line_change.STROBE_WIDTH * PERIOD - line.CODE_EDGE > PERIOD


@pytest.mark.parametrize("codes", [CHANGE_CODES, FAST_CODES])
def test_no_step_down_beyond_one_hand_off(codes):
    # a fine step of 27 codes down cut a high pulse to 95.8 ps at ss, under 40% of the period
    for old, new in zip(codes, codes[1:]):
        if old[0] == new[0]:
            assert (new[1] - old[1]) * 20 + new[2] - old[2] > -8


def test_first_band_change_moves_the_fine_code_too():
    codes = CHANGE_CODES
    band = [(old, new) for old, new in zip(codes, codes[1:]) if old[0] != new[0]]
    assert len(band) == 4
    assert band[0][0][2] != band[0][1][2]
    assert all(old[2] == new[2] for old, new in band[1:])


def test_kinds_of_change():
    assert line_change.kind((0, 4, 31), (0, 4, 32)) == "carry"
    assert line_change.kind((0, 4, 55), (0, 5, 35)) == "handoff at fine 55"
    assert line_change.kind((0, 5, 35), (0, 4, 55)) == "handoff at fine 55"
    assert line_change.kind((0, 5, 8), (0, 4, 28)) == "handoff at fine 8"
    assert line_change.kind((0, 4, 28), (0, 5, 8)) == "handoff at fine 8"
    assert line_change.kind((0, 15, 32), (1, 6, 32)) == "band"
    assert line_change.kind((0, 4, 31), (0, 4, 55)) == "other"


ENV = {"SIGNOFF_DIR": "", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "0.7"}


RISING = ([(0, 4, 31), (0, 4, 32), (0, 4, 31)],
          [(0, 100e-12, False), (1, 101e-12, False), (1, 103e-12, True), (2, 100e-12, False)])
# falling edges: a hand-off edge 3 ps late, then a band change edge 5 ps late, which the falling
# figure leaves to the band hold
FALLING = ([(0, 4, 55), (0, 5, 35), (1, 6, 32)],
           [(0, 225e-12, False), (1, 229e-12, True), (1, 227e-12, False), (2, 140e-12, False), (2, 135e-12, True)])


def fake_edges(rising, falling):
    def edges(table, vdd, codes, times, start=None, falling_edges=False, period=PERIOD, **more):
        applied, records = falling if more.get("falling", falling_edges) else rising
        return applied, records, 3, set()
    return edges


def test_change_part_gives_runts_and_both_edge_errors(monkeypatch, tmp_path):
    monkeypatch.setattr(line, "simulate", lambda env, name, text, stop: "table")
    monkeypatch.setattr(line, "edges", fake_edges(RISING, FALLING))
    figures, notes, delays = line_change.change_part(dict(ENV, SIGNOFF_DIR=str(tmp_path)))
    assert delays[(0, 4, 32)] == pytest.approx(101e-12)
    assert figures["runt_pulses"] == 3
    assert figures["transition_error_ps"] == pytest.approx(2.0)
    assert figures["falling_error_ps"] == pytest.approx(2.0)
    assert any(note.startswith("4 GHz: worst rising edge by change: carry 2 ps") for note in notes)
    assert any(note.startswith("4 GHz: worst falling edge by change: band 5 ps")
               for note in notes)


def test_falling_error_judges_the_falling_edges_alone(monkeypatch, tmp_path):
    # the same records in the other order: the rising edges now carry the hand-off
    monkeypatch.setattr(line, "simulate", lambda env, name, text, stop: "table")
    monkeypatch.setattr(line, "edges", fake_edges(FALLING, RISING))
    figures, _, _ = line_change.change_part(dict(ENV, SIGNOFF_DIR=str(tmp_path)))
    assert figures["transition_error_ps"] == pytest.approx(5.0)
    assert figures["falling_error_ps"] == pytest.approx(2.0)


def test_slow_corner_adds_the_5_ghz_handoffs(monkeypatch, tmp_path):
    runs = []
    late = ([(0, 4, 55), (0, 5, 35)], [(0, 25e-12, False), (1, 36e-12, True), (1, 30e-12, False)])

    def simulate(env, name, text, stop):
        runs.append(name)
        return name

    def edges(table, vdd, codes, times, start=None, falling=False, period=PERIOD):
        if table == "handoff_5ghz":
            assert period == pytest.approx(200e-12)
            return late[0], late[1], 1, set()
        return fake_edges(RISING, RISING)(table, vdd, codes, times, start, falling=falling, period=period)
    monkeypatch.setattr(line, "simulate", simulate)
    monkeypatch.setattr(line, "edges", edges)
    figures, notes, delays = line_change.change_part(dict(ENV, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="ss"))
    assert runs == ["change", "handoff_5ghz"]
    assert figures["runt_pulses"] == 4
    assert figures["transition_error_ps"] == pytest.approx(6.0)
    assert figures["falling_error_ps"] == pytest.approx(6.0)
    assert (0, 5, 35) not in delays
    assert any(note.startswith("5 GHz: rising edge after opening 1") and "outside by 6.000 ps" in note for note in notes)
    runs.clear()
    figures, _, _ = line_change.change_part(dict(ENV, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt"))
    assert runs == ["change"] and figures["transition_error_ps"] == pytest.approx(2.0)


def test_change_part_leaves_the_error_open_for_an_unsettled_code(monkeypatch, tmp_path):
    applied = [(0, 4, 31), (0, 15, 32)]
    records = [(0, 100e-12, False), (1, 140e-12, True)]
    monkeypatch.setattr(line, "simulate", lambda env, name, text, stop: "table")
    monkeypatch.setattr(line, "edges", lambda table, vdd, codes, times, start=None, falling=False, period=PERIOD:
                        (applied, records, 5, set()))
    figures, notes, delays = line_change.change_part(dict(ENV, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.665"))
    assert (0, 15, 32) not in delays
    assert figures == {"runt_pulses": 5}
    assert any("transition_error_ps not printed" in note and "band 0 tap 15 fine 32" in note for note in notes)


def test_change_part_fails_on_a_failed_run(monkeypatch, tmp_path):
    def stopped(env, name, text, stop):
        raise line.BenchError("ngspice stopped change at 1e-9 s")
    monkeypatch.setattr(line, "simulate", stopped)
    with pytest.raises(line.BenchError, match="stopped"):
        line_change.change_part(dict(ENV, SIGNOFF_DIR=str(tmp_path)))


def test_kind_errors_name_the_change_each_edge_borders():
    delays = {(0, 4, 31): 100e-12, (0, 4, 32): 101e-12, (0, 5, 35): 114e-12}
    applied = [(0, 4, 31), (0, 4, 32), (0, 4, 31), (0, 5, 35)]
    records = [(1, 98e-12, True), (2, 100e-12, False), (3, 116e-12, True), (3, 114e-12, False)]
    worst = line_change.kind_errors(delays, applied, records)
    assert worst["carry"] == pytest.approx(2e-12)
    assert worst["handoff at fine 35"] == pytest.approx(2e-12)
    records = [(1, 101.5e-12, True), (3, 113e-12, True)]
    worst = line_change.kind_errors(delays, applied, records)
    assert worst["carry"] == pytest.approx(0.5e-12)
    assert worst["handoff at fine 35"] == pytest.approx(0.0)
