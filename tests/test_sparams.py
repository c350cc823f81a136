import cmath
import math

import pytest

from cosira_meas.sparams import reflection, s11


def test_matched_load():
    z_in, s11_db = s11(1.0, 0.01)
    assert z_in == pytest.approx(100)
    assert s11_db < -100


@pytest.mark.parametrize("ohms, gamma", [(50, -1 / 3), (200, 1 / 3)])
def test_real_loads(ohms, gamma):
    current = 0.004 * cmath.exp(0.7j)
    z_in, s11_db = s11(ohms * current, current)
    assert z_in == pytest.approx(ohms)
    assert s11_db == pytest.approx(-9.5424, abs=1e-3)
    assert reflection(z_in) == pytest.approx(gamma)


def test_complex_load():
    # (100 + 100j - 100) / (100 + 100j + 100) = (1 + 2j) / 5
    current = 0.002 * cmath.exp(-1.1j)
    z_in, s11_db = s11((100 + 100j) * current, current)
    assert reflection(z_in) == pytest.approx((1 + 2j) / 5)
    assert s11_db == pytest.approx(20 * math.log10(math.sqrt(5) / 5), abs=1e-6)


@pytest.mark.parametrize("voltage, current, z0", [(1.0, 0, 100), (float("nan"), 0.01, 100), (1.0, 0.01, 0), (1.0, None, 100)])
def test_bad_inputs_raise(voltage, current, z0):
    with pytest.raises(ValueError):
        s11(voltage, current, z0)
