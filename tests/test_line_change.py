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
    times, stop = line.update_times(len(codes), PERIOD, shifts, first=2)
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


def test_every_change_in_each_direction_at_four_phases_62_5_ps_apart():
    codes, times, _ = schedule()
    phases = line_change.change_phases(codes, times)
    for kind in ("carry", "handoff", "band"):
        for direction in ("up", "down"):
            found = sorted(set(phases[(kind, direction)]))
            assert len(found) == 4, (kind, direction)
            assert [b - a for a, b in zip(found, found[1:])] == pytest.approx([62.5] * 3)
        # the two directions together fill the period in 31.25 ps steps
        both = sorted(set(phases[(kind, "up")]) | set(phases[(kind, "down")]))
        assert len(both) == 8


def test_change_run_fits_its_budget():
    # about 14 CPU-s a ns on the whole line at tt, against 10 CPU-minutes
    _, _, stop = schedule()
    assert 30e-9 < stop < 38e-9


def test_kinds_of_change():
    assert line_change.kind((0, 4, 31), (0, 4, 32)) == "carry"
    assert line_change.kind((0, 4, 55), (0, 5, 35)) == "handoff"
    assert line_change.kind((0, 15, 32), (1, 6, 32)) == "band"
    assert line_change.kind((0, 4, 31), (0, 4, 55)) == "other"


def test_main_prints_runts_and_transition_error(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(name, value)
    applied = [(0, 4, 31), (0, 4, 32), (0, 4, 31)]
    records = [(0, 100e-12, False), (1, 101e-12, False), (1, 103e-12, True), (2, 100e-12, False)]
    monkeypatch.setattr(line, "simulate", lambda env, name, text, stop: "table")
    monkeypatch.setattr(line, "edges", lambda table, vdd, codes, times: (applied, records, 3, set()))
    assert line_change.main() == 0
    out, _ = capsys.readouterr()
    assert "runt_pulses = 3" in out
    assert "transition_error_ps = 2" in out


def test_main_leaves_the_error_open_for_an_unsettled_code(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "0.665")):
        monkeypatch.setenv(name, value)
    applied = [(0, 4, 31), (0, 15, 32)]
    records = [(0, 100e-12, False), (1, 140e-12, True)]
    monkeypatch.setattr(line, "simulate", lambda env, name, text, stop: "table")
    monkeypatch.setattr(line, "edges", lambda table, vdd, codes, times: (applied, records, 5, set()))
    assert line_change.main() == 0
    out, err = capsys.readouterr()
    assert "runt_pulses = 5" in out and "transition_error_ps" not in out
    assert "transition_error_ps not printed" in err and "band 0 tap 15 fine 32" in err


def test_main_fails_on_a_failed_run(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(name, value)

    def stopped(env, name, text, stop):
        raise line.BenchError("ngspice stopped change at 1e-9 s")
    monkeypatch.setattr(line, "simulate", stopped)
    assert line_change.main() == 1
    assert "line_change bench failed" in capsys.readouterr().err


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
