import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).absolute().parents[1] / "benches"))

import loopdeck  # noqa: E402
from loopdeck import LoopError, RampMiss  # noqa: E402

PERIOD = 250e-12
VDD = 0.7


def square(time, rises, rise_time, vdd=VDD, period=PERIOD):
    """Clock with linear edges whose mid-supply crossings are at rises and rises + period/2."""
    value = np.zeros_like(time)
    for edge in rises:
        for start, sign in ((edge, 1), (edge + period / 2, -1)):
            ramp = np.clip((time - start) / rise_time + 0.5, 0, 1)
            value += sign * ramp * vdd
    return value


# EDGES AND SHAPES

def test_rise_time_of_a_linear_edge():
    time = np.arange(0, 2e-9, 0.05e-12)
    value = square(time, np.arange(200e-12, 1.8e-9, PERIOD), 20e-12)
    rises = loopdeck.rise_times(time, value, VDD, 0.0)
    assert len(rises) == 7
    assert np.allclose(rises, 12e-12, atol=0.01e-12)


def test_rise_time_needs_an_edge():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(LoopError):
        loopdeck.rise_times(time, np.zeros_like(time), VDD, 0.0)


def test_simplify_keeps_the_corners():
    times = np.arange(0, 101) * 1e-12
    volts = np.interp(times, [0, 40e-12, 55e-12, 100e-12], [0, 0, 0.7, 0.7])
    kept_times, kept_volts = loopdeck.simplify(times, volts, 0.2e-3)
    assert len(kept_times) == 4
    assert np.allclose(kept_times, [0, 40e-12, 55e-12, 100e-12])
    assert np.max(np.abs(np.interp(times, kept_times, kept_volts) - volts)) <= 0.2e-3


def test_pin_shape_is_centred_on_the_edge():
    time = np.arange(0, 2e-9, 0.1e-12)
    value = square(time, np.arange(150e-12, 1.9e-9, PERIOD) + 3e-12, 15e-12)
    offsets, volts = loopdeck.pin_shape(time, value, VDD, PERIOD)
    assert offsets[0] == pytest.approx(-PERIOD / 4)
    assert volts[0] == pytest.approx(0.0, abs=1e-6)
    assert np.interp(0.0, offsets, volts) == pytest.approx(VDD / 2, abs=2e-3)
    assert np.interp(PERIOD / 2, offsets, volts) == pytest.approx(VDD / 2, abs=2e-3)
    assert len(offsets) < 20


def test_pin_shape_of_an_inverted_clock_fails():
    time = np.arange(0, 2e-9, 0.1e-12)
    value = VDD - square(time, np.arange(150e-12, 1.9e-9, PERIOD), 15e-12)
    with pytest.raises(LoopError):
        loopdeck.pin_shape(time, value, VDD, PERIOD)


def shape_points(lines):
    text = " ".join(line.lstrip("+") for line in lines)
    delay = float(re.search(r"max\(time-([0-9.]+)p,0\)", text).group(1))
    cycle = float(re.search(r"-([0-9.]+)p\*floor", text).group(1))
    pairs = re.findall(r", ([0-9.]+)p, (-?[0-9.]+)", text)
    return delay, cycle, np.array([[float(t), float(v)] for t, v in pairs])


def test_shape_source_places_the_first_edge():
    time = np.arange(0, 2e-9, 0.1e-12)
    value = square(time, np.arange(150e-12, 1.9e-9, PERIOD), 15e-12)
    shape = loopdeck.pin_shape(time, value, VDD, PERIOD)
    lines = loopdeck.shape_source("fb", "fb", shape, 250.1, 148.0)
    assert lines[0].startswith("Bfb fb 0 V=pwl(")
    delay, cycle, points = shape_points(lines)
    assert cycle == pytest.approx(250.1)
    rising = points[: int(np.argmax(points[:, 1])) + 1]
    crossing = delay + np.interp(VDD / 2, rising[:, 1], rising[:, 0])
    assert crossing == pytest.approx(148.0, abs=0.05)
    assert points[-1][0] == pytest.approx(250.1)
    assert points[-1][1] == pytest.approx(points[0][1])


def test_shape_source_needs_room_for_the_cycle():
    time = np.arange(0, 2e-9, 0.1e-12)
    shape = loopdeck.pin_shape(time, square(time, np.arange(150e-12, 1.9e-9, PERIOD), 15e-12),
                               VDD, PERIOD)
    with pytest.raises(LoopError):
        loopdeck.shape_source("fb", "fb", shape, 200.0, 148.0)
    with pytest.raises(LoopError):
        loopdeck.shape_source("fb", "fb", shape, 250.0, 10.0)


# RAMP

def test_ramp_timing_known_answer():
    cycle, first, stop = loopdeck.ramp_timing(250.0, 0.4, (2.0, 20))
    assert cycle == pytest.approx(250.1)
    assert first == pytest.approx(0.4 - 1.0 - loopdeck.RAMP_SETTLE * 0.1)
    assert stop == pytest.approx(loopdeck.FIRST_REF_PS + (loopdeck.RAMP_SETTLE + 21) * 250.1)


def test_ramp_miss_is_a_loop_error():
    skews = np.linspace(-1, 1, 20)
    with pytest.raises(RampMiss):
        loopdeck.threshold(skews, (skews > 2).astype(int))
    assert issubclass(RampMiss, LoopError)


