# ----------------------------------------------------------------------------
# __main__.py    Command benches model and failprob
# ----------------------------------------------------------------------------
"""python3 -m model model | failprob

Run by signoff as command benches, once a corner, in $SIGNOFF_DIR, with the
corner's header and the bench's cells in $SIGNOFF_HEADER and
$SIGNOFF_NETLIST.  Each prints its figures as "name = number" and exits
non-zero when a simulation fails or a figure cannot be read.

failprob's probability is that of one bit of one read going wrong, with the
far column in its worst data: the larger of a discharging bitline's (no
other cell of the column leaking) and a held bitline's (the 15 others
leaking).  It is integrated numerically over the normal mismatch
variables, never counted from samples.
"""

import argparse
import csv
import os
import resource
import sys
from pathlib import Path

import numpy as np

from model import blocks, macro, probability, spice

SEED = 7
LEAKING = 15
MISMATCH_KINDS = ("cell", "short", "long", "leak", "sense", "detector")


# ============================================================================
# Parameters
# ============================================================================

def parameters(context, netlist, capacitances=None, access=True, mismatch=True):
    """Every parameter of the model at the context's corner and supply.

    Without access, the delays come from the shorter read deck, which
    leaves out the clock-to-wordline and LCLK-to-RD pieces.  Without
    mismatch, the mismatch run is left out and every sigma is zero: the
    nominal model is all that the access time needs.
    """
    curves = blocks.curves(context, netlist)
    if mismatch:
        spread = blocks.spread(context, netlist, SEED)
    else:
        spread = {f"sigma_{kind}": 0.0 for kind in MISMATCH_KINDS}
    if capacitances is None:
        capacitances = blocks.capacitance(context, netlist)
    if access:
        delays = blocks.timing(context, netlist, curves["detector_trip"], curves["sense_trip"])
    else:
        delays = blocks.read_delays(context, netlist, curves["detector_trip"], curves["sense_trip"])
    result = dict(curves)
    result.update(spread)
    result.update(delays)
    result["c_rbl"] = capacitances["rbl"]
    result["c_rrbl"] = capacitances["rrbl"]
    result["capacitances"] = capacitances
    result["leaking"] = LEAKING
    result["group_of_setting"] = {setting: blocks.GROUP_OF_TAP[tap] for setting, tap in blocks.TAPS.items()}
    result["vdd"] = context.vdd
    return result


def current_at(p, name, volts):
    return float(np.interp(volts, p["volts"], p[name]))


def model_access(p):
    """SPEED=1 access: clock to replica wordline, replica to its detector, trip to LCLK, LCLK to RD."""
    path = probability.ReadPath(p, 1)
    return p["clk_to_wordline_1"] + path.replica_time() + p["trip_to_lclk_1"] + p["lclk_to_rd"]


