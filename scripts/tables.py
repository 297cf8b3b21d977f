#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py    gm/ID and FO4 sizing tables from ngspice
# ----------------------------------------------------------------------------

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = (
    Corner("tt",      "tt", 1.20,  27),
    Corner("ss_cold", "ss", 1.08, -40),
    Corner("ff_hot",  "ff", 1.32,  85),
    Corner("sf_hot",  "sf", 1.08,  85),
    Corner("fs_hot",  "fs", 1.08,  85),
)

DEVICES       = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM    = (0.13, 0.5)
WIDTH_UM      = 1.0
VGS_STEP_V    = 0.005

FO4_CELLS = (
    # name           wn_um  wp_um  l_um
    ("lv_inv",       0.50,  1.00,  0.13),
    ("sg13g2_inv_1", 0.74,  1.12,  0.13),
)
FO4_PERIOD_NS = 2.0
FO4_EDGE_PS   = 50

GMID_COLUMNS = ("device", "l_um", "vgs_v", "id_a", "gm_s", "gm_over_id", "id_over_w_a_per_um")
FO4_COLUMNS  = ("cell", "wn_um", "wp_um", "l_um", "rise_ps", "fall_ps", "mean_ps", "liberty_ps")

# The kit's typical Liberty (1.20 V, 25 C) stands beside the tt corner
LIBERTY_CORNER = "tt"


# ----------------------------------------------------------------------------
# kit paths
# ----------------------------------------------------------------------------

def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TableError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    paths = {
        "models": kit / "libs.tech/ngspice/models",
        "spiceinit": kit / "libs.tech/ngspice/.spiceinit",
        "stdcell": kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "liberty": kit / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    }
    for path in paths.values():
        if not path.exists():
            raise TableError(f"kit file not found: {path}")
    return pdk_root, paths


def spiceinit_text(pdk_root, kit_spiceinit):
    """The kit's osdi lines with the kit path filled in, on one thread."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for line in Path(kit_spiceinit).read_text().splitlines():
        if line.strip().startswith("osdi"):
            line = line.replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2").replace("'", "")
            lines.append(line.strip())
    if len(lines) == 2:
        raise TableError(f"no osdi line in {kit_spiceinit}")
    return "\n".join(lines) + "\n"


def corner_header(corner, models):
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        ".options method=gear reltol=1e-4",
    ])


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------

def gmid_deck(corner, models):
    lines = [f"* gm/ID sweep at {corner.name}", corner_header(corner, models), ""]

    # n devices, gate at vgs, drain at vdd/2
    # p devices, gate at vdd - vgs, drain at vdd/2, source and bulk at vdd
    lines += ["vdd vdd 0 {vdd}", "vgs g 0 0", "egp gp 0 vdd g 1", "vmid mid 0 {vdd/2}", ""]
    saves = []
    for device in DEVICES:
        for length in LENGTHS_UM:
            tag = f"{device[-4]}{int(round(length * 100))}"
            meter = f"vid_{tag}"
            if device.endswith("nmos"):
                lines.append(f"{meter} mid d_{tag} 0")
                lines.append(f"xm_{tag} d_{tag} g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1")
            else:
                lines.append(f"{meter} d_{tag} mid 0")
                lines.append(f"xm_{tag} d_{tag} gp vdd vdd {device} w={WIDTH_UM}u l={length}u ng=1")
            saves.append(f"i({meter})")
    lines += [
        "",
        f".dc vgs 0 {{vdd}} {VGS_STEP_V}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata gmid.dat " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fo4_deck(corner, models, stdcell):
    lines = [f"* FO4 inverter delay at {corner.name}", corner_header(corner, models), f".include {stdcell}", ""]

    lines += [
        ".subckt lv_inv y a vdd vss",
        "xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ table reference width",
        "xp y a vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   $ about twice n for balanced edges",
        ".ends lv_inv",
        "",
        "vdd vdd 0 {vdd}",
        f"vin in 0 pulse(0 {{vdd}} 0.1n {FO4_EDGE_PS}p {FO4_EDGE_PS}p "
        f"{FO4_PERIOD_NS / 2 - FO4_EDGE_PS / 1000}n {FO4_PERIOD_NS}n)",
        "",
    ]

    # two shapers, device under test, four loads, each input net with four
    # Every inverter on a shaped or measured net drives four inputs of its
    # own: an unloaded side load switches early and adds Miller charge that
    # a chain of FO4 stages does not have.
    saves = []
    for cell, _, _, _ in FO4_CELLS:
        tag = cell

        def loaded(name, net):
            out = [f"x{tag}_{name} {name}_{tag} {net} vdd 0 {cell}"]
            out += [f"x{tag}_{name}{j} {name}{j}_{tag} {name}_{tag} vdd 0 {cell}" for j in range(4)]
            return out

        lines.append(f"x{tag}_shape1 s_{tag} in vdd 0 {cell}")
        lines.append(f"x{tag}_shape2 a_{tag} s_{tag} vdd 0 {cell}")
        for k in range(3):
            lines += loaded(f"first{k}", f"s_{tag}")
        lines.append(f"x{tag}_dut y_{tag} a_{tag} vdd 0 {cell}")
        for k in range(3):
            lines += loaded(f"side{k}", f"a_{tag}")
        for k in range(4):
            lines += loaded(f"load{k}", f"y_{tag}")
        lines.append("")
        saves += [f"v(a_{tag})", f"v(y_{tag})"]

    stop_ns = FO4_PERIOD_NS + 0.1
    lines += [
        ".save " + " ".join(saves),
        f".tran 0.5p {stop_ns}n 0 0.5p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata fo4.dat " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"ngspice output not found: {path}")
    text = path.read_text().strip().splitlines()
    if len(text) < 3:
        raise TableError(f"{path} holds {len(text)} lines")
    header = text[0].split()
    if len(header) != len(columns) + 1 or [name.lower() for name in header[1:]] != [c.lower() for c in columns]:
        raise TableError(f"{path} header {header} does not match {list(columns)}")
    rows = []
    for number, line in enumerate(text[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TableError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise TableError(f"{path} line {number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(["scale"] + list(columns))}


def gm_over_id(vgs, current):
    """Transconductance by central difference and its ratio to the drain current."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.size < 3 or vgs.size != current.size:
        raise TableError("gm/ID needs at least three matching points")
    if np.any(np.diff(vgs) <= 0):
        raise TableError("VGS sweep is not increasing")
    gm = np.gradient(current, vgs)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(current > 0, gm / current, np.nan)
    return gm, ratio


