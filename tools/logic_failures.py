"""Prints the logic bench output with every fired RTL assertion added to its failures."""
import re
import sys
from pathlib import Path

FAILURES = re.compile(r"^failures = (\d+)$")
ASSERTION = re.compile(r"^ERROR: ")


class BenchOutputError(Exception):
    pass


def counted(text):
    """The bench output with the assertion lines counted into the failures line."""
    lines = text.splitlines()
    totals = [index for index, line in enumerate(lines) if line.startswith("failures")]
    if len(totals) != 1 or not FAILURES.match(lines[totals[0]]):
        raise BenchOutputError("the bench output holds no single 'failures = N' line, so it did not finish")
    fired = sum(1 for line in lines if ASSERTION.match(line))
    index = totals[0]
    total = int(FAILURES.match(lines[index]).group(1)) + fired
    added = [f"check failed: RTL assertions: {fired} fired"] if fired else []
    return "\n".join(lines[:index] + added + [f"failures = {total}"] + lines[index + 1:]) + "\n"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: logic_failures.py BENCH_OUTPUT")
    try:
        sys.stdout.write(counted(Path(sys.argv[1]).read_text()))
    except (OSError, BenchOutputError) as error:
        sys.exit(f"{sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
