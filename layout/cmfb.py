"""cosira_cmfb: interdigitated input pair and tails, PMOS mirror in its n-well, rppd between the tails."""

TRACK = 0.38
PAD = 0.29
GAP = 0.7
PAIR_ORDER = "dABBAABBAd"
TAIL_DRAINS = ["tail_p", "tail_n", "tail_n", "tail_p"]


def stripes(x, fingers, length):
    """centres of the source and drain stripes of a PCell placed at x"""
    return [x + 0.15 + k * (length + 0.38) for k in range(fingers + 1)]


def gates(x, fingers, length):
    """left and right edges of each gate finger"""
    return [(x + 0.34 + k * (length + 0.38), x + 0.34 + length + k * (length + 0.38)) for k in range(fingers)]


def gate_strap(d, cell, x1, x2, top, reach=0.4):
    d.box(cell, "GatPoly", x1, top + 0.07, x2, top + 0.67)
    d.cuts(cell, "Cont", x1, top + 0.25, x2, top + 0.65)
    d.box(cell, "Metal1", x1, top + 0.25, x2, top + 0.25 + reach)


def track(d, cell, layer, x1, x2, centre):
    d.box(cell, layer, x1, centre - TRACK / 2, x2, centre + TRACK / 2)


def drop(d, cell, x, centre):
    """Via1 from a stripe at x to the Metal2 track at centre"""
    d.box(cell, "Metal1", x - PAD / 2, centre - TRACK / 2, x + PAD / 2, centre + TRACK / 2)
    d.cuts(cell, "Via1", x - PAD / 2, centre - TRACK / 2, x + PAD / 2, centre + TRACK / 2)


def riser(d, cell, x, y1, y2, taps):
    """Metal3 column at x from y1 to y2, with a Via2 onto each Metal2 track centre in taps"""
    d.box(cell, "Metal3", x - TRACK / 2, min(y1, y2), x + TRACK / 2, max(y1, y2))
    for centre in taps:
        d.cuts(cell, "Via2", x - TRACK / 2, centre - TRACK / 2, x + TRACK / 2, centre + TRACK / 2)


def tie_gate(d, cell, stripe, gate, top):
    """gate strap joined to an outer stripe over the top of the Activ"""
    x1, x2 = min(stripe - 0.08, gate[0]), max(stripe + 0.08, gate[1])
    d.box(cell, "GatPoly", gate[0], top + 0.07, gate[1], top + 0.67)
    d.cuts(cell, "Cont", gate[0], top + 0.25, gate[1], top + 0.65)
    d.box(cell, "Metal1", x1, top + 0.25, x2, top + 0.65)
    d.box(cell, "Metal1", stripe - 0.08, top, stripe + 0.08, top + 0.25)


