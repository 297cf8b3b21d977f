# ----------------------------------------------------------------------------
# test_power_split.py    Tests of the power split netlist writer
# ----------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import power_split  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def split_case():
    with open(os.path.join(CASES, "split_top.spice")) as handle:
        return power_split.split_top(handle.read())


def test_each_block_draws_through_its_group():
    text, groups = split_case()
    assert groups == ["header", "clock", "latches", "readout"]
    assert "XCLOCK CLK CKL CKLB CKE VDDP_clock VSS lvr_clock" in text
    assert "XLWD1 D CKL CKLB wd_l1 VDDP_latches VSS lvr_latch" in text
    assert "XRO0 SO0 LCLK ISO PWROK Q VDDP_readout VDD_readout VSS lvr_readout" in text


def test_header_keeps_the_rail_that_it_drives():
    text, _ = split_case()
    assert "XHEADER SLEEP RRBL VDDP VDD_header VSS CLAMP ISO PWROK READY lvr_header" in text
    assert "VVDD_header VDD VDD_header 0" in text
    assert "VVDDP_header" not in text


def test_one_source_per_group_and_supply():
    text, _ = split_case()
    sources = [line for line in text.splitlines() if line.startswith("VVDD")]
    assert len(sources) == 7
    assert sources.index("VVDDP_latches VDDP VDDP_latches 0") < len(sources)


def test_unknown_instance_fails():
    with pytest.raises(power_split.SplitError):
        power_split.split_top(".subckt lavregbank A VDD VSS\nXMYSTERY A VDDP VSS cell\n.ends lavregbank\n")


def test_top_without_instances_fails():
    with pytest.raises(power_split.SplitError):
        power_split.split_top(".subckt other A\nX1 A VDD cell\n.ends other\n")


def test_deck_takes_the_split_top_and_prints_each_group():
    deck = "power\n.include spice/lavregbank.spice\n.tran 1n 10n\n.end\n"
    text = power_split.split_deck(deck, "/tmp/split.spice", ["header", "latches"])
    assert ".include /tmp/split.spice" in text
    assert "i(v.xdut.vvdd_header)" in text
    assert "i(v.xdut.vvddp_latches)" in text
    assert "i(v.xdut.vvddp_header)" not in text
    assert ".save i(v.xdut.vvddp_latches)" in text
    # a block's draw flows into its ammeter's positive node, against the bench supply's sign
    assert "let p_vddp_latches_mw = -q_vddp_latches*p_scale" in text
    assert text.rstrip().endswith(".end")


def test_deck_without_the_top_fails():
    with pytest.raises(power_split.SplitError):
        power_split.split_deck("power\n.tran 1n 10n\n.end\n", "/tmp/split.spice", ["header"])
