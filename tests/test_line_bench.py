import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import line
import line_change
import linemeas as lm

PERIOD = line.PERIOD


def test_unwrap_near_picks_the_nearest_period():
    assert lm.unwrap_near(100e-12, 340e-12, PERIOD) == pytest.approx(350e-12)
    assert lm.unwrap_near(240e-12, 10e-12, PERIOD) == pytest.approx(-10e-12)
    assert lm.unwrap_near(100e-12, 100e-12, PERIOD) == pytest.approx(100e-12)


def test_unwrap_chain_follows_a_ramp_past_the_period():
    true = [150e-12 + 15e-12 * k for k in range(16)]
    wrapped = [t % PERIOD for t in true]
    assert lm.unwrap_chain(wrapped, PERIOD, 150e-12) == pytest.approx(true)


def test_circular_median_across_the_wrap():
    assert lm.circular_median([249e-12, 1e-12, 2e-12], PERIOD) == pytest.approx(251e-12)
    with pytest.raises(ValueError):
        lm.circular_median([], PERIOD)


def test_transition_error_against_old_and_new():
    delays = {(0, 4, 31): 100e-12, (0, 4, 32): 101e-12}
    applied = [(0, 4, 31), (0, 4, 32), (0, 4, 31)]
    # settled edges, one edge between the codes, one 2 ps early after the second opening
    records = [(0, 100e-12, False), (1, 100.5e-12, True), (1, 101e-12, False), (2, 98e-12, True)]
    assert line.transition_error(delays, applied, records) == pytest.approx(2e-12)
    records = [(0, 100e-12, False), (1, 102.5e-12, True), (2, 100e-12, False)]
    assert line.transition_error(delays, applied, records) == pytest.approx(1.5e-12)


def test_transition_error_takes_the_nearer_pair():
    delays = {(0, 4, 31): 100e-12, (0, 4, 32): 110e-12, (0, 4, 33): 120e-12}
    applied = [(0, 4, 31), (0, 4, 32), (0, 4, 33)]
    # 115 ps lies between the second and third codes, so it is not an error
    assert line.transition_error(delays, applied, [(1, 115e-12, True)]) == pytest.approx(0.0)
    assert line.transition_error(delays, applied, [(1, 125e-12, True)]) == pytest.approx(5e-12)


def test_transition_error_wraps_modulo_the_period():
    delays = {(0, 15, 32): 249e-12, (1, 6, 32): 11e-12}
    applied = [(0, 15, 32), (1, 6, 32)]
    assert line.transition_error(delays, applied, [(1, 255e-12 - PERIOD, True)]) == pytest.approx(0.0)


def test_transition_error_needs_both_codes():
    with pytest.raises(line.BenchError):
        line.transition_error({(0, 4, 31): 1e-10}, [(0, 4, 31), (0, 4, 32)], [(1, 1e-10, True)])


def test_code_delays_skip_edges_near_an_opening():
    applied = [(0, 4, 31), (0, 4, 32)]
    records = [(0, 100e-12, False), (0, 100.2e-12, False), (1, 130e-12, True), (1, 101e-12, False)]
    delays = line.code_delays(applied, records)
    assert delays[(0, 4, 31)] == pytest.approx(100.1e-12)
    assert delays[(0, 4, 32)] == pytest.approx(101e-12)


def test_sweep_figures_known_answer():
    step, fine_step, base = 12e-12, 0.6e-12, 150e-12
    delays = {}
    for tap in range(16):
        delays[(0, tap, 0)] = (base + tap * step) % PERIOD
    for band in (1, 2, 3):
        for tap in (0, 15):
            delays[(band, tap, 0)] = (base + (10 * band + tap) * step - 2e-12) % PERIOD
    for fine in range(64):
        delays[(0, 0, fine)] = (base + fine * fine_step) % PERIOD
    delays[(0, 0, 32)] = (base + 32 * fine_step) % PERIOD
    figures, notes = line.sweep_figures(delays)
    assert notes == []
    assert figures["span_ps"] == pytest.approx((45 * step - 2e-12 + 63 * fine_step) * 1e12)
    assert figures["band_overlap_steps"] == pytest.approx(5.0)
    assert figures["coarse_reversals"] == 0
    assert figures["fine_step_max_ps"] == pytest.approx(0.6)
    assert figures["fine_reversals"] == 0
    assert figures["fine_span_steps"] == pytest.approx(63 * fine_step / step)
    assert figures["start_delay_ps"] == pytest.approx((base + 32 * fine_step) * 1e12)


