import argparse
import math
import re
import sys

BANDS = 4
TAPS = 16
CODES = 64
FIT_NAMES = ("fit_t_fixed_ps", "fit_t_coarse_ps", "fit_t_segment_ps", "fit_t_fine_ps")

DELAY_LINE = re.compile(r"^band (\d) tap (\d+) fine (\d+) delay_ps (\S+)$")
FIT_LINE = re.compile(r"^(\w+) = (\S+)$")


def read_delays(path):
    """Delays by (band, tap, fine) from a model bench delays.txt; a garbled line raises ValueError."""
    delays = {}
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            text = text.strip()
            if not text:
                continue
            match = DELAY_LINE.match(text)
            if not match:
                raise ValueError(f"{path}:{number}: unparsed line: {text}")
            band, tap, fine = (int(match.group(i)) for i in (1, 2, 3))
            value = float(match.group(4))
            if not math.isfinite(value) or value <= 0.0:
                raise ValueError(f"{path}:{number}: delay is not a positive number")
            if band >= BANDS or tap >= TAPS or fine >= CODES:
                raise ValueError(f"{path}:{number}: code out of range")
            key = (band, tap, fine)
            if key in delays and abs(delays[key] - value) > 1e-9:
                raise ValueError(f"{path}:{number}: {key} measured twice with different delays")
            delays[key] = value
    return delays


def read_fit(path):
    """The fitted parameters from a model bench command.log; each of FIT_NAMES must be present."""
    fit = {}
    with open(path) as handle:
        for text in handle:
            match = FIT_LINE.match(text.strip())
            if match and match.group(1) in FIT_NAMES:
                fit[match.group(1)] = float(match.group(2))
    missing = [name for name in FIT_NAMES if name not in fit]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return fit


def interpolate(points, x):
    """Linear interpolation over sorted (x, y) points, x inside their span."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"{x} outside the measured points")


def build_tables(delays, corner):
    """Coarse and fine tables in the line table layout.

    Taps are interpolated between those measured at band 0, fine 0, and fine codes between those
    measured at band 0, tap 0, and each band adds its offset over band 0 at tap 15."""
    def measured(band, tap, fine):
        if (band, tap, fine) not in delays:
            raise ValueError(f"no delay at band {band} tap {tap} fine {fine}")
        return delays[(band, tap, fine)]

    tap_points = sorted({tap for band, tap, fine in delays if band == 0 and fine == 0} | {0, TAPS - 1})
    fine_points = sorted({fine for band, tap, fine in delays if band == 0 and tap == 0} | {0, CODES - 1})
    taps = [(tap, measured(0, tap, 0)) for tap in tap_points]
    base = measured(0, 0, 0)
    fines = [(code, measured(0, 0, code) - base) for code in fine_points]

    band_offset = [0.0] + [measured(band, 15, 0) - measured(0, 15, 0) for band in range(1, BANDS)]
    coarse = {(band, tap): interpolate(taps, tap) + band_offset[band]
              for band in range(BANDS) for tap in range(TAPS)}
    fine = {code: interpolate(fines, code) for code in range(CODES)}
    return {"corner": corner, "coarse": coarse, "fine": fine, "latency": None}


def write_tables(path, tables, header=()):
    """Write the line table file, with header lines as comments."""
    lines = [f"# {text}" for text in header]
    lines.append(f"corner {tables['corner']}")
    for band in range(BANDS):
        for tap in range(TAPS):
            lines.append(f"coarse {band} {tap} {tables['coarse'][(band, tap)]:.4f}")
    for code in range(CODES):
        lines.append(f"fine {code} {tables['fine'][code]:.4f}")
    if tables.get("latency") is not None:
        lines.append(f"latency {int(tables['latency'])}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_tables(path):
    """Read a line table file; a missing, repeated or unparsed record raises ValueError."""
    corner, coarse, fine, latency = None, {}, {}, None
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            fields = text.split("#", 1)[0].split()
            if not fields:
                continue
            try:
                if fields[0] == "corner" and len(fields) == 2 and corner is None:
                    corner = fields[1]
                elif fields[0] == "coarse" and len(fields) == 4:
                    key = (int(fields[1]), int(fields[2]))
                    if key in coarse or not (0 <= key[0] < BANDS and 0 <= key[1] < TAPS):
                        raise ValueError
                    coarse[key] = float(fields[3])
                    if not math.isfinite(coarse[key]):
                        raise ValueError
                elif fields[0] == "fine" and len(fields) == 3:
                    key = int(fields[1])
                    if key in fine or not 0 <= key < CODES:
                        raise ValueError
                    fine[key] = float(fields[2])
                    if not math.isfinite(fine[key]):
                        raise ValueError
                elif fields[0] == "latency" and len(fields) == 2 and latency is None:
                    latency = int(fields[1])
                else:
                    raise ValueError
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsed line: {text.strip()}") from None
    if corner is None:
        raise ValueError(f"{path}: no corner record")
    if len(coarse) != BANDS * TAPS or len(fine) != CODES:
        raise ValueError(f"{path}: {len(coarse)} coarse and {len(fine)} fine records, 64 of each needed")
    return {"corner": corner, "coarse": coarse, "fine": fine, "latency": latency}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Interim line tables from the model bench block delays")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--delays", required=True, help="model bench delays.txt")
    parser.add_argument("--log", required=True, help="model bench command.log")
    parser.add_argument("--run", required=True, help="the run that measured the delays")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    delays = read_delays(args.delays)
    fit = read_fit(args.log)
    tables = build_tables(delays, args.corner)
    header = [
        f"Interim table from the first-cut line's model bench at {args.corner} ({args.run}),",
        "schematic delays with the taps between taps 0, 8 and 15 and the fine codes between 0, 21, 42",
        "and 63 interpolated, every band with band 0's tap profile.",
        "Fit of the same run: " + ", ".join(f"{name[4:]} {fit[name]}" for name in FIT_NAMES) + ".",
        "Written by: python3 tools/line_tables.py " + " ".join(
            f"--{name} {value}" for name, value in
            (("corner", args.corner), ("delays", args.delays), ("log", args.log),
             ("run", repr(args.run)), ("out", args.out))),
    ]
    write_tables(args.out, tables, header)
    read_tables(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
