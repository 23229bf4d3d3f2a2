import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
HEADER = re.compile(r"^# (\S+), signoff sim exit (\S+)$")
FIGURE = re.compile(r"^([a-z_0-9]+) = (.*)$")
NOTE = re.compile(r"^(loop(deck|\.py): |no figures or notes: )")
BENCH = "loop"


class VerdictError(Exception):
    pass


# LIMITS

def read_rows(config):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise VerdictError(f"{config}: {error}") from None
    rows, corners = [], [corner["name"] for corner in data.get("corner", [])]
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        more_rows, more_corners = read_rows(ROOT / path if not Path(path).is_absolute() else path)
        rows += more_rows
        corners += more_corners
    return rows + data.get("spec", []), corners


def corner_rows(config, corner):
    """The rows that judge the loop bench at wire_scale 1 at this corner."""
    rows, corners = read_rows(config)
    if corner not in corners:
        raise VerdictError(f"corner {corner} is not in {config}")
    chosen = []
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if bench != BENCH or not figure:
            continue
        if corner not in row.get("corners", corners):
            continue
        setting = row.get("at", {})
        if set(setting) - {"wire_scale"} or float(setting.get("wire_scale", 1.0)) != 1.0:
            continue
        chosen.append(dict(row, short=figure))
    if not chosen:
        raise VerdictError(f"no {BENCH}.* row at {corner} in {config}")
    return chosen


# FIGURES

def read_figures(path, corner):
    """The signoff sim exit code and every figure of a corner's figures file, each as a list of
    (text, value) in the order printed."""
    path = Path(path)
    if not path.is_file():
        raise VerdictError(f"{path}: no figures file")
    exits, figures = [], {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip() or NOTE.match(line):
            continue
        header = HEADER.match(line)
        if header:
            if header.group(1) != corner:
                raise VerdictError(f"{path}: header names corner {header.group(1)}, not {corner}")
            if not re.fullmatch(r"-?\d+", header.group(2)):
                raise VerdictError(f"{path}: unparsed exit code in {line!r}")
            exits.append(int(header.group(2)))
            continue
        figure = FIGURE.match(line)
        text = figure.group(2).strip() if figure else ""
        if not figure or not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise VerdictError(f"{path}: unparsed line {line!r}")
        figures.setdefault(figure.group(1), []).append((text, float(text)))
    if len(exits) != 1:
        raise VerdictError(f"{path}: {len(exits)} signoff sim exit lines, not one")
    return exits[0], figures


# VERDICT

def judge(row, values):
    """The row's verdict text and whether it fails the corner."""
    stretch = row.get("stretch", False)
    bounds = []
    if "min" in row:
        bounds.append(f">= {row['min']:g}")
    if "max" in row:
        bounds.append(f"<= {row['max']:g}")
    limit = " and ".join(bounds) or "no limit"
    label = f"{row['name']}{' (stretch)' if stretch else ''}"
    if not values:
        return f"{label}: {row['short']} missing", not stretch
    missed = [text for text, value in values
              if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])]
    shown = ", ".join(text for text, _ in values)
    if missed:
        return f"{label}: {row['short']} = {shown} {limit} missed", not stretch
    return f"{label}: {row['short']} = {shown} {limit}{' met' if bounds else ''}", False


def verdict(figures_path, corner, config):
    """The verdict line and whether the corner passes."""
    try:
        rows = corner_rows(config, corner)
        code, figures = read_figures(figures_path, corner)
    except VerdictError as error:
        return f"{corner} verdict: FAIL, {error}", False
    parts = [judge(row, figures.get(row["short"], [])) for row in rows]
    failing = [row["name"] for row, (_, fails) in zip(rows, parts) if fails]
    if code != 0:
        failing.insert(0, f"signoff sim exit {code}")
    state = "PASS" if not failing else "FAIL (" + ", ".join(failing) + ")"
    return (f"{corner} verdict: {state}; signoff sim exit {code}; "
            + "; ".join(text for text, _ in parts)), not failing


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole-loop figures of one corner against the limits")
    parser.add_argument("figures")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--config", default=str(ROOT / "signoff" / "micskew.toml"))
    arguments = parser.parse_args(argv)
    line, passed = verdict(arguments.figures, arguments.corner, arguments.config)
    print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
