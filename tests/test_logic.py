# ----------------------------------------------------------------------------
# test_logic.py   Logic bench against planted bugs in the symbol logic
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic.py"


def run_bench(tmp_path, patch=None):
    """Run the logic bench on a copy of rtl/, patched if asked, and read its figures."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    if patch is not None:
        with open(patch) as handle:
            subprocess.run(["patch", "-p1", "-s", "-d", str(copy)], stdin=handle, check=True)

    result = subprocess.run([sys.executable, str(BENCH), "--out", str(tmp_path / "run"),
                             "--rtl", str(copy / "rtl")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = int(value)
    assert sorted(figures) == ["checked", "failures", "reset_unknowns"]
    return figures


def test_clean_logic_passes(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["failures"] == 0
    assert figures["checked"] >= 511
    assert figures["reset_unknowns"] == 0


@pytest.mark.parametrize("case", ["logic_seed_zero.patch", "logic_one_bit.patch",
                                  "logic_tap_x4.patch", "logic_output_no_reset.patch"])
def test_planted_bug_caught(tmp_path, cases, case):
    figures = run_bench(tmp_path, cases / case)
    assert figures["failures"] > 0 or figures["reset_unknowns"] > 0


def test_missing_testbench_fails(tmp_path):
    copy = tmp_path / "project" / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    (copy / "tb" / "gleqa_ctrl_reset_tb.sv").unlink()
    result = subprocess.run([sys.executable, str(BENCH), "--out", str(tmp_path / "run"),
                             "--rtl", str(copy)], capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
