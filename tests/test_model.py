# ----------------------------------------------------------------------------
# test_model.py    Read-path model equations, parsers and probability
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model import __main__ as bench  # noqa: E402
from model import blocks, column, probability, spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
VOLTS = np.linspace(0.0, 1.2, 241)


# ============================================================================
# Bitline equations
# ============================================================================

def test_constant_current_discharge_takes_c_dv_over_i():
    current = np.full_like(VOLTS, 10e-6)
    assert column.time_to(VOLTS, current, 20e-15, 0.6) == pytest.approx(20e-15 * 0.6 / 10e-6, rel=1e-9)
    assert column.time_to(VOLTS, 2 * current, 20e-15, 0.6) == pytest.approx(0.6e-9, rel=1e-9)
    assert column.level_at(VOLTS, current, 20e-15, 0.6e-9) == pytest.approx(0.9, abs=1e-6)


def test_linear_current_follows_the_logarithm():
    current = 1e-5 * (VOLTS - 0.3)
    expected = 20e-15 / 1e-5 * math.log((1.2 - 0.3) / (0.5 - 0.3))
    assert column.time_to(VOLTS, current, 20e-15, 0.5) == pytest.approx(expected, rel=1e-3)


def test_bitline_never_passes_where_its_current_stops():
    current = 1e-5 * (VOLTS - 0.3)
    assert column.time_to(VOLTS, current, 20e-15, 0.2) == math.inf
    assert column.level_at(VOLTS, current, 20e-15, 1e-6) == pytest.approx(0.3, abs=0.006)


def test_equation_input_errors():
    with pytest.raises(ValueError):
        column.time_to(VOLTS[::-1], np.ones_like(VOLTS), 1e-15, 0.5)
    with pytest.raises(ValueError):
        column.time_to(VOLTS, np.ones_like(VOLTS), 0.0, 0.5)
    with pytest.raises(ValueError):
        column.time_to(VOLTS, np.ones_like(VOLTS), 1e-15, 1.5)


# ============================================================================
# Failure probability
# ============================================================================

def synthetic(sigma_cell=0.05, sigma_small=1e-9, replica_amps=10e-6, cell_amps=10e-6):
    """Constant currents, no keeper, no leakage: every time is C dV / I."""
    flat = np.ones_like(VOLTS)
    return {
        "volts": VOLTS, "cell": cell_amps * flat, "leak": 1e-12 * flat, "keeper": 0 * flat,
        "SHORT": replica_amps * flat, "LONG": replica_amps / 2 * flat,
        "c_rbl": 20e-15, "c_rrbl": 20e-15, "sense_trip": 0.6, "detector_trip": 0.6,
        "resolve_level": 0.6, "sigma_cell": sigma_cell, "sigma_short": sigma_small,
        "sigma_long": sigma_small, "sigma_sense": sigma_small, "sigma_detector": sigma_small,
        "sigma_leak": 0.3, "leaking": 15, "group_of_setting": {1: "SHORT", 0: "LONG"},
        "row_to_replica_1": 0.0, "trip_to_lclk_1": 0.0, "row_to_replica_0": 0.0, "trip_to_lclk_0": 0.0,
    }


def test_known_gaussian_tail():
    # the replica reaches its trip at 20f * 0.6 / 10u = 1.2 ns, and the cell
    # (16f * 0.6 / 10u = 0.96 ns) is in time while its current is at least
    # 0.8 of nominal, 4 sigma below it
    p = synthetic()
    p["c_rbl"] = 16e-15
    path = probability.ReadPath(p, 1)
    assert path.edge() == pytest.approx(1.2e-9, rel=1e-6)
    assert path.cell_margin_sigma() == pytest.approx(4.0, rel=1e-3)
    expected = probability.normal_tail(-4.0)
    assert path.p_discharge() == pytest.approx(expected, rel=0.02)
    assert probability.sigma_margin(expected) == pytest.approx(4.0, abs=1e-6)


def test_zero_sigma_gives_zero_or_one():
    passing = probability.ReadPath(synthetic(sigma_cell=1e-9, cell_amps=12e-6), 1)
    failing = probability.ReadPath(synthetic(sigma_cell=1e-9, cell_amps=8e-6), 1)
    assert passing.p_discharge() < 1e-12
    assert failing.p_discharge() == pytest.approx(1.0, abs=1e-9)