def cpu_seconds():
    """CPU time of this command and of the simulations that it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SpiceError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def emit(name, value, digits=6):
    if not np.isfinite(value):
        raise spice.SpiceError(f"figure {name} is not a number")
    print(f"{name} = {value:.{digits}g}", flush=True)


def print_parameters(p, prefix="", mismatch=True):
    emit(f"{prefix}sense_trip_mv", p["sense_trip"] * 1e3)
    emit(f"{prefix}detector_trip_mv", p["detector_trip"] * 1e3)
    vdd = p["vdd"]
    for group in ("SHORT", "LONG"):
        for where, volts in (("full", vdd), ("half", vdd / 2)):
            ratio = current_at(p, group, volts) / current_at(p, "cell", volts)
            emit(f"{prefix}ratio_{group.lower()}_{where}", ratio)
    emit(f"{prefix}cell_ua", current_at(p, "cell", vdd) * 1e6)
    emit(f"{prefix}leak_na", current_at(p, "leak", vdd) * 1e9)
    emit(f"{prefix}keeper_ua", current_at(p, "keeper", p["sense_trip"]) * 1e6)
    if mismatch:
        for kind in ("cell", "short", "long", "leak"):
            emit(f"{prefix}sigma_{kind}_pct", p[f"sigma_{kind}"] * 100)
        emit(f"{prefix}sigma_sense_mv", p["sigma_sense"] * 1e3)
        emit(f"{prefix}sigma_detector_mv", p["sigma_detector"] * 1e3)
    caps = p["capacitances"]
    for name in ("rbl", "rrbl"):
        emit(f"{prefix}c_{name}_wire_ff", caps[f"{name}_wire"] * 1e15)
        emit(f"{prefix}c_{name}_ff", caps[name] * 1e15)
    for setting in (1, 0):
        emit(f"{prefix}row_to_replica_{setting}_ps", p[f"row_to_replica_{setting}"] * 1e12)
        emit(f"{prefix}trip_to_lclk_{setting}_ps", p[f"trip_to_lclk_{setting}"] * 1e12)
        emit(f"{prefix}replica_block_{setting}_ps", p[f"replica_block_{setting}"] * 1e12)
        emit(f"{prefix}replica_model_{setting}_ps", probability.ReadPath(p, setting).replica_time() * 1e12)
    emit(f"{prefix}resolve_level_mv", p["resolve_level"] * 1e3)


# ============================================================================
# Benches
# ============================================================================

def run_model(env):
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    header = spice.read_header(env["SIGNOFF_HEADER"])
    netlist = env["SIGNOFF_NETLIST"]
    context = blocks.Context(header, netlist, folder / "blocks", vdd)

    p = parameters(context, netlist, mismatch=False)
    print_parameters(p, mismatch=False)
    t_model = model_access(p)
    emit("clk_to_wordline_ps", p["clk_to_wordline_1"] * 1e12)
    emit("lclk_to_rd_ps", p["lclk_to_rd"] * 1e12)
    emit("t_access_ns", t_model * 1e9)

    t_sim, _ = macro.access(folder / "access", context.header, netlist, vdd)
    emit("t_access_sim_ns", t_sim * 1e9)
    emit("access_error_pct", abs(t_model - t_sim) / t_sim * 100)
    emit("cpu_s", cpu_seconds())
    return 0


def worse(discharge, held):
    """Failure probability of a bit: the worse of its two data values."""
    return max(discharge, held)


def failure_figures(p):
    figures = {}
    for setting in (1, 0):
        path = probability.ReadPath(p, setting)
        discharge = path.p_discharge()
        held = path.p_held()
        figures[f"p_discharge_speed{setting}"] = discharge
        figures[f"p_held_speed{setting}"] = held
        figures[f"p_fail_speed{setting}"] = worse(discharge, held)
        figures[f"margin_sigma_speed{setting}"] = probability.sigma_margin(worse(discharge, held))
        figures[f"cell_margin_sigma_speed{setting}"] = path.cell_margin_sigma()
    return figures


def run_failprob(env, curve=()):
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    header = spice.read_header(env["SIGNOFF_HEADER"])
    netlist = env["SIGNOFF_NETLIST"]
    supplies = sorted({round(supply, 4) for supply in curve} | {round(vdd, 4)})
    rows = []
    own = None
    capacitances = None
    for supply in supplies:
        context = blocks.Context(header, netlist, folder / f"vdd_{supply:.2f}", supply)
        if capacitances is None:
            capacitances = blocks.capacitance(context, netlist)
        p = parameters(context, netlist, capacitances, access=False)
        figures = failure_figures(p)
        rows.append((supply, figures))
        if abs(supply - vdd) < 1e-6:
            own = (p, figures)
    p, figures = own
    print_parameters(p)
    for name in ("p_discharge_speed1", "p_held_speed1", "p_discharge_speed0", "p_held_speed0"):
        emit(name, figures[name])
    for setting in (1, 0):
        emit(f"p_fail_speed{setting}", figures[f"p_fail_speed{setting}"])
        emit(f"margin_sigma_speed{setting}", min(figures[f"margin_sigma_speed{setting}"], 40.0))
        emit(f"cell_margin_sigma_speed{setting}", figures[f"cell_margin_sigma_speed{setting}"])
        mean, sigma = probability.ReadPath(p, setting).margin_moments()
        emit(f"read_margin_mean_speed{setting}_mv", mean * 1e3)
        emit(f"read_margin_sigma_speed{setting}_mv", sigma * 1e3)

    table = folder / "failprob.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vdd", "p_fail_speed1", "p_fail_speed0", "margin_sigma_speed1", "margin_sigma_speed0"])
        for supply, figures in rows:
            writer.writerow([f"{supply:.2f}"] + [f"{figures[name]:.4g}" for name in
                            ("p_fail_speed1", "p_fail_speed0", "margin_sigma_speed1", "margin_sigma_speed0")])
    print(f"failprob curve: {table}")
    emit("cpu_s", cpu_seconds())
    for supply, figures in rows:
        print(f"failprob vdd {supply:.2f} V: SPEED=1 {figures['p_fail_speed1']:.3g} "
              f"({figures['margin_sigma_speed1']:.2f} sigma), SPEED=0 {figures['p_fail_speed0']:.3g} "
              f"({figures['margin_sigma_speed0']:.2f} sigma)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="read-path model benches")
    parser.add_argument("bench", choices=["model", "failprob"])
    parser.add_argument("--curve", type=float, nargs="+", default=(), metavar="VDD",
                        help="failprob: supplies of the curve beside the corner's own")
    args = parser.parse_args(argv)
    try:
        env = environment()
        if args.bench == "model":
            return run_model(env)
        return run_failprob(env, args.curve)
    except (spice.SpiceError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
