import math

import numpy as np


def finite_array(values, what):
    """A non-empty one-dimensional float array, or ValueError."""
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is not a plain array of numbers") from error
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{what} is not real numbers (dtype {array.dtype})")
    array = array.astype(float)
    if array.ndim != 1:
        raise ValueError(f"{what} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{what} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} holds a non-finite value")
    return array


def finite_number(value, what, complex_allowed=False):
    """A finite float (or complex), or ValueError."""
    kind = complex if complex_allowed else float
    if isinstance(value, (str, bytes, bool)) or value is None:
        raise ValueError(f"{what} is not a number: {value!r}")
    if not complex_allowed and np.iscomplexobj(value):
        raise ValueError(f"{what} must be real, not {value!r}")
    try:
        number = kind(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is not a number: {value!r}") from error
    parts = (number.real, number.imag) if complex_allowed else (number,)
    if not all(math.isfinite(part) for part in parts):
        raise ValueError(f"{what} is not finite: {value!r}")
    return number


def positive_number(value, what):
    number = finite_number(value, what)
    if number <= 0:
        raise ValueError(f"{what} must be positive, not {value!r}")
    return number


def whole_number(value, what, least):
    """An int of at least least, or ValueError."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ValueError(f"{what} must be a whole number of at least {least}, not {value!r}")
    return int(value)
