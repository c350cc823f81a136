"""cosira_bias: matched reference rows over the two decoupling caps, the kick sense and the replica
and tail caps above them."""

import klayout.db as db

from kit import STRAP_CONTACT, STRAP_POLY, grid

# metal2 tracks and metal3 risers, under the 0.39 um where the wide-metal space starts
LINE = 0.3
PITCH = 0.6
# via stack at a pin, long enough for the least metal2 area (0.144 um2)
PIN = 0.5
# risers and their pads closer than this must not overlap in height
RISER_SPACE = 0.65
# metal1 width of the PCells' source and drain stripes
STRIPE = 0.16

# poly head over a narrow gate, wide enough for one contact
HEAD = 0.3
# a riser may leave its strap this far beyond the strap's ends, searched in these steps
SEARCH = 1.0
SEARCH_STEP = 0.05

# drain pins sit this far inside the diffusion edge that faces the channel
PIN_DEPTH = 0.4
# first track clear of the via pads on the strap below, last track clear of those on the strap above
FIRST_TRACK = 1.1
LAST_TRACK = 1.0

# risers on the facing drain stripes of two islands keep apart
ISLAND_GAP = 0.6
GROUP_GAP = 1.2

# tie strips and their distance to the nmos diffusion, past the ptap's implant
TIE = 0.6
TIE_GAP = 0.6
# ntap1 1 um wide (NBL.a)
TAP = 1.0
# room between the pmos diffusion and the n-tap for the dummy gate ties
TAP_GAP = 1.0
# n-well beyond the pmos diffusion and the n-tap, as the PCells draw it
WELL_OVER = 0.31
# n-well kept well away from rppd bodies
WELL_CLEAR = 1.0

# metal5 beside a plate wider than 10 um, and topmetal1 space (TM1.b)
PLATE_SPACE = 0.6
TOP_SPACE = 1.64
# between the decoupling plates, with margin over the very-wide space
CAP_GAP = 1.0
# topvia1 landings and topmetal1 tabs; topmetal1 encloses topvia1 by 0.42 um, 0.32 more than the cut helper
LANDING = 2.0
TOP_TAB = 2.0
TOP_ENCLOSURE = 0.32

# port pads (the core's straps need 1.5 um) and supply strips along the edges
PORT = 2.0
STRIP = 1.5
# the core lands a 2.6 um supply stack, metal3 to topmetal2, on the label of each supply strip
STACK = 2.6
# pads' metal5 below the plates by the very-wide space, and the room kept between parts
PAD_SPACE = 0.6
MARGIN = 1.0

# nmos reference row: islands left to right as stripe nets and finger gates, dummies on vss;
# xmpsink (p) and xmref, then xmtsink, then xmpsink's third finger
SINK_ISLANDS = [
    (("vss", "vss", "bias_p", "vss", "dref"), ("vss", "iref", "iref", "iref")),
    (("ptail", "vss"), ("iref",)),
    (("bias_p", "vss", "vss"), ("iref", "vss")),
]
# finger widths of the schematic's devices, 1.5 um but xmtsink's (on ptail)
FINGER = 1.5
FINGER_WIDTHS = {"ptail": 1.2}

# every pmos mirror finger is 2 um, as in the schematic
PMOS_FINGER = 2
# xmtp and xmtsrc on one source stripe
TAIL_STRIPES = ("ptail", "vdd", "tref")
TAIL_GATES = ("ptail", "ptail")
# xmkref and xmksrc in one diffusion, a dummy at the end away from the diode
KICK_STRIPES = ("kref", "vdd", "iref", "vdd", "vdd")
KICK_GATES = ("kref", "kref", "kref", "vdd")
# xmpref with a dummy at both ends
MIRROR_STRIPES = ("vdd", "vdd", "bias_p", "vdd", "bias_p", "vdd", "vdd")
MIRROR_GATES = ("vdd",) + ("bias_p",) * 4 + ("vdd",)

# channel tracks bottom up: nets with pins below end low, nets with pins above sit high; kick ends
# left of the bias_n column and bias_n starts there, so they share a track
BAND_TRACKS = ("dref", "enable", "iref", "ptail", "bias_p", "tref", "kref", ("kick", "bias_n"))
SENSE_TRACKS = ("vss", "kick", "replica")