def test_slower_tap_gives_more_time():
    fast = probability.ReadPath(synthetic(), 1)
    slow = probability.ReadPath(synthetic(), 0)
    assert slow.edge() == pytest.approx(2 * fast.edge(), rel=1e-6)
    assert slow.p_discharge() < fast.p_discharge()


def test_held_bitline_fails_only_with_leakage_over_its_keeper():
    p = synthetic()
    p["keeper"] = 1e-6 * np.ones_like(VOLTS)
    assert probability.ReadPath(p, 1).p_held() < 1e-12
    p["leak"] = 1e-6 * np.ones_like(VOLTS)
    assert probability.ReadPath(p, 1).p_held() > 0.999


def test_sigma_margin_bounds():
    assert probability.sigma_margin(0.5) == pytest.approx(0.0, abs=1e-9)
    assert probability.sigma_margin(0.0) == math.inf
    with pytest.raises(ValueError):
        probability.sigma_margin(1.5)


def test_worse_of_discharge_and_held_in_both_orders():
    for discharge, held in ((1e-9, 1e-5), (1e-5, 1e-9)):
        assert bench.worse(discharge, held) == 1e-5


# ============================================================================
# Parsers
# ============================================================================

def test_header_mismatch_and_supply():
    text = spice.read_header(CASES / "model_header.spice")
    assert spice.header_vdd(text) == pytest.approx(1.08)
    changed = spice.header_at(text, vdd=1.32, mismatch_seed=5)
    assert ".param vdd=1.32" in changed
    assert "cornerMOSlv.lib mos_ss_mismatch" in changed
    assert "cornerCAP.lib cap_wcs_mismatch" in changed
    assert "cornerDIO.lib dio_ss\n" in changed
    assert "seed=5 " in changed and "seed=1 " not in changed
    assert spice.header_at(text, vdd=1.2) .count("_mismatch") == 0


def test_header_without_supply_fails():
    with pytest.raises(spice.SpiceError):
        spice.read_header(CASES / "model_header_garbled.spice")
    with pytest.raises(spice.SpiceError):
        spice.read_header(CASES / "no_such_header.spice")


def test_net_capacitance_of_the_core_alone():
    text = (CASES / "model_core.spice").read_text()
    caps = spice.net_capacitance(text, "lvr_core", ["RBL15", "RRBL"])
    assert caps["RBL15"] == pytest.approx(5.5e-15)
    assert caps["RRBL"] == pytest.approx(4.5e-15)
    assert "Cw1" not in spice.without_capacitors(text, "lvr_core")
    assert "Cw9" in spice.without_capacitors(text, "lvr_core")


def test_netlist_without_capacitors_or_garbled_fails():
    with pytest.raises(spice.SpiceError):
        spice.net_capacitance((CASES / "model_core_no_caps.spice").read_text(), "lvr_core", ["RBL15"])
    with pytest.raises(spice.SpiceError):
        spice.net_capacitance((CASES / "model_core_garbled.spice").read_text(), "lvr_core", ["RBL15"])
    with pytest.raises(spice.SpiceError):
        spice.net_capacitance((CASES / "model_core.spice").read_text(), "lvr_missing", ["RBL15"])


def test_spice_numbers():
    assert spice.spice_number("2f") == pytest.approx(2e-15)
    assert spice.spice_number("3.5e-15") == pytest.approx(3.5e-15)
    assert spice.spice_number("1.2meg") == pytest.approx(1.2e6)
    with pytest.raises(spice.SpiceError):
        spice.spice_number("fast")


def test_figures_known_and_missing():
    text = (CASES / "model_figures.log").read_text()
    values = spice.figures(text, ["cell_1", "cell_2", "sense_1"])
    assert values["cell_2"] == pytest.approx(9.5e-5)
    with pytest.raises(spice.SpiceError):
        spice.figures(text, ["cell_3"])
    with pytest.raises(spice.SpiceError):
        spice.figures((CASES / "model_figures_garbled.log").read_text(), ["cell_2"])


