"""cosira_lobuf: the p chain above the horizontal centre line, the n chain mirrored below it."""

from kit import Mos, db, grid

# a via with its enclosure, on a stripe or a track
PAD = 0.29
TRACK = 0.3
# metal1 width of the PCells' source and drain stripes
STRIPE = 0.16

# poly head over a single 0.13 um gate, wide enough for one contact
HEAD = 0.3

# columns leave room on their left for the gate bar that joins both straps
GAP = 1.0
BAR = 0.6

# nmos diffusion above the centre line, so the latch crossing fits in the band below
ROW = 1.6
# latch crossing tracks, and the stub ends of each chain
CROSS = 0.5
STUB = ROW - 0.3

# metal2 tracks between the rows, and the pmos row beyond them
RISE = 1.0
# pmos implant 0.3 um past its diffusion, then 0.3 um to the n-tap
TAP_SPACE = 0.6
# half height of the substrate tie on the centre line, and the vss rail on it
TIE = 0.5
RAIL = 0.35
# tie, n-tap and resistor clear of the outline and of each other
MARGIN = 0.5
# output metal2 clear of the source pads by more than the wide-metal space
CLEAR = 0.3

# coupling, its pads and the jumper that lands the gate on its bottom plate
CAP_BASE = 1.0
PORT = 2.0
TOP_SPACE = 1.64
JUMPER = 1.8
LANDING = 1.3
# metal5 and metal3 kept apart by the very-wide spacing
PLATE_SPACE = 0.6
# vdd joiner between the chains
SUPPLY = 1.0

# topvia1 needs 0.42 um of topmetal1 around it but only 0.1 um of metal5
TOP_ENCLOSURE = 0.32


def terminals(d, device, layer, x, y, rotation=0):
    """Boxes of one layer of a device placed at (x, y), in the parent's um, left to right."""
    transform = db.DCplxTrans(1.0, rotation, False, x, y)
    found = {s.dbbox().transformed(transform) for s in device.shapes(d.layer(layer)).each() if not s.is_text()}
    return sorted(found, key=lambda box: (box.left, box.bottom))


def diffusion(d, device):
    return max((s.dbbox() for s in device.shapes(d.layer("Activ")).each()), key=lambda box: box.area())


def widened(mos):
    """The transistor with a single narrow gate given a head wide enough for a contact."""
    left, right = mos.gates[0]
    if len(mos.gates) > 1 or right - left >= HEAD:
        return mos
    middle = (left + right) / 2
    return Mos(mos.box, [(grid(middle - HEAD / 2), grid(middle + HEAD / 2))], mos.stripes, mos.bottom, mos.top)


def top_via(d, cell, x1, y1, x2, y2):
    d.cuts(cell, "TopVia1", x1 + TOP_ENCLOSURE, y1 + TOP_ENCLOSURE, x2 - TOP_ENCLOSURE, y2 - TOP_ENCLOSURE)


def drop(d, cell, x, y1, y2, top="Metal2"):
    """Metal1 up to top over the stripe at x"""
    d.stack(cell, "Metal1", top, x - PAD / 2, y1, x + PAD / 2, y2)


def inverter(d, cell, nmos, pmos, x, n_y, p_y):
    """Both transistors of a column, their gate straps facing each other and joined by a metal1 bar
    on the column's left; returns the two transistors and the bar."""
    n = d.mos(cell, nmos, x, n_y)
    p = d.mos(cell, pmos, x, p_y)
    low = d.gate_strap(cell, widened(n), +1)
    high = d.gate_strap(cell, widened(p), -1)
    bar = (x - BAR, low[1], x - BAR + TRACK, high[3])
    d.box(cell, "Metal1", *bar)
    d.box(cell, "Metal1", bar[0], low[1], low[2], low[3])
    d.box(cell, "Metal1", bar[0], high[1], high[2], high[3])
    return n, p, bar