# the core's straps land on the bias_n and bias_p pads this far either side of the centre line
PAD_OFFSET = 1.56

# resistors lie along the rows
TURN = db.DCplxTrans(1.0, 90, False, 0, 0)


def layer_box(d, cell, layer, transform=None):
    box = db.Region(cell.begin_shapes_rec(d.layer(layer))).bbox().to_dtype(d.layout.dbu)
    return box.transformed(transform) if transform else box


def place_device(d, parent, device, x, y, rotation=0):
    """Place a device cell; returns its transform."""
    d.place(parent, device, x, y, rotation=rotation)
    return db.DCplxTrans(1.0, rotation, False, x, y)


class Transistor:
    """A placed MOS PCell with a net on each stripe and gate; side is where its channel lies (+1 above)."""

    def __init__(self, d, cell, device, x, y, stripes, gates, side):
        self.mos = d.mos(cell, device, x, y)
        if len(self.mos.stripes) != len(stripes) or len(self.mos.gates) != len(gates):
            raise RuntimeError(f"{device.name}: nets do not fit its fingers")
        self.x, self.nets, self.gate_nets, self.side = x, stripes, gates, side

    @property
    def inner(self):
        """The diffusion edge facing the channel."""
        return self.mos.edge(self.side)

    @property
    def outer(self):
        return self.mos.edge(-self.side)


def strip(d, cell, kind, x1, x2, y, height):
    """A ptap1 or ntap1 strip from x1 to x2 at y, with metal1 over all of it (the PCell's stops short
    of the ends, where stripes land, and is too thin for a via); returns the metal1 box."""
    device = d.device(kind, w=f"{x2 - x1:.2f}u", l=f"{height:g}u")
    d.place(cell, device, x1, y)
    d.box(cell, "Metal1", x1, y, x2, y + height)
    return db.DBox(x1, y, x2, y + height)


def strap(d, cell, x1, x2, edge, side):
    """Poly strap with contacts and metal1 from x1 to x2 beyond a diffusion edge; returns the metal1 box."""
    d.box(cell, "GatPoly", x1, edge + side * STRAP_POLY[0], x2, edge + side * STRAP_POLY[1])
    metal = (x1, edge + side * STRAP_CONTACT[0], x2, edge + side * STRAP_CONTACT[1])
    d.cuts(cell, "Cont", *metal)
    d.box(cell, "Metal1", *metal)
    return metal


def head(left, right):
    """A gate's span, widened to hold a contact."""
    if right - left >= HEAD:
        return left, right
    middle = (left + right) / 2
    return grid(middle - HEAD / 2), grid(middle + HEAD / 2)


def gate_straps(d, cell, transistors, tie=None):
    """Straps on the channel side over each run of neighbouring gates on one net, and gates on the tie
    net joined to their own stripes on the outer side; returns {net: [metal1 boxes]}."""
    runs = []
    for transistor in transistors:
        for index, ((left, right), net) in enumerate(zip(transistor.mos.gates, transistor.gate_nets)):
            if net == tie:
                metal = strap(d, cell, *head(left, right), transistor.outer, -transistor.side)
                stripes = transistor.mos.stripes[index:index + 2]
                d.box(cell, "Metal1", stripes[0] - STRIPE / 2, metal[1], stripes[1] + STRIPE / 2, metal[3])
                runs.append(None)
            elif runs and runs[-1] and runs[-1][0] == net and runs[-1][3] == transistor.inner:
                runs[-1][2] = right
            else:
                runs.append([net, left, right, transistor.inner, transistor.side])
    straps = {}
    for net, left, right, edge, side in filter(None, runs):
        straps.setdefault(net, []).append(strap(d, cell, *head(left, right), edge, side))
    return straps


