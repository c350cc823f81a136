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


def _terminals(item):
    """A device's identity for block matching: its model, its gate for a MOS, and its other terminals
    as a set, leaving out the bulk or body (the last net of a MOS and of a three-pin resistor)."""
    nets = item.nets
    if item.model in ("sg13_lv_nmos", "sg13_lv_pmos") and len(nets) == 4:
        return (item.model, nets[1], frozenset((nets[0], nets[2])))
    if len(nets) == 3:
        nets = nets[:2]
    return (item.model, None, frozenset(nets))


def block_map(flat, schematics, subckt):
    """{device: block instance} for a flat extraction of subckt, whose schematic places blocks.

    flat holds the extracted subckt, schematics its schematic with every block's subcircuit.
    The extraction names a block's own nets <instance>_<net>, as signoff's does. A device
    belongs to the block with a schematic device of the same model, gate and terminals. A
    device that matches none takes the block whose own nets it touches; one on a net that only
    the extraction has (a bent resistor's segment) takes the only block that holds its model;
    one with every pin on a rail is a shorted dummy. Any other device raises.
    """
    blocks = _parse(schematics, False)
    top = blocks.get(subckt.lower())
    if top is None:
        raise ValueError(f"the schematics hold no subcircuit {subckt}")
    ports = {}
    for line_words in (card.split() for _, card in _cards(schematics, False)):
        if line_words[0] == ".subckt" and len(line_words) > 1:
            ports[line_words[1]] = line_words[2:]

    signatures, models, own, known = {}, {}, {}, set()
    for block in top:
        if block.model not in blocks:
            raise ValueError(f"{subckt} places {block.model}, which the schematics do not define")
        mapping = dict(zip(ports[block.model], block.nets))
        for item in blocks[block.model]:
            nets = tuple(mapping.get(net, f"{block.name}_{net}") for net in item.nets)
            key = _terminals(Instance(item.name, nets, item.model))
            signatures.setdefault(key, set()).add(block.name)
            models.setdefault(item.model, set()).add(block.name)
            own.update({net: block.name for net in nets if net.startswith(f"{block.name}_")})
            known.update(nets)

    found, pending = {}, []
    for item in instances(flat, subckt):
        owners = signatures.get(_terminals(item), set())
        if len(owners) == 1:
            found[item.name] = owners.pop()
        else:
            pending.append(item)

    for item in pending:
        owners = {own[net] for net in item.nets if net in own}
        if not owners and any(net not in known for net in item.nets):
            owners = models.get(item.model, set())
        if all(net in ("vdd", "vss") for net in item.nets):
            found[item.name] = "dummy"
        elif len(owners) == 1:
            found[item.name] = next(iter(owners))
        else:
            raise ValueError(f"device {item.name} ({item.model} on {' '.join(item.nets)}) lies in no one block")
    return found


def split_net(text, subckt, net, new, devices):
    """The netlist with the named devices of subckt moved from net to a new net, new.

    The wiring capacitors stay on net, so a source placed between new and net reads the
    devices' own current. Raises unless every named device has a pin on net.
    """
    net, new = net.lower(), new.lower()
    wanted = {device.lower() for device in devices}
    if not wanted:
        raise ValueError(f"no device to move off {net}")
    lines, moved, inside = text.splitlines(), set(), False
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword in wanted:
            pins = [word for word in words[1:] if "=" not in word][:-1]
            if net not in [pin.lower() for pin in pins]:
                raise ValueError(f"device {words[0]} has no pin on {net}")
            words = [words[0]] + [new if position < len(pins) and word.lower() == net else word
                                  for position, word in enumerate(words[1:])]
            lines[index] = " ".join(words)
            moved.add(keyword)
    if moved != wanted:
        raise ValueError(f"no device {', '.join(sorted(wanted - moved))} in {subckt}")
    return "\n".join(lines) + "\n"


def wiring(text, subckt, net):
    """The sum of the capacitors in subckt with a pin on net, in F, as an extraction's wiring
    capacitors (Cw*) give a net's load."""
    net, total, inside, seen = net.lower(), 0.0, False, False
    for number, card in _cards(text, False):
        words = card.split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subckt.lower()
            seen = seen or inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("c"):
            if len(words) < 4:
                raise ValueError(f"line {number}: can't read the capacitor: {card[:80]}")
            if net in words[1:3]:
                found = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(meg|[kmunpf]?)", words[3])
                if not found:
                    raise ValueError(f"line {number}: can't read the capacitance {words[3]}")
                total += float(found[1]) * SCALE[found[2]]
    if not seen:
        raise ValueError(f"no subcircuit {subckt!r} in the netlist")
    return total
