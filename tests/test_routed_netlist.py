# ----------------------------------------------------------------------------
# test_routed_netlist.py    routed block to SPICE with wire capacitance
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import routed_netlist  # noqa: E402


def convert(tmp_path, verilog=None, spef="routed_small.spef", ports="routed_small_ports.spice"):
    verilog_path = CASES / "routed_small.v"
    if verilog is not None:
        verilog_path = tmp_path / "routed.v"
        verilog_path.write_text(verilog)
    out = tmp_path / "out.spice"
    status = routed_netlist.main([
        "--verilog", str(verilog_path), "--spef", str(CASES / spef),
        "--kit-spice", str(CASES / "routed_kit_cells.spice"), "--ports-from", str(CASES / ports),
        "--top", "tiny", "--out", str(out),
    ])
    return status, out


def joined(text):
    return text.replace("\n+ ", " ").splitlines()


def subckt_line(text):
    return next(line for line in joined(text) if line.startswith(".subckt"))


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in joined(text) if line.startswith("X")}


def wire_loads(text):
    loads = {}
    for line in joined(text):
        if line.startswith("Xwire_"):
            fields = line.split()
            assert fields[2:4] == ["VSS", "cparasitic"]
            loads[fields[1]] = fields[4]
    return loads


def small_verilog():
    return (CASES / "routed_small.v").read_text()


# ----------------------------------------------------------------------------
# conversion
# ----------------------------------------------------------------------------

def test_reference_port_order_before_supplies(tmp_path):
    status, out = convert(tmp_path)
    assert status == 0
    assert subckt_line(out.read_text()).split() == ".subckt tiny clk en d1 d0 en_q q1 q0 VDD VSS".split()


def test_pins_by_name_in_kit_order(tmp_path):
    status, out = convert(tmp_path)
    assert status == 0
    cells = instances(out.read_text())
    assert cells["Xclkbuf_1_0__f_clk"] == ["clknet_1_0__leaf_clk", "clknet_0_clk", "VDD", "VSS", "sg13g2_buf_2"]
    assert cells["Xen_q__DFF_PN0_"] == ["en_q", "clknet_1_0__leaf_clk", "en", "net1", "VDD", "VSS",
                                        "sg13g2_dfrbpq_1"]
    assert cells["Xq_1___DFF_P_"] == ["q1", "clknet_1_1__leaf_clk", "d1", "net2", "VDD", "VSS", "sg13g2_dfrbpq_1"]


def test_wire_capacitance_known_answer(tmp_path):
    status, out = convert(tmp_path)
    assert status == 0
    loads = wire_loads(out.read_text())
    assert loads["clknet_1_0__leaf_clk"] == "c=4f"
    assert loads["clknet_1_1__leaf_clk"] == "c=2.7f"
    assert loads["d0"] == "c=1.5f"
    assert loads["d1"] == "c=1.6f"
    assert loads["net1"] == "c=0.4f"
    assert len(loads) == 12


def test_capacitance_unit_is_read(tmp_path):
    (tmp_path / "ff").mkdir()
    (tmp_path / "pf").mkdir()
    status_ff, out_ff = convert(tmp_path / "ff", spef="routed_small_ff.spef")
    status_pf, out_pf = convert(tmp_path / "pf", spef="routed_small.spef")
    assert status_ff == status_pf == 0
    assert wire_loads(out_ff.read_text()) == wire_loads(out_pf.read_text())


def test_unconnected_output_gets_its_own_node(tmp_path):
    status, out = convert(tmp_path)
    assert status == 0
    assert instances(out.read_text())["Xclkload0"][:2] == ["clkload0_Y_open", "clknet_1_1__leaf_clk"]


# ----------------------------------------------------------------------------
# failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("spef", [
    "routed_small_garbled.spef",
    "routed_small_pieces.spef",
    "routed_small_missing_net.spef",
    "routed_small_extra_net.spef",
    "no_such.spef",
])
def test_broken_spef_fails(tmp_path, spef):
    status, out = convert(tmp_path, spef=spef)
    assert status == 1
    assert not out.exists()


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("sg13g2_inv_1 clkload0", "sg13g2_inv_4 clkload0"),
    lambda text: text.replace("endmodule", " assign q[1] = q[0];\nendmodule"),
    lambda text: text.replace(" input en;\n", ""),
    lambda text: text.replace(".D(en),", ".D(1'b0),"),
    lambda text: text.replace(".X(clknet_0_clk));", ".X(clknet_0_clk);"),
    lambda text: text.replace("module tiny", "module other"),
])
def test_garbled_verilog_fails(tmp_path, edit):
    status, out = convert(tmp_path, verilog=edit(small_verilog()))
    assert status == 1
    assert not out.exists()