class Channel:
    """Metal2 tracks between two rows, and metal3 risers from pins onto them."""

    def __init__(self, d, cell, low, tracks):
        self.d, self.cell = d, cell
        self.levels = {}
        for k, nets in enumerate(tracks):
            for net in (nets,) if isinstance(nets, str) else nets:
                self.levels[net] = grid(low + k * PITCH)
        self.spans = {}
        self.risers = []

    @property
    def top(self):
        return max(self.levels.values())

    def reach(self, net, x):
        x1, x2 = self.spans.get(net, (x, x))
        self.spans[net] = (min(x1, x), max(x2, x))

    def clear(self, net, x, y1, y2):
        """Whether a riser of net at x from y1 to y2 keeps clear of every other."""
        low, high = sorted((y1, y2))
        for other, ox, oy1, oy2 in self.risers:
            if oy1 >= high + RISER_SPACE or low >= oy2 + RISER_SPACE:
                continue
            if abs(ox - x) < RISER_SPACE and not (ox == x and other == net):
                return False
        return True

    def column(self, net, x, y1, y2):
        """A metal3 column of net at x from y1 to y2."""
        if not self.clear(net, x, y1, y2):
            raise RuntimeError(f"a riser of {net} at x = {x:.2f} meets another")
        self.risers.append((net, x, min(y1, y2), max(y1, y2)))
        self.d.box(self.cell, "Metal3", x - LINE / 2, min(y1, y2) - LINE / 2, x + LINE / 2, max(y1, y2) + LINE / 2)

    def land(self, net, x):
        """A via2 from a column at x onto the net's track."""
        level = self.levels[net]
        self.d.cuts(self.cell, "Via2", x - LINE / 2, level - LINE / 2, x + LINE / 2, level + LINE / 2)
        self.reach(net, x)

    def riser(self, net, x, y, across=False):
        """A via stack from metal1 at (x, y), lying across a strap or along a stripe, and a metal3 riser
        from it to the net's track."""
        x, y = grid(x), grid(y)
        half_width, half_height = (PIN / 2, LINE / 2) if across else (LINE / 2, PIN / 2)
        self.d.stack(self.cell, "Metal1", "Metal3", x - half_width, y - half_height, x + half_width, y + half_height)
        self.column(net, x, y, self.levels[net])
        self.land(net, x)

    def free(self, net, candidates, y):
        """The first candidate x where a riser of net from y to its track meets no other."""
        for x in candidates:
            if self.clear(net, x, y, self.levels[net]):
                return x
        raise RuntimeError(f"no room for a riser of {net} between x = {min(candidates):.2f} and "
                           f"{max(candidates):.2f}")

    def draw(self):
        drawn = []
        for net, (x1, x2) in self.spans.items():
            level = self.levels[net]
            if x2 - x1 < PIN:
                x1, x2 = x1 - PIN / 2, x2 + PIN / 2
            for other, other_level, ox1, ox2 in drawn:
                if other_level == level and x1 < ox2 + LINE + RISER_SPACE and ox1 < x2 + LINE + RISER_SPACE:
                    raise RuntimeError(f"the tracks of {net} and {other} meet")
            drawn.append((net, level, x1, x2))
            self.d.box(self.cell, "Metal2", x1 - LINE / 2, level - LINE / 2, x2 + LINE / 2, level + LINE / 2)


def strap_riser(d, cell, channel, net, box, y):
    """A riser from a strap where it meets no other, the strap's metal1 lengthened if it lies beyond."""
    steps = int(round((box[2] - box[0] - PIN) / SEARCH_STEP))
    inside = [grid(box[0] + PIN / 2 + k * SEARCH_STEP) for k in range(steps + 1)]
    outside = [grid(x) for k in range(1, int(round(SEARCH / SEARCH_STEP)) + 1)
               for x in (box[0] + PIN / 2 - k * SEARCH_STEP, box[2] - PIN / 2 + k * SEARCH_STEP)]
    x = channel.free(net, inside + outside, y)
    d.box(cell, "Metal1", min(box[0], x - PIN / 2), box[1], max(box[2], x + PIN / 2), box[3])
    channel.riser(net, x, y, across=True)


def strap_risers(d, cell, channel, straps, edge, side):
    """A riser from every strap beyond a diffusion edge on side."""
    y = edge + side * (STRAP_CONTACT[0] + STRAP_CONTACT[1]) / 2
    for net, boxes in straps.items():
        for box in boxes:
            strap_riser(d, cell, channel, net, box, y)


def pins(transistor, nets):
    """(net, x, y) of the stripes on the given nets, inside the diffusion edge facing the channel."""
    y = transistor.inner - transistor.side * PIN_DEPTH
    return [(net, x, y) for net, x in zip(transistor.nets, transistor.mos.stripes) if net in nets]


