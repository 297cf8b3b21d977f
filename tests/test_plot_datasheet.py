# ----------------------------------------------------------------------------
# test_plot_datasheet.py    Readers of the datasheet plot script
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plot_datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_access_known_values():
    access = plot_datasheet.read_access(CASES / "values_access.csv")
    assert access[("ss_cold", 1)] == pytest.approx(2.89003)
    assert access[("ss_cold", 0)] == pytest.approx(3.36115)
    assert access[("ff_hot", 1)] == pytest.approx(1.18934)
    assert len(access) == 10


def test_access_missing_place_fails():
    with pytest.raises(plot_datasheet.FigureError):
        plot_datasheet.read_access(CASES / "values_access_missing.csv")


def test_access_wrong_unit_fails():
    with pytest.raises(plot_datasheet.FigureError):
        plot_datasheet.read_access(CASES / "values_access_unit.csv")


def test_access_no_file_fails(tmp_path):
    assert plot_datasheet.main(["--values", str(tmp_path / "none.csv"), "--access-png", str(tmp_path / "a.png")]) == 1


def test_curve_sorted_by_supply():
    curve = plot_datasheet.read_curve(CASES / "failprob_curve.csv")
    assert curve[0] == (1.08, 3e-7, 1e-9)
    assert curve[1][0] == 1.20


def test_curve_garbled_fails():
    with pytest.raises(plot_datasheet.FigureError):
        plot_datasheet.read_curve(CASES / "failprob_curve_garbled.csv")


def test_plots_written(tmp_path):
    assert plot_datasheet.main([
        "--values", str(CASES / "values_access.csv"), "--access-png", str(tmp_path / "a.png"),
        "--curve", str(CASES / "failprob_curve.csv"), "--failprob-png", str(tmp_path / "f.png"),
    ]) == 0
    assert (tmp_path / "a.png").stat().st_size > 1000
    assert (tmp_path / "f.png").stat().st_size > 1000
