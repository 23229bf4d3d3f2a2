import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import line_tables  # noqa: E402
import loopdeck  # noqa: E402
import settledeck  # noqa: E402
from loopdeck import LoopError, Update  # noqa: E402

FIT = {"t_fixed_ps": 100.0, "t_coarse_ps": 10.0, "t_segment_ps": 11.0, "t_fine_ps": 0.5}
CAL = {"first_ref_ps": 107.8, "rx_ps": 9.0, "tout_fout_ps": 40.0, "out_buf_ps": 17.5,
       "out_buf_fall_ps": 18.5, "fout_rise_ps": 6.0, "fout_fall_ps": 4.8, "div_rise_ps": 67.0,
       "div_fall_ps": 72.0, "cpu_s": 1.0}
VDD = 0.7


def deck(k=19, preset=(0, 12, 28)):
    table = settledeck.line_table(FIT, CAL["rx_ps"], CAL["out_buf_ps"])
    return settledeck.settle_deck("header.spice", "cells.spice", VDD, 250.0, preset, k, CAL,
                                  table["fine"], stop_ns=150.0)


# DECK

def test_deck_sources_and_loads():
    text = deck()
    assert "Vref ref_src 0 PULSE(0 0.7000 100p 15p 15p 110.000p 250.000p)" in text
    assert "Rref ref_src ref 50" in text
    assert "Cload clk_out vss 20f" in text
    for line in ("xrx ref rxo vdd vss rx", "xrxd ref refd vdd vss rx",
                 "xbuf fout clk_out vdd vss out_buf", "xpd ref clk_out late vdd vss pd"):
        assert line in text
    # The line and divider are behavioural: no transistor line and no whole divider.
    assert "dll_line" not in text and "xdiv refd" not in text


def test_deck_bridges_and_leads():
    text = deck()
    assert "asettle_in [rst_n late] [d_rst_n d_late] settle_in" in text
    assert "alogic [d_rst_n d_late] [d_fout d_lclk d_lock d_lol d_done] logic" in text
    assert "afine [d_fout] [fout] settle_fine" in text
    assert "t_rise=10.0000p t_fall=8.0000p" in text            # 20 to 80% over 0.6
    assert 'delay=20.0p' in text
    assert '"+rise_lead_ps=25.0000"' in text                   # cosim delay and half the ramp
    assert '"+fall_lead_ps=24.0000"' in text
    assert '"+lclk_lead_ps=25.0000"' in text
    assert '"+first_ref_ps=107.8000"' in text
    assert '"+rx_ps=9.0000"' in text
    assert '"+div_rise_ps=67.0000"' in text
    assert '"+code_ps=30.0000"' in text
    # tout to fout at fine 0: 40 ps at fine 28 less 28 codes of 0.5 ps
    assert '"+tout_ps=26.0000"' in text


def test_deck_preset_and_k():
    text = deck(k=19, preset=(1, 3, 30))
    for word in ('"+preset"', '"+preset_band=1"', '"+preset_tap=3"', '"+preset_fine=30"',
                 '"+preset_k=19"', '"+trace"', '"+boot"', f'"+write_edge={loopdeck.BOOT_WRITE_EDGE}"'):
        assert word in text
    assert "preset_k" not in deck(k=None)
    with pytest.raises(LoopError):
        deck(k=64)
    with pytest.raises(LoopError):
        deck(preset=(0, 16, 3))


def test_deck_step_cap_and_stop():
    text = deck()
    assert "tran 1.25p 150.000n 0 1.25p uic" in text
    assert "stop when v(done) > 0.3500" in text
    assert "set num_threads=1" in text
    assert ".options xtrtol=7" in text
    assert "wrdata loop.dat v(ref) v(clk_out) v(lclk) i(vdd)" in text
    # ngspice reads a word after '=' as a parameter, so no file name may reach sim_args.
    assert "line_table=" not in text


# LINE TABLE

def test_table_from_fit_known_answer():
    table = settledeck.line_table(FIT, 9.0, 17.5)
    # 100 + 10 band 11 + 3 taps of 10, less rx and out_buf
    assert table["coarse"][(1, 3)] == pytest.approx(100 + 110 + 30 - 26.5, abs=1e-9)
    assert table["coarse"][(0, 0)] == pytest.approx(73.5, abs=1e-9)
    assert table["fine"][20] == pytest.approx(10.0, abs=1e-9)
    assert table["fine"][0] == 0.0


def test_table_from_line_tables_file(tmp_path):
    tables = {"corner": "tt", "latency": None,
              "coarse": {(b, t): 150.0 + 40 * b + 12 * t for b in range(4) for t in range(16)},
              "fine": {f: 0.6 * f for f in range(64)}}
    path = tmp_path / "line_tables.txt"
    line_tables.write_tables(path, tables)
    table = settledeck.line_table(dict(FIT, line_tables=str(path)), 9.0, 17.5)
    assert table["coarse"][(2, 5)] == pytest.approx(150 + 80 + 60 - 26.5, abs=1e-3)
    assert table["fine"][63] == pytest.approx(37.8, abs=1e-3)


