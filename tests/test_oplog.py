# ----------------------------------------------------------------------------
# test_oplog.py    Operating-point fallback detection
# ----------------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import oplog  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_clean_log_passes(capsys):
    assert oplog.main([os.path.join(CASES, "oplog_clean.log")]) == 0
    assert "op_fallback = 0" in capsys.readouterr().out


def test_fallback_fails():
    assert oplog.main([os.path.join(CASES, "oplog_fallback.log")]) == 3


def test_log_without_operating_point_fails():
    assert oplog.main([os.path.join(CASES, "oplog_no_op.log")]) == 2


def test_missing_log_fails(tmp_path):
    assert oplog.main([str(tmp_path / "run.log")]) == 2
