# ----------------------------------------------------------------------------
# test_core_bench.py    Far-row discharge deck of the core
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import core_bench  # noqa: E402
import gen_core  # noqa: E402


def test_committed_deck_is_current():
    assert core_bench.DECK.read_text() == core_bench.deck()


def test_every_data_cell_is_preloaded_far_row_high():
    text = core_bench.deck()
    preloads = dict(re.findall(r"v\(xcore\.(xcell_r\d+_c\d+)\.q\)=(\S+)", text))
    assert len(preloads) == 16 * gen_core.COLUMNS
    assert preloads["xcell_r15_c15"] == "{vdd}"
    assert preloads["xcell_r14_c15"] == "0"
    assert {value for cell, value in preloads.items() if not cell.startswith("xcell_r15_")} == {"0"}


def test_core_instance_follows_the_generated_ports():
    text = core_bench.deck()
    joined = re.sub(r"\n\+", " ", text)
    instance = next(line for line in joined.splitlines() if line.startswith("XCORE"))
    nets = instance.split()[1:-1]
    ports = gen_core.port_names(16)
    assert len(nets) == len(ports)
    assert nets == ["0" if port == "VSS" else port for port in ports]
    assert instance.split()[-1] == "lvr_core"


def test_only_far_row_and_precharge_are_stimulated():
    text = core_bench.deck()
    assert re.search(r"^XBRWL15\s+RWL15\s+s_read ", text, re.M)
    assert re.search(r"^XBPRE_N\s+PRE_N\s+s_pre ", text, re.M)
    for row in range(15):
        assert re.search(rf"^XBRWL{row}\s+RWL{row}\s+s_low ", text, re.M)
    for row in range(16):
        assert re.search(rf"^XBWWL{row}\s+WWL{row}\s+s_low ", text, re.M)


def test_figure_runs_from_wordline_to_sense_output():
    text = core_bench.deck()
    assert "meas tran t_rwl when v(RWL15)=$&half rise=1" in text
    assert "meas tran t_so when v(SO15)=$&half rise=1" in text
    assert "let t_discharge_ns = (t_so - t_rwl)*1e9" in text
