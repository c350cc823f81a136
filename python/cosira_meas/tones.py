import math

import numpy as np

from ._check import finite_array, finite_number, positive_number
from .waveform import uniform_step

CYCLE_TOLERANCE = 1e-6


def phasor(grid, samples, frequency):
    """The complex peak amplitude of the tone at frequency, phase referred to t = 0.

    The samples are uniform over a window that holds a whole number of cycles of
    the frequency (the grid that resample returns); a tone A cos(2 pi f t + phi)
    gives A exp(j phi).
    """
    grid = finite_array(grid, "grid")
    samples = finite_array(samples, "samples")
    if grid.size != samples.size:
        raise ValueError(f"{grid.size} grid points but {samples.size} samples")
    frequency = positive_number(frequency, "frequency")
    step = uniform_step(grid)

    cycles = frequency * step * grid.size
    if abs(cycles - round(cycles)) > CYCLE_TOLERANCE * cycles or round(cycles) < 1:
        raise ValueError(f"the window holds {cycles:.9g} cycles of {frequency:.6g} Hz, not a whole number")
    if 2 * frequency * step >= 1:
        raise ValueError(f"{frequency:.6g} Hz lies above the Nyquist frequency of the grid")

    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def mean(samples):
    """The DC value over the window."""
    return float(np.mean(finite_array(samples, "samples")))


def dbm(vpk, r_ohm):
    """The power of a sine of peak amplitude |vpk| into r_ohm, in dBm."""
    amplitude = abs(finite_number(vpk, "peak voltage", complex_allowed=True))
    r_ohm = positive_number(r_ohm, "resistance")
    if amplitude == 0:
        raise ValueError("a zero amplitude has no level in dBm")
    return 10 * math.log10(amplitude**2 / (2 * r_ohm) / 1e-3)


def gain_db(vout_pk, vin_pk):
    """The voltage gain |vout| / |vin| in dB."""
    output = abs(finite_number(vout_pk, "output amplitude", complex_allowed=True))
    source = abs(finite_number(vin_pk, "input amplitude", complex_allowed=True))
    if output == 0 or source == 0:
        raise ValueError("a zero amplitude has no gain in dB")
    return 20 * math.log10(output / source)
