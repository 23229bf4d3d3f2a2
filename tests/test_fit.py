import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import loop  # noqa: E402
from fit import FitError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 250e-12


def clock(edges, width=125e-12, rise=15e-12, stop=None, step=1e-12):
    """A sampled clock whose rising edges cross half swing at the given times."""
    stop = stop or edges[-1] + 2 * width
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / rise + 0.5, 0, 1)
                           * np.clip((edge + width - time) / rise + 0.5, 0, 1))
    return time, value


# WAVEFORMS

def test_crossings_rising_and_falling():
    time, value = clock([100e-12, 350e-12])
    rising = fit.crossings(time, value, 0.5)
    falling = fit.crossings(time, value, 0.5, rising=False)
    assert rising == pytest.approx([100e-12, 350e-12], abs=1e-15)
    assert falling == pytest.approx([225e-12, 475e-12], abs=1e-15)


def test_wrdata_reads_and_rejects(tmp_path):
    rows = CASES / "model_wrdata.txt"
    time, wave = fit.read_wrdata(rows, ["v(ref)", "v(clk_out)"])
    assert len(time) == 5
    assert wave["v(clk_out)"][2] == pytest.approx(0.35)
    with pytest.raises(FitError):
        fit.read_wrdata(rows, ["v(clk_out)", "v(ref)"])
    with pytest.raises(FitError):
        fit.read_wrdata(tmp_path / "none.dat", ["v(ref)"])
    with pytest.raises(FitError):
        fit.read_wrdata(CASES / "model_wrdata_garbled.txt", ["v(ref)", "v(clk_out)"])


def test_level_between_rails_fails():
    time = np.array([0.0, 1e-9])
    value = np.array([0.0, 0.7])
    assert fit.level_at(time, value, 0.05e-9, 0.7) == 0
    assert fit.level_at(time, value, 0.95e-9, 0.7) == 1
    with pytest.raises(FitError):
        fit.level_at(time, value, 0.5e-9, 0.7)


# DELAYS

def test_settled_phase_known_answer():
    ref = np.arange(10) * PERIOD + 100e-12
    out = ref + 180e-12 + np.tile([0.2e-12, -0.2e-12], 5)
    assert fit.settled_phase(ref, out, 0, 2.4e-9) == pytest.approx(180e-12)
    late = ref + 300e-12
    assert fit.settled_phase(ref, late, 0, 2.5e-9) == pytest.approx(50e-12)


def test_settled_phase_across_the_reference_edge():
    # Alternate edges 0.34 ps after and 0.09 ps before a reference edge: the delay is 0.125 ps
    # past whole periods, not the mean of the two phases (about half a period).
    ref = np.arange(12) * PERIOD + 100e-12
    out = ref + PERIOD + np.tile([0.34e-12, -0.09e-12], 6)
    assert fit.settled_phase(ref, out, 0, 3.2e-9) == pytest.approx(0.125e-12, abs=1e-15)
    out = ref + PERIOD - 0.2e-12 + np.tile([0.1e-12, -0.1e-12], 6)
    assert fit.settled_phase(ref, out, 0, 3.2e-9) == pytest.approx(PERIOD - 0.2e-12, abs=1e-15)


def test_unsettled_or_missing_edges_fail():
    ref = np.arange(10) * PERIOD + 100e-12
    drifting = ref + 180e-12 + np.arange(10) * 0.2e-12
    with pytest.raises(FitError):
        fit.settled_phase(ref, drifting, 0, 2.5e-9)
    with pytest.raises(FitError):
        fit.settled_phase(ref, ref + 180e-12, 0, 0.9e-9)


def test_coarse_delays_unwrap_past_a_period():
    positions = [0, 15, 25, 35, 45]
    delays = [110e-12 + p * 17e-12 for p in positions]
    phases = [d % PERIOD for d in delays]
    found = fit.coarse_delays(phases, positions, PERIOD, delays[0] + 0.2e-12, 12e-12)
    assert found == pytest.approx(delays, abs=1e-16)


