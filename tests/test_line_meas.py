import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import linemeas as lm

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def square(edges, stop, step=1e-12, rise=10e-12, vdd=0.7):
    """Piecewise-linear clock sampled on a grid; edges are (time, rising)."""
    time, values = [], []
    t = 0.0
    while t <= stop:
        level = 0.0
        for at, rising in edges:
            if t >= at + rise:
                level = vdd if rising else 0.0
            elif t >= at:
                fraction = (t - at) / rise
                level = vdd * fraction if rising else vdd * (1 - fraction)
        time.append(t)
        values.append(level)
        t += step
    return time, values


def test_crossings_known_times():
    time, values = square([(100e-12, True), (225e-12, False), (350e-12, True)], 500e-12)
    rises = lm.crossings(time, values, 0.35, True)
    falls = lm.crossings(time, values, 0.35, False)
    assert rises == pytest.approx([105e-12, 355e-12], abs=0.05e-12)
    assert falls == pytest.approx([230e-12], abs=0.05e-12)


def test_delay_between_clocks_is_not_halved_or_swapped():
    time, ref = square([(100e-12, True), (225e-12, False)], 400e-12)
    _, out = square([(160e-12, True), (285e-12, False)], 400e-12)
    delay = lm.crossings(time, out, 0.35, True)[0] - lm.crossings(time, ref, 0.35, True)[0]
    assert delay == pytest.approx(60e-12, abs=0.1e-12)


def test_runts_counts_short_high_and_low_pulses():
    period = 250e-12
    rises = [0.0, 250e-12, 390e-12, 750e-12]
    falls = [125e-12, 300e-12, 625e-12]
    # high 50 ps and low 90 ps are runts, the rest full width
    assert lm.runts(rises, falls, period) == 2
    assert lm.runts([0.0, 250e-12], [125e-12], period) == 0


def test_drop_runts_keeps_full_pulses_only():
    period = 250e-12
    kept = lm.drop_runts([0.0, 250e-12, 270e-12, 500e-12], [125e-12, 260e-12, 375e-12], period)
    assert kept == [0.0, 500e-12]


def test_reversals_and_step_both_orders():
    assert lm.reversals([1.0, 2.0, 3.0]) == 0
    assert lm.reversals([3.0, 2.0, 1.0]) == 2
    assert lm.reversals([1.0, 1.0, 2.0]) == 1
    assert lm.max_step([0.0, 1.0, 3.0]) == pytest.approx(2.0)
    assert lm.max_step([3.0, 1.0, 0.0]) == pytest.approx(2.0)


def test_band_overlap_picks_the_least():
    step = 12.0
    bands = [(100.0, 280.0), (220.0, 400.0), (340.0, 520.0), (490.0, 640.0)]
    # overlaps 60, 60 and 30 ps
    assert lm.band_overlap(bands, step) == pytest.approx(2.5)
    swapped = [(100.0, 280.0), (250.0, 400.0), (340.0, 520.0), (460.0, 640.0)]
    assert lm.band_overlap(swapped, step) == pytest.approx(2.5)


def test_transition_error_both_directions():
    assert lm.transition_error([100.0, 101.0], 100.0, 101.0) == 0.0
    assert lm.transition_error([99.0, 101.0], 100.0, 101.0) == pytest.approx(1.0)
    assert lm.transition_error([99.0, 101.0], 101.0, 100.0) == pytest.approx(1.0)
    assert lm.transition_error([100.5, 103.0], 101.0, 100.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        lm.transition_error([], 1.0, 2.0)


def test_read_table_known_file():
    time, (a, b) = lm.read_table(os.path.join(CASES, "line_table_good.dat"), 2)
    assert time == pytest.approx([0.0, 1e-12, 2e-12])
    assert a == pytest.approx([0.0, 0.35, 0.7])
    assert b == pytest.approx([0.7, 0.35, 0.0])


def test_read_table_garbled_fails():
    with pytest.raises(ValueError):
        lm.read_table(os.path.join(CASES, "line_table_garbled.dat"), 2)


def test_read_table_missing_fails():
    with pytest.raises(OSError):
        lm.read_table(os.path.join(CASES, "line_table_absent.dat"), 2)


def test_crossings_rejects_bad_input():
    with pytest.raises(ValueError):
        lm.crossings([0.0, 1.0], [0.0], 0.35)
    with pytest.raises(ValueError):
        lm.crossings([0.0, float("nan")], [0.0, 0.7], 0.35)


def test_merge_drops_close_times_in_any_order():
    assert lm.merge([0.0, 10.0, 200.0, 205.0, 400.0], 100.0) == [0.0, 200.0, 400.0]
    assert lm.merge([400.0, 205.0, 200.0, 10.0, 0.0], 100.0) == [0.0, 200.0, 400.0]


def test_drop_runts_drops_the_edge_after_a_held_pulse():
    period = 250e-12
    rises = [0.0, 250e-12, 1000e-12, 1250e-12]
    falls = [125e-12, 375e-12, 1125e-12, 1375e-12]
    # the low pulse from 375 to 1000 ps is a held pulse, not a clock pulse
    assert lm.drop_runts(rises, falls, period, longest=period) == [0.0, 250e-12, 1250e-12]
    assert lm.drop_runts(rises, falls, period) == rises
