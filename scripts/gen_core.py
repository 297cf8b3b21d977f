#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_core.py    Bitcell array netlist generator
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

COLUMNS = 16
LINE_WIDTH = 100

# ----------------------------------------------------------------------------
# Wire estimate
# ----------------------------------------------------------------------------
# Bitlines run on Metal2 and wordlines on Metal3, both 0.20 um wide at minimum
# space (0.088 ohm/sq, so 0.44 ohm/um). 0.20 fF/um is taken for a line between
# two neighbours at minimum space.
CELL_WIDTH_UM     = 3.60      # wordline pitch, one column
CELL_HEIGHT_UM    = 2.60      # bitline pitch, one row
OHM_PER_UM        = 0.44
FARAD_PER_UM      = 0.20e-15

# ----------------------------------------------------------------------------
# Replica discharge groups
# ----------------------------------------------------------------------------
# Parallel stacks of read-stack devices in series. The first device of each
# stack is gated by the group's wordline, the others by VDDP.
READ_DEVICE = "sg13_lv_nmos w=0.50u l=0.13u ng=1"
GROUPS = (
    # name    wordline      stacks  series
    ("SHORT", "RRWL_SHORT", 2,      7),
    ("LONG",  "RRWL_LONG",  2,      10),
)
GROUP_NOTES = {
    "SHORT": ("short group, 2 stacks of 7, against one cell's read stack at RBL = VDD and VDD/2",
              "tt 0.585 0.615, ss_cold 0.573 0.603, ff_hot 0.582 0.615, sigma 1.5 % (cell 3.4 %)"),
    "LONG":  ("long group, 2 stacks of 10, against one cell's read stack at RBL = VDD and VDD/2",
              "tt 0.409 0.434, ss_cold 0.400 0.424, ff_hot 0.407 0.434, sigma 1.3 % (cell 3.4 %)"),
}


class Line:
    """One bitline or wordline as SEG segments of the kit's wire models."""

    def __init__(self, net, pitches, pitch_um, segments):
        self.net = net
        self.pitches = pitches
        self.segments = segments
        self.resistance = pitches * pitch_um * OHM_PER_UM
        self.capacitance = pitches * pitch_um * FARAD_PER_UM

    def node(self, index):
        if self.segments == 0 or index == 0:
            return self.net
        return f"{self.net}_{index}"

    def tap(self, position):
        """Node at the far edge of pitch `position` (0 is nearest the port)."""
        if self.segments == 0:
            return self.net
        return self.node(math.ceil((position + 1) * self.segments / self.pitches))

    def far_end(self):
        return self.node(self.segments)

    def spice(self):
        if self.segments == 0:
            return []
        lines = []
        resistance = self.resistance / self.segments
        capacitance = self.capacitance / self.segments

        for index in range(1, self.segments + 1):
            lines.append(f"xres_{self.net}_{index:<3d} {self.node(index - 1):<14s} {self.node(index):<14s} "
                         f"Rparasitic R={resistance:.6g}")

        # pi sections, half a segment's capacitance at each end
        for index in range(self.segments + 1):
            share = 0.5 if index in (0, self.segments) else 1.0
            lines.append(f"xcap_{self.net}_{index:<3d} {self.node(index):<14s} {'VSS':<14s} "
                         f"cparasitic c={share * capacitance * 1e15:.6g}f")
        return lines


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def port_names(rows):
    # Supplies come first.  ngspice 45 rewrote a node named like a parameter
    # (VDD against .param vdd) as {vdd} when it stood about a hundred
    # nodes into an instance line, which left the array unpowered.
    ports = ["VDD", "VDDP", "VSS"]
    for prefix in ("RBL", "WBL", "WBLB", "SO"):
        ports += [f"{prefix}{column}" for column in range(COLUMNS)]
    for prefix in ("RWL", "WWL"):
        ports += [f"{prefix}{row}" for row in range(rows)]
    ports += ["RRWL_SHORT", "RRWL_LONG", "RRBL", "PRE_N"]
    return ports


def wrap(words, first, indent="+ "):
    lines = [first]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > LINE_WIDTH:
            lines.append(indent + word)
        else:
            lines[-1] += " " + word
    return lines


def ruled(title):
    rule = "* " + "-" * 76
    return [rule, f"* {title}", rule]