def to_edge(d, cell, transistor, nets, edge):
    """Metal1 from the stripes on the given nets out to a tie or tap edge beyond the outer side."""
    for net, x in zip(transistor.nets, transistor.mos.stripes):
        if net in nets:
            d.box(cell, "Metal1", x - STRIPE / 2, transistor.outer, x + STRIPE / 2, edge)


def to_strap(d, cell, transistor, net):
    """Metal1 from the stripes on net into the strap on the channel side, for a diode."""
    edge = transistor.inner
    reach = edge + transistor.side * (STRAP_CONTACT[0] + STRIPE)
    for stripe_net, x in zip(transistor.nets, transistor.mos.stripes):
        if stripe_net == net:
            d.box(cell, "Metal1", x - STRIPE / 2, edge, x + STRIPE / 2, reach)


def landing(d, cell, x1, y1, x2, y2):
    """Metal3 to metal5 over the box, and on to topmetal1 through a topvia1."""
    d.stack(cell, "Metal3", "Metal5", x1, y1, x2, y2)
    d.box(cell, "TopMetal1", x1, y1, x2, y2)
    d.cuts(cell, "TopVia1", x1 + TOP_ENCLOSURE, y1 + TOP_ENCLOSURE, x2 - TOP_ENCLOSURE, y2 - TOP_ENCLOSURE)


def resistor(d, cell, device, x, y):
    """An rppd turned to lie along the rows with its EXTBlock from (x, y); returns its two metal1 heads,
    left first, and its EXTBlock."""
    extent = layer_box(d, device, "EXTBlock", TURN)
    transform = place_device(d, cell, device, grid(x - extent.left), grid(y - extent.bottom), rotation=90)
    heads = sorted((shape.dbbox().transformed(transform) for shape in device.shapes(d.layer("Metal1")).each()),
                   key=lambda box: box.left)
    return heads, layer_box(d, device, "EXTBlock", transform)


