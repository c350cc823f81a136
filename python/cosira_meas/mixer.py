"""Figures of a mixer transient: gain, power, common mode, lo feedthrough and the quad's state."""

import math
import re

import numpy as np

from . import tones, waveform
from .netlist import SCALE

PERIOD = 20e-9
CYCLES = 3
TONES = ("frf", "flo", "fz_low", "fz_high")
POINTS = 20000
IF_LOAD = 1e3
NAMES = ["vdd", "if_p", "if_n", "vcm_ref", "x_p", "x_n", "lo_p", "lo_n", "i_vdd", "iq_p", "iq_n", "lobuf"]


def deck_parameter(deck, name):
    """A number that a .param line of the deck sets, with its scale suffix."""
    found = re.search(rf"(?im)^\.param\b.*?\b{name}\s*=\s*([0-9.]+(?:e[+-]?\d+)?)(meg|[munpfk]?)(?![\w.])", deck)
    if not found:
        raise ValueError(f"the deck sets no {name}")
    scale = SCALE[found[2].lower()]
    return float(found[1]) * scale


def deck_tones(deck):
    """{name: Hz} of the rf, lo and if probe tones that the deck's .param lines set (see TONES)."""
    return {name: deck_parameter(deck, name) for name in TONES}


def common_period(frequencies):
    """The shortest window that holds a whole number of cycles of every frequency, from whole Hz."""
    hertz = [round(frequency) for frequency in frequencies]
    if any(value <= 0 or abs(value - frequency) > 1e-6 * frequency for value, frequency in zip(hertz, frequencies)):
        raise ValueError(f"the tones {frequencies} are not whole, positive numbers of Hz")
    return 1 / math.gcd(*hertz)


def crossings(first, second):
    """Values of first at each point where it crosses second, by linear interpolation."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    difference = first - second
    index = np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)[0]
    if index.size == 0:
        raise ValueError("the two waveforms never cross")
    share = difference[index] / (difference[index] - difference[index + 1])
    return first[index] + share * (first[index + 1] - first[index])


def figures(data, vrf_avail, probe, frequencies):
    """The mixer's figures from the last CYCLES common periods of the vectors in data (see NAMES),
    at the tones of the bench (see deck_tones)."""
    rf, lo, low, high = (frequencies[name] for name in TONES)
    intermediate = lo - rf
    if intermediate <= 0:
        raise ValueError(f"the lo at {lo:.6g} Hz lies below the rf at {rf:.6g} Hz")
    period = common_period([rf, lo, intermediate, low, high])
    time = data["time"]
    start = time[-1] - CYCLES * period

    def window(name):
        return waveform.resample(time, data[name], start, period, CYCLES, POINTS)[1]

    grid = waveform.resample(time, data["if_p"], start, period, CYCLES, POINTS)[0]
    if_p, if_n = window("if_p"), window("if_n")
    differential = if_p - if_n
    vdd = tones.mean(window("vdd"))

    result = {}
    result["gain_db"] = tones.gain_db(tones.phasor(grid, differential, intermediate), vrf_avail)
    result["power_mw"] = vdd * tones.mean(-window("i_vdd")) * 1e3
    result["cm_error_mv"] = abs(tones.mean((if_p + if_n) / 2 - window("vcm_ref"))) * 1e3
    result["lo_if_dbm"] = tones.dbm(tones.phasor(grid, differential, lo), IF_LOAD)

    impedance = [abs(tones.phasor(grid, differential, frequency)) / probe for frequency in (low, high)]
    result["zif_50_ohm"], result["zif_150_ohm"] = impedance
    result["zif_ohm"] = float(np.mean(impedance))

    halves = {}
    for half in ("p", "n"):
        current = window(f"iq_{half}")
        halves[half] = (tones.mean(current), abs(tones.phasor(grid, current, rf)))
        result[f"iq_{half}_ma"] = halves[half][0] * 1e3

    # two equal tones of this level peak at twice the current of one
    peak = 2 * max(signal for _, signal in halves.values())
    result["iq_peak_ma"] = peak * 1e3
    result["iq_headroom"] = min(quiescent for quiescent, _ in halves.values()) / peak

    lo_p, lo_n = window("lo_p"), window("lo_n")
    result["lo_cross_v"] = float(np.min(crossings(lo_p, lo_n)))
    swing = min(lo_p.max(), lo_n.max()) - max(lo_p.min(), lo_n.min())
    result["lo_swing_pct"] = 100 * swing / vdd
    result["lobuf_ma"] = tones.mean(window("lobuf")) * 1e3
    result["x_min_v"] = float(min(window("x_p").min(), window("x_n").min()))
    return result