def test_sweep_figures_counts_a_fine_reversal():
    delays = {(0, t, 0): (150e-12 + 12e-12 * t) % PERIOD for t in range(16)}
    delays.update({(b, t, 0): (150e-12 + (10 * b + t) * 12e-12) % PERIOD for b in (1, 2, 3) for t in (0, 15)})
    delays.update({(0, 0, f): 150e-12 + f * 0.6e-12 for f in range(64)})
    delays[(0, 0, 8)] = delays[(0, 0, 7)] - 0.5e-12
    delays[(0, 0, 32)] = delays[(0, 0, 32)]
    figures, _ = line.sweep_figures(delays)
    assert figures["fine_reversals"] == 1
    assert figures["fine_step_max_ps"] == pytest.approx(1.7)


def ramp_delays(section=12e-12, segment=12e-12, base=150e-12, fine_step=0.6e-12):
    """Delays modulo the period of a line whose segment cells and section cells may differ."""
    delays = {(0, t, 0): base + t * section for t in range(16)}
    for band in (1, 2, 3):
        for tap in (0, 15):
            delays[(band, tap, 0)] = base + 10 * band * segment + tap * section
    delays.update({(0, 0, f): base + f * fine_step for f in range(64)})
    return {code: value % PERIOD for code, value in delays.items()}


def test_sweep_figures_missing_code_fails():
    with pytest.raises(line.BenchError):
        line.sweep_figures({})
    delays = ramp_delays()
    del delays[(0, 0, 0)]
    with pytest.raises(line.BenchError):
        line.sweep_figures(delays)


def test_sweep_figures_garbled_delay_fails():
    delays = ramp_delays()
    delays[(0, 7, 0)] = float("nan")
    with pytest.raises(line.BenchError):
        line.sweep_figures(delays)
    delays[(0, 7, 0)] = "1e-10"
    with pytest.raises(line.BenchError):
        line.sweep_figures(delays)


def test_unsettled_taps_count_as_reversals_and_leave_the_span_open():
    delays = ramp_delays(section=20e-12, segment=15e-12, base=177e-12, fine_step=0.65e-12)
    for band in range(4):
        for tap in (13, 14, 15):
            delays.pop((band, tap, 0), None)
    figures, notes = line.sweep_figures(delays)
    # band 0 taps 13 to 15 and the ends of bands 1 to 3
    assert figures["coarse_reversals"] == 6
    assert figures["fine_reversals"] == 0
    assert figures["fine_step_max_ps"] == pytest.approx(0.65)
    assert figures["start_delay_ps"] == pytest.approx(177 + 32 * 0.65)
    for name in ("span_ps", "band_overlap_steps", "fine_span_steps"):
        assert name not in figures
        assert any(note.startswith(name) and "tap 15" in note for note in notes)
    assert not any(note.startswith("coarse_reversals") for note in notes)


def test_reversal_after_a_gap_is_judged_against_the_last_settled_tap():
    delays = ramp_delays()
    del delays[(0, 6, 0)]
    figures, notes = line.sweep_figures(delays)
    assert figures["coarse_reversals"] == 1
    assert any(note.startswith("fine_span_steps") and "band 0 tap 6" in note for note in notes)
    # tap 7 below tap 5 is a second reversal, and tap 6 still counts
    delays[(0, 7, 0)] = delays[(0, 5, 0)] - 1e-12
    figures, _ = line.sweep_figures(delays)
    assert figures["coarse_reversals"] == 2


def test_unsettled_fine_codes_count_and_leave_the_step_open():
    delays = ramp_delays()
    del delays[(0, 0, 40)]
    del delays[(0, 0, 41)]
    figures, notes = line.sweep_figures(delays)
    assert figures["fine_reversals"] == 2
    assert "fine_step_max_ps" not in figures
    assert any(note.startswith("fine_step_max_ps") and "fine 40" in note and "fine 41" in note for note in notes)
    assert figures["fine_span_steps"] == pytest.approx(63 * 0.6 / 12)


def test_band_ends_follow_fast_segment_cells():
    # Thirty segment cells 5 ps faster than section cells put band 3 150 ps below its place on band 0's
    # step, more than half a period, so it must be placed band by band.
    delays = ramp_delays(section=20e-12, segment=15e-12, base=177e-12)
    figures, notes = line.sweep_figures(delays)
    assert notes == []
    assert figures["coarse_reversals"] == 0
    assert figures["span_ps"] == pytest.approx(30 * 15 + 15 * 20 + 63 * 0.6)
    # band b tap 15 less band b+1 tap 0 is 15 section steps less 10 segment steps
    assert figures["band_overlap_steps"] == pytest.approx((15 * 20 - 10 * 15) / 20)