def generate(rows, segments):
    if not isinstance(rows, int) or rows < 1:
        raise ValueError(f"rows must be a positive integer, got {rows!r}")
    if not isinstance(segments, int) or segments < 0:
        raise ValueError(f"segments must be zero or a positive integer, got {segments!r}")

    command = f"python3 scripts/gen_core.py --rows {rows} --seg {segments} -o spice/lvr_core.spice"
    out = [
        "* " + "-" * 76,
        "* lvr_core.spice    Bitcell array, replica column and precharge row",
        "* " + "-" * 76,
        "* Generated by scripts/gen_core.py and not to be edited by hand. Made with",
        f"* {command}",
        "*",
        f"* Wires: bitlines Metal2 over a {CELL_HEIGHT_UM:.2f} um row pitch, wordlines Metal3 over a",
        f"* {CELL_WIDTH_UM:.2f} um column pitch, both {OHM_PER_UM:.2f} ohm/um and "
        f"{FARAD_PER_UM * 1e15:.2f} fF/um, in {segments} segments a line.",
        "",
        "* The core reaches sign-off as a netlist included as it is, so it brings its",
        "* own leaf cells.",
        ".include spice/lvr_bitcell.spice",
        ".include spice/lvr_precharge.spice",
        "",
    ]
    out += wrap(port_names(rows), ".subckt lvr_core")

    read_bitlines = [Line(f"RBL{column}", rows, CELL_HEIGHT_UM, segments) for column in range(COLUMNS)]
    write_bitlines = [Line(f"WBL{column}", rows, CELL_HEIGHT_UM, segments) for column in range(COLUMNS)]
    write_bitbars = [Line(f"WBLB{column}", rows, CELL_HEIGHT_UM, segments) for column in range(COLUMNS)]
    read_wordlines = [Line(f"RWL{row}", COLUMNS, CELL_WIDTH_UM, segments) for row in range(rows)]
    write_wordlines = [Line(f"WWL{row}", COLUMNS, CELL_WIDTH_UM, segments) for row in range(rows)]
    replica_bitline = Line("RRBL", rows, CELL_HEIGHT_UM, segments)
    replica_wordlines = {wordline: Line(wordline, COLUMNS + 1, CELL_WIDTH_UM, segments)
                         for _, wordline, _, _ in GROUPS}

    # data array
    out += [""] + ruled("Data array, row 0 at the precharge row, column 0 at the drivers")
    for row in range(rows):
        out.append("")
        for column in range(COLUMNS):
            nets = (write_bitlines[column].tap(row), write_bitbars[column].tap(row),
                    write_wordlines[row].tap(column), read_bitlines[column].tap(row),
                    read_wordlines[row].tap(column), "VDD", "VSS")
            out.append(f"{f'xcell_r{row}_c{column}':<14s} " + " ".join(f"{net:<9s}" for net in nets) + " lvr_bitcell")

    # replica column
    # Each cell is written to Q = 0 by its own wiring (WBL low, WBLB and WWL
    # high), so its read gate is off as well as its read access and its
    # leakage can never speed the replica.
    out += [""] + ruled("Replica column, held at Q = 0, read stacks off")
    out.append("")
    for row in range(rows):
        nets = ("VSS", "VDD", "VDD", replica_bitline.tap(row), "VSS", "VDD", "VSS")
        out.append(f"{f'xreplica_r{row}':<14s} " + " ".join(f"{net:<9s}" for net in nets) + " lvr_bitcell")

    # replica groups at the far end of both replica lines
    out += [""] + ruled("Replica discharge groups, far row and far column")
    for name, wordline, stacks, series in GROUPS:
        out.append("")
        out += [f"* {text}" for text in GROUP_NOTES[name]]
        gate = replica_wordlines[wordline].far_end()
        for stack in range(stacks):
            upper = replica_bitline.far_end()
            for position in range(series):
                lower = "VSS" if position == series - 1 else f"{name}_S{stack}_N{position}"
                control = gate if position == 0 else "VDDP"
                out.append(f"{f'xgroup_{name.lower()}_s{stack}_d{position}':<19s} {upper:<13s} {control:<13s} "
                           f"{lower:<11s} VSS  {READ_DEVICE}")
                upper = lower

    # dummy rows under the replica wordlines
    out += [""] + ruled("Dummy read-access gates under the replica wordlines")
    for name, wordline, _, _ in GROUPS:
        out.append("")
        for column in range(COLUMNS):
            gate = replica_wordlines[wordline].tap(column)
            out.append(f"xdummy_{name.lower()}_c{column:<3d} VSS  {gate:<14s} VSS  VSS  {READ_DEVICE}")

    # precharge row
    out += [""] + ruled("Precharge row")
    out.append("")
    for column in range(COLUMNS):
        out.append(f"xprecharge_c{column:<3d} RBL{column:<4d} PRE_N  SO{column:<4d} VDDP  VSS  lvr_precharge")
    out.append("xprecharge_replica RRBL    PRE_N  SO_REPLICA VDDP  VSS  lvr_precharge")

    # wire chains
    if segments:
        out += [""] + ruled("Wires")
        for group in (read_bitlines, write_bitlines, write_bitbars, [replica_bitline],
                      read_wordlines, write_wordlines, list(replica_wordlines.values())):
            for line in group:
                out.append("")
                out += line.spice()

    out += ["", ".ends lvr_core", ""]
    return "\n".join(out)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the lvr_core subcircuit.")
    parser.add_argument("--rows", type=int, default=16, help="words in the array")
    parser.add_argument("--seg", type=int, default=8, help="segments a line, 0 for no wires")
    parser.add_argument("-o", "--output", help="output file, standard output if omitted")
    args = parser.parse_args(argv)

    if args.rows < 1:
        parser.error(f"--rows must be at least 1, got {args.rows}")
    if args.seg < 0:
        parser.error(f"--seg must be 0 or more, got {args.seg}")

    text = generate(args.rows, args.seg)
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
