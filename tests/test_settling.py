import numpy as np
import pytest

from cosira_meas import settling

PERIOD = 1e-9


def record(settle_at, step=0.1, ripple=0.05):
    time = np.linspace(0, 200e-9, 40001)
    level = 0.6 + step * (time < settle_at)
    return time, level + ripple * np.sin(2 * np.pi * time / PERIOD)


def test_settle_time_ignores_ripple_of_whole_periods():
    time, values = record(50e-9)
    assert settling.settle_time(time, values, PERIOD, 5e-3) == pytest.approx(50e-9, abs=1e-12)


def test_settle_time_of_a_step_down_and_up():
    time, values = record(80e-9, step=-0.1)
    assert settling.settle_time(time, values, PERIOD, 5e-3) == pytest.approx(80e-9, abs=1e-12)


def test_still_moving_at_the_end_fails():
    time, values = record(190e-9)
    with pytest.raises(ValueError):
        settling.settle_time(time, values, PERIOD, 5e-3)


def test_swing_time_finds_the_start_of_a_full_swing():
    time = np.linspace(0, 100e-9, 20001)
    values = 0.6 + (0.1 + 0.5 * (time > 30e-9)) * np.sin(2 * np.pi * time / PERIOD)
    assert settling.swing_time(time, values, PERIOD, 1.08) == pytest.approx(30e-9, abs=1e-12)
    with pytest.raises(ValueError):
        settling.swing_time(time, values, PERIOD, 1.5)


def test_garbled_records_fail():
    with pytest.raises(ValueError):
        settling.settle_time([0, 1e-9], [0.6], PERIOD, 5e-3)
    with pytest.raises(ValueError):
        settling.settle_time([0, 2e-9, 1e-9], [0.6, 0.6, 0.6], PERIOD, 5e-3)
    with pytest.raises(ValueError):
        settling.settle_time([0, 1e-9], [0.6, np.nan], PERIOD, 5e-3)


def test_band_time_about_a_reference():
    # settles at 0.6 V after 50 ns: inside 40 mV of 0.62 V from then, never inside 40 mV of 0.7 V
    time, values = record(50e-9)
    assert settling.band_time(time, values, PERIOD, 0.62, 40e-3) == pytest.approx(50e-9, abs=1e-12)
    assert settling.band_time(time, values, PERIOD, 0.7, 40e-3) is None
    # a step from below enters the band at the same time
    time, values = record(70e-9, step=-0.1)
    assert settling.band_time(time, values, PERIOD, 0.6, 40e-3) == pytest.approx(70e-9, abs=1e-12)


def test_band_time_of_a_short_record_fails():
    with pytest.raises(ValueError):
        settling.band_time(np.linspace(0, 10e-9, 1001), np.full(1001, 0.6), PERIOD, 0.6, 40e-3)