def test_unwrap_gaps_keeps_the_gaps():
    true = [150e-12 + 20e-12 * k for k in range(12)]
    wrapped = [t % PERIOD for t in true]
    wrapped[5] = wrapped[6] = None
    out = lm.unwrap_gaps(wrapped, PERIOD, 150e-12)
    assert out[5] is None and out[6] is None
    assert [v for v in out if v is not None] == pytest.approx([t for k, t in enumerate(true) if k not in (5, 6)])


def test_transition_error_names_every_unsettled_code():
    delays = {(0, 4, 31): 100e-12, (0, 4, 32): 101e-12}
    applied = [(0, 4, 31), (0, 4, 32), (0, 15, 32), (0, 4, 31)]
    records = [(0, 100e-12, False), (1, 101e-12, False), (2, 140e-12, True), (3, 100e-12, False)]
    with pytest.raises(line.BenchError, match="band 0 tap 15 fine 32"):
        line.transition_error(delays, applied, records)


def clock(edges, time, vdd, rise=10e-12):
    """Piecewise-linear levels at the given times; edges are (time, rising) in order."""
    values = []
    for t in time:
        level = 0.0
        for at, rising in edges:
            if t < at:
                break
            fraction = min(1.0, (t - at) / rise)
            level = vdd * fraction if rising else vdd * (1 - fraction)
        values.append(level)
    return values


def line_table(moves):
    """Bench table of a line at 130 ps that turns 136 ps from the second edge after the opening at
    3230 ps; moves maps an output edge's time to its new time, or to None to drop it."""
    vdd = 0.7
    time = [k * 1e-12 for k in range(5000)]
    ref = sorted([(50e-12 + k * PERIOD, True) for k in range(20)] + [(175e-12 + k * PERIOD, False) for k in range(20)])
    mux = [(t + 60e-12, rising) for t, rising in ref]
    out = []
    for t, rising in ref:
        at = round((t + (136e-12 if t > 3400e-12 else 130e-12)) * 1e12)
        at = moves.get(at, at)
        if at is not None:
            out.append((at * 1e-12, rising))
    opens = sorted([(1230e-12 + j * 1e-9, True) for j in range(4)] + [(1280e-12 + j * 1e-9, False) for j in range(4)])
    return (time, [clock(e, time, vdd) for e in (ref, out, mux, [], opens)]), vdd


EDGE_CODES = [(0, 0, 0), (0, 0, 0), (0, 0, 1), (0, 0, 1)]


def test_edges_mark_the_first_edge_after_a_change_only():
    table, vdd = line_table({})
    times, _ = line.update_times(len(EDGE_CODES), PERIOD, 0.0)
    applied, records, runts, spoiled = line.edges(table, vdd, EDGE_CODES, times)
    assert applied == EDGE_CODES
    assert runts == 0 and spoiled == set()
    # the first edge after the opening that changes the code is marked, the one after a same-code opening is not
    first = {}
    for k, delay, near in records:
        first.setdefault(k, (round(delay * 1e12, 1), near))
    assert first[1] == (130.0, False)
    assert first[2] == (130.0, True)
    delays = line.code_delays(applied, records, spoiled)
    assert delays[(0, 0, 0)] == pytest.approx(130e-12, abs=0.05e-12)
    assert delays[(0, 0, 1)] == pytest.approx(136e-12, abs=0.05e-12)


@pytest.mark.parametrize("close, fails", [(2740, False), (2760, True)])
def test_latch_window_open_into_the_next_change_fails(close, fails):
    # the opening at 2230 ps must close before the fine code changes at 2750 ps
    table, vdd = line_table({})
    time, columns = table
    opens = sorted([(1230e-12, True), (1280e-12, False), (2230e-12, True), (close * 1e-12, False),
                    (3230e-12, True), (3280e-12, False), (4230e-12, True), (4280e-12, False)])
    columns[4] = clock(opens, time, vdd)
    columns[3] = clock(opens, time, vdd)
    times, _ = line.update_times(len(EDGE_CODES), PERIOD, 0.0)
    if fails:
        with pytest.raises(line.BenchError, match="still open when the codes changed at 2.75"):
            line.edges(table, vdd, EDGE_CODES, times)
    else:
        assert line.edges(table, vdd, EDGE_CODES, times)[0] == EDGE_CODES


def test_latch_window_that_never_closes_fails():
    table, vdd = line_table({})
    time, columns = table
    columns[4] = clock([(1230e-12, True), (1280e-12, False), (2230e-12, True)], time, vdd)
    times, _ = line.update_times(len(EDGE_CODES), PERIOD, 0.0)
    with pytest.raises(line.BenchError, match="still open"):
        line.edges(table, vdd, EDGE_CODES, times)


