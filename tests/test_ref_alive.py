import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ref_alive

VDD = 0.7


def wave(levels, step=1e-12):
    """Piecewise-linear waveform from (time, level) corners."""
    time, values = [], []
    for (t0, v0), (t1, v1) in zip(levels, levels[1:]):
        n = max(1, round((t1 - t0) / step))
        for k in range(n):
            time.append(t0 + (t1 - t0) * k / n)
            values.append(v0 + (v1 - v0) * k / n)
    time.append(levels[-1][0])
    values.append(levels[-1][1])
    return time, values


# STIMULUS

def still(points):
    """Length and level of every stretch longer than 1 ns with no edge."""
    return [(b[0] - a[0], a[1]) for a, b in zip(points, points[1:]) if b[0] - a[0] > 1e-9]


def test_stop_low_holds_the_reference_low_for_the_gap():
    points, end = ref_alive.stop_and_restart(1 / 3e9, VDD, False)
    assert still(points) == [(pytest.approx(ref_alive.GAP, abs=1e-15), 0.0)]
    assert end > points[-1][0]


def test_stop_high_holds_the_reference_high_for_the_gap():
    points, _ = ref_alive.stop_and_restart(1 / 5e9, VDD, True)
    assert still(points) == [(pytest.approx(ref_alive.GAP, abs=1e-15), VDD)]


def test_bursts_toggle_at_the_set_period():
    points = ref_alive.burst(0.0, 200e-12, 3, VDD)
    rises = [a[0] for a, b in zip(points, points[1:]) if a[1] == 0.0 and b[1] == VDD]
    assert rises == pytest.approx([0.0, 200e-12, 400e-12])


# STOP AND RETURN

def test_stop_delay_known_answer():
    rises, falls = [0.1e-9, 40e-9], [22e-9]
    assert ref_alive.stop_delay(2e-9, 32e-9, rises, falls) == pytest.approx(20e-9)


def test_stop_delay_takes_the_first_fall_in_the_stop():
    rises, falls = [0.1e-9, 30e-9, 40e-9], [12e-9, 31e-9]
    assert ref_alive.stop_delay(2e-9, 32e-9, rises, falls) == pytest.approx(10e-9)


def test_stop_delay_fails_without_a_fall():
    with pytest.raises(ref_alive.BenchError):
        ref_alive.stop_delay(2e-9, 32e-9, [0.1e-9], [])


def test_stop_delay_fails_when_the_fall_comes_after_the_restart():
    with pytest.raises(ref_alive.BenchError):
        ref_alive.stop_delay(2e-9, 32e-9, [0.1e-9], [33e-9])


def test_stop_delay_fails_when_low_at_the_stop():
    with pytest.raises(ref_alive.BenchError):
        ref_alive.stop_delay(2e-9, 32e-9, [0.1e-9], [1e-9, 5e-9])


def test_return_delay_known_answer():
    rises, falls = [0.1e-9, 32.5e-9], [22e-9]
    assert ref_alive.return_delay(32e-9, rises, falls) == pytest.approx(0.5e-9)


def test_return_and_stop_are_not_swapped():
    rises, falls = [0.1e-9, 32.5e-9], [22e-9]
    assert ref_alive.stop_delay(2e-9, 32e-9, rises, falls) == pytest.approx(20e-9)
    assert ref_alive.return_delay(32e-9, rises, falls) == pytest.approx(0.5e-9)


def test_return_delay_fails_without_a_rise():
    with pytest.raises(ref_alive.BenchError):
        ref_alive.return_delay(32e-9, [0.1e-9], [22e-9])


def test_return_delay_fails_when_still_high():
    with pytest.raises(ref_alive.BenchError):
        ref_alive.return_delay(32e-9, [0.1e-9, 33e-9], [])


def test_drops_count_falls_outside_the_stop():
    rises, falls = [0.1e-9, 1.2e-9, 32.5e-9, 33.5e-9], [1e-9, 22e-9, 33e-9]
    assert ref_alive.drops(2e-9, 32e-9, rises, falls) == 2
    assert ref_alive.drops(2e-9, 32e-9, [0.1e-9, 32.5e-9], [22e-9]) == 0


