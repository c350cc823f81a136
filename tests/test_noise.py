import pytest

from cosira_meas.noise import nf_db, noise_factor


def test_hand_computed_case():
    # numerator 4e-24 * 1e6 + 4e-18 = 8e-18; denominator (2/pi)^2 * 4e-23 * 1e6; F = 1 + pi^2 / 20
    factor = noise_factor(s_rf=4e-24, s_src_900=2e-23, s_src_1100=2e-23, s_if=4e-18, z_if=1000)
    assert factor == pytest.approx(1.4934802, rel=1e-6)
    assert nf_db(factor) == pytest.approx(1.741995, abs=1e-5)


def test_switch_term_and_complex_impedance():
    # 2e-18 more in the numerator gives F = 1 + pi^2 / 16; |600 + 800j| = 1000
    factor = noise_factor(4e-24, 2e-23, 2e-23, 4e-18, 600 + 800j, s_sw=2e-18)
    assert factor == pytest.approx(1.6168503, rel=1e-6)


def test_sidebands_add():
    one = noise_factor(4e-24, 4e-23, 0.5e-23, 4e-18, 1000)
    other = noise_factor(4e-24, 0.5e-23, 4e-23, 4e-18, 1000)
    assert one == pytest.approx(other)
    assert one == pytest.approx(1 + (4e-18 + 4e-18) / ((2 / 3.141592653589793) ** 2 * 4.5e-17))


@pytest.mark.parametrize("arguments", [
    (-4e-24, 2e-23, 2e-23, 4e-18, 1000),
    (4e-24, 2e-23, 2e-23, float("nan"), 1000),
    (4e-24, 0, 0, 4e-18, 1000),
    (4e-24, 2e-23, 0, 4e-18, 1000),
    (4e-24, 2e-23, 2e-23, 4e-18, 0),
    (4e-24, 2e-23, 2e-23, 4e-18, "1k"),
])
def test_bad_inputs_raise(arguments):
    with pytest.raises(ValueError):
        noise_factor(*arguments)


def test_switch_term_checked():
    with pytest.raises(ValueError):
        noise_factor(4e-24, 2e-23, 2e-23, 4e-18, 1000, s_sw=-1e-18)
    with pytest.raises(ValueError):
        nf_db(0.5)