def test_table_round_trip(tmp_path):
    table = settledeck.line_table(FIT, 9.0, 17.5)
    path = tmp_path / "settle_line.txt"
    settledeck.write_line_table(path, table, ["test"])
    back = settledeck.read_line_table(path)
    assert back["coarse"][(3, 15)] == pytest.approx(table["coarse"][(3, 15)], abs=1e-4)
    assert back["fine"][41] == pytest.approx(20.5, abs=1e-4)


def test_table_rejects_too_short_a_line():
    with pytest.raises(LoopError):
        settledeck.line_table(FIT, 60.0, 50.0)


def test_table_rejects_missing_fit():
    with pytest.raises(LoopError):
        settledeck.line_table({"t_fixed_ps": 100.0}, 9.0, 17.5)
    with pytest.raises(LoopError):
        settledeck.line_table({"line_tables": "/nonexistent/line_tables.txt"}, 9.0, 17.5)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],                                            # a fine record missing
    lambda lines: [line for line in lines if not line.startswith("span")],
    lambda lines: lines + ["fine 3 1.5"],                                # repeated
    lambda lines: [line.replace("coarse 2 7 ", "coarse 2 7 x") for line in lines],
    lambda lines: [line.replace("coarse 0 0 ", "coarse 0 0 -") for line in lines],
    lambda lines: [line.replace("span rxo_fout", "span ref_clk_out") for line in lines],
    lambda lines: lines + ["latency 4"],
])
def test_table_garbled_fails(tmp_path, change):
    path = tmp_path / "settle_line.txt"
    settledeck.write_line_table(path, settledeck.line_table(FIT, 9.0, 17.5))
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(LoopError):
        settledeck.read_line_table(path)


def test_table_missing_fails(tmp_path):
    with pytest.raises(LoopError):
        settledeck.read_line_table(tmp_path / "none.txt")


def test_thermometer():
    assert settledeck.thermometer(37) == [1, 1, 1, 1, 0, 0, 0, 1, 0, 1]
    assert settledeck.thermometer(0) == [0] * 10
    assert settledeck.thermometer(63) == [1] * 10


# CALIBRATION

def square(time, rises, falls, edge, vdd=VDD):
    """A wave with linear edges whose mid-supply crossings are the given times (s)."""
    points = [(time[0], 0.0)]
    for up, down in zip(rises, falls):
        points += [(up - edge / 2, 0.0), (up + edge / 2, vdd), (down - edge / 2, vdd),
                   (down + edge / 2, 0.0)]
    t, v = zip(*points)
    return np.interp(time, t, v)


def calibration_waves(swap=False):
    period = 250e-12
    time = np.arange(0, 8e-9, 0.25e-12)
    n = np.arange(32)
    ref = 108.0e-12 + n * period
    waves = {"v(ref)": (ref, ref + period / 2, 12e-12),
             "v(rxo)": (ref + 9e-12, ref + 9e-12 + period / 2, 10e-12),
             "v(tout)": (ref + 60e-12, ref + 60e-12 + period / 2, 10e-12),
             "v(fout)": (ref + 97e-12, ref + 97e-12 + period / 2, 10e-12 / 0.6),
             "v(clk_out)": (ref + 115e-12, ref + 116e-12 + period / 2, 12e-12),
             "v(lclk)": (ref[2::16] + 70e-12, ref[10::16] + 75e-12, 10e-12)}
    if swap:
        waves["v(fout)"], waves["v(clk_out)"] = waves["v(clk_out)"], waves["v(fout)"]
    return time, {name: square(time, *edges) for name, edges in waves.items()}


def test_calibration_known_answer():
    time, wave = calibration_waves()
    cal = settledeck.calibration(time, wave, VDD, 250.0)
    assert cal["first_ref_ps"] == pytest.approx(108.0, abs=0.01)
    assert cal["rx_ps"] == pytest.approx(9.0, abs=0.01)
    assert cal["tout_fout_ps"] == pytest.approx(37.0, abs=0.01)
    assert cal["out_buf_ps"] == pytest.approx(18.0, abs=0.01)
    assert cal["out_buf_fall_ps"] == pytest.approx(19.0, abs=0.01)
    assert cal["fout_rise_ps"] == pytest.approx(10.0, abs=0.05)
    assert cal["fout_fall_ps"] == pytest.approx(10.0, abs=0.05)
    assert cal["div_rise_ps"] == pytest.approx(70.0, abs=0.01)
    assert cal["div_fall_ps"] == pytest.approx(75.0, abs=0.01)


