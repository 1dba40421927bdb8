import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

HEAD = "* test cell\n.subckt cell vdd vss a b y\n"
TAIL = "Cw0 a y 1.5e-16\n.ends cell\n"


def finger(name, drain, gate, source, bulk="vss", model="sg13_lv_nmos", ad="0.38p", as_="0.68p",
           pd="2.38u", ps="4.68u", w="2u", l="0.13u"):
    return (f"{name} {drain} {gate} {source} {bulk} {model} ad={ad} pd={pd} as={as_} ps={ps} "
            f"w={w} l={l} pre_layout=0\n")


def devices(text):
    """Parameters of each MOS line of a merged netlist, by name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_"):
            found[words[0]] = {"nets": words[1:5], "model": words[5],
                               **dict(word.split("=") for word in words[6:])}
    return found


def test_two_fingers_merge():
    text = HEAD + finger("X0", "y", "a", "vss") + finger("X1", "y", "a", "vss", w="3u") + TAIL
    merged, fingers, count = merge_fingers.merge(text)
    found = devices(merged)
    assert (fingers, count) == (2, 1)
    assert list(found) == ["X0"]
    assert found["X0"]["nets"] == ["y", "a", "vss", "vss"]
    assert float(found["X0"]["w"]) == pytest.approx(5e-6)
    assert float(found["X0"]["l"]) == pytest.approx(0.13e-6)
    assert found["X0"]["ng"] == "2"
    assert found["X0"]["pre_layout"] == "1"
    assert float(found["X0"]["ad"]) == pytest.approx(0.76e-12)
    assert float(found["X0"]["as"]) == pytest.approx(1.36e-12)


def test_swapped_finger_keeps_its_areas_on_its_nets():
    text = (HEAD + finger("X0", "y", "a", "vss", ad="0.38p", as_="0.68p", pd="2.38u", ps="4.68u")
            + finger("X1", "vss", "a", "y", ad="0.1p", as_="0.2p", pd="1u", ps="3u") + TAIL)
    found = devices(merge_fingers.merge(text)[0])
    assert list(found) == ["X0"]
    assert found["X0"]["nets"] == ["y", "a", "vss", "vss"]
    assert float(found["X0"]["ad"]) == pytest.approx(0.58e-12)
    assert float(found["X0"]["as"]) == pytest.approx(0.78e-12)
    assert float(found["X0"]["pd"]) == pytest.approx(5.38e-6)
    assert float(found["X0"]["ps"]) == pytest.approx(5.68e-6)


@pytest.mark.parametrize("second", [
    finger("X1", "y", "a", "vss", l="0.5u"),
    finger("X1", "y", "b", "vss"),
    finger("X1", "b", "a", "vss"),
    finger("X1", "y", "a", "vss", bulk="vdd"),
    finger("X1", "y", "a", "vss", model="sg13_lv_pmos"),
])
def test_unlike_fingers_stay_apart(second):
    text = HEAD + finger("X0", "y", "a", "vss") + second + finger("X2", "y", "a", "vss") + TAIL
    merged, fingers, count = merge_fingers.merge(text)
    found = devices(merged)
    assert (fingers, count) == (3, 2)
    assert found["X0"]["ng"] == "2"
    assert float(found["X0"]["w"]) == pytest.approx(4e-6)
    assert found["X1"]["ng"] == "1"
    assert float(found["X1"]["w"]) == pytest.approx(2e-6)


def test_other_lines_pass_unchanged():
    text = (HEAD + "X5 a vss cap_cmim l=14u w=14u\n" + finger("X0", "y", "a", "vss")
            + "X6 vdd y vss rppd l=2.8u w=2u\n" + TAIL)
    merged = merge_fingers.merge(text)[0].splitlines()
    assert merged[:3] == HEAD.splitlines() + ["X5 a vss cap_cmim l=14u w=14u"]
    assert merged[4:] == ["X6 vdd y vss rppd l=2.8u w=2u"] + TAIL.splitlines()


def test_scale_suffixes():
    text = HEAD + finger("X0", "y", "a", "vss", w="2000n") + finger("X1", "y", "a", "vss", as_="0.001m") + TAIL
    found = devices(merge_fingers.merge(text)[0])
    assert float(found["X0"]["w"]) == pytest.approx(4e-6)
    assert float(found["X0"]["as"]) == pytest.approx(0.68e-12 + 1e-6)


def test_continuation_lines_are_read():
    text = HEAD + "X0 y a vss vss sg13_lv_nmos ad=0.38p pd=2.38u\n+ as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0\n" + TAIL
    found = devices(merge_fingers.merge(text)[0])
    assert float(found["X0"]["w"]) == pytest.approx(2e-6)


@pytest.mark.parametrize("text", [
    HEAD + "X0 y a vss vss sg13_lv_nmos ad=0.38p l=0.13u pre_layout=0\n" + TAIL,
    HEAD + "X0 y a vss vss sg13_lv_nmos w=2q l=0.13u pre_layout=0\n" + TAIL,
    HEAD + "X0 y a vss vss sg13_lv_nmos w=2u l=0.13u\n" + TAIL,
    HEAD + "X0 y a vss vss sg13_lv_nmos w=2u 0.13u pre_layout=0\n" + TAIL,
    HEAD + "X0 y a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=0\n" + TAIL,
    HEAD + "X5 a vss cap_cmim l=14u w=14u\n" + TAIL,
    "",
    "+ w=2u\n",
])
def test_garbled_input_fails(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_command_fails_on_missing_file(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) != 0
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(HEAD + finger("X0", "y", "a", "vss") + finger("X1", "vss", "a", "y") + TAIL)
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 0
    assert devices((tmp_path / "out.spice").read_text())["X0"]["ng"] == "2"
