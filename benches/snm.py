# ----------------------------------------------------------------------------
# snm.py    Static noise margin from butterfly curves
# ----------------------------------------------------------------------------
"""Hold static noise margin of the bitcell from holdsnm.sp's DC sweep.

One curve gives QB against a forced Q, the other Q against a forced QB.
In the (Q, QB) plane a square with sides along the axes fits in a lobe
when its lower-left and upper-right corners lie on the two curves, since
both curves fall.  Along each line QB = Q + c the side is therefore the
difference of the two curves' Q coordinates, and a lobe's margin is the
largest such difference.  The lobe with QB high holds a 0 and the lobe with
Q high holds a 1; the margin of the cell is the smaller of the two, and a
lobe that is gone counts 0.
"""

import argparse
import math
import os
import sys

import numpy as np

# A falling curve may rise this much between two sweep points before it
# counts as garbled: the solver leaves wiggles of a few microvolts.
RISE_TOLERANCE_V = 1e-3

PAIRS = (
    # figure               QB against Q       Q against QB
    ("hold_snm_awake_mv",  "qb_of_q_awake",   "q_of_qb_awake"),
    ("hold_snm_asleep_mv", "qb_of_q_asleep",  "q_of_qb_asleep"),
)


class SnmError(Exception):
    pass


def check_curve(sweep, output, name):
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.size < 3 or sweep.size != output.size:
        raise SnmError(f"{name}: needs at least three points on a matching sweep")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(output))):
        raise SnmError(f"{name}: a value is not finite")
    if np.any(np.diff(sweep) <= 0):
        raise SnmError(f"{name}: the sweep does not increase")
    if np.any(np.diff(output) > RISE_TOLERANCE_V):
        raise SnmError(f"{name}: the curve rises, so it is not an inverter's")
    span = sweep[-1] - sweep[0]
    if output[0] - output[-1] < span / 2:
        raise SnmError(f"{name}: the curve swings less than half the sweep")
    return sweep, output


def lobes(sweep, qb_of_q, q_of_qb):
    """Margins (volts) of the lobe holding 0 and of the lobe holding 1."""
    x1, y1 = check_curve(sweep, qb_of_q, "QB(Q)")
    y2, x2 = check_curve(sweep, q_of_qb, "Q(QB)")
    x2 = x2.copy()

    # c = QB - Q falls along the first curve and rises along the second
    c1 = y1 - x1
    c2 = y2 - x2
    if np.any(np.diff(c1) >= 0) or np.any(np.diff(c2) <= 0):
        raise SnmError("a curve climbs faster than its sweep")
    low = max(c1.min(), c2.min())
    high = min(c1.max(), c2.max())
    if not low < high:
        raise SnmError("the two curves share no diagonal")
    grid = np.union1d(c1, c2)
    grid = grid[(grid >= low) & (grid <= high)]
    first = np.interp(grid, c1[::-1], x1[::-1])
    second = np.interp(grid, c2, x2)
    side = second - first

    # The lobe holding 0 lies above the metastable point, where the second
    # curve runs left of the first, and the lobe holding 1 below it.  A
    # cell with no such point has lost a lobe.
    falling = np.nonzero((side[:-1] >= 0) & (side[1:] < 0))[0]
    if falling.size > 1:
        raise SnmError("the curves cross more than three times")
    if falling.size == 0:
        if np.all(side < 0):
            return float(np.max(-side)), 0.0
        if np.all(side > 0):
            return 0.0, float(np.max(side))
        return 0.0, 0.0
    middle = falling[0]
    return float(np.max(-side[middle + 1:])), float(np.max(side[:middle + 1]))


def read_butterfly(path, columns):
    """Sweep and named columns of a wrdata file written with wr_vecnames."""
    if not os.path.isfile(path):
        raise SnmError(f"no butterfly file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        names = [name.lower() for name in header[1:]]
        missing = [column for column in columns if column not in names]
        if len(header) < 2 or missing:
            raise SnmError(f"{path}: header lacks {missing or columns}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise SnmError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise SnmError(f"{path}:{number}: unreadable number") from None
    if len(rows) < 3:
        raise SnmError(f"{path}: fewer than three points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SnmError(f"{path}: a value is not finite")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold SNM from butterfly curves")
    parser.add_argument("--data", default=None, help="wrdata file (default: $SIGNOFF_DIR/butterfly.txt)")
    args = parser.parse_args(argv)
    try:
        path = args.data
        if path is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise SnmError("no file named and SIGNOFF_DIR is not set")
            path = os.path.join(folder, "butterfly.txt")
        columns = [name for _, first, second in PAIRS for name in (first, second)]
        sweep, curves = read_butterfly(path, columns)
        figures = {}
        for figure, first, second in PAIRS:
            zero, one = lobes(sweep, curves[first], curves[second])
            figures[figure] = min(zero, one) * 1e3
            figures[figure.replace("_mv", "_lobe0_mv")] = zero * 1e3
            figures[figure.replace("_mv", "_lobe1_mv")] = one * 1e3
        figures["hold_snm_mv"] = min(figures[figure] for figure, _, _ in PAIRS)
    except SnmError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"snm: {name} is not finite", file=sys.stderr)
            return 2
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
