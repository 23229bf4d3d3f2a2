import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def sections(text):
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise ReportError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(text, name):
    found = sections(text)
    if name not in found:
        raise ReportError(f"no section {name}")
    return found[name]


def worst_slack(text, side):
    values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"expected one worst slack {side} line, found {len(values)}")
    # OpenSTA prints INF when no path was timed.
    if not re.fullmatch(NUMBER, values[0]):
        raise ReportError(f"worst slack is not a number: {values[0]}")
    return float(values[0])


def total_power_w(text):
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise ReportError(f"expected one Total row in the power report, found {len(rows)}")
    fields = rows[0][1:5]
    if len(fields) != 4 or not all(re.fullmatch(NUMBER, field) for field in fields):
        raise ReportError(f"garbled Total row: {' '.join(rows[0])}")
    internal, switching, leakage, total = (float(field) for field in fields)
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=1e-3, abs_tol=1e-12):
        raise ReportError(f"Total row does not add up: {' '.join(rows[0])}")
    return total


def route_violations(text):
    if "Complete detail routing" not in text:
        raise ReportError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise ReportError("no violation count in the router log")
    return int(counts[-1])


def constrained(text):
    warnings = [line.strip() for line in text.splitlines() if line.strip()]
    if warnings:
        raise ReportError(f"check_setup is not clean: {warnings[0]}")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def figures(route_log, slow, fast, typical):
    corners = [read(slow), read(fast)]
    for text in corners:
        constrained(section(text, "setup check"))
    return {
        "setup_slack_ps": min(worst_slack(section(text, "setup"), "max") for text in corners),
        "hold_slack_ps": min(worst_slack(section(text, "hold"), "min") for text in corners),
        "route_violations": route_violations(read(route_log)),
        "power_mw": total_power_w(section(read(typical), "power")) * 1e3,
    }


def clock_tree_gate(slow):
    text = read(slow)
    constrained(section(text, "setup check"))
    return worst_slack(section(text, "setup"), "max")


def gate(argv):
    """0 when setup is met after the clock tree, 3 when it is not (with the estimate printed as
    setup_slack_ps), 1 when the report cannot be read."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow", required=True)
    args = parser.parse_args(argv)
    try:
        slack = clock_tree_gate(args.slow)
    except ReportError as error:
        print(f"flow report unreadable: {error}", file=sys.stderr)
        return 1
    print(f"setup slack after the clock tree at the slow library: {slack:.1f} ps", file=sys.stderr)
    if slack >= 0:
        return 0
    print(f"setup_slack_ps = {slack:.1f}")
    return 3


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["gate"]:
        return gate(argv[1:])
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--typical", required=True)
    args = parser.parse_args(argv)
    try:
        values = figures(args.route_log, args.slow, args.fast, args.typical)
    except ReportError as error:
        print(f"flow report unreadable: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ps = {values['setup_slack_ps']:.1f}")
    print(f"hold_slack_ps = {values['hold_slack_ps']:.1f}")
    print(f"route_violations = {values['route_violations']}")
    print(f"power_mw = {values['power_mw']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
