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
    slots += [monitor.Slot(0, 10, 5) for _ in range(monitor.gap_after(1.1e-9))]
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
    slots += [monitor.Slot(0, 0, 5, slow=1) for _ in range(monitor.gap_after(1.1e-9))]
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


def sweep_change(mode, dropped, delay):
    slots = [monitor.Slot(0, 11, 5, ("a", 5)) for _ in range(2)]
    slots += [monitor.Slot(mode, 10 - 10 * mode, 5) for _ in range(dropped)]
    slots += [monitor.Slot(mode, 10 - 10 * mode, 6, ("b", 6)) for _ in range(2)]
    for k, slot in enumerate(slots):
        if slot.mode == 1:
            slot.lag = monitor.LAGS[k % 2]
    monitor.clock_times(slots, 0.0)
    return monitor.controls(slots, lambda slot: delay)


@pytest.mark.parametrize("delay", [0.8e-9, 1.1e-9, 1.4e-9])
@pytest.mark.parametrize("mode", [0, 1])
def test_gap_is_one_more_than_the_settings_check_needs(delay, mode):
    dropped = monitor.gap_after(delay)
    sweep_change(mode, dropped, delay)
    sweep_change(mode, dropped - 1, delay)
    with pytest.raises(SystemExit):
        sweep_change(mode, dropped - 3, delay)


def test_gap_known_answer():
    # 1.1 ns plus 64 ps of margins needs five periods, and the edge before the
    # first sample must also enter after the change
    assert monitor.gap_after(1.1e-9) == 5
    assert monitor.gap_after(1.2e-9) == 6
    assert monitor.gap_after(0.1e-9) == 1


def test_sweep_ends_on_one_closing_slot():
    def delay_of(slot):
        return 0.83e-9 + slot.cells * 19.8e-12 + slot.code * 1e-12

    slots = monitor.sweep_slots(11, 1, list(range(9, 35)), list(range(27, 41)), list(range(3, 17)),
                                list(range(0, 23)), delay_of)
    monitor.controls(slots, delay_of)
    assert slots[-2].use == ("c", 22) and slots[-1].use is None and slots[-1].mode == 1


def settled_edges(slots, delays):
    return np.array([slot.clk + delays(slot) for slot in slots])


def test_placement_slots_hold_each_setting_after_the_skew_scan():
    slots = monitor.placement_slots()
    scan = [s for s in slots if s.use is not None and s.use[0] == "skew"]
    assert len(scan) == len(monitor.SKEWS) and all(s.mode == 1 and s.cells == 0 for s in scan)
    settings = [s.use[1:] for s in slots if s.use is not None and s.use[0] == "settled"]
    assert settings == [(11, 0)] * 2 + [(11, 32)] * 2 + [(10, 32)] * 2
    assert slots[-2].use == ("settled", 10, 32)
    assert slots[-1].use is None and (slots[-1].cells, slots[-1].code) == (10, 32)
    # every m and mode change settles before the next sample enters the lines
    monitor.controls(slots, lambda slot: monitor.PLACE_DELAY)


def test_delay_from_the_end_ignores_stray_edges_and_the_closing_edge():
    launches = [k * 250e-12 for k in range(7)]
    edges = np.array([0.1e-9, 0.2e-9] + [t + 1.05e-9 + 1e-12 * (k % 2) for k, t in enumerate(launches[2:-1])]
                     + [launches[-1] + 1.0487e-9])
    # the mean of the two settled edges, one after each period; the closing edge reads early
    assert monitor.delay_from_end(edges, launches[-3:-1], "test") == pytest.approx(1.0505e-9)


def test_delay_from_the_end_fails_on_a_lost_edge():
    launches = [k * 250e-12 for k in range(7)]
    edges = np.array([t + 1.05e-9 for t in launches[:-3]] + [t + 1.05e-9 for t in launches[-2:]])
    with pytest.raises(SystemExit):
        monitor.delay_from_end(edges, launches[-3:-1], "test")
    with pytest.raises(SystemExit):
        monitor.delay_from_end(edges[:2], launches[-3:-1], "test")


def test_predicted_pairing_takes_the_right_edge_either_side():
    launches = [k * 250e-12 for k in range(8)]
    edges = np.array([t + 1.07e-9 for t in launches])
    for guess in (0.99e-9, 1.15e-9):
        assert monitor.delays_near(edges, launches[2:5], guess, "test") == pytest.approx([1.07e-9] * 3)


def test_predicted_pairing_fails_without_a_near_edge():
    launches = [k * 250e-12 for k in range(8)]
    edges = np.array([t + 1.07e-9 for t in launches])
    with pytest.raises(SystemExit):
        monitor.delays_near(edges, [launches[-1]], 1.2e-9, "test")
    with pytest.raises(SystemExit):
        monitor.delays_near(np.array([]), launches, 1.07e-9, "test")


