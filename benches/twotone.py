"""Two-tone of the transistor mixer at two input levels: the third-order intercept, the slopes and the quad current."""

import math
import os
import re
import sys
from pathlib import Path

import transient
from cosira_meas import spice, tones, twotone, waveform

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
RF_EMF_40DBM = 4.472e-3
LO = 1e9

# 1 MHz apart, so the tones, their products and the lo share a 2 us period
TONES = (899.5e6, 900.5e6)

# the model's levels, where at -35 dBm a tone each half's quad current is still 2.5 times its peak signal current
LEVELS = (-40.0, -35.0)
SETTLE = 200e-9
WINDOW = 2e-6
POINTS = 400000

# reltol 1e-5 puts the products at -40 dBm within 0.4 dB of a run at 1e-6, where 1e-4 left them 3 dB low.
# A level takes about half an hour at 1e-6, so two of them would not fit in the bench's hour.
OPTIONS = ".option reltol=1e-5"

SOURCES = """vrf1_p rfs_p mid_p dc 0 sin(0 {{vrf_pk}} {f1:.6g} 0 0 0)
vrf2_p mid_p 0 dc 0 sin(0 {{vrf_pk}} {f2:.6g} 0 0 0)
vrf1_n rfs_n mid_n dc 0 sin(0 {{vrf_pk}} {f1:.6g} 0 0 180)
vrf2_n mid_n 0 dc 0 sin(0 {{vrf_pk}} {f2:.6g} 0 0 180)"""


def emf(level_dbm):
    """Source voltage a side for an available power a tone, 50 ohm a side."""
    return RF_EMF_40DBM * 10 ** ((level_dbm + 40) / 20)


def change(text, pattern, replacement):
    """text with the one line that matches pattern replaced; ValueError unless exactly one matches."""
    changed, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise ValueError(f"{count} lines of the mixer deck match {pattern!r}, not one")
    return changed


def deck(level, name):
    """The mixer deck with two tones of level dBm each, saved from the end of the settling time."""
    text = transient.deck(f"cosira transistor two-tone at {level:g} dBm a tone", os.environ["SIGNOFF_HEADER"],
                          os.environ["SIGNOFF_NETLIST"], name)

    # after the header, whose own reltol it replaces
    text = change(text, r"^\.include .*/spice/cosira\.spice$", lambda found: f"{found[0]}\n{OPTIONS}")

    text = change(text, r"^vrf_p .*\nvrf_n .*$", SOURCES.format(f1=TONES[0], f2=TONES[1]))
    text = change(text, r"^(\.param .*\bvrf_pk=)\S+", rf"\g<1>{emf(level):.6g}")
    text = change(text, r"^(\.param .*\biz_pk=)\S+", r"\g<1>0")

    stop = SETTLE + WINDOW
    text = change(text, r"^tran .*$", f"tran 5p {stop:.6g} {SETTLE - 1e-9:.6g} 5p")
    text = change(text, rf"^wrdata {name}\.dat .*$", f"wrdata {name}.dat v(if_p) v(if_n) iq_p iq_n")
    return text


def run(level, name):
    """One two-tone run: the amplitudes of the fundamentals and products, and the quad current of each half."""
    spice.simulate(FOLDER, name, deck(level, name))
    data = waveform.read_wrdata(FOLDER / f"{name}.dat", ["if_p", "if_n", "iq_p", "iq_n"])
    window = {}
    for vector in ("if_p", "if_n", "iq_p", "iq_n"):
        window["time"], window[vector] = waveform.resample(data["time"], data[vector], SETTLE, WINDOW, 1, POINTS)
    differential = window["if_p"] - window["if_n"]

    fundamentals = tuple(abs(LO - frequency) for frequency in TONES)
    products = tuple(abs(LO - frequency) for frequency in twotone.products(*TONES))
    found = twotone.levels(window["time"], differential, fundamentals, products)
    found["iq"] = {half: tones.mean(window[f"iq_{half}"]) for half in ("p", "n")}
    return found


def decibels(ratio):
    return 20 * math.log10(ratio)


def main():
    records = [run(level, f"twotone_{index}") for index, level in enumerate(LEVELS)]

    for level, record in zip(LEVELS, records):
        tag = f"{abs(level):g}"
        weakest = min(record["fundamental"])
        print(f"iip3_at_{tag}_dbm = {twotone.intercept_dbm(level, record['fundamental'], record['intermod']):.6g}")
        print(f"im3_at_{tag}_dbc = {decibels(max(record['intermod']) / weakest):.6g}")

    fundamental, product = twotone.slopes(LEVELS, [record["fundamental"] for record in records],
                                          [record["intermod"] for record in records])
    print(f"fundamental_slope = {fundamental:.6g}")
    print(f"im3_slope = {product:.6g}")
    # the lower intercept of the two levels, as the model bench prints it
    print(f"iip3_dbm = {min(twotone.intercept_dbm(level, record['fundamental'], record['intermod']) for level, record in zip(LEVELS, records)):.6g}")
    for half in ("p", "n"):
        print(f"iq_{half}_ma = {records[0]['iq'][half] * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"twotone: {error}")
