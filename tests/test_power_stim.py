# ----------------------------------------------------------------------------
# test_power_stim.py    Stimulus of the power bench
# ----------------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import power_stim  # noqa: E402


def test_level_changes_t_h_after_the_edge_before():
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


def test_worst_data_toggles_every_bit():
    steps = power_stim.worst_sequence()
    contents = power_stim.worst_preload()
    assert sorted(contents) == list(range(16))
    previous_read = previous_data = None
    for read_row, write_row, data in steps:
        assert read_row != write_row
        word = contents[read_row]
        if previous_read is not None:
            assert word ^ previous_read == 0xFFFF
            assert data ^ previous_data == 0xFFFF
        # the write finds its row holding the complement, so every cell flips
        assert contents[write_row] ^ data == 0xFFFF
        contents[write_row] = data
        previous_read, previous_data = word, data


def test_worst_read_rows_toggle_every_address_bit():
    first, second = power_stim.WORST_READ_ROWS
    assert first ^ second == 15
    assert not set(power_stim.WORST_READ_ROWS) & set(power_stim.WORST_WRITE_ROWS)


def test_stimulus_holds_both_sequences():
    text = open(os.path.join(ROOT, "benches", "stim_power.inc")).read()
    # WD0 toggles at each of the first eight edges
    wd0 = [line for line in text.splitlines() if line.startswith("VWD0 ")][0]
    for cycle in range(7):
        assert f"{{tc+{cycle}*tper}}" in wd0
    assert power_stim.pwl([step[2] & 1 for step in power_stim.worst_sequence() + power_stim.sequence()]) in wd0
