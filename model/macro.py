# ----------------------------------------------------------------------------
# macro.py    Whole-macro access run of the extracted core
# ----------------------------------------------------------------------------
"""One short transistor run of the whole macro, as farrow reads the far row.

Row 15 holds the farrow word W, row 0 its inverse and rows 1 to 14 leak
into columns 0 to 7, as in farrow.  The output registers start holding
~W, as after farrow's read of row 0, so every RD bit moves when the first
edge reads row 15, and the access is taken from CLK to the latest RD
crossing by the same code as farrow's.
"""

import sys
from pathlib import Path

from model import blocks, spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import preload  # noqa: E402

PERIOD_NS = 10.0
FIRST_EDGE_NS = 1.0
# one period after the edge, past where measure.py samples the read's RD
STOP_NS = FIRST_EDGE_NS + PERIOD_NS
ROW = measure.WORDS - 1


def register_lines(vdd, word):
    """.ic lines that set every output register's slave to give RD = word."""
    lines = []
    for bit in range(measure.BITS):
        # RD is the complement of the slave node S while ISO is low
        s = 0 if word >> bit & 1 else vdd
        lines.append(f".ic v(xdut.xro{bit}.s)={s:g} v(xdut.xro{bit}.sb)={vdd - s:g}")
    return lines


def deck(header, netlist, vdd):
    tper = PERIOD_NS
    t0 = FIRST_EDGE_NS
    edge = 0.05
    lines = [
        "model access: whole macro with the extracted core, far-row read at SPEED=1",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/lavregbank.spice",
        f".include {ROOT}/benches/macro_pins.inc",
        f".include {ROOT}/benches/macro_options.inc",
        f".include {ROOT}/benches/supplies.inc",
        f".include {ROOT}/benches/awake.inc",
        *preload.ic_lines(blocks.read_contents()),
        *register_lines(vdd, measure.FARROW_WORD ^ measure.ONES),
        "",
        f"VCLK   s_clk   0 pulse(0 {vdd} {t0}n {edge}n {edge}n {tper / 2 - edge:.4g}n {tper}n)",
        "VSLEEP s_sleep 0 0",
        f"VSPEED s_speed 0 {vdd}",
        f"VRE    s_re    0 {vdd}",
        "VWE    s_we    0 0",
    ]
    for bit in range(4):
        lines.append(f"VRA{bit}   s_ra{bit}   0 {vdd}")
        lines.append(f"VWA{bit}   s_wa{bit}   0 0")
    for bit in range(measure.BITS):
        lines.append(f"VWD{bit:<3d} s_wd{bit} 0 0")
    lines += [
        "",
        f".tran 10p {STOP_NS:.4g}n 0 1n",
        f".include {ROOT}/benches/save_pins.inc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def access(folder, header, netlist, vdd):
    """CLK to the latest RD crossing of the far-row read, in seconds."""
    spice.run(folder, "access", deck(header, netlist, vdd))
    try:
        waves = measure.Waves(Path(folder) / "waves.txt")
        records = measure.cycles(waves, vdd)
        reads = measure.expected_reads(records, blocks.read_contents())
        bits_ok, checked, worst = measure.check_reads(waves, reads, vdd, PERIOD_NS * 1e-9, rows={ROW},
                                                      previous=measure.FARROW_WORD ^ measure.ONES)
    except measure.MeasureError as error:
        raise spice.SpiceError(f"access run: {error}") from None
    if checked != measure.BITS or bits_ok != checked:
        raise spice.SpiceError(f"access run read {bits_ok} of {checked} bits of row 15")
    if worst is None:
        raise spice.SpiceError("access run: no RD bit moved")
    return worst, bits_ok