# PLACEMENT RUN ON MADE-UP WAVEFORMS
# Line delays follow fast + m T_O + n T_F exactly, the hit flop reads 1 while ref_end
# trails del_end by less than the offset, and power-up leaves two stray edges.
FAST, CELL, LOAD, REFERENCE, OFFSET = 0.83e-9, 19.8e-12, 1.01e-12, 0.827e-9, 8.4e-12


def wave_with_edges(time, edges, vdd, width=100e-12):
    wave = np.zeros_like(time)
    for t in edges:
        wave += vdd * np.clip((time - t) / 10e-12 + 0.5, 0, 1) * np.clip((t + width - time) / 10e-12 + 0.5, 0, 1)
    return wave


def fake_placement(monkeypatch, drop_at_change=False, cell=CELL):
    def fake_run(env, name, slots, delay_of, probes):
        vdd = 0.7
        stop = slots[-1].clk + 1.6e-9 + 2 * monitor.PERIOD
        time = np.arange(0, stop, 1e-12)
        # each edge meets the last setting applied before it entered the lines
        applied = [0.0] + [s.clk + 1.62e-9 for s in slots[:-1]]
        settings = [max((j for j in range(len(slots)) if applied[j] <= s.clk), default=0) for s in slots]
        delayed = [s.clk + FAST + slots[j].cells * cell + slots[j].code * LOAD
                   for s, j in list(zip(slots, settings))[2:]]
        reference = [s.ref + REFERENCE for s in slots[2:]]
        if drop_at_change:
            change = next(k for k, s in enumerate(slots[2:]) if s.cells == 10)
            del delayed[change]
        delayed = [0.4e-9, 0.45e-9] + delayed
        reference = [0.4e-9, 0.45e-9] + reference
        hit = np.zeros_like(time)
        scan = {k: s for k, s in enumerate(slots) if s.use is not None and s.use[0] == "skew"}
        for k, s in scan.items():
            edge = s.clk + FAST
            level = 1.0 if (s.ref + REFERENCE) - edge < OFFSET else 0.0
            hit[(time > edge + 20e-12) & (time < edge + monitor.PERIOD - 5e-12)] = vdd * level
        return {"time": time, "v(xmon.del_end)": wave_with_edges(time, delayed, vdd),
                "v(xmon.ref_end)": wave_with_edges(time, reference, vdd), "v(hit)": hit}
    monkeypatch.setattr(monitor, "run", fake_run)


@pytest.mark.parametrize("drop_at_change", [False, True])
def test_placement_known_answer(monkeypatch, drop_at_change):
    fake_placement(monkeypatch, drop_at_change)
    base, cell, load, reference, fast, reference_fast, offset = monitor.place({}, 0.7)
    assert 1e12 * load == pytest.approx(1e12 * LOAD, abs=1e-6)
    assert 1e12 * cell == pytest.approx(1e12 * CELL, abs=1e-6)
    assert 1e12 * base == pytest.approx(1e12 * FAST, abs=1e-6)
    assert 1e12 * fast == pytest.approx(1e12 * FAST, abs=1e-6)
    assert 1e12 * reference == pytest.approx(1e12 * REFERENCE, abs=1e-6)
    assert 1e12 * reference_fast == pytest.approx(1e12 * REFERENCE, abs=1e-6)
    # skews of 1 to 21 ps after the line mismatch; the flop reads 1 up to 8 ps and 0 from 9 ps
    assert 1e12 * offset == pytest.approx(8.5)


def test_placement_with_a_cell_step_out_of_range_fails(monkeypatch):
    fake_placement(monkeypatch, cell=60e-12)
    with pytest.raises(SystemExit):
        monitor.place({}, 0.7)


@pytest.mark.parametrize("delay", [0.83e-9, 1.05e-9, 1.3e-9, 1.42e-9])
def test_sweeps_keep_their_first_slot_parity(delay):
    slots = monitor.sweep_slots(11, 1, list(range(9, 34)), list(range(27, 40)), list(range(3, 17)),
                                list(range(0, 23)), lambda slot: delay)
    for name, parity in monitor.FIRST_PARITY.items():
        first = next(k for k, slot in enumerate(slots) if slot.use is not None and slot.use[0] == name)
        assert first % 2 == parity
    # the +6 ps lag comes first in every code of the phase sweep
    phase = [slot for slot in slots if slot.use is not None and slot.use[0] == "c"]
    assert 1e12 * (phase[0].clk - phase[0].ref) == pytest.approx(6.0)
    assert 1e12 * (phase[1].clk - phase[1].ref) == pytest.approx(-2.0)
    monitor.controls(slots, lambda slot: delay)
