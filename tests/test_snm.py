# ----------------------------------------------------------------------------
# test_snm.py    Known-answer tests of the hold SNM measurement
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
CASES = os.path.join(ROOT, "tests", "cases")

import snm  # noqa: E402

VDD = 1.2
SWEEP = np.arange(0.0, VDD + 0.5e-3, 1e-3)


def ideal(trip, gain=1000.0):
    """An inverter that switches from VDD to 0 within VDD / gain around trip."""
    return np.clip(VDD / 2 - gain * (SWEEP - trip), 0.0, VDD)


def write_butterfly(path, curves, header=None):
    names = header or ["qb_of_q_awake", "q_of_qb_awake", "qb_of_q_asleep", "q_of_qb_asleep"]
    lines = ["v-sweep " + " ".join(names)]
    for index, level in enumerate(SWEEP):
        lines.append(f"{level:.6e} " + " ".join(f"{curve[index]:.6e}" for curve in curves))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def figures_of(path):
    import io
    from contextlib import redirect_stdout
    buffer = io.StringIO()
    with redirect_stdout(buffer):
        code = snm.main(["--data", path])
    assert code == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in buffer.getvalue().splitlines()}


# ============================================================================
# Known answers
# ============================================================================

def test_ideal_inverters_at_half_supply():
    # two step inverters tripping at VDD/2 leave a square of VDD/2 in each lobe
    zero, one = snm.lobes(SWEEP, ideal(0.6), ideal(0.6))
    assert zero == pytest.approx(0.6, abs=2e-3)
    assert one == pytest.approx(0.6, abs=2e-3)


@pytest.mark.parametrize("first, second, zero, one", [(0.5, 0.7, 0.5, 0.7), (0.7, 0.5, 0.7, 0.5)])
def test_unequal_lobes_in_both_orders(first, second, zero, one):
    # QB(Q) trips at first and Q(QB) at second: the lobe holding 0 spans Q
    # from 0 to first and QB from second to VDD, the lobe holding 1 the rest
    found_zero, found_one = snm.lobes(SWEEP, ideal(first), ideal(second))
    assert found_zero == pytest.approx(zero, abs=2e-3)
    assert found_one == pytest.approx(one, abs=2e-3)


def test_linear_inverters():
    # gain 2 about VDD/2 for both: the lobe's square has its corners where
    # the curves meet the rails, x = 0.3 and 0.9, so its side is 0.3 V
    zero, one = snm.lobes(SWEEP, ideal(0.6, 2.0), ideal(0.6, 2.0))
    assert zero == pytest.approx(0.3, abs=2e-3)
    assert one == pytest.approx(0.3, abs=2e-3)


def test_monostable_cell_has_no_margin():
    # gain under 1: the curves cross once, and neither lobe exists
    zero, one = snm.lobes(SWEEP, ideal(0.6, 0.9), ideal(0.6, 0.9))
    assert zero == 0.0 and one == 0.0


def test_lost_lobe_counts_zero():
    # QB(Q) trips at 0.02 V and Q(QB) at 1.18 V: only the lobe holding 1 is left
    zero, one = snm.lobes(SWEEP, ideal(0.02, 50.0), ideal(1.18, 50.0))
    assert zero < 0.02
    assert one > 0.5


def test_command_prints_the_smaller_lobe(tmp_path):
    path = write_butterfly(tmp_path / "b.txt", [ideal(0.5), ideal(0.7), ideal(0.6), ideal(0.6)])
    figures = figures_of(path)
    assert figures["hold_snm_awake_mv"] == pytest.approx(500, abs=2)
    assert figures["hold_snm_awake_lobe0_mv"] == pytest.approx(500, abs=2)
    assert figures["hold_snm_awake_lobe1_mv"] == pytest.approx(700, abs=2)
    assert figures["hold_snm_asleep_mv"] == pytest.approx(600, abs=2)
    assert figures["hold_snm_mv"] == pytest.approx(500, abs=2)


# ============================================================================
# Bad input
# ============================================================================

def test_rising_curve_fails():
    with pytest.raises(snm.SnmError):
        snm.lobes(SWEEP, VDD - ideal(0.6), ideal(0.6))


def test_flat_curve_fails():
    with pytest.raises(snm.SnmError):
        snm.lobes(SWEEP, np.full_like(SWEEP, 0.6), ideal(0.6))


def test_missing_file_fails(tmp_path):
    assert snm.main(["--data", str(tmp_path / "none.txt")]) == 2


def test_garbled_file_fails():
    assert snm.main(["--data", os.path.join(CASES, "butterfly_garbled.txt")]) == 2


def test_missing_column_fails(tmp_path):
    path = write_butterfly(tmp_path / "b.txt", [ideal(0.6)] * 3, ["qb_of_q_awake", "q_of_qb_awake", "qb_of_q_asleep"])
    assert snm.main(["--data", path]) == 2