def test_coarse_first_edge_must_agree():
    with pytest.raises(FitError):
        fit.coarse_delays([100e-12, 200e-12], [0, 15], PERIOD, 130e-12, 12e-12)


# MODEL FIT

TAPS = [0.0, 14.0, 28.0, 42.0, 56.0, 70.0, 84.0, 98.0, 112.0, 125.5, 139.0, 152.5, 166.0, 179.5, 193.0, 206.5]
BANDS = [0.0, 106.0, 206.0, 306.0]


def line_delay(band, tap, fine, fine_step=0.6):
    return (133.5 + BANDS[band] + TAPS[tap] + fine * fine_step) * 1e-12


SETTINGS = [(0, 0, 0), (0, 8, 0), (0, 15, 0), (1, 15, 0), (2, 15, 0), (3, 15, 0),
            (0, 0, 21), (0, 0, 42), (0, 0, 63)]


def test_fit_known_answer():
    result = fit.fit_line([(b, t, f, line_delay(b, t, f)) for b, t, f in SETTINGS])
    assert result["t_fixed_ps"] == pytest.approx(133.5)
    assert result["t_fine_ps"] == pytest.approx(0.6)
    assert result["tap_ps"] == pytest.approx(TAPS)
    assert result["band_ps"] == pytest.approx(BANDS)
    assert result["t_coarse_ps"] == pytest.approx(206.5 / 15)
    assert result["t_segment_ps"] == pytest.approx(10.2)
    assert result["residual_ps"] == pytest.approx(106.0 - 10.2 * 10)


def test_fit_from_the_end_taps():
    ends = [(b, t, f) for b, t, f, _ in loop.BLOCK_SETTINGS]
    result = fit.fit_line([(b, t, f, line_delay(b, t, f)) for b, t, f in ends])
    assert result["tap_ps"][8] == pytest.approx(206.5 * 8 / 15)
    assert result["tap_ps"][15] == pytest.approx(206.5)
    assert result["band_ps"] == pytest.approx(BANDS)
    assert result["t_fine_ps"] == pytest.approx(0.6)


def test_fit_of_band_0_alone():
    ends = [(b, t, f) for b, t, f, _ in loop.LOOP_BLOCK_SETTINGS]
    assert ends == [(0, 0, 0), (0, 0, 63), (0, 15, 0)]
    result = fit.fit_line([(b, t, f, line_delay(b, t, f)) for b, t, f in ends], bands=())
    assert result["bands_measured"] == [0]
    assert result["t_fine_ps"] == pytest.approx(0.6)
    assert result["band_ps"] == pytest.approx([0.0, 206.5 * 10 / 15, 206.5 * 20 / 15, 206.5 * 30 / 15])
    assert result["t_segment_ps"] == pytest.approx(206.5 / 15)
    with pytest.raises(FitError):
        fit.fit_line([(b, t, f, line_delay(b, t, f)) for b, t, f in ends + [(1, 15, 0)]], bands=())
    with pytest.raises(FitError):
        fit.fit_line([(b, t, f, line_delay(b, t, f)) for b, t, f in ends], bands=(4,))


def test_fit_rejects_bad_sets():
    points = [(b, t, f, line_delay(b, t, f)) for b, t, f in SETTINGS]
    with pytest.raises(FitError):
        fit.fit_line([p for p in points if p[:3] != (0, 15, 0)])
    with pytest.raises(FitError):
        fit.fit_line([p for p in points if p[0] != 2])
    with pytest.raises(FitError):
        fit.fit_line([p for p in points if p[2] == 0])
    falling = [(b, t, f, line_delay(b, t, f, fine_step=-0.6)) for b, t, f in SETTINGS]
    with pytest.raises(FitError):
        fit.fit_line(falling)
    swapped = [(b, t, f, line_delay(2 if b == 1 else 1 if b == 2 else b, t, f)) for b, t, f in SETTINGS]
    with pytest.raises(FitError):
        fit.fit_line(swapped)
    with pytest.raises(FitError):
        fit.fit_line(points[:-1] + [(0, 0, 63, float("nan"))])
    with pytest.raises(FitError):
        fit.fit_line(points[:-1] + [(0, 63, line_delay(0, 0, 63))])


