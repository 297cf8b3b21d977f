# ----------------------------------------------------------------------------
# measure.py    Access, data and wake figures from bench waveforms
# ----------------------------------------------------------------------------
"""Figures of the macro benches, taken from the pin waveforms.

The bench writes its pins with ngspice's wrdata (one time column, names in
the first line).  A behavioural copy of the register file is clocked by the
sampled pins, so the expected read data follow from what the bench drove and
from the rows that the bench preloaded.
"""

import argparse
import math
import os
import re
import sys

WORDS = 16
BITS = 16


class MeasureError(Exception):
    pass


# ============================================================================
# Waveforms
# ============================================================================

def read_waves(path):
    """Return (names, columns) of a wrdata file written with wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise MeasureError(f"{path}: first line is not a wrdata header")
        names = [normal_name(name) for name in header]
        columns = [[] for _ in names]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable number") from None
            if any(math.isnan(value) for value in values):
                raise MeasureError(f"{path}:{number}: not a number")
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    times = columns[0]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return names, columns


def normal_name(name):
    """v(xdut.so3), v(so3) and SO3 all become so3."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    if name.startswith("xdut."):
        name = name[len("xdut."):]
    return name


class Waves:
    def __init__(self, path):
        names, columns = read_waves(path)
        self.time = columns[0]
        self.signals = dict(zip(names[1:], columns[1:]))

    def __getitem__(self, name):
        try:
            return self.signals[name]
        except KeyError:
            raise MeasureError(f"signal {name} is not in the waveform file") from None

    def value(self, name, at):
        return interpolate(self.time, self[name], at)

    def crossings(self, name, level, edge="either", start=None, stop=None):
        return crossings(self.time, self[name], level, edge, start, stop)


