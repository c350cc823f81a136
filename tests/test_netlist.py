import pytest

from pathlib import Path

from cosira_meas import netlist
from cosira_meas.netlist import find_device, find_fingers, find_top_device, instances, top_instances

CASES = Path(__file__).parent / "cases"

NMOS = "sg13_lv_nmos"


@pytest.fixture
def quad(cases):
    return (cases / "quad.spice").read_text()


@pytest.fixture
def extracted(cases):
    return (cases / "quad_extracted.spice").read_text()


def test_instances_read(quad):
    found = instances(quad, "QUAD_PROBE")
    assert [item.name for item in found] == ["xm1", "xm2", "xm3", "xm4", "xr1"]
    assert found[2].nets == ("x_p", "lo_n", "sn_n", "vss") and found[2].model == NMOS
    assert found[2].params == {"w": "8u", "l": "0.13u", "ng": "4"}
    assert found[3].params["w"] == "8u"
    assert found[4].params["l"] == "{2 * lr}"
    assert [item.name for item in top_instances(quad)] == ["xquad", "xload"]


@pytest.mark.parametrize("nets, name", [
    ({0: "x_p", 2: "sn_p"}, "xm1"),
    ({0: "x_p", 2: "sn_n"}, "xm3"),
    ({0: "X_N", 1: "lo_p"}, "xm4"),
    ({1: "lo_n", 2: "sn_p"}, "xm2"),
])
def test_unique_pattern_found(quad, nets, name):
    assert find_device(quad, "quad_probe", NMOS, nets) == name


@pytest.mark.parametrize("model, nets", [
    (NMOS, {0: "x_p"}),
    (NMOS, {0: "sn_p"}),
    ("sg13_lv_pmos", {0: "x_p", 2: "sn_p"}),
    (NMOS, {0: "x_p", 7: "sn_p"}),
    (NMOS, {}),
])
def test_ambiguous_or_absent_raise(quad, model, nets):
    with pytest.raises(ValueError):
        find_device(quad, "quad_probe", model, nets)


def test_scoped_to_subcircuit(quad):
    assert find_device(quad, "load_probe", "sg13_lv_pmos", {0: "x_n"}) == "xm2"
    assert find_device(quad, "quad_probe", "rppd", {0: "x_p"}) == "xr1"


def test_flat_extracted(extracted):
    assert len(top_instances(extracted, title=True)) == 4
    assert find_top_device(extracted, NMOS, {0: "x_p", 2: "sn_n"}, title=True) == "m$3"
    with pytest.raises(ValueError):
        find_top_device(extracted, NMOS, {2: "sn_n"}, title=True)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("+ x_p x_n\n", "continuation"),
    (".subckt open a b\nxm1 a b a a sg13_lv_nmos\n", "no .ends"),
    (".ends\n", "outside any subcircuit"),
    (".subckt open a b\nxm1 a b a a sg13_lv_nmos w={2*\n.ends\n", "unbalanced"),
    (".subckt open a b\nxm1 a w=1u b sg13_lv_nmos\n.ends\n", "can't read"),
])
def test_garbled_netlists_raise(text, message):
    with pytest.raises(ValueError, match=message):
        instances(text, "open")


def test_unknown_subcircuit_raises(quad):
    with pytest.raises(ValueError):
        instances(quad, "nokit_cell")


@pytest.fixture
def fingers(cases):
    return (cases / "quad_fingers.spice").read_text()


def test_fingers_in_both_orientations(fingers):
    found = find_fingers(fingers, "cosira_quad", NMOS, "if_p", "x_p")
    assert found == ["x0", "x1", "x5"]
    assert find_fingers(fingers, "cosira_quad", NMOS, "x_p", "if_p") == found


def test_fingers_by_gate(fingers):
    assert find_fingers(fingers, "cosira_quad", NMOS, "if_n", "x_p", gate="lo_n") == ["x2", "x3"]
    with pytest.raises(ValueError, match="with gate lo_p"):
        find_fingers(fingers, "cosira_quad", NMOS, "if_n", "x_p", gate="lo_p")


def test_fingers_on_a_schematic(quad):
    assert find_fingers(quad, "quad_probe", NMOS, "x_n", "sn_n") == ["xm4"]


@pytest.mark.parametrize("model, drain, source", [
    (NMOS, "x_n", "if_n"),
    ("sg13_lv_pmos", "if_p", "x_p"),
    (NMOS, "vss", "vss"),
])
def test_no_fingers_raise(fingers, model, drain, source):
    with pytest.raises(ValueError):
        find_fingers(fingers, "cosira_quad", model, drain, source)


def test_block_map_of_a_flat_core():
    flat = (CASES / "core_flat.spice").read_text()
    schematics = (CASES / "core_schematic.spice").read_text()
    placed = netlist.block_map(flat, schematics, "core")
    # fingers with either orientation, a resistor and the pmos match their schematic devices
    assert {name: placed[name] for name in ("x0", "x1", "x2", "x3")} == dict.fromkeys(("x0", "x1", "x2", "x3"), "xpair")
    assert placed["x4"] == "xleg" and placed["x5"] == "xleg"
    # a bent resistor's segments match no schematic device and fall to the one block with an rsil
    assert placed["x6"] == "xleg" and placed["x7"] == "xleg"
    assert placed["x8"] == "dummy"


def test_block_map_of_a_device_in_no_block_fails():
    schematics = (CASES / "core_schematic.spice").read_text()
    stray = (CASES / "core_flat.spice").read_text().replace(".ends core", "X9 in out cap_cmim l=5u w=5u\n.ends core")
    stray = stray.replace("X5 out bias cap_cmim", "X5 out bias2 cap_cmim")
    with pytest.raises(ValueError):
        netlist.block_map(stray, schematics, "core")
    with pytest.raises(ValueError):
        netlist.block_map(stray, schematics, "nocore")


def test_split_net_moves_only_the_named_devices():
    flat = (CASES / "core_flat.spice").read_text()
    split = netlist.split_net(flat, "core", "out", "out_amp", ["x4"])
    assert "X4 out_amp bias vdd vdd sg13_lv_pmos" in split
    assert "X2 out bias" in split and "Cw1 out vss" in split
    with pytest.raises(ValueError):
        netlist.split_net(flat, "core", "out", "out_amp", ["x0"])
    with pytest.raises(ValueError):
        netlist.split_net(flat, "core", "out", "out_amp", ["x99"])


def test_wiring_sums_the_capacitors_on_a_net():
    flat = (CASES / "core_flat.spice").read_text()
    assert netlist.wiring(flat, "core", "out") == pytest.approx(5.5e-15)
    assert netlist.wiring(flat, "core", "xpair_mid") == pytest.approx(1e-15)
    assert netlist.wiring(flat, "core", "bias") == 0
    with pytest.raises(ValueError):
        netlist.wiring(flat, "nocore", "out")
    with pytest.raises(ValueError):
        netlist.wiring(flat.replace("3.5e-15", "3.5x"), "core", "out")