def test_drops_ignore_the_power_up_fall():
    assert ref_alive.drops(2e-9, 32e-9, [0.1e-9, 32.5e-9], [0.05e-9, 22e-9]) == 0


def test_drops_fail_when_never_high():
    with pytest.raises(ref_alive.BenchError):
        ref_alive.drops(2e-9, 32e-9, [], [])


# EDGES AND THE STOP

def test_find_stop_from_waveform_edges():
    period = 1 / 3e9
    points, end = ref_alive.stop_and_restart(period, VDD, False)
    time, values = wave(points + [(end, 0.0)])
    last, first = ref_alive.find_stop(ref_alive.edges(time, values, VDD / 2))
    assert last == pytest.approx(ref_alive.FIRST_EDGE + 5.5 * period + ref_alive.EDGE / 2, abs=1e-13)
    assert first - last == pytest.approx(ref_alive.GAP + ref_alive.EDGE, abs=1e-13)


def test_find_stop_fails_without_a_stop():
    points = ref_alive.burst(0.0, 200e-12, 20, VDD)
    time, values = wave(points + [(5e-9, 0.0)])
    with pytest.raises(ref_alive.BenchError):
        ref_alive.find_stop(ref_alive.edges(time, values, VDD / 2))


def test_find_stop_fails_with_two_stops():
    edges = [0.0, 0.1e-9, 5e-9, 5.1e-9, 10e-9]
    with pytest.raises(ref_alive.BenchError):
        ref_alive.find_stop(edges)


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        ref_alive.edges([0.0, 1e-12, 2e-12], [0.0, float("nan"), VDD], VDD / 2)


# POWER

def test_power_known_answer():
    time = [0.0, 1e-9, 2e-9]
    current = [-10e-6, -10e-6, -10e-6]
    assert ref_alive.mean_power(time, current, VDD, 0.5e-9, 1.5e-9) == pytest.approx(7e-6)


def test_power_takes_the_window_only():
    time = [0.0, 1e-9, 1e-9 + 1e-15, 2e-9]
    current = [-10e-6, -10e-6, -30e-6, -30e-6]
    assert ref_alive.mean_power(time, current, VDD, 1.2e-9, 2e-9) == pytest.approx(21e-6, rel=1e-4)
    assert ref_alive.mean_power(time, current, VDD, 0.0, 1e-9) == pytest.approx(7e-6, rel=1e-4)


def test_power_fails_on_a_sourcing_leaf():
    with pytest.raises(ref_alive.BenchError):
        ref_alive.mean_power([0.0, 1e-9], [10e-6, 10e-6], VDD, 0.0, 1e-9)


def test_power_fails_outside_the_run():
    with pytest.raises(ref_alive.BenchError):
        ref_alive.mean_power([0.0, 1e-9], [-10e-6, -10e-6], VDD, 0.5e-9, 2e-9)


# WORST OF THE RUNS

def test_worst_picks_in_both_orders():
    assert ref_alive.worst([12e-9, 19e-9], min) == 12e-9
    assert ref_alive.worst([19e-9, 12e-9], min) == 12e-9
    assert ref_alive.worst([12e-9, 19e-9], max) == 19e-9
    assert ref_alive.worst([19e-9, 12e-9], max) == 19e-9


def test_worst_fails_without_runs():
    with pytest.raises(ref_alive.BenchError):
        ref_alive.worst([], min)


# TABLE AND NETLIST

def test_table_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 0 0 0.7 0\n1e-12 0 1e-12 0.7\n")
    with pytest.raises(ValueError):
        ref_alive.lm.read_table(str(path), 3)


def test_missing_cells_are_named():
    text = ".subckt rx in out vdd vss\n.ends\n.subckt tap_buf in out vdd vss\n.ends\n"
    assert ref_alive.missing_cells(text) == ["coarse_cell", "ref_alive"]
    full = "".join(f".subckt {cell} a b\n.ends\n" for cell in ref_alive.CELLS)
    assert ref_alive.missing_cells(full) == []


def test_bench_fails_without_its_environment(tmp_path):
    import subprocess
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ref_alive.py")],
                          env=env, cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing SIGNOFF_DIR" in done.stderr
