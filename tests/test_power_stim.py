# ----------------------------------------------------------------------------
# test_power_stim.py    Stimulus of the power bench
# ----------------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import power_stim  # noqa: E402


def test_level_changes_half_a_nanosecond_after_the_edge_before():
    text = power_stim.pwl([0, 1, 1, 0])
    assert text == ("pwl(0 0 {tc+0*tper} 0 {tc+0*tper+tedge} {vdd}"
                    " {tc+2*tper} {vdd} {tc+2*tper+tedge} 0)")


def test_first_level_holds_from_the_start():
    assert power_stim.pwl([1, 1]) == "pwl(0 {vdd})"
    assert power_stim.pwl([0, 0, 0]) == "pwl(0 0)"


def test_reads_never_target_the_written_row():
    steps = power_stim.sequence(200)
    assert all(read != write for read, write, _ in steps)
    assert len({read for read, _, _ in steps}) == 16
    assert len({data for _, _, data in steps}) > 150


def test_sequence_is_repeatable():
    assert power_stim.sequence() == power_stim.sequence()
    assert power_stim.sequence(seed=0xACE1) != power_stim.sequence(seed=0xBEEF)
