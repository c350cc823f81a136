import klayout.db as db

import bias
from kit import STRAP_CONTACT, VIA_RULES, grid

PAIR_ORDER = "dABBAABBAd"
PAIR_NETS = {"A": ("tail_p", "mirror", "cm"), "B": ("tail_n", "ctrl", "vref")}
PAIR_TRACKS = ("tail_p", "tail_n", "mirror", "ctrl")
TAIL_DRAINS = ("tail_p", "tail_n", "tail_n", "tail_p")

# mirror fingers a b b a: drains on the outer stripes (mirror) and the middle one (ctrl), so ctrl
# has a single drain stripe
MIRROR_STRIPES = {0: "mirror", 1: "vdd", 2: "ctrl", 3: "vdd", 4: "mirror"}

TRACK = 0.38  # metal2 and metal3, under the 0.39 um width where the wide-metal space starts

# port pads, with cm and vref one above the other at the left edge
PAD = 1.5
PAD_SPACE = 0.5
MARGIN = 2.5  # left of the pair, for the vss column and the cm and vref pads

# ptap1 strips, spaces between rows and between pair units, n-well
TAP = 1.0
ROW_GAP = 0.8
UNIT_GAP = 0.7
WELL_OVER = 0.6
WELL_TAP_GAP = 1.0

# start-up boost above the mirror: nmos row, channel, pmos row; devices as (name, w, l, ng, stripes, gates)
BOOST_NMOS = [("xm7", "0.6u", "1u", 1, ("vss", "fall"), ("cm",)),
              ("xm10", "1.6u", "2u", 1, ("vss", "stop"), ("bias_tail",)),
              ("xm13", "0.5u", "0.13u", 1, ("vss", "go"), ("stop",)),
              ("xm15", "2u", "0.13u", 1, ("vss", "pass"), ("fall",)),
              ("xm14", "2u", "0.13u", 1, ("pass", "ctrl"), ("go",))]
BOOST_PMOS = [("xm8", "0.3u", "1u", 1, ("vdd", "fall"), ("vss",)),
              ("xm9", "10u", "2u", 4, ("stop", "vdd", "stop", "vdd", "stop"), ("ctrl",) * 4),
              ("xm11", "0.3u", "8u", 1, ("vdd", "stop"), ("vss",)),
              ("xm12", "0.5u", "0.13u", 1, ("vdd", "go"), ("stop",))]
BOOST_TRACKS = ("cm", "bias_tail", "fall", "go", "stop", "ctrl", "vss")
# columns at the left edge that bring vss, cm and bias_tail up to the boost, right of the cm and vref pads
COLUMN_PITCH = 1.0
# metal1 joining the pass stripes between the tie strip and the diffusion, clear of the tie's metal1 (M1.e)
BRIDGE = (0.3, 0.5)
# room kept about the ctrl and vdd columns that pass through the boost
COLUMN_CLEAR = 0.7

VIA = VIA_RULES["Via1"]
STUB = VIA[0] + 2 * VIA[2]
STACK = 2 * VIA[0] + VIA[1] + 2 * VIA[2]


def extent(d, device, layer):
    return device.dbbox_per_layer(d.layer(layer))


def track(d, cell, layer, x1, x2, centre):
    d.box(cell, layer, x1, centre - TRACK / 2, x2, centre + TRACK / 2)


def drop(d, cell, x, centre):
    """Via1 from a stripe at x to the Metal2 track at centre."""
    d.box(cell, "Metal1", x - STUB / 2, centre - TRACK / 2, x + STUB / 2, centre + TRACK / 2)
    d.cuts(cell, "Via1", x - STUB / 2, centre - TRACK / 2, x + STUB / 2, centre + TRACK / 2)


def riser(d, cell, x, y1, y2, taps):
    """Metal3 column at x from y1 to y2, with a Via2 onto each Metal2 track centre in taps."""
    d.box(cell, "Metal3", x - TRACK / 2, y1, x + TRACK / 2, y2)
    for centre in taps:
        d.cuts(cell, "Via2", x - TRACK / 2, centre - TRACK / 2, x + TRACK / 2, centre + TRACK / 2)


def tie(d, cell, mos, strap, stripes, width):
    """Join a gate strap above the diffusion to the stripes of the given indices."""
    for index in stripes:
        x = mos.stripes[index]
        d.box(cell, "Metal1", min(x - width / 2, strap[0]), strap[1], max(x + width / 2, strap[2]), strap[3])
        d.box(cell, "Metal1", x - width / 2, mos.top, x + width / 2, strap[1])