def test_log_errors_fail():
    with pytest.raises(spice.SpiceError):
        spice.check_log("Error: Could not find include file spice/x.spice\n")
    with pytest.raises(spice.SpiceError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small\n")
    spice.check_log("Note: Simulation executed from .control section\n")


def test_singular_matrix_overcome_by_gmin_stepping_passes():
    spice.check_log("Note: Starting dynamic gmin stepping\n"
                    "Warning: singular matrix:  check node xdut.xwdec.xrow7.n1\n\n"
                    "Note: Dynamic gmin stepping completed\n")


@pytest.mark.parametrize("text", [
    "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n",
    "Warning: singular matrix:  check node a\nNote: Starting dynamic gmin stepping\n"
    "Note: Dynamic gmin stepping completed\n",
    "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    "Warning: singular matrix:  check node a\n",
])
def test_singular_matrix_not_overcome_fails(text):
    with pytest.raises(spice.SpiceError):
        spice.check_log(text)


def test_table_known_and_garbled():
    table = spice.read_table(CASES / "model_table.txt", ["i(vcell)", "v(so)"])
    assert table["scale"] == [0.0, 0.6, 1.2]
    assert table["i(vcell)"][2] == pytest.approx(1e-4)
    assert blocks.first_crossing(table["scale"], table["v(so)"], 0.6) == pytest.approx(0.6)
    with pytest.raises(spice.SpiceError):
        spice.read_table(CASES / "model_table_garbled.txt", ["i(vcell)"])
    with pytest.raises(spice.SpiceError):
        spice.read_table(CASES / "model_table.txt", ["i(vleak)"])


@pytest.mark.parametrize("name, latest", [("model_rd_late_second.txt", 1.5e-9),
                                          ("model_rd_late_first.txt", 1.5e-9)])
def test_latest_register_output_in_both_orders(name, latest):
    waves = measure.Waves(CASES / name)
    edges = [("rd0", "rise"), ("rd1", "fall")]
    assert blocks.latest_crossing(waves, edges, 0.6, 0.0) == pytest.approx(latest, abs=1e-12)


def test_register_output_that_never_moves_fails():
    waves = measure.Waves(CASES / "model_rd_late_first.txt")
    with pytest.raises(spice.SpiceError):
        blocks.latest_crossing(waves, [("rd0", "fall")], 0.6, 0.0)


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["model"]) != 0
    assert bench.main(["failprob"]) != 0


def test_held_bitline_that_never_reaches_the_trip_never_fails():
    p = synthetic()
    p["keeper"] = 1e-6 * np.ones_like(VOLTS)
    p["keeper"][-1] = 0.0
    p["leak"] = 1e-15 * np.ones_like(VOLTS)
    p["sigma_leak"] = 0.01
    assert probability.ReadPath(p, 1).p_held() == 0.0


@pytest.mark.parametrize("times, expected", [([3.0, 2.0, 1.0], 0.5), ([np.inf, 2.0, 1.0], 0.5),
                                             ([np.inf, np.inf, np.inf], 1.0), ([1.0, 0.5, 0.2], -1.0)])
def test_threshold_of_a_falling_time(times, expected):
    assert probability.threshold(times, [-1.0, 0.0, 1.0], 1.5) == pytest.approx(expected)


# ============================================================================
# Monte Carlo record
# ============================================================================

def test_montecarlo_summary_known_answer():
    from model import montecarlo
    result = montecarlo.summary(montecarlo.sample_figures(CASES / "model_montecarlo"))
    assert result["count"] == 3
    assert result["mean"] == pytest.approx(550.0)
    assert result["sigma"] == pytest.approx(20.0)
    assert result["minimum"] == pytest.approx(530.0)
    assert result["failures"] == 1


def test_montecarlo_minimum_in_both_orders():
    from model import montecarlo
    assert montecarlo.summary([(540.0, 2), (520.0, 2)])["minimum"] == 520.0
    assert montecarlo.summary([(520.0, 2), (540.0, 2)])["minimum"] == 520.0


def test_montecarlo_missing_or_garbled_fails(tmp_path):
    from model import montecarlo
    with pytest.raises(spice.SpiceError):
        montecarlo.sample_figures(tmp_path)
    with pytest.raises(spice.SpiceError):
        montecarlo.sample_figures(CASES / "model_montecarlo_garbled")
    with pytest.raises(spice.SpiceError):
        montecarlo.model_figures(CASES / "model_figures.log")
    assert montecarlo.main([str(tmp_path), str(tmp_path / "none.log"), "--out", str(tmp_path / "x.rst")]) != 0