def reference_band(d, top, x0, y0):
    """The nmos row on a tie strip at y0 and the pmos mirrors in their n-well above, joined through
    one channel."""
    tail_nmos = d.device("nmos", w="16u", l="2u", ng=4)
    enable_nmos = d.device("nmos", w="2u", l="0.13u", ng=1)
    tail_height = layer_box(d, tail_nmos, "Activ").height()

    # nmos row, tops in one line
    n_top = grid(y0 + TIE + TIE_GAP + tail_height)
    tail = Transistor(d, top, tail_nmos, x0, n_top - tail_height, ("vss", "tref", "vss", "tref", "vss"),
                      ("tref",) * 4, +1)
    sinks = []
    x = grid(tail.mos.box.right + GROUP_GAP)
    for stripes, gates in SINK_ISLANDS:
        width = FINGER_WIDTHS.get(stripes[0], FINGER)
        device = d.device("nmos", w=f"{width * len(gates):g}u", l="0.2u", ng=len(gates))
        height = layer_box(d, device, "Activ").height()
        sinks.append(Transistor(d, top, device, x, n_top - height, stripes, gates, +1))
        x = grid(sinks[-1].mos.box.right + ISLAND_GAP)
    x = grid(sinks[-1].mos.box.right + GROUP_GAP)
    enable = Transistor(d, top, enable_nmos, x, n_top - layer_box(d, enable_nmos, "Activ").height(),
                        ("vss", "enable"), ("kick",), +1)
    nmos = sinks + [enable]
    rows_right = enable.mos.box.right

    tie = strip(d, top, "ptap1", x0, rows_right, y0, TIE)
    for transistor in [tail] + nmos:
        to_edge(d, top, transistor, ("vss",), tie.top)
    n_straps = gate_straps(d, top, [tail] + nmos, "vss")
    to_strap(d, top, tail, "tref")

    # pmos row over the channel, the diode pairs and xmkoff left to right from the tail pair
    channel = Channel(d, top, n_top + FIRST_TRACK, BAND_TRACKS)
    p_bottom = grid(channel.top + LAST_TRACK + STRAP_CONTACT[1])
    tail_pmos = d.device("pmos", w=f"{PMOS_FINGER * len(TAIL_GATES)}u", l="0.2u", ng=len(TAIL_GATES))
    kick_pmos = d.device("pmos", w=f"{PMOS_FINGER * len(KICK_GATES)}u", l="0.2u", ng=len(KICK_GATES))
    mirror_pmos = d.device("pmos", w=f"{PMOS_FINGER * len(MIRROR_GATES)}u", l="0.2u", ng=len(MIRROR_GATES))
    off_pmos = d.device("pmos", w="1u", l="0.13u", ng=1)
    pair_x = grid(tail.mos.box.center().x - layer_box(d, tail_pmos, "Activ").width() / 2)
    pair = Transistor(d, top, tail_pmos, pair_x, p_bottom, TAIL_STRIPES, TAIL_GATES, -1)
    kick = Transistor(d, top, kick_pmos, grid(pair.mos.box.right + GROUP_GAP), p_bottom, KICK_STRIPES,
                      KICK_GATES, -1)
    off = Transistor(d, top, off_pmos, grid(kick.mos.box.right + GROUP_GAP), p_bottom, ("vdd", "kref"),
                     ("kick",), -1)
    mirror = Transistor(d, top, mirror_pmos, grid(off.mos.box.right + GROUP_GAP), p_bottom, MIRROR_STRIPES,
                        MIRROR_GATES, -1)
    pmos = [pair, kick, off, mirror]
    p_straps = gate_straps(d, top, pmos, "vdd")
    to_strap(d, top, mirror, "bias_p")

    # the diode stripes of both pairs lie left of their straps, which are lengthened to take them
    for transistor, net in ((pair, "ptail"), (kick, "kref")):
        box = p_straps[net][0]
        d.box(top, "Metal1", transistor.mos.stripes[0] - STRIPE / 2, box[1], box[2], box[3])
        to_strap(d, top, transistor, net)

    # n-tap and well
    tap_y = grid(max(transistor.mos.top for transistor in pmos) + TAP_GAP)
    tap_right = max(rows_right, mirror.mos.box.right) + MARGIN
    tap = strip(d, top, "ntap1", x0, tap_right, tap_y, TAP)
    for transistor in pmos:
        to_edge(d, top, transistor, ("vdd",), tap.bottom)
    well = (x0 - WELL_OVER, p_bottom - WELL_OVER, tap_right + WELL_OVER, tap_y + TAP + WELL_OVER)
    d.box(top, "NWell", *well)

    # risers, drains first and then straps where no drain riser is in the way
    drains = [(pair, ("tref",)), (kick, ("iref",)), (off, ("kref",)), (enable, ("enable",))] \
        + [(island, ("bias_p", "dref", "ptail")) for island in sinks]
    for transistor, nets in drains:
        for net, x, y in pins(transistor, nets):
            channel.riser(net, x, y)
    strap_risers(d, top, channel, n_straps, n_top, +1)
    strap_risers(d, top, channel, p_straps, p_bottom, -1)
    return {"channel": channel, "tie": tie, "tap": tap, "well": well}


def sense_block(d, top, x0, y0, well_top):
    """The kick sense over an n-tap whose metal1 top is at y0: its pmos below the channel, its nmos above
    it under a tie strip; the pmos row is tall enough for its n-well to reach well_top."""
    sense_n = d.device("nmos", w="0.5u", l="0.13u", ng=1)
    sense_p = d.device("pmos", w="0.5u", l="8u", ng=1)

    p_top = grid(max(y0 + TAP_GAP + layer_box(d, sense_p, "Activ").height(), well_top - WELL_OVER))
    transistors = {"xmsp": Transistor(d, top, sense_p, x0, p_top - layer_box(d, sense_p, "Activ").height(),
                                      ("vdd", "kick"), ("vss",), +1)}
    p_straps = gate_straps(d, top, [transistors["xmsp"]])
    to_edge(d, top, transistors["xmsp"], ("vdd",), y0)

    channel = Channel(d, top, p_top + FIRST_TRACK, SENSE_TRACKS)
    n_bottom = grid(channel.top + LAST_TRACK + STRAP_CONTACT[1])
    transistors["xmsn"] = Transistor(d, top, sense_n, grid(x0 + GROUP_GAP), n_bottom, ("vss", "kick"),
                                     ("replica",), -1)
    n_straps = gate_straps(d, top, [transistors["xmsn"]])
    tie_y = grid(transistors["xmsn"].mos.top + TIE_GAP)
    tie_right = max(transistor.mos.box.right for transistor in transistors.values())
    tie = strip(d, top, "ptap1", x0, tie_right, tie_y, TIE)
    to_edge(d, top, transistors["xmsn"], ("vss",), tie.bottom)

    for name, drain in (("xmsp", "kick"), ("xmsn", "kick")):
        for net, x, y in pins(transistors[name], (drain,)):
            channel.riser(net, x, y)
    channel.riser("vss", x0 + LINE, tie.center().y)
    strap_risers(d, top, channel, p_straps, p_top, +1)
    strap_risers(d, top, channel, n_straps, n_bottom, -1)

    well = (x0 - WELL_OVER, y0 - WELL_OVER, tie_right + WELL_OVER, p_top + WELL_OVER)
    d.box(top, "NWell", *well)
    return {"transistors": transistors, "channel": channel, "tie": tie, "well": well}