def test_calibration_swapped_edges_differ():
    time, wave = calibration_waves(swap=True)
    # clk_out ahead of fout gives out_buf a whole period less 18 ps
    with pytest.raises(LoopError, match="out_buf_ps"):
        settledeck.calibration(time, wave, VDD, 250.0)


def test_calibration_without_divider_fails():
    time, wave = calibration_waves()
    wave["v(lclk)"] = np.zeros_like(time)
    with pytest.raises(LoopError):
        settledeck.calibration(time, wave, VDD, 250.0)


def test_calibration_without_fine_stage_fails():
    time, wave = calibration_waves()
    wave["v(fout)"] = np.zeros_like(time)
    with pytest.raises(LoopError):
        settledeck.calibration(time, wave, VDD, 250.0)


# BEHAVIOURAL EDGES

def residual_case(offset_ps):
    coarse, fine = settledeck.fitted_delays(FIT)
    codes = [(0, 12, 28)] * 3 + [(0, 12, 27)] * 2
    trace = [Update(index=i, t_ns=4.0 * i, band=b, tap=t, fine=f, late=0, lock=0, lol=0)
             for i, (b, t, f) in enumerate(codes)]
    times, errors = [], []
    for update, (b, t, f) in zip(trace, codes):
        for edge in range(16):
            times.append(update.t_ns + 0.1 + 0.25 * edge)
            errors.append(coarse[(b, t)] + fine[f] - 250.0 + offset_ps)
    return ({"trace": trace, "edge_time_ns": np.array(times), "edge_error_ps": np.array(errors)},
            coarse, fine)


def test_edge_residuals_known_answer():
    result, coarse, fine = residual_case(0.3)
    residuals = settledeck.edge_residuals(result, coarse, fine, 250.0)
    # updates 1, 2 and 4 hold the codes of the update before them; update 4 has no update after
    assert len(residuals) == 32
    assert np.allclose(residuals, 0.3)
    result, coarse, fine = residual_case(-0.3)
    assert np.allclose(settledeck.edge_residuals(result, coarse, fine, 250.0), -0.3)


def test_edge_residuals_without_steady_codes_fail():
    result, coarse, fine = residual_case(0.0)
    for i, update in enumerate(result["trace"]):
        update.fine = 20 + i
    with pytest.raises(LoopError):
        settledeck.edge_residuals(result, coarse, fine, 250.0)


# BEHAVIOURAL LINE TIMING
# settle_line alone in Icarus, with a table of known delays.

LINE_TB = """`timescale 1ps/1fs
module settle_line_tb;
  logic [1:0] band = 0;
  logic [3:0] tap = 3;
  logic [5:0] fine = 10;
  logic upd = 0;
  logic fout;
  settle_line line (.band(band), .tap(tap), .fine(fine), .upd(upd), .fout(fout));
  always @(posedge fout) $display("rise %0.3f", $realtime);
  initial begin
    #(1000.0);
    fine = 20;
    #(1000.0);
    upd = 1;
    #(1000.0);
    upd = 0;
    #(2000.0);
    $finish;
  end
endmodule
"""


def test_line_takes_codes_on_its_own_clock(tmp_path):
    table = {"coarse": {(b, t): 100.0 + 10 * t + 40 * b for b in range(4) for t in range(16)},
             "fine": {f: 0.5 * f for f in range(64)}}
    settledeck.write_line_table(tmp_path / "settle_line.txt", table)
    (tmp_path / "tb.sv").write_text(LINE_TB)
    build = subprocess.run(["iverilog", "-g2012", "-s", "settle_line_tb", "-o", "tb.vvp",
                            str(ROOT / "tb" / "cosim" / "settle_line.sv"), "tb.sv"],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "tb.vvp", "+first_ref_ps=100", "+rx_ps=10",
                          "+rise_lead_ps=25", "+fall_lead_ps=25", "+tout_ps=30"],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    rises = [float(line.split()[1]) for line in run.stdout.splitlines() if line.startswith("rise")]
    launches = [round((t - 100 - 10 - 130 + 25 - 5.0) / 250.0, 6) for t in rises]
    # Each rise lies at its launch plus rx, tap 3 and fine 10 less the lead, or with fine 20
    # 5 ps later.
    old = [i for i, n in enumerate(launches) if n == int(n)]
    new = [i for i, n in enumerate(launches) if round(n - 0.02, 6) == int(round(n - 0.02, 6))]
    assert old and new and max(old) < min(new)
    # upd rises at 2000 ps. Falling tout edges come at 100 + 125 + 10 + 130 - 30 = 335 ps past
    # each launch, so the one at 2085 ps (launch 7) sees it first, the second flop takes it a
    # cycle later, launches 8 and 9 keep the old code and launch 10 is the first with the new one.
    first_new = round((rises[min(new)] - (100 + 10 + 130 + 10 - 25)) / 250.0)
    assert first_new == 10


