import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import agreement  # noqa: E402
from agreement import AgreementError, Update  # noqa: E402

CASES = ROOT / "tests" / "cases"
PRESET = (1, 0, 31)
NOMINAL = {"t_fixed_ps": 100.0, "t_coarse_ps": 12.0, "t_fine_ps": 0.8, "pd_offset_ps": 0.0}


def trace(errors, fines, preset=PRESET, lead=1):
    """A trace that holds the preset for `lead` updates and then follows the given codes."""
    band, tap, fine = preset
    updates = [Update(index=i + 1, band=band, tap=tap, fine=fine, err_ps=errors[0]) for i in range(lead)]
    for i, (error, code) in enumerate(zip(errors, fines)):
        updates.append(Update(index=lead + i + 1, band=band, tap=tap, fine=code, err_ps=error))
    return updates


# PARSING

def test_model_output_reads_updates_and_lock_time():
    run = agreement.parse_model_output((CASES / "model_step_trace.txt").read_text())
    assert len(run.trace) == 20
    assert run.lock_time_us == pytest.approx(0.085)
    ninth = run.trace[8]
    assert (ninth.index, ninth.band, ninth.tap, ninth.fine) == (9, 1, 0, 33)
    assert ninth.err_ps == pytest.approx(-4.4)


def test_garbled_update_fails():
    with pytest.raises(AgreementError):
        agreement.parse_model_output((CASES / "model_step_trace_garbled.txt").read_text())


def test_missing_field_and_bad_number_fail():
    line = "update 3 t_ns 9.761 band 0 tap 0 fine 32 late 0 lock 0 lol 0 cal_fail 0 err_ps -1.5"
    assert agreement.parse_update(line).err_ps == pytest.approx(-1.5)
    with pytest.raises(AgreementError):
        agreement.parse_update(line.replace("lol 0 ", ""))
    with pytest.raises(AgreementError):
        agreement.parse_update(line.replace("-1.5", "x1.5"))
    with pytest.raises(AgreementError):
        agreement.parse_update(line.replace("-1.5", "nan"))


def test_empty_or_skipping_output_fails():
    with pytest.raises(AgreementError):
        agreement.parse_model_output("lock_time_us = 0.5\n")
    lines = (CASES / "model_step_trace.txt").read_text().splitlines()
    with pytest.raises(AgreementError):
        agreement.parse_model_output("\n".join(lines[:4] + lines[5:]))
    with pytest.raises(AgreementError):
        agreement.parse_model_output("\n".join(lines[:-1] + ["lock_time_us = soon"]))


# MODEL ALGEBRA

def test_codes_for_delay():
    assert agreement.delay_ps(NOMINAL, 1, 5, 10) == pytest.approx(100 + 15 * 12 + 8)
    assert agreement.codes_for_delay(NOMINAL, 251.0) == (0, 10, 39)
    assert agreement.codes_for_delay(NOMINAL, 100.0 + 20 * 12 + 32 * 0.8) == (1, 10, 32)
    assert agreement.codes_for_delay(NOMINAL, 10.0) == (0, 0, 0)
    assert agreement.codes_for_delay(NOMINAL, 5000.0) == (3, 15, 63)


def test_measured_tables_set_the_delay():
    line = dict(NOMINAL, tap_ps=[14.0 * t for t in range(16)], band_ps=[0.0, 106.0, 206.0, 306.0])
    assert agreement.delay_ps(line, 2, 3, 10) == pytest.approx(100 + 206 + 42 + 8)
    table = agreement.coarse_table(line)
    assert table[12] == pytest.approx(168.0)
    assert table[13] == pytest.approx(106.0 + 42.0)
    assert table[45] == pytest.approx(306.0 + 210.0)


def test_segments_set_the_band_step():
    line = dict(NOMINAL, t_segment_ps=10.0)
    assert agreement.delay_ps(line, 2, 3, 0) == pytest.approx(100 + 200 + 36)
    table = agreement.coarse_table(line)
    assert len(table) == 46
    assert table[12] == pytest.approx(144.0)
    assert table[13] == pytest.approx(100.0 + 36.0)
    assert table[45] == pytest.approx(300.0 + 180.0)


# AGREEMENT

