#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_figures.py    route violations and slack of the routed lvr_ctrl
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_KEY = "detailedroute__route__drc_errors"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
# OpenSTA reports a design with no constrained path as a huge slack
NO_PATH_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"report not found: {path}")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# routing
# ----------------------------------------------------------------------------

def route_violations(metrics_path, drc_path):
    """Violations after detailed routing, from the metrics and the DRC report, which must agree."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path} is not valid JSON: {error}") from error
    value = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{metrics_path}: no count under {ROUTE_KEY}")

    listed = len(re.findall(r"^\s*violation type:", read_text(drc_path), re.MULTILINE))
    if listed != value:
        raise ReportError(f"{drc_path} lists {listed} violations, the route metrics {value}")
    return value


# ----------------------------------------------------------------------------
# timing
# ----------------------------------------------------------------------------

def corner_slack(log_path, corner):
    """Worst setup and hold slack printed by timing.tcl for one corner."""
    text = read_text(log_path)
    for line in text.splitlines():
        if re.match(r"^\s*(error|\[ERROR)", line, re.IGNORECASE):
            raise ReportError(f"{log_path}: {line.strip()}")
        if re.match(r"^Warning: There (is|are) ", line):
            raise ReportError(f"{log_path}: check_setup: {line.strip()}")

    slacks = {}
    for check in ("setup", "hold"):
        name = f"{check}_slack_{corner}_ns"
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{log_path}: {len(found)} lines for {name}, expected one")
        if not re.fullmatch(NUMBER, found[0]):
            raise ReportError(f"{log_path}: {name} = {found[0]} is not a number")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise ReportError(f"{log_path}: {name} = {found[0]}, no constrained path")
        slacks[name] = value
    return slacks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print route violations and slack of the routed block.")
    parser.add_argument("--route-metrics", required=True, help="metrics JSON of detailed routing")
    parser.add_argument("--route-drc", required=True, help="DRC report of detailed routing")
    for corner in CORNERS:
        parser.add_argument(f"--sta-{corner}", required=True, help=f"timing.tcl log at the {corner} corner")
    args = parser.parse_args(argv)

    try:
        figures = {"route_violations": route_violations(args.route_metrics, args.route_drc)}
        for corner in CORNERS:
            figures.update(corner_slack(getattr(args, f"sta_{corner}"), corner))
    except ReportError as error:
        print(f"flow_figures: error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