def sources(d, cell, n, p, tap):
    """Source stripes down to the centre tie and up to the n-tap"""
    for stripe in n.stripes[::2]:
        d.box(cell, "Metal1", stripe - STRIPE / 2, 0, stripe + STRIPE / 2, n.bottom)
    for stripe in p.stripes[::2]:
        d.box(cell, "Metal1", stripe - STRIPE / 2, p.top, stripe + STRIPE / 2, tap)


def track(d, cell, x1, x2, y, bar=None):
    """Metal2 track at y from x1 to x2, with a via1 onto a gate bar"""
    d.box(cell, "Metal2", x1, y - TRACK / 2, x2, y + TRACK / 2)
    if bar:
        d.cuts(cell, "Via1", bar[0], y - TRACK / 2, bar[2], y + TRACK / 2)


def chain(d):
    """The p chain above the centre line at y = 0."""
    cell = d.cell("cosira_lobuf_chain")
    capacitor = d.device("cmim", w="16u", l="16u")
    resistor = d.device("rppd", w="0.5u", l="40u", b=0)
    sizes = (("1u", 1, "2u", 1), ("1.5u", 1, "3u", 1), ("0.3u", 1, "0.6u", 1), ("5u", 2, "4u", 2),
             ("6u", 4, "24u", 8))
    devices = [(d.device("nmos", w=n_width, l="0.13u", ng=n_fingers),
                d.device("pmos", w=p_width, l="0.13u", ng=p_fingers))
               for n_width, n_fingers, p_width, p_fingers in sizes]

    # rows
    n_top = ROW + max(diffusion(d, nmos).height() for nmos, _ in devices)
    gate_track = grid(n_top + RISE)
    p_y = grid(gate_track + RISE)
    p_top = p_y + max(diffusion(d, pmos).height() for _, pmos in devices)
    tap_y = grid(p_top + TAP_SPACE)

    # coupling and input pad on the outer edge
    outline = capacitor.dbbox()
    cap_x = grid(PORT + PLATE_SPACE - outline.left)
    cap_y = grid(CAP_BASE - outline.bottom)
    d.place(cell, capacitor, cap_x, cap_y)
    plate = terminals(d, capacitor, "Metal5", cap_x, cap_y)[0]
    top_plate = terminals(d, capacitor, "TopMetal1", cap_x, cap_y)[0]
    middle = grid(plate.center().y)
    port = (0, middle - PORT / 2, PORT, middle + PORT / 2)
    d.stack(cell, "Metal3", "Metal5", *port)
    d.box(cell, "TopMetal1", 0, port[1], top_plate.center().x, port[3])
    top_via(d, cell, *port)

    # jumper from the bottom plate to a landing beside it
    # The gate meets the plate only through topmetal1, so the plate stays off the gate's
    # antenna ratio while metal5 is etched. A plain metal5 joint fails Ant.b.
    jumper = grid(top_plate.right + TOP_SPACE)
    low, high = gate_track - JUMPER / 2, gate_track + JUMPER / 2
    landing = (jumper + LANDING + PLATE_SPACE, low, jumper + 2 * LANDING + PLATE_SPACE, high)
    d.box(cell, "Metal5", plate.center().x, low, jumper + LANDING, high)
    top_via(d, cell, jumper, low, jumper + LANDING, high)
    d.box(cell, "TopMetal1", jumper, low, landing[2], high)
    top_via(d, cell, *landing)
    d.stack(cell, "Metal2", "Metal5", *landing)
    supply_x = grid(landing[2] + PLATE_SPACE)

    # device columns, left to right
    x = grid(supply_x + SUPPLY + GAP + BAR)
    columns = []
    for nmos, pmos in devices:
        columns.append(inverter(d, cell, nmos, pmos, x, ROW, p_y))
        x = grid(x + max(diffusion(d, nmos).width(), diffusion(d, pmos).width()) + GAP + BAR)
    first, second, latch, predriver, output = columns

    # n-tap and one well over the pmos row
    turn = db.DCplxTrans(1.0, 90, False, 0, 0)
    extent = resistor.dbbox().transformed(turn)
    width = grid(max(output[1].box.right, output[0].box.right, extent.width() + MARGIN) + MARGIN)
    tap_left, tap_right = first[2][0], width - MARGIN
    tap = d.device("ntap1", w="1u", l=f"{tap_right - tap_left:.2f}u")
    tap_box = d.place(cell, tap, tap_right, tap_y, rotation=90)
    tap_metal = terminals(d, tap, "Metal1", tap_right, tap_y, rotation=90)[0]
    d.box(cell, "NWell", min(tap_box.left, first[1].box.left), min(p.box.bottom for _, p, _ in columns),
          tap_box.right, tap_box.top)
    for n, p, _ in columns:
        sources(d, cell, n, p, tap_metal.center().y)

    # inverter drains on metal2
    for n, p, _ in (first, second, predriver):
        stripe = n.stripes[1]
        drop(d, cell, stripe, n.bottom, n.top)
        drop(d, cell, stripe, p.bottom, p.top)
        d.box(cell, "Metal2", stripe - PAD / 2, n.bottom, stripe + PAD / 2, p.top)

    # latch drains on metal3, which carries them to the centre line
    n, p, bar = latch
    cross = n.stripes[1]
    d.stack(cell, "Metal1", "Metal3", cross - PAD / 2, STUB, cross + PAD / 2, n.top)
    d.stack(cell, "Metal1", "Metal3", cross - PAD / 2, p.bottom, cross + PAD / 2, p.top)
    d.box(cell, "Metal3", cross - TRACK / 2, STUB, cross + TRACK / 2, p.top)
    d.box(cell, "Metal2", bar[0], STUB, bar[2], gate_track)

    # tracks between the rows
    track(d, cell, landing[0], first[2][2], gate_track, first[2])
    track(d, cell, first[0].stripes[1] - PAD / 2, second[2][2], gate_track, second[2])
    track(d, cell, second[0].stripes[1] - PAD / 2, predriver[2][2], gate_track, predriver[2])
    d.cuts(cell, "Via1", latch[2][0], gate_track - TRACK / 2, latch[2][2], gate_track + TRACK / 2)
    track(d, cell, predriver[0].stripes[1] - PAD / 2, output[2][2], gate_track, output[2])

    # output stage, metal1 and metal2 on every stripe
    n, p, _ = output
    for index, stripe in enumerate(n.stripes):
        drop(d, cell, stripe, n.bottom, n.top)
        reach = (0, n.bottom) if index % 2 == 0 else (n.top, n.top + CLEAR)
        d.box(cell, "Metal2", stripe - PAD / 2, reach[0], stripe + PAD / 2, reach[1])
    for index, stripe in enumerate(p.stripes):
        drop(d, cell, stripe, p.bottom, p.top)
        reach = (p.top, tap_metal.top) if index % 2 == 0 else (p.bottom - CLEAR, p.bottom)
        d.box(cell, "Metal2", stripe - PAD / 2, reach[0], stripe + PAD / 2, reach[1])
    lo = (n.stripes[1] - PAD / 2, n.top + CLEAR, width, p.bottom - CLEAR)
    d.box(cell, "Metal2", *lo)
    lo_middle = grid((lo[1] + lo[3]) / 2)
    d.stack(cell, "Metal2", "Metal3", width - PORT, lo_middle - PORT / 2, width, lo_middle + PORT / 2)
    d.stack(cell, "Metal1", "Metal3", p.stripes[0] - PAD / 2, tap_metal.bottom, tap_metal.right, tap_metal.top)

    # feedback resistor along the outer edge, its heads joined over its body
    resistor_x = grid(MARGIN - extent.left)
    resistor_y = grid(max(plate.top, tap_box.top) + MARGIN - extent.bottom)
    d.place(cell, resistor, resistor_x, resistor_y, rotation=90)
    left_head, right_head = terminals(d, resistor, "Metal1", resistor_x, resistor_y, rotation=90)
    for head in (left_head, right_head):
        d.cuts(cell, "Via1", head.left, head.bottom, head.right, head.top)
    feed = grid((landing[0] + landing[2]) / 2)
    d.box(cell, "Metal2", left_head.left, left_head.bottom, feed + TRACK / 2, left_head.top)
    d.box(cell, "Metal2", feed - TRACK / 2, landing[3], feed + TRACK / 2, left_head.top)
    stripe = first[0].stripes[1]
    d.box(cell, "Metal2", stripe - PAD / 2, right_head.bottom, right_head.right, right_head.top)
    d.box(cell, "Metal2", stripe - PAD / 2, first[1].top, stripe + PAD / 2, right_head.top)

    # vdd over the n-tap and the resistor, out to the outer edge
    height = grid(resistor_y + extent.top)
    d.box(cell, "Metal3", supply_x, tap_metal.bottom, width, height)

    return cell, {"width": width, "height": height, "in": middle, "lo": lo_middle, "supply": supply_x,
                  "supply_low": tap_metal.bottom, "stub": bar[0] + TRACK / 2, "cross": cross}


