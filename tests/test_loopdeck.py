import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).absolute().parents[1] / "benches"))

import loopdeck  # noqa: E402
import loop  # noqa: E402
from loopdeck import LoopError, Update  # noqa: E402

PERIOD = 250e-12


def trace_of(fines, lock_from=None):
    return [Update(index=i, t_ns=4.0 * i, band=1, tap=5, fine=f, late=0,
                   lock=int(lock_from is not None and i >= lock_from), lol=0)
            for i, f in enumerate(fines)]


# EDGE ERRORS

def test_late_clock_is_positive():
    ref = np.arange(20) * PERIOD
    times, errors = loopdeck.edge_errors(ref, ref[1:-1] + 3e-12, PERIOD)
    assert len(errors) == 18
    assert np.allclose(errors, 3e-12)


def test_early_clock_is_negative():
    ref = np.arange(20) * PERIOD
    _, errors = loopdeck.edge_errors(ref, ref[1:-1] - 7e-12, PERIOD)
    assert np.allclose(errors, -7e-12)


def test_error_wraps_at_half_a_period():
    ref = np.arange(20) * PERIOD
    _, errors = loopdeck.edge_errors(ref, ref[2:5] + 0.6 * PERIOD, PERIOD)
    assert np.allclose(errors, -0.4 * PERIOD)


def test_edges_need_a_reference():
    with pytest.raises(LoopError):
        loopdeck.edge_errors([1e-9], [1e-9], PERIOD)


def test_rising_edges_interpolate():
    time = np.arange(0, 100e-12, 1e-12)
    value = np.clip((time - 40e-12) / 20e-12, 0, 1) * 0.7
    edges = loopdeck.rising_edges(time, value, 0.35)
    assert len(edges) == 1
    assert edges[0] == pytest.approx(50e-12, abs=0.01e-12)


# POWER

def test_power_sign_and_scale():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -1e-3)
    current[time > 5e-9] = -3e-3
    assert loopdeck.mean_power(time, current, 0.7, 0, 5e-9) == pytest.approx(0.7e-3, rel=1e-3)
    assert loopdeck.mean_power(time, current, 0.7, 0, 10e-9) == pytest.approx(1.4e-3, rel=1e-2)


def test_power_needs_samples():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(LoopError):
        loopdeck.mean_power(time, -np.ones(11), 0.7, 2e-9, 3e-9)


# LOCK AND DITHER WINDOW

DITHER = [20, 21, 22, 23, 24, 25, 26, 27, 26, 25, 24, 23, 24, 25, 26, 27, 26, 25, 24, 23, 24, 25, 26,
          27, 26]


def test_lock_held_to_the_end():
    assert loopdeck.lock_held(trace_of(DITHER, lock_from=10)) == 10


def test_lock_lost_again_is_not_held():
    trace = trace_of(DITHER, lock_from=10)
    trace[-1].lock = 0
    assert loopdeck.lock_held(trace) is None


def test_lock_dropped_once_counts_from_the_last_assertion():
    trace = trace_of(DITHER, lock_from=5)
    trace[12].lock = 0
    assert loopdeck.lock_held(trace) == 13


def test_window_spans_whole_cycles():
    window = loopdeck.dither_window(trace_of(DITHER), 10)
    assert window == (11, 19)
    first, last = window
    assert DITHER[first] == DITHER[last] == 23
    assert sum(DITHER[first:last]) / (last - first) == pytest.approx(25.0)


def test_window_from_a_peak():
    assert loopdeck.dither_window(trace_of(DITHER), 13) == (15, 23)


def test_window_needs_a_whole_cycle():
    assert loopdeck.dither_window(trace_of(DITHER), 16) is None


def test_window_skips_plateaus():
    fines = [30, 31, 32, 32, 32, 31, 30, 31, 32, 32, 31, 30, 31]
    assert loopdeck.dither_window(trace_of(fines), 0) == (4, 9)


# TRACE FILE

def test_trace_reads(tmp_path):
    path = tmp_path / "loop_trace.txt"
    path.write_text("update 0 t_ps 2009 band 0 tap 0 fine 32 late 0 lock 0 lol 0\n"
                    "update 1 t_ps 6009 band 1 tap 7 fine 26 late 1 lock 1 lol 0\n")
    trace = loopdeck.read_trace(path)
    assert [(u.band, u.tap, u.fine, u.late, u.lock) for u in trace] == [(0, 0, 32, 0, 0),
                                                                         (1, 7, 26, 1, 1)]
    assert trace[1].t_ns == pytest.approx(6.009)


