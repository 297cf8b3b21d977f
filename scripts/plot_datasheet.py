#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py    Datasheet curves from sign-off figures
# ----------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot")
ACCESS_ROWS = {"access_speed1": 1, "access_speed0": 0}
ACCESS_LIMIT_NS = {1: 4.0, 0: 9.0}


class FigureError(Exception):
    pass


# ============================================================================
# Readers
# ============================================================================
def read_access(path):
    """Access time in ns by (corner, speed) from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    access = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise FigureError(f"{path}: not a values table")
        for record in reader:
            speed = ACCESS_ROWS.get(record["row"])
            if speed is None:
                continue
            where = record["where"].split()
            if len(where) != 2 or where[1] != f"speed={speed}" or where[0] not in CORNERS:
                raise FigureError(f"{path}: unexpected place {record['where']!r} for {record['row']}")
            if record["unit"] != "ns":
                raise FigureError(f"{path}: {record['row']} in {record['unit']!r}, not ns")
            try:
                value = float(record["value"])
            except ValueError:
                raise FigureError(f"{path}: {record['row']} value {record['value']!r}") from None
            access[(where[0], speed)] = value
    missing = [(c, s) for c in CORNERS for s in (1, 0) if (c, s) not in access]
    if missing:
        raise FigureError(f"{path}: no access figure at {missing}")
    return access


def read_curve(path):
    """Supply and failure probability of both settings from the failprob CSV."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    curve = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        need = {"vdd", "p_fail_speed1", "p_fail_speed0"}
        if reader.fieldnames is None or not need <= set(reader.fieldnames):
            raise FigureError(f"{path}: columns {sorted(need)} expected")
        for record in reader:
            try:
                curve.append(tuple(float(record[key]) for key in ("vdd", "p_fail_speed1", "p_fail_speed0")))
            except ValueError:
                raise FigureError(f"{path}: unreadable line {record}") from None
    if len(curve) < 2:
        raise FigureError(f"{path}: fewer than two supply points")
    return sorted(curve)


# ============================================================================
# Plots
# ============================================================================
def plot_access(access, output, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    width = 0.38
    for offset, speed, colour in ((-width / 2, 1, "#2060c0"), (width / 2, 0, "#c06020")):
        heights = [access[(corner, speed)] for corner in CORNERS]
        axes.bar([i + offset for i in range(len(CORNERS))], heights, width,
                 color=colour, label=f"SPEED={speed}")
        axes.axhline(ACCESS_LIMIT_NS[speed], color=colour, linestyle="--", linewidth=1)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("CLK to RD (ns)")
    axes.set_title(f"Read access, {label}", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.set_ylim(0, 10)
    figure.tight_layout()
    figure.savefig(output)


def plot_failprob(curve, output, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    vdd = [point[0] for point in curve]
    for column, speed, colour in ((1, 1, "#2060c0"), (2, 0, "#c06020")):
        # a probability of exactly 0 has no place on a log axis, so it is left out
        shown = [(supply, point[column]) for supply, point in zip(vdd, curve) if point[column] > 0]
        axes.semilogy([s for s, _ in shown], [p for _, p in shown], "o-",
                      color=colour, label=f"SPEED={speed}")
    axes.axhline(1e-6, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("failures per bit read")
    axes.set_title(f"Read failure probability, {label}", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves.")
    parser.add_argument("--values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--curve", help="failure probability against supply (CSV)")
    parser.add_argument("--label", default="extracted core")
    parser.add_argument("--access-png")
    parser.add_argument("--failprob-png")
    args = parser.parse_args(argv)

    try:
        if args.values:
            plot_access(read_access(args.values), args.access_png, args.label)
        if args.curve:
            plot_failprob(read_curve(args.curve), args.failprob_png, args.label)
    except FigureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