def column_to(d, cell, channel, net, x, y):
    """A metal3 column from the net's track at x out to y, beyond the channel's own pins."""
    channel.column(net, x, channel.levels[net], y)
    channel.land(net, x)


def crossing(d, cell, lower, upper, net, candidates):
    """A metal3 column of net from its track in the lower channel up to its track in the upper one, at the
    first candidate x where it meets no riser of either."""
    low, high = lower.levels[net], upper.levels[net]
    for x in candidates:
        if lower.clear(net, x, low, high) and upper.clear(net, x, low, high):
            lower.column(net, x, low, high)
            upper.risers.append((net, x, low, high))
            lower.land(net, x)
            upper.land(net, x)
            return
    raise RuntimeError(f"no room for {net} between the channels")


def draw(d):
    top = d.cell("cosira_bias")
    decoupling = d.device("cmim", w="30u", l="30u")
    replica_cap = d.device("cmim", w="27u", l="27u")
    tail_cap = d.device("cmim", w="15u", l="15u")
    shift = d.device("rppd", w="1u", l="11u", b=0)
    kick_feed = d.device("rppd", w="1u", l="12u", b=0)
    filter_n = d.device("rppd", w="8u", l="1u", b=0)
    tail_filter = d.device("rppd", w="1u", l="8u", b=0)
    replica_feed = d.device("rppd", w="0.5u", l="38u", b=0)

    # decoupling caps side by side over the port pads, their plates out to the cell's edges
    plate = layer_box(d, decoupling, "Metal5")
    width = grid(2 * plate.width() + CAP_GAP)
    cap_y = grid(PORT + PAD_SPACE - plate.bottom)
    caps = {"bias_n": place_device(d, top, decoupling, -plate.left, cap_y),
            "bias_p": place_device(d, top, decoupling, width - plate.right, cap_y)}
    plates = {net: plate.transformed(transform) for net, transform in caps.items()}
    top_plates = {net: layer_box(d, decoupling, "TopMetal1", transform) for net, transform in caps.items()}

    # reference band
    band = reference_band(d, top, STRIP + MARGIN, grid(plates["bias_n"].top + MARGIN))
    channel = band["channel"]
    band_top = band["well"][3]

    # bias_n and bias_p down to their pads, mirror-symmetric about the centre line
    columns = {"bias_n": grid(width / 2 - PAD_OFFSET), "bias_p": grid(width / 2 + PAD_OFFSET)}
    if band["well"][2] + MARGIN > columns["bias_n"] - LINE / 2:
        raise RuntimeError("the reference band reaches the bias_n column")
    pads = {}
    for net, x in columns.items():
        column_to(d, top, channel, net, x, PORT / 2)
        pads[net] = (x - PORT / 2, 0, x + PORT / 2, PORT)
        d.box(top, "Metal3", *pads[net])
        d.label(top, "Metal3", net, x, PORT / 2)
    landing(d, top, *pads["bias_n"])
    x = columns["bias_n"]
    d.box(top, "TopMetal1", x - TOP_TAB / 2, 0, x + TOP_TAB / 2, top_plates["bias_n"].bottom + TOP_TAB)
    d.stack(top, "Metal3", "Metal5", *pads["bias_p"])
    d.box(top, "Metal5", pads["bias_p"][0], 0, pads["bias_p"][2], plates["bias_p"].bottom)

    # shift and kick resistors one over the other beside the nmos row, the bias_n filter beside them and
    # the tail filter above the channel; the ends are staggered so that their risers keep apart, and no
    # end lies among the tracks
    resistors = {}
    x = grid(columns["bias_p"] + LINE + MARGIN)
    y = band["tie"].bottom
    right = x
    for name, device, nets in (("xrshift", shift, ("dref", "iref")), ("xrkick", kick_feed, ("kref", "enable")),
                               ("xrft", tail_filter, ("tref", "bias_tail"))):
        if name == "xrft":
            y = grid(channel.top + LINE / 2 + MARGIN)
        heads, block = resistor(d, top, device, x, y)
        resistors[name] = dict(zip(nets, heads))
        right = max(right, block.right)
        y = grid(block.top + MARGIN)
        x = grid(x + RISER_SPACE + LINE)
    heads, _ = resistor(d, top, filter_n, grid(right + MARGIN), band["tie"].bottom)
    resistors["xrfn"] = dict(zip(("bias_n", "iref"), heads))
    for ends in resistors.values():
        for net, end in ends.items():
            if net in channel.levels:
                channel.riser(net, end.center().x, end.center().y)

    # kick sense over the band's n-tap, its n-well up to the replica's antenna diode
    diode = d.device("dpantenna", w="0.48u", l="0.48u")
    contact = layer_box(d, diode, "Cont")
    diode_y = grid(band_top + MARGIN + LANDING + PLATE_SPACE + PIN)
    diode_top = diode_y - contact.center().y + layer_box(d, diode, "NWell").top
    sense = sense_block(d, top, STRIP + MARGIN, band["tap"].top, diode_top)

    # replica feed above the band, its replica end under the replica cap's landing
    feed_y = grid(band_top + MARGIN + LANDING / 2 - layer_box(d, replica_feed, "EXTBlock", TURN).height() / 2)
    (replica_end, feed_end), feed_block = resistor(d, top, replica_feed, grid(sense["well"][2] + WELL_CLEAR), feed_y)
    channel.riser("bias_n", feed_end.center().x, feed_end.center().y)
    replica_x = grid(replica_end.center().x)
    sense["channel"].riser("replica", replica_x, replica_end.center().y)
    replica_landing = (replica_x - LANDING / 2, band_top + MARGIN, replica_x + LANDING / 2,
                       band_top + MARGIN + LANDING)
    landing(d, top, *replica_landing)

    # antenna diode on the replica column, because xcrep's top plate is far beyond the antenna ratio of xmsn's gate
    diode_at = place_device(d, top, diode, grid(replica_x - contact.center().x), grid(diode_y - contact.center().y))
    d.stack(top, "Metal1", "Metal3", replica_x - LINE / 2, diode_y - PIN / 2, replica_x + LINE / 2, diode_y + PIN / 2)

    # its n-well joins the sense's, which the band's n-tap ties to vdd
    diode_well = layer_box(d, diode, "NWell", diode_at)
    if diode_well.bottom < sense["well"][1] or diode_well.top > sense["well"][3]:
        raise RuntimeError("the antenna diode lies beyond the sense's n-well")
    if diode_well.bottom < feed_block.top + WELL_CLEAR:
        raise RuntimeError("the antenna diode's n-well comes near the replica feed")
    d.box(top, "NWell", sense["well"][2], diode_well.bottom, diode_well.right, diode_well.top)

    # kick from the sense's channel down to the band's, for the gates of xmken and xmkoff
    steps = int(round((sense["well"][2] - sense["well"][0]) / SEARCH_STEP))
    crossing(d, top, channel, sense["channel"], "kick", [grid(sense["well"][0] + k * SEARCH_STEP) for k in range(steps)])

    # replica and tail caps above, their plates joined on vss; the tail cap leaves room for its pad
    replica_plate = layer_box(d, replica_cap, "Metal5")
    upper_y = grid(replica_landing[3] + PLATE_SPACE - replica_plate.bottom)
    replica = place_device(d, top, replica_cap, grid(replica_landing[0] - replica_plate.left), upper_y)
    height = grid(upper_y + replica_plate.top)
    replica_top = layer_box(d, replica_cap, "TopMetal1", replica)
    d.box(top, "TopMetal1", replica_landing[0], replica_landing[1], replica_landing[2], replica_top.bottom + TOP_TAB)
    tail_x = grid(replica_top.right + TOP_SPACE - layer_box(d, tail_cap, "TopMetal1").left)
    tail_y = grid(height - PORT - PLATE_SPACE - layer_box(d, tail_cap, "Metal5").top)
    tail = place_device(d, top, tail_cap, tail_x, tail_y)
    replica_plate = replica_plate.transformed(replica)
    tail_plate = layer_box(d, tail_cap, "Metal5", tail)
    tail_top = layer_box(d, tail_cap, "TopMetal1", tail)
    d.box(top, "Metal5", replica_plate.right - MARGIN, tail_plate.bottom, tail_plate.left + MARGIN, tail_plate.top)

    # bias_tail: the filter's end up to a pad on the top edge, over the tail cap's landing
    end = resistors["xrft"]["bias_tail"]
    tail_pad = (tail_top.left, height - PORT, tail_top.left + PORT, height)
    channel.column("bias_tail", end.center().x, end.center().y, height - PORT / 2)
    d.stack(top, "Metal1", "Metal3", end.center().x - LINE / 2, end.center().y - PIN / 2,
            end.center().x + LINE / 2, end.center().y + PIN / 2)
    d.box(top, "Metal3", end.center().x - LINE / 2, tail_pad[1], tail_pad[2], tail_pad[3])
    landing(d, top, *tail_pad)
    d.box(top, "TopMetal1", tail_pad[0], tail_top.top - TOP_TAB, tail_pad[2], tail_pad[3])
    d.label(top, "Metal3", "bias_tail", (tail_pad[0] + tail_pad[2]) / 2, (tail_pad[1] + tail_pad[3]) / 2)

    # iref: over to a pad on the right edge above the vdd strip, clear of the core's supply stack
    iref_y = grid(band_top + MARGIN)
    iref_x = grid(width - STRIP / 2 - STACK / 2 - RISER_SPACE)
    column_to(d, top, channel, "iref", iref_x, iref_y + PORT / 2)
    d.box(top, "Metal3", iref_x - LINE / 2, iref_y, width, iref_y + PORT)
    d.label(top, "Metal3", "iref", width - PORT / 2, iref_y + PORT / 2)

    # vdd: strip on the right edge from the top plate's landing up to the n-tap, joined to it on metal2
    low = grid(plates["bias_p"].top + PLATE_SPACE)
    landing(d, top, width - LANDING, low, width, low + LANDING)
    d.box(top, "TopMetal1", width - LANDING, top_plates["bias_p"].top - TOP_TAB, width, low + LANDING)
    tap = band["tap"]
    d.box(top, "Metal3", width - STRIP, low, width, tap.top)
    d.box(top, "Metal2", tap.left, tap.bottom, width, tap.top)
    d.cuts(top, "Via1", tap.left, tap.bottom, tap.right, tap.top)
    d.cuts(top, "Via2", width - STRIP, tap.bottom, width, tap.top)
    d.label(top, "Metal3", "vdd", width - STRIP / 2, grid((low + tap.top) / 2))

    # vss: strip on the left edge, the ties and the plates joined to it
    d.box(top, "Metal3", 0, 0, STRIP, height)
    d.label(top, "Metal3", "vss", STRIP / 2, grid(height / 2))
    d.stack(top, "Metal3", "Metal5", 0, plates["bias_n"].bottom + MARGIN, STRIP,
            plates["bias_n"].bottom + MARGIN + LANDING)
    for tie in (band["tie"], sense["tie"]):
        d.stack(top, "Metal1", "Metal3", 0, tie.bottom, STRIP, tie.top)
        d.box(top, "Metal1", STRIP, tie.bottom, tie.left, tie.top)
    tie = sense["tie"]
    plate_x = replica_plate.left + MARGIN
    d.box(top, "Metal3", STRIP, tie.bottom, plate_x + LANDING, tie.top)
    d.stack(top, "Metal3", "Metal5", plate_x, tie.bottom, plate_x + LANDING, tie.top)

    channel.draw()
    sense["channel"].draw()
    return top
