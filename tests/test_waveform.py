import numpy as np
import pytest

from cosira_meas.waveform import read_wrdata, resample


def test_paired_columns_with_header(cases):
    data = read_wrdata(cases / "two_tones.txt", ["a", "bc"])
    assert list(data) == ["time", "a", "bc"]
    assert data["time"].size == 1008
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(10e-9)
    assert data["a"][0] == pytest.approx(0.35)
    assert data["bc"][0] == 0


@pytest.mark.parametrize("name", ["plain.txt", "single_scale.txt"])
def test_plain_and_single_scale(cases, name):
    data = read_wrdata(cases / name, ["a", "b"])
    assert np.array_equal(data["time"], [0, 1e-9, 3e-9])
    assert np.array_equal(data["a"], [1, 3, 5])
    assert np.array_equal(data["b"], [-2, -4, -6])


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "ragged.txt", "garbled.txt"])
def test_bad_files_raise(cases, name):
    with pytest.raises(ValueError):
        read_wrdata(cases / name, ["a", "b"])


def test_wrong_vector_count_raises(cases):
    with pytest.raises(ValueError):
        read_wrdata(cases / "two_tones.txt", ["a", "bc", "c"])


def test_resample_ramp_on_uneven_grid():
    time = np.array([0, 1, 1.5, 4, 7, 10]) * 1e-9
    grid, samples = resample(time, 2 * time / 1e-9 - 3, 1e-9, 2e-9, 3, 12)
    assert grid[0] == pytest.approx(1e-9) and grid[-1] == pytest.approx(6.5e-9)
    assert np.allclose(samples, 2 * grid / 1e-9 - 3)


@pytest.mark.parametrize("start", [-0.5e-9, 4.5e-9])
def test_window_outside_data_raises(start):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        resample(time, np.sin(time), start, 2e-9, 3, 60)
