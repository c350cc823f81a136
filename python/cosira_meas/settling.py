"""Settling of a waveform after start-up."""

import numpy as np

from ._check import finite_array, positive_number


def period_means(time, values, period):
    """(start of each whole period, mean over it), on a grid of uniform steps within each period."""
    time = finite_array(time, "time")
    values = finite_array(values, "values")
    period = positive_number(period, "period")
    if time.size != values.size or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time and values must be of one length, with time rising")
    count = int((time[-1] - time[0]) / period + 1e-9)
    if count < 2:
        raise ValueError("the record holds fewer than two periods")
    starts = time[0] + period * np.arange(count)
    grid = starts[:, None] + period * np.arange(64)[None, :] / 64
    samples = np.interp(grid, time, values)
    return starts, samples.mean(axis=1), samples.max(axis=1) - samples.min(axis=1)


def settle_time(time, values, period, tolerance, final_periods=20):
    """The end of the last period whose mean lies further than tolerance from the final value.

    The final value is the mean of the last final_periods periods. Returns the time from the
    record's start; 0 when it never leaves the band.
    """
    tolerance = positive_number(tolerance, "tolerance")
    starts, means, _ = period_means(time, values, period)
    if final_periods >= starts.size:
        raise ValueError("the record is too short for its final value")
    final = means[-final_periods:].mean()
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    if outside.size and outside[-1] >= starts.size - final_periods:
        raise ValueError("the waveform is still moving at the end of the record")
    return 0.0 if outside.size == 0 else float(starts[outside[-1]] + period - starts[0])


def swing_time(time, values, period, least):
    """The end of the last period whose peak-to-peak swing is below least; ValueError if the last one is."""
    least = positive_number(least, "least swing")
    starts, _, swing = period_means(time, values, period)
    below = np.nonzero(swing < least)[0]
    if below.size and below[-1] == starts.size - 1:
        raise ValueError("the swing is still short at the end of the record")
    return 0.0 if below.size == 0 else float(starts[below[-1]] + period - starts[0])


def band_time(time, values, period, target, band, final_periods=20):
    """The end of the last period whose mean lies further than band from target, or None when
    the mean of the last final_periods periods lies outside the band (it never settles there)."""
    band = positive_number(band, "band")
    target = finite_array([target], "target")[0]
    starts, means, _ = period_means(time, values, period)
    if final_periods >= starts.size:
        raise ValueError("the record is too short for its final value")
    if abs(means[-final_periods:].mean() - target) > band:
        return None
    outside = np.nonzero(np.abs(means - target) > band)[0]
    return 0.0 if outside.size == 0 else float(starts[outside[-1]] + period - starts[0])
