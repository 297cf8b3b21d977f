#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_figures.py    figures of the logic bench and reset test logs
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FINISH = re.compile(r"\$finish called")
ERROR = re.compile(r"\b(error|fatal)\b", re.IGNORECASE)

# figure printed by each log, and the count of checks that must be above zero
BENCH_FIGURES = ("failures", "checks")
RESET_FIGURES = ("reset_unknown_outputs", "reset_checks")


class LogError(Exception):
    pass


def read_figures(path, names):
    """The named integer figures of one simulation log, each printed exactly once."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"log not found: {path}")
    text = path.read_text(errors="replace")

    if not FINISH.search(text):
        raise LogError(f"{path}: the simulation did not reach $finish")
    for line in text.splitlines():
        if ERROR.search(line):
            raise LogError(f"{path}: {line.strip()}")

    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in values:
            raise LogError(f"{path}: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogError(f"{path}: {name} = {value} is not a count")
        values[name] = int(value)

    missing = [name for name in names if name not in values]
    if missing:
        raise LogError(f"{path}: no line for {', '.join(missing)}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of the logic bench and the reset test.")
    parser.add_argument("--bench", required=True, help="log of the self-checking bench")
    parser.add_argument("--reset", required=True, help="log of the reset test")
    args = parser.parse_args(argv)

    try:
        bench = read_figures(args.bench, BENCH_FIGURES)
        reset = read_figures(args.reset, RESET_FIGURES)
        if bench["checks"] == 0:
            raise LogError(f"{args.bench}: the bench made no check")
        if reset["reset_checks"] == 0:
            raise LogError(f"{args.reset}: the reset test made no check")
    except LogError as error:
        print(f"logic_figures: error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {bench['failures']}")
    print(f"reset_unknown_outputs = {reset['reset_unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