# Three turns: a peak at 36, a trough at 33 and a peak at 36 again.
ERRORS = [-4.0, -3.0, -2.0, -1.0, 0.0, 1.0, 0.0, -1.0, -2.0, -1.0, 0.0, 1.0, 0.0, -1.0]
FINES = [31, 32, 33, 34, 35, 36, 35, 34, 33, 34, 35, 36, 35, 34]


def test_identical_traces_agree():
    percent, count = agreement.agreement_pct(trace(ERRORS, FINES), trace(ERRORS, FINES), PRESET)
    assert percent == 0
    assert count == 14


def test_one_turn_is_too_short():
    run = agreement.parse_model_output((CASES / "model_step_trace.txt").read_text())
    with pytest.raises(AgreementError):
        agreement.agreement_pct(run.trace, run.trace, PRESET)


def test_known_difference_as_share_of_step():
    reference = trace(ERRORS, FINES)
    moved = list(ERRORS)
    moved[3] += 1.0
    percent, _ = agreement.agreement_pct(reference, trace(moved, FINES), PRESET)
    assert percent == pytest.approx(25.0)


def test_difference_after_the_approach_counts():
    reference = trace(ERRORS, FINES)
    moved = list(ERRORS)
    moved[10] -= 0.6
    percent, _ = agreement.agreement_pct(reference, trace(moved, FINES), PRESET)
    assert percent == pytest.approx(15.0)


def test_worst_difference_in_either_order():
    reference = trace(ERRORS, FINES)
    early, late = list(ERRORS), list(ERRORS)
    early[1] += 0.4
    early[5] -= 0.2
    late[1] += 0.2
    late[5] -= 0.4
    assert agreement.agreement_pct(reference, trace(early, FINES), PRESET)[0] == pytest.approx(10.0)
    assert agreement.agreement_pct(reference, trace(late, FINES), PRESET)[0] == pytest.approx(10.0)


def test_traces_line_up_at_first_move():
    reference = trace(ERRORS, FINES, lead=1)
    later = trace(ERRORS, FINES, lead=4)
    assert agreement.agreement_pct(reference, later, PRESET)[0] == 0


def test_no_turn_or_short_candidate_fails():
    reference = trace(ERRORS, FINES)
    with pytest.raises(AgreementError):
        agreement.agreement_pct(trace(ERRORS[:6], FINES[:6]), reference, PRESET)
    with pytest.raises(AgreementError):
        agreement.agreement_pct(reference, trace(ERRORS[:12], FINES[:12]), PRESET)
    with pytest.raises(AgreementError):
        agreement.agreement_pct(reference, trace(ERRORS, FINES, preset=(1, 0, 30)), (1, 0, 30 + 9))


# AGREEMENT ON A SHORT RUN

def test_held_agreement_known_answer():
    errors = [-4.0, -3.0, -2.0, -1.0]
    fines = [31, 32, 33, 34]
    reference = trace(errors, fines)
    moved = list(errors)
    moved[2] += 1.0
    percent, count = agreement.held_agreement(reference, trace(moved, fines), PRESET)
    assert percent == pytest.approx(25.0)
    assert count == 4


def test_held_agreement_either_order():
    errors = [-4.0, -3.0, -2.0, -1.0]
    fines = [31, 32, 33, 34]
    high, low = list(errors), list(errors)
    high[1] += 0.4
    low[1] -= 0.4
    reference = trace(errors, fines)
    assert agreement.held_agreement(reference, trace(high, fines), PRESET)[0] == pytest.approx(10.0)
    assert agreement.held_agreement(reference, trace(low, fines), PRESET)[0] == pytest.approx(10.0)
    assert agreement.held_agreement(trace(high, fines), reference, PRESET)[0] == pytest.approx(10.0)


def test_held_agreement_fails_short_or_missing():
    errors = [-4.0, -3.0, -2.0, -1.0]
    fines = [31, 32, 33, 34]
    reference = trace(errors, fines)
    with pytest.raises(AgreementError):
        agreement.held_agreement(trace(errors[:1], fines[:1]), reference, PRESET)
    with pytest.raises(AgreementError):
        agreement.held_agreement(reference, trace(errors[:2], fines[:2]), PRESET)
    with pytest.raises(AgreementError):
        agreement.held_agreement(reference, trace([-4.0, math.nan, -2.0, -1.0], fines), PRESET)
    with pytest.raises(AgreementError):
        agreement.held_agreement(trace([0.0] + errors[1:], fines), reference, PRESET)