def test_row_latch_clock_opens_the_latches_too():
    # the openings on a sixth column (clkr) alone, with clkf and clkt standing still
    table, vdd = line_table({})
    time, columns = table
    opens = columns[4]
    flat = [0.0] * len(time)
    times, _ = line.update_times(len(EDGE_CODES), PERIOD, 0.0)
    applied, records, runts, _ = line.edges((time, columns[:3] + [flat, flat, opens]), vdd, EDGE_CODES, times)
    assert applied == EDGE_CODES and runts == 0
    with pytest.raises(line.BenchError, match="only 0 latch openings"):
        line.edges((time, columns[:3] + [flat, flat]), vdd, EDGE_CODES, times)
    # clkr still open when the fine code changes at 2750 ps
    late = clock(sorted([(1230e-12, True), (1280e-12, False), (2230e-12, True), (2760e-12, False)]), time, vdd)
    with pytest.raises(line.BenchError, match="still open when the codes changed at 2.75"):
        line.edges((time, columns + [late]), vdd, EDGE_CODES, times)


def test_glitch_at_a_change_is_judged_but_sets_no_delay():
    # a 70 ps low pulse ahead of the first edge after the change, which comes 10 ps late
    table, vdd = line_table({3305: 3370, 3430: 3440})
    times, _ = line.update_times(len(EDGE_CODES), PERIOD, 0.0)
    applied, records, runts, spoiled = line.edges(table, vdd, EDGE_CODES, times)
    assert runts == 1 and spoiled == set()
    assert [near for k, delay, near in records if abs(delay - 140e-12) < 0.1e-12] == [True]
    delays = line.code_delays(applied, records, spoiled)
    assert delays[(0, 0, 1)] == pytest.approx(136e-12, abs=0.05e-12)
    assert line.transition_error(delays, applied, records) == pytest.approx(4e-12, abs=0.05e-12)


def test_falling_edges_are_judged_apart_from_the_rising_ones():
    # the first falling edge after the change comes 4 ps late, every rising edge is on time
    table, vdd = line_table({3561: 3565})
    times, _ = line.update_times(len(EDGE_CODES), PERIOD, 0.0)
    errors = {}
    for falling in (False, True):
        applied, records, runts, spoiled = line.edges(table, vdd, EDGE_CODES, times, falling=falling)
        assert runts == 0 and spoiled == set()
        delays = line.code_delays(applied, records, spoiled)
        errors[falling] = line.transition_error(delays, applied, records)
    # falling edges are timed from the reference's rising edge, half a period and 130 ps later
    assert delays[(0, 0, 0)] == pytest.approx(5e-12, abs=0.05e-12)
    assert delays[(0, 0, 1)] == pytest.approx(11e-12, abs=0.05e-12)
    assert errors[False] == pytest.approx(0.0, abs=0.05e-12)
    assert errors[True] == pytest.approx(4e-12, abs=0.05e-12)


def test_keep_judges_an_edge_by_the_changes_it_keeps():
    delays = {(0, 4, 55): 225e-12, (0, 5, 35): 227e-12, (1, 6, 32): 140e-12}
    applied = [(0, 4, 55), (0, 5, 35), (1, 6, 32), (1, 6, 32)]
    # 3 ps late at the hand-off, bordering the band change; the edge after the band change is skipped
    records = [(1, 230e-12, True), (2, 130e-12, True)]
    assert line.transition_error(delays, applied, records, keep=lambda old, new: old[0] == new[0]) == \
        pytest.approx(3e-12)
    assert line.transition_error(delays, applied, records) == pytest.approx(10e-12)


def test_runt_in_a_held_code_spoils_it():
    # a 70 ps low pulse ahead of a steady edge of the first code
    table, vdd = line_table({2055: 2120, 2180: 2190})
    times, _ = line.update_times(len(EDGE_CODES), PERIOD, 0.0)
    applied, records, runts, spoiled = line.edges(table, vdd, EDGE_CODES, times)
    assert runts == 1 and spoiled == {(0, 0, 0)}
    delays = line.code_delays(applied, records, spoiled)
    assert (0, 0, 0) not in delays
    with pytest.raises(line.BenchError, match="band 0 tap 0 fine 0"):
        line.transition_error(delays, applied, records)


def test_edge_after_a_held_pulse_is_set_aside_without_spoiling():
    # two clock pulses missing, as in a band hold, and the edge after them 4 ps late
    table, vdd = line_table({1930: None, 2055: None, 2180: None, 2305: None, 2430: 2434})
    times, _ = line.update_times(len(EDGE_CODES), PERIOD, 0.0)
    applied, records, runts, spoiled = line.edges(table, vdd, EDGE_CODES, times)
    assert runts == 0 and spoiled == set()
    assert [near for k, delay, near in records if abs(delay - 134e-12) < 0.1e-12] == [True]


