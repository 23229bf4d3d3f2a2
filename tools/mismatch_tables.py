import argparse
import math
import os
import re
import sys

from line_tables import BANDS, TAPS, read_tables, write_tables

SEED_LINE = re.compile(r"^seed (\d+): steps (.*) ps, duty (\S+)%$")
COUNT_LINE = re.compile(r"^lock codes .*, (\d+) seeds$")


def read_steps(path):
    """Band 0 coarse steps by seed from a line-mismatch command.log; a garbled or missing record raises ValueError."""
    steps, count = {}, None
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            text = text.strip()
            if text.startswith("lock codes"):
                match = COUNT_LINE.match(text)
                if not match or count is not None:
                    raise ValueError(f"{path}:{number}: unparsed line: {text}")
                count = int(match.group(1))
                continue
            if not text.startswith("seed"):
                continue
            match = SEED_LINE.match(text)
            if not match:
                raise ValueError(f"{path}:{number}: unparsed line: {text}")
            seed = int(match.group(1))
            try:
                values = [float(word) for word in match.group(2).split(",")]
            except ValueError:
                raise ValueError(f"{path}:{number}: a step is not a number: {text}") from None
            if len(values) != TAPS - 1:
                raise ValueError(f"{path}:{number}: {len(values)} steps, {TAPS - 1} needed")
            if not all(math.isfinite(value) and value > 0.0 for value in values):
                raise ValueError(f"{path}:{number}: a step is not a positive number")
            if seed in steps:
                raise ValueError(f"{path}:{number}: seed {seed} given twice")
            steps[seed] = values
    if not steps:
        raise ValueError(f"{path}: no seed steps")
    if count is None:
        raise ValueError(f"{path}: no lock codes line, so the run did not finish")
    if count != len(steps):
        raise ValueError(f"{path}: {len(steps)} seeds read, the run gave {count}")
    return steps


def build_tables(nominal, steps):
    """The nominal tables with every band's taps spaced by one seed's steps from that band's tap 0.

    The band 0 section cells are the tapped section of every band, so the steps hold in each band. Band
    starts (the segment cells) and the fine table stay nominal."""
    coarse = {}
    for band in range(BANDS):
        delay = nominal["coarse"][(band, 0)]
        for tap in range(TAPS):
            coarse[(band, tap)] = delay
            if tap < TAPS - 1:
                delay += steps[tap]
    return {"corner": nominal["corner"], "coarse": coarse, "fine": dict(nominal["fine"]),
            "latency": nominal["latency"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Line tables with the coarse steps of each line-mismatch seed")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--nominal", required=True, help="the line bench's line_tables.txt at the corner")
    parser.add_argument("--log", required=True, help="the line-mismatch run's command.log at the corner")
    parser.add_argument("--run", required=True, help="the runs and commit that made both files")
    parser.add_argument("--out-dir", required=True)
    args = parser.parse_args(argv)

    nominal = read_tables(args.nominal)
    if nominal["corner"] != args.corner:
        raise ValueError(f"{args.nominal}: corner {nominal['corner']}, {args.corner} asked")
    steps = read_steps(args.log)
    command = "python3 tools/mismatch_tables.py " + " ".join(
        f"--{name} {value}" for name, value in
        (("corner", args.corner), ("nominal", args.nominal), ("log", args.log), ("run", repr(args.run)),
         ("out-dir", args.out_dir)))
    os.makedirs(args.out_dir, exist_ok=True)
    path = os.path.join(args.out_dir, f"{args.corner}_nominal.txt")
    header = [
        f"Generated file, do not edit. The nominal line tables at {args.corner} that the mismatch seeds",
        f"below are built on ({args.run}), schematic.",
        f"Written by: {command}",
    ]
    write_tables(path, nominal, header)
    read_tables(path)
    for seed, values in sorted(steps.items()):
        path = os.path.join(args.out_dir, f"{args.corner}_seed{seed}.txt")
        header = [
            f"Generated file, do not edit. Line tables at {args.corner} with the band 0 coarse steps of mismatch seed {seed}",
            f"({args.run}), schematic. Every band's taps are spaced by these steps from its own tap 0;",
            "band starts, the fine table and the latency are the nominal line's.",
            f"Written by: {command}",
        ]
        write_tables(path, build_tables(nominal, values), header)
        read_tables(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
