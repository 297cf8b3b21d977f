# ----------------------------------------------------------------------------
# test_measure.py    Known-answer tests of the bench measurements
# ----------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

VDD = 1.2
PERIOD = 10e-9
STEP = 10e-12
WORD = measure.FARROW_WORD
CASES = os.path.join(ROOT, "tests", "cases")


# ============================================================================
# Synthetic bench
# ============================================================================

def level(bit):
    return VDD if bit else 0.0


def step(t, moment, before, after, edge=50e-12):
    if t <= moment:
        return before
    if t >= moment + edge:
        return after
    return before + (after - before) * (t - moment) / edge


def farrow_waves(path, access_rise=1.5e-9, access_fall=1.5e-9, corrupt_bit=None, sleep_fall=None,
                 idle_flip_bit=None, glitch=None, early_rd_bit=None):
    """Edges at 10, 20, 30, 40 and 50 ns as in farrow; RD follows after the given access.

    Edge 5 is idle.  idle_flip_bit flips one RD bit 2 ns after it,
    glitch = (name, time, level) adds a 1 ns triangle on a wordline, and
    early_rd_bit raises one RD bit from 7 to 8 ns, before the first read.
    """
    rows = {1: (0, 15, WORD), 2: (15, 0, WORD), 3: (0, 15, WORD ^ 0xFFFF), 4: (15, None, None)}
    truth = {1: WORD ^ 0xFFFF, 2: WORD, 3: WORD, 4: WORD ^ 0xFFFF}
    names = ["clk", "re", "we", "sleep", "ready", "lclk", "vddp"]
    names += [f"ra{i}" for i in range(4)] + [f"wa{i}" for i in range(4)]
    names += [f"wd{i}" for i in range(16)] + [f"rd{i}" for i in range(16)] + [f"so{i}" for i in range(16)]
    names += [f"rwl{i}" for i in range(16)] + [f"wwl{i}" for i in range(16)]
    end = 6 * PERIOD
    lines = ["time " + " ".join(f"v({name})" for name in names)]
    t = 0.0
    while t <= end + STEP / 2:
        edge_index = int(t // PERIOD)
        phase = t - edge_index * PERIOD
        values = {"clk": level(phase >= 0 and edge_index >= 1 and phase < PERIOD / 2)}
        cycle = int((t + PERIOD / 2) // PERIOD)
        read_row, write_row, data = rows.get(cycle, (None, None, None))
        values["re"] = level(cycle in rows)
        values["we"] = level(write_row is not None)
        for i in range(4):
            values[f"ra{i}"] = level(read_row is not None and read_row >> i & 1)
            values[f"wa{i}"] = level(write_row is not None and write_row >> i & 1)
        for i in range(16):
            values[f"wd{i}"] = level(data is not None and data >> i & 1)
        values["sleep"] = step(t, 0.1e-9, VDD, 0.0) if sleep_fall is None else step(t, sleep_fall, VDD, 0.0)
        values["ready"] = step(t, 6e-9, 0.0, VDD)
        values["vddp"] = VDD
        for i in range(16):
            values[f"rwl{i}"] = values[f"wwl{i}"] = 0.0
        if glitch is not None:
            name, moment, peak = glitch
            values[name] = max(0.0, peak * (1 - abs(t - moment) / 0.5e-9))
        values["lclk"] = 0.0
        for edge in range(1, 5):
            opened = edge * PERIOD + 1.0e-9
            values["lclk"] = max(values["lclk"], step(t, opened, 0, VDD) - step(t, opened + 0.2e-9, 0, VDD))
        for bit in range(16):
            value = 0.0
            so = 0.0
            for edge in range(1, 5):
                word = truth[edge]
                if bit == corrupt_bit and edge == 2:
                    word ^= 1 << bit
                want = word >> bit & 1
                moment = edge * PERIOD + (access_rise if want else access_fall)
                if t >= edge * PERIOD + 0.5e-9:
                    so = level(want)
                value = step(t, moment, value, level(want))
            if bit == idle_flip_bit:
                value = step(t, 5 * PERIOD + 2e-9, value, VDD - value)
            if bit == early_rd_bit:
                value = max(value, step(t, 7e-9, 0, VDD) - step(t, 8e-9, 0, VDD))
            values[f"rd{bit}"] = value
            values[f"so{bit}"] = so
        lines.append(f"{t:.6e} " + " ".join(f"{values[name]:.6e}" for name in names))
        t += STEP
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def figures_of(path, bench="farrow", extra=()):
    import io
    from contextlib import redirect_stdout
    buffer = io.StringIO()
    with redirect_stdout(buffer):
        code = measure.main([bench, "--waves", path, "--vdd", str(VDD), "--speed", "1", *extra])
    assert code == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in buffer.getvalue().splitlines()}


# ============================================================================
# Crossings
# ============================================================================

def test_crossing_of_a_ramp():
    times = [0.0, 1e-9, 2e-9]
    values = [0.0, 1.2, 0.0]
    assert measure.crossings(times, values, 0.6, "rise") == pytest.approx([0.5e-9])
    assert measure.crossings(times, values, 0.6, "fall") == pytest.approx([1.5e-9])
    assert measure.crossings(times, values, 0.3, "either") == pytest.approx([0.25e-9, 1.75e-9])


def test_interpolate_outside_fails():
    with pytest.raises(measure.MeasureError):
        measure.interpolate([0.0, 1.0], [0.0, 1.0], 2.0)


# ============================================================================
# Reads and access
# ============================================================================

def test_farrow_known_access(tmp_path):
    figures = figures_of(farrow_waves(tmp_path / "w.txt"))
    assert figures["bits_ok"] == 32
    assert figures["t_access_ns"] == pytest.approx(1.5 + 0.025, abs=0.02)
    assert figures["so_hold_fails"] == 0


@pytest.mark.parametrize("rise, fall", [(1.2e-9, 2.4e-9), (2.4e-9, 1.2e-9)])
def test_access_takes_the_slower_edge(tmp_path, rise, fall):
    figures = figures_of(farrow_waves(tmp_path / "w.txt", rise, fall))
    assert figures["t_access_ns"] == pytest.approx(2.4 + 0.025, abs=0.02)


def test_first_read_timed_against_a_given_previous_word(tmp_path):
    # RD starts at 0 and the first read (edge 1) gives ~W, rising 1.5 ns later
    waves = measure.Waves(farrow_waves(tmp_path / "w.txt"))
    reads = measure.expected_reads(measure.cycles(waves, VDD), measure.preload_of("farrow", 0))[:1]
    assert measure.check_reads(waves, reads, VDD, PERIOD)[2] is None
    bits_ok, checked, worst = measure.check_reads(waves, reads, VDD, PERIOD, previous=0)
    assert (bits_ok, checked) == (16, 16)
    assert worst == pytest.approx(1.5e-9 + 0.025e-9, abs=0.02e-9)
    # with the read's own word as the previous one no bit moves
    assert measure.check_reads(waves, reads, VDD, PERIOD, previous=WORD ^ 0xFFFF)[2] is None


def test_wrong_bit_is_counted(tmp_path):
    figures = figures_of(farrow_waves(tmp_path / "w.txt", corrupt_bit=5))
    assert figures["bits_ok"] == 31


def test_wake_time_and_ready_margin(tmp_path):
    path = farrow_waves(tmp_path / "w.txt")
    waves = measure.Waves(path)
    records = measure.cycles(waves, VDD)
    reads = measure.expected_reads(records, measure.preload_of("farrow", 0))
    took, margin = measure.wake_time(waves, reads, VDD, PERIOD)
    # first read at 10 ns, data at 11.5 ns + half the edge, SLEEP at 0.1 ns + half its edge
    assert took == pytest.approx(11.525e-9 - 0.125e-9, abs=0.02e-9)
    assert margin == pytest.approx(10e-9 - 6.025e-9, abs=0.02e-9)


def test_powerup_reads_what_was_written(tmp_path):
    # nothing is known before the writes: the first read (row 0) is not
    # counted, and the three reads after writes are
    figures = figures_of(farrow_waves(tmp_path / "w.txt"), "powerup")
    assert figures["bits_checked"] == 48
    assert figures["bits_ok"] == 48
    assert figures["ready_early"] == 0
    # first access at 10 ns, READY crosses at 6 ns plus half its edge
    assert figures["ready_margin_ns"] == pytest.approx(10 - 6.025, abs=0.02)


def test_powerup_wrong_bit_is_counted(tmp_path):
    figures = figures_of(farrow_waves(tmp_path / "w.txt", corrupt_bit=9), "powerup")
    assert figures["bits_ok"] == 47


@pytest.mark.parametrize("sleep_fall, early, margin_ns", [(8e-9, 1, -10.0), (4e-9, 0, 10 - 6.025)])
def test_powerup_ready_before_the_wake(tmp_path, sleep_fall, early, margin_ns):
    # READY rises at 6 ns: before a wake at 8 ns it is early and has no
    # rise after the wake; after a wake at 4 ns it is in order
    path = farrow_waves(tmp_path / "w.txt", sleep_fall=sleep_fall)
    figures = figures_of(path, "powerup")
    assert figures["ready_early"] == early
    assert figures["ready_margin_ns"] == pytest.approx(margin_ns, abs=0.02)


def test_powerup_without_a_wake_fails(tmp_path):
    path = farrow_waves(tmp_path / "w.txt", sleep_fall=70e-9)
    assert measure.main(["powerup", "--waves", path, "--vdd", "1.2", "--speed", "1"]) == 2


def test_checkerboard_words():
    assert measure.checker(0, 0) == 0xAAAA
    assert measure.checker(1, 0) == 0x5555
    assert measure.checker(0, 1) == 0x5555


def test_same_row_collision_is_refused():
    records = [{"edge": 1e-9, "re": True, "we": True, "ra": 3, "wa": 3, "wd": 0}]
    with pytest.raises(measure.MeasureError):
        measure.expected_reads(records, {})


# ============================================================================
# RD held across the idle edge
# ============================================================================

def test_rd_holds_at_the_idle_edge(tmp_path):
    figures = figures_of(farrow_waves(tmp_path / "w.txt"))
    assert figures["rd_hold_fails"] == 0


def test_rd_moving_after_the_idle_edge_is_counted(tmp_path):
    figures = figures_of(farrow_waves(tmp_path / "w.txt", idle_flip_bit=11))
    assert figures["rd_hold_fails"] == 1
    assert figures["bits_ok"] == 32


def test_run_without_an_idle_edge_fails(tmp_path):
    # cut the run before the idle edge's sample point
    path = farrow_waves(tmp_path / "w.txt")
    lines = open(path).read().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 5.5 * PERIOD]
    open(path, "w").write("\n".join(lines[:1] + kept) + "\n")
    assert measure.main(["farrow", "--waves", path, "--vdd", "1.2", "--speed", "1"]) == 2


