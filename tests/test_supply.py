import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import supply

PERIOD = 250e-12
VDD = 0.7


def clock(edges, stop, step=1e-12, rise=12e-12):
    """Piecewise-linear clock on a fixed grid; edges are (time, rising)."""
    time, values = [], []
    for n in range(int(stop / step) + 1):
        t = n * step
        level = 0.0
        for at, rising in edges:
            if t >= at + rise:
                level = VDD if rising else 0.0
            elif t >= at:
                fraction = (t - at) / rise
                level = VDD * fraction if rising else VDD * (1 - fraction)
        time.append(t)
        values.append(level)
    return time, values


def reference_edges(count, first=50e-12):
    return [first + k * PERIOD for k in range(count)]


def modulated(ref, delay, amplitude, frequency):
    return [r + delay + amplitude * math.sin(2 * math.pi * frequency * r) for r in ref]


# EDGE PAIRING

def test_chained_delays_known_answer():
    ref = reference_edges(8)
    mux = [r + 180e-12 + 0.5e-12 * k for k, r in enumerate(ref)]
    out = [m + 60e-12 for m in mux]
    pairs = supply.chained_delays(ref, [mux, out], PERIOD)
    assert [d for _, d in pairs] == pytest.approx([240e-12 + 0.5e-12 * k for k in range(8)], abs=1e-16)
    assert [t for t, _ in pairs] == ref


def test_delay_near_one_period_is_not_taken_from_the_next_edge():
    ref = reference_edges(6)
    mux = [r + 195e-12 for r in ref]
    out = [m + 60e-12 for m in mux]
    pairs = supply.chained_delays(ref, [mux, out], PERIOD)
    assert [d for _, d in pairs] == pytest.approx([255e-12] * 6)


def test_swapped_clocks_give_the_complement():
    ref = reference_edges(6)
    out = [r + 70e-12 for r in ref]
    assert supply.chained_delays(ref, [out], PERIOD)[0][1] == pytest.approx(70e-12)
    assert supply.chained_delays(out, [ref], PERIOD)[0][1] == pytest.approx(180e-12)


def test_edges_swallowed_before_the_window_do_not_shift_the_pairing():
    ref = reference_edges(10)
    mux = [r + 180e-12 for r in ref][3:]
    out = [m + 60e-12 for m in mux]
    pairs = supply.chained_delays(ref[4:], [mux, out], PERIOD)
    assert [d for _, d in pairs] == pytest.approx([240e-12] * 6)


def test_missing_edge_inside_the_run_fails():
    ref = reference_edges(8)
    mux = [r + 180e-12 for r in ref]
    out = [m + 60e-12 for m in mux]
    with pytest.raises(ValueError):
        supply.chained_delays(ref, [mux[:3] + mux[4:], out], PERIOD)
    with pytest.raises(ValueError):
        supply.chained_delays(ref, [mux, out[:5] + out[6:]], PERIOD)


def test_run_end_stops_the_pairing():
    ref = reference_edges(8)
    mux = [r + 180e-12 for r in ref]
    out = [m + 60e-12 for m in mux][:5]
    assert len(supply.chained_delays(ref, [mux, out], PERIOD)) == 5


# RIPPLE FIGURE

def test_sinusoidal_delay_gives_twice_the_amplitude():
    ref = reference_edges(44)
    out = modulated(ref, 245e-12, 1.5e-12, 100e6)
    pairs = supply.chained_delays(ref, [out], PERIOD)
    delays = supply.in_window(pairs, 0.5e-9, 10e-9, PERIOD)
    assert len(delays) == 40
    assert supply.peak_to_peak(delays) == pytest.approx(3.0e-12, rel=0.01)


