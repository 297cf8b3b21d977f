#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_bench.py    Writes the far-row discharge deck of lvr_core
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from gen_core import COLUMNS, port_names  # noqa: E402

ROWS = 16
FAR_ROW = ROWS - 1
FAR_COLUMN = COLUMNS - 1
DECK = ROOT / "benches" / "core_discharge.sp"


def ruled(title):
    rule = "* " + "=" * 76
    return [rule, f"* {title}", rule]


def deck():
    ports = port_names(ROWS)
    idle_low = [port for port in ports
                if port.startswith(("RWL", "WWL", "WBL", "RRWL")) and not port.startswith("WBLB")
                and port != f"RWL{FAR_ROW}"]
    idle_high = [port for port in ports if port.startswith("WBLB")]
    outputs = [port for port in ports if port.startswith("SO")] + ["RRBL"]

    out = [
        f"* core_discharge: row {FAR_ROW} read bitline discharge of lvr_core through the precharge row",
        "* " + "-" * 76,
        "* core_discharge.sp    Far-row read-bitline discharge of the core",
        "* " + "-" * 76,
        "* Typed out by benches/core_bench.py, not to be edited by hand.",
        "*",
        f"* Row {FAR_ROW} holds Q = 1 in every column and rows 0 to {FAR_ROW - 1} hold Q = 0, so",
        f"* every RBL discharges and no unselected read stack helps RBL{FAR_COLUMN}.  The replica",
        "* cells need no preload, since their wiring writes Q = 0.  PRE_N rises",
        f"* at tpre and RWL{FAR_ROW} at tread.  t_discharge_ns runs from RWL{FAR_ROW} at the core's",
        f"* pin crossing VDD/2 to SO{FAR_COLUMN} crossing VDD/2.",
        "",
        ".param tedge = 50p",
        ".param tpre  = 0.5n",
        ".param tread = 0.7n",
        "",
    ]
    out += ruled("Supplies and sources")
    out += [
        "VVDD   VDD    0 {vdd}",
        "VVDDP  VDDP   0 {vdd}",
        "VVDRV  VDRV   0 {vdd}",
        "VLOW   s_low  0 0",
        "VHIGH  s_high 0 {vdd}",
        "VPRE   s_pre  0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd})",
        "VREAD  s_read 0 pwl(0 0 {tread} 0 {tread+tedge} {vdd})",
        "",
    ]

    out += ruled("Core")
    nets = ["0" if port == "VSS" else port for port in ports]
    line = "XCORE"
    lines = []
    for net in nets:
        if len(line) + 1 + len(net) > 96:
            lines.append(line)
            line = "+"
        line += " " + net
    lines.append(line + " lvr_core")
    out += lines + [""]

    out += ruled("Input drivers")
    out.append(f"{'XBPRE_N':<14s} PRE_N        s_pre  VDRV 0 sg13g2_buf_2")
    out.append(f"{'XBRWL' + str(FAR_ROW):<14s} {'RWL' + str(FAR_ROW):<12s} s_read VDRV 0 sg13g2_buf_2")
    for port in idle_low:
        out.append(f"{'XB' + port:<14s} {port:<12s} s_low  VDRV 0 sg13g2_buf_2")
    for port in idle_high:
        out.append(f"{'XB' + port:<14s} {port:<12s} s_high VDRV 0 sg13g2_buf_2")
    out.append("")

    out += ruled("Output loads")
    for port in outputs:
        out.append(f"{'XL' + port:<14s} l_{port:<10s} {port:<12s} VDRV 0 sg13g2_buf_2")
        out.append(f"{'CL' + port:<14s} l_{port:<10s} 0 10f")
    out.append("")

    out += ruled("Stored data")
    for row in range(ROWS):
        q, qb = ("{vdd}", "0") if row == FAR_ROW else ("0", "{vdd}")
        for column in range(COLUMNS):
            cell = f"xcore.xcell_r{row}_c{column}"
            out.append(f".ic v({cell}.q)={q} v({cell}.qb)={qb}")
    out.append("")

    out += ruled("Run and figure")
    out += [
        ".tran 5p {tread+2.5n}",
        f".save v(RWL{FAR_ROW}) v(SO{FAR_COLUMN}) v(RBL{FAR_COLUMN}) v(RRBL) v(PRE_N)",
        ".csparam half = {vdd/2}",
        ".control",
        "run",
        f"meas tran t_rwl when v(RWL{FAR_ROW})=$&half rise=1",
        f"meas tran t_so when v(SO{FAR_COLUMN})=$&half rise=1",
        f"meas tran rbl_at_so_v find v(RBL{FAR_COLUMN}) at=$&t_so",
        "let t_discharge_ns = (t_so - t_rwl)*1e9",
        "print t_discharge_ns rbl_at_so_v",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write benches/core_discharge.sp.")
    parser.add_argument("-o", "--output", default=str(DECK))
    args = parser.parse_args(argv)
    Path(args.output).write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
