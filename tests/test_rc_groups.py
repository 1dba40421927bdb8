import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import rc_groups  # noqa: E402

NETLIST = """\
* test core
.subckt scupl_core vdd vss e eb tp
X0 tp__a_1t0 e__label1xt1 tail__a_2t3 vss__label8xt1 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 tp__a_1t1 tp__a_1t0 vss__label8xt2 rsil l=1u w=4u postsim=1
X2 xdriver_gate_n__a_3t0 tp__a_1t1 cap_cmim l=8.4u w=8.4u
Rw0 tp tp__a_1t0 0.7
Rw1 tp__a_1t0 tp__a_1t1 0.2
Rw2 e e__label1xt1 3.5
Rw3 tail__a_2t3 tail 1.25
Rw4 xdriver_gate_n__a_3t0 xdriver_gate_n 9.0
Rfloat0 net_1_2 0 1e15
Cw0 e__label1xt1 e 2e-16
Cw1 tp__a_1t0 tail__a_2t3 3e-16
.ends scupl_core
"""


def lines(text):
    return [line for line in text.splitlines() if line and not line.startswith(("*", "."))]


def element(text, name):
    found = [line.split() for line in lines(text) if line.split()[0] == name]
    assert len(found) <= 1
    return found[0] if found else None


def test_tank_keeps_its_own_resistors_only():
    text, kept, shorted, dropped = rc_groups.variant(NETLIST, "tank")
    assert (kept, shorted, dropped) == (2, 3, 1)
    assert element(text, "Rw0") == ["Rw0", "tp", "tp__a_1t0", "0.7"]
    assert element(text, "Rw1") is not None
    for name in ("Rw2", "Rw3", "Rw4", "Cw0"):
        assert element(text, name) is None
    assert element(text, "X0")[1:5] == ["tp__a_1t0", "e", "tail", "vss"]
    assert element(text, "X2")[1:3] == ["xdriver_gate_n", "tp__a_1t1"]
    assert element(text, "Cw1")[1:3] == ["tp__a_1t0", "tail"]
    assert element(text, "Rfloat0") == ["Rfloat0", "net_1_2", "0", "1e15"]
    assert element(text, "X0")[5:] == NETLIST.splitlines()[2].split()[5:]


def test_each_group_keeps_its_nets():
    expected = {"gates": {"Rw2"}, "tail": {"Rw3"}, "others": {"Rw4"}, "mirror": set(), "supply": set(),
                "none": set(), "all": {"Rw0", "Rw1", "Rw2", "Rw3", "Rw4"}}
    for name, wires in expected.items():
        text, kept, shorted, _ = rc_groups.variant(NETLIST, name)
        assert {line.split()[0] for line in lines(text) if line.startswith("Rw")} == wires, name
        assert (kept, shorted) == (len(wires), 5 - len(wires)), name


def test_all_keeps_the_netlist():
    text, _, _, dropped = rc_groups.variant(NETLIST, "all")
    assert dropped == 0
    assert [line.split() for line in text.splitlines()] == [line.split() for line in NETLIST.splitlines()]


def test_none_leaves_one_node_a_net():
    text, _, _, _ = rc_groups.variant(NETLIST, "none")
    nodes = set()
    for line in lines(text):
        start, end = rc_groups.node_span(line.split())
        nodes.update(line.split()[start:end])
    assert nodes == {"tp", "e", "tail", "vss", "xdriver_gate_n", "net_1_2", "0"}


