import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import line
import line_change
import line_static

PERIOD = line.PERIOD


def schedule():
    codes, shifts = line_change.change_codes()
    times, stop = line.update_times(len(codes), PERIOD, shifts, first=0)
    return codes, times, stop


@pytest.mark.parametrize("codes", [line_change.change_codes()[0], line_static.HISTORY_CODES])
def test_taps_move_by_one_unless_the_band_changes(codes):
    for old, new in zip(codes, codes[1:]):
        if old[0] == new[0]:
            assert abs(old[1] - new[1]) <= 1


def test_band_changes_are_followed_by_a_settling_slot():
    codes = line_change.change_codes()[0]
    for k in range(1, len(codes) - 1):
        if codes[k][0] != codes[k - 1][0]:
            assert codes[k + 1] == codes[k]


def test_every_change_in_each_direction_at_two_phases_125_ps_apart():
    codes, times, _ = schedule()
    phases = line_change.change_phases(codes, times)
    for kind in ("carry", "handoff", "band"):
        for direction in ("up", "down"):
            found = sorted(set(phases[(kind, direction)]))
            assert len(found) == 2, (kind, direction)
            assert found[1] - found[0] == pytest.approx(125.0)
        # the two directions together fill the period in 62.5 ps steps
        both = sorted(set(phases[(kind, "up")]) | set(phases[(kind, "down")]))
        assert [b - a for a, b in zip(both, both[1:])] == pytest.approx([62.5] * 3)


def test_change_run_fits_its_budget():
    # about 27 CPU-s a ns on the whole line at tt, against 10 CPU-minutes
    _, _, stop = schedule()
    assert 15e-9 < stop < 18e-9


def test_first_band_change_moves_the_fine_code_too():
    codes = line_change.change_codes()[0]
    band = [(old, new) for old, new in zip(codes, codes[1:]) if old[0] != new[0]]
    assert len(band) == 4
    assert band[0][0][2] != band[0][1][2]
    assert all(old[2] == new[2] for old, new in band[1:])


def test_kinds_of_change():
    assert line_change.kind((0, 4, 31), (0, 4, 32)) == "carry"
    assert line_change.kind((0, 4, 55), (0, 5, 35)) == "handoff"
    assert line_change.kind((0, 15, 32), (1, 6, 32)) == "band"
    assert line_change.kind((0, 4, 31), (0, 4, 55)) == "other"


ENV = {"SIGNOFF_DIR": "", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "0.7"}


def test_change_part_gives_runts_and_transition_error(monkeypatch, tmp_path):
    applied = [(0, 4, 31), (0, 4, 32), (0, 4, 31)]
    records = [(0, 100e-12, False), (1, 101e-12, False), (1, 103e-12, True), (2, 100e-12, False)]
    monkeypatch.setattr(line, "simulate", lambda env, name, text, stop: "table")
    monkeypatch.setattr(line, "edges", lambda table, vdd, codes, times, start=None: (applied, records, 3, set()))
    figures, notes, delays = line_change.change_part(dict(ENV, SIGNOFF_DIR=str(tmp_path)))
    assert delays[(0, 4, 32)] == pytest.approx(101e-12)
    assert figures["runt_pulses"] == 3
    assert figures["transition_error_ps"] == pytest.approx(2.0)
    assert any(note.startswith("worst edge by change: carry 2 ps") for note in notes)


def test_change_part_leaves_the_error_open_for_an_unsettled_code(monkeypatch, tmp_path):
    applied = [(0, 4, 31), (0, 15, 32)]
    records = [(0, 100e-12, False), (1, 140e-12, True)]
    monkeypatch.setattr(line, "simulate", lambda env, name, text, stop: "table")
    monkeypatch.setattr(line, "edges", lambda table, vdd, codes, times, start=None: (applied, records, 5, set()))
    figures, notes, delays = line_change.change_part(dict(ENV, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.665"))
    assert (0, 15, 32) not in delays
    assert figures == {"runt_pulses": 5}
    assert any(note.startswith("transition_error_ps not printed") and "band 0 tap 15 fine 32" in note for note in notes)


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
    assert worst["handoff"] == pytest.approx(2e-12)
    records = [(1, 101.5e-12, True), (3, 113e-12, True)]
    worst = line_change.kind_errors(delays, applied, records)
    assert worst["carry"] == pytest.approx(0.5e-12)
    assert worst["handoff"] == pytest.approx(0.0)