def crossings(time, voltage, level):
    """Linearly interpolated times where voltage crosses level, with +1 rising or -1 falling."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    above = voltage >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        v0, v1 = voltage[index], voltage[index + 1]
        t0, t1 = time[index], time[index + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        found.append((t, 1 if v1 > v0 else -1))
    return found


def inverter_delays(time, vin, vout, vdd):
    """Rise and fall delay of an inverting stage in seconds, from its last output edges.

    Rise is output rising after input falling, fall is output falling after input rising,
    both at vdd/2.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise TableError("waveform time is not increasing")
    level = vdd / 2
    input_edges = crossings(time, vin, level)
    output_edges = crossings(time, vout, level)
    delays = {}
    for out_time, out_direction in output_edges:
        before = [t for t, d in input_edges if d == -out_direction and t < out_time]
        if not before:
            continue
        key = "rise" if out_direction > 0 else "fall"
        delays[key] = out_time - before[-1]
    for key in ("rise", "fall"):
        if key not in delays:
            raise TableError(f"no output {key} edge after an input edge")
    half_period = (time[-1] - time[0]) / 2
    for key, value in delays.items():
        if not 0 < value < half_period:
            raise TableError(f"{key} delay {value:.3e} s is outside the waveform's half span")
    return delays["rise"], delays["fall"]


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def liberty_group(text, kind, name):
    """Body of the first group "kind (name) { ... }" in Liberty text."""
    pattern = re.compile(rf"\b{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{")
    match = pattern.search(text)
    if not match:
        raise TableError(f"Liberty has no {kind} {name}")
    depth = 1
    index = match.end()
    while depth and index < len(text):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    if depth:
        raise TableError(f"Liberty {kind} {name} is not closed")
    return text[match.end():index - 1]


