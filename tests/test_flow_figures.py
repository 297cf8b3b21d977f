# ----------------------------------------------------------------------------
# test_flow_figures.py    route violations and slack of the flow
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402


def run(capsys, metrics="flow_route_clean.json", drc="flow_route_clean.rpt",
        slow="flow_sta_slow.log", fast="flow_sta_fast.log"):
    status = flow_figures.main([
        "--route-metrics", str(CASES / metrics), "--route-drc", str(CASES / drc),
        "--sta-slow", str(CASES / slow), "--sta-fast", str(CASES / fast),
    ])
    out = capsys.readouterr()
    return status, dict(line.split(" = ") for line in out.out.splitlines()), out.err


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_figures_of_a_clean_route(capsys):
    status, figures, _ = run(capsys)
    assert status == 0
    assert figures == {
        "route_violations": "0",
        "setup_slack_slow_ns": "0.561",
        "hold_slack_slow_ns": "0.483",
        "setup_slack_fast_ns": "1.047",
        "hold_slack_fast_ns": "-0.012",
    }


def test_violations_counted(capsys):
    status, figures, _ = run(capsys, metrics="flow_route_two.json", drc="flow_route_two.rpt")
    assert status == 0
    assert figures["route_violations"] == "2"


def test_corner_logs_swapped_fail(capsys):
    status, figures, err = run(capsys, slow="flow_sta_fast.log", fast="flow_sta_slow.log")
    assert status == 1
    assert figures == {}
    assert "setup_slack_slow_ns" in err


# ----------------------------------------------------------------------------
# broken reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", [
    {"metrics": "flow_route_two.json"},
    {"drc": "flow_route_two.rpt"},
    {"metrics": "flow_route_no_key.json"},
    {"metrics": "flow_route_garbled.json"},
    {"drc": "no_such.rpt"},
    {"slow": "flow_sta_no_path.log"},
    {"slow": "flow_sta_unconstrained.log"},
    {"slow": "flow_sta_missing.log"},
    {"slow": "flow_sta_garbled.log"},
    {"slow": "flow_sta_error.log"},
    {"fast": "no_such.log"},
])
def test_broken_report_fails(capsys, case):
    status, figures, err = run(capsys, **case)
    assert status == 1
    assert figures == {}
    assert "error" in err
