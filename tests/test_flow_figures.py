import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def run(capsys, **paths):
    inputs = {
        "route-log": CASES / "flow_route.log",
        "slow": CASES / "flow_sta_slow.rpt",
        "fast": CASES / "flow_sta_fast.rpt",
        "typical": CASES / "flow_sta_typical.rpt",
    }
    inputs.update({name.replace("_", "-"): path for name, path in paths.items()})
    arguments = [item for name, path in inputs.items() for item in (f"--{name}", str(path))]
    code = figures.main(arguments)
    return code, capsys.readouterr()


def printed(out):
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# KNOWN ANSWER
def test_known_report(capsys):
    code, captured = run(capsys)
    assert code == 0
    assert printed(captured.out) == {
        "setup_slack_ps": 812.3,
        "hold_slack_ps": 12.7,
        "route_violations": 3,
        "power_mw": 0.1234,
    }


def test_worst_corner_in_both_orders(capsys):
    code, captured = run(capsys, slow=CASES / "flow_sta_fast.rpt", fast=CASES / "flow_sta_slow.rpt")
    assert code == 0
    values = printed(captured.out)
    assert values["setup_slack_ps"] == 812.3
    assert values["hold_slack_ps"] == 12.7


def test_typical_corner_is_not_timed(tmp_path, capsys):
    typical = (CASES / "flow_sta_typical.rpt").read_text().replace("worst slack min 30.00", "worst slack min -500.00")
    (tmp_path / "typical.rpt").write_text(typical)
    code, captured = run(capsys, typical=tmp_path / "typical.rpt")
    assert code == 0
    assert printed(captured.out)["hold_slack_ps"] == 12.7


def test_negative_slack_keeps_its_sign(tmp_path):
    text = (CASES / "flow_sta_slow.rpt").read_text().replace("worst slack min 45.10", "worst slack min -23.50")
    assert figures.worst_slack(figures.section(text, "hold"), "min") == -23.5


def test_last_router_iteration_counts():
    text = (CASES / "flow_route.log").read_text()
    assert figures.route_violations(text) == 3
    clean = text.replace("Number of violations = 3.", "Number of violations = 0.")
    assert figures.route_violations(clean) == 0


# MISSING AND GARBLED INPUT
def test_missing_report_fails(tmp_path, capsys):
    code, captured = run(capsys, fast=tmp_path / "absent.rpt")
    assert code == 1
    assert captured.out == ""


@pytest.mark.parametrize("old, new", [
    ("worst slack min 12.70", "worst slack min INF"),
    ("worst slack min 12.70", "worst slack min 12,70"),
    ("worst slack min 12.70", ""),
    ("worst slack min 12.70", "worst slack max 12.70"),
    ("== hold", "== hold times"),
    ("worst slack max 1500.20", "worst slack max 1500.20\nworst slack max 900.00"),
    ("== setup check\n", "== setup check\nWarning: There is 1 unconstrained endpoint.\n  upd\n"),
    ("== setup check\n", ""),
])
def test_garbled_timing_fails(tmp_path, capsys, old, new):
    text = (CASES / "flow_sta_fast.rpt").read_text()
    assert old in text
    (tmp_path / "fast.rpt").write_text(text.replace(old, new))
    code, captured = run(capsys, fast=tmp_path / "fast.rpt")
    assert code == 1
    assert captured.out == ""


@pytest.mark.parametrize("old, new", [
    ("1.234000e-04 100.0%", "1.234000e-03 100.0%"),
    ("Total                  9.600000e-05", "Total                  9.6e-05x"),
    ("Total ", "Sum "),
    ("== power", "== energy"),
])
def test_garbled_power_fails(tmp_path, capsys, old, new):
    text = (CASES / "flow_sta_typical.rpt").read_text()
    assert old in text
    (tmp_path / "typical.rpt").write_text(text.replace(old, new))
    code, captured = run(capsys, typical=tmp_path / "typical.rpt")
    assert code == 1
    assert captured.out == ""


@pytest.mark.parametrize("old, new", [
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    ("Number of violations", "Violations"),
])
def test_garbled_route_log_fails(tmp_path, capsys, old, new):
    text = (CASES / "flow_route.log").read_text()
    (tmp_path / "route.log").write_text(text.replace(old, new))
    code, captured = run(capsys, route_log=tmp_path / "route.log")
    assert code == 1
    assert captured.out == ""


# CLOCK-TREE GATE
def gate(capsys, path):
    code = figures.main(["gate", "--slow", str(path)])
    return code, capsys.readouterr()


def test_gate_passes_positive_slack(capsys):
    code, captured = gate(capsys, CASES / "flow_sta_slow.rpt")
    assert code == 0
    assert captured.out == ""
    assert "812.3 ps" in captured.err


@pytest.mark.parametrize("slack, code, out", [
    ("-0.50", 3, "setup_slack_ps = -0.5\n"),
    ("0.00", 0, ""),
    ("-812.34", 3, "setup_slack_ps = -812.3\n"),
])
def test_gate_stops_on_negative_slack(tmp_path, capsys, slack, code, out):
    text = (CASES / "flow_sta_slow.rpt").read_text().replace("worst slack max 812.34", f"worst slack max {slack}")
    (tmp_path / "slow.rpt").write_text(text)
    result, captured = gate(capsys, tmp_path / "slow.rpt")
    assert result == code
    assert captured.out == out


def test_gate_reads_setup_not_hold(tmp_path, capsys):
    text = (CASES / "flow_sta_slow.rpt").read_text().replace("worst slack min 45.10", "worst slack min -45.10")
    (tmp_path / "slow.rpt").write_text(text)
    assert gate(capsys, tmp_path / "slow.rpt")[0] == 0


@pytest.mark.parametrize("old, new", [
    ("worst slack max 812.34", "worst slack max INF"),
    ("worst slack max 812.34", ""),
    ("== setup check\n", ""),
    ("== setup check\n", "== setup check\nWarning: There is 1 unconstrained endpoint.\n  upd\n"),
])
def test_gate_fails_on_garbled_report(tmp_path, capsys, old, new):
    text = (CASES / "flow_sta_slow.rpt").read_text()
    assert old in text
    (tmp_path / "slow.rpt").write_text(text.replace(old, new))
    assert gate(capsys, tmp_path / "slow.rpt")[0] == 1


def test_gate_fails_on_missing_report(tmp_path, capsys):
    assert gate(capsys, tmp_path / "absent.rpt")[0] == 1
