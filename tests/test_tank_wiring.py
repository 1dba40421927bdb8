import re
import subprocess
import sys
from pathlib import Path

import pytest

from layout import tank

ROOT = Path(__file__).resolve().parent.parent
LIMIT = 0.3


def test_via_arrays_count_in_parallel():
    assert tank.via_array("V1", 9) == pytest.approx(1.0)
    assert tank.via_array("V4", 18) == pytest.approx(0.5)
    assert tank.via_array("TV1", 2) == pytest.approx(1.1)


def test_strips_count_squares_along_the_flow():
    assert tank.strip("M1", 10.0, 1.0) == pytest.approx(1.1)
    assert tank.strip("M3", 1.0, 10.0) == pytest.approx(0.0088)
    assert tank.strip("TM1", 4.0, 2.0) == pytest.approx(0.036)


def test_fed_plate_is_a_third_of_its_strip():
    assert tank.fed_plate("M5", 6.0, 2.0) == pytest.approx(tank.strip("M5", 6.0, 2.0) / 3)


def test_side_takes_the_worse_branch_in_either_order():
    parts = [("pad", 0.1), ("stack", 0.05)]
    low, high = [("TopVia1", 0.02)], [("TopMetal1", 0.07)]
    assert tank.side_total(parts, {"tap": low, "tank capacitor": high}) == pytest.approx(0.22)
    assert tank.side_total(parts, {"tap": high, "tank capacitor": low}) == pytest.approx(0.22)


@pytest.mark.parametrize("arguments", [("V1", 0), ("V2", -3)])
def test_empty_via_array_fails(arguments):
    with pytest.raises(ValueError):
        tank.via_array(*arguments)


@pytest.mark.parametrize("arguments", [("M1", -1.0, 1.0), ("M5", 1.0, 0.0)])
def test_garbled_strip_fails(arguments):
    with pytest.raises(ValueError):
        tank.strip(*arguments)
    with pytest.raises(ValueError):
        tank.fed_plate(*arguments)


def test_unknown_layer_fails():
    with pytest.raises(KeyError):
        tank.strip("GatPoly", 1.0, 1.0)


def test_drawn_tank_wiring_is_within_its_limit(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "scupl_core.py"), "--out", str(tmp_path / "core.gds")],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    totals = {}
    for line in run.stdout.splitlines():
        found = re.match(r"tank wiring (tp|tn): (.*); ([0-9.]+) ohm in series$", line)
        if found:
            branches = [float(value) for value in re.findall(r"\(([0-9.]+)\)", found.group(2))]
            assert len(branches) == 2, line
            assert float(found.group(3)) == pytest.approx(max(branches), abs=1e-3), line
            totals[found.group(1)] = float(found.group(3))
    assert set(totals) == {"tp", "tn"}, run.stdout
    for net, ohms in totals.items():
        assert ohms <= LIMIT, f"{net}: {ohms} ohm of tank wiring"
