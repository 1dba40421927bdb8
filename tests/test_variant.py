import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import variant  # noqa: E402

CORE_FILES = [variant.CORE] + [f"design/{block}" for block in variant.BLOCKS]


@pytest.fixture
def folder(tmp_path):
    shutil.copytree(ROOT / "design", tmp_path / "design")
    return tmp_path


def devices(path):
    return [line for line in path.read_text().splitlines()
            if re.match(r"^X\S+ .*\bsg13_lv_[np]mos\b", line)]


def test_prelayout_marks_every_core_device(folder):
    expected = sum(len(devices(ROOT / name)) for name in CORE_FILES)
    changed = variant.prelayout(folder)
    assert expected > 0
    assert len(changed) == expected
    for name in CORE_FILES:
        for line in devices(folder / name):
            assert re.search(r"\bpre_layout=0(\s|$)", line), line
    shaper = "design/scupl_shaper.sp"
    assert (folder / shaper).read_text() == (ROOT / shaper).read_text()


def test_prelayout_keeps_comments_and_continuations(folder):
    path = folder / "design" / "scupl_pair.sp"
    text, count = re.subn(r"^(Xbleed \S+ \S+ \S+ \S+ sg13_lv_nmos) (w=\S+ l=\S+ ng=\S+)$",
                          r"\1\n+ \2 ; a bleed", path.read_text(), flags=re.MULTILINE)
    assert count == 1
    path.write_text(text)
    variant.prelayout(folder)
    assert re.search(r"^\+ w=\S+ l=\S+ ng=\S+ pre_layout=0 ; a bleed$", path.read_text(), re.MULTILINE)


def test_prelayout_refuses_a_device_that_sets_it(folder):
    path = folder / "design" / "scupl_quench.sp"
    text, count = re.subn(r"^(Xrun .*ng=\d+)$", r"\1 pre_layout=1", path.read_text(), flags=re.MULTILINE)
    assert count == 1
    path.write_text(text)
    with pytest.raises(variant.VariantError, match="already sets pre_layout"):
        variant.prelayout(folder)


def test_prelayout_refuses_an_unknown_block(folder):
    path = folder / "design" / "scupl_core.sp"
    path.write_text(path.read_text().replace(".include scupl_driver.sp", ".include scupl_output.sp"))
    with pytest.raises(variant.VariantError, match="includes"):
        variant.prelayout(folder)


def test_wires_double_the_two_estimates(folder):
    top = (ROOT / "design" / "scupl.sp").read_text()
    before = {net: float(re.search(rf"^Xwire_{net} {net} vss cparasitic c=(\S+)f", top, re.MULTILINE).group(1))
              for net in ("e", "eb")}
    changed = variant.wires(folder)
    assert len(changed) == 2
    top = (folder / "design" / "scupl.sp").read_text()
    for net in ("e", "eb"):
        after = float(re.search(rf"^Xwire_{net} {net} vss cparasitic c=(\S+)f", top, re.MULTILINE).group(1))
        assert after == pytest.approx(2 * before[net])
    assert "Xwire_lp lp vss cparasitic c=10f" in top
    core = "design/scupl_core.sp"
    assert (folder / core).read_text() == (ROOT / core).read_text()


def test_wires_fail_when_an_estimate_is_gone(folder):
    path = folder / "design" / "scupl.sp"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("Xwire_eb ")) + "\n")
    with pytest.raises(variant.VariantError, match="0 cparasitic instances on eb"):
        variant.wires(folder)


def test_wires_fail_on_two_estimates_for_one_net(folder):
    path = folder / "design" / "scupl.sp"
    text, count = re.subn(r"^(Xwire_e e vss cparasitic c=\S+)$", r"\1\nXwire_e_more e vss cparasitic c=3f",
                          path.read_text(), flags=re.MULTILINE)
    assert count == 1
    path.write_text(text)
    with pytest.raises(variant.VariantError, match="2 cparasitic instances on e,"):
        variant.wires(folder)


@pytest.mark.parametrize("value, twice", [("15f", "30f"), ("6f", "12f"), ("0.5p", "1p"), ("2.5f", "5f")])
def test_doubled(value, twice):
    assert variant.doubled(value) == twice


def test_doubled_refuses_an_expression():
    with pytest.raises(variant.VariantError):
        variant.doubled("{wire}")


def test_changed_lines_must_reach_the_netlist(tmp_path):
    netlists = tmp_path / "build" / "corners" / "netlists"
    netlists.mkdir(parents=True)
    (netlists / "scupl_core.schematic.spice").write_text(
        "Xwire_tp tp  vss cparasitic c=30f\nXwire_tn tn vss cparasitic c=15f\n")
    variant.present(tmp_path, [("design/scupl_core.sp", "Xwire_tp tp vss cparasitic c=30f")])
    with pytest.raises(variant.VariantError, match="in no netlist"):
        variant.present(tmp_path, [("design/scupl_core.sp", "Xwire_tn tn vss cparasitic c=30f")])


def test_nothing_ran_fails(tmp_path):
    with pytest.raises(variant.VariantError, match="no netlist"):
        variant.present(tmp_path, [])
