# ----------------------------------------------------------------------------
# test_tables.py    delay and gm/ID extraction of the sizing tables
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import tables  # noqa: E402

VDD = 1.2


def ramp(time, start, edge, rising):
    """Linear edge of the given 0-100 % duration starting at start."""
    share = np.clip((time - start) / edge, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def inverter_waves(rise_delay, fall_delay, input_rises_first):
    """Input toggles twice; output follows with known 50 % to 50 % delays."""
    time = np.arange(0.0, 2e-9, 0.5e-12)
    edge = 50e-12
    first, second = 0.4e-9, 1.3e-9
    if input_rises_first:
        vin = np.where(time < second, ramp(time, first, edge, True), ramp(time, second, edge, False))
        out_fall_start = first + fall_delay
        out_rise_start = second + rise_delay
        vout = np.where(time < second, ramp(time, out_fall_start, edge, False), ramp(time, out_rise_start, edge, True))
    else:
        vin = np.where(time < second, ramp(time, first, edge, False), ramp(time, second, edge, True))
        out_rise_start = first + rise_delay
        out_fall_start = second + fall_delay
        vout = np.where(time < second, ramp(time, out_rise_start, edge, True), ramp(time, out_fall_start, edge, False))
    return time, vin, vout


# ----------------------------------------------------------------------------
# FO4 delay extraction
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("input_rises_first", [True, False])
def test_known_rise_and_fall(input_rises_first):
    time, vin, vout = inverter_waves(30e-12, 70e-12, input_rises_first)
    rise, fall = tables.inverter_delays(time, vin, vout, VDD)
    assert rise == pytest.approx(30e-12, abs=0.2e-12)
    assert fall == pytest.approx(70e-12, abs=0.2e-12)


def test_unequal_delays_in_other_order():
    time, vin, vout = inverter_waves(70e-12, 30e-12, True)
    rise, fall = tables.inverter_delays(time, vin, vout, VDD)
    assert rise == pytest.approx(70e-12, abs=0.2e-12)
    assert fall == pytest.approx(30e-12, abs=0.2e-12)


def test_crossing_interpolates():
    found = tables.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.25)
    assert found == [(pytest.approx(0.25), 1), (pytest.approx(1.75), -1)]


def test_stuck_output_fails():
    time, vin, _ = inverter_waves(30e-12, 70e-12, True)
    with pytest.raises(tables.TableError):
        tables.inverter_delays(time, vin, np.full_like(time, VDD), VDD)


def test_non_inverting_stage_fails():
    time, vin, _ = inverter_waves(30e-12, 70e-12, True)
    late = np.interp(time - 900e-12, time, vin, left=0.0)
    with pytest.raises(tables.TableError):
        tables.inverter_delays(time, vin, late, VDD)


# ----------------------------------------------------------------------------
# gm/ID
# ----------------------------------------------------------------------------

def test_square_law_gm_over_id():
    vgs = np.arange(0.5, 1.2, 0.005)
    current = 2e-4 * (vgs - 0.4) ** 2
    _, ratio = tables.gm_over_id(vgs, current)
    inner = slice(1, -1)
    assert np.allclose(ratio[inner], 2.0 / (vgs[inner] - 0.4), rtol=1e-3)


def test_subthreshold_gm_over_id():
    vgs = np.arange(0.0, 0.3, 0.005)
    slope = 1.3 * 0.02585
    current = 1e-12 * np.exp(vgs / slope)
    _, ratio = tables.gm_over_id(vgs, current)

    # central difference over 5 mV reads an exponential 0.4 % high
    assert np.allclose(ratio[1:-1], 1.0 / slope, rtol=1e-2)


def test_p_device_current_sign_ignored():
    vgs = np.arange(0.5, 1.2, 0.005)
    current = -2e-4 * (vgs - 0.4) ** 2
    gm, ratio = tables.gm_over_id(vgs, current)
    assert np.all(gm[1:-1] > 0) and np.all(ratio[1:-1] > 0)


def test_decreasing_sweep_fails():
    with pytest.raises(tables.TableError):
        tables.gm_over_id([0.2, 0.1, 0.0], [1e-6, 1e-7, 1e-8])


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_reads_wrdata(tmp_path):
    path = tmp_path / "fo4.dat"
    path.write_text(" time v(a) v(y)\n 0 0 1.2\n 1e-12 0.1 1.1\n 2e-12 0.2 1.0\n")
    data = tables.read_wrdata(path, ["v(a)", "v(y)"])
    assert list(data["v(y)"]) == [1.2, 1.1, 1.0]


