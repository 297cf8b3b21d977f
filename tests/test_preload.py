# ----------------------------------------------------------------------------
# test_preload.py    Array preloads and the cell readout of the benches
# ----------------------------------------------------------------------------
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import preload  # noqa: E402


def parse_ic(lines):
    """{(row, column): (q, qb)} from .ic lines."""
    found = {}
    for line in lines:
        match = re.match(r"\.ic v\(xdut\.xcore\.xcell_r(\d+)_c(\d+)_q\)=(\S+) "
                         r"v\(xdut\.xcore\.xcell_r\1_c\2_qb\)=(\S+)$", line)
        assert match, line
        found[(int(match.group(1)), int(match.group(2)))] = (float(match.group(3)), float(match.group(4)))
    return found


def test_ic_lines_set_each_bit():
    found = parse_ic(preload.ic_lines({3: 0x8001}))
    assert found[(3, 0)] == (preload.LEVEL, 0.0)
    assert found[(3, 15)] == (preload.LEVEL, 0.0)
    assert found[(3, 1)] == (0.0, preload.LEVEL)
    assert len(found) == 16


def test_every_cell_of_a_bench_is_set():
    found = parse_ic(preload.ic_lines(measure.preload_of("farrow", 0)))
    assert len(found) == 256
    assert found[(7, 7)] == (preload.LEVEL, 0.0)
    assert found[(7, 8)] == (0.0, preload.LEVEL)


def test_cell_node_is_the_only_name(monkeypatch):
    monkeypatch.setattr(preload, "cell_node", lambda row, column, side: f"core.r{row}c{column}{side}")
    assert preload.ic_lines({0: 1})[0] == ".ic v(core.r0c0q)=1.08 v(core.r0c0qb)=0"
    text = "\n".join(preload.cells_end_lines())
    assert "xcell" not in text
    assert "let q_r15_c15 = v(core.r15c15q)[last]" in text


def test_cells_end_prints_every_node_once():
    lines = preload.cells_end_lines()
    names = []
    for line in lines:
        if line.startswith("print "):
            names += line.split()[1:-2]
    assert len(names) == 512 and len(set(names)) == 512
    assert lines.count(".control") == 1 and lines[-1] == ".endc"
    prints = [line for line in lines if line.startswith("print ")]
    assert prints[0].endswith("> cells.txt") and all(line.endswith(">> cells.txt") for line in prints[1:])
    saved = " ".join(line for line in lines if line.startswith(".save"))
    assert saved.count("v(") == 512


def test_committed_files_are_current(tmp_path):
    here = os.path.join(ROOT, "benches")
    for bench in preload.BENCHES:
        path = tmp_path / f"preload_{bench}.inc"
        preload.write(bench, str(path))
        committed = open(os.path.join(here, f"preload_{bench}.inc")).read()
        assert path.read_text().splitlines()[1:] == committed.splitlines()[1:], bench
    committed = open(os.path.join(here, "cells_end.inc")).read().splitlines()[1:]
    assert committed == preload.cells_end_lines()


def test_retention_probes_measure_high_less_low():
    contents = {0: 0b0, 7: 1 << 8, 15: 0b0}
    lines = preload.retention_probe_lines(contents)
    meas = [line for line in lines if line.startswith(".meas")]
    assert len(meas) == 3
    assert "v(xdut.xcore.xcell_r0_c0_qb)-v(xdut.xcore.xcell_r0_c0_q)" in meas[0]
    assert "v(xdut.xcore.xcell_r7_c8_q)-v(xdut.xcore.xcell_r7_c8_qb)" in meas[2]