def test_waveform_to_figure_known_answer():
    ref = reference_edges(44)
    out = modulated(ref, 245e-12, 2.0e-12, 100e6)
    stop = out[-1] + 100e-12
    time, ref_wave = clock(sorted([(r - 6e-12, True) for r in ref] + [(r + 119e-12, False) for r in ref]), stop)
    _, out_wave = clock(sorted([(o - 6e-12, True) for o in out] + [(o + 119e-12, False) for o in out]), stop)
    ref_edges = supply.lm.crossings(time, ref_wave, VDD / 2, True)
    out_edges = supply.lm.crossings(time, out_wave, VDD / 2, True)
    ripple = supply.in_window(supply.chained_delays(ref_edges, [out_edges], PERIOD), 0.5e-9, 10e-9, PERIOD)
    quiet = [245e-12, 245.05e-12, 245e-12]
    assert supply.supply_jitter(ripple, quiet) == pytest.approx(4.0e-12 - 0.05e-12, abs=0.05e-12)


def test_quiet_floor_is_subtracted_not_added():
    ripple = [100e-12, 103e-12]
    assert supply.supply_jitter(ripple, [50e-12, 50.2e-12]) == pytest.approx(2.8e-12)
    assert supply.supply_jitter([103e-12, 100e-12], [50.2e-12, 50e-12]) == pytest.approx(2.8e-12)


def test_peak_to_peak_either_order():
    assert supply.peak_to_peak([1.0, 4.0, 2.0]) == pytest.approx(3.0)
    assert supply.peak_to_peak([4.0, 1.0, 2.0]) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        supply.peak_to_peak([1.0])


def test_window_must_be_covered():
    ref = reference_edges(20)
    pairs = supply.chained_delays(ref, [[r + 240e-12 for r in ref]], PERIOD)
    with pytest.raises(ValueError):
        supply.in_window(pairs, 0.5e-9, 10e-9, PERIOD)
    with pytest.raises(ValueError):
        supply.in_window(pairs[6:], 0.5e-9, 2e-9, PERIOD)
    with pytest.raises(ValueError):
        supply.in_window(pairs[:4] + pairs[10:], 0.5e-9, 3e-9, PERIOD)


# CODE SEARCH

def profile(coarse=12e-12, segment=10):
    arrival = {"rxo": 10e-12}
    for band in (1, 2, 3):
        arrival[f"xline.p{segment * band}"] = 10e-12 + band * segment * coarse
    for tap in range(16):
        arrival[f"xline.t{tap}"] = 40e-12 + tap * coarse
    return arrival


def test_predicted_delays_add_band_and_tap():
    predicted = supply.predicted_delays(150e-12, profile())
    assert predicted[(0, 0)] == pytest.approx(150e-12)
    assert predicted[(0, 5)] == pytest.approx(210e-12)
    assert predicted[(2, 3)] == pytest.approx(150e-12 + 240e-12 + 36e-12)


def test_choose_position_prefers_a_central_tap():
    predicted = supply.predicted_delays(150e-12, profile())
    # 246 ps at band 0 tap 8 is the only setting within 6 ps
    assert supply.choose_position(predicted, 250e-12) == (0, 8)
    # position 14: band 0 tap 14 and band 1 tap 4 give the same delay
    assert supply.choose_position(predicted, 318e-12) == (1, 4)


def test_choose_position_either_side_of_the_target():
    predicted = {(0, t): 100e-12 + t * 10e-12 for t in range(16)}
    assert supply.choose_position(predicted, 203e-12) == (0, 10)
    assert supply.choose_position(predicted, 197e-12) == (0, 10)


def run_fine(curve, target):
    measured = {16: curve(16), 48: curve(48)}
    code = supply.next_fine(measured, target)
    while code is not None:
        measured[code] = curve(code)
        code = supply.next_fine(measured, target)
        assert len(measured) < 10
    return supply.closest(measured, target), len(measured)


@pytest.mark.parametrize("target", [231.3e-12, 250e-12, 262.9e-12])
def test_fine_search_finds_the_closest_code(target):
    def curve(code):
        return 220e-12 + 0.8e-12 * code + 0.05e-12 * (code % 8)

    code, runs = run_fine(curve, target)
    best = min(range(64), key=lambda c: abs(curve(c) - target))
    assert code == best
    assert runs <= 5


def test_fine_search_stops_at_the_ends():
    def curve(code):
        return 200e-12 + 0.5e-12 * code

    assert run_fine(curve, 250e-12)[0] == 63
    assert run_fine(curve, 150e-12)[0] == 0