def test_anchor_meets_the_lock_point():
    parameters = fit.fit_line([(b, t, f, line_delay(b, t, f)) for b, t, f in SETTINGS])
    low, high = (16, 240.0e-12), (40, 255.6e-12)
    for points in ([low, high], [high, low]):
        anchored = fit.anchor(parameters, 0, 7, points)
        assert anchored["t_fine_ps"] == pytest.approx(0.65)
        assert anchored["anchor"]["coarse_ps"] == pytest.approx(240.0 - 133.5 - 16 * 0.65)
    assert parameters["t_fine_ps"] == pytest.approx(0.6)
    with pytest.raises(FitError):
        fit.anchor(parameters, 0, 7, [low, (16, 250e-12)])
    with pytest.raises(FitError):
        fit.anchor(parameters, 0, 7, [(16, 255.6e-12), (40, 240.0e-12)])
    with pytest.raises(FitError):
        fit.anchor(parameters, 0, 7, [low])


def test_threshold_known_answer_and_sense():
    skews = [x * 1e-12 for x in (-3, -2, -1, 0, 1, 2, 3)]
    assert fit.threshold(skews, [0, 0, 0, 0, 1, 1, 1]) == pytest.approx(0.5e-12)
    assert fit.threshold(skews[::-1], [1, 1, 1, 0, 0, 0, 0]) == pytest.approx(0.5e-12)
    with pytest.raises(FitError):
        fit.threshold(skews, [1, 1, 1, 1, 0, 0, 0])
    with pytest.raises(FitError):
        fit.threshold(skews, [0] * 7)
    with pytest.raises(FitError):
        fit.threshold(skews, [0, 0, 0, 2, 1, 1, 1])


def test_threshold_averages_a_narrow_overlap():
    skews = [x * 1e-12 for x in (-0.2, -0.1, 0.0, 0.1, 0.2)]
    assert fit.threshold(skews, [0, 1, 0, 1, 1]) == pytest.approx(-0.05e-12, abs=1e-16)


def test_worst_in_either_order():
    assert fit.worst([0.4, 1.3]) == 1.3
    assert fit.worst([1.3, 0.4]) == 1.3
    with pytest.raises(FitError):
        fit.worst([])
    with pytest.raises(FitError):
        fit.worst([0.4, None])


# BENCH

def test_code_bits_follow_pin_order():
    bits = loop.code_bits(2, 5, 33)
    assert dict(zip(loop.CODE_PINS, bits)) == {
        "band1": 1, "band0": 0, "tap3": 0, "tap2": 1, "tap1": 0, "tap0": 1,
        "fine5": 1, "fine4": 0, "fine3": 0, "fine2": 0, "fine1": 0, "fine0": 1}


def test_lock_presets_half_a_period_off():
    parameters = {"t_fixed_ps": 100.0, "t_coarse_ps": 12.0, "t_segment_ps": 10.0,
                  "t_fine_ps": 0.8, "pd_offset_ps": 0.0}
    period = 1e12 / 3.0e9
    long, short, low_end, high_end = loop.lock_presets(parameters, period)
    delay = lambda b, t, f: 100.0 + 100.0 * b + 12.0 * t + f * 0.8  # noqa: E731
    assert delay(*long) - period == pytest.approx(period / 2, abs=0.8)
    assert delay(*long) <= 1.5 * period
    assert delay(*long[:2], long[2] + 1) > 1.5 * period
    assert delay(*short) - period == pytest.approx(-period / 2, abs=0.5)
    assert (low_end[1], high_end[1]) == (0, 15)
    assert low_end[0] == high_end[0] == 1