def span(positions):
    return min(positions) - STUB / 2, max(positions) + STUB / 2


def draw(d):
    top = d.cell("cosira_cmfb")
    unit = d.device("nmos", w="12u", l="2u", ng=2)
    dummy = d.device("nmos", w="6u", l="2u", ng=1)
    tails = d.device("nmos", w="40u", l="2u", ng=10)
    mirror = d.device("pmos", w="20u", l="1u", ng=4)
    resistor = d.device("rppd", w="1u", l="35u", b=0)
    stripe = min(shape.dbox.width() for shape in unit.shapes(d.layer("Metal1")).each())
    devices = {"d": dummy, "A": unit, "B": unit}
    pair_width = sum(extent(d, devices[name], "Activ").width() for name in PAIR_ORDER)
    pair_width += (len(PAIR_ORDER) - 1) * UNIT_GAP
    strip = d.device("ptap1", w=f"{MARGIN + pair_width:.2f}u", l=f"{TAP:g}u")
    strip_activ, strip_metal = extent(d, strip, "Activ"), extent(d, strip, "Metal1")

    # substrate tie along the bottom
    x0, y0 = -strip.dbbox().left, -strip.dbbox().bottom
    outline = d.place(top, strip, x0, y0)
    low = strip_metal.moved(x0, y0)
    low_top = y0 + strip_activ.top
    pair_left = x0 + strip_activ.left + MARGIN
    centre = pair_left + pair_width / 2

    # tails: one ten-finger device with dummy end fingers, drains tail_p tail_n tail_n tail_p
    tail = d.mos(top, tails, grid(centre - extent(d, tails, "Activ").center().x), low_top + ROW_GAP)
    last = len(tail.gates) - 1
    for gate, outer in ((0, 0), (last, last + 1)):
        tie(d, top, tail, d.gate_strap(top, tail, +1, first=gate, last=gate), [outer], stripe)
    bias_strap = d.gate_strap(top, tail, +1, first=1, last=last - 1)
    tail_tracks = {net: tail.bottom + (index + 0.5) * (tail.top - tail.bottom) / 2
                   for index, net in enumerate(("tail_p", "tail_n"))}
    drains = iter(TAIL_DRAINS)
    for index, x in enumerate(tail.stripes):
        if index % 2 or index in (0, last + 1):
            d.box(top, "Metal1", x - stripe / 2, low.bottom, x + stripe / 2, tail.bottom)
        else:
            drop(d, top, x, tail_tracks[next(drains)])

    # bias_tail over the strap, out to a pad on the right edge and back to its column on the left edge
    bias_track = (bias_strap[1] + bias_strap[3]) / 2
    right = outline.right
    columns = {net: grid(outline.left + PAD + bias.RISER_SPACE + index * COLUMN_PITCH)
               for index, net in enumerate(("vss", "cm", "bias_tail"))}
    track(d, top, "Metal2", columns["bias_tail"] - TRACK / 2, right, bias_track)
    for x1, x2 in tail.gates[1:last]:
        d.cuts(top, "Via1", x1, bias_track - TRACK / 2, x2, bias_track + TRACK / 2)
    pad = (right - PAD, bias_track - PAD / 2, right, bias_track + PAD / 2)
    d.box(top, "Metal3", *pad)
    d.cuts(top, "Via2", pad[0], bias_track - TRACK / 2, pad[2], bias_track + TRACK / 2)
    d.label(top, "Metal3", "bias_tail", grid(right - PAD / 2), grid(bias_track))

    # degeneration resistor, turned to lie along the rows, with its heads stacked to metal3
    turn = db.DCplxTrans(1.0, 90, False, 0, 0)
    body = turn * resistor.dbbox()
    placement = db.DCplxTrans(1.0, 90, False, grid(centre - body.center().x),
                              grid(bias_track + TRACK / 2 + ROW_GAP - body.bottom))
    d.place(top, resistor, placement.disp.x, placement.disp.y, rotation=90)
    heads = sorted((placement * shape.dbox for shape in resistor.shapes(d.layer("Metal1")).each()),
                   key=lambda box: box.left)
    heads = dict(zip(("tail_p", "tail_n"), heads))
    for head in heads.values():
        d.stack(top, "Metal1", "Metal3", head.left, head.bottom, head.right, head.top)
    for level in tail_tracks.values():
        track(d, top, "Metal2", heads["tail_p"].left, heads["tail_n"].right, level)

    # second substrate tie, and vss on metal3 along the bottom and up the left edge
    high_y = (placement * resistor.dbbox()).top + ROW_GAP - strip_activ.bottom
    d.place(top, strip, x0, high_y)
    high = strip_metal.moved(x0, high_y)
    d.stack(top, "Metal1", "Metal3", low.left, low.bottom, low.right, low.top)
    d.box(top, "Metal3", outline.left, outline.bottom, outline.right, outline.bottom + PAD)
    d.stack(top, "Metal1", "Metal3", high.left, high.bottom, outline.left + PAD, high.top)
    d.box(top, "Metal3", outline.left, outline.bottom, outline.left + PAD, high.top)
    d.label(top, "Metal3", "vss", grid(centre), grid(outline.bottom + PAD / 2))

    # input pair, ABBA ABBA between two dummies, gates on cm and vref tracks above it
    pair_y = high_y + strip_activ.top + ROW_GAP
    pair_height = extent(d, unit, "Activ").height()
    pair_tracks = {net: pair_y + (index + 0.5) * pair_height / len(PAIR_TRACKS)
                   for index, net in enumerate(PAIR_TRACKS)}
    gate_tracks = {"cm": pair_y + pair_height + STRAP_CONTACT[0] + TRACK / 2}
    gate_tracks["vref"] = gate_tracks["cm"] + PAD + PAD_SPACE
    reach = {net: [] for net in list(PAIR_TRACKS) + list(gate_tracks)}
    x = pair_left
    for position, name in enumerate(PAIR_ORDER):
        mos = d.mos(top, devices[name], x, pair_y)
        if name == "d":
            outer = 0 if position == 0 else len(mos.stripes) - 1
            tie(d, top, mos, d.gate_strap(top, mos, +1), [outer], stripe)
            for stripe_x in mos.stripes:
                d.box(top, "Metal1", stripe_x - stripe / 2, high.bottom, stripe_x + stripe / 2, mos.bottom)
        else:
            source, drain, gate = PAIR_NETS[name]
            for index, stripe_x in enumerate(mos.stripes):
                net = drain if index % 2 else source
                drop(d, top, stripe_x, pair_tracks[net])
                reach[net].append(stripe_x)
            level = gate_tracks[gate]
            strap = d.gate_strap(top, mos, +1, reach=level + TRACK / 2 - mos.top - STRAP_CONTACT[0])
            d.cuts(top, "Via1", strap[0], level - TRACK / 2, strap[2], level + TRACK / 2)
            reach[gate] += [strap[0], strap[2]]
        x = mos.box.right + UNIT_GAP

    # tail risers through the resistor heads
    for net, head in heads.items():
        x = head.center().x
        levels = [tail_tracks[net], pair_tracks[net]]
        riser(d, top, x, levels[0] - TRACK / 2, levels[1] + TRACK / 2, levels)
        reach[net].append(x)

    # cm and vref tracks out to pads on the left edge
    for net, level in gate_tracks.items():
        track(d, top, "Metal2", outline.left, max(reach[net]), level)
        pad = (outline.left, level - PAD / 2, outline.left + PAD, level + PAD / 2)
        d.box(top, "Metal3", *pad)
        d.cuts(top, "Via2", pad[0], level - TRACK / 2, pad[2], level + TRACK / 2)
        d.label(top, "Metal3", net, grid(outline.left + PAD / 2), grid(level))

    # pmos mirror in its n-well with the well tap at its right
    mirror_activ = extent(d, mirror, "Activ")
    mirror_y = gate_tracks["vref"] + TRACK / 2 + ROW_GAP + WELL_OVER - mirror_activ.bottom
    mirror_x = grid(centre - mirror_activ.center().x)
    load = d.mos(top, mirror, mirror_x, mirror_y)
    strap = d.gate_strap(top, load, +1)
    tie(d, top, load, strap, [index for index, net in MIRROR_STRIPES.items() if net == "mirror"], stripe)
    well_tap = d.device("ntap1", w="1u", l=f"{mirror_activ.height():g}u")
    tap_activ = extent(d, well_tap, "Activ")
    tap_x = mirror_x + mirror_activ.right + WELL_TAP_GAP - tap_activ.left
    d.place(top, well_tap, tap_x, mirror_y)
    tap_metal = extent(d, well_tap, "Metal1").moved(tap_x, mirror_y)
    well = (mirror_x + mirror_activ.left - WELL_OVER, load.bottom - WELL_OVER,
            tap_x + tap_activ.right + WELL_OVER, strap[3] + WELL_OVER)
    d.box(top, "NWell", *well)

    # vdd: sources to a metal2 track into the tap, and the tap up to a metal3 pad on the top edge
    vdd_track = load.bottom + (load.top - load.bottom) / 4
    drain_level = load.bottom + 3 * (load.top - load.bottom) / 4
    sources = [load.stripes[index] for index, net in MIRROR_STRIPES.items() if net == "vdd"]
    track(d, top, "Metal2", min(sources) - STUB / 2, tap_metal.right, vdd_track)
    for x in sources:
        drop(d, top, x, vdd_track)
    d.stack(top, "Metal1", "Metal3", tap_metal.left, tap_metal.bottom, tap_metal.right, tap_metal.top)
    tap_centre = tap_metal.center().x

    # mirror and ctrl drains down to the pair
    for net in ("mirror", "ctrl"):
        x = load.stripes[min(index for index, name in MIRROR_STRIPES.items() if name == net)]
        y1, y2 = drain_level - STACK / 2, drain_level + STACK / 2
        d.stack(top, "Metal1", "Metal3", x - STUB / 2, y1, x + STUB / 2, y2)
        riser(d, top, x, pair_tracks[net] - TRACK / 2, y2, [pair_tracks[net]])
        reach[net].append(x)
    ctrl_x = reach["ctrl"][-1]

    # start-up boost above, its top the cell's top edge; ctrl and vdd pass up through it to their pads
    height = boost(d, top, outline, well[3] + WELL_TAP_GAP, columns, ctrl_x, tap_centre,
                   {"cm": gate_tracks["cm"], "bias_tail": bias_track}, high)
    d.box(top, "Metal3", tap_centre - PAD / 2, tap_metal.bottom, tap_centre + PAD / 2, height)
    d.label(top, "Metal3", "vdd", grid(tap_centre), grid(height - PAD / 2))
    d.box(top, "Metal3", ctrl_x - TRACK / 2, drain_level, ctrl_x + TRACK / 2, height)
    d.box(top, "Metal3", ctrl_x - PAD / 2, height - PAD, ctrl_x + PAD / 2, height)
    d.label(top, "Metal3", "ctrl", grid(ctrl_x), grid(height - PAD / 2))

    # pair tracks over the drops and risers that use them
    for net in PAIR_TRACKS:
        x1, x2 = span(reach[net])
        track(d, top, "Metal2", x1, x2, pair_tracks[net])
    return top


