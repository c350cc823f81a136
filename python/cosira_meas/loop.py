"""Loop gain from Middlebrook's two injections, and its phase margin."""

import numpy as np

from ._check import finite_array


def middlebrook(voltage_ratio, current_ratio):
    """T = (Tv Ti - 1) / (Tv + Ti + 2), from the voltage and the current injection ratios."""
    tv = np.asarray(voltage_ratio, complex)
    ti = np.asarray(current_ratio, complex)
    if tv.shape != ti.shape or tv.size == 0 or not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise ValueError("the two injection ratios must be finite and of one length")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency in Hz, low-frequency gain in dB).

    The phase is followed from the lowest frequency. A loop whose gain is negative
    there (positive feedback) starts at -180 degrees, so its margin comes out at or
    below zero.
    """
    frequency = finite_array(frequency, "frequency")
    gain = np.asarray(gain, complex)
    if gain.shape != frequency.shape or frequency.size < 2 or not np.all(np.isfinite(gain)):
        raise ValueError("the loop gain must be finite, with one value for each frequency")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so the loop has no unity-gain point")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError(f"the loop gain stays above one up to {frequency[-1]:.3g} Hz")

    # a negative low-frequency gain is taken as a lag of 180 degrees, never a lead
    start = np.angle(gain[0])
    if start > np.pi / 2:
        start -= 2 * np.pi
    phase = np.unwrap(np.angle(gain))
    phase += start - phase[0]

    index = below[0]
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = low / (low - high)
    crossing = np.exp(np.log(frequency[index - 1]) + share * (np.log(frequency[index]) - np.log(frequency[index - 1])))
    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180 + np.degrees(angle), float(crossing), float(20 * np.log10(magnitude[0]))