def test_missing_output_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_wrdata(tmp_path / "none.dat", ["v(a)"])


@pytest.mark.parametrize("case", ["tables_garbled.dat", "tables_short_row.dat", "tables_wrong_header.dat",
                                  "tables_truncated.dat"])
def test_garbled_output_fails(case):
    with pytest.raises(tables.TableError):
        tables.read_wrdata(CASES / case, ["v(a)", "v(y)"])


def test_fo4_rows_fail_on_missing_run(tmp_path):
    with pytest.raises(tables.TableError):
        tables.fo4_rows(tables.CORNERS[0], tmp_path)


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", tables.CORNERS, ids=lambda corner: corner.name)
def test_decks_carry_corner(corner):
    for deck in (tables.gmid_deck(corner, "/models"), tables.fo4_deck(corner, "/models", "/cells.spice")):
        assert f"cornerMOSlv.lib mos_{corner.process}\n" in deck
        assert f".temp {corner.temp}\n" in deck
        assert f".param vdd={corner.vdd}\n" in deck


def test_locked_corners():
    assert [(c.name, c.process, c.vdd, c.temp) for c in tables.CORNERS] == [
        ("tt", "tt", 1.20, 27), ("ss_cold", "ss", 1.08, -40), ("ff_hot", "ff", 1.32, 85),
        ("sf_hot", "sf", 1.08, 85), ("fs_hot", "fs", 1.08, 85)]


# ----------------------------------------------------------------------------
# Liberty FO4
# ----------------------------------------------------------------------------
# The known-answer library has linear tables: rise slew 0.02 + 2 C, fall
# slew 0.01 + C, cell_rise 0.01 + 0.5 s + C, cell_fall 0.005 + 0.25 s + 2 C
# (ns, pF), and an input pin of 5 fF (its rise_capacitance of 9 fF must not
# be taken).  At four loads, 20 fF, the chain settles at 60 ps rise and
# 30 ps fall slews, so rise is 45 ps, fall 60 ps and the mean 52.5 ps.

@pytest.mark.parametrize("case", ["liberty_known.lib", "liberty_known_swapped.lib"])
def test_liberty_fo4_known_answer(case):
    text = (CASES / case).read_text()
    assert tables.liberty_fo4(text, "test_inv") == pytest.approx(52.5, abs=1e-6)


def test_liberty_fo4_fanout_scales_the_load():
    # at fanout 2 (10 fF): slews 40 and 20 ps, rise 30 ps, fall 35 ps
    text = (CASES / "liberty_known.lib").read_text()
    assert tables.liberty_fo4(text, "test_inv", fanout=2) == pytest.approx(32.5, abs=1e-6)


def test_bilinear_corners_and_middle():
    table = (np.array([0.0, 1.0]), np.array([0.0, 2.0]), np.array([[1.0, 3.0], [5.0, 7.0]]))
    assert tables.bilinear(table, 0.0, 2.0) == pytest.approx(3.0)
    assert tables.bilinear(table, 1.0, 0.0) == pytest.approx(5.0)
    assert tables.bilinear(table, 0.5, 1.0) == pytest.approx(4.0)


def test_bilinear_outside_fails():
    table = (np.array([0.0, 1.0]), np.array([0.0, 2.0]), np.array([[1.0, 3.0], [5.0, 7.0]]))
    with pytest.raises(tables.TableError):
        tables.bilinear(table, 1.5, 1.0)


@pytest.mark.parametrize("case", ["liberty_garbled.lib", "liberty_short_table.lib"])
def test_garbled_liberty_fails(case):
    with pytest.raises(tables.TableError):
        tables.liberty_fo4((CASES / case).read_text(), "test_inv")


def test_missing_liberty_cell_fails():
    with pytest.raises(tables.TableError):
        tables.liberty_fo4((CASES / "liberty_known.lib").read_text(), "test_inv_2")


def test_fo4_deck_has_two_shaping_stages():
    deck = tables.fo4_deck(tables.CORNERS[0], "/models", "/cells.spice")
    for cell, _, _, _ in tables.FO4_CELLS:
        assert f"x{cell}_shape1 s_{cell} in vdd 0 {cell}\n" in deck
        assert f"x{cell}_shape2 a_{cell} s_{cell} vdd 0 {cell}\n" in deck
        assert deck.count(f" s_{cell} vdd 0 {cell}\n") == 4
        assert deck.count(f" a_{cell} vdd 0 {cell}\n") == 4
        assert deck.count(f" y_{cell} vdd 0 {cell}\n") == 4
