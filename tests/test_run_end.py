import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loopdeck  # noqa: E402

EXTRA = 2


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    out = tmp_path_factory.mktemp("run_end") / "run_end.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "run_end_tb", "-o", str(out),
                    str(ROOT / "tb" / "cosim" / "run_end.sv"),
                    str(ROOT / "tests" / "cases" / "run_end" / "run_end_tb.sv")],
                   check=True, capture_output=True, text=True)
    return out


def done_update(image, tmp_path, updates, short_form=False):
    (tmp_path / "trace.txt").write_text("".join(f"{lock} {fine}\n" for lock, fine in updates))
    run = subprocess.run(["vvp", "-n", str(image)] + (["+short_form"] if short_form else []),
                         cwd=tmp_path, check=True, capture_output=True, text=True)
    word = [line for line in run.stdout.splitlines() if line.startswith("done ")][-1].split()[1]
    return None if word == "none" else int(word)


def trace_of(updates):
    return [loopdeck.Update(index=i, t_ns=4.0 * i, band=0, tap=3, fine=fine, late=0, lock=lock,
                            lol=0) for i, (lock, fine) in enumerate(updates)]


def bench_done(updates):
    """First update at which the bench's own reading holds a whole locked dither cycle, plus EXTRA."""
    for end in range(1, len(updates) + 1):
        trace = trace_of(updates[:end])
        held = loopdeck.lock_held(trace)
        if held is not None and loopdeck.dither_window(trace, held) is not None:
            return end - 1 + EXTRA
    return None


APPROACH = [(0, 30), (0, 30), (0, 29), (0, 28), (0, 27), (0, 26), (0, 25), (0, 24), (0, 25),
            (0, 26), (0, 25)]


def test_known_answer(image, tmp_path):
    # Lock from update 11; troughs at 11 and 13 (fine 25), the second seen at update 14.
    updates = APPROACH + [(1, 25), (1, 26), (1, 25), (1, 26), (1, 25), (1, 25), (1, 26), (1, 26),
                          (1, 25), (1, 25)]
    assert done_update(image, tmp_path, updates) == 16
    assert bench_done(updates) == 16


def test_turns_before_lock_do_not_count(image, tmp_path):
    # The turns at updates 7 and 9 come before lock; the troughs after it are 15 and 19.
    updates = APPROACH + [(1, 25), (1, 25), (1, 25), (1, 24), (1, 24), (1, 25), (1, 25), (1, 24),
                          (1, 24), (1, 25), (1, 25), (1, 25)]
    assert done_update(image, tmp_path, updates) == bench_done(updates) == 22


def test_lock_dropped_restarts(image, tmp_path):
    updates = APPROACH + [(1, 25), (1, 26), (0, 27), (0, 28), (0, 27), (1, 26), (1, 27), (1, 26),
                          (1, 27), (1, 26), (1, 26), (1, 26)]
    assert done_update(image, tmp_path, updates) == bench_done(updates) == 21


def test_no_lock_never_done(image, tmp_path):
    updates = [(0, 20 + (i % 4)) for i in range(40)]
    assert done_update(image, tmp_path, updates) is None
    assert bench_done(updates) is None


def test_garbled_trace_gives_no_done(image, tmp_path):
    # An unread line ends the file early, so no whole cycle is seen.
    updates = APPROACH + [(1, 25), (1, 26)]
    (tmp_path / "trace.txt").write_text("".join(f"{a} {b}\n" for a, b in updates) + "x y\n1 25\n1 26\n1 25\n")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, check=True, capture_output=True,
                         text=True)
    assert "done none" in run.stdout


# SHORT FORM

def short_done(fines):
    """Update at which the bench's own reading of a short run has the update after its first
    turn whole, which is one update after that update."""
    trace = trace_of([(0, fine) for fine in fines])
    turn = loopdeck.first_turn(trace)
    return None if turn is None else turn + 2


@pytest.mark.parametrize("fines, answer", [
    ([30, 30, 29, 28, 27, 26, 27, 28], 7),
    ([30, 30, 30, 31, 32, 33, 33, 33, 32, 31], 9),
    ([30, 29, 28, 28, 28, 29, 29, 30], 6),
])
def test_short_form_stops_one_update_after_the_turn(image, tmp_path, fines, answer):
    updates = [(0, fine) for fine in fines]
    assert done_update(image, tmp_path, updates, short_form=True) == answer
    assert short_done(fines) == answer


def test_short_form_ignores_lock_and_needs_a_turn(image, tmp_path):
    fines = [30, 29, 28, 27, 26, 25, 24, 23]
    assert done_update(image, tmp_path, [(1, fine) for fine in fines], short_form=True) is None
    assert short_done(fines) is None
    assert done_update(image, tmp_path, [(0, 30)] * 12, short_form=True) is None
