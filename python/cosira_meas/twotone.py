"""Two-tone intermodulation: tone levels, the third-order intercept and the slopes between two input levels."""

import math

import numpy as np

from ._check import finite_number
from . import tones

# products below this share of the weaker fundamental (-120 dBc) are taken as rounding, not intermodulation
FLOOR = 1e-6


def products(first, second):
    """The third-order products 2 f1 - f2 and 2 f2 - f1 of two tones."""
    first = finite_number(first, "first tone")
    second = finite_number(second, "second tone")
    if first == second:
        raise ValueError("the two tones are at one frequency")
    return 2 * first - second, 2 * second - first


def levels(grid, samples, fundamentals, intermods):
    """Peak amplitudes of the two fundamentals and the two third-order products.

    The window must hold a whole number of cycles of all four frequencies.
    Returns {"fundamental": (a1, a2), "intermod": (b1, b2)}.
    """
    if len(fundamentals) != 2 or len(intermods) != 2:
        raise ValueError("two fundamentals and two products are needed")
    found = {"fundamental": tuple(abs(tones.phasor(grid, samples, frequency)) for frequency in fundamentals),
             "intermod": tuple(abs(tones.phasor(grid, samples, frequency)) for frequency in intermods)}
    if min(found["fundamental"]) <= max(found["intermod"]):
        raise ValueError("a fundamental lies below the third-order products, so the record holds no two tones")
    if min(found["intermod"]) < FLOOR * min(found["fundamental"]):
        raise ValueError("a third-order product lies below the record's floor, so the intercept is not measured")
    return found


def intercept_dbm(input_dbm, fundamental, intermod):
    """The input-referred third-order intercept, in dBm, from one tone level.

    input_dbm is the available power of each input tone. fundamental and intermod
    hold the output amplitudes of the two fundamentals and the two products at one
    node, so the load drops out. The weaker fundamental and the stronger product
    are taken, which gives the lower intercept of the two sides.
    """
    input_dbm = finite_number(input_dbm, "input level")
    weakest = min(finite_number(value, "fundamental amplitude") for value in fundamental)
    strongest = max(finite_number(value, "product amplitude") for value in intermod)
    if weakest <= 0 or strongest <= 0:
        raise ValueError("amplitudes must be positive")
    return input_dbm + 10 * math.log10(weakest / strongest)


def slopes(inputs_dbm, fundamentals, intermods):
    """dB of output per dB of input for the fundamental and for the product, between two input levels.

    fundamentals and intermods hold one amplitude (or pair of amplitudes, of which
    the weaker fundamental and the stronger product count) at each input level.
    """
    if len(inputs_dbm) != 2 or len(fundamentals) != 2 or len(intermods) != 2:
        raise ValueError("slopes need exactly two input levels")
    low, high = (finite_number(level, "input level") for level in inputs_dbm)
    if low == high:
        raise ValueError("the two input levels are equal")

    def decibels(values, pick):
        values = np.atleast_1d(np.asarray(values, float))
        if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError("amplitudes must be positive and finite")
        return 20 * math.log10(pick(values))

    fundamental = [decibels(values, np.min) for values in fundamentals]
    intermod = [decibels(values, np.max) for values in intermods]
    return (fundamental[1] - fundamental[0]) / (high - low), (intermod[1] - intermod[0]) / (high - low)
