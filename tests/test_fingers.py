import pytest

from cosira_meas.fingers import fold, value

HALF = """* extracted
.subckt half x g s vss
X0 x g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.3u pre_layout=0
X1 s g x vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=5u l=0.3u pre_layout=0
X2 x g2 s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.3u pre_layout=0
X3 x g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u pre_layout=0
X4 x s cap_cmim l=10u w=10u
Cw0 x vss 1.5e-15
.ends half
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(words):
    return {key: value(number) if key not in ("pre_layout",) else number
            for key, number in (word.split("=") for word in words if "=" in word)}


def test_parallel_fingers_fold_with_their_areas_oriented():
    folded = devices(fold(HALF))
    assert sorted(folded) == ["X0", "X2", "X3", "X4"]
    first = params(folded["X0"])
    assert folded["X0"][1:6] == ["x", "g", "s", "vss", "sg13_lv_nmos"]
    assert first["w"] == pytest.approx(10e-6)
    assert first["ng"] == 2
    # the second finger is written source first, so its 1p on x is drain area
    assert first["ad"] == pytest.approx(2e-12)
    assert first["as"] == pytest.approx(5e-12)
    assert first["l"] == pytest.approx(0.3e-6)


def test_other_gate_or_length_stays_apart_and_the_rest_is_kept():
    text = fold(HALF)
    folded = devices(text)
    assert params(folded["X2"])["ng"] == 1
    assert params(folded["X3"])["l"] == pytest.approx(0.5e-6)
    assert folded["X4"] == ["X4", "x", "s", "cap_cmim", "l=10u", "w=10u"]
    assert "Cw0 x vss 1.5e-15" in text and text.rstrip().endswith(".ends half")


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nX0 x g s vss sg13_lv_nmos w=5u l=0.3u\n.ends\n", "no ad"),
    (".subckt a x\nX0 x g s vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=5u l=0.3u m=2\n.ends\n", "m or ng"),
    (".subckt a x\nX0 x g s vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=5q l=0.3u\n.ends\n", "number"),
    (".subckt a x\nX0 x g s vss sg13_lv_nmos ad=1p as=1p pd=1u ps=1u w=5u l=0.3u\n", "no .ends"),
    (".ends\n", "outside"),
])
def test_garbled_netlists_raise(text, message):
    with pytest.raises(ValueError, match=message):
        fold(text)
