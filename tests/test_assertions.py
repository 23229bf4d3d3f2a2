import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import logic_failures  # noqa: E402

BENCH = ROOT / "tests" / "assert_tb.sv"
MUTANTS = ROOT / "tests" / "mutants"
MESSAGE = "micskew assertion:"

# mutant, scenario of tests/assert_tb.sv, the assertion's own words
CASES = [
    ("fine_wrap", "wrap", "code wrapped from tap 15 fine 63 to tap 15 fine 0"),
    ("tap_jump", "jump", "tap jumped from 10 to 12 while tracking"),
    ("band_in_tracking", "band", "band changed from 0 to 1 outside the search"),
    ("cal_fail_kept", "cal_fail", "lock asserted with cal_fail"),
    ("code_on_falling_edge", "upd", "while upd was high"),
]

# what each scenario must reach on the unchanged RTL, so that its assertion is exercised
REACHED = {
    "wrap": "limit 1",
    "jump": "hand-off 1",
    "band": "hand-off 1",
    "cal_fail": "cal_fail 1, lock 1",
    "upd": "lock 1",
}


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not on PATH, so the assertion tests cannot run"
    return found


def build(folder, patch=None):
    """A copy of rtl/ in folder, with the patch applied, compiled with the assertion bench."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    if patch is not None:
        applied = subprocess.run([tool("patch"), "-p1", "-F0", "-i", str(patch)], cwd=folder,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    image = folder / "assert_tb.vvp"
    sources = sorted(str(path) for path in (folder / "rtl").glob("*.sv"))
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", "assert_tb", "-o", str(image), *sources, str(BENCH)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return image


def run(image, scenario):
    done = subprocess.run([tool("vvp"), "-n", str(image), f"+scenario={scenario}"], capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    summary = [line for line in done.stdout.splitlines() if line.startswith(f"scenario {scenario}:")]
    assert len(summary) == 1, f"the {scenario} run did not finish:\n{done.stdout[-2000:]}"
    return done.stdout, summary[0]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return build(tmp_path_factory.mktemp("clean"))


@pytest.mark.parametrize("scenario", sorted(REACHED))
def test_unchanged_rtl_fires_no_assertion(clean, scenario):
    output, summary = run(clean, scenario)
    assert MESSAGE not in output
    assert REACHED[scenario] in summary, summary


@pytest.mark.parametrize("mutant, scenario, words", CASES)
def test_mutant_fires_its_assertion(tmp_path, mutant, scenario, words):
    patch = MUTANTS / f"{mutant}.patch"
    assert patch.read_text().startswith("Deliberate test bug:")
    output, _ = run(build(tmp_path, patch), scenario)
    fired = [line for line in output.splitlines() if MESSAGE in line]
    assert fired, f"{mutant}: no assertion fired"
    assert any(words in line for line in fired), f"{mutant}: fired {fired[:3]}"
    assert all(line.startswith("ERROR: ") for line in fired)


def test_every_mutant_is_tested():
    assert sorted(path.stem for path in MUTANTS.glob("*.patch")) == sorted(case[0] for case in CASES)


# FAILURE COUNT OF THE LOGIC BENCH

def test_fired_assertions_add_to_the_failures():
    text = ("check failed: case: x\nERROR: rtl/a.sv:1: micskew assertion: one\n       Time: 1\n"
            "ERROR: rtl/a.sv:2: micskew assertion: two\nfailures = 1\ncal_fail_flagged = 1\n")
    lines = logic_failures.counted(text).splitlines()
    assert "failures = 3" in lines
    assert "check failed: RTL assertions: 2 fired" in lines
    assert lines[-1] == "cal_fail_flagged = 1"


def test_a_quiet_bench_keeps_its_failures():
    text = "failures = 0\ncal_fail_flagged = 1\n"
    assert logic_failures.counted(text) == text


@pytest.mark.parametrize("text", ["", "cal_fail_flagged = 1\n", "failures = many\n", "failures = 1\nfailures = 2\n"])
def test_missing_or_garbled_failures_line_fails(text):
    with pytest.raises(logic_failures.BenchOutputError):
        logic_failures.counted(text)


# EQUIVALENCE SCRIPT

def test_equivalence_needs_a_readable_reference(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "logic_equiv.py"), "nosuchcommit", "--work", str(tmp_path)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no rtl/micskew_logic.sv at nosuchcommit" in done.stderr