# ============================================================================
# Wake: wordlines, release lead and cells
# ============================================================================

def wake_waves(tmp_path, glitch=None):
    # SLEEP falls at 0.1 ns, READY rises at 6 ns, first read edge at 10 ns
    path = farrow_waves(tmp_path / "w.txt", glitch=glitch)
    return measure.Waves(path)


@pytest.mark.parametrize("name, rwl, wwl", [("rwl3", 0.15, 0.0), ("wwl12", 0.0, 0.15)])
def test_wordline_peak_while_ready_is_low(tmp_path, name, rwl, wwl):
    waves = wake_waves(tmp_path, glitch=(name, 3e-9, 0.15))
    found_rwl, found_wwl = measure.wordline_peaks(waves, VDD)
    assert found_rwl == pytest.approx(rwl, abs=2e-3)
    assert found_wwl == pytest.approx(wwl, abs=2e-3)


def test_wordline_after_ready_is_not_counted(tmp_path):
    waves = wake_waves(tmp_path, glitch=("wwl5", 8e-9, 0.9))
    assert measure.wordline_peaks(waves, VDD) == (pytest.approx(0.0), pytest.approx(0.0))


def test_release_lead(tmp_path):
    waves = wake_waves(tmp_path)
    records = measure.cycles(waves, VDD)
    reads = measure.expected_reads(records, measure.preload_of("farrow", 0))
    # SLEEP crosses at 0.125 ns, the first read edge at 10.025 ns
    assert measure.release_lead(waves, reads, VDD) == pytest.approx(9.9e-9, abs=0.02e-9)


