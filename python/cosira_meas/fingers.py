"""Folds the fingers of an extracted netlist back into one device per set of terminal nets.

Magic writes every finger of a MOS as its own instance. Fingers on the same four nets
with the same model and length are one device to the simulator: their widths and
junction areas add, and ng counts them. The kit's model takes given junction areas
as the device's totals, and its mismatch scales with the total w l, so the folded
device draws the same spread as its fingers. Every other line is kept as it is.
"""

import re

from .netlist import SCALE, _words

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[kmunpf]?)$", re.I)
ADDED = ("w", "ad", "as", "pd", "ps")


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"can't read the number {text!r}")
    return float(found[1]) * SCALE[found[2].lower()]


def fold(text):
    """The netlist text with each subcircuit's parallel MOS fingers folded into one instance."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not expected in an extracted netlist")
    out, devices, inside = [], {}, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside, devices = True, {}
            out.append(line)
        elif keyword == ".ends":
            if not inside:
                raise ValueError(f"line {number}: .ends outside a subcircuit")
            out.extend(written(devices))
            out.append(line)
            inside = False
        elif inside and keyword.startswith("x") and any(word.lower() in MOS for word in words):
            add(devices, number, line)
        else:
            out.append(line)
    if inside:
        raise ValueError("a subcircuit has no .ends")
    return "\n".join(out) + "\n"


def add(devices, number, line):
    words = _words(number, line)
    name, drain, gate, source, bulk, model = words[:6]
    params = dict(word.split("=", 1) for word in words[6:])
    if model.lower() not in MOS or any("=" in word for word in words[1:6]):
        raise ValueError(f"line {number}: can't read the MOS finger {line[:80]}")
    if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
        raise ValueError(f"line {number}: a finger with m or ng other than 1: {line[:80]}")
    missing = [key for key in (*ADDED, "l") if key not in params]
    if missing:
        raise ValueError(f"line {number}: the finger has no {', '.join(missing)}")

    # a finger written source first gives its drain areas to the other net
    flipped = (source, drain)
    key = (model.lower(), gate, bulk, params["l"])
    ends = (drain, source)
    if (key + flipped) in devices and drain != source:
        ends = flipped
        params["ad"], params["as"] = params["as"], params["ad"]
        params["pd"], params["ps"] = params["ps"], params["pd"]
    device = devices.setdefault(key + ends, {"name": name, "ng": 0, **{item: 0.0 for item in ADDED},
                                            "rest": {k: v for k, v in params.items() if k not in (*ADDED, "l")}})
    device["ng"] += 1
    for item in ADDED:
        device[item] += value(params[item])


def written(devices):
    for (model, gate, bulk, length, drain, source), device in devices.items():
        rest = "".join(f" {key}={val}" for key, val in device["rest"].items())
        sizes = " ".join(f"{item}={device[item]:.6g}" for item in ADDED)
        yield f"{device['name']} {drain} {gate} {source} {bulk} {model} {sizes} l={length} ng={device['ng']}{rest}"
