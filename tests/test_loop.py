import numpy as np
import pytest

from cosira_meas import loop


def test_middlebrook_returns_the_loaded_loop_gain():
    # toy loop: 1 mS into 100 kohm, loaded by 1 kohm plus 10 kohm; true gain 9.01
    assert loop.middlebrook(100.0, 10.11).real == pytest.approx(9.01, rel=1e-3)


def test_middlebrook_is_symmetric_in_its_ratios():
    assert loop.middlebrook(3.0 + 1j, 7.0) == pytest.approx(loop.middlebrook(7.0, 3.0 + 1j))


def two_pole(frequency, dc, first, second, sign=1):
    s = 1j * frequency
    return sign * dc / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 2000)
    margin, crossing, dc_db = loop.phase_margin(frequency, two_pole(frequency, 100, 1e6, 1e8))
    # unity gain near 100 MHz / sqrt(2) region: |T| = 1 where the second pole adds 45 degrees less
    expected = two_pole(crossing, 100, 1e6, 1e8)
    assert abs(expected) == pytest.approx(1, rel=1e-2)
    assert margin == pytest.approx(180 + np.degrees(np.angle(expected)), abs=0.2)
    assert 45 < margin < 60
    assert dc_db == pytest.approx(40, abs=0.01)


def test_positive_feedback_gives_a_negative_margin():
    frequency = np.logspace(3, 10, 2000)
    margin, _, _ = loop.phase_margin(frequency, two_pole(frequency, 100, 1e6, 1e8, sign=-1))
    assert margin < 0


def test_a_loop_without_unity_gain_fails():
    frequency = np.logspace(3, 6, 50)
    with pytest.raises(ValueError):
        loop.phase_margin(frequency, two_pole(frequency, 0.5, 1e6, 1e8))
    with pytest.raises(ValueError):
        loop.phase_margin(frequency, two_pole(frequency, 100, 1e9, 1e10))


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        loop.middlebrook([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        loop.phase_margin([1e3, 1e2], [10, 0.1])
    with pytest.raises(ValueError):
        loop.phase_margin([1e3, 1e4], [10, np.nan])
