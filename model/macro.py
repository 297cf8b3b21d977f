# ----------------------------------------------------------------------------
# macro.py    Whole-macro access run of the extracted core
# ----------------------------------------------------------------------------
"""One short transistor run of the whole macro, as farrow reads the far row.

Edge 0 writes the farrow word W to row 15 while reading row 0 (which holds
~W), and edge 1 reads row 15.  Every RD bit moves at edge
1, and the access is taken from CLK to the latest RD crossing, by the same
code as farrow's.  The preload is farrow's, so rows 1 to 14 leak into
columns 0 to 7.
"""

import sys
from pathlib import Path

from model import spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

PERIOD_NS = 10.0
FIRST_EDGE_NS = 1.0
# past the point where measure.py samples the second read's RD
STOP_NS = FIRST_EDGE_NS + 1.96 * PERIOD_NS


def deck(header, netlist, vdd):
    tper = PERIOD_NS
    t0 = FIRST_EDGE_NS
    edge = 0.05
    word = measure.FARROW_WORD

    # inputs change t_H after each edge, as in the macro benches
    def at(cycle, plus=0.0):
        return f"{{{t0 + cycle * tper + plus:.4g}n+thold}}"

    def fall(cycle):
        return f"pwl(0 {vdd} {at(cycle)} {vdd} {at(cycle, edge)} 0)"

    address = f"pwl(0 0 {at(0)} 0 {at(0, edge)} {vdd})"
    write_address = f"pwl(0 {vdd} {at(0)} {vdd} {at(0, edge)} 0)"
    lines = [
        "model access: whole macro with the extracted core, far-row read at SPEED=1",
        f".include {header}",
        f".include {ROOT}/benches/contract.inc",
        f".include {netlist}",
        f".include {ROOT}/spice/lavregbank.spice",
        f".include {ROOT}/benches/macro_pins.inc",
        f".include {ROOT}/benches/supplies.inc",
        f".include {ROOT}/benches/awake.inc",
        f".include {ROOT}/benches/preload_farrow.inc",
        "",
        f"VCLK   s_clk   0 pulse(0 {vdd} {t0}n {edge}n {edge}n {tper / 2 - edge:.4g}n {tper}n)",
        "VSLEEP s_sleep 0 0",
        f"VSPEED s_speed 0 {vdd}",
        f"VRE    s_re    0 {fall(1)}",
        f"VWE    s_we    0 {fall(0)}",
    ]
    for bit in range(4):
        lines.append(f"VRA{bit}   s_ra{bit}   0 {address}")
        lines.append(f"VWA{bit}   s_wa{bit}   0 {write_address}")
    for bit in range(measure.BITS):
        level = vdd if word >> bit & 1 else 0
        lines.append(f"VWD{bit:<3d} s_wd{bit} 0 {level}")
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
        reads = measure.expected_reads(records, measure.preload_of("farrow", 0))
        bits_ok, checked, worst = measure.check_reads(waves, reads, vdd, PERIOD_NS * 1e-9,
                                                      rows={measure.WORDS - 1})
    except measure.MeasureError as error:
        raise spice.SpiceError(f"access run: {error}") from None
    if checked != measure.BITS or bits_ok != checked:
        raise spice.SpiceError(f"access run read {bits_ok} of {checked} bits of row 15")
    if worst is None:
        raise spice.SpiceError("access run: no RD bit moved")
    return worst, bits_ok
