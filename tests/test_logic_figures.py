# ----------------------------------------------------------------------------
# test_logic_figures.py    logic bench and reset test figures
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))

import logic_figures  # noqa: E402


def run(capsys, bench, reset):
    status = logic_figures.main(["--bench", str(CASES / bench), "--reset", str(CASES / reset)])
    return status, capsys.readouterr()


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_clean_logs_give_zero(capsys):
    status, out = run(capsys, "logic_bench_clean.log", "logic_reset_clean.log")
    assert status == 0
    assert figures(out.out) == {"failures": "0", "reset_unknown_outputs": "0"}


def test_counts_are_taken_from_their_own_log(capsys):
    status, out = run(capsys, "logic_bench_failures.log", "logic_reset_unknown.log")
    assert status == 0
    assert figures(out.out) == {"failures": "3", "reset_unknown_outputs": "1"}


def test_logs_in_swapped_places_fail(capsys):
    status, _ = run(capsys, "logic_reset_unknown.log", "logic_bench_failures.log")
    assert status == 1


# ----------------------------------------------------------------------------
# broken logs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench, reset", [
    ("logic_bench_no_finish.log", "logic_reset_clean.log"),
    ("logic_bench_garbled.log", "logic_reset_clean.log"),
    ("logic_bench_twice.log", "logic_reset_clean.log"),
    ("logic_bench_no_checks.log", "logic_reset_clean.log"),
    ("logic_bench_clean.log", "logic_reset_fatal.log"),
    ("logic_bench_clean.log", "logic_reset_missing.log"),
    ("logic_bench_clean.log", "no_such.log"),
])
def test_broken_log_fails(capsys, bench, reset):
    status, out = run(capsys, bench, reset)
    assert status == 1
    assert out.out == ""
    assert "error" in out.err


# ----------------------------------------------------------------------------
# whole script
# ----------------------------------------------------------------------------

def copy_project(tmp_path):
    for folder in ("tb", "rtl"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def run_script(project):
    return subprocess.run(["bash", str(project / "tb" / "run_logic.sh")], capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin"})


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


@needs_icarus
def test_script_on_the_rtl(tmp_path):
    result = run_script(copy_project(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": "0", "reset_unknown_outputs": "0"}


@needs_icarus
def test_script_fails_on_a_compile_error(tmp_path):
    project = copy_project(tmp_path)
    rtl = project / "rtl" / "lvr_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run_script(project)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