def test_wide_ramp_only_after_a_miss():
    calls = []

    def run(center, ramp):
        calls.append(ramp)
        if ramp != loopdeck.WIDE_RAMP:
            raise RampMiss("outside")
        return center + 1.0

    assert loopdeck.narrow_then_wide(run, 0.5, loopdeck.SEED_RAMP) == 1.5
    assert calls == [loopdeck.SEED_RAMP, loopdeck.WIDE_RAMP]

    def broken(center, ramp):
        raise LoopError("ngspice failed")

    with pytest.raises(LoopError):
        loopdeck.narrow_then_wide(broken, 0.0, loopdeck.SEED_RAMP)


def ramp_file(path, threshold_ps, names=("v(ref)", "v(fb)", "v(late)"), power_up=True):
    """wrdata file of a ramp run: fb ramps by 0.1 ps a cycle from -1.3 ps and the retimed
    decision is late once the skew passes threshold_ps."""
    first_ref = loopdeck.FIRST_REF_PS * 1e-12
    cycles = loopdeck.RAMP_SETTLE + 20
    skews = (-1.3 + 0.1 * np.arange(cycles)) * 1e-12
    time = np.arange(0, first_ref + (cycles + 1) * PERIOD, 0.25e-12)
    ref_rises = first_ref + PERIOD * np.arange(cycles + 1)
    fb_rises = ref_rises[:cycles] + skews
    ref = square(time, ref_rises, 9e-12)
    fb = square(time, fb_rises, 13e-12)
    if power_up:
        fb = np.where(time < 30e-12, np.clip(time / 30e-12, 0, 1) * VDD, fb)
    late = np.zeros_like(time)
    for edge, skew in zip(fb_rises, skews):
        level = VDD if skew > threshold_ps * 1e-12 else 0.0
        late[time > edge + PERIOD / 2 + 20e-12] = level
    columns = np.column_stack([time, ref, fb, late])
    lines = [" ".join(["time", *names])] + [" ".join(f"{x:.6e}" for x in row) for row in columns]
    Path(path).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("threshold_ps", [-0.42, 0.0, 0.37])
def test_ramp_result_finds_the_threshold(tmp_path, threshold_ps):
    ramp_file(tmp_path / "offset.dat", threshold_ps)
    found = loopdeck.ramp_result(tmp_path, VDD, 250.0, "fb", 20) * 1e12
    assert found == pytest.approx(threshold_ps, abs=0.1)


def test_ramp_result_reads_the_sign(tmp_path):
    ramp_file(tmp_path / "offset.dat", 0.5)
    late = loopdeck.ramp_result(tmp_path, VDD, 250.0, "fb", 20)
    ramp_file(tmp_path / "offset.dat", -0.5)
    early = loopdeck.ramp_result(tmp_path, VDD, 250.0, "fb", 20)
    assert late * 1e12 == pytest.approx(0.5, abs=0.1)
    assert early * 1e12 == pytest.approx(-0.5, abs=0.1)


def test_ramp_result_needs_the_whole_ramp(tmp_path):
    ramp_file(tmp_path / "offset.dat", 0.0)
    with pytest.raises(LoopError):
        loopdeck.ramp_result(tmp_path, VDD, 250.0, "fb", 40)


def test_ramp_result_rejects_a_garbled_file(tmp_path):
    ramp_file(tmp_path / "offset.dat", 0.0, names=("v(ref)", "v(clk_out)", "v(late)"))
    with pytest.raises(LoopError):
        loopdeck.ramp_result(tmp_path, VDD, 250.0, "fb", 20)
    (tmp_path / "offset.dat").write_text("time v(ref) v(fb) v(late)\n0 0 0 x\n1 0 0 0\n2 0 0 0\n")
    with pytest.raises(LoopError):
        loopdeck.ramp_result(tmp_path, VDD, 250.0, "fb", 20)


def test_ramp_result_missing_file_fails(tmp_path):
    with pytest.raises(LoopError):
        loopdeck.ramp_result(tmp_path, VDD, 250.0, "fb", 20)


# DECKS

PD_TEXT = """.subckt pd ref fb late vdd vss
N1 a ref vdd vdd pmos_lvt nfin=16
.ends
"""


def test_offset_needs_mon_in_in_the_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(PD_TEXT)
    with pytest.raises(LoopError, match="mon_in"):
        loopdeck.pd_offset(tmp_path, tmp_path / "h.sp", tmp_path / "cells.spice", 0.7, 250.0,
                           [1, 2])


def test_pins_deck_holds_the_loop_loads():
    deck = loopdeck.pins_deck("h.sp", "n.sp", 0.7, 250.0, 250.1, 150.0, 2000.0)
    assert "xdll ref clk_out lclk late" in deck
    assert re.search(r"^xmon clk_out ref ", deck, re.MULTILINE)
    assert re.search(r"^Cload clk_out vss 20f$", deck, re.MULTILINE)
    assert re.search(r"^Rref ref_src ref 50$", deck, re.MULTILINE)
    assert "spice/dll.sp" in deck and "spice/div16.sp" in deck
    assert re.search(r"^xbuf fbrx clk_out vdd vss out_buf$", deck, re.MULTILINE)


def test_first_cut_deck_drives_fb_through_50_ohm(tmp_path):
    time = np.arange(0, 2e-9, 0.1e-12)
    shape = loopdeck.pin_shape(time, square(time, np.arange(150e-12, 1.9e-9, PERIOD), 9e-12),
                               VDD, PERIOD)
    sources = loopdeck.shape_source("ref", "ref", shape, 250.0, 150.0)
    deck = loopdeck.offset_deck("h.sp", "n.sp", 0.7, PD_TEXT, "pd", sources, 2000.0)
    assert "Bref ref 0 V=pwl(" in deck
    assert re.search(r"^xpd ref fb late vdd vss pd$", deck, re.MULTILINE)
