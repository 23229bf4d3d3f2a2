import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import loopdeck  # noqa: E402
from loopdeck import LoopError  # noqa: E402


# SHORT RUN PERIOD

def anchored(fraction, fine_ps=0.6):
    """Threshold at fine 21 plus the fraction, at the anchored band 0 tap 7, at 4 GHz."""
    parameters = {"t_fixed_ps": 133.5, "t_coarse_ps": 14.0, "t_fine_ps": fine_ps,
                  "anchor": {"band": 0, "tap": 7, "coarse_ps": 95.0}}
    parameters["pd_offset_ps"] = 133.5 + 95.0 + (21 + fraction) * fine_ps - 250.0
    return parameters


@pytest.mark.parametrize("fraction, period", [(0.2, 250.18), (0.8, 249.82), (0.5, 250.0)])
def test_short_period_puts_the_threshold_between_codes(fraction, period):
    parameters = anchored(fraction)
    found = loop.short_period(parameters)
    assert found == pytest.approx(period, abs=1e-9)
    assert loop.lock_point(parameters, found)[2] == pytest.approx(21.5)
    assert loop.short_preset(parameters, found) == (0, 7, 24)


def test_short_period_moves_at_most_half_a_step():
    for fraction in np.linspace(0.0, 0.99, 12):
        for fine_ps in (0.42, 0.85):
            shift = loop.short_period(anchored(fraction, fine_ps)) - 250.0
            assert abs(shift) <= fine_ps / 2 + 1e-9


def test_short_period_scales_with_the_fine_step():
    assert loop.short_period(anchored(0.2, 0.3)) == pytest.approx(250.09)
    assert loop.short_period(anchored(0.2, 1.2)) == pytest.approx(250.36)


# BOOT EDGES

def test_boot_deck_takes_the_first_writes_on_its_own_edges():
    deck = loopdeck.loop_deck("h.sp", "n.sp", 0.7, 250.0, (0, 12, 28), 44.0, preset_k=19,
                              short_form=True, boot=True)
    assert '"+boot"' in deck and '"+write_edge=1"' in deck
    plain = loopdeck.loop_deck("h.sp", "n.sp", 0.7, 250.0, (0, 12, 28), 44.0, short_form=True)
    assert '"+boot"' not in plain and '"+write_edge=2"' in plain


def test_period_reaches_the_reference_source():
    deck = loopdeck.loop_deck("h.sp", "n.sp", 0.7, 250.18, (0, 12, 28), 44.0, boot=True)
    source = next(line for line in deck.splitlines() if line.startswith("Vref"))
    assert source.rstrip(")").split()[-1] == "250.180p"


# BOOTED RUN ANALYSIS

def test_booted_run_takes_the_preset_cycles_from_the_first_update(tmp_path):
    from test_loopdeck import DITHER, write_run
    fines = [14, 14, 14] + DITHER
    write_run(tmp_path, fines, 12, 0.3, -1e-3)
    booted = loopdeck.analyse(tmp_path, 0.7, 250.0, (1, 5, 14), preset_before_trace=True)
    start, stop = booted["held_window_ns"]
    assert (start, stop) == (pytest.approx(1.0), pytest.approx(13.0))
    assert booted["held_power_mw"] == pytest.approx(0.7, rel=1e-3)
    plain = loopdeck.analyse(tmp_path, 0.7, 250.0, (1, 5, 14))
    start, stop = plain["held_window_ns"]
    assert (start, stop) == (pytest.approx(5.0), pytest.approx(13.0))


def test_booted_run_must_start_at_the_preset(tmp_path):
    from test_loopdeck import DITHER, write_run
    write_run(tmp_path, [13, 14, 14] + DITHER, 12, 0.3, -1e-3)
    with pytest.raises(LoopError):
        loopdeck.analyse(tmp_path, 0.7, 250.0, (1, 5, 14), preset_before_trace=True)
    assert loopdeck.analyse(tmp_path, 0.7, 250.0, (1, 5, 14))["trace"][0].fine == 14


def test_booted_run_fails_when_clk_out_stops_in_the_preset_cycles(tmp_path):
    from test_loopdeck import DITHER, write_run
    write_run(tmp_path, [14, 14, 14] + DITHER, 12, 0.3, -1e-3)
    path = tmp_path / "loop.dat"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if 1.1e-9 <= float(row[0]) < 2.3e-9:
            row[2] = "0.000000e+00"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(LoopError, match="not yet running"):
        loopdeck.analyse(tmp_path, 0.7, 250.0, (1, 5, 14), preset_before_trace=True)
