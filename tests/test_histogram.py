import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import histogram
from histogram import DecodeError

# Two samples a code, one in each period: the short period's samples hit from
# code 12 and the long period's from code 28.
START = 4
HITS = [0] * 8 + [1] * 16 + [2] * 6


def test_clean_steps_sit_half_a_code_below_the_first_hit():
    assert histogram.transitions(START, HITS, 2) == [11.5, 27.5]


def test_known_periods():
    positions = histogram.transitions(START, HITS, 2)
    step = histogram.vernier_step(250.0, 10, positions, 23.05)
    assert step == pytest.approx(1.0)
    assert histogram.periods(250.0, positions, step) == pytest.approx([242.0, 258.0])


def test_short_period_comes_first():
    periods = histogram.periods(250.0, [11.5, 27.5], 1.0)
    assert histogram.worst_error(periods, [242.0, 258.0]) == pytest.approx(0.0)
    assert histogram.worst_error(periods, [258.0, 242.0]) == pytest.approx(16.0)


def test_step_off_by_two_is_seen():
    doubled = histogram.periods(250.0, [11.5, 27.5], 2.0)
    assert histogram.worst_error(doubled, [242.0, 258.0]) == pytest.approx(8.0)
    step = histogram.vernier_step(250.0, 10, [23.0, 55.0], 46.1)
    assert step == pytest.approx(0.5)


def test_gain_uses_every_cell():
    assert histogram.vernier_step(250.0, 10, [19.5], 23.05) == pytest.approx(1.0)
    assert histogram.vernier_step(250.0, 5, [19.5], 23.05) == pytest.approx(250.0 / 134.75)


def test_partial_window_finds_only_the_first_step():
    assert histogram.transitions(10, [0, 0, 1, 1, 1], 2, found=1) == [11.5]
    with pytest.raises(DecodeError, match="end of the window"):
        histogram.transitions(10, [0, 0, 1, 1, 1], 2)


def test_spread_step_gives_its_mean():
    # 16 samples a code, 8 in each period; the short period's hits spread over three codes
    hits = [0, 0, 2, 4, 6, 8, 8, 8, 16, 16]
    first, second = histogram.transitions(0, hits, 16)
    assert first == pytest.approx(3.0)
    assert second == pytest.approx(7.5)


def test_falling_sense_fails():
    with pytest.raises(DecodeError, match="reversed"):
        histogram.transitions(START, list(reversed(HITS)), 2)


def test_transition_at_either_end_fails():
    with pytest.raises(DecodeError, match="start of the window"):
        histogram.transitions(0, [1, 1, 1, 2, 2], 2)
    with pytest.raises(DecodeError, match="end of the window"):
        histogram.transitions(0, [0, 0, 1, 1, 1], 2)


def test_lags_known_answer_and_sign():
    lags = histogram.lags([14.5, 22.5], 20.5, 1.0)
    assert lags == pytest.approx([6.0, -2.0])
    assert histogram.worst_error(lags, [6.0, -2.0]) == pytest.approx(0.0)
    assert histogram.worst_error([-lag for lag in lags], [6.0, -2.0]) == pytest.approx(12.0)


def test_worst_is_the_larger_in_either_order():
    assert histogram.worst_error([242.3, 259.0], [242.0, 258.0]) == pytest.approx(1.0)
    assert histogram.worst_error([243.0, 258.2], [242.0, 258.0]) == pytest.approx(1.0)


@pytest.mark.parametrize("hits, samples", [
    (None, 2),
    ([], 2),
    ([0, 1], 2),
    ([0, 1, "2"], 2),
    ([0, 1.0, 2], 2),
    ([0, -1, 2], 2),
    ([0, 3, 2], 2),
    ([0, 1, 2], 0),
    ([0, True, 2], 2),
])
def test_missing_or_garbled_counts_fail(hits, samples):
    with pytest.raises(DecodeError):
        histogram.transitions(0, hits, samples)


def test_garbled_numbers_fail():
    with pytest.raises(DecodeError):
        histogram.vernier_step(math.nan, 10, [19.5], 23.0)
    with pytest.raises(DecodeError):
        histogram.vernier_step(250.0, 10, [19.5], -23.0)
    with pytest.raises(DecodeError):
        histogram.vernier_step(250.0, 0, [19.5], 23.0)
    with pytest.raises(DecodeError):
        histogram.periods(250.0, [11.5], 1.0)
    with pytest.raises(DecodeError):
        histogram.periods(250.0, [11.5, 27.5], 0.0)
    with pytest.raises(DecodeError):
        histogram.worst_error([242.0], [242.0, 258.0])


def sweep_record():
    # Gain step half a code below code 35, 23 codes above the short period; zero lag
    # at 22.5, phase steps at 16.5 and 24.5
    return {
        "period_ps": 250.0, "swing_ps": 8.0, "lags_ps": [6.0, -2.0], "cells": 10,
        "period_start": START, "period_hits": list(HITS),
        "gain_start": 30, "gain_hits": [0] * 5 + [1] * 5,
        "zero_start": 20, "zero_hits": [0] * 3 + [2] * 4,
        "phase_start": 10, "phase_hits": [0] * 7 + [1] * 8 + [2] * 5,
    }


def test_record_decodes_to_known_figures():
    step = 250.0 / 249.5
    figures = histogram.decode(sweep_record())
    assert figures["shift"] == pytest.approx(23.0)
    assert figures["zero"] == pytest.approx(22.5)
    assert figures["step_ps"] == pytest.approx(step)
    assert figures["periods_ps"] == pytest.approx([250.0 - 8 * step, 250.0 + 8 * step])
    assert figures["lags_ps"] == pytest.approx([6 * step, -2 * step])
    assert figures["error_ps"] == pytest.approx(8 * step - 8.0)
    assert figures["phase_error_ps"] == pytest.approx(6 * step - 6.0)


def test_zero_lag_moves_both_lags():
    record = sweep_record()
    record["zero_hits"] = [0] * 2 + [2] * 5
    figures = histogram.decode(record)
    step = 250.0 / 249.5
    assert figures["lags_ps"] == pytest.approx([5 * step, -3 * step])
    assert figures["phase_error_ps"] == pytest.approx(3 * step - 2.0)


def test_zero_sweep_with_a_transition_at_its_start_fails():
    record = sweep_record()
    record["zero_hits"] = [1] + [2] * 6
    with pytest.raises(DecodeError, match="start of the window"):
        histogram.decode(record)


@pytest.mark.parametrize("name", ["gain_hits", "zero_hits", "zero_start"])
def test_record_with_a_missing_sweep_fails(name):
    record = sweep_record()
    del record[name]
    with pytest.raises(DecodeError, match=name):
        histogram.decode(record)


def test_record_with_garbled_counts_fails():
    record = sweep_record()
    record["phase_hits"][3] = "x"
    with pytest.raises(DecodeError):
        histogram.decode(record)
