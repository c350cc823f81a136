import cmath
import math

import numpy as np
import pytest

from cosira_meas.tones import dbm, gain_db, mean, phasor
from cosira_meas.waveform import read_wrdata, resample

PERIOD = 10e-9


def assert_phasor(value, amplitude, degrees):
    assert abs(value) == pytest.approx(amplitude, rel=1e-3)
    assert math.degrees(cmath.phase(value)) == pytest.approx(degrees, abs=0.1)


def test_tones_on_uneven_grid():
    steps = np.random.default_rng(3).uniform(2e-12, 8e-12, 10000)
    time = np.concatenate([[0], np.cumsum(steps)])
    tones = {900e6: (0.2, 40), 1e9: (0.05, -120), 100e6: (0.3, 10)}
    signal = 0.6 + sum(a * np.cos(2 * np.pi * f * time + math.radians(p)) for f, (a, p) in tones.items())

    grid, samples = resample(time, signal, 3e-9, PERIOD, 2, 4000)

    for frequency, (amplitude, degrees) in tones.items():
        assert_phasor(phasor(grid, samples, frequency), amplitude, degrees)
    assert mean(samples) == pytest.approx(0.6, abs=1e-4)


def test_tones_from_ngspice(cases):
    data = read_wrdata(cases / "two_tones.txt", ["a", "bc"])
    grid, a = resample(data["time"], data["a"], 0, PERIOD, 1, 2000)
    _, bc = resample(data["time"], data["bc"], 0, PERIOD, 1, 2000)

    assert_phasor(phasor(grid, a, 1e9), 0.5, -60)
    assert mean(a) == pytest.approx(0.1, abs=1e-4)
    assert_phasor(phasor(grid, bc, 900e6), 0.1, -90)
    assert_phasor(phasor(grid, bc, 100e6), 0.025, -90)


def test_partial_cycles_raise():
    grid = np.arange(1000) * 10e-12
    with pytest.raises(ValueError):
        phasor(grid, np.cos(2 * np.pi * 950e6 * grid), 950e6)


def test_levels():
    assert dbm(0.447, 100) == pytest.approx(0, abs=0.01)
    assert dbm(2 * 0.447, 100) == pytest.approx(6.02, abs=0.01)
    assert dbm(0.447j, 50) == pytest.approx(3.01, abs=0.01)
    assert gain_db(1.0, 0.1) == pytest.approx(20)
    assert gain_db(0.1, 1.0) == pytest.approx(-20)


@pytest.mark.parametrize("call", [lambda: dbm(0, 100), lambda: dbm(float("nan"), 100), lambda: dbm(1, 0),
                                  lambda: gain_db(1, 0), lambda: gain_db(float("inf"), 1), lambda: mean([])])
def test_bad_levels_raise(call):
    with pytest.raises(ValueError):
        call()
