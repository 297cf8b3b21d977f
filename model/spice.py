# ----------------------------------------------------------------------------
# spice.py    ngspice runs, sign-off header and extracted netlist
# ----------------------------------------------------------------------------
"""ngspice runs of the model's block decks.

Every deck includes the corner header and the cell netlist that signoff
wrote for the bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST).  A figure is
printed by a deck as "name = number"; a wrdata table has one scale column
and a header line of names.
"""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class SpiceError(Exception):
    pass


# ============================================================================
# Header
# ============================================================================

def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no header {path}")
    text = path.read_text()
    if not re.search(r"^\.param\s+vdd\s*=", text, re.M):
        raise SpiceError(f"{path}: no .param vdd line")
    if not re.search(r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w+", text, re.M):
        raise SpiceError(f"{path}: no sg13_lv corner library")
    return text


def header_at(text, vdd=None, mismatch_seed=None):
    """The sign-off header at another supply, or with the kit's mismatch on.

    The kit switches mismatch on by its *_mismatch library sections, and
    ngspice draws them from the seed of .option seed.  Every instance of
    one deck gets a draw of its own.
    """
    lines = []
    for line in text.splitlines():
        if vdd is not None and re.match(r"^\.param\s+vdd\s*=", line):
            line = f".param vdd={vdd:.6g}"
        if mismatch_seed is not None:
            match = re.match(r"^(\.lib\s+\S+\s+)(mos|res|cap|hbt)_(\w+?)(_mismatch)?\s*$", line)
            if match:
                line = f"{match.group(1)}{match.group(2)}_{match.group(3)}_mismatch"
            if re.match(r"^\.option", line, re.I):
                line = re.sub(r"seed=\d+", f"seed={mismatch_seed}", line)
                if "seed=" not in line:
                    line += f" seed={mismatch_seed}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def header_vdd(text):
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    if not match:
        raise SpiceError("header has no .param vdd")
    return float(match.group(1))


# ============================================================================
# Extracted netlist
# ============================================================================

def subcircuit_lines(text, name):
    """Lines of one .subckt, its .subckt and .ends lines included."""
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            start = index
        elif start is not None and fields[:1] and fields[0].lower() == ".ends":
            return lines[start:index + 1]
    raise SpiceError(f"no subcircuit {name} in the netlist")


def net_capacitance(text, cell, nets):
    """Capacitance of each net in farads, every capacitor on it counted to ground.

    A coupling capacitor counts fully on both of its nets, since the
    neighbours of a bitline are quiet or move the same way during a read.
    """
    totals = {net: 0.0 for net in nets}
    found = False
    for line in subcircuit_lines(text, cell):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc" or fields[0].startswith("*"):
            continue
        if len(fields) < 4:
            raise SpiceError(f"unreadable capacitor line: {line}")
        found = True
        value = spice_number(fields[3])
        for net in fields[1:3]:
            if net in totals:
                totals[net] += value
    if not found:
        raise SpiceError(f"{cell} has no capacitor: not an extracted netlist")
    for net, value in totals.items():
        if value <= 0:
            raise SpiceError(f"net {net} of {cell} has no capacitance")
    return totals


def without_capacitors(text, cell):
    """The netlist with the capacitors of one subcircuit left out."""
    lines = text.splitlines()
    out = []
    inside = False
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            inside = True
        elif inside and fields[:1] and fields[0].lower() == ".ends":
            inside = False
        if inside and fields and fields[0][0] in "Cc":
            continue
        out.append(line)
    return "\n".join(out) + "\n"


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?\w*", text.strip().lower())
    if not match:
        raise SpiceError(f"unreadable number {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2)]
    return value


# ============================================================================
# Runs
# ============================================================================

def spiceinit_text():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    names = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
    missing = [name for name in names if not (kit / name).is_file()]
    if missing:
        raise SpiceError(f"kit device models missing under {kit}: {', '.join(missing)}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in names]
    # benches include project files by paths from the project's root
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def run(folder, name, deck):
    """Run one deck in batch mode; return its log text, or raise on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    check_log(text, f"{folder / name}.log")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {path}, see {log}")
    return text


FATAL = re.compile(r"^(?:Error|ERROR)\b|error:|Timestep too small|singular matrix|"
                   r"no such vector|failed|simulation\(s\) aborted|could not find", re.I | re.M)


RECOVERED = re.compile(r"^Note: Starting dynamic gmin stepping$(.*?)^Note: Dynamic gmin stepping completed$",
                       re.M | re.S)


def recovered_removed(text):
    """The log without singular-matrix warnings that a completed gmin stepping overcame.

    During the operating point ngspice warns of a singular matrix at a
    node that only subthreshold leakage ties down, and gmin stepping then
    finds the solution.  A warning outside such a completed stepping stays.
    """
    def strip(match):
        inner = "\n".join(line for line in match.group(1).splitlines()
                          if not line.startswith("Warning: singular matrix"))
        return match.group(0).replace(match.group(1), inner)
    return RECOVERED.sub(strip, text)


def check_log(text, where="log"):
    text = recovered_removed(text)
    match = FATAL.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.start())]
        raise SpiceError(f"{where}: {line.strip()}")


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(text, names=None):
    """Figures printed as "name = number"; every name asked for must be there, and a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found[match.group(1).lower()] = value
    for name in names or ():
        if name.lower() not in found:
            raise SpiceError(f"figure {name} was not printed")
        if not math.isfinite(found[name.lower()]):
            raise SpiceError(f"figure {name} is not a number")
    return found


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no table {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise SpiceError(f"{path}: empty")
        columns = {name.lower(): [] for name in header}
        keys = [name.lower() for name in header]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(keys):
                raise SpiceError(f"{path}:{number}: {len(fields)} fields, {len(keys)} expected")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise SpiceError(f"{path}:{number}: unreadable number") from None
            if any(not math.isfinite(value) for value in values):
                raise SpiceError(f"{path}:{number}: not a number")
            for key, value in zip(keys, values):
                columns[key].append(value)
    out = {}
    for name in [header[0].lower()] + [name.lower() for name in names]:
        if name not in columns:
            raise SpiceError(f"{path}: no column {name}")
        if len(columns[name]) < 2:
            raise SpiceError(f"{path}: fewer than two rows")
        out[name] = columns[name]
    out["scale"] = out[header[0].lower()]
    return out
