#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_core.py    Bitcell array netlist generator
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

COLUMNS = 16
LINE_WIDTH = 100
BITCELL = Path(__file__).resolve().parents[1] / "spice" / "lvr_bitcell.spice"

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
# stack is gated by the group's wordline, the others by VDDP. The ratios in
# the notes are means over 3 mismatch runs of 40 copies each of
# benches/replica_ratio.sp (signoff sim ... replica_ratio, schematic).
READ_DEVICE = "sg13_lv_nmos w=0.50u l=0.13u ng=1"
GROUPS = (
    # name    wordline      stacks  series
    ("SHORT", "RRWL_SHORT", 3,      8),
    ("LONG",  "RRWL_LONG",  3,      14),
)
GROUP_NOTES = {
    "SHORT": ("short group, 3 stacks of 8, against one cell's read stack at RBL = VDD and VDD/2,",
              "tt 0.763 0.806, ss_cold 0.746 0.786, ff_hot 0.761 0.807, sf_hot 0.754 0.796,",
              "fs_hot 0.743 0.788, spread 1.5 % against the cell's 4.7 % at ss_cold"),
    "LONG":  ("long group, 3 stacks of 14, against one cell's read stack at RBL = VDD and VDD/2,",
              "tt 0.436 0.466, ss_cold 0.425 0.453, ff_hot 0.435 0.466, sf_hot 0.429 0.459,",
              "fs_hot 0.423 0.455, spread 1.2 % against the cell's 4.7 % at ss_cold"),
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


def group_devices(bitlines, gates, notes=True):
    """Series stacks of read devices for each group, top gate on its wordline.

    bitlines and gates map a group's wordline to the nets that its stacks
    hang from and that gate their top devices.
    """
    out = []
    for name, wordline, stacks, series in GROUPS:
        out.append("")
        if notes:
            out += [f"* {text}" for text in GROUP_NOTES[name]]
        for stack in range(stacks):
            upper = bitlines[wordline]
            for position in range(series):
                lower = "VSS" if position == series - 1 else f"{name}_S{stack}_N{position}"
                control = gates[wordline] if position == 0 else "VDDP"
                out.append(f"{f'xgroup_{name.lower()}_s{stack}_d{position}':<19s} {upper:<13s} {control:<13s} "
                           f"{lower:<11s} VSS  {READ_DEVICE}")
                upper = lower
    return out


def replica_section(rows, replica_bitline, replica_wordlines, stacks_only=False):
    """Replica column, discharge groups and dummy rows, as in the core.

    With stacks_only the replica cells are written as their read stacks
    alone (readpath_stack), which load the bitline in the same way.
    """
    out = []

    # replica column
    # Each cell is written to Q = 0 by its own wiring (WBL low, WBLB and WWL
    # high), so its read gate is off as well as its read access and its
    # leakage can never speed the replica.
    out += [""] + ruled("Replica column, held at Q = 0, read stacks off")
    out.append("")
    for row in range(rows):
        if stacks_only:
            nets, cell = (replica_bitline.tap(row), "VSS", "VSS", "VSS"), "readpath_stack"
        else:
            nets, cell = ("VSS", "VDD", "VDD", replica_bitline.tap(row), "VSS", "VDD", "VSS"), "lvr_bitcell"
        out.append(f"{f'xreplica_r{row}':<14s} " + " ".join(f"{net:<9s}" for net in nets) + f" {cell}")

    # replica groups at the far end of both replica lines
    out += [""] + ruled("Replica discharge groups, far row and far column")
    out += group_devices({wordline: replica_bitline.far_end() for wordline in replica_wordlines},
                         {wordline: line.far_end() for wordline, line in replica_wordlines.items()})

    # dummy rows under the replica wordlines
    out += [""] + ruled("Dummy read-access gates under the replica wordlines")
    for name, wordline, _, _ in GROUPS:
        out.append("")
        for column in range(COLUMNS):
            gate = replica_wordlines[wordline].tap(column)
            out.append(f"xdummy_{name.lower()}_c{column:<3d} VSS  {gate:<14s} VSS  VSS  {READ_DEVICE}")
    return out


def replica_lines(rows, segments):
    replica_bitline = Line("RRBL", rows, CELL_HEIGHT_UM, segments)
    replica_wordlines = {wordline: Line(wordline, COLUMNS + 1, CELL_WIDTH_UM, segments)
                         for _, wordline, _, _ in GROUPS}
    return replica_bitline, replica_wordlines


def check_arguments(rows, segments):
    if not isinstance(rows, int) or rows < 1:
        raise ValueError(f"rows must be a positive integer, got {rows!r}")
    if not isinstance(segments, int) or segments < 0:
        raise ValueError(f"segments must be zero or a positive integer, got {segments!r}")


def default_command(rows, segments, output="spice/lvr_core.spice", slice_path=None):
    command = f"python3 scripts/gen_core.py --rows {rows} --seg {segments} -o {output}"
    if slice_path:
        command += f" --slice {slice_path}"
    return command


def generate(rows, segments, command=None):
    check_arguments(rows, segments)

    command = command or default_command(rows, segments)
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
    replica_bitline, replica_wordlines = replica_lines(rows, segments)

    # data array
    out += [""] + ruled("Data array, row 0 at the precharge row, column 0 at the drivers")
    for row in range(rows):
        out.append("")
        for column in range(COLUMNS):
            nets = (write_bitlines[column].tap(row), write_bitbars[column].tap(row),
                    write_wordlines[row].tap(column), read_bitlines[column].tap(row),
                    read_wordlines[row].tap(column), "VDD", "VSS")
            out.append(f"{f'xcell_r{row}_c{column}':<14s} " + " ".join(f"{net:<9s}" for net in nets) + " lvr_bitcell")

    out += replica_section(rows, replica_bitline, replica_wordlines)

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
# Read-path slice for the readpath bench
# ----------------------------------------------------------------------------
# Column 15 twice (a column that reads its far cell and one that holds its
# bitline against the other rows), the far-row read wordline with the gates
# of columns 0 to 14, and the replica section exactly as in the core.

SLICE_COLUMN = COLUMNS - 1
SLICE_PORTS = ["VDD", "VDDP", "VSS", "RWL", "RRWL_SHORT", "RRWL_LONG", "RRBL", "PRE_N",
               "RBL_READ", "RBL_HELD", "SO_READ", "SO_HELD"]


def read_devices(bitcell_text):
    """The XRD_ lines of the bitcell, comments dropped."""
    lines = [line.split("$")[0].rstrip() for line in bitcell_text.splitlines()
             if line.split() and line.split()[0].upper().startswith("XRD_")]
    if len(lines) != 2:
        raise ValueError("the bitcell must have exactly two read devices (XRD_*)")
    return lines


def read_stack(bitcell_text):
    """The bitcell's read stack alone, with its storage node Q as a port."""
    return [".subckt readpath_stack RBL RWL Q VSS"] + read_devices(bitcell_text) + [".ends readpath_stack"]


def weakened_bitcell(bitcell_text):
    """lvr_bitcell as readpath_cell, with both read gates lowered by read_offset.

    The offset stands for a higher threshold of both read devices, the way a
    weak cell of the mismatch spread is weak.
    """
    read_devices(bitcell_text)
    out = []
    for line in bitcell_text.splitlines():
        if line.startswith("*"):
            continue
        fields = line.split("$")[0].split()
        if fields[:2] == [".subckt", "lvr_bitcell"]:
            line = line.replace("lvr_bitcell", "readpath_cell") + " read_offset=0"
        elif fields[:2] == [".ends", "lvr_bitcell"]:
            line = ".ends readpath_cell"
        elif fields and fields[0].upper().startswith("XRD_"):
            gate = fields[2]
            fields[2] = f"{gate}_WEAK"
            out.append(f"V{fields[0][1:]:<6s} {gate:<4s} {gate}_WEAK {{read_offset}}")
            line = " ".join(fields)
        out.append(line)
    return out


def generate_slice(rows, segments, bitcell_text, command=None):
    check_arguments(rows, segments)

    command = command or default_command(rows, segments, slice_path="benches/readpath_slice.inc")
    out = [
        "* " + "-" * 76,
        "* readpath_slice.inc    Read-path slice of the core for the readpath bench",
        "* " + "-" * 76,
        "* Generated by scripts/gen_core.py from spice/lvr_bitcell.spice and the core's",
        "* own wire and replica rules, and not to be edited by hand. Made with",
        f"* {command}",
        "",
        "* The storage nodes of every cell but the two selected ones sit at a rail,",
        "* so those cells are written as their read stacks alone.",
        "",
        "* ============================================================================",
        "* Bitcell with a weakened read stack, for the selected cell of the read column",
        "* ============================================================================",
    ]
    out += weakened_bitcell(bitcell_text)
    out += ["", "* " + "=" * 76, "* Read stack of a bitcell, storage node as a port", "* " + "=" * 76]
    out += read_stack(bitcell_text)
    out += ["", "* " + "=" * 76, "* Replica discharge groups alone, without wires", "* " + "=" * 76]
    out.append(".subckt readpath_groups RRBL_SHORT RRBL_LONG RRWL_SHORT RRWL_LONG VDDP VSS")
    wordlines = [wordline for _, wordline, _, _ in GROUPS]
    for line in group_devices({wordline: wordline.replace("RRWL", "RRBL") for wordline in wordlines},
                              {wordline: wordline for wordline in wordlines}, notes=False):
        out.append(line)
    out.append(".ends readpath_groups")
    out += ["", "* " + "=" * 76, "* Slice", "* " + "=" * 76]
    out += wrap(SLICE_PORTS, ".subckt readpath_slice")

    read_bitline = Line("RBL_READ", rows, CELL_HEIGHT_UM, segments)
    held_bitline = Line("RBL_HELD", rows, CELL_HEIGHT_UM, segments)
    wordline = Line("RWL", COLUMNS, CELL_WIDTH_UM, segments)
    replica_bitline, replica_wordlines = replica_lines(rows, segments)
    far = rows - 1

    # data columns
    for name, bitline in (("read", read_bitline), ("held", held_bitline)):
        out += [""] + ruled(f"Column {SLICE_COLUMN}, {name} case, row {far} selected")
        out.append("")
        for row in range(rows):
            if row == far:
                nets = ("VSS", "VDDP", "VSS", bitline.tap(row), wordline.tap(SLICE_COLUMN), "VDD", "VSS")
                cell = "readpath_cell read_offset={read_offset}" if name == "read" else "lvr_bitcell"
            else:
                nets = (bitline.tap(row), "VSS", "VSS" if name == "read" else "VDD", "VSS")
                cell = "readpath_stack"
            out.append(f"{f'x{name}_r{row}':<14s} " + " ".join(f"{net:<11s}" for net in nets) + f" {cell}")

    # the far row's read-access gates in the other columns
    out += [""] + ruled(f"Read-access gates of row {far} in columns 0 to {SLICE_COLUMN - 1}")
    out.append("")
    for column in range(SLICE_COLUMN):
        out.append(f"xrwl_gate_c{column:<3d} VSS  {wordline.tap(column):<14s} VSS  VSS  {READ_DEVICE}")

    out += replica_section(rows, replica_bitline, replica_wordlines, stacks_only=True)

    out += [""] + ruled("Precharge row")
    out.append("")
    out.append("xprecharge_read    RBL_READ PRE_N  SO_READ    VDDP  VSS  lvr_precharge")
    out.append("xprecharge_held    RBL_HELD PRE_N  SO_HELD    VDDP  VSS  lvr_precharge")
    out.append("xprecharge_replica RRBL     PRE_N  SO_REPLICA VDDP  VSS  lvr_precharge")

    if segments:
        out += [""] + ruled("Wires")
        for line in (read_bitline, held_bitline, replica_bitline, wordline, *replica_wordlines.values()):
            out.append("")
            out += line.spice()

    out += ["", ".ends readpath_slice", ""]
    return "\n".join(out)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the lvr_core subcircuit.")
    parser.add_argument("--rows", type=int, default=16, help="words in the array")
    parser.add_argument("--seg", type=int, default=8, help="segments a line, 0 for no wires")
    parser.add_argument("-o", "--output", help="output file, standard output if omitted")
    parser.add_argument("--slice", help="write the readpath bench's slice to this file as well")
    parser.add_argument("--bitcell", default=str(BITCELL), help="bitcell netlist for the slice")
    args = parser.parse_args(argv)

    if args.rows < 1:
        parser.error(f"--rows must be at least 1, got {args.rows}")
    if args.seg < 0:
        parser.error(f"--seg must be 0 or more, got {args.seg}")

    command = default_command(args.rows, args.seg, args.output or "-", args.slice)
    text = generate(args.rows, args.seg, command)
    slice_text = None
    if args.slice:
        bitcell = Path(args.bitcell)
        if not bitcell.is_file():
            parser.error(f"no bitcell netlist {bitcell}")
        try:
            slice_text = generate_slice(args.rows, args.seg, bitcell.read_text(), command)
        except ValueError as error:
            parser.error(str(error))

    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    if slice_text is not None:
        Path(args.slice).write_text(slice_text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
