import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loop_verdict  # noqa: E402

CASES = ROOT / "tests" / "cases" / "loop_whole"
CONFIG = ROOT / "signoff" / "micskew.toml"


def run(name, corner, config=CONFIG):
    return loop_verdict.verdict(CASES / name, corner, config)


# ROWS

def test_rows_at_each_corner():
    names = {corner: [row["name"] for row in loop_verdict.corner_rows(CONFIG, corner)]
             for corner in ("tt", "ss", "ff")}
    assert names["tt"] == ["lock_typical", "lock_corners", "static_phase_error", "model_agreement",
                           "power_locked", "locked_dither", "alternate_edge"]
    assert names["ss"] == names["ff"] == ["lock_corners", "static_phase_error", "model_agreement",
                                          "locked_dither", "alternate_edge"]


def test_unknown_corner_fails():
    line, passed = run("ff_pass.figures", "nokit")
    assert not passed and "corner nokit" in line


# VERDICTS

def test_every_limit_met_passes():
    line, passed = run("ff_pass.figures", "ff")
    assert passed
    assert line.startswith("ff verdict: PASS; signoff sim exit 0; ")
    assert "model_agreement: agreement_pct = 5.65 <= 20 met" in line
    assert "lock_corners: locked = 1 >= 1 met" in line
    assert "power_locked" not in line


def test_a_miss_fails_and_names_its_row():
    line, passed = run("tt_miss.figures", "tt")
    assert not passed
    assert line.startswith("tt verdict: FAIL (model_agreement); ")
    assert "agreement_pct = 105.2 <= 20 missed" in line
    assert "locked_dither: dither_codes = 2 <= 2 met" in line


@pytest.mark.parametrize("figure, value, row", [("locked", "0", "lock_typical, lock_corners"),
                                                ("power_mw", "1.3", "power_locked"),
                                                ("phase_error_ps", "3.01", "static_phase_error")])
def test_min_and_max_rows_both_ways(tmp_path, figure, value, row):
    text = (CASES / "tt_miss.figures").read_text().replace("105.2", "19.9")
    (tmp_path / "tt.figures").write_text(text)
    assert loop_verdict.verdict(tmp_path / "tt.figures", "tt", CONFIG)[1]
    changed = "\n".join(f"{figure} = {value}" if line.startswith(f"{figure} = ") else line
                        for line in text.splitlines())
    (tmp_path / "tt.figures").write_text(changed + "\n")
    line, passed = loop_verdict.verdict(tmp_path / "tt.figures", "tt", CONFIG)
    assert not passed and f"FAIL ({row})" in line


def test_missing_figure_fails():
    line, passed = run("ff_missing.figures", "ff")
    assert not passed
    assert "FAIL (static_phase_error)" in line and "phase_error_ps missing" in line


def test_garbled_figure_fails():
    line, passed = run("ff_garbled.figures", "ff")
    assert not passed and "unparsed line 'power_mw = 0.49.12'" in line


@pytest.mark.parametrize("change", [("phase_error_ps = 0.584", "phase_error_ps = nan"),
                                    ("phase_error_ps = 0.584", "phase_error_ps 0.584"),
                                    ("# ff, signoff sim exit 0", "# ff, signoff sim exit x"),
                                    ("# ff, signoff sim exit 0", "# tt, signoff sim exit 0"),
                                    ("# ff, signoff sim exit 0\n", "")])
def test_unparsed_lines_fail(tmp_path, change):
    text = (CASES / "ff_pass.figures").read_text().replace(*change)
    (tmp_path / "ff.figures").write_text(text)
    line, passed = loop_verdict.verdict(tmp_path / "ff.figures", "ff", CONFIG)
    assert not passed and line.startswith("ff verdict: FAIL, ")