# ICARUS RUNS

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    return agreement.Model(ROOT, tmp_path_factory.mktemp("model"))


STEPS = [6.0, 9.5, 12.5]


def line_for(step_codes):
    """NOMINAL with the lock point step_codes above the preset's fine code."""
    coarse = 10 * NOMINAL["t_coarse_ps"]
    return dict(NOMINAL, t_fixed_ps=250.0 - coarse - (PRESET[2] + step_codes) * NOMINAL["t_fine_ps"])


@pytest.fixture(scope="module", params=STEPS)
def step_run(request, model):
    line = line_for(request.param)
    run = model.run(line, 250.0, preset=PRESET, max_updates=80, allow_unlocked=True)
    return line, agreement.end_of_update(run.trace)


def test_step_size(model, step_run):
    line, reference = step_run
    codes = -agreement.step_error(reference, PRESET) / NOMINAL["t_fine_ps"]
    assert codes in [pytest.approx(step) for step in STEPS]


def test_nominal_model_agrees_with_itself(model, step_run):
    line, reference = step_run
    shifted = dict(line, t_fixed_ps=line["t_fixed_ps"] + 0.3)
    percent, count, run = agreement.compare(model, shifted, 250.0, PRESET, reference)
    assert percent < 1.0
    assert count >= 18
    assert run.lock_time_us is not None


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_fine_step_off_by_two_disagrees(model, step_run, factor):
    line, reference = step_run
    off = dict(line, t_fine_ps=factor * line["t_fine_ps"])
    percent, _, _ = agreement.compare(model, off, 250.0, PRESET, reference)
    assert percent > 20


def test_extra_latency_disagrees(model, step_run):
    line, reference = step_run
    percent, _, _ = agreement.compare(model, line, 250.0, PRESET, reference, extra_latency=1)
    assert percent > 20


def test_end_of_update_moves_errors_back():
    run = agreement.parse_model_output((CASES / "model_step_trace.txt").read_text())
    shifted = agreement.end_of_update(run.trace)
    assert len(shifted) == len(run.trace) - 1
    assert (shifted[7].fine, shifted[7].err_ps) == (32, -4.4)
    assert (shifted[3].fine, shifted[3].err_ps) == (31, -5.2)


def test_missing_error_in_approach_fails():
    errors = [-4.0, -3.0, -2.0, float("nan"), 0.0, 1.0, 0.0, -1.0]
    fines = [31, 32, 33, 34, 35, 36, 35, 34]
    good = trace([-4.0, -3.0, -2.0, -1.0, 0.0, 1.0, 0.0, -1.0], fines)
    with pytest.raises(AgreementError):
        agreement.agreement_pct(good, trace(errors, fines), PRESET)
    with pytest.raises(AgreementError):
        agreement.agreement_pct(trace(errors, fines), good, PRESET)


def test_model_that_never_locks_fails(model):
    with pytest.raises(AgreementError):
        model.run(NOMINAL, 250.0, preset=PRESET, max_updates=6)


def test_line_tables_replace_the_coarse_table(model, tmp_path):
    tables = tmp_path / "line_tables.txt"
    line = dict(NOMINAL, band_ps=[0.0, 106.0, 206.0, 306.0], tap_ps=[14.0 * t for t in range(16)],
                line_tables=str(tables))
    log = tmp_path / "run.log"
    try:
        model.run(line, 250.0, preset=PRESET, max_updates=4, log=log, allow_unlocked=True)
    except AgreementError:
        pass
    arguments = log.read_text().splitlines()[0].split()
    assert f"+line_tables={tables}" in arguments
    assert not any(a.startswith("+coarse_table=") for a in arguments)


def test_shifted_tables_move_coarse_records_only(tmp_path):
    source = tmp_path / "tables.txt"
    source.write_text("# made here\ncorner tt\ncoarse 0 0 150.0\ncoarse 1 3 270.5\nfine 0 0.0\nfine 9 5.4\n")
    shifted = Path(agreement.shift_tables(source, -1.25, tmp_path / "shifted.txt")).read_text().splitlines()
    assert shifted == ["# made here", "corner tt", "coarse 0 0 148.7500", "coarse 1 3 269.2500",
                       "fine 0 0.0", "fine 9 5.4"]