def bowed(code, low=236.56e-12, span=49.97e-12):
    return low + span * (code / 63) ** supply.FINE_BOW


def test_first_fine_code_on_the_bowed_curve():
    # 250 ps lies at code 20.3 of this curve, where a straight line from 0 to 63 gives 16.9
    assert supply.first_fine(bowed(0), bowed(63), 250e-12) == 20
    assert supply.first_fine(bowed(0), bowed(63), bowed(7)) == 7
    assert supply.first_fine(bowed(0), bowed(63), bowed(0) - 1e-12) == 0
    assert supply.first_fine(bowed(0), bowed(63), bowed(63) + 1e-12) == 63
    with pytest.raises(ValueError):
        supply.first_fine(bowed(63), bowed(0), 250e-12)


class FakeSearch:
    """Stands in for the static runs: tap 0 at 149 ps, 14.5 ps a tap, the fine curve after the tap."""
    def __init__(self, fine_curve):
        self.fine_curve = fine_curve
        self.codes = []

    def static(self, codes, probes=()):
        self.codes.append(codes)
        band, tap, fine = codes
        after_mux = 64e-12 + self.fine_curve(fine) - self.fine_curve(0)
        delay = 149e-12 + 14.5e-12 * tap + self.fine_curve(fine) - self.fine_curve(0)
        arrival = {}
        if probes:
            arrival = {"rxo": 10e-12}
            for band_input in (1, 2, 3):
                arrival[f"xline.p{10 * band_input}"] = 10e-12 + band_input * 145e-12
            for k in range(16):
                arrival[f"xline.t{k}"] = 160e-12 + 14.5e-12 * k
        return [delay], after_mux, arrival


@pytest.mark.parametrize("curve, runs", [(lambda c: 50e-12 * (c / 63) ** supply.FINE_BOW, 4),
                                         (lambda c: 0.8e-12 * c, 5)])
def test_search_finds_the_closest_code(curve, runs):
    bench = FakeSearch(curve)
    codes, delay = supply.search(bench, 250e-12)
    band, tap, fine = codes
    best = min(range(64), key=lambda c: abs(149e-12 + 14.5e-12 * tap + curve(c) - curve(0) - 250e-12))
    assert (band, fine) == (0, best)
    assert delay == pytest.approx(149e-12 + 14.5e-12 * tap + curve(best) - curve(0))
    assert len(bench.codes) == runs


def test_falling_fine_curve_fails():
    with pytest.raises(ValueError):
        supply.next_fine({16: 260e-12, 48: 240e-12}, 250e-12)


# GARBLED AND MISSING INPUT

def test_missing_leaf_is_reported():
    netlist = ".subckt rx in out vdd vss\n.ends\n.subckt coarse_cell in out vdd vss\n.ends\n"
    line = ".subckt dll_line a b vdd vss\nx1 a m vdd vss coarse_cell\nx2 m n\n+ vdd vss fine_decode\n.ends\n"
    assert supply.missing_cells(netlist, line) == ["fine_decode"]


def test_ngspice_log_errors_fail():
    supply.check_log("Note: Source stepping completed\n")
    for text in ("Error: no such vector", "doAnalyses: TRAN:  Timestep too small", "simulation aborted"):
        with pytest.raises(supply.BenchError):
            supply.check_log(text)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "static1.dat"
    path.write_text("0 0 0 0\n1e-12 0.1 1e-12\n")
    with pytest.raises(ValueError):
        supply.lm.read_table(str(path), 2)
    path.write_text("0 0 0 0\n1e-12 nan 1e-12 0\n2e-12 0.5 2e-12 0\n")
    time, (ref, _) = supply.lm.read_table(str(path), 2)
    with pytest.raises(ValueError):
        supply.lm.crossings(time, ref, 0.35, True)


def test_bench_without_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "supply.py")],
                          env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout


# WAIT FOR THE LATCHES