def test_long_preset_rounds_to_the_short_side():
    # 1.5 T falls 0.7 of a code above fine 40 at band 1 tap 10, so the nearest code would be 41
    period = 200.0
    parameters = {"t_fixed_ps": 39.3, "t_coarse_ps": 12.0, "t_segment_ps": 10.0, "t_fine_ps": 1.0,
                  "pd_offset_ps": 0.0}
    assert loop.lock_presets(parameters, period)[0] == (1, 10, 40)


def test_short_line_drops_the_long_preset():
    # The line ends at 445.2 ps, short of 1.5 T at 3.0 GHz (500 ps)
    parameters = {"t_fixed_ps": 60.0, "t_coarse_ps": 8.0, "t_segment_ps": 8.0,
                  "t_fine_ps": 0.4, "pd_offset_ps": 0.0}
    period = 1e12 / 3.0e9
    assert 60.0 + 240.0 + 120.0 + 63 * 0.4 < 1.5 * period
    presets = loop.lock_presets(parameters, period)
    assert len(presets) == 3
    delay = lambda b, t, f: 60.0 + 80.0 * b + 8.0 * t + f * 0.4  # noqa: E731
    assert delay(*presets[0]) - period == pytest.approx(-period / 2, abs=0.3)


def test_lock_codes_use_the_anchored_tap():
    parameters = {"t_fixed_ps": 133.5, "t_coarse_ps": 14.0, "t_fine_ps": 0.6, "pd_offset_ps": 0.0,
                  "tap_ps": TAPS, "band_ps": BANDS,
                  "anchor": {"band": 0, "tap": 7, "coarse_ps": 95.0}}
    assert loop.lock_codes(parameters, 250.0) == (0, 7, round((250.0 - 228.5) / 0.6))


def test_lock_codes_land_on_the_sampler_threshold():
    parameters = {"t_fixed_ps": 133.5, "t_coarse_ps": 14.0, "t_fine_ps": 0.6, "pd_offset_ps": -0.5,
                  "tap_ps": TAPS, "band_ps": BANDS}
    band, tap, fine = loop.lock_codes(parameters, 250.0)
    assert (band, tap) == (0, 7)
    error = 133.5 + TAPS[7] + fine * 0.6 - 250.0 - (-0.5)
    assert abs(error) <= 0.31
    with pytest.raises(loop.BenchError):
        loop.lock_codes(dict(parameters, t_fine_ps=0.05), 250.0)


@pytest.mark.parametrize("fraction", [0.2, 0.5, 0.8])
def test_short_preset_is_the_third_code_above_the_threshold(fraction):
    # threshold at fine 21 plus the fraction, at the anchored band 0 tap 7
    parameters = {"t_fixed_ps": 133.5, "t_coarse_ps": 14.0, "t_fine_ps": 0.6, "pd_offset_ps": 0.0,
                  "tap_ps": TAPS, "band_ps": BANDS, "anchor": {"band": 0, "tap": 7, "coarse_ps": 95.0}}
    parameters["pd_offset_ps"] = 133.5 + 95.0 + (21 + fraction) * 0.6 - 250.0
    assert loop.short_preset(parameters, 250.0) == (0, 7, 24)
    assert loop.lock_codes(parameters, 250.0)[2] == (21 if fraction < 0.5 else 22)


def test_fitted_k_is_one_tap_in_fine_codes():
    assert loop.fitted_k({"t_coarse_ps": 10.67, "t_fine_ps": 0.543}) == 20
    assert loop.fitted_k({"t_coarse_ps": 14.62, "t_fine_ps": 0.852}) == 17
    with pytest.raises(loop.BenchError):
        loop.fitted_k({"t_coarse_ps": 10.67, "t_fine_ps": 0.2})
    with pytest.raises(loop.BenchError):
        loop.fitted_k({"t_coarse_ps": 10.67, "t_fine_ps": 1.5})


def test_ngspice_error_fails_the_bench(tmp_path):
    (tmp_path / "good.sp").write_text("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.op\n.end\n")
    loop.run_ngspice(tmp_path, "good")
    (tmp_path / "bad.sp").write_text("* divider\nV1 a 0 1\nR1 a b 1k\nX2 b 0 nosuchcell\n.op\n.end\n")
    with pytest.raises(loop.BenchError):
        loop.run_ngspice(tmp_path, "bad")


