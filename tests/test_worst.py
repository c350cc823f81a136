import pytest

from cosira_meas.worst import worst_abs, worst_max, worst_min


@pytest.mark.parametrize("values, worst", [([3, -5], -5), ([-5, 3], -5), ([5, -3], 5), ([-3, 5], 5), ([0.1], 0.1)])
def test_worst_abs_keeps_sign(values, worst):
    assert worst_abs(values) == worst


@pytest.mark.parametrize("values", [[2.0, -1.0, 4.0], [4.0, -1.0, 2.0]])
def test_min_and_max(values):
    assert worst_min(values) == -1.0
    assert worst_max(values) == 4.0


@pytest.mark.parametrize("function", [worst_abs, worst_min, worst_max])
@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("-inf"), 2.0], ["3", "-5"], None])
def test_bad_samples_raise(function, values):
    with pytest.raises(ValueError):
        function(values)
