import math
import re

from . import netlist, tones, waveform
from ._check import finite_number, positive_number
from .mixer import CYCLES, PERIOD, POINTS

BLOCKS = {"gm": "cosira_gm", "quad": "cosira_quad", "load": "cosira_load",
          "cmfb": "cosira_cmfb", "bias": "cosira_bias", "lobuf": "cosira_lobuf"}
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim")
COILS = ("xlg_p", "xlg_n", "xlsn_p", "xlsn_n", "xlsp_p", "xlsp_n")
NOISE_BLOCKS = ("coil", *BLOCKS)
IF_SIDE = ("quad", "load", "cmfb")

# allotments of the budgets, by block
GAIN_PLAN = {"gm": 20 * math.log10(2.0 * 0.89 * 20), "quad": 20 * math.log10(0.84 * 0.30), "load": 20 * math.log10(0.75)}
NOISE_PLAN = {"coil": 0.3, "gm": 1.4, "quad": 0.7, "load": 0.6, "cmfb": 0.1, "bias": 0.05, "lobuf": 0.05}
LO_PLAN = {"quad": -39.0, "lobuf": -42.0, "gm": -45.0, "load": -48.0, "cmfb": -51.0, "bias": -51.0}
CM_PLAN = {"cmfb": 8.0, "load": 2.0, "bias": 1.0, "gm": 0.5, "quad": 0.25, "lobuf": 0.25}
CM_STATIC_PLAN = 10.0
SHIFT_PLAN = {"bias": 0.1, "gm": 0.08, "quad": 0.04, "load": 0.04, "cmfb": 0.02, "lobuf": 0.02}

TYPICAL_FIGURES = ("gain_db", "noise_factor_minus_1", *(f"gain_{block}_db" for block in GAIN_PLAN),
                   *(f"noise_{block}" for block in NOISE_PLAN))

_MM_OK = re.compile(r"(?i)(\bmm_ok\s*=\s*)[^\s;$]+")
_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def _kept(blocks, name):
    """The subcircuit name and every subcircuit that it instantiates, however deep."""
    kept, todo = set(), [name]
    while todo:
        subckt = todo.pop()
        if subckt in kept:
            continue
        kept.add(subckt)
        todo.extend(item.model for item in blocks[subckt] if item.model in blocks)
    return kept


