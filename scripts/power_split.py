# ----------------------------------------------------------------------------
# power_split.py    Power bench with an ammeter in each block's supply
# ----------------------------------------------------------------------------
"""Writes a copy of the macro's top netlist in which every block draws VDDP
and VDD through a zero-volt source of its group, and a copy of the power
deck that includes it and prints each group's power over the worst-data
cycles.  The header passes VDDP to the periphery, so its own share is its
VDD draw less the periphery's VDDP draw.
"""

import argparse
import re
import sys
from pathlib import Path

# instance name without its index, and the group that it counts in
GROUPS = {
    "XCLOCK": "clock",
    "XLRA": "latches",
    "XLWA": "latches",
    "XLWD": "latches",
    "XCTRL": "ctrl",
    "XTIMING": "timing",
    "XREPLICA": "replica",
    "XRDEC": "read_decoder",
    "XWDEC": "write_decoder",
    "XWD": "write_drivers",
    "XCORE": "core",
    "XRO": "readout",
    "XHEADER": "header",
}
SUPPLIES = ("VDDP", "VDD")


class SplitError(Exception):
    pass


def statements(lines):
    """Join continuation lines: each item is (first line index, text)."""
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((index, line.rstrip("\n")))
    return joined


def group_of(instance):
    base = re.sub(r"\d+$", "", instance.upper())
    if base not in GROUPS:
        raise SplitError(f"instance {instance} belongs to no group")
    return GROUPS[base]


def split_top(text, top="lavregbank"):
    """The top netlist with per-group supply nets, and the groups in order."""
    lines = text.splitlines()
    out = []
    groups = []
    inside = False
    for _, statement in statements(lines):
        words = statement.split()
        if not words:
            out.append(statement)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == top:
            inside = True
            out.append(statement)
            continue
        if keyword == ".ends" and inside:
            for group in groups:
                for supply in SUPPLIES:
                    if group == "header" and supply == "VDDP":
                        continue
                    out.append(f"V{supply}_{group} {supply} {supply}_{group} 0")
            out.append(statement)
            inside = False
            continue
        if inside and keyword.startswith("x"):
            group = group_of(words[0])
            if group not in groups:
                groups.append(group)
            nodes = []
            for word in words[1:-1]:
                if word in SUPPLIES and not (group == "header" and word == "VDDP"):
                    nodes.append(f"{word}_{group}")
                else:
                    nodes.append(word)
            out.append(" ".join([words[0]] + nodes + [words[-1]]))
            continue
        out.append(statement)
    if not groups:
        raise SplitError(f"no instance inside subcircuit {top}")
    return "\n".join(out) + "\n", groups


def split_deck(deck_text, top_path, groups):
    """The power deck on the split top, printing each group's power in mW."""
    include = ".include spice/lavregbank.spice"
    if include not in deck_text:
        raise SplitError("the power deck does not include spice/lavregbank.spice")
    text = deck_text.replace(include, f".include {top_path}")
    names = [f"{supply.lower()}_{group}" for group in groups for supply in SUPPLIES
             if not (group == "header" and supply == "VDDP")]
    lines = [f".save i(v.xdut.v{name})" for name in names]
    lines.append(".control")
    for name in names:
        lines.append(f"meas tran q_{name} integ i(v.xdut.v{name}) from=$&worst_from to=$&worst_to")
        # the group's source carries its draw from the rail into the block, the
        # opposite sign of the bench supply's current
        lines.append(f"let p_{name}_mw = -q_{name}*p_scale")
        lines.append(f"print p_{name}_mw")
    lines.append(".endc")
    if not text.rstrip().endswith(".end"):
        raise SplitError("the power deck does not end with .end")
    head = text[:text.rstrip().rfind(".end")]
    return head + "\n".join(lines) + "\n.end\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="power bench split by block")
    parser.add_argument("--top", default="spice/lavregbank.spice")
    parser.add_argument("--deck", default="benches/power.sp")
    parser.add_argument("--out", default="build/power")
    args = parser.parse_args(argv)
    try:
        top_text, groups = split_top(Path(args.top).read_text())
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        top_path = (out / "lavregbank_split.spice").resolve()
        top_path.write_text(top_text)
        (out / "powersplit.sp").write_text(split_deck(Path(args.deck).read_text(), top_path, groups))
    except (OSError, SplitError) as error:
        print(f"power_split: {error}", file=sys.stderr)
        return 2
    print(f"power_split: {len(groups)} groups: {' '.join(groups)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
