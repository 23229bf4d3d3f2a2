import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [
    str(ROOT / "model" / name)
    for name in ("micskew_line.sv", "micskew_sampler.sv", "micskew_div16.sv",
                 "micskew_loop.sv", "model_top.sv")
]
UPDATE = re.compile(
    r"^update (\d+) t_ns (\S+) band (\d) tap (\d+) fine (\d+) late ([01]) lock ([01]) "
    r"lol ([01]) cal_fail ([01]) err_ps (\S+)$")


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "model_top.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_top", "-o", str(image), *SOURCES],
                   check=True, capture_output=True, text=True)
    return image


def run(model, *args):
    result = subprocess.run(["vvp", "-n", str(model), *args], capture_output=True, text=True,
                            timeout=120)
    updates = [UPDATE.match(line) for line in result.stdout.splitlines()
               if line.startswith("update ")]
    assert all(updates), "unparsed update line"
    return result, [m.groups() for m in updates]


@pytest.mark.parametrize("period, expected", [(250.0, -6.0), (240.0, 4.0)])
def test_error_of_preset_codes(model, period, expected):
    # band 0 tap 10 fine 30 is 100 + 120 + 24 = 244 ps
    result, updates = run(model, f"+period_ps={period}", "+preset=1", "+preset_tap=10",
                          "+preset_fine=30", "+max_updates=40")
    held = [float(u[9]) for u in updates if u[2:5] == ("0", "10", "30")]
    assert held, "preset codes never applied"
    assert any(abs(err - expected) < 0.01 for err in held)


def test_lock_time_matches_update_log(model):
    result, updates = run(model, "+period_ps=250", "+max_updates=300")
    assert result.returncode == 0
    lock_time = float(re.search(r"^lock_time_us = (\S+)$", result.stdout, re.M).group(1))
    first = next(u for u in updates if u[6] == "1")
    reset_ns = 3 * 0.25
    assert lock_time * 1000.0 == pytest.approx(float(first[1]) - reset_ns, abs=0.003)
    assert 0.2 < lock_time < 2.0


def test_line_too_short_never_locks(model):
    result, updates = run(model, "+period_ps=333.33", "+t_fixed_ps=70", "+t_coarse_ps=4",
                          "+t_fine_ps=0.27", "+max_updates=400")
    assert result.returncode != 0
    assert "lock_time_us" not in result.stdout
    assert updates[-1][8] == "1"
    assert all(u[6] == "0" for u in updates)


@pytest.mark.parametrize("content", [None, "0\n12\n24\n", "0\nabc\n" + "1\n" * 60])
def test_bad_table_fails(model, tmp_path, content):
    table = tmp_path / "fine.txt"
    if content is not None:
        table.write_text(content)
    result, _ = run(model, f"+fine_table={table}", "+max_updates=50")
    assert result.returncode != 0
    assert "lock_time_us" not in result.stdout


def preset_run(model, *extra):
    # band 0 tap 10 fine 30 is 6 ps early at 250 ps, and the lock point lies at tap 10 fine 37.5
    result, updates = run(model, "+period_ps=250", "+preset=1", "+preset_tap=10", "+preset_fine=30",
                          "+max_updates=200", *extra)
    assert result.returncode == 0
    start = next(i for i, u in enumerate(updates) if u[3] == "10")
    lock = next(i for i, u in enumerate(updates) if u[6] == "1")
    return updates[start:lock + 1], lock - start


def test_preset_with_k_locks_without_calibration(model):
    held, lock_after = preset_run(model, "+preset_k=15")
    assert all(u[2:4] == ("0", "10") for u in held)
    assert lock_after <= 25


@pytest.mark.parametrize("extra", [(), ("+preset_k=5",), ("+preset_k=41",)])
def test_preset_without_usable_k_calibrates(model, extra):
    held, lock_after = preset_run(model, *extra)
    assert any(u[3] != "10" for u in held), "no calibration tap move before lock"
    assert lock_after > 50


@pytest.mark.parametrize("value", ["abc", "64", "-1", "15x", ""])
def test_bad_preset_k_fails(model, value):
    result, _ = run(model, "+preset=1", f"+preset_k={value}", "+max_updates=50")
    assert result.returncode != 0
    assert "lock_time_us" not in result.stdout
