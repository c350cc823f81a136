"""Reduces the parasitics of a folded extraction to what the simulator needs.

Magic draws each serpentine of the kit's rsil PCell as one resistor a segment, joined by
Metal1, and writes every resistor body as a net of its own that only capacitors reach.
Three steps shrink the matrix without moving any net's load by more than its small
couplings:

- each chain of rsil segments in series becomes two devices of half the summed length,
  a T section whose middle net takes every capacitor of the joints between segments, so
  the capacitance along the serpentine stays off the nets at its ends;
- each net that only capacitors reach (a resistor body) is eliminated exactly: its
  capacitors to the other nets are replaced by the series combinations between them;
- each coupling capacitor below a threshold is moved to vss at both ends (to vdd in a
  cell with no vss), so the nets on either side keep their load and lose only the coupling.

Capacitors between the same two nets are then written as one.
"""

import sys
from collections import defaultdict
from pathlib import Path

from .fingers import fold, value

RESISTOR = "rsil"
FLOATING = 1e12  # ohm; magic ties each floating body to ground through 1e15


def reduce(text, threshold, references=("vss", "vdd")):
    """The netlist text with its serpentines merged, floating nets eliminated and couplings
    below threshold (F) moved to the first of references that is a port; every subcircuit is
    reduced on its own."""
    out, body, inside = [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if inside:
                raise ValueError(f"line {number}: a .subckt inside a subcircuit")
            inside, body, ports = True, [], [word.lower() for word in words[2:]]
            out.append(line)
        elif keyword == ".ends":
            if not inside:
                raise ValueError(f"line {number}: .ends outside a subcircuit")
            out.extend(reduced(body, ports, threshold, references))
            out.append(line)
            inside = False
        elif inside:
            body.append((number, line))
        else:
            out.append(line)
    if inside:
        raise ValueError("a subcircuit has no .ends")
    return "\n".join(out) + "\n"


def reduced(body, ports, threshold, references):
    """The lines of one subcircuit's body, reduced."""
    kept, resistors, floats = [], [], {}
    caps = defaultdict(float)
    for number, line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            kept.append(line)
        elif words[0][0] in "cC":
            if len(words) != 4:
                raise ValueError(f"line {number}: can't read the capacitor {line[:80]}")
            add(caps, words[1].lower(), words[2].lower(), value(words[3]))
        elif words[0][0] in "rR" and len(words) == 4 and words[2] == "0" and value(words[3]) >= FLOATING:
            floats[words[1].lower()] = line
        elif words[0][0] in "xX" and len(words) > 4 and words[4].lower() == RESISTOR:
            resistors.append((number, line))
        else:
            kept.append(line)

    used = defaultdict(int)
    for line in kept + [line for _, line in resistors]:
        for word in line.split()[1:]:
            if "=" not in word:
                used[word.lower()] += 1
    merged, joints = serpentines(resistors, set(ports), used)
    caps = spread(caps, joints)
    for net in [net for net in floats if not used[net] and net not in ports]:
        caps = eliminate(caps, net)
    for net, line in floats.items():
        if used[net] or net in ports:
            kept.append(line)
    caps = grounded(caps, threshold, next((net for net in references if net in ports), None))

    lines = kept + merged
    lines += [f"Cw{index} {a} {b} {farads:.6g}" for index, ((a, b), farads) in enumerate(sorted(caps.items()))]
    return lines


def add(caps, a, b, farads):
    if a != b:
        caps[tuple(sorted((a, b)))] += farads


def serpentines(resistors, ports, used):
    """Two rsil lines, a T section, for each chain of segments in series, and {joint: middle}
    for the joints inside the chains. A joint is a net that two segments and nothing else reach."""
    segments = []
    for number, line in resistors:
        words = line.split()
        if any("=" not in word for word in words[5:]):
            raise ValueError(f"line {number}: can't read the rsil {line[:80]}")
        params = dict(word.split("=", 1) for word in words[5:])
        if "l" not in params or "w" not in params:
            raise ValueError(f"line {number}: the rsil has no l or w: {line[:80]}")
        segments.append({"words": words, "ends": (words[1].lower(), words[2].lower()),
                         "rest": (words[3].lower(), tuple(sorted((k, v) for k, v in params.items() if k != "l"))),
                         "l": value(params["l"])})
    touching = defaultdict(list)
    for index, segment in enumerate(segments):
        for net in segment["ends"]:
            touching[net].append(index)

    def joint(net):
        return net not in ports and len(touching[net]) == 2 and used[net] == 2

    lines, joints, done = [], {}, set()
    for start, segment in enumerate(segments):
        if start in done or all(joint(net) for net in segment["ends"]):
            continue
        words = segment["words"]
        if not any(joint(net) for net in segment["ends"]):
            lines.append(" ".join(words))
            done.add(start)
            continue

        # walk from the end that is no joint
        first, net = segment["ends"] if joint(segment["ends"][1]) else segment["ends"][::-1]
        chain, index = [start], start
        while joint(net):
            index = next(other for other in touching[net] if other != index)
            joints[net] = f"{words[0].lower()}_middle"
            chain.append(index)
            ends = segments[index]["ends"]
            net = ends[1] if ends[0] == net else ends[0]
        done.update(chain)
        if any(segments[item]["rest"] != segment["rest"] for item in chain):
            raise ValueError(f"the rsil chain from {words[0]} mixes widths or bodies")
        half = sum(segments[item]["l"] for item in chain) / 2
        rest = " ".join(word for word in words[5:] if not word.lower().startswith("l="))
        middle = f"{words[0].lower()}_middle"
        for name, ends in ((f"{words[0]}a", (first, middle)), (f"{words[0]}b", (middle, net))):
            lines.append(f"{name} {ends[0]} {ends[1]} {words[3]} {RESISTOR} l={half * 1e6:.6g}u {rest}".rstrip())
    if len(done) != len(segments):
        raise ValueError("an rsil chain closes on itself")
    return lines, joints


def spread(caps, joints):
    """caps with each capacitor on a joint moved to the middle of its chain."""
    out = defaultdict(float)
    for (a, b), farads in caps.items():
        add(out, joints.get(a, a), joints.get(b, b), farads)
    return out


def eliminate(caps, net):
    """caps with net removed: each pair of its neighbours gains the series capacitance through it."""
    around = {(b if a == net else a): farads for (a, b), farads in caps.items() if net in (a, b)}
    out = defaultdict(float, {pair: farads for pair, farads in caps.items() if net not in pair})
    total = sum(around.values())
    names = sorted(around)
    for position, a in enumerate(names):
        for b in names[position + 1:]:
            add(out, a, b, around[a] * around[b] / total)
    return out


def grounded(caps, threshold, reference):
    """caps with every coupling below threshold moved to reference at both ends."""
    out = defaultdict(float)
    for (a, b), farads in caps.items():
        if farads < threshold and reference not in (a, b):
            if reference is None:
                raise ValueError(f"a coupling of {farads:g} F between {a} and {b} has no reference port to go to")
            add(out, a, reference, farads)
            add(out, b, reference, farads)
        else:
            add(out, a, b, farads)
    return out


def main(source, target, threshold):
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    text = reduce(fold(Path(source).read_text()), value(threshold))
    Path(target).write_text(f"* generated by python -m cosira_meas.parasitics {source} {target} {threshold}\n" + text)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m cosira_meas.parasitics EXTRACTED REDUCED THRESHOLD")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"parasitics: {error}")
