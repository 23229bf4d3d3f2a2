import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import line_tables as lt

DELAYS = """band 0 tap 0 fine 0 delay_ps 100.0
band 0 tap 8 fine 0 delay_ps 196.0
band 0 tap 15 fine 0 delay_ps 266.0
band 1 tap 15 fine 0 delay_ps 366.0
band 2 tap 15 fine 0 delay_ps 470.0
band 3 tap 15 fine 0 delay_ps 580.0
band 0 tap 0 fine 0 delay_ps 100.0
band 0 tap 0 fine 21 delay_ps 112.6
band 0 tap 0 fine 42 delay_ps 126.4
band 0 tap 0 fine 63 delay_ps 139.0
band 0 tap 7 fine 25 delay_ps 199.0
"""

LOG = """fit_t_fixed_ps = 100.0
fit_t_coarse_ps = 11.1
fit_t_segment_ps = 9.6
fit_t_fine_ps = 0.62
lock_time_us = 1.0
"""


@pytest.fixture
def sources(tmp_path):
    delays = tmp_path / "delays.txt"
    log = tmp_path / "command.log"
    delays.write_text(DELAYS)
    log.write_text(LOG)
    return delays, log


def test_known_tables(sources):
    tables = lt.build_tables(lt.read_delays(sources[0]), "tt")
    coarse, fine = tables["coarse"], tables["fine"]
    # taps 0 to 8 step 12 ps, taps 8 to 15 step 10 ps
    assert coarse[(0, 4)] == pytest.approx(148.0)
    assert coarse[(0, 12)] == pytest.approx(236.0)
    # each band carries band 0's profile plus its offset at tap 15
    assert coarse[(1, 0)] == pytest.approx(200.0)
    assert coarse[(2, 8)] == pytest.approx(400.0)
    assert coarse[(3, 15)] == pytest.approx(580.0)
    # fine codes over fine 0
    assert fine[0] == pytest.approx(0.0)
    assert fine[7] == pytest.approx(4.2)
    assert fine[35] == pytest.approx(12.6 + 13.8 * 14 / 21)
    assert fine[63] == pytest.approx(39.0)
    assert len(coarse) == 64 and len(fine) == 64


def test_tables_from_the_end_points(tmp_path):
    delays = tmp_path / "delays.txt"
    delays.write_text("".join(line + "\n" for line in DELAYS.splitlines()
                              if " tap 8 " not in line and " fine 21 " not in line and " fine 42 " not in line))
    tables = lt.build_tables(lt.read_delays(delays), "tt")
    assert tables["coarse"][(0, 6)] == pytest.approx(100.0 + 166.0 * 6 / 15)
    assert tables["coarse"][(2, 15)] == pytest.approx(470.0)
    assert tables["fine"][21] == pytest.approx(13.0)
    assert tables["fine"][63] == pytest.approx(39.0)


def test_round_trip(sources, tmp_path):
    out = tmp_path / "tt.txt"
    assert lt.main(["--corner", "tt", "--delays", str(sources[0]), "--log", str(sources[1]),
                    "--run", "test run", "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("# Interim table from the first-cut line's model bench at tt (test run)")
    tables = lt.read_tables(out)
    assert tables["corner"] == "tt"
    assert tables["coarse"][(1, 3)] == pytest.approx(236.0)
    assert tables["fine"][21] == pytest.approx(12.6)
    assert tables["latency"] is None


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("delay_ps 196.0", "delay_ps abc"),
    lambda text: text.replace("band 2 tap 15 fine 0 delay_ps 470.0\n", ""),
    lambda text: text.replace("band 0 tap 0 fine 63 delay_ps 139.0\n", ""),
    lambda text: text.replace("band 0 tap 15 fine 0 delay_ps 266.0\n", ""),
    lambda text: text + "band 0 tap 8 fine 0 delay_ps 197.0\n",
    lambda text: text.replace("delay_ps 366.0", "delay_ps -366.0"),
])
def test_garbled_delays_fail(tmp_path, garble):
    delays = tmp_path / "delays.txt"
    delays.write_text(garble(DELAYS))
    with pytest.raises(ValueError):
        lt.build_tables(lt.read_delays(delays), "tt")


def test_missing_fit_fails(sources, tmp_path):
    log = tmp_path / "short.log"
    log.write_text(LOG.replace("fit_t_fine_ps = 0.62\n", ""))
    with pytest.raises(ValueError):
        lt.read_fit(log)
    with pytest.raises(FileNotFoundError):
        lt.read_delays(tmp_path / "none.txt")


@pytest.mark.parametrize("garble", [
    lambda lines: [line for line in lines if line != "fine 40 24.0000"],
    lambda lines: [line for line in lines if not line.startswith("corner")],
    lambda lines: lines + ["coarse 0 0 1.0"],
    lambda lines: [line.replace("coarse 2 3", "coarse 2 x") for line in lines],
    lambda lines: lines + ["latency three"],
    lambda lines: [line.replace("fine 5 3.0000", "fine 5 nan") for line in lines],
])
def test_garbled_table_fails(tmp_path, garble):
    tables = {"corner": "tt", "coarse": {(b, t): 100.0 + 10 * t + 100 * b for b in range(4) for t in range(16)},
              "fine": {f: 0.6 * f for f in range(64)}, "latency": 3}
    good = tmp_path / "good.txt"
    lt.write_tables(good, tables)
    assert lt.read_tables(good)["latency"] == 3
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(garble(good.read_text().splitlines())) + "\n")
    with pytest.raises(ValueError):
        lt.read_tables(bad)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_tables_read(corner):
    tables = lt.read_tables(ROOT / "tests" / "cases" / "line_tables" / f"{corner}.txt")
    assert tables["corner"] == corner
    assert all(tables["coarse"][(0, t + 1)] > tables["coarse"][(0, t)] for t in range(15))
    assert all(tables["fine"][f + 1] > tables["fine"][f] for f in range(63))
