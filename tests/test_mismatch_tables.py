import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import line_tables as lt
import mismatch_tables as mt

NOMINAL = ROOT / "tests" / "cases" / "line_tables" / "tt.txt"
STEPS_1 = [10.0 + 0.1 * i for i in range(15)]
STEPS_2 = [11.0] * 7 + [9.0] * 8


def seed_line(seed, steps):
    return f"seed {seed}: steps {', '.join(f'{step:.2f}' for step in steps)} ps, duty 49.80%\n"


LOG = ("line mismatch at tt\n" + seed_line(1, STEPS_1) + seed_line(2, STEPS_2)
       + "lock codes band 0 tap 8 fine 30, 2 seeds\nhandoff_sigma_ps = 0.5\n")


@pytest.fixture
def log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    return path


def test_known_tables(log, tmp_path):
    out = tmp_path / "tables"
    assert mt.main(["--corner", "tt", "--nominal", str(NOMINAL), "--log", str(log), "--run", "test run",
                    "--out-dir", str(out)]) == 0
    nominal = lt.read_tables(NOMINAL)
    first = lt.read_tables(out / "tt_seed1.txt")
    second = lt.read_tables(out / "tt_seed2.txt")
    # tap t lies the first t steps above its band's tap 0
    assert first["coarse"][(0, 0)] == pytest.approx(nominal["coarse"][(0, 0)])
    assert first["coarse"][(0, 3)] - first["coarse"][(0, 0)] == pytest.approx(30.3, abs=1e-3)
    assert first["coarse"][(2, 15)] - nominal["coarse"][(2, 0)] == pytest.approx(160.5, abs=1e-3)
    assert second["coarse"][(1, 9)] - nominal["coarse"][(1, 0)] == pytest.approx(95.0, abs=1e-3)
    assert second["coarse"][(3, 8)] - second["coarse"][(3, 7)] == pytest.approx(9.0, abs=1e-3)
    assert first["fine"] == pytest.approx(nominal["fine"])
    assert lt.read_tables(out / "tt_nominal.txt")["coarse"] == pytest.approx(nominal["coarse"])
    text = (out / "tt_seed2.txt").read_text()
    assert "Generated file" in text and "mismatch seed 2" in text and "test run" in text


@pytest.mark.parametrize("bad", [
    seed_line(1, STEPS_1[:14]),                               # a step short
    seed_line(1, STEPS_1).replace("10.30", "10.3O"),          # not a number
    seed_line(1, STEPS_1).replace("10.30", "-10.30"),         # negative step
    seed_line(1, STEPS_1).replace("steps", "step"),           # unparsed
    seed_line(1, STEPS_1) + seed_line(1, STEPS_2),            # seed twice
])
def test_garbled_log_fails(bad, tmp_path):
    path = tmp_path / "command.log"
    path.write_text(bad + seed_line(2, STEPS_2) + "lock codes band 0 tap 8 fine 30, 2 seeds\n")
    with pytest.raises(ValueError):
        mt.read_steps(path)


def test_unfinished_or_empty_log_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(seed_line(1, STEPS_1))
    with pytest.raises(ValueError):
        mt.read_steps(path)
    path.write_text(seed_line(1, STEPS_1) + "lock codes band 0 tap 8 fine 30, 10 seeds\n")
    with pytest.raises(ValueError):
        mt.read_steps(path)
    path.write_text("lock codes band 0 tap 8 fine 30, 0 seeds\n")
    with pytest.raises(ValueError):
        mt.read_steps(path)


def test_missing_input_fails(log, tmp_path):
    with pytest.raises(FileNotFoundError):
        mt.read_steps(tmp_path / "none.log")
    with pytest.raises(FileNotFoundError):
        mt.main(["--corner", "tt", "--nominal", str(tmp_path / "none.txt"), "--log", str(log), "--run", "x",
                 "--out-dir", str(tmp_path / "out")])


def test_corner_must_match(log, tmp_path):
    with pytest.raises(ValueError):
        mt.main(["--corner", "ss", "--nominal", str(NOMINAL), "--log", str(log), "--run", "x",
                 "--out-dir", str(tmp_path / "out")])


def test_committed_tables_parse():
    paths = sorted((ROOT / "tests" / "cases" / "mismatch_tables").glob("*.txt"))
    assert len(paths) == 22
    for path in paths:
        tables = lt.read_tables(path)
        assert path.name.startswith(tables["corner"] + "_")
        assert path.read_text().startswith("# Generated file")