def test_line_garbled_table_stops_the_run(tmp_path):
    (tmp_path / "settle_line.txt").write_text("span rxo_fout\ncoarse 0 0 x\n")
    (tmp_path / "tb.sv").write_text(LINE_TB)
    subprocess.run(["iverilog", "-g2012", "-s", "settle_line_tb", "-o", "tb.vvp",
                    str(ROOT / "tb" / "cosim" / "settle_line.sv"), "tb.sv"], cwd=tmp_path, check=True)
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert "garbled" in run.stdout + run.stderr
    assert not any(line.startswith("rise") for line in run.stdout.splitlines())


# REGISTER READ-BACK

def test_registers_held():
    assert settledeck.registers_held({"preset": ("3128", "3128"), "preset_k": ("0053", "0053")})
    assert not settledeck.registers_held({"preset": ("3128", "3128"), "preset_k": ("0053", "0000")})
    with pytest.raises(LoopError):
        settledeck.registers_held({"preset": ("3128", "0020"), "preset_k": ("0053", "0053")})
    with pytest.raises(LoopError):
        settledeck.registers_held(None)
    with pytest.raises(LoopError):
        settledeck.registers_held({"preset": ("3128", "3128")})


def test_describe_names_the_run():
    result = {"run": "settling run", "calibration": dict(CAL), "out_buf_ps": 17.5,
              "edge_mean_ps": 0.02, "edge_worst_ps": 0.03, "edges_checked": 256, "lock_update": 17,
              "window": (22, 34), "mean_error_ps": -0.059, "dither_codes": 2, "end_ns": 152.2,
              "settle_cpu_s": 370.0, "sync_margins_ps": (31.0, 219.0)}
    lines = settledeck.describe(result)
    assert lines[0] == "settledeck: settling run"
    assert "window 22 to 34, mean error -0.059 ps, dither 2 codes" in lines[-1]
    assert "cpu 370 s and 1 s for the calibration" in lines[-1]
    result.update(lock_update=None, window=None)
    assert "lock never held" in settledeck.describe(result)[-1]


# BEHAVIOURAL DIVIDER

DIV_TB = """`timescale 1ps/1fs
module settle_div_tb;
  logic lclk, lclk_pin;
  settle_div divider (.lclk(lclk), .lclk_pin(lclk_pin));
  always @(lclk) $display("lclk %0d %0.3f", lclk, $realtime);
  always @(lclk_pin) $display("pin %0d %0.3f", lclk_pin, $realtime);
  initial #(9000.0) $finish;
endmodule
"""


def test_divider_known_edges(tmp_path):
    (tmp_path / "tb.sv").write_text(DIV_TB)
    subprocess.run(["iverilog", "-g2012", "-s", "settle_div_tb", "-o", "tb.vvp",
                    str(ROOT / "tb" / "cosim" / "settle_div.sv"), "tb.sv"], cwd=tmp_path, check=True)
    run = subprocess.run(["vvp", "-n", "tb.vvp", "+first_ref_ps=100", "+div_rise_ps=70",
                          "+div_fall_ps=80", "+lclk_lead_ps=25"],
                         cwd=tmp_path, capture_output=True, text=True)
    events = [line.split() for line in run.stdout.splitlines() if line.split()[:1] in (["lclk"], ["pin"])]
    lclk = [(int(level), float(when)) for name, level, when in events if name == "lclk"]
    pin = [(int(level), float(when)) for name, level, when in events if name == "pin"]
    # rising 70 ps after ref edges 0 and 16, falling 80 ps after ref edges 8 and 24
    assert lclk[1:] == [(1, 170.0), (0, 2180.0), (1, 4170.0), (0, 6180.0), (1, 8170.0)]
    assert pin[1:] == [(1, 145.0), (0, 2155.0), (1, 4145.0), (0, 6155.0), (1, 8145.0)]


def test_sync_margins_known_answer():
    table = settledeck.line_table(FIT, CAL["rx_ps"], CAL["out_buf_ps"])
    # falling tout 125 + 9 + (100 + 120 - 26.5) - (40 - 14) = 301.5 ps after its ref edge, against
    # upd at 8 periods + 72 + 30
    sample = 125 + 9 + (100 + 120 - 26.5) - (40 - 14)
    upd = 2000 + 72 + 30
    after, before = settledeck.sync_margins(CAL, table, (0, 12, 28), 250.0)
    assert after == pytest.approx((upd - sample) % 250, abs=1e-9)
    assert after + before == pytest.approx(250.0)
    assert after == pytest.approx(50.5, abs=1e-9)
