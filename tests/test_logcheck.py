import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import logcheck  # noqa: E402
import line  # noqa: E402
import loop  # noqa: E402
import loopdeck  # noqa: E402
import settledeck  # noqa: E402
import supply  # noqa: E402

CASES = ROOT / "tests" / "cases"
PASSING = (CASES / "logcheck_settle_pass.log").read_text()


def with_line(line):
    """The passing settling log with one line added before its last."""
    lines = PASSING.splitlines()
    return "\n".join(lines[:-1] + [line, lines[-1]]) + "\n"


# PASSING LOG

def test_passing_settling_log_passes(tmp_path):
    assert logcheck.failure(PASSING) is None
    assert logcheck.failure(PASSING, settledeck.COSIM_FAILURES) is None
    logcheck.check(CASES / "logcheck_settle_pass.log")


def test_deck_title_is_not_read():
    text = PASSING.replace("Circuit: * micskew settling run,", "Circuit: * micskew phase error run,")
    assert logcheck.failure(text) is None


# FAILURES IN ANY CASE

@pytest.mark.parametrize("line", [
    "FATAL: tb/cosim/loop_cosim.sv:89: lclk rose at 2950 ps, inside the wrapper's boot edges",
    "ERROR: tb/cosim/settle_line.sv:54: garbled or repeated record",
    "Error: no such vector v(lclk)",
    "error: unknown subckt: xdll",
    "ERROR: fatal error in ngspice, exit(1)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22",
    "doAnalyses: iteration limit reached",
    "run simulation(s) aborted",
    "Warning: singular matrix:  check node xdll.xline.n5",
    "Icarus shim failed to load VVP library",
])
def test_failure_lines_fail(line, tmp_path):
    text = with_line(line)
    assert logcheck.failure(text) == line
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(logcheck.LogError, match="run.log"):
        logcheck.check(path)


def test_cosim_notes_fail_where_asked():
    text = with_line("WARNING: client simulator requested output in the past: 1.2e-08 < 1.3e-08")
    assert logcheck.failure(text) is None
    assert "in the past" in logcheck.failure(text, settledeck.COSIM_FAILURES)


def test_first_failing_line_is_named():
    text = with_line("ERROR: first") + "FATAL: second\n"
    assert logcheck.failure(text) == "ERROR: first"


# MISSING OR EMPTY LOG

def test_missing_log_fails(tmp_path):
    with pytest.raises(logcheck.LogError, match="no log"):
        logcheck.check(tmp_path / "none.log")


def test_empty_log_fails(tmp_path):
    (tmp_path / "empty.log").write_text("\n\n")
    with pytest.raises(logcheck.LogError, match="empty"):
        logcheck.check(tmp_path / "empty.log")


# BENCHES

FATAL_DECK = """* divider with a boot guard message
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
echo "FATAL: lclk rose inside the boot edges"
.endc
.end
"""


def test_loop_bench_run_fails_on_fatal(tmp_path):
    (tmp_path / "boot.sp").write_text(FATAL_DECK)
    with pytest.raises(loop.BenchError, match="FATAL"):
        loop.run_ngspice(tmp_path, "boot")


def test_loop_deck_run_fails_on_fatal(tmp_path):
    (tmp_path / "boot.sp").write_text(FATAL_DECK)
    with pytest.raises(loopdeck.LoopError, match="FATAL"):
        loopdeck.run_ngspice(tmp_path, "boot")
    (tmp_path / "good.sp").write_text(FATAL_DECK.replace('echo "FATAL: lclk rose inside the boot edges"\n', ""))
    assert loopdeck.run_ngspice(tmp_path, "good") >= 0


def test_line_bench_run_fails_on_fatal(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(line.BenchError, match="FATAL"):
        line.simulate(env, "boot", FATAL_DECK, 0.0)


def test_supply_bench_log_fails_on_upper_case():
    supply.check_log(PASSING)
    for line in ("ERROR: no such vector", "FATAL: stop"):
        with pytest.raises(supply.BenchError):
            supply.check_log(with_line(line))
    with pytest.raises(supply.BenchError):
        supply.check_log("")
