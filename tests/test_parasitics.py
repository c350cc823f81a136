import pytest

from cosira_meas.fingers import value
from cosira_meas.netlist import wiring
from cosira_meas.parasitics import reduce

# a serpentine of three segments from a to cm, one resistor body floating between a and b
SERPENTINE = """* extracted
.subckt sense a b cm vss
X1 a j1 vss rsil l=10u w=0.5u
X2 j2 j1 vss rsil l=10u w=0.5u
X3 j2 cm vss rsil l=10u w=0.5u
X4 b cm vss rppd l=5u w=1u b=0
Cw0 j1 vss 2e-15
Cw1 j2 b 1e-15
Cw2 a vss 3e-15
Cw3 body a 4e-15
Cw4 body b 4e-15
Cw5 body vss 2e-15
Cw6 a b 0.05e-15
Rfloat0 body 0 1e15
.ends sense
"""


def cards(text, letter):
    return [line.split() for line in text.splitlines() if line[:1].upper() == letter]


def caps(text):
    return {tuple(sorted(words[1:3])): value(words[3]) for words in cards(text, "C")}


def test_a_serpentine_becomes_a_t_section_of_its_whole_length():
    reduced = reduce(SERPENTINE, 0)
    resistors = [words for words in cards(reduced, "X") if words[4] == "rsil"]
    assert [words[1:3] for words in resistors] == [["a", "x1_middle"], ["x1_middle", "cm"]]
    assert all(value(words[5].split("=")[1]) == pytest.approx(15e-6) for words in resistors)
    assert all("w=0.5u" in words and words[3] == "vss" for words in resistors)
    found = caps(reduced)
    assert found[("vss", "x1_middle")] == pytest.approx(2e-15)
    assert found[("b", "x1_middle")] == pytest.approx(1e-15)
    assert ["X4", "b", "cm", "vss", "rppd", "l=5u", "w=1u", "b=0"] in cards(reduced, "X")


def test_a_floating_body_is_replaced_by_its_series_capacitances():
    reduced = reduce(SERPENTINE, 0)
    found = caps(reduced)
    assert not cards(reduced, "R")
    assert all("body" not in pair for pair in found)
    # 4 fF to a and b and 2 fF to vss in series: a to b gains 4 * 4 / 10 fF
    assert found[("a", "b")] == pytest.approx(0.05e-15 + 1.6e-15)
    assert found[("a", "vss")] == pytest.approx(3e-15 + 0.8e-15)
    assert found[("b", "vss")] == pytest.approx(0.8e-15)


def test_small_couplings_go_to_vss_at_both_ends_and_keep_each_load():
    text = SERPENTINE.replace("Cw6 a b 0.05e-15", "Cw6 a b 0.05e-15\nCw7 a cm 0.2e-15")
    reduced = reduce(text, 0.5e-15)
    found = caps(reduced)
    assert ("a", "cm") not in found
    assert found[("a", "vss")] == pytest.approx(3e-15 + 0.8e-15 + 0.2e-15)
    assert found[("a", "b")] == pytest.approx(1.65e-15)
    for net in ("a", "cm"):
        assert wiring(reduced, "sense", net) == pytest.approx(wiring(reduce(text, 0), "sense", net))


def test_a_used_body_and_a_lone_segment_stay():
    text = SERPENTINE.replace("X4 b cm", "X4 b body").replace("X4 b", "X5 cm vss vss rsil l=3u w=0.5u\nX4 b")
    reduced = reduce(text, 0)
    assert any(words[0] == "Rfloat0" for words in cards(reduced, "R"))
    assert ["X5", "cm", "vss", "vss", "rsil", "l=3u", "w=0.5u"] in cards(reduced, "X")


@pytest.mark.parametrize("text, message", [
    (SERPENTINE.replace("X2 j2 j1 vss rsil l=10u w=0.5u", "X2 j2 j1 vss rsil l=10u w=1u"), "mixes widths"),
    (SERPENTINE.replace("X2 j2 j1 vss rsil l=10u", "X2 j2 j1 vss rsil"), "no l or w"),
    (SERPENTINE.replace("Cw1 j2 b 1e-15", "Cw1 j2 b"), "can't read the capacitor"),
    (SERPENTINE.replace("Cw1 j2 b 1e-15", "Cw1 j2 b 1q"), "number"),
    (SERPENTINE.replace(".ends sense\n", ""), "no .ends"),
    (".ends\n", "outside"),
])
def test_garbled_netlists_raise(text, message):
    with pytest.raises(ValueError, match=message):
        reduce(text, 0)


def test_with_no_vss_port_small_couplings_go_to_vdd():
    text = SERPENTINE.replace("cm vss\n", "cm vdd\n", 1).replace("vss", "vdd")
    assert caps(reduce(text, 0.1e-15))[("a", "vdd")] == pytest.approx(3e-15 + 0.8e-15 + 0.05e-15)


def test_a_small_coupling_with_no_supply_port_raises():
    text = SERPENTINE.replace("cm vss\n", "cm gnd\n", 1)
    with pytest.raises(ValueError, match="no reference port"):
        reduce(text, 1e-15)