def draw(d):
    top = d.cell("cosira_cmfb")
    unit = d.device("nmos", w="12u", l="2u", ng=2)
    dummy = d.device("nmos", w="6u", l="2u", ng=1)
    tails = d.device("nmos", w="40u", l="2u", ng=10)
    mirror = d.device("pmos", w="10u", l="1u", ng=2)
    resistor = d.device("rppd", w="1u", l="35u", b=0)

    # rows, bottom up
    pair_width = 2 * 2.68 + 8 * 5.06 + 9 * GAP
    centre = pair_width / 2
    left = -2.5
    tap_low = 0.0
    tail_y = 1.8
    resistor_y = 7.4
    tap_high = 9.4
    pair_y = 11.2
    mirror_y = 19.8

    # substrate ties
    strip = d.device("ptap1", w=f"{pair_width - left:.2f}u", l="1u")
    vss_x = left + 1.0
    for y in (tap_low, tap_high):
        d.place(top, strip, left, y)
        d.stack(top, "Metal1", "Metal3", vss_x - TRACK / 2, y + 0.1, vss_x + TRACK / 2, y + 0.9)
    d.box(top, "Metal3", vss_x - TRACK / 2, tap_low + 0.1, vss_x + TRACK / 2, tap_high + 0.9)
    d.label(top, "Metal1", "vss", left + 0.5, tap_low + 0.5)

    # tails: one ten-finger device, end fingers as dummies, drains tail_p tail_n tail_n tail_p
    tail_x = centre - 24.1 / 2
    d.place(top, tails, tail_x, tail_y)
    tail_top = tail_y + 4.0
    tail_stripes = stripes(tail_x, 10, 2.0)
    tail_gates = gates(tail_x, 10, 2.0)
    tail_tracks = {"tail_p": tail_y + 1.0, "tail_n": tail_y + 3.0}
    tie_gate(d, top, tail_stripes[0], tail_gates[0], tail_top)
    tie_gate(d, top, tail_stripes[10], tail_gates[9], tail_top)
    gate_strap(d, top, tail_gates[1][0], tail_gates[8][1], tail_top)
    for k in (0, 1, 3, 5, 7, 9, 10):
        d.box(top, "Metal1", tail_stripes[k] - 0.08, tap_low + 0.5, tail_stripes[k] + 0.08, tail_y)
    for k, net in zip((2, 4, 6, 8), TAIL_DRAINS):
        drop(d, top, tail_stripes[k], tail_tracks[net])
    bias_track = tail_top + 0.25 + 0.19
    track(d, top, "Metal2", tail_gates[1][0], tail_gates[8][1], bias_track)
    for x1, x2 in tail_gates[1:9]:
        d.cuts(top, "Via1", x1, bias_track - TRACK / 2, x2, bias_track + TRACK / 2)
    d.label(top, "Metal2", "bias_tail", centre, bias_track)

    # degeneration resistor, turned to lie along the rows
    resistor_x = centre + 17.5
    d.place(top, resistor, resistor_x, resistor_y, rotation=90)
    heads = {"tail_p": resistor_x - 35.28, "tail_n": resistor_x + 0.28}
    for x in heads.values():
        d.stack(top, "Metal1", "Metal3", x - 0.15, resistor_y + 0.02, x + 0.15, resistor_y + 0.98)
    for net in tail_tracks:
        track(d, top, "Metal2", heads["tail_p"] - TRACK / 2, heads["tail_n"] + TRACK / 2, tail_tracks[net])

    # input pair, ABBA ABBA between two dummies
    pair_tracks = {"tail_p": pair_y + 0.75, "tail_n": pair_y + 2.25, "mirror": pair_y + 3.75, "ctrl": pair_y + 5.25}
    pair_top = pair_y + 6.0
    cm_track = pair_top + 0.25 + 0.19
    vref_track = cm_track + 0.65
    x = 0.0
    for name in PAIR_ORDER:
        if name == "d":
            d.place(top, dummy, x, pair_y)
            xs = stripes(x, 1, 2.0)
            outer = xs[0] if x == 0.0 else xs[1]
            tie_gate(d, top, outer, gates(x, 1, 2.0)[0], pair_top)
            for stripe in xs:
                d.box(top, "Metal1", stripe - 0.08, tap_high + 0.5, stripe + 0.08, pair_y)
            x += 2.68 + GAP
            continue
        d.place(top, unit, x, pair_y)
        xs = stripes(x, 2, 2.0)
        source, drain, gate_track = ("tail_p", "mirror", cm_track) if name == "A" else ("tail_n", "ctrl", vref_track)
        for stripe in (xs[0], xs[2]):
            drop(d, top, stripe, pair_tracks[source])
        drop(d, top, xs[1], pair_tracks[drain])
        x1, x2 = gates(x, 2, 2.0)[0][0], gates(x, 2, 2.0)[1][1]
        gate_strap(d, top, x1, x2, pair_top, reach=gate_track + TRACK / 2 - pair_top - 0.25)
        d.cuts(top, "Via1", x1, gate_track - TRACK / 2, x2, gate_track + TRACK / 2)
        x += 5.06 + GAP
    for centre_y in pair_tracks.values():
        track(d, top, "Metal2", 0.0, pair_width, centre_y)
    track(d, top, "Metal2", 0.0, pair_width, cm_track)
    track(d, top, "Metal2", 0.0, pair_width, vref_track)
    d.label(top, "Metal2", "cm", 0.5, cm_track)
    d.label(top, "Metal2", "vref", 0.5, vref_track)

    # tail risers through the resistor heads
    for net, x in heads.items():
        riser(d, top, x, tail_tracks[net] - TRACK / 2, pair_tracks[net] + TRACK / 2,
              [tail_tracks[net], pair_tracks[net]])

    # pmos mirror: drain and gate mirror, shared vdd source, drain ctrl
    mirror_x = centre - 3.06 / 2
    d.place(top, mirror, mirror_x, mirror_y)
    mirror_top = mirror_y + 5.0
    mirror_stripes = stripes(mirror_x, 2, 1.0)
    mirror_gates = gates(mirror_x, 2, 1.0)
    tie_gate(d, top, mirror_stripes[0], (mirror_gates[0][0], mirror_gates[1][1]), mirror_top)
    tap_x = mirror_x + 3.06 + 1.0
    d.place(top, d.device("ntap1", w="1u", l="5u"), tap_x, mirror_y)
    d.box(top, "NWell", mirror_x - 0.6, mirror_y - 0.6, tap_x + 1.6, mirror_top + 1.0)
    vdd_track = mirror_y + 0.8
    track(d, top, "Metal2", mirror_stripes[1] - PAD / 2, tap_x + 0.92, vdd_track)
    drop(d, top, mirror_stripes[1], vdd_track)
    d.cuts(top, "Via1", tap_x + 0.08, vdd_track - TRACK / 2, tap_x + 0.92, vdd_track + TRACK / 2)
    d.label(top, "Metal2", "vdd", tap_x + 0.5, vdd_track)
    for net, stripe in (("mirror", mirror_stripes[0]), ("ctrl", mirror_stripes[2])):
        d.stack(top, "Metal1", "Metal3", stripe - PAD / 2, mirror_y + 3.2, stripe + PAD / 2, mirror_y + 4.2)
        riser(d, top, stripe, pair_tracks[net] - TRACK / 2, mirror_y + 4.2, [pair_tracks[net]])
    d.label(top, "Metal3", "ctrl", mirror_stripes[2], mirror_y + 2.0)

    return top
