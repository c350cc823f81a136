import re
from dataclasses import dataclass, field

# spice scale suffixes
SCALE = {"": 1, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

_TOKEN = re.compile(r"""[^\s{}"']*(?:(?:\{[^}]*\}|"[^"]*"|'[^']*')[^\s{}"']*)+|\S+""")


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str
    params: dict = field(default_factory=dict, compare=False)


def _cards(text, title):
    """The netlist's lines, lower case, without comments and with continuations joined."""
    if not isinstance(text, str) or not text.strip():
        raise ValueError("the netlist is empty")
    lines = text.splitlines()
    if title:
        lines = lines[1:]

    cards = []
    in_control = False
    for number, line in enumerate(lines, 2 if title else 1):
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            in_control = True
        elif line.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif line.startswith("+"):
            if not cards:
                raise ValueError(f"line {number}: a continuation with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
        else:
            cards.append((number, line))
    return cards


def _words(number, card):
    """A card's words, with spaces around '=' closed and braces and quotes kept whole."""
    if card.count("{") != card.count("}") or card.count('"') % 2 or card.count("'") % 2:
        raise ValueError(f"line {number}: unbalanced braces or quotes: {card[:80]}")
    return _TOKEN.findall(re.sub(r"\s*=\s*", "=", card))


def _instance(number, card):
    words = _words(number, card)
    pairs = []
    while words and "=" in words[-1]:
        key, _, value = words.pop().partition("=")
        if not key:
            raise ValueError(f"line {number}: a parameter with no name: {card[:80]}")
        pairs.insert(0, (key, value))
    if any("=" in word for word in words) or len(words) < 3:
        raise ValueError(f"line {number}: can't read the instance: {card[:80]}")
    return Instance(words[0], tuple(words[1:-1]), words[-1], dict(pairs))


def _parse(text, title):
    """{subcircuit name: [Instance, ...]}, with the top level under None."""
    blocks = {None: []}
    stack = [None]
    for number, card in _cards(text, title):
        words = card.split()
        keyword = words[0]
        if keyword == ".subckt":
            if len(words) < 2:
                raise ValueError(f"line {number}: a .subckt with no name")
            if words[1] in blocks:
                raise ValueError(f"line {number}: subcircuit {words[1]} is defined twice")
            blocks[words[1]] = []
            stack.append(words[1])
        elif keyword == ".ends":
            if len(stack) == 1:
                raise ValueError(f"line {number}: .ends outside any subcircuit")
            if len(words) > 1 and words[1] != stack[-1]:
                raise ValueError(f"line {number}: .ends {words[1]} closes {stack[-1]}")
            stack.pop()
        elif keyword == ".end":
            break
        elif keyword[0] in "xm":
            blocks[stack[-1]].append(_instance(number, card))
    if len(stack) > 1:
        raise ValueError(f"subcircuit {stack[-1]} has no .ends")
    return blocks


def instances(text, subckt, title=False):
    """The x and m instances of a subcircuit, in netlist order.

    Names, nets and models are lower case, as ngspice reads them. With title,
    the first line is a deck's title and is skipped.
    """
    blocks = _parse(text, title)
    if not isinstance(subckt, str) or subckt.lower() not in blocks:
        raise ValueError(f"no subcircuit {subckt!r} in the netlist")
    return blocks[subckt.lower()]


def top_instances(text, title=False):
    """The x and m instances outside any subcircuit, as in a flat extracted netlist."""
    return _parse(text, title)[None]


def _match(found, model, nets):
    if not isinstance(nets, dict) or not nets:
        raise ValueError(f"nets must map pin positions to net names, not {nets!r}")
    if any(not isinstance(position, int) or position < 0 for position in nets):
        raise ValueError(f"pin positions must be whole numbers from 0: {list(nets)}")
    wanted = {position: str(net).lower() for position, net in nets.items()}
    model = str(model).lower()

    matches = [item.name for item in found
               if item.model == model
               and all(position < len(item.nets) and item.nets[position] == net for position, net in wanted.items())]
    if not matches:
        raise ValueError(f"no {model} with nets {wanted}")
    if len(matches) > 1:
        raise ValueError(f"{len(matches)} devices match {model} with nets {wanted}: {', '.join(matches)}")
    return matches[0]


def find_device(text, subckt, model, nets, title=False):
    """The one instance of model in subckt whose pins sit on the given nets.

    nets maps a pin position to a net name, as {0: "x_p", 2: "sn_p"} for the
    drain and source of a four-pin MOS. Raises unless exactly one instance matches.
    """
    return _match(instances(text, subckt, title), model, nets)


def find_top_device(text, model, nets, title=False):
    """As find_device, among the top-level instances of a flat netlist."""
    return _match(top_instances(text, title), model, nets)


def find_fingers(text, subckt, model, drain, source, gate=None):
    """The names of every instance of model in subckt between the nets drain and source.

    An extracted netlist writes a multi-finger device as one instance a finger, some
    with drain and source exchanged, so either order matches. The kit's MOS model
    orients itself, so ids and vds read the same in both. Raises unless at least one
    instance matches.
    """
    drain, source, model = str(drain).lower(), str(source).lower(), str(model).lower()
    if drain == source:
        raise ValueError(f"drain and source are both {drain}")
    found = []
    for item in instances(text, subckt):
        if item.model != model or len(item.nets) < 3:
            continue
        if gate is not None and item.nets[1] != str(gate).lower():
            continue
        if {item.nets[0], item.nets[2]} == {drain, source}:
            found.append(item.name)
    if not found:
        raise ValueError(f"no {model} in {subckt} between {drain} and {source}" + (f" with gate {gate}" if gate else ""))
    return found