def liberty_numbers(text, key):
    """Numbers of a complex attribute such as index_1 ("0.1, 0.2") or values ("..", "..")."""
    match = re.search(rf"\b{key}\s*\(([^)]*)\)", text)
    if not match:
        raise TableError(f"Liberty table has no {key}")
    body = match.group(1).replace("\\", " ").replace('"', " ")
    try:
        return [float(field) for field in body.replace(",", " ").split()]
    except ValueError:
        raise TableError(f"Liberty {key} holds a field that is not a number") from None


def liberty_table(text, library, kind):
    """One timing table of a cell as (slews, loads, values) in ns and pF."""
    match = re.search(rf"\b{kind}\s*\(\s*\"?(\w+)\"?\s*\)\s*\{{", text)
    if not match:
        raise TableError(f"Liberty timing has no {kind}")
    template = liberty_group(library, "lu_table_template", match.group(1))
    body = liberty_group(text, kind, match.group(1))
    variables = [re.search(rf"variable_{n}\s*:\s*(\w+)", template) for n in (1, 2)]
    if not all(variables):
        raise TableError(f"Liberty template {match.group(1)} is not two-dimensional")
    order = [variable.group(1) for variable in variables]
    first = liberty_numbers(body if "index_1" in body else template, "index_1")
    second = liberty_numbers(body if "index_2" in body else template, "index_2")
    values = np.array(liberty_numbers(body, "values"))
    if values.size != len(first) * len(second):
        raise TableError(f"Liberty {kind} holds {values.size} values for a {len(first)}x{len(second)} table")
    values = values.reshape(len(first), len(second))
    if order == ["input_net_transition", "total_output_net_capacitance"]:
        return np.array(first), np.array(second), values
    if order == ["total_output_net_capacitance", "input_net_transition"]:
        return np.array(second), np.array(first), values.T
    raise TableError(f"Liberty template variables {order} are not slew and load")


