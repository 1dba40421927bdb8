import subprocess
import sys
from pathlib import Path

from test_rules import METAL1, merge, nplus, tie, write_gds

GATE = Path(__file__).resolve().parent.parent / "scripts" / "rule_gate.py"


def gate(path, cell="top"):
    return subprocess.run([sys.executable, str(GATE), str(path), cell],
                          capture_output=True, text=True, timeout=120)


def test_clean_layout_passes(tmp_path):
    path = write_gds(tmp_path / "clean.gds", merge(tie(0, 0), nplus(3, 0, 5, 2), {METAL1: [(0, 5, 2, 6)]}))
    result = gate(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["latchup_violations = 0", "wide_spacing_violations = 0"]


def test_tie_out_of_reach_fails(tmp_path):
    path = write_gds(tmp_path / "far.gds", merge(tie(0, 0), nplus(25, 0, 27, 2), {METAL1: [(0, 5, 2, 6)]}))
    result = gate(path)
    assert result.returncode == 1
    assert "latchup_violations = 1" in result.stdout


def test_spacing_violation_fails(tmp_path):
    lines = {METAL1: [(0, 5, 0.35, 7), (0.56, 5, 0.91, 7)]}
    path = write_gds(tmp_path / "close.gds", merge(tie(0, 0), nplus(3, 0, 5, 2), lines))
    result = gate(path)
    assert result.returncode == 1
    assert "wide_spacing_violations = 1" in result.stdout


def test_missing_file_and_wrong_cell_fail(tmp_path):
    assert gate(tmp_path / "missing.gds").returncode == 2
    path = write_gds(tmp_path / "clean.gds", merge(tie(0, 0), nplus(3, 0, 5, 2), {METAL1: [(0, 5, 2, 6)]}))
    result = gate(path, cell="other")
    assert result.returncode == 2
    assert "=" not in result.stdout