def test_groups_of_nets():
    assert rc_groups.group_of("tn") == "tank"
    assert rc_groups.group_of("eb") == "gates"
    assert rc_groups.group_of("source") == "tail"
    assert rc_groups.group_of("ptat") == "mirror"
    assert rc_groups.group_of("vss") == "supply"
    assert rc_groups.group_of("xdriver_gate_p") == "others"
    assert rc_groups.net("tail__a_n6150_10056t15") == "tail"


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("Rw3 tail__a_2t3 tail", "Rw3 tail__a_2t3 tp"), "joins"),
    (NETLIST.replace(".subckt", "*subckt"), "no .subckt"),
    (NETLIST.replace(".ends", "*ends"), "no .ends"),
    ("".join(line + "\n" for line in NETLIST.splitlines() if not line.startswith("Rw")), "no wire resistor"),
    (NETLIST.replace("Rw4 ", "+ Rw4 "), "continuation"),
    (NETLIST.replace("Rw4 xdriver_gate_n__a_3t0 xdriver_gate_n 9.0", "Rw4 xdriver_gate_n__a_3t0"), "fields"),
    (NETLIST.replace("Cw0 ", "L0 "), "no kind"),
    (NETLIST.replace(".ends scupl_core", ".include other.spice\n.ends scupl_core"), "control line"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(rc_groups.NetlistError, match=message):
        rc_groups.variant(text, "tank")


def test_unknown_variant_fails():
    with pytest.raises(rc_groups.NetlistError, match="unknown variant"):
        rc_groups.variant(NETLIST, "wires")


def test_main_writes_netlist_and_configuration(tmp_path, capsys):
    source = tmp_path / "scupl_core.spice"
    source.write_text(NETLIST)
    assert rc_groups.main([str(source), str(tmp_path / "out"), "--variant", "gates"]) == 0
    assert "gates: 1 wire resistors kept, 4 shorted" in capsys.readouterr().out
    assert element((tmp_path / "out" / "scupl_core.gates.spice").read_text(), "Rw2") is not None
    config = (tmp_path / "out" / "gates.toml").read_text()
    assert f'extracted = "{tmp_path / "out" / "scupl_core.gates.spice"}"' in config
    assert 'deck = "benches/tx_short.sp"' in config
    assert not (tmp_path / "out" / "tank.toml").exists()


def test_main_fails_on_missing_or_bad_input(tmp_path, capsys):
    assert rc_groups.main([str(tmp_path / "absent.spice"), str(tmp_path / "out")]) == 2
    assert "cannot read" in capsys.readouterr().err
    bad = tmp_path / "bad.spice"
    bad.write_text(NETLIST.replace("Rw3 tail__a_2t3 tail", "Rw3 tail__a_2t3 tp"))
    assert rc_groups.main([str(bad), str(tmp_path / "out")]) == 1
    assert "joins" in capsys.readouterr().err


# tp: damper at tp__1, a capacitor plate at tp__3, drains at tp__4 and tp__5
PATHS = """\
.subckt scupl_core tp vss
X0 tp__4 g vss vss sg13_lv_nmos w=2u l=0.13u
X1 tp__5 g vss vss sg13_lv_nmos w=2u l=0.13u
X2 lp tp__1 vss rsil l=1u w=4u
X3 tp__3 tn cap_cmim l=4u w=4u
Rw0 tp__1 tp__2 1.0
Rw1 tp__2 tp__3 2.0
Rw2 tp__2 tp__4 4.0
Rw3 tp__2 tp__5 4.0
Rw4 g g__1 7.0
.ends scupl_core
"""


def test_series_resistance():
    assert rc_groups.resistance(PATHS, "tp", "rsil", "cap_cmim") == pytest.approx(3.0, rel=1e-9)
    assert rc_groups.resistance(PATHS, "tp", "cap_cmim", "rsil") == pytest.approx(3.0, rel=1e-9)


def test_parallel_drains_join():
    # 1 ohm, then 4 ohm to each of two drains joined: 1 + 2
    assert rc_groups.resistance(PATHS, "tp", "rsil", "sg13_lv_nmos:0") == pytest.approx(3.0, rel=1e-9)
    # the plate through 2 ohm, then the drains through 2 ohm
    assert rc_groups.resistance(PATHS, "tp", "cap_cmim", "sg13_lv_nmos:0,2") == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("net, first, second, message", [
    ("tp", "rsil", "sg13_lv_nmos:1", "no sg13_lv_nmos:1 terminal"),
    ("tn", "rsil", "cap_cmim", "no wire resistor"),
    ("tp", "rsil", "sg13_lv_nmos:x", "unread terminal list"),
    ("tp", "rsil", "rsil:1", "share a piece"),
])
def test_bad_paths_fail(net, first, second, message):
    with pytest.raises(rc_groups.NetlistError, match=message):
        rc_groups.resistance(PATHS, net, first, second)


def test_path_not_joined_fails():
    apart = PATHS.replace("Rw1 tp__2 tp__3 2.0", "Rw1 tp__6 tp__3 2.0")
    with pytest.raises(rc_groups.NetlistError, match="not joined"):
        rc_groups.resistance(apart, "tp", "rsil", "cap_cmim")


def test_main_prints_a_path(tmp_path, capsys):
    source = tmp_path / "scupl_core.spice"
    source.write_text(PATHS)
    assert rc_groups.main([str(source), "--between", "tp", "rsil", "cap_cmim"]) == 0
    assert capsys.readouterr().out == "tp from rsil to cap_cmim: 3.000 ohm\n"
    assert rc_groups.main([str(source)]) == 2