def test_shifted_tables_fail_on_a_garbled_record(tmp_path):
    source = tmp_path / "tables.txt"
    source.write_text("corner tt\ncoarse 0 0 15O.0\n")
    with pytest.raises(AgreementError):
        agreement.shift_tables(source, 1.0, tmp_path / "shifted.txt")
    source.write_text("corner tt\ncoarse 0 150.0\n")
    with pytest.raises(AgreementError):
        agreement.shift_tables(source, 1.0, tmp_path / "shifted.txt")


def test_step_is_taken_from_the_lock_point():
    reference = trace(ERRORS, FINES)
    moved = list(ERRORS)
    moved[3] += 1.0
    # error -4 before the move, lock at -1: a step of 3 ps, of which 1 ps is a third
    percent, _ = agreement.agreement_pct(reference, trace(moved, FINES), PRESET, lock_ps=-1.0)
    assert percent == pytest.approx(100.0 / 3)
    percent, _ = agreement.agreement_pct(reference, trace(moved, FINES), PRESET, lock_ps=1.0)
    assert percent == pytest.approx(20.0)
    short = trace(ERRORS[:4], FINES[:4])
    shifted = trace([e + 0.5 for e in ERRORS[:4]], FINES[:4])
    assert agreement.held_agreement(short, shifted, PRESET, lock_ps=-2.0)[0] == pytest.approx(25.0)
    with pytest.raises(AgreementError):
        agreement.agreement_pct(reference, reference, PRESET, lock_ps=-4.0)
    with pytest.raises(AgreementError):
        agreement.held_agreement(short, short, PRESET, lock_ps=-4.0)


# SHORT WINDOW

def test_short_window_ends_after_the_first_turn():
    reference = trace(ERRORS, FINES, lead=2)
    window = agreement.short_window(reference, PRESET)
    assert [u.fine for u in window] == [31, 31, 31, 32, 33, 34, 35, 36, 35]
    plateau = trace([0.0] * 8, [32, 33, 33, 33, 32, 31, 32, 33])
    assert [u.fine for u in agreement.short_window(plateau, PRESET)][-2:] == [33, 32]


def test_short_window_needs_a_move_and_a_turn():
    with pytest.raises(AgreementError):
        agreement.short_window(trace(ERRORS[:6], FINES[:6]), PRESET)
    with pytest.raises(AgreementError):
        agreement.short_window(trace([0.0] * 4, [31] * 4), PRESET)


# The bench's short run starts 2.5 codes above the fitted threshold, and the other two steps cover
# a threshold in the loop up to 0.4 codes away from it.
SHORT_STEPS = [-2.1, -2.5, -2.9]


@pytest.fixture(scope="module", params=SHORT_STEPS)
def short_run(request, model):
    line = line_for(request.param)
    run = model.run(line, 250.0, preset=PRESET, max_updates=40, allow_unlocked=True)
    return line, agreement.short_window(agreement.end_of_update(run.trace), PRESET)


def test_short_window_is_the_bench_window(short_run):
    _, reference = short_run
    move = agreement.first_move(reference, PRESET)
    assert reference[move].fine == PRESET[2] - 1
    assert 3 <= len(reference) - move + 1 <= 7


def test_short_nominal_model_agrees_with_itself(model, short_run):
    line, reference = short_run
    shifted = dict(line, t_fixed_ps=line["t_fixed_ps"] + 0.3)
    percent, count, _ = agreement.compare(model, shifted, 250.0, PRESET, reference,
                                          measure=agreement.held_agreement)
    assert percent < 1.0
    assert count == len(reference) - agreement.first_move(reference, PRESET) + 1


def test_short_window_sees_one_more_update_of_latency(model, short_run):
    line, reference = short_run
    percent, _, _ = agreement.compare(model, line, 250.0, PRESET, reference, extra_latency=1,
                                      measure=agreement.held_agreement)
    assert percent > 20


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_short_window_sees_a_fine_step_off_by_two(model, short_run, factor):
    line, reference = short_run
    off = dict(line, t_fine_ps=factor * line["t_fine_ps"])
    percent, _, _ = agreement.compare(model, off, 250.0, PRESET, reference,
                                      measure=agreement.held_agreement)
    assert percent > 20
