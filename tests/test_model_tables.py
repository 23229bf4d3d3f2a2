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
TABLES = ROOT / "tests" / "cases" / "line_tables"
UPDATE = re.compile(r"^update (\d+) .* band (\d) tap (\d+) fine (\d+) late ([01]) lock ([01]) "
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
    updates = [UPDATE.match(line) for line in result.stdout.splitlines() if line.startswith("update ")]
    assert all(updates), "unparsed update line"
    return result, [m.groups() for m in updates]


def table_delay(corner, band, tap, fine):
    coarse, fines = {}, {}
    for text in (TABLES / f"{corner}.txt").read_text().splitlines():
        fields = text.split("#")[0].split()
        if fields and fields[0] == "coarse":
            coarse[(int(fields[1]), int(fields[2]))] = float(fields[3])
        elif fields and fields[0] == "fine":
            fines[int(fields[1])] = float(fields[2])
    return coarse[(band, tap)] + fines[fine]


@pytest.mark.parametrize("corner, band, tap, fine", [("tt", 0, 7, 25), ("ss", 1, 2, 40), ("ff", 2, 9, 3)])
def test_table_delay_of_preset(model, corner, band, tap, fine):
    expected = table_delay(corner, band, tap, fine) - 250.0
    result, updates = run(model, f"+line_tables={TABLES / corner}.txt", "+preset=1", f"+preset_band={band}",
                          f"+preset_tap={tap}", f"+preset_fine={fine}", "+max_updates=12")
    held = [float(u[8]) for u in updates if u[1:4] == (str(band), str(tap), str(fine))]
    assert held, "preset codes never applied"
    assert any(abs(err - expected) < 0.01 for err in held), (held, expected)


def test_tables_lock(model):
    result, _ = run(model, f"+line_tables={TABLES / 'tt'}.txt", "+max_updates=400")
    assert result.returncode == 0
    assert "lock_time_us" in result.stdout


def good_table():
    lines = ["corner tt"]
    lines += [f"coarse {b} {t} {100 + 12 * t + 110 * b}" for b in range(4) for t in range(16)]
    lines += [f"fine {f} {0.6 * f:.3f}" for f in range(64)]
    return lines


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:-1],
    lambda lines: lines + ["coarse 0 0 100"],
    lambda lines: [t.replace("coarse 1 4 ", "coarse 1 x ") for t in lines],
    lambda lines: [t.replace("fine 7 ", "fine 7 4.2 extra ") for t in lines],
    lambda lines: [t.replace("fine 9 5.400", "fine 9 abc") for t in lines],
    lambda lines: lines[1:],
    lambda lines: lines + ["latency 1"],
    lambda lines: lines + ["delay 3"],
    None,
])
def test_garbled_tables_fail(model, tmp_path, garble):
    path = tmp_path / "tables.txt"
    if garble is not None:
        path.write_text("\n".join(garble(good_table())) + "\n")
    result, updates = run(model, f"+line_tables={path}", "+max_updates=30")
    assert result.returncode != 0
    assert not updates
    assert "lock_time_us" not in result.stdout


def test_good_table_with_latency_runs(model, tmp_path):
    path = tmp_path / "tables.txt"
    path.write_text("# comment\n" + "\n".join(good_table() + ["latency 4  # cycles"]) + "\n")
    result, updates = run(model, f"+line_tables={path}", "+max_updates=30")
    assert len(updates) == 30


def decisions(model, *args):
    _, updates = run(model, f"+line_tables={TABLES / 'tt'}.txt", "+max_updates=300", *args)
    return [u[4] for u in updates]


def test_noise_on_a_fixed_seed(model):
    quiet = decisions(model)
    assert decisions(model, "+noise_rms_ps=0") == quiet
    first = decisions(model, "+noise_rms_ps=2.0", "+noise_seed=3")
    assert decisions(model, "+noise_rms_ps=2.0", "+noise_seed=3") == first
    assert decisions(model, "+noise_rms_ps=2.0", "+noise_seed=4") != first
    assert first != quiet


@pytest.mark.parametrize("args", [["+noise_rms_ps=-1"], ["+latency_edges=0"], ["+band_blank_edges=-2"]])
def test_bad_settings_fail(model, args):
    result, _ = run(model, *args, "+max_updates=20")
    assert result.returncode != 0


@pytest.mark.parametrize("tap, moved", [(8, 3.0), (7, 0.0), (15, 3.0)])
def test_tap_step_moves_the_taps_above(model, tap, moved):
    expected = table_delay("tt", 0, tap, 25) + moved - 250.0
    result, updates = run(model, f"+line_tables={TABLES / 'tt'}.txt", "+tap_step=0,8,3.0", "+preset=1",
                          "+preset_band=0", f"+preset_tap={tap}", "+preset_fine=25", "+max_updates=12")
    held = [float(u[8]) for u in updates if u[1:4] == ("0", str(tap), "25")]
    assert held, "preset codes never applied"
    assert any(abs(err - expected) < 0.01 for err in held), (held, expected)


@pytest.mark.parametrize("args", [
    ("+tap_step=0,8,3.0",),
    (f"+line_tables={TABLES / 'tt'}.txt", "+tap_step=0,16,3.0"),
    (f"+line_tables={TABLES / 'tt'}.txt", "+tap_step=0,0,3.0"),
    (f"+line_tables={TABLES / 'tt'}.txt", "+tap_step=0,8"),
    (f"+line_tables={TABLES / 'tt'}.txt", "+tap_step=0,8,3.0ps"),
])
def test_tap_step_refused(model, args):
    result, _ = run(model, *args, "+max_updates=12")
    assert result.returncode != 0
    assert "tap step" in result.stderr + result.stdout or "tap_step" in result.stderr + result.stdout
