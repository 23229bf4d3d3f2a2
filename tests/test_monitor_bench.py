import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import monitor


def test_periods_alternate_from_the_first_slot():
    slots = [monitor.Slot(0, 11, 0) for _ in range(5)]
    monitor.clock_times(slots, 0.0)
    gaps = [1e12 * (b.clk - a.clk) for a, b in zip(slots, slots[1:])]
    assert gaps == pytest.approx([242.0, 258.0, 242.0, 258.0])


def test_phase_slots_lag_the_reference():
    slots = [monitor.Slot(1, 0, 0, lag=lag) for lag in (6e-12, -2e-12, 6e-12)]
    monitor.clock_times(slots, 1e-9)
    assert [1e12 * (s.clk - s.ref) for s in slots] == pytest.approx([6.0, -2.0, 6.0])
    assert 1e12 * (slots[1].ref - slots[0].ref) == pytest.approx(250.0)


def test_rising_crossings_are_interpolated():
    time = np.arange(0, 10) * 1e-12
    wave = np.array([0, 0, 0.2, 0.6, 0.7, 0.7, 0.1, 0.0, 0.5, 0.7])
    crossings = monitor.rising(time, wave, 0.35)
    assert 1e12 * crossings == pytest.approx([2.375, 7.7])


def test_window_covers_both_ends():
    codes = monitor.window(20e-12, 12e-12, 1e-12)
    assert codes[0] == 8 and codes[-1] == 32
    assert monitor.window(20e-12, 12e-12, 2e-12) == list(range(4, 17))


def test_placement_picks_a_fitting_m():
    stride, code_step, cells, centre = monitor.choose(700e-12, 20e-12, 1e-12, 690e-12, 0.0)
    assert stride == 1 and code_step == pytest.approx(1e-12)
    assert cells == 11 and centre == pytest.approx(20e-12)


def test_flop_offset_lowers_the_window():
    # 5 ps moves the window down at the same m; 8 ps leaves too little room below it
    _, _, cells, centre = monitor.choose(700e-12, 20e-12, 1e-12, 690e-12, 5e-12)
    assert cells == 11 and centre == pytest.approx(15e-12)
    _, _, cells, centre = monitor.choose(700e-12, 20e-12, 1e-12, 690e-12, 8e-12)
    assert cells == 10 and centre == pytest.approx(32e-12)


def test_vernier_too_short_for_both_windows_fails():
    with pytest.raises(SystemExit):
        monitor.choose(700e-12, 20e-12, 0.5e-12, 690e-12, 0.0)


PAIRS = [(1e-12 * skew, 1 if skew < 9 else 0) for skew in range(-1, 24)]


def test_decision_offset_between_the_last_one_and_the_first_zero():
    assert monitor.decision_offset(PAIRS) == pytest.approx(8.5e-12)
    assert monitor.decision_offset(list(reversed(PAIRS))) == pytest.approx(8.5e-12)
    assert monitor.decision_offset([(2e-12, 1), (7e-12, 0)]) == pytest.approx(4.5e-12)


@pytest.mark.parametrize("pairs", [
    [(skew, 1 - hit) for skew, hit in PAIRS],
    [(skew, 1) for skew, _ in PAIRS],
    [(skew, 0) for skew, _ in PAIRS],
    [],
    PAIRS[:5] + [(20e-12, 1)] + PAIRS[5:],
    PAIRS + [(float("nan"), 1)],
    PAIRS + [(3e-12, 0.5)],
    PAIRS + [(3e-12, True)],
])
def test_decision_offset_fails_on_reversed_unbracketed_or_garbled_pairs(pairs):
    with pytest.raises(SystemExit):
        monitor.decision_offset(pairs)


def test_zero_lag_known_answer():
    zero = monitor.zero_lag(20e-12, 801e-12, 802e-12, 9e-12, 63e-12)
    assert zero == pytest.approx(12e-12)
    assert monitor.zero_lag(20e-12, 802e-12, 801e-12, 9e-12, 63e-12) == pytest.approx(10e-12)
    assert monitor.zero_lag(20e-12, 800e-12, 800e-12, 14e-12, 63e-12) == pytest.approx(6e-12)