def test_failed_signoff_sim_fails(tmp_path):
    text = (CASES / "ff_pass.figures").read_text().replace("signoff sim exit 0", "signoff sim exit 1")
    (tmp_path / "ff.figures").write_text(text)
    line, passed = loop_verdict.verdict(tmp_path / "ff.figures", "ff", CONFIG)
    assert not passed and line.startswith("ff verdict: FAIL (signoff sim exit 1); ")


def test_missing_figures_file_fails(tmp_path):
    line, passed = loop_verdict.verdict(tmp_path / "ss.figures", "ss", CONFIG)
    assert not passed and "no figures file" in line


def test_stretch_rows_are_printed_and_do_not_fail():
    line, passed = run("tt_miss.figures", "tt", CASES / "stretch.toml")
    assert passed
    assert "phase_goal (stretch): phase_error_ps = 0.686 <= 0.5 missed" in line
    assert "jitter_goal (stretch): jitter_ps missing" in line
    assert "low_supply_power" not in line and "line_span" not in line


# COMMAND

def test_exit_code_and_one_line():
    good = subprocess.run([sys.executable, str(ROOT / "tools" / "loop_verdict.py"), "--corner", "ff",
                           str(CASES / "ff_pass.figures")], capture_output=True, text=True)
    bad = subprocess.run([sys.executable, str(ROOT / "tools" / "loop_verdict.py"), "--corner", "tt",
                          str(CASES / "tt_miss.figures")], capture_output=True, text=True)
    assert good.returncode == 0 and bad.returncode == 1
    assert len(good.stdout.splitlines()) == 1 and len(bad.stdout.splitlines()) == 1


# MAKE TARGETS

def make_loop_whole(tmp_path, target, cases, sim_exit=0):
    folder = tmp_path / "sim_cases"
    folder.mkdir(exist_ok=True)
    for corner, name in cases.items():
        (folder / f"{corner}.log").write_text((CASES / name).read_text())
    # A make above this one (make test) would pass its flags down through the environment.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment.update(FAKE_SIM_CASES=str(folder), FAKE_SIM_EXIT=str(sim_exit))
    return subprocess.run(["make", "--no-print-directory", "-o", "netlists", "-o", "cosim",
                           f"LOOP_WHOLE_OUT={tmp_path / 'out'}",
                           f"LOOP_WHOLE_SIM=bash {CASES / 'fake_sim.sh'}", "LOOP_WHOLE_POLL=0", target],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_corner_target_ends_with_its_verdict(tmp_path):
    good = make_loop_whole(tmp_path, "loop-whole-ff", {"ff": "ff_pass.figures"})
    assert good.returncode == 0
    assert good.stdout.splitlines()[-1].startswith("ff verdict: PASS; ")
    bad = make_loop_whole(tmp_path, "loop-whole-tt", {"tt": "tt_miss.figures"})
    assert bad.returncode != 0
    assert bad.stdout.splitlines()[-1].startswith("tt verdict: FAIL (model_agreement); ")


def test_corner_target_fails_when_signoff_sim_fails(tmp_path):
    done = make_loop_whole(tmp_path, "loop-whole-ff", {"ff": "ff_pass.figures"}, sim_exit=1)
    assert done.returncode != 0
    assert done.stdout.splitlines()[-1].startswith("ff verdict: FAIL (signoff sim exit 1); ")


def test_all_corners_run_and_one_miss_fails_the_whole(tmp_path):
    cases = {"tt": "tt_miss.figures", "ss": "ff_pass.figures", "ff": "ff_pass.figures"}
    done = make_loop_whole(tmp_path, "loop-whole", cases)
    assert done.returncode != 0
    verdicts = [line.split(";")[0] for line in done.stdout.splitlines() if " verdict: " in line]
    assert verdicts == ["tt verdict: FAIL (model_agreement)", "ss verdict: PASS", "ff verdict: PASS"]
    assert (tmp_path / "out" / "figures.txt").read_text().count(" verdict: ") == 3
    cases["tt"] = "ff_pass.figures"
    assert make_loop_whole(tmp_path, "loop-whole", cases).returncode == 0
