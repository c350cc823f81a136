import math

import numpy as np
import pytest

from cosira_meas.twotone import intercept_dbm, levels, products, slopes

WINDOW = 2e-6
POINTS = 40000
IF_TONES = (100.5e6, 99.5e6)
IF_PRODUCTS = (101.5e6, 98.5e6)


def record(amplitudes, frequencies):
    grid = WINDOW * np.arange(POINTS) / POINTS
    signal = 0.6 + sum(a * np.cos(2 * np.pi * f * grid + 0.3 * index)
                       for index, (a, f) in enumerate(zip(amplitudes, frequencies)))
    return grid, signal


def test_products_of_the_two_tones():
    assert products(899.5e6, 900.5e6) == pytest.approx((898.5e6, 901.5e6))
    assert products(900.5e6, 899.5e6) == pytest.approx((901.5e6, 898.5e6))
    with pytest.raises(ValueError):
        products(900e6, 900e6)


def test_known_intermod_gives_known_intercept():
    # fundamentals 30 mV, products 3 uV: 80 dB down, so the intercept lies 40 dB above -40 dBm
    grid, signal = record([30e-3, 30e-3, 3e-6, 3e-6], IF_TONES + IF_PRODUCTS)
    found = levels(grid, signal, IF_TONES, IF_PRODUCTS)
    assert found["fundamental"] == pytest.approx((30e-3, 30e-3), rel=1e-6)
    assert found["intermod"] == pytest.approx((3e-6, 3e-6), rel=1e-3)
    assert intercept_dbm(-40, found["fundamental"], found["intermod"]) == pytest.approx(0.0, abs=0.01)


def test_cubic_gives_its_textbook_intercept():
    # y = x - k x^3 with two tones of amplitude a: products 3/4 k a^3, intercept amplitude sqrt(4 / (3 k))
    k = 50.0
    amplitude = 2e-3
    grid = WINDOW * np.arange(POINTS) / POINTS
    x = amplitude * (np.cos(2 * np.pi * IF_TONES[0] * grid) + np.cos(2 * np.pi * IF_TONES[1] * grid))
    found = levels(grid, x - k * x**3, IF_TONES, IF_PRODUCTS)
    assert found["intermod"][0] == pytest.approx(0.75 * k * amplitude**3, rel=1e-3)

    # an amplitude a across 50 ohm is 10 log10(a^2 / 100 ohm / 1 mW) dBm
    def power(volts):
        return 10 * math.log10(volts**2 / (2 * 50) / 1e-3)

    expected = power(math.sqrt(4 / (3 * k)))
    assert intercept_dbm(power(amplitude), found["fundamental"], found["intermod"]) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("order", [(1, 0.5), (0.5, 1)])
def test_the_weaker_fundamental_and_stronger_product_count(order):
    weak, strong = order
    fundamental = (10e-3 * weak, 10e-3 * strong)
    intermod = (1e-6 * strong, 1e-6 * weak)
    # the weaker fundamental is 5 mV and the stronger product 1 uV: 74 dB apart
    assert intercept_dbm(-40, fundamental, intermod) == pytest.approx(-40 + 10 * math.log10(5e-3 / 1e-6), abs=1e-9)
    assert intercept_dbm(-40, fundamental[::-1], intermod[::-1]) == pytest.approx(-40 + 10 * math.log10(5e-3 / 1e-6), abs=1e-9)


def test_slopes_of_a_cubic():
    fundamentals = [(1e-3, 1.1e-3), (10**0.5 * 1e-3, 10**0.5 * 1.1e-3)]
    intermods = [(2e-7, 1e-7), (10**1.5 * 2e-7, 10**1.5 * 1e-7)]
    fundamental, intermod = slopes((-40, -30), fundamentals, intermods)
    assert fundamental == pytest.approx(1.0)
    assert intermod == pytest.approx(3.0)


def test_slopes_follow_the_weaker_fundamental_and_stronger_product_when_they_change_sides():
    # the weaker fundamental is the first at -40 dBm and the second at -30 dBm, and the
    # stronger product changes side the same way: 1 mV to 3 mV and 0.2 uV to 6.3 uV
    fundamentals = [(1e-3, 1.2e-3), (4e-3, 10**0.5 * 1e-3)]
    intermods = [(2e-7, 1e-7), (1e-7, 10**1.5 * 2e-7)]
    fundamental, intermod = slopes((-40, -30), fundamentals, intermods)
    assert fundamental == pytest.approx(1.0)
    assert intermod == pytest.approx(3.0)

    # the same levels given high first
    fundamental, intermod = slopes((-30, -40), fundamentals[::-1], intermods[::-1])
    assert (fundamental, intermod) == pytest.approx((1.0, 3.0))


def test_a_factor_of_two_in_the_product_moves_the_intercept_by_3_db():
    base = intercept_dbm(-40, (1e-2, 1e-2), (1e-6, 1e-6))
    assert base - intercept_dbm(-40, (1e-2, 1e-2), (2e-6, 2e-6)) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_missing_tone_or_product_fails():
    grid, signal = record([30e-3, 3e-6, 3e-6], IF_TONES[:1] + IF_PRODUCTS)
    with pytest.raises(ValueError, match="fundamental"):
        levels(grid, signal, IF_TONES, IF_PRODUCTS)
    grid, signal = record([30e-3, 30e-3], IF_TONES)
    with pytest.raises(ValueError, match="floor"):
        levels(grid, signal, IF_TONES, IF_PRODUCTS)
    with pytest.raises(ValueError):
        intercept_dbm(-40, (30e-3, 0.0), (3e-6, 3e-6))


def test_garbled_records_fail():
    grid, signal = record([30e-3, 30e-3, 3e-6, 3e-6], IF_TONES + IF_PRODUCTS)
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        levels(grid, broken, IF_TONES, IF_PRODUCTS)
    with pytest.raises(ValueError):
        levels(grid[:-7], signal[:-7], IF_TONES, IF_PRODUCTS)
    with pytest.raises(ValueError):
        levels(grid, signal[:-1], IF_TONES, IF_PRODUCTS)
    with pytest.raises(ValueError):
        levels(grid, signal, IF_TONES[:1], IF_PRODUCTS)
    with pytest.raises(ValueError):
        levels(grid, np.full(POINTS, 0.6), IF_TONES, IF_PRODUCTS)
    with pytest.raises(ValueError):
        intercept_dbm(float("nan"), (1e-2, 1e-2), (1e-6, 1e-6))
    with pytest.raises(ValueError):
        slopes((-40, -40), [1e-3, 2e-3], [1e-7, 2e-7])
    with pytest.raises(ValueError):
        slopes((-40, -30), [1e-3, 0.0], [1e-7, 2e-7])