def test_zero_lag_outside_the_vernier_fails():
    with pytest.raises(SystemExit):
        monitor.zero_lag(20e-12, 800e-12, 800e-12, 14.5e-12, 63e-12)
    with pytest.raises(SystemExit):
        monitor.zero_lag(60e-12, 800e-12, 800e-12, 5e-12, 63e-12)


def test_hit_level_read_and_checked():
    time = np.array([0.0, 10e-12, 20e-12])
    hit = np.array([0.01, 0.69, float("nan")])
    assert monitor.read_hit(time, hit, 0.0, 0.7, "test") == 0
    assert monitor.read_hit(time, hit, 10e-12, 0.7, "test") == 1
    with pytest.raises(SystemExit):
        monitor.read_hit(time, hit, 5e-12, 0.7, "test")
    with pytest.raises(SystemExit):
        monitor.read_hit(time, hit, 20e-12, 0.7, "test")


def test_stride_keeps_a_code_between_limits():
    assert monitor.stride_for(1.4e-12) == 1
    assert monitor.stride_for(0.6e-12) == 2
    with pytest.raises(SystemExit):
        monitor.stride_for(0.3e-12)
    with pytest.raises(SystemExit):
        monitor.stride_for(1.6e-12)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        monitor.environment()


def first_change(points):
    return next(t for t, level in points[1:])


def test_settings_wait_for_the_last_edge_with_the_old_ones():
    slots = [monitor.Slot(0, 11, 5, ("a", 5)) for _ in range(4)]
    slots += [monitor.Slot(0, 10, 5) for _ in range(monitor.GAP)]
    slots += [monitor.Slot(0, 10, 6, ("b", 6)) for _ in range(2)]
    monitor.clock_times(slots, 0.0)
    delay = 1.1e-9
    nets = monitor.controls(slots, lambda slot: delay)
    last_old = slots[3]
    assert first_change(nets["m11"]) == pytest.approx(last_old.clk + delay + 20e-12)
    assert first_change(nets["n6"]) == pytest.approx(slots[-3].clk + delay + 20e-12)
    assert nets["m10"] == [(0.0, 1)]


def test_sample_slot_inside_a_setting_change_fails():
    slots = [monitor.Slot(0, 11, 5, ("a", 5)) for _ in range(2)]
    slots += [monitor.Slot(1, 0, 5, ("c", 5)) for _ in range(2)]
    monitor.clock_times(slots, 0.0)
    with pytest.raises(SystemExit):
        monitor.controls(slots, lambda slot: 1.1e-9)


def test_zero_sweep_sets_ref_slow_in_period_mode():
    slots = [monitor.Slot(0, 10, 5, ("b", 5)) for _ in range(2)]
    slots += [monitor.Slot(0, 0, 5, slow=1) for _ in range(monitor.GAP)]
    slots += [monitor.Slot(0, 0, 6, ("z", 6), slow=1) for _ in range(2)]
    monitor.clock_times(slots, 0.0)
    delay = 1.1e-9
    nets = monitor.controls(slots, lambda slot: delay)
    assert nets["mode"] == [(0.0, 0)]
    assert nets["ref_slow"][0] == (0.0, 0)
    assert nets["ref_slow"][1] == (pytest.approx(slots[1].clk + delay + 20e-12), 1)


def test_sample_slot_inside_a_ref_slow_change_fails():
    slots = [monitor.Slot(0, 0, 5, ("b", 5)) for _ in range(2)]
    slots += [monitor.Slot(0, 0, 5, ("z", 5), slow=1) for _ in range(2)]
    monitor.clock_times(slots, 0.0)
    with pytest.raises(SystemExit):
        monitor.controls(slots, lambda slot: 1.1e-9)