def test_report_leaves_open_figures_unprinted(capsys):
    line.report({"runt_pulses": 3, "coarse_reversals": 6}, ["span_ps not printed: no settled delay at band 3 tap 15 fine 0"])
    out, err = capsys.readouterr()
    assert out.split("\n")[:2] == ["coarse_reversals = 6", "runt_pulses = 3"]
    assert "span_ps" not in out
    assert "span_ps not printed" in err


def test_bench_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert line.main() == 1


FAKE_NGSPICE = """#!/bin/sh
# stands in for ngspice -b DECK: one table row a picosecond up to STOP, and LOGTEXT in the log
sleep 0.2
python3 -c "
import sys
rows = int(float(sys.argv[1]) / 1e-12) + 1
with open(sys.argv[2], 'w') as out:
    for k in range(rows):
        out.write(' '.join(['%e 0.0' % (k * 1e-12)] * 5) + chr(10))
" "$STOP" "${2%.sp}.dat"
echo "$LOGTEXT"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tool = tmp_path / "bin"
    tool.mkdir()
    (tool / "ngspice").write_text(FAKE_NGSPICE)
    (tool / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:{os.environ['PATH']}")
    monkeypatch.setenv("LOGTEXT", "Note: Simulation executed from .control section")
    return {"SIGNOFF_DIR": str(tmp_path)}


def test_simulate_waits_for_the_whole_table(fake_ngspice, monkeypatch):
    monkeypatch.setenv("STOP", "200e-12")
    time, columns = line.simulate(fake_ngspice, "sweep", "* deck\n", 200e-12)
    assert time[-1] == pytest.approx(200e-12)
    assert len(columns) == 5


def test_simulate_fails_on_a_short_table(fake_ngspice, monkeypatch):
    monkeypatch.setenv("STOP", "120e-12")
    with pytest.raises(line.BenchError, match="stopped"):
        line.simulate(fake_ngspice, "sweep", "* deck\n", 200e-12)


def test_simulate_fails_on_an_abort_with_exit_0(fake_ngspice, monkeypatch):
    monkeypatch.setenv("STOP", "200e-12")
    monkeypatch.setenv("LOGTEXT", "doAnalyses: TRAN:  Timestep too small")
    with pytest.raises(line.BenchError, match="Timestep too small"):
        line.simulate(fake_ngspice, "sweep", "* deck\n", 200e-12)


def test_deck_saves_and_writes_the_same_probes():
    env = {"SIGNOFF_VDD": "0.7", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    codes = [(0, 4, 31), (0, 4, 32)]
    times, stop = line.update_times(len(codes), PERIOD, 0.0)
    text = line.deck(env, "sweep", codes, times, stop)
    assert f".save {line.PROBES}\n" in text
    assert f"wrdata sweep.dat {line.PROBES}\n" in text
    assert f".tran 1p {stop:.5e} uic\n" in text
    assert ".ic" not in text
    text = line.deck(env, "history", codes, times, stop, step=0.5e-12, held=True)
    assert f".tran 0.5p {stop:.5e} uic\n" in text


def test_deck_takes_an_upd_rise_and_width_for_every_slot():
    env = {"SIGNOFF_VDD": "0.7", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    codes = [(0, 4, 31), (0, 4, 32), (1, 6, 32)]
    times = [0.0, 875e-12, 1562.5e-12]
    text = line.deck(env, "sweep", codes, times, 3e-9, strobe_at=[1.2, 0.2, 1.2], strobe_width=[325e-12, 325e-12, None])
    strobe = [l for l in text.split("\n") if l.startswith("vs_upd")][0]
    points = [float(x) for x in strobe[strobe.index("(") + 1:-1].split()][2:]
    edges = [round(t * 1e12, 1) for t in points[0::2]]
    assert edges == [300.0, 320.0, 625.0, 645.0, 925.0, 945.0, 1250.0, 1270.0, 1862.5, 1882.5, 3000.0, 3020.0]
    with pytest.raises(ValueError, match="2 strobe times"):
        line.deck(env, "sweep", codes, times, 3e-9, strobe_at=[1.2, 0.2])


def test_held_deck_presets_every_latch_to_the_first_code():
    env = {"SIGNOFF_VDD": "0.7", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    text = line.deck(env, "band1", [(2, 9, 33)], [], 1e-9, held=True)
    assert ".ic v(xline.xlband1.s)=0.7 v(xline.bq1)=0.7 v(xline.bqb1)=0\n" in text
    assert ".ic v(xline.xlband0.s)=0 v(xline.bq0)=0 v(xline.bqb0)=0.7\n" in text
    assert "xltap" not in text
    # tap 9 is row 1, column 2, and every row holds column 2
    levels = ic_levels(text)
    for r in range(4):
        assert (levels[f"en{r}"], levels[f"en{r}b"]) == ((0.7, 0) if r == 1 else (0, 0.7))
        for j in range(4):
            assert (levels[f"k{r}{j}"], levels[f"k{r}{j}b"]) == ((0.7, 0) if j == 2 else (0, 0.7))
    # each latch stores what its q net carries, so row 0's latch stores en0b
    assert levels["xrow0.s"] == levels["en0b"] and levels["xcol00.s"] == levels["k00b"]
    assert len([l for l in text.split("\n") if ".ic v(xline.xrow" in l or ".ic v(xline.xcol" in l]) == 20
    # every latch of the line is preset
    assert len([l for l in text.split("\n") if l.startswith(".ic ")]) == len(line.latches())
    # a held run has no strobe edge, and rst stays low
    strobe = [l for l in text.split("\n") if l.startswith("vs_upd")][0]
    assert strobe == "vs_upd s_upd 0 pwl(0.00000e+00 0.0000)"
    assert " c_upd vss vdd vss dll_line" in text and "vs_rst" not in text


LATCHES = """.subckt dll_line a b
xlfine5 fb5 clkf fqb5 fq5 vdd vss code_latch
xlfine1 fine1 clkf fq1
+ fqb1 vdd vss code_latch
xlth4 tcb4 clkf thb4 th4 vdd vss code_latch
xlth2 tc2 clkf th2 thb2 vdd vss code_latch
xluh4 thb4 clkg clkgb uhb4 uh4 vdd vss sel_latch
xrow0 e0b clkr clkrb rst en0b en0 vdd vss rst_latch
xcol31 c1 ck3 ck3b k31 k31b vdd vss sel_latch
xfine tout fout th4 fq5 uh4 fend vdd vss fine_stage
.ends
"""


@pytest.mark.parametrize("fine, fine5, fine1, therm4, therm2", [(33, 1, 0, 0, 1), (46, 1, 1, 1, 1), (12, 0, 0, 0, 0)])
def test_preset_follows_each_latch_input(tmp_path, fine, fine5, fine1, therm4, therm2):
    path = tmp_path / "dll_line.sp"
    path.write_text(LATCHES)
    text = "\n".join(line.preset((0, 7, fine), 0.7, path=str(path)))
    # fb5 and tcb4 are complements, so those latches store the inverse of the bit and the line
    assert f".ic v(xline.xlfine5.s)={0.7 * (1 - fine5):g} v(xline.fqb5)={0.7 * (1 - fine5):g} v(xline.fq5)={0.7 * fine5:g}" in text
    assert f".ic v(xline.xlfine1.s)={0.7 * fine1:g} v(xline.fq1)={0.7 * fine1:g} v(xline.fqb1)={0.7 * (1 - fine1):g}" in text
    assert f".ic v(xline.xlth4.s)={0.7 * (1 - therm4):g} v(xline.thb4)={0.7 * (1 - therm4):g}" in text
    assert f".ic v(xline.xlth2.s)={0.7 * therm2:g} " in text
    assert f"v(xline.uh4)={0.7 * therm4:g}" in text
    # tap 7 is row 3, column 1
    assert ".ic v(xline.xrow0.s)=0.7 " in text and ".ic v(xline.xcol31.s)=0.7 " in text
    assert len(text.split("\n")) == 7


def test_preset_fails_on_an_input_it_cannot_place(tmp_path):
    path = tmp_path / "dll_line.sp"
    path.write_text(LATCHES.replace("xlth2 tc2", "xlth2 zz2"))
    with pytest.raises(line.BenchError, match="zz2"):
        line.preset((0, 7, 33), 0.7, path=str(path))
    path.write_text(".subckt dll_line a b\n.ends\n")
    with pytest.raises(line.BenchError, match="no code latch"):
        line.preset((0, 7, 33), 0.7, path=str(path))
    with pytest.raises(line.BenchError):
        line.net_level("fb5b", (0, 7, 33))


def ic_levels(text):
    """Node and level of every .ic in a deck, without the xline prefix."""
    levels = {}
    for row in text.split("\n"):
        if row.startswith(".ic "):
            for item in row.split()[1:]:
                node, value = item.split("=")
                levels[node[len("v(xline."):-1]] = float(value)
    return levels


@pytest.mark.parametrize("tap", [0, 3, 4, 9, 15])
def test_one_row_and_one_column_a_row_enabled(tap):
    levels = ic_levels("\n".join(line.preset((0, tap, 0), 0.7)))
    assert [r for r in range(4) if levels[f"en{r}"] == 0.7] == [tap & 3]
    assert all(levels[f"en{r}b"] == 0.7 - levels[f"en{r}"] for r in range(4))
    for r in range(4):
        assert [j for j in range(4) if levels[f"k{r}{j}"] == 0.7] == [tap >> 2]


def test_reset_deck_starts_with_every_enable_off_and_rst_high():
    env = {"SIGNOFF_VDD": "0.7", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    text = line.deck(env, "reset", [(0, 0, 32)], [], 2e-9, held=True, reset=750e-12)
    assert " c_upd c_rst vdd vss dll_line" in text
    assert "vs_rst s_rst 0 pwl(0.00000e+00 0.7000 7.50000e-10 0.7000 7.70000e-10 0.0000)" in text
    assert "rs_rst s_rst c_rst 50" in text
    levels = ic_levels(text)
    assert all(levels[f"en{r}"] == 0 and levels[f"en{r}b"] == 0.7 for r in range(4))
    assert all(levels[f"k{r}{j}"] == 0 and levels[f"k{r}{j}b"] == 0.7 for r in range(4) for j in range(4))
    # band and fine latches still hold the code
    assert ".ic v(xline.xlband0.s)=0 " in text and "v(xline.fq5)=0.7" in text


def test_update_times_take_a_shift_for_every_slot():
    times, stop = line.update_times(3, PERIOD, [10e-12, 0.0, 5e-12], first=2)
    assert times == pytest.approx([500e-12, 1385e-12, 2260e-12])
    assert stop == pytest.approx(2260e-12 + 880e-12 + 500e-12)
    with pytest.raises(ValueError):
        line.update_times(3, PERIOD, [0.0, 0.0])


def change_results(env, delays=None):
    return ({"runt_pulses": 0, "transition_error_ps": 0.31}, ["worst edge by change: carry 0.1 ps"],
            delays or {(0, 4, 31): 130e-12 + 14e-12 * 4 + 0.6e-12 * 31})


def static_results(runts=frozenset(), diffs=(0.02e-12, -0.05e-12), lock=(0, 8, 30), off=0.0):
    coarse = {(b, t): 130e-12 + 14e-12 * (10 * b + t) for b in range(4) for t in range(16)}
    fine = [0.6e-12 * f for f in range(64)]
    measured = {(0, 0, 0): 130e-12 + off, (1, 8, 63): (130e-12 + 14e-12 * 18 + 37.8e-12) % PERIOD}
    return [], coarse, fine, set(runts), lock, 49.0, list(diffs), measured, []


def test_main_prints_the_static_figures_and_writes_the_table(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_WIRE_SCALE", "1.0")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(line, "static_runs", lambda env: static_results())
    monkeypatch.setattr(line_change, "change_part", change_results)
    assert line.main() == 0
    out, err = capsys.readouterr()
    printed = dict(l.split(" = ") for l in out.strip().split("\n"))
    assert float(printed["history_diff_ps"]) == pytest.approx(0.05)
    assert float(printed["fixed_delay_ps"]) == pytest.approx(130.0)
    assert float(printed["start_delay_ps"]) == pytest.approx(130 + 32 * 0.6)
    assert float(printed["duty_pct"]) == pytest.approx(49.0)
    assert float(printed["coarse_reversals"]) == 0
    assert float(printed["runt_pulses"]) == 0
    assert float(printed["transition_error_ps"]) == pytest.approx(0.31)
    assert list(printed) == [name for name in line.ORDER if name in printed]
    path = tmp_path / "line_tables.txt"
    assert str(path) in err
    import line_static
    tables = line_static.read_tables(path)
    assert tables["coarse"][(3, 15)] == pytest.approx(130 + 14 * 45)
    assert tables["fine"][63] == pytest.approx(37.8)


def test_main_fails_when_the_composition_is_off(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(line, "static_runs", lambda env: static_results(off=1.5e-12))
    monkeypatch.setattr(line_change, "change_part", change_results)
    assert line.main() == 1
    out, err = capsys.readouterr()
    assert "band 0 tap 0 fine 0" in err
    # the change part still runs, but no figure reaches stdout
    assert out == "" and "transition_error_ps 0.31" in err
    monkeypatch.setattr(line, "static_runs", lambda env: static_results(off=-0.9e-12))
    assert line.main() == 0


def test_main_leaves_runt_settings_out_of_the_figures(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "0.665")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(line, "static_runs", lambda env: static_results(runts={(0, 12), (3, 15)}))
    monkeypatch.setattr(line_change, "change_part", change_results)
    assert line.main() == 0
    out, err = capsys.readouterr()
    assert "coarse_reversals = 2" in out
    assert "span_ps" not in out and "fine_span_steps" not in out
    assert "span_ps not printed" in err and "band 0 tap 12, band 3 tap 15" in err


def test_transition_error_places_the_edge_between_codes_far_apart():
    # a band change of 121 ps: an edge 13.7 ps above the new code is 134.5 ps from the old one
    delays = {(0, 4, 55): 220.93e-12, (1, 6, 32): 341.69e-12 - PERIOD}
    applied = [(0, 4, 55), (1, 6, 32)]
    records = [(1, 355.39e-12 - PERIOD, False)]
    assert line.transition_error(delays, applied, records) == pytest.approx(13.7e-12, abs=0.01e-12)


def test_main_fails_when_the_change_part_fails(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(name, value)

    def stopped(env):
        raise line.BenchError("ngspice stopped change at 1e-9 s")
    monkeypatch.setattr(line, "static_runs", lambda env: static_results())
    monkeypatch.setattr(line_change, "change_part", stopped)
    assert line.main() == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "change part: ngspice stopped change" in err and "span_ps" in err


def test_wire_doubled_run_prints_its_figures(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_WIRE_SCALE", "2")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(line, "static_runs", lambda env: static_results())
    monkeypatch.setattr(line_change, "change_part", change_results)
    assert line.main() == 0
    out, _ = capsys.readouterr()
    assert "transition_error_ps = 0.31" in out and "span_ps = " in out


def test_main_checks_the_composition_against_the_change_run_too(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(line, "static_runs", lambda env: static_results())
    # band 0 tap 15 fine 32 from the change run, 1.2 ps above its composition
    off = {(0, 15, 32): (130e-12 + 14e-12 * 15 + 0.6e-12 * 32 + 1.2e-12) % PERIOD}
    monkeypatch.setattr(line_change, "change_part", lambda env: change_results(env, off))
    assert line.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and "+1.200 ps off the whole line at band 0 tap 15 fine 32" in err
    off = {(0, 15, 32): (130e-12 + 14e-12 * 15 + 0.6e-12 * 32 - 0.8e-12) % PERIOD}
    monkeypatch.setattr(line_change, "change_part", lambda env: change_results(env, off))
    assert line.main() == 0
    assert "within -0.800 ps of the whole line (3 settings, worst at band 0 tap 15 fine 32)" in capsys.readouterr().err


def test_one_part_by_hand(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "0.7"), ("LINE_PART", "change")):
        monkeypatch.setenv(name, value)

    def never(env):
        raise AssertionError("the static part ran")
    monkeypatch.setattr(line, "static_runs", never)
    monkeypatch.setattr(line_change, "change_part", change_results)
    assert line.main() == 0
    out, _ = capsys.readouterr()
    assert out.split("\n")[:2] == ["runt_pulses = 0", "transition_error_ps = 0.31"]
    monkeypatch.setenv("LINE_PART", "sweep")
    assert line.main() == 1
    assert "no part sweep" in capsys.readouterr().err


# SHORT LINE

def line_source():
    with open(os.path.join(line.ROOT, "spice", "dll_line.sp")) as handle:
        return handle.read()


def test_short_line_keeps_bands_0_and_1_and_two_cells_of_load_on_p10():
    text = line.short_line(line_source())
    names = [row.split()[0] for row in text.splitlines() if row.split() and not row.startswith("*")]
    assert "xc12" in names and "xd12" in names and "xc13" not in names and "xd30" not in names
    assert "xbb0" in names and "xbb1" in names and "xbb2" not in names and "xbb3" not in names
    assert "cw_pd12" in names and "cw_pd13" not in names and "cw_bb2" not in names
    band = [row for row in text.splitlines() if row.startswith("xband ")][0]
    assert band.split()[1:5] == ["bb0", "bb1", "vss", "vss"]
    # every other instance and load of the line stays: 18 cells, 17 dummies, 2 band buffers and 19 loads go
    whole = [row.split()[0] for row in line_source().replace("\n+", " ").splitlines()
             if row.split() and not row.startswith("*")]
    assert len(whole) - len(names) == 18 + 17 + 2 + 19
    assert all(name in whole for name in names)


def test_short_line_fails_on_a_line_it_does_not_know():
    with pytest.raises(line.BenchError, match="xbb3"):
        line.short_line(line_source().replace("xbb3 p30 bb3", "xbq3 p30 bb3"))
    with pytest.raises(line.BenchError, match="band mux inputs"):
        line.short_line(line_source().replace("xband bb0 bb1 bb2 bb3", "xband bb0 bb1 bb3 bb2"))
    with pytest.raises(line.BenchError, match="dropped net"):
        line.short_line(line_source().replace("cw_tend tend vss", "cw_tend p17 vss"))