@pytest.mark.parametrize("text", [
    "update 0 t_ps 2009 band 0 tap 0 fine 32 late 0 lock 0 lol x\n",
    "update 0 t_ps 2009 band 0 tap 0 fine 32 late 0 lock 0\n",
    "update 1 t_ps 2009 band 0 tap 0 fine 32 late 0 lock 0 lol 0\n",
    "",
])
def test_bad_trace_fails(tmp_path, text):
    path = tmp_path / "loop_trace.txt"
    path.write_text(text)
    with pytest.raises(LoopError):
        loopdeck.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(LoopError):
        loopdeck.read_trace(tmp_path / "loop_trace.txt")


def test_wrdata_columns_are_checked(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("time v(ref) v(clk_out)\n0 0 0\n1e-12 0.1 0\n2e-12 0.2 0\n3e-12 0.3 0\n")
    with pytest.raises(LoopError):
        loopdeck.read_wrdata(path, ["v(ref)", "v(late)"])
    time, wave = loopdeck.read_wrdata(path, ["v(ref)", "v(clk_out)"])
    assert wave["v(ref)"][2] == pytest.approx(0.2)


# SAMPLER THRESHOLD

def ramp(threshold_ps, count=60, span_ps=9.0):
    skews = np.linspace(-span_ps / 2, span_ps / 2, count)
    return skews, (skews > threshold_ps).astype(int)


@pytest.mark.parametrize("offset", [-2.2, 0.0, 1.3])
def test_threshold_found_within_a_step(offset):
    skews, levels = ramp(offset)
    step = skews[1] - skews[0]
    assert loopdeck.threshold(skews, levels) == pytest.approx(offset, abs=step)


def test_threshold_rejects_a_reversed_sampler():
    skews, levels = ramp(0.5)
    with pytest.raises(LoopError):
        loopdeck.threshold(skews, 1 - levels)


def test_threshold_outside_the_ramp_fails():
    skews, levels = ramp(6.0)
    with pytest.raises(LoopError):
        loopdeck.threshold(skews, levels)


def test_threshold_counts_a_stray_decision():
    skews, levels = ramp(0.0)
    levels[28] = 1
    step = skews[1] - skews[0]
    assert abs(loopdeck.threshold(skews, levels)) <= 1.5 * step


# MISMATCH NETLIST

PD_TEXT = """.subckt pd ref fb late vdd vss
N1 a ref vdd vdd pmos_lvt nfin=16
N2 a ref vss vss nmos_lvt nfin=4
C1 a vss {0.15f*wire_scale*wire_spread} m=1
.ends
"""


def test_mismatch_adds_delvtrand_to_every_device():
    text = loopdeck.mismatch_subckt(PD_TEXT, "pd_seed3", 3)
    lines = text.splitlines()
    assert lines[0] == ".subckt pd_seed3 ref fb late vdd vss"
    assert all("delvtrand=" in line for line in lines if line.startswith("N"))
    assert "delvtrand" not in lines[3]
    assert text == loopdeck.mismatch_subckt(PD_TEXT, "pd_seed3", 3)
    assert text != loopdeck.mismatch_subckt(PD_TEXT, "pd_seed3", 4)


def test_mismatch_sigma_scales_with_fins():
    wide, narrow = [], []
    for seed in range(400):
        lines = loopdeck.mismatch_subckt(PD_TEXT, "x", seed).splitlines()
        wide.append(float(lines[1].split("delvtrand=")[1]))
        narrow.append(float(lines[2].split("delvtrand=")[1]))
    assert np.std(wide) == pytest.approx(0.025 / 4, rel=0.15)
    assert np.std(narrow) == pytest.approx(0.025 / 2, rel=0.15)


def test_mismatch_needs_nfin():
    with pytest.raises(LoopError):
        loopdeck.mismatch_subckt(PD_TEXT.replace(" nfin=4", ""), "x", 1)


def test_subckt_found_through_includes(tmp_path):
    (tmp_path / "pd.spice").write_text(PD_TEXT)
    (tmp_path / "all.sp").write_text(f".include {tmp_path / 'pd.spice'}\n")
    assert loopdeck.read_subckt(tmp_path / "all.sp", "pd").startswith(".subckt pd ")
    with pytest.raises(LoopError):
        loopdeck.read_subckt(tmp_path / "all.sp", "nokit_pd")


# LOCK CODES

def test_lock_codes_land_on_one_period():
    parameters = {"t_fixed_ps": 100.0, "t_coarse_ps": 12.0, "t_fine_ps": 0.8, "pd_offset_ps": 0.0}
    band, tap, fine = loopdeck.lock_codes(parameters, 250.0)
    delay = 100.0 + (10 * band + tap) * 12.0 + fine * 0.8
    assert delay == pytest.approx(250.0, abs=0.41)
    assert 14 <= fine <= 49


def test_lock_codes_out_of_range_fail():
    parameters = {"t_fixed_ps": 300.0, "t_coarse_ps": 12.0, "t_fine_ps": 0.8}
    with pytest.raises(LoopError):
        loopdeck.lock_codes(parameters, 250.0)


def test_deck_rejects_a_bad_preset():
    with pytest.raises(LoopError):
        loopdeck.loop_deck("h.sp", "n.sp", 0.7, 250.0, (0, 16, 32), 10.0)
    with pytest.raises(LoopError):
        loopdeck.loop_deck("h.sp", "n.sp", 0.7, 250.0, (0, 3, 64), 10.0)
    assert math.isfinite(loopdeck.STOP_NS)


# DECK

def test_code_pins_driven_through_50_ohm():
    deck = loopdeck.loop_deck("h.sp", "n.sp", 0.7, 250.0, (1, 5, 26), 10.0).splitlines()
    for pin in loopdeck.LINE_INPUTS:
        assert f"Rs_{pin} s_{pin} {pin} 50" in deck
    code_model = next(line for line in deck if line.startswith(".model loop_code"))
    assert "t_rise=20.0p" in code_model and "t_fall=20.0p" in code_model


def test_bridges_have_ps_delays():
    deck = loopdeck.loop_deck("h.sp", "n.sp", 0.7, 250.0, (1, 5, 26), 10.0)
    models = [line for line in deck.splitlines() if line.startswith(".model")]
    kinds = {line.split()[2] for line in models}
    assert kinds == {"adc_bridge", "dac_bridge", "d_cosim"}
    for line in models:
        fields = dict(word.split("=", 1) for word in line.split() if "=" in word and "[" not in word)
        for key in ("rise_delay", "fall_delay", "t_rise", "t_fall", "delay"):
            if key in fields:
                assert fields[key].endswith("p"), line
    assert '"+preset_band=1" "+preset_tap=5" "+preset_fine=26"' in deck


# WHOLE ANALYSIS ON A SYNTHETIC RUN

def square(time, edges, width, vdd, edge=15e-12):
    wave = np.zeros_like(time)
    for start in edges:
        rise = np.clip((time - start + edge / 2) / edge, 0, 1)
        fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
        wave += vdd * (rise - fall)
    return wave


def write_run(folder, fines, lock_from, offset_ps, current):
    vdd, update = 0.7, 4e-9
    stop = (len(fines) + 1.5) * update
    time = np.arange(0, stop, 2.5e-12)
    ref_edges = np.arange(100e-12, stop, PERIOD)
    lclk_edges = 1e-9 + update * np.arange(len(fines) + 1)

    # clk_out follows the code of the last update applied, half an lclk cycle after its edge
    clk_edges = []
    for edge in ref_edges[1:]:
        applied = [f for f, e in zip(fines, lclk_edges) if e + update / 2 <= edge]
        code = applied[-1] if applied else fines[0]
        clk_edges.append(edge + (offset_ps + 0.4 * (code - 25)) * 1e-12)
    columns = [time, square(time, ref_edges, PERIOD / 2, vdd),
               square(time, np.array(clk_edges), PERIOD / 2, vdd),
               square(time, lclk_edges, update / 2, vdd), np.full_like(time, current)]
    with open(folder / "loop.dat", "w") as out:
        out.write("time v(ref) v(clk_out) v(lclk) i(vdd)\n")
        np.savetxt(out, np.column_stack(columns), fmt="%.6e")
    with open(folder / "loop_trace.txt", "w") as out:
        for i, (fine, edge) in enumerate(zip(fines, lclk_edges)):
            out.write(f"update {i} t_ps {round(edge * 1e12) + 2} band 1 tap 5 fine {fine} "
                      f"late 0 lock {int(i >= lock_from)} lol 0\n")


@pytest.mark.parametrize("offset_ps", [0.3, -1.1])
def test_analysis_known_run(tmp_path, offset_ps):
    fines = [14, 14] + DITHER
    write_run(tmp_path, fines, 12, offset_ps, -1e-3)
    result = loopdeck.analyse(tmp_path, 0.7, 250.0, (1, 5, 14))
    assert result["locked"]
    assert result["trace"][0].index == 0
    assert result["window"] == (13, 21)
    assert result["mean_error_ps"] == pytest.approx(offset_ps, abs=0.02)
    assert result["power_mw"] == pytest.approx(0.7, rel=1e-3)
    errors = {u.fine: u.err_ps for u in result["trace"]}
    assert errors[27] - errors[23] == pytest.approx(1.6, abs=0.02)
    assert result["dither_codes"] == 4
    assert set(result["divider_counts"]) == {16}
    assert result["correction"]["direction"] == 1
    assert result["correction"]["right"]
    assert result["held_power_mw"] == pytest.approx(0.7, rel=1e-3)
    start, stop = result["held_window_ns"]
    assert stop - start == pytest.approx(4.0)
    assert result["registers"] is None


def test_analysis_without_lock(tmp_path):
    fines = [14, 14] + DITHER
    write_run(tmp_path, fines, len(fines) + 5, 0.0, -1e-3)
    result = loopdeck.analyse(tmp_path, 0.7, 250.0, (1, 5, 14))
    assert not result["locked"]
    assert math.isnan(result["mean_error_ps"])


def test_analysis_needs_the_preset(tmp_path):
    fines = [14, 14] + DITHER
    write_run(tmp_path, fines, 12, 0.0, -1e-3)
    with pytest.raises(LoopError):
        loopdeck.analyse(tmp_path, 0.7, 250.0, (2, 5, 14))


def test_offset_spread_needs_seeds(tmp_path):
    with pytest.raises(LoopError):
        loopdeck.pd_offset(tmp_path, "h.sp", "n.sp", 0.7, 250.0, [1])


def test_decisions_read_the_retimed_level():
    period, vdd = 250e-12, 0.7
    time = np.arange(0, 3e-9, 1e-12)
    ref = square(time, np.arange(100e-12, 3e-9, period), period / 2, vdd)
    fb_edges = np.arange(100e-12, 2.6e-9, period) + np.linspace(-2e-12, 2e-12, 10)
    fb = square(time, fb_edges, period / 2, vdd)
    late = np.zeros_like(time)
    first_late = fb_edges[5]
    late[time > first_late + period / 2 + 20e-12] = vdd
    skews, levels = loopdeck.decisions(time, ref, fb, late, vdd, period)
    assert skews[0] == pytest.approx(-2e-12, abs=0.01e-12)
    assert list(levels[:6]) == [0, 0, 0, 0, 0, 1]


# DITHER, ALTERNATE EDGES, DIVIDER AND CORRECTION

def test_dither_peak_to_peak():
    assert loopdeck.dither_codes([(1, 5, f) for f in (33, 34, 35, 34, 33)]) == 2
    assert loopdeck.dither_codes([(1, 5, f) for f in (35, 34, 33, 34, 35)]) == 2
    assert loopdeck.dither_codes([(1, 5, f) for f in (30, 35, 32)]) == 5


def test_dither_fails_on_a_tap_move_or_one_update():
    with pytest.raises(LoopError):
        loopdeck.dither_codes([(1, 5, 33), (1, 6, 20), (1, 5, 33)])
    with pytest.raises(LoopError):
        loopdeck.dither_codes([(1, 5, 33)])


def alternating(first, second, count=40):
    periods = [first, second] * (count // 2)
    return np.concatenate([[0.0], np.cumsum(periods)]) + 1e-9


@pytest.mark.parametrize("order", [(250.34e-12, 249.66e-12), (249.66e-12, 250.34e-12)])
def test_alternate_edge_known_answer(order):
    edges = alternating(*order)
    assert loopdeck.alternate_edge_ps(edges, 0.0, 1.0) == pytest.approx(0.34, abs=1e-6)


def test_alternate_edge_odd_span_and_even_periods():
    edges = alternating(250.2e-12, 249.8e-12, 41)
    assert loopdeck.alternate_edge_ps(edges, 0.0, 1.0) == pytest.approx(0.2, abs=1e-6)
    even = np.arange(40) * PERIOD
    assert loopdeck.alternate_edge_ps(even, -1.0, 1.0) == pytest.approx(0.0, abs=1e-9)


def test_alternate_edge_needs_periods():
    edges = alternating(250.34e-12, 249.66e-12)
    with pytest.raises(LoopError):
        loopdeck.alternate_edge_ps(edges, 0.0, edges[3])
    with pytest.raises(LoopError):
        loopdeck.alternate_edge_ps([], 0.0, 1.0)


def test_divider_counts_reference_periods():
    ref = 100e-12 + np.arange(200) * PERIOD
    lclk = 130e-12 + np.arange(0, 190, 16) * PERIOD
    assert loopdeck.divider_counts(ref, lclk) == [16] * (len(lclk) - 1)
    assert set(loopdeck.divider_counts(ref, 130e-12 + np.arange(0, 190, 15) * PERIOD)) == {15}
    with pytest.raises(LoopError):
        loopdeck.divider_counts(ref, lclk[:2])


def steps(fines, errors):
    return [Update(index=i, t_ns=4.0 * i, band=1, tap=5, fine=f, late=0, lock=0, lol=0, err_ps=e)
            for i, (f, e) in enumerate(zip(fines, errors))]


def test_correction_sign():
    late_down = loopdeck.correction(steps([30, 30, 29, 28], [1.8, 1.8, 1.2, 0.6]))
    assert (late_down["direction"], late_down["right"]) == (-1, True)
    assert late_down["error_ps"] == pytest.approx(1.8)
    assert not loopdeck.correction(steps([30, 30, 31], [1.8, 1.8, 2.4]))["right"]
    assert loopdeck.correction(steps([30, 30, 31], [-1.8, -1.8, -1.2]))["right"]
    assert not loopdeck.correction(steps([30, 30, 29], [-1.8, -1.8, -2.4]))["right"]


def test_correction_without_move_or_error():
    assert loopdeck.correction(steps([30, 30, 30], [1.8, 1.8, 1.8])) is None
    assert not loopdeck.correction(steps([30, 30, 29], [1.8, math.nan, 1.2]))["right"]
    moved = steps([30, 30, 29], [1.8, 1.8, 1.2])
    moved[2].tap = 6
    with pytest.raises(LoopError):
        loopdeck.correction(moved)


# STEP CAP

def step_run(fines, errors, edge_errors_ps, late=0):
    trace = steps(fines, errors)
    for update in trace:
        update.late = late
    times = 1.0 + 0.25 * np.arange(len(edge_errors_ps))
    return {"trace": trace, "edge_time_ns": times, "edge_error_ps": np.array(edge_errors_ps)}


@pytest.mark.parametrize("shift", [0.3, -0.4])
def test_step_difference_known_answer(shift):
    reference = step_run([30, 30, 29], [1.0, 1.2, 0.6], [1.0, 1.2, 0.6, 0.8])
    coarse = step_run([30, 30, 29], [1.0 + shift, 1.2 + shift, 0.6 + 2 * shift],
                      [1.0 + shift, 1.2 + shift, 0.6 + shift, 0.8 + 3 * shift])
    found = loopdeck.step_difference(reference, coarse)
    assert found["first_differing_update"] is None
    assert found["update_worst_ps"] == pytest.approx(2 * abs(shift))
    assert found["edge_mean_ps"] == pytest.approx(1.5 * shift)
    assert found["edge_worst_ps"] == pytest.approx(3 * abs(shift))
    assert found["edges"] == 4


def test_step_difference_names_the_first_differing_update():
    reference = step_run([30, 30, 29, 28], [1.0] * 4, [1.0] * 4)
    assert loopdeck.step_difference(reference, step_run([30, 30, 29, 29], [1.0] * 4, [1.0] * 4))[
        "first_differing_update"] == 3
    assert loopdeck.step_difference(reference, step_run([30, 30, 29, 28], [1.0] * 4, [1.0] * 4, late=1))[
        "first_differing_update"] == 0
    assert loopdeck.step_difference(reference, step_run([30, 30, 29], [1.0] * 3, [1.0] * 4))[
        "first_differing_update"] == 3


def test_step_difference_needs_errors_and_edges():
    reference = step_run([30, 30], [1.0, 1.0], [1.0, 1.0])
    with pytest.raises(LoopError):
        loopdeck.step_difference(reference, step_run([30, 30], [math.nan] * 2, [1.0, 1.0]))
    with pytest.raises(LoopError):
        loopdeck.step_difference(step_run([30, 30], [1.0, 1.0], []), reference)
    far = step_run([30, 30], [1.0, 1.0], [1.0, 1.0])
    far["edge_time_ns"] = far["edge_time_ns"] + 0.1
    with pytest.raises(LoopError):
        loopdeck.step_difference(reference, far)


# LOCKED DITHER

APPROACH = [41, 41, 41, 40, 39, 38, 37, 36, 35, 34, 33, 32]
TWO_CODE = [35, 35, 35, 34, 34, 34, 35, 35, 35, 34, 34, 34, 35, 35]


def test_locked_dither_after_the_two_code_entry():
    held, window, dither = loopdeck.locked_dither(trace_of(APPROACH + TWO_CODE, lock_from=12))
    assert (held, window, dither) == (12, (14, 20), 1)


def test_locked_dither_counts_the_entry_when_lock_comes_before_it():
    held, window, dither = loopdeck.locked_dither(trace_of(APPROACH + TWO_CODE, lock_from=9))
    assert (held, window, dither) == (9, (11, 23), 3)


def test_locked_dither_from_a_trough():
    assert loopdeck.locked_dither(trace_of(APPROACH + TWO_CODE, lock_from=16))[1:] == ((17, 23), 1)


def test_locked_dither_leaves_out_a_part_cycle_at_the_end():
    assert loopdeck.locked_dither(trace_of(APPROACH + TWO_CODE + [36], lock_from=12))[1:] == ((14, 20), 1)


def test_locked_dither_on_model_updates():
    from agreement import Update as ModelUpdate
    trace = [ModelUpdate(index=i + 5, band=0, tap=9, fine=f, err_ps=0.0, lock=int(i >= 12))
             for i, f in enumerate(APPROACH + TWO_CODE)]
    assert loopdeck.locked_dither(trace) == (12, (14, 20), 1)


def test_locked_dither_needs_lock_and_a_whole_cycle():
    assert loopdeck.locked_dither(trace_of(APPROACH + TWO_CODE, lock_from=21)) == (21, None, None)
    dropped = trace_of(APPROACH + TWO_CODE, lock_from=12)
    dropped[-1].lock = 0
    assert loopdeck.locked_dither(dropped) == (None, None, None)
    moved = trace_of(APPROACH + TWO_CODE, lock_from=12)
    moved[16].tap = 6
    with pytest.raises(LoopError):
        loopdeck.locked_dither(moved)


# REGISTER READ-BACK

def test_registers_read_back(tmp_path):
    path = tmp_path / "loop_registers.txt"
    path.write_text("preset wrote 031c read 031c\npreset_k wrote 0053 read 0000\n")
    words = loopdeck.read_registers(path)
    assert words == {"preset": ("031c", "031c"), "preset_k": ("0053", "0000")}
    result = {"registers": words}
    assert "preset_k wrote 0053 read 0000" in loop.registers_taken(result, 19)
    result["registers"]["preset_k"] = ("0053", "0053")
    assert loop.registers_taken(result, 19) is None
    assert loop.registers_taken({"registers": None}, 19) is not None
    assert loop.registers_taken({"registers": {"preset": ("031c", "031c")}}, 19) is not None


@pytest.mark.parametrize("text", ["preset wrote 031c read\n", "preset wrote 031c read 031c\npreset wrote 031c read 031c\n",
                                  "k wrote 0053 read 0053\n"])
def test_garbled_registers_fail(tmp_path, text):
    path = tmp_path / "loop_registers.txt"
    path.write_text(text)
    with pytest.raises(LoopError):
        loopdeck.read_registers(path)
    assert loopdeck.read_registers(tmp_path / "none.txt") is None


def test_deck_carries_k_and_the_short_form():
    deck = loopdeck.loop_deck("h.sp", "n.sp", 0.7, 250.0, (0, 12, 28), 48.0, preset_k=19,
                              short_form=True)
    assert '"+preset_k=19"' in deck and '"+short_form"' in deck and '"+write_edge=2"' in deck
    plain = loopdeck.loop_deck("h.sp", "n.sp", 0.7, 250.0, (0, 12, 28), 48.0)
    assert "preset_k" not in plain and "short_form" not in plain
    with pytest.raises(LoopError):
        loopdeck.loop_deck("h.sp", "n.sp", 0.7, 250.0, (0, 12, 28), 48.0, preset_k=64)