def interpolate(times, values, at):
    if at < times[0] or at > times[-1]:
        raise MeasureError(f"time {at:.4g} s is outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (at - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, level, edge="either", start=None, stop=None):
    """Times at which values cross level, by linear interpolation."""
    if edge not in ("rise", "fall", "either"):
        raise MeasureError(f"unknown edge {edge}")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        rising = before < level <= after
        falling = before >= level > after
        if not (rising or falling):
            continue
        if edge == "rise" and not rising or edge == "fall" and not falling:
            continue
        t0, t1 = times[index - 1], times[index]
        moment = t0 + (level - before) / (after - before) * (t1 - t0)
        if start is not None and moment < start:
            continue
        if stop is not None and moment > stop:
            continue
        found.append(moment)
    return found


# ============================================================================
# Behavioural register file
# ============================================================================

def word_of(bits):
    return sum(1 << index for index, bit in enumerate(bits) if bit)


def sample_bus(waves, prefix, width, at, level):
    return word_of([waves.value(f"{prefix}{index}", at) > level for index in range(width)])


def cycles(waves, vdd):
    """One record a rising CLK edge: the pins that the macro registers there."""
    level = vdd / 2
    edges = waves.crossings("clk", level, "rise")
    records = []
    for edge in edges:
        records.append({
            "edge": edge,
            "re": waves.value("re", edge) > level,
            "we": waves.value("we", edge) > level,
            "ra": sample_bus(waves, "ra", 4, edge, level),
            "wa": sample_bus(waves, "wa", 4, edge, level),
            "wd": sample_bus(waves, "wd", BITS, edge, level),
        })
    return records


def expected_reads(records, preload):
    """Expected word of every read, None where the row holds unknown data."""
    contents = dict(preload)
    reads = []
    for record in records:
        if record["re"]:
            if record["we"] and record["wa"] == record["ra"]:
                raise MeasureError(f"read and write of row {record['ra']} at {record['edge']:.4g} s")
            reads.append({"edge": record["edge"], "row": record["ra"],
                          "word": contents.get(record["ra"])})
        if record["we"]:
            contents[record["wa"]] = record["wd"]
    return reads


# ============================================================================
# Figures
# ============================================================================

def check_reads(waves, reads, vdd, period, rows=None, previous=None):
    """Bits read back correctly, and the worst access time in seconds.

    Each read's RD is sampled at the next rising edge (or one period after its
    own edge).  Access is taken on every bit whose value differs from the
    previous read, from the CLK edge to the bit's RD crossing VDD/2.  Bits
    are counted only for reads of the given rows (all rows by default).
    previous is the word on RD before the first read, where the run sets it.
    """
    level = vdd / 2
    bits_ok = 0
    checked = 0
    worst = None
    for index, read in enumerate(reads):
        if read["word"] is None:
            previous = None
            continue
        sample = read["edge"] + period - 0.05 * period
        if sample > waves.time[-1]:
            raise MeasureError(f"the run ends before the read at {read['edge']:.4g} s settles")
        got = sample_bus(waves, "rd", BITS, sample, level)
        counted = rows is None or read["row"] in rows
        for bit in range(BITS):
            want = read["word"] >> bit & 1
            if counted:
                checked += 1
                bits_ok += (got >> bit & 1) == want
            if previous is None or (previous >> bit & 1) == want:
                continue
            edge = "rise" if want else "fall"
            moments = waves.crossings(f"rd{bit}", level, edge, read["edge"], sample)
            if not moments:
                continue
            access = moments[-1] - read["edge"]
            worst = access if worst is None else max(worst, access)
        previous = read["word"]
    return bits_ok, checked, worst


def so_hold_fails(waves, reads, vdd, hold):
    """Sense outputs that are not at the read's value from LCLK rise to fall plus hold."""
    fails = 0
    for read in reads:
        if read["word"] is None:
            continue
        window = waves.crossings("lclk", vdd / 2, "rise", read["edge"])
        if not window:
            fails += BITS
            continue
        opened = window[0]
        closes = waves.crossings("lclk", vdd / 2, "fall", opened)
        if not closes:
            fails += BITS
            continue
        for bit in range(BITS):
            want = read["word"] >> bit & 1
            for moment in (opened, closes[0] + hold):
                value = waves.value(f"so{bit}", moment)
                if want and value < 0.7 * vdd or not want and value > 0.3 * vdd:
                    fails += 1
                    break
    return fails


def rd_hold_fails(waves, records, reads, vdd, period):
    """RD bits that move or hold a wrong value across an idle edge after a read.

    Every edge with neither RE nor WE that follows a read of known data is
    checked from the edge to 0.95 period after it, against that read's word.
    The bench must end with such an edge inside the run.
    """
    level = vdd / 2
    checked = 0
    fails = 0
    for record in records:
        if record["re"] or record["we"]:
            continue
        before = [read for read in reads if read["edge"] < record["edge"]]
        if not before or before[-1]["word"] is None:
            continue
        sample = record["edge"] + period - 0.05 * period
        if sample > waves.time[-1]:
            continue
        word = before[-1]["word"]
        checked += 1
        for bit in range(BITS):
            want = word >> bit & 1
            moved = waves.crossings(f"rd{bit}", level, "either", record["edge"], sample)
            wrong = (waves.value(f"rd{bit}", sample) > level) != bool(want)
            fails += bool(moved) or wrong
    if not checked:
        raise MeasureError("no idle edge after a read inside the run")
    return fails


def ready_drops(waves, vdd, start):
    """Times READY falls below VDD/2 after start."""
    return len(waves.crossings("ready", vdd / 2, "fall", start))


def wake_time(waves, reads, vdd, period):
    """Worst time from a SLEEP fall to the first read after it holding correct data."""
    level = vdd / 2
    releases = waves.crossings("sleep", level, "fall")
    if not releases:
        raise MeasureError("SLEEP never falls")
    worst = None
    ready_margin = None
    for release in releases:
        after = [read for read in reads if read["edge"] > release]
        if not after:
            raise MeasureError(f"no read after the wake at {release:.4g} s")
        first = after[0]
        if first["word"] is None:
            raise MeasureError(f"the first read after {release:.4g} s is of an unknown row")
        sample = first["edge"] + period - 0.05 * period
        valid = first["edge"]
        for bit in range(BITS):
            want = first["word"] >> bit & 1
            if (waves.value(f"rd{bit}", sample) > level) != bool(want):
                return None, None
            moments = waves.crossings(f"rd{bit}", level, "either", release, sample)
            if moments:
                valid = max(valid, moments[-1])
        took = valid - release
        worst = took if worst is None else max(worst, took)
        rises = waves.crossings("ready", level, "rise", release)
        margin = first["edge"] - rises[0] if rises else -period
        ready_margin = margin if ready_margin is None else min(ready_margin, margin)
    return worst, ready_margin


def wake_windows(waves, vdd):
    """(SLEEP fall, READY rise after it) of each wake; the end of the run if READY never rises."""
    level = vdd / 2
    windows = []
    for release in waves.crossings("sleep", level, "fall"):
        rises = waves.crossings("ready", level, "rise", release)
        windows.append((release, rises[0] if rises else waves.time[-1]))
    if not windows:
        raise MeasureError("SLEEP never falls")
    return windows


def peak(waves, name, start, stop):
    """Highest value of a signal from start to stop, ends included."""
    highest = max(waves.value(name, start), waves.value(name, stop))
    for moment, value in zip(waves.time, waves[name]):
        if start < moment < stop:
            highest = max(highest, value)
    return highest


def wordline_peaks(waves, vdd):
    """Highest RWL and highest WWL of any row while a wake waits for READY."""
    highest = {"rwl": None, "wwl": None}
    for start, stop in wake_windows(waves, vdd):
        for port in highest:
            for row in range(WORDS):
                value = peak(waves, f"{port}{row}", start, stop)
                if highest[port] is None or value > highest[port]:
                    highest[port] = value
    return highest["rwl"], highest["wwl"]


def rd_before_read(waves, reads, vdd):
    """RD bits that go high between a SLEEP fall and the first read edge after it.

    RD is isolated low while asleep and cleared while PWROK is low, so every
    bit must stay low through the whole wake until the first read.
    """
    level = vdd / 2
    fails = 0
    for release, _ in wake_windows(waves, vdd):
        after = [read["edge"] for read in reads if read["edge"] > release]
        if not after:
            raise MeasureError(f"no read after the wake at {release:.4g} s")
        for bit in range(BITS):
            fails += peak(waves, f"rd{bit}", release, after[0]) > level
    return fails


def idle_wordline_peak(waves, records, period):
    """Highest RWL or WWL of any row from each idle edge to 0.95 period after it.

    An idle edge registers neither RE nor WE, so no wordline may rise
    before the next edge.  The run must hold at least one idle edge.
    """
    highest = None
    for record in records:
        if record["re"] or record["we"]:
            continue
        stop = min(record["edge"] + 0.95 * period, waves.time[-1])
        for port in ("rwl", "wwl"):
            for row in range(WORDS):
                value = peak(waves, f"{port}{row}", record["edge"], stop)
                highest = value if highest is None else max(highest, value)
    if highest is None:
        raise MeasureError("no idle edge inside the run")
    return highest


def release_lead(waves, reads, vdd):
    """Longest time from a SLEEP fall to the first read edge after it, at the pins."""
    longest = None
    for release, _ in wake_windows(waves, vdd):
        after = [read["edge"] for read in reads if read["edge"] > release]
        if not after:
            raise MeasureError(f"no read after the wake at {release:.4g} s")
        lead = after[0] - release
        longest = lead if longest is None else max(longest, lead)
    return longest


def read_cells(path):
    """Cell node levels printed at the end of a run, as {(row, column): (q, qb)}.

    Each line is "q_r<row>_c<column> = <volts>" or the same with qb, and
    every cell of the array must be there.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no cell file {path}")
    pattern = re.compile(r"^\s*(q|qb)_r(\d+)_c(\d+)\s*=\s*(\S+)\s*$")
    levels = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = pattern.match(line)
            if not match:
                raise MeasureError(f"{path}:{number}: unreadable line")
            side, row, column, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable number") from None
            if math.isnan(value):
                raise MeasureError(f"{path}:{number}: not a number")
            levels[(side, int(row), int(column))] = value
    cells = {}
    for row in range(WORDS):
        for column in range(BITS):
            try:
                cells[(row, column)] = (levels[("q", row, column)], levels[("qb", row, column)])
            except KeyError:
                raise MeasureError(f"{path}: cell r{row} c{column} is missing") from None
    return cells


def final_contents(records, preload):
    """Array contents after every write that the bench registered."""
    contents = dict(preload)
    for record in records:
        if record["we"]:
            contents[record["wa"]] = record["wd"]
    return contents


def smallest_split(cells, contents):
    """Smallest Q - QB of a cell holding 1, or QB - Q of one holding 0, over the whole array.

    A flipped cell gives a negative split.  Every row must be known.
    """
    smallest = None
    for row in range(WORDS):
        if contents.get(row) is None:
            raise MeasureError(f"row {row} holds unknown data")
        for column in range(BITS):
            q, qb = cells[(row, column)]
            split = q - qb if contents[row] >> column & 1 else qb - q
            smallest = split if smallest is None else min(smallest, split)
    return smallest


def powerup_ready(waves, records, vdd, period):
    """READY rises before the first SLEEP fall, and READY's lead on the first access after it.

    The lead is the first edge after the wake that registers RE or WE, less
    READY's first rise after the wake; it is minus one period if READY never
    rises after the wake.
    """
    level = vdd / 2
    releases = waves.crossings("sleep", level, "fall")
    if not releases:
        raise MeasureError("SLEEP never falls")
    release = releases[0]
    early = len([rise for rise in waves.crossings("ready", level, "rise") if rise < release])
    accesses = [record for record in records if record["edge"] > release and (record["re"] or record["we"])]
    if not accesses:
        raise MeasureError(f"no access after the wake at {release:.4g} s")
    rises = waves.crossings("ready", level, "rise", release)
    margin = accesses[0]["edge"] - rises[0] if rises else -period
    return early, margin


# ============================================================================
# Preloads of the benches
# ============================================================================

FARROW_WORD = 0xA5C3
ONES = (1 << BITS) - 1

# Columns 0 to 7 hold 1, so every read stack under them conducts to its
# RBL, and columns 8 to 15 hold 0 with every read stack off.
LEAK_WORD = 0x00FF


def preload_of(bench, inverse):
    """The array at the start of a bench, every row known."""
    if bench == "farrow":
        rows = {row: LEAK_WORD for row in range(1, WORDS - 1)}
        rows.update({0: FARROW_WORD ^ ONES, WORDS - 1: FARROW_WORD ^ ONES})
        return rows
    if bench == "power":
        from power_stim import worst_preload
        return worst_preload()
    if bench == "pattern":
        return {row: checker(row, 1 - inverse) for row in range(WORDS)}
    if bench == "wake":
        rows = {row: LEAK_WORD for row in range(WORDS - 1)}
        rows[WORDS - 1] = FARROW_WORD
        return rows
    if bench == "powerup":
        return {}
    if bench == "holdedge":
        return preload_of("farrow", inverse)
    raise MeasureError(f"unknown bench {bench}")


def checker(row, inverse):
    """Checkerboard word of a row: bit c is set where row + c + inverse is odd."""
    return word_of([(row + column + inverse) % 2 for column in range(BITS)])


# ============================================================================
# Command
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="bench figures from pin waveforms")
    parser.add_argument("bench", choices=["farrow", "pattern", "wake", "power", "powerup", "holdedge"])
    parser.add_argument("--waves", default=None, help="wrdata file (default: $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--cells", default=None, help="cell levels at the end (default: $SIGNOFF_DIR/cells.txt)")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--speed", type=int, default=None)
    parser.add_argument("--inverse", type=int, default=None)
    args = parser.parse_args(argv)

    try:
        vdd = args.vdd if args.vdd is not None else float(environment("SIGNOFF_VDD"))
        speed = args.speed if args.speed is not None else int(float(environment("SIGNOFF_SPEED", "1")))
        inverse = args.inverse if args.inverse is not None else int(float(environment("SIGNOFF_INVERSE", "0")))
        path = args.waves or os.path.join(environment("SIGNOFF_DIR"), "waves.txt")
        period = 10e-9 if speed == 1 else 20e-9

        waves = Waves(path)
        records = cycles(waves, vdd)
        reads = expected_reads(records, preload_of(args.bench, inverse))
        if not reads:
            raise MeasureError("the bench issued no read")
        figures = {}

        if args.bench in ("farrow", "pattern", "power", "powerup", "holdedge"):
            rows = {WORDS - 1} if args.bench in ("farrow", "holdedge") else None
            bits_ok, checked, worst = check_reads(waves, reads, vdd, period, rows)
            figures["bits_ok"] = bits_ok
            figures["bits_checked"] = checked
            if args.bench == "farrow":
                figures["t_access_ns"] = worst * 1e9 if worst is not None else 99.0
                figures["so_hold_fails"] = so_hold_fails(waves, reads, vdd, 50e-12)
            if args.bench in ("farrow", "holdedge"):
                figures["rd_hold_fails"] = rd_hold_fails(waves, records, reads, vdd, period)
            if args.bench in ("pattern", "power"):
                figures["ready_drops"] = ready_drops(waves, vdd, records[0]["edge"])
            if args.bench == "holdedge":
                figures["wordline_max_v"] = idle_wordline_peak(waves, records, period)

        if args.bench == "wake":
            worst, margin = wake_time(waves, reads, vdd, period)
            figures["t_wake_ns"] = worst * 1e9 if worst is not None else 99.0
            figures["ready_margin_ns"] = margin * 1e9 if margin is not None else -99.0
            figures["t_wu_ns"] = release_lead(waves, reads, vdd) * 1e9
            rwl, wwl = wordline_peaks(waves, vdd)
            figures["rwl_max_v"] = rwl
            figures["wwl_max_v"] = wwl
            figures["wordline_max_v"] = max(rwl, wwl)
            figures["rd_before_read_fails"] = rd_before_read(waves, reads, vdd)
            figures["vddp_at_release_v"] = max(waves.value("vddp", release)
                                               for release, _ in wake_windows(waves, vdd))
            cells_path = args.cells or os.path.join(environment("SIGNOFF_DIR"), "cells.txt")
            contents = final_contents(records, preload_of(args.bench, inverse))
            figures["cells_split_v"] = smallest_split(read_cells(cells_path), contents)

        if args.bench == "powerup":
            early, margin = powerup_ready(waves, records, vdd, period)
            figures["ready_early"] = early
            figures["ready_margin_ns"] = margin * 1e9
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def environment(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise MeasureError(f"{name} is not set")
    return value


if __name__ == "__main__":
    sys.exit(main())