def test_bench_without_corner_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py"), "model"],
                          capture_output=True, text=True, cwd=ROOT,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert " = " not in done.stdout


# ONE BLOCK RUN

BLOCK_SETTINGS = [(0, 0, 0, 12), (0, 0, 63, 8), (0, 8, 0, 9), (0, 15, 0, 10), (1, 15, 0, 11),
                  (2, 15, 0, 12), (3, 15, 0, 13)]


def test_block_delays_known_answer():
    delays = [line_delay(b, t, f) for b, t, f, _ in BLOCK_SETTINGS]
    phases = [d % PERIOD for d in delays]
    found = fit.block_delays(BLOCK_SETTINGS, phases, delays[0] + 0.3e-12, PERIOD, 12e-12)
    assert found == pytest.approx(delays, abs=1e-16)
    assert found[1] - found[0] == pytest.approx(63 * 0.6e-12)


def test_block_delays_fine_below_half_a_period():
    settings = [(0, 0, 0, 12), (0, 0, 40, 8)]
    phases = [230e-12, 10e-12]
    assert fit.block_delays(settings, phases, 230e-12, PERIOD, 12e-12)[1] == pytest.approx(260e-12)


@pytest.mark.parametrize("settings", [
    [(0, 8, 0, 9), (0, 0, 0, 12)],
    [(0, 0, 0, 12), (0, 15, 0, 9), (0, 8, 0, 9)],
    [(0, 0, 0, 12), (1, 0, 21, 8)],
])
def test_block_delays_reject_bad_orders(settings):
    with pytest.raises(FitError):
        fit.block_delays(settings, [100e-12] * len(settings), 100e-12, PERIOD, 12e-12)


def test_block_delays_need_a_phase_per_setting():
    with pytest.raises(FitError):
        fit.block_delays(BLOCK_SETTINGS, [100e-12], 100e-12, PERIOD, 12e-12)


def test_block_deck_holds_the_loop_loads(tmp_path):
    setting = {"name": "tt", "vdd": 0.7, "dir": tmp_path, "header": tmp_path / "h.sp",
               "netlist": tmp_path / "n.sp"}
    loop.line_deck(setting, "blocks", loop.BLOCK_SETTINGS)
    text = (tmp_path / "blocks.sp").read_text()
    assert " dll\n" in text and "spice/div16.sp" in text and " mon_in\n" in text
    assert "tspc_div2" not in text
    assert f"tran {loop.loopdeck.STEP_PS}p " in text
    assert "14.0000n" in text


# START POLARITY

def polarity_waves(clk_level, hold_level, vdd=0.7):
    time = np.array([0.0, 0.2e-9, 0.45e-9, 0.55e-9])
    return time, np.full(4, clk_level * vdd), np.full(4, hold_level * vdd)


@pytest.mark.parametrize("clk, hold, good", [(0, 0, True), (1, 0, False), (1, 1, True),
                                             (1, 0.5, True), (0, 1, False), (0, 0.5, False)])
def test_start_polarity(clk, hold, good):
    time, clk_out, held = polarity_waves(clk, hold)
    fault = loop.start_polarity(time, clk_out, held, 0.7)
    assert (fault is None) == good


def test_start_polarity_fails_on_a_clock_between_the_rails():
    time, clk_out, held = polarity_waves(0.5, 0)
    with pytest.raises(fit.FitError):
        loop.start_polarity(time, clk_out, held, 0.7)


class FitReached(Exception):
    pass


@pytest.mark.parametrize("scale", ["1", "2"])
def test_loop_bench_runs_at_both_wire_scales(monkeypatch, scale):
    def fitted_model(*args, **keywords):
        raise FitReached

    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", scale)
    monkeypatch.delenv("LOOP_FORM", raising=False)
    monkeypatch.setattr(loop, "fitted_model", fitted_model)
    with pytest.raises(FitReached):
        loop.loop_bench({})