def write_cells(path, contents, flipped=(), low=(), skip=()):
    lines = []
    for row in range(16):
        for column in range(16):
            if (row, column) in skip:
                continue
            bit = contents[row] >> column & 1
            if (row, column) in flipped:
                bit ^= 1
            q, qb = (1.2, 0.0) if bit else (0.0, 1.2)
            if (row, column) in low:
                q, qb = (0.8, 0.3) if bit else (0.3, 0.8)
            lines.append(f"q_r{row}_c{column} = {q:.6e}")
            lines.append(f"qb_r{row}_c{column} = {qb:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_cells_split_known(tmp_path):
    contents = measure.preload_of("wake", 0)
    cells = measure.read_cells(write_cells(tmp_path / "c.txt", contents, low=[(4, 2), (9, 13)]))
    assert measure.smallest_split(cells, contents) == pytest.approx(0.5)


def test_flipped_cell_splits_negative(tmp_path):
    contents = measure.preload_of("wake", 0)
    cells = measure.read_cells(write_cells(tmp_path / "c.txt", contents, flipped=[(15, 7)], low=[(3, 3)]))
    assert measure.smallest_split(cells, contents) == pytest.approx(-1.2)


def test_missing_cell_fails(tmp_path):
    path = write_cells(tmp_path / "c.txt", measure.preload_of("wake", 0), skip=[(8, 8)])
    with pytest.raises(measure.MeasureError):
        measure.read_cells(path)


def test_garbled_cell_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_cells(os.path.join(CASES, "cells_garbled.txt"))


def test_unknown_row_fails(tmp_path):
    contents = measure.preload_of("wake", 0)
    cells = measure.read_cells(write_cells(tmp_path / "c.txt", contents))
    del contents[6]
    with pytest.raises(measure.MeasureError):
        measure.smallest_split(cells, contents)


def test_final_contents_follow_the_writes():
    records = [{"edge": 1e-9, "re": False, "we": True, "ra": 0, "wa": 15, "wd": 0x1234},
               {"edge": 2e-9, "re": True, "we": False, "ra": 15, "wa": 3, "wd": 0xFFFF}]
    contents = measure.final_contents(records, {15: 0xAAAA, 3: 0x5555})
    assert contents == {15: 0x1234, 3: 0x5555}


def test_wake_command_prints_its_checks(tmp_path):
    path = farrow_waves(tmp_path / "w.txt", glitch=("rwl9", 2e-9, 0.12))
    waves = measure.Waves(path)
    records = measure.cycles(waves, VDD)
    contents = measure.final_contents(records, measure.preload_of("wake", 0))
    cells = write_cells(tmp_path / "c.txt", contents, low=[(0, 0)])
    figures = figures_of(path, "wake", ["--cells", cells])
    assert figures["rwl_max_v"] == pytest.approx(0.12, abs=2e-3)
    assert figures["wordline_max_v"] == pytest.approx(0.12, abs=2e-3)
    assert figures["cells_split_v"] == pytest.approx(0.5)
    assert figures["vddp_at_release_v"] == pytest.approx(VDD)


def test_rd_low_from_the_wake_to_the_first_read(tmp_path):
    waves = wake_waves(tmp_path)
    reads = measure.expected_reads(measure.cycles(waves, VDD), measure.preload_of("farrow", 0))
    assert measure.rd_before_read(waves, reads, VDD) == 0


def test_rd_high_before_the_first_read_is_counted(tmp_path):
    path = farrow_waves(tmp_path / "w.txt", early_rd_bit=6)
    waves = measure.Waves(path)
    reads = measure.expected_reads(measure.cycles(waves, VDD), measure.preload_of("farrow", 0))
    assert measure.rd_before_read(waves, reads, VDD) == 1


def test_wake_without_cell_file_fails(tmp_path):
    path = farrow_waves(tmp_path / "w.txt")
    code = measure.main(["wake", "--waves", path, "--cells", str(tmp_path / "none.txt"), "--vdd", "1.2"])
    assert code == 2


# ============================================================================
# Enables rising just after an idle edge
# ============================================================================

@pytest.mark.parametrize("name, peak", [("wwl7", 0.3), ("rwl2", 0.45)])
def test_wordline_after_the_idle_edge_is_found(tmp_path, name, peak):
    path = farrow_waves(tmp_path / "w.txt", glitch=(name, 52e-9, peak))
    figures = figures_of(path, "holdedge")
    assert figures["wordline_max_v"] == pytest.approx(peak, abs=2e-3)
    assert figures["rd_hold_fails"] == 0


def test_wordline_before_the_idle_edge_is_not_counted(tmp_path):
    # 45 ns lies in the cycle of edge 4, which reads
    path = farrow_waves(tmp_path / "w.txt", glitch=("rwl2", 45e-9, 0.9))
    assert figures_of(path, "holdedge")["wordline_max_v"] == pytest.approx(0.0)


def test_holdedge_counts_rd_moving_and_reads(tmp_path):
    figures = figures_of(farrow_waves(tmp_path / "w.txt", idle_flip_bit=4), "holdedge")
    assert figures["rd_hold_fails"] == 1
    assert figures["bits_checked"] == 32


def test_idle_wordline_peak_without_an_idle_edge_fails(tmp_path):
    waves = measure.Waves(farrow_waves(tmp_path / "w.txt"))
    records = [record for record in measure.cycles(waves, VDD) if record["re"] or record["we"]]
    with pytest.raises(measure.MeasureError):
        measure.idle_wordline_peak(waves, records, PERIOD)


# ============================================================================
# Preloads
# ============================================================================

def test_every_reading_bench_preloads_every_row():
    for bench in ("farrow", "pattern", "wake", "power"):
        assert sorted(measure.preload_of(bench, 0)) == list(range(16))


def test_farrow_leak_pattern():
    rows = measure.preload_of("farrow", 0)
    assert rows[0] == rows[15] == WORD ^ 0xFFFF
    assert all(rows[row] == 0x00FF for row in range(1, 15))


# ============================================================================
# Bad input
# ============================================================================

def test_missing_file_fails(tmp_path):
    assert measure.main(["farrow", "--waves", str(tmp_path / "none.txt"), "--vdd", "1.2"]) == 2


@pytest.mark.parametrize("name", ["waves_garbled.txt", "waves_short_row.txt"])
def test_garbled_file_fails(name):
    assert measure.main(["farrow", "--waves", os.path.join(CASES, name), "--vdd", "1.2"]) == 2


def test_missing_signal_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.2\n")
    assert measure.main(["farrow", "--waves", str(path), "--vdd", "1.2"]) == 2