def fake_line(monkeypatch, closes_at, runs, ripple_step=0.0):
    """simulate() stands in for ngspice: the latch clocks close at closes_at and clk_out follows
    the reference by 250 ps, and by ripple_step more where its output edge comes after the
    ripple's start in the deck."""
    def fake(env, name, text, columns):
        stop = float(text.split(".tran ")[1].split()[1])
        runs.append((name, stop))
        source = next(line for line in text.splitlines() if line.startswith("vdd "))
        start = float(source.split()[6]) if "sin(" in source else math.inf
        ref = [at for at in reference_edges(int(stop / PERIOD) + 1) if at < stop - 20e-12]
        time, ref_wave = clock(sorted([(at, True) for at in ref] + [(at + PERIOD / 2, False) for at in ref]), stop)
        _, mux = clock(sorted([(at + 100e-12, True) for at in ref] + [(at + 225e-12, False) for at in ref]), stop)
        late = [ripple_step if at + PERIOD >= start else 0.0 for at in ref]
        _, out = clock(sorted([(at + PERIOD + step, True) for at, step in zip(ref, late)]
                              + [(at + 1.4 * PERIOD, False) for at in ref]), stop)
        _, latch = clock([(20e-12, True), (closes_at, False)], stop)
        return time, [ref_wave, out, mux, latch, latch][:columns]
    monkeypatch.setattr(supply, "simulate", fake)
    return supply.Bench({"SIGNOFF_VDD": str(VDD), "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"})


def test_static_run_measures_from_the_settle_time(monkeypatch):
    runs = []
    bench = fake_line(monkeypatch, 0.70e-9, runs)
    delays, _, _ = bench.static((0, 6, 20))
    assert delays == pytest.approx([PERIOD] * supply.STATIC_EDGES, abs=1e-15)
    assert runs == [("static1", pytest.approx(supply.SETTLE + (supply.STATIC_EDGES + 1) * PERIOD))]
    assert bench.settle == supply.SETTLE


def test_profile_run_lasts_long_enough_for_the_band_inputs(monkeypatch):
    lengths = []

    def fake_run(self, name, codes, length, probes, ripple=False):
        lengths.append(length)
        raise supply.BenchError("stop")

    monkeypatch.setattr(supply.Bench, "run", fake_run)
    bench = supply.Bench({"SIGNOFF_VDD": str(VDD)})
    for probes in (supply.PROFILE, ()):
        with pytest.raises(supply.BenchError):
            bench.static((0, 0, 0), probes)
    # the first measured edge crosses 57.5 ps after the settle time and reaches p30 0.56 ns later
    assert supply.SETTLE + lengths[0] > supply.SETTLE + 57.5e-12 + 0.56e-9 + 100e-12
    assert lengths == pytest.approx([3 * PERIOD, 2 * PERIOD])


def test_late_latches_rerun_from_the_late_settle_time(monkeypatch):
    runs = []
    bench = fake_line(monkeypatch, 1.10e-9, runs)
    bench.static((0, 6, 20))
    bench.static((0, 6, 21))
    length = (supply.STATIC_EDGES + 1) * PERIOD
    assert [stop for _, stop in runs] == pytest.approx(
        [supply.SETTLE + length] + [supply.LATE_SETTLE + length] * 2)
    assert bench.settle == supply.LATE_SETTLE


def test_latches_too_late_for_either_settle_time_fail(monkeypatch):
    bench = fake_line(monkeypatch, 1.80e-9, [])
    with pytest.raises(supply.BenchError):
        bench.static((0, 6, 20))


@pytest.mark.parametrize("closes_at, settle", [(0.70e-9, supply.SETTLE), (1.10e-9, supply.LATE_SETTLE)])
def test_ripple_starts_after_the_quiet_edges(monkeypatch, closes_at, settle):
    runs = []
    bench = fake_line(monkeypatch, closes_at, runs, ripple_step=1e-12)
    quiet, ripple = bench.ripple((0, 6, 20))
    start = settle + (supply.QUIET_EDGES + 1) * PERIOD
    assert runs[-1] == ("ripple", pytest.approx(start + 1 / supply.RIPPLE_FREQUENCY + PERIOD))
    assert quiet == pytest.approx([PERIOD] * 3, abs=1e-15)
    assert ripple == pytest.approx([PERIOD + 1e-12] * 40, abs=1e-15)
    assert supply.supply_jitter(ripple, quiet) == pytest.approx(0.0, abs=1e-15)
