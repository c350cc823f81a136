import numpy as np

from ._check import finite_array


def worst_abs(values):
    """The value of largest magnitude, sign kept; the first one on a tie."""
    values = finite_array(values, "values")
    return float(values[np.argmax(np.abs(values))])


def worst_min(values):
    return float(finite_array(values, "values").min())


def worst_max(values):
    return float(finite_array(values, "values").max())