def boost(d, top, outline, y0, columns, ctrl_x, vdd_x, levels, high):
    """The start-up boost from a tie strip at y0: nmos row, channel, pmos row and n-tap, across the cell
    right of the left-edge columns and clear of the ctrl and vdd columns; cm and bias_tail come up from
    their metal2 tracks at levels, vss from the pair's upper tie strip high. Returns its top edge."""
    left = columns["bias_tail"] + COLUMN_PITCH
    blocked = [(ctrl_x - TRACK / 2 - COLUMN_CLEAR, ctrl_x + TRACK / 2 + COLUMN_CLEAR),
               (vdd_x - PAD / 2 - COLUMN_CLEAR, vdd_x + PAD / 2 + COLUMN_CLEAR)]

    def devices(kind, rows):
        made = []
        for name, w, l, ng, stripes, gates in rows:
            device = d.device(kind, w=w, l=l, ng=ng)
            made.append((name, device, bias.layer_box(d, device, "Activ"), stripes, gates))
        return made

    def placed(rows, edge, side, x, avoid=()):
        """Transistors in a row from x, their diffusion edges facing the channel in one line, skipping
        the blocked columns and keeping the pins of their drains clear of the x positions in avoid."""
        transistors = {}
        for name, device, activ, stripes, gates in rows:
            box = device.dbbox()
            offsets = sorted({shape.dbox.center().x for shape in device.shapes(d.layer("Metal1")).each()})
            pins = [offset - box.left for offset, net in zip(offsets, stripes) if net not in ("vss", "vdd")]
            while True:
                for low, high_x in blocked:
                    if x + box.width() > low and x < high_x:
                        x = grid(high_x)
                if all(abs(x + pin - other) >= bias.RISER_SPACE for pin in pins for other in avoid):
                    break
                x = grid(x + 0.05)
            y = edge - activ.top if side > 0 else edge - activ.bottom
            transistors[name] = bias.Transistor(d, top, device, grid(x - box.left), grid(y), stripes, gates, side)
            x = grid(transistors[name].mos.box.right + bias.GROUP_GAP)
        if x > outline.right:
            raise RuntimeError("the boost does not fit across the cmfb")
        return transistors

    nmos_rows = devices("nmos", BOOST_NMOS)
    pmos_rows = devices("pmos", BOOST_PMOS)

    # nmos row on its tie strip, tops in one line
    n_top = grid(y0 + bias.TIE + bias.TIE_GAP + max(activ.height() for _, _, activ, _, _ in nmos_rows))
    nmos = placed(nmos_rows, n_top, +1, left)
    tie_strip = bias.strip(d, top, "ptap1", columns["vss"] - PAD / 2, outline.right, y0, bias.TIE)
    for transistor in nmos.values():
        bias.to_edge(d, top, transistor, ("vss",), tie_strip.top)
    n_straps = bias.gate_straps(d, top, list(nmos.values()))

    # pass joins xm15 and xm14 on metal1 under them, because its risers would sit too close to ctrl's
    ends = [transistor.mos.stripes[transistor.nets.index("pass")] for transistor in (nmos["xm15"], nmos["xm14"])]
    bottom = min(nmos[name].mos.bottom for name in ("xm15", "xm14"))
    bridge = (tie_strip.top + BRIDGE[0], tie_strip.top + BRIDGE[1])
    d.box(top, "Metal1", ends[0] - bias.STRIPE / 2, bridge[0], ends[1] + bias.STRIPE / 2, bridge[1])
    for x in ends:
        d.box(top, "Metal1", x - bias.STRIPE / 2, bridge[0], x + bias.STRIPE / 2, bottom)

    # pmos row over the channel, bottoms in one line, under its n-tap
    channel = bias.Channel(d, top, n_top + bias.FIRST_TRACK, BOOST_TRACKS)
    p_bottom = grid(channel.top + bias.LAST_TRACK + STRAP_CONTACT[1])
    drains = [x for transistor in nmos.values() for net, x in zip(transistor.nets, transistor.mos.stripes)
              if net not in ("vss", "pass")]
    pmos = placed(pmos_rows, p_bottom, -1, left, drains)
    p_straps = bias.gate_straps(d, top, list(pmos.values()))
    tap_y = grid(max(transistor.mos.top for transistor in pmos.values()) + bias.TAP_GAP)
    tap_strip = bias.strip(d, top, "ntap1", left, outline.right, tap_y, bias.TAP)
    for transistor in pmos.values():
        bias.to_edge(d, top, transistor, ("vdd",), tap_strip.bottom)
    well = (left - WELL_OVER, p_bottom - WELL_OVER, outline.right, tap_y + bias.TAP + WELL_OVER)
    d.box(top, "NWell", *well)
    d.stack(top, "Metal1", "Metal3", vdd_x - PAD / 2, tap_strip.bottom, vdd_x + PAD / 2, tap_strip.top)

    # the ctrl and vdd columns pass through the channel; ctrl lands on its track there
    span = (y0, well[3])
    channel.risers.append(("ctrl", ctrl_x, *span))
    for offset in (-PAD / 2 + TRACK / 2, 0, PAD / 2 - TRACK / 2):
        channel.risers.append(("vdd", vdd_x + offset, *span))
    channel.land("ctrl", ctrl_x)

    # vss up from the pair's upper tie to this tie, cm and bias_tail up from their tracks into the channel
    x = columns["vss"]
    d.stack(top, "Metal1", "Metal3", x - TRACK / 2, high.bottom, x + TRACK / 2, high.top)
    d.box(top, "Metal3", x - TRACK / 2, high.bottom, x + TRACK / 2, tie_strip.top)
    channel.riser("vss", x, tie_strip.center().y)
    for net, level in levels.items():
        x = columns[net]
        channel.column(net, x, level, channel.levels[net])
        channel.land(net, x)
        d.cuts(top, "Via2", x - TRACK / 2, level - TRACK / 2, x + TRACK / 2, level + TRACK / 2)

    # drains into the channel, then the straps
    for transistor in list(nmos.values()) + list(pmos.values()):
        for net, x, y in bias.pins(transistor, [net for net in transistor.nets if net not in ("vss", "vdd", "pass")]):
            channel.riser(net, x, y)
    bias.strap_risers(d, top, channel, n_straps, n_top, +1)
    bias.strap_risers(d, top, channel, p_straps, p_bottom, -1)
    channel.draw()
    return well[3]