def draw(d):
    top = d.cell("cosira_lobuf")
    cell, sites = chain(d)
    width, height = sites["width"], sites["height"]
    d.place(top, cell, 0, height)
    d.place(top, cell, 0, height, mirror=True)

    # substrate tie and vss rail on the centre line
    tie = d.device("ptap1", w=f"{width - 2 * MARGIN:.2f}u", l=f"{2 * TIE:g}u")
    d.place(top, tie, MARGIN, height - TIE)
    tie_metal = terminals(d, tie, "Metal1", MARGIN, height - TIE)[0]
    stub, cross = sites["stub"], sites["cross"]
    for x1, x2 in ((tie_metal.left, stub - BAR), (cross + BAR, tie_metal.right)):
        d.stack(top, "Metal1", "Metal2", x1, height - RAIL, x2, height + RAIL)

    # latch crossing
    # The latch nets swap sides at the centre line, where neither route can mirror the
    # other, so one crosses on metal3 and the other on metal2.
    low, high = height - CROSS, height + CROSS
    d.box(top, "Metal3", cross - TRACK / 2, low - TRACK / 2, cross + TRACK / 2, height + STUB)
    d.box(top, "Metal3", stub - TRACK / 2, low - TRACK / 2, cross + TRACK / 2, low + TRACK / 2)
    d.box(top, "Metal3", stub - TRACK / 2, height - STUB - TRACK, stub + TRACK / 2, low + TRACK / 2)
    d.stack(top, "Metal2", "Metal3", stub - TRACK / 2, height - STUB - TRACK, stub + TRACK / 2, height - STUB)
    d.box(top, "Metal2", cross - PAD / 2, height - STUB - TRACK / 2, cross + PAD / 2, high + TRACK / 2)
    d.box(top, "Metal2", stub - TRACK / 2, high - TRACK / 2, cross + PAD / 2, high + TRACK / 2)
    d.box(top, "Metal2", stub - TRACK / 2, high - TRACK / 2, stub + TRACK / 2, height + STUB + TRACK / 2)

    # vdd of both chains joined beside the couplings
    supply, plates = sites["supply"], sites["supply_low"] + SUPPLY
    d.box(top, "Metal3", supply, height - plates, supply + SUPPLY, height + plates)

    # ports
    for x1 in (0, width - PORT):
        d.box(top, "Metal3", x1, height - PORT / 2, x1 + PORT, height + PORT / 2)
        d.cuts(top, "Via2", max(x1, tie_metal.left), height - RAIL, min(x1 + PORT, tie_metal.right), height + RAIL)
        d.label(top, "Metal3", "vss", x1 + PORT / 2, height)
    for name, side in (("p", 1), ("n", -1)):
        d.label(top, "Metal3", f"lo_in_{name}", PORT / 2, height + side * sites["in"])
        d.label(top, "Metal3", f"lo_{name}", width - PORT / 2, height + side * sites["lo"])
        d.label(top, "Metal3", "vdd", width - PORT / 2, height + side * (sites["supply_low"] + height) / 2)
    return top