def _cards(lines):
    """(subcircuit, [line indices]) for each x card, continuations included."""
    subckt, card, in_control = None, None, False
    for index, line in enumerate(lines):
        text = re.split(r";|\s\$", line, maxsplit=1)[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if card:
                card[1].append(index)
            continue
        if card:
            yield card
            card = None
        words = text.split()
        if words[0] == ".control":
            in_control = True
        elif words[0] == ".endc":
            in_control = False
        elif in_control:
            continue
        elif words[0] == ".subckt" and len(words) > 1:
            subckt = words[1]
        elif words[0] == ".ends":
            subckt = None
        elif words[0].startswith("x"):
            card = (subckt, [index])
    if card:
        yield card


def isolate(text, block=None, placed=None):
    """The netlist with mm_ok=0 on every kit device outside block, or on all of them without one.

    placed maps the devices of a flat extracted core to their block instances (see
    netlist.block_map); a block's devices are then found by it rather than by subcircuit.
    """
    blocks = netlist._parse(text, False)
    if block is None:
        kept = set()
    elif block in BLOCKS and placed is not None:
        kept = set()
    elif block in BLOCKS and BLOCKS[block] in blocks:
        kept = _kept(blocks, BLOCKS[block])
    else:
        raise ValueError(f"the netlist holds no subcircuit for block {block!r}")

    lines = text.splitlines()
    mismatched = cleared = 0
    for subckt, indices in _cards(lines):
        joined = " ".join([re.split(r";|\s\$", lines[indices[0]], maxsplit=1)[0]]
                          + [re.split(r";|\s\$", lines[index], maxsplit=1)[0].strip()[1:] for index in indices[1:]])
        card = netlist._instance(indices[0] + 1, joined.lower())
        if card.model not in KIT_DEVICES:
            continue
        if subckt in kept or (block is not None and placed is not None and placed.get(card.name) == f"x{block}"):
            mismatched += 1
            continue
        cleared += 1
        if any(_MM_OK.search(lines[index]) for index in indices):
            for index in indices:
                lines[index] = _MM_OK.sub(r"\g<1>0", lines[index])
            continue
        last = lines[indices[-1]]
        comment = re.search(r";|\s\$", last)
        cut = comment.start() if comment else len(last)
        lines[indices[-1]] = last[:cut].rstrip() + " mm_ok=0" + (" " + last[cut:].lstrip() if comment else "")

    if block is not None and not mismatched:
        raise ValueError(f"block {block} holds no kit device to mismatch")
    if not cleared:
        raise ValueError("no kit device lies outside the block")
    return "\n".join(lines) + "\n"


def common_mode_mv(data):
    """Output common mode less vcm_ref in mV, signed, over the window that mixer.figures uses."""
    time = data["time"]
    start = time[-1] - CYCLES * PERIOD
    window = {name: waveform.resample(time, data[name], start, PERIOD, CYCLES, POINTS)[1]
              for name in ("if_p", "if_n", "vcm_ref")}
    return tones.mean((window["if_p"] + window["if_n"]) / 2 - window["vcm_ref"]) * 1e3


def block_of(device, source, skip):
    """The block of a .noise device name, "source", or None for a bench device that is left out."""
    if device in source:
        return "source"
    if device in skip:
        return None
    place = f".{device}."
    if ".dummy." in place or ".extraction." in place:
        return None
    for block in BLOCKS:
        if f".x{block}." in place:
            return block
    if any(f".{coil}." in place for coil in COILS):
        return "coil"
    raise ValueError(f"noise device {device} lies in no block")


def noise_shares(state, transition, share, source, skip):
    """{block: its part of F - 1} in one lo state, weighted as noise.noise_factor weights them.

    state holds the output noise power by device at 900, 1100 and 100 MHz ("900", "1100",
    "100"), the quad transfer at both sidebands ("h_900", "h_1100") and the if impedance
    ("z_if"); transition holds the powers at 100 MHz with the switches at the crossing.
    """
    missing = [key for key in ("900", "1100", "100", "h_900", "h_1100", "z_if") if key not in state]
    if missing:
        raise ValueError(f"the lo state lacks {', '.join(missing)}")
    h_900 = positive_number(state["h_900"], "quad transfer at 900 MHz")
    h_1100 = positive_number(state["h_1100"], "quad transfer at 1100 MHz")
    z_squared = abs(finite_number(state["z_if"], "if impedance", complex_allowed=True)) ** 2
    share = finite_number(share, "transition share")
    if z_squared == 0 or not 0 <= share <= 1:
        raise ValueError(f"if impedance {state['z_if']!r} or transition share {share!r} out of range")

    shares = dict.fromkeys(NOISE_BLOCKS, 0.0)
    reference = 0.0
    for key, h in (("900", h_900), ("1100", h_1100)):
        for device, power in state[key].items():
            block = block_of(device, source, skip)
            power = finite_number(power, f"noise of {device}")
            if block == "source":
                reference += power / h ** 2
            elif key == "900" and block is not None and block not in IF_SIDE:
                shares[block] += power / h ** 2 * z_squared
    for device, power in state["100"].items():
        block = block_of(device, source, skip)
        if block in IF_SIDE:
            shares[block] += finite_number(power, f"noise of {device}")
    for device, power in transition.items():
        if block_of(device, source, skip) == "quad":
            shares["quad"] += share * finite_number(power, f"noise of {device}")

    reference *= (2 / math.pi) ** 2 * z_squared
    if reference <= 0:
        raise ValueError("the source resistors give no noise")
    return {block: value / reference for block, value in shares.items()}


def worst_state(states):
    """The {block: share} of the state with the largest F - 1; the first one on a tie."""
    if not states:
        raise ValueError("no lo state to pick from")
    return max(states, key=lambda shares: sum(shares.values()))


def gain_shares(gain_db, transconductance, z_if):
    """Conversion gain in dB split into gm (re 1 mS), the if impedance (re 1 kohm) and the rest."""
    gm_db = 20 * math.log10(positive_number(transconductance, "transconductance") / 1e-3)
    load_db = 20 * math.log10(positive_number(z_if, "if impedance") / 1e3)
    return {"gm": gm_db, "quad": finite_number(gain_db, "conversion gain") - gm_db - load_db, "load": load_db}


def printed(text):
    """{name: value} of the "name = number" lines of a bench's log."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            found[match[1]] = finite_number(float(match[2]), match[1])
    return found


def read_runs(folder, bench):
    """{where: figures} of every run of bench under a signoff sim folder, as "slow sample 3"."""
    runs = {}
    for log in sorted((folder / "spec" / bench).glob("*/command.log")):
        try:
            figures = printed(log.read_text())
        except ValueError as error:
            raise ValueError(f"{log}: {error}") from error
        if figures:
            runs[log.parent.name.replace("_", " ")] = figures
    if not runs:
        raise ValueError(f"{folder} holds no run of {bench}")
    return runs


def worst(runs, name, largest=True):
    """(value, where) of the largest (or least) figure name over the runs; ValueError if a run lacks it."""
    picked = None
    for where, figures in runs.items():
        if name not in figures:
            raise ValueError(f"the run at {where} printed no {name}")
        value = figures[name]
        if picked is None or (value > picked[0] if largest else value < picked[0]):
            picked = (value, where)
    if picked is None:
        raise ValueError("no run to pick from")
    return picked


def power_sum_dbm(values):
    return 10 * math.log10(sum(10 ** (value / 10) for value in values))


def table(typical, mismatch):
    """Rows (block, quantity, allotment, measured, where) from the figures of budget and budget_mc."""
    if len(typical) != 1:
        raise ValueError(f"budget must have exactly one run, not {len(typical)}")
    (where_typical, figures), = typical.items()
    missing = [name for name in TYPICAL_FIGURES if name not in figures]
    if missing:
        raise ValueError(f"the budget run at {where_typical} printed no {', '.join(missing)}")

    rows = []
    for block, plan in GAIN_PLAN.items():
        rows.append((block, "gain, dB", plan, figures[f"gain_{block}_db"], where_typical))
    for block, plan in NOISE_PLAN.items():
        rows.append((block, "noise, F - 1", plan, figures[f"noise_{block}"], where_typical))
    for block, plan in LO_PLAN.items():
        rows.append((block, "LO at IF, dBm", plan, *worst(mismatch, f"lo_if_dbm_{block}")))
    for block, plan in CM_PLAN.items():
        rows.append((block, "cm error, mV", plan, *worst(mismatch, f"cm_shift_mv_{block}")))
    rows.append(("no mismatch", "cm error, mV", CM_STATIC_PLAN, *worst(mismatch, "cm_error_mv_reference")))
    for block, plan in SHIFT_PLAN.items():
        rows.append((block, "gain shift, dB", plan, *worst(mismatch, f"gain_shift_db_{block}")))

    rows.append(("total", "gain, dB", sum(GAIN_PLAN.values()), figures["gain_db"], where_typical))
    rows.append(("total", "noise, F - 1", sum(NOISE_PLAN.values()), figures["noise_factor_minus_1"], where_typical))
    rows.append(("total", "LO at IF, dBm", power_sum_dbm(LO_PLAN.values()), *worst(mismatch, "lo_if_dbm_all")))
    rows.append(("total", "cm error, mV", sum(CM_PLAN.values()) + CM_STATIC_PLAN, *worst(mismatch, "cm_error_mv_all")))
    rows.append(("total", "gain shift, dB", sum(SHIFT_PLAN.values()), *worst(mismatch, "gain_shift_db_all")))
    return rows