def bilinear(table, slew, load):
    slews, loads, values = table
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise TableError(f"slew {slew:.4g} ns or load {load:.4g} pF is outside the Liberty table")
    i = min(max(np.searchsorted(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(np.searchsorted(loads, load) - 1, 0), len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def liberty_fo4(library, cell, pin="A", fanout=4):
    """Mean FO4 delay in ps of an inverter from its Liberty tables.

    The load is fanout copies of the input pin.  The input slew of each edge
    is the output slew of the opposite edge, iterated until the chain of
    identical stages settles.
    """
    body = liberty_group(library, "cell", cell)
    capacitance = re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)", liberty_group(body, "pin", pin))
    if not capacitance:
        raise TableError(f"Liberty pin {cell}/{pin} has no capacitance")
    load = fanout * float(capacitance.group(1))
    timing = body[body.index("timing"):]
    tables = {kind: liberty_table(timing, library, kind)
              for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    rise_slew = fall_slew = tables["rise_transition"][0][0]
    for _ in range(100):
        new_rise = bilinear(tables["rise_transition"], fall_slew, load)
        new_fall = bilinear(tables["fall_transition"], rise_slew, load)
        settled = abs(new_rise - rise_slew) < 1e-7 and abs(new_fall - fall_slew) < 1e-7
        rise_slew, fall_slew = new_rise, new_fall
        if settled:
            break
    else:
        raise TableError(f"Liberty slews of {cell} do not settle")
    rise = bilinear(tables["cell_rise"], fall_slew, load)
    fall = bilinear(tables["cell_fall"], rise_slew, load)
    return (rise + fall) / 2 * 1e3


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def run_ngspice(folder, deck_name, deck_text, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / deck_name).write_text(deck_text)
    (folder / (Path(deck_name).stem + ".dat")).unlink(missing_ok=True)
    log = folder / (Path(deck_name).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "Error" in text or "error:" in text.lower():
        raise TableError(f"ngspice failed on {folder / deck_name}, see {log}")


def gmid_rows(corner, folder):
    columns = []
    for device in DEVICES:
        for length in LENGTHS_UM:
            tag = f"{device[-4]}{int(round(length * 100))}"
            columns.append((device, length, f"i(vid_{tag})"))
    data = read_wrdata(folder / "gmid.dat", [name for _, _, name in columns])
    vgs = data["scale"]
    if abs(vgs[-1] - corner.vdd) > VGS_STEP_V:
        raise TableError(f"{folder}: sweep ends at {vgs[-1]} V, expected {corner.vdd} V")
    rows = []
    for device, length, name in columns:
        current = np.abs(data[name])
        gm, ratio = gm_over_id(vgs, current)
        for v, i, g, r in zip(vgs, current, gm, ratio):
            rows.append((device, f"{length:.2f}", f"{v:.3f}", f"{i:.6e}", f"{g:.6e}", f"{r:.4f}",
                         f"{i / WIDTH_UM:.6e}"))
    return rows


def fo4_rows(corner, folder, liberty=None):
    """One row a cell; liberty_ps is the kit's figure where a Liberty text is given and has the cell."""
    names = []
    for cell, _, _, _ in FO4_CELLS:
        names += [f"v(a_{cell})", f"v(y_{cell})"]
    data = read_wrdata(folder / "fo4.dat", names)
    rows = []
    for cell, wn, wp, length in FO4_CELLS:
        rise, fall = inverter_delays(data["scale"], data[f"v(a_{cell})"], data[f"v(y_{cell})"], corner.vdd)
        rise_ps, fall_ps = rise * 1e12, fall * 1e12
        kit = f"{liberty_fo4(liberty, cell):.2f}" if liberty is not None and cell.startswith("sg13g2_") else ""
        rows.append((cell, f"{wn:.2f}", f"{wp:.2f}", f"{length:.2f}",
                     f"{rise_ps:.2f}", f"{fall_ps:.2f}", f"{(rise_ps + fall_ps) / 2:.2f}", kit))
    return rows


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def plot_gmid(csv_path, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(csv_path) as handle:
        rows = list(csv.DictReader(handle))
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for device in DEVICES:
        for length in LENGTHS_UM:
            picked = [r for r in rows if r["device"] == device and abs(float(r["l_um"]) - length) < 1e-6]
            density = np.array([float(r["id_over_w_a_per_um"]) for r in picked])
            ratio = np.array([float(r["gm_over_id"]) for r in picked])
            keep = (density > 1e-9) & np.isfinite(ratio)
            axes.semilogx(density[keep] * 1e6, ratio[keep], label=f"{device[-4:]} L={length:g} µm")
    axes.set_xlabel("ID/W (µA/µm)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title("sg13_lv at tt, 1.2 V, 27 °C, VDS = VDD/2", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write gm/ID and FO4 tables at the locked corners.")
    parser.add_argument("--out", default="build/tables", help="output folder")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    parser.add_argument("--corners", nargs="*", default=[c.name for c in CORNERS], help="corner names")
    args = parser.parse_args(argv)

    try:
        if shutil.which("ngspice") is None:
            raise TableError("ngspice is not on PATH")
        unknown = set(args.corners) - {c.name for c in CORNERS}
        if unknown:
            raise TableError(f"unknown corners: {sorted(unknown)}")
        corners = [c for c in CORNERS if c.name in args.corners]
        pdk_root, paths = kit_paths()
        spiceinit = spiceinit_text(pdk_root, paths["spiceinit"])
        out = Path(args.out)

        # simulate
        jobs = []
        for corner in corners:
            folder = out / "run" / corner.name
            jobs.append((folder, "gmid.sp", gmid_deck(corner, paths["models"])))
            jobs.append((folder, "fo4.sp", fo4_deck(corner, paths["models"], paths["stdcell"])))
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
            futures = [pool.submit(run_ngspice, folder, name, text, spiceinit) for folder, name, text in jobs]
            for future in futures:
                future.result()

        # tables
        for corner in corners:
            folder = out / "run" / corner.name
            write_csv(out / f"gmid_{corner.name}.csv", GMID_COLUMNS, gmid_rows(corner, folder))
            liberty = paths["liberty"].read_text() if corner.name == LIBERTY_CORNER else None
            rows = fo4_rows(corner, folder, liberty)
            write_csv(out / f"fo4_{corner.name}.csv", FO4_COLUMNS, rows)
            summary = ", ".join(f"{r[0]} {r[6]} ps" + (f" (typical Liberty {r[7]} ps)" if r[7] else "")
                                for r in rows)
            print(f"tables: {corner.name} FO4 mean {summary}")

        if "tt" in args.corners:
            plot_gmid(out / "gmid_tt.csv", out / "tables.png")
    except TableError as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
