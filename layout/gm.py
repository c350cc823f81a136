"""cosira_gm: both halves' transconductors in two common-centroid rows, couplings at the outer edges."""

import klayout.db as db

from kit import VIA_RULES, grid

# a b b a in each row between two dummies, the p half outermost
ROW = ("p", "n", "n", "p")

# lanes past the gate straps, nearest first, source lanes sized for 2 mA
GATE_LANE = 1.0
SOURCE_LANE = 2.0
NMOS_LANES = (("gn_p", GATE_LANE), ("gn_n", GATE_LANE), ("sn_p", SOURCE_LANE), ("sn_n", SOURCE_LANE))
PMOS_LANES = (("gp_p", GATE_LANE), ("gp_n", GATE_LANE), ("sp_p", SOURCE_LANE), ("sp_n", SOURCE_LANE))
LANE_START = 0.9

# spacing, bias lines, port pads, hubs for 2 x 2 topvia1, metal5 reach into a plate
SPACE = 0.5
LINE = 0.6
PAD = 1.6
HUB = 2.4
OVERLAP = 1.0

# x lanes and risers, 0.8 um for the quad's 0.6 mA
X_LANE = 1.0
RISER = 0.8
RISER_OFFSET = 2.0
SOURCE_OFFSET = (SPACE + SOURCE_LANE) / 2

# x_p bus, 0.6 um for one outer device's share of the quad current; the x_n lane reaches down over
# the middle tie, because its extra load to vss balances the bus's fringe to the substrate
X_BUS = 0.6
X_N_LANE = 2.0

# slot gaps wide enough for the x_p joints
DUMMY_GAP = 0.6
GAP = 1.6
CENTRE_GAP = 5.4

# nmos to pmos diffusion, room for the tie strip and x lanes
MIDDLE = 2.6
TIE = 0.5

# metal5 spacing above M5.f
STRIP_CLEARANCE = 0.8
COUPLING_GAP = 1.2
CAP_SPACE = 1.2

# topmetal1 width, space and topvia1 inset (TM1.a, TM1.b, TV1.d)
TOP_WIDTH = 1.8
TOP_SPACE = 1.64
TOP_VIA_INSET = 0.32

VIA = VIA_RULES["Via1"]
STUB = VIA[0] + 2 * VIA[2]
STRIPE_VIAS = 2 * VIA[0] + VIA[1] + 2 * VIA[2]


def shapes(d, device, layer):
    return sorted((s.dbox for s in device.shapes(d.layer(layer)).each()), key=lambda b: (b.bottom, b.left))


def extent(d, device, layer):
    return device.dbbox_per_layer(d.layer(layer))


def lanes(edge, side, specs):
    """{net: (y1, y2)} of lanes stacked from edge toward side (+1 up, -1 down)."""
    found, y = {}, edge + side * LANE_START
    for net, width in specs:
        found[net] = tuple(sorted((y, y + side * width)))
        y += side * (width + SPACE)
    return found


def pack(start, items):
    """{name: (left, right)} of items laid side by side from start, SPACE apart."""
    found, x = {}, start
    for name, width in items:
        found[name] = (x, x + width)
        x += width + SPACE
    return found


def via1(d, cell, x, y1, y2):
    d.box(cell, "Metal1", x - STUB / 2, y1, x + STUB / 2, y2)
    d.cuts(cell, "Via1", x - STUB / 2, y1, x + STUB / 2, y2)


def stub(d, cell, x, start, side, lane):
    """Metal2 from start toward side across the lane, with its via2 onto the lane."""
    far = lane[0] if side < 0 else lane[1]
    d.box(cell, "Metal2", x - STUB / 2, start, x + STUB / 2, far)
    d.cuts(cell, "Via2", x - STUB / 2, lane[0], x + STUB / 2, lane[1])


def riser(d, cell, x, y1, y2, vias):
    """Metal2 of the riser width from y1 to y2, with via2 arrays over the (y1, y2) spans in vias."""
    d.box(cell, "Metal2", x - RISER / 2, y1, x + RISER / 2, y2)
    for low, high in vias:
        d.cuts(cell, "Via2", x - RISER / 2, low, x + RISER / 2, high)


def row(d, cell, device, dummy, slots, y, outward, lanes_out, x_lane, gate, source):
    """Draw a row with sources and gates out to their lanes and drains in to the x lane.

    Returns the Metal1 column of each dummy."""
    columns = []
    for name, centre in slots:
        part = dummy if name == "dummy" else device
        mos = d.mos(cell, part, grid(centre - part.dbbox().center().x), y)
        strap = d.gate_strap(cell, mos, outward)
        if name == "dummy":
            columns.append((mos.stripes[0] - STUB / 2, mos.stripes[-1] + STUB / 2))
            continue

        edge_out, edge_in = mos.edge(outward), mos.edge(-outward)
        for index, x in enumerate(mos.stripes):
            if index % 2 == 0:
                via1(d, cell, x, edge_out, edge_out - outward * STRIPE_VIAS)
                stub(d, cell, x, edge_out - outward * STRIPE_VIAS, outward, lanes_out[f"{source}_{name}"])
                continue
            via1(d, cell, x, edge_in, edge_in + outward * STRIPE_VIAS)
            stub(d, cell, x, edge_in + outward * STRIPE_VIAS, -outward, x_lane)
            via1(d, cell, x, strap[1], strap[3])
            stub(d, cell, x, strap[3] if outward < 0 else strap[1], outward, lanes_out[f"{gate}_{name}"])
    return columns


def draw(d):
    top = d.cell("cosira_gm")
    nmos = d.device("nmos", w="30u", l="0.2u", ng=20)
    pmos = d.device("pmos", w="36u", l="0.2u", ng=18)
    nmos_dummy = d.device("nmos", w="3u", l="0.2u", ng=2)
    pmos_dummy = d.device("pmos", w="4u", l="0.2u", ng=2)
    coupling = d.device("cmim", w="49u", l="49u")
    capacitor = d.device("cmim", w="23u", l="23u")
    feed = d.device("rppd", w="1u", l="19u", b=0)
    diode = d.device("dpantenna", w="0.48u", l="0.48u")

    # outline and side column
    coupling_box = coupling.dbbox()
    height = 2 * coupling_box.height() + COUPLING_GAP
    edge = coupling_box.width()
    feed_width = feed.dbbox().width()
    side = pack(edge + STRIP_CLEARANCE, [("gp_feed", feed_width), ("bias_p", LINE), ("gn_feed", feed_width),
                                         ("bias_n", LINE), ("sp", SOURCE_LANE), ("hub", HUB)])
    row_left = side["hub"][1] + SPACE
    unit = nmos.dbbox().width()
    dummy_width = nmos_dummy.dbbox().width()
    half = CENTRE_GAP / 2 + 2 * unit + GAP + DUMMY_GAP + dummy_width
    centre = grid(row_left + half)
    width = 2 * centre
    offsets = {"n": CENTRE_GAP / 2 + unit / 2, "p": CENTRE_GAP / 2 + 1.5 * unit + GAP,
               "dummy": half - dummy_width / 2}
    slots = [("dummy", centre - offsets["dummy"])]
    slots += [(name, centre + (offsets[name] if index >= 2 else -offsets[name])) for index, name in enumerate(ROW)]
    slots += [("dummy", centre + offsets["dummy"])]
    slot = {index: (x - unit / 2, x + unit / 2) for index, (_, x) in enumerate(slots)}
    joints = (slot[1][1] + GAP / 2, slot[4][0] - GAP / 2)

    # levels from the top edge down
    buses = {"bias_p": (height - PAD - SPACE - LINE, height - PAD - SPACE)}
    buses["bias_n"] = (buses["bias_p"][0] - SPACE - LINE, buses["bias_p"][0] - SPACE)
    x_via = (buses["bias_n"][0] - SPACE - RISER, buses["bias_n"][0] - SPACE)
    ntap = d.device("ntap1", w=f"{2 * half:.2f}u", l="1u")
    ntap_y = x_via[0] - SPACE - extent(d, ntap, "Activ").height()
    pmos_height = extent(d, pmos, "Activ").height()
    nmos_height = extent(d, nmos, "Activ").height()
    reach = LANE_START + sum(w for _, w in PMOS_LANES) + SPACE * (len(PMOS_LANES) - 1)
    pmos_y = grid(ntap_y - SPACE - reach - pmos_height)
    nmos_y = grid(pmos_y - MIDDLE - nmos_height)
    p_lanes = lanes(pmos_y + pmos_height, +1, PMOS_LANES)
    n_lanes = lanes(nmos_y, -1, NMOS_LANES)
    x_lane = (pmos_y - X_LANE, pmos_y)
    x_p_bus = ((x_lane[0] + x_lane[1] - X_BUS) / 2, (x_lane[0] + x_lane[1] + X_BUS) / 2)

    # rows
    n_dummies = row(d, top, nmos, nmos_dummy, slots, nmos_y, -1, n_lanes, x_lane, "gn", "sn")
    p_dummies = row(d, top, pmos, pmos_dummy, slots, pmos_y, +1, p_lanes, x_lane, "gp", "sp")

    # substrate and well ties
    tie = d.device("ptap1", w=f"{2 * half:.2f}u", l=f"{TIE}u")
    tie_metal = extent(d, tie, "Metal1")
    ntap_metal = extent(d, ntap, "Metal1")
    tie_middle = grid(nmos_y + nmos_height + (MIDDLE - X_LANE - TIE) / 2)
    tie_bottom = grid(min(y for y, _ in n_lanes.values()) - SPACE - TIE)
    for y in (tie_middle, tie_bottom):
        d.place(top, tie, centre - half, y)
    for left, right in n_dummies:
        d.box(top, "Metal1", left, tie_bottom + tie_metal.top, right, tie_middle + tie_metal.bottom)
    for left, right in p_dummies:
        d.box(top, "Metal1", left, pmos_y, right, ntap_y + ntap_metal.bottom)
    well = d.place(top, ntap, centre - half, ntap_y)
    nwell = (centre - half - DUMMY_GAP, pmos_y + extent(d, pmos, "NWell").bottom, centre + half + DUMMY_GAP, well.top)
    d.box(top, "NWell", *nwell)

    # lanes
    span = (slot[1][0], slot[4][1])
    for group in (n_lanes, p_lanes):
        for net, (y1, y2) in group.items():
            x1, x2 = span
            if net in ("gn_p", "gp_p"):
                x1 = side["hub"][0]
            if net in ("gn_n", "gp_n"):
                x2 = width - side["hub"][0]
            if net == "sp_p":
                x1 = side["sp"][0]
            if net == "sp_n":
                x2 = width - side["sp"][0]
            d.box(top, "Metal3", x1, y1, x2, y2)
    d.box(top, "Metal3", slot[1][0], x_lane[0], joints[0] + RISER / 2, x_lane[1])
    d.box(top, "Metal3", joints[1] - RISER / 2, x_lane[0], slot[4][1], x_lane[1])
    d.box(top, "Metal3", slot[2][0], x_lane[1] - X_N_LANE, slot[3][1], x_lane[1])

    # x_p joins its outer devices by a metal5 bus over the x_n lane, because there it couples mostly
    # to x_n, which loads both sides alike.
    for x in joints:
        d.stack(top, "Metal3", "Metal5", x - RISER / 2, x_p_bus[0], x + RISER / 2, x_p_bus[1])
    d.box(top, "Metal5", joints[0] - RISER / 2, x_p_bus[0], joints[1] + RISER / 2, x_p_bus[1])

    # x risers in the centre gap, mirrored. x_p's is on metal5, which couples less to the rows than
    # x_n's metal2, and so takes back most of the load that the bus adds to x_p.
    x = centre - RISER_OFFSET
    d.box(top, "Metal5", x - RISER / 2, x_p_bus[0], x + RISER / 2, x_via[1])
    d.stack(top, "Metal3", "Metal5", x - RISER / 2, x_via[0], x + RISER / 2, x_via[1])
    x = centre + RISER_OFFSET
    riser(d, top, x, x_lane[0], x_via[1], (x_lane, x_via))
    for net, sign in (("x_p", -1), ("x_n", +1)):
        x = centre + sign * RISER_OFFSET
        d.box(top, "Metal3", x - PAD / 2, x_via[0], x + PAD / 2, height)
        d.label(top, "Metal3", net, x, height - PAD / 2)

    # sn risers
    fall = min(y for y, _ in n_lanes.values()) - SPACE
    for net, sign in (("sn_p", -1), ("sn_n", +1)):
        x1, x2 = sorted((centre + sign * SPACE / 2, centre + sign * (SPACE / 2 + SOURCE_LANE)))
        lane = n_lanes[net]
        if lane[0] > fall + SPACE:
            d.box(top, "Metal2", x1, fall - SOURCE_LANE, x2, lane[1])
            d.cuts(top, "Via2", x1, lane[0], x2, lane[1])
            d.cuts(top, "Via2", x1, fall - SOURCE_LANE, x2, fall)
            d.box(top, "Metal3", x1, 0, x2, fall)
        else:
            d.box(top, "Metal3", x1, 0, x2, lane[1])
        d.label(top, "Metal3", net, (x1 + x2) / 2, PAD / 2)

    # vss and vdd over the dummies
    well_metal = (ntap_y + ntap_metal.bottom, ntap_y + ntap_metal.top)
    for _, x in (slots[0], slots[-1]):
        d.stack(top, "Metal1", "Metal3", x - PAD / 2, tie_bottom, x + PAD / 2, tie_bottom + TIE)
        d.box(top, "Metal3", x - PAD / 2, 0, x + PAD / 2, tie_bottom + TIE)
        d.label(top, "Metal3", "vss", x, PAD / 2)
        d.stack(top, "Metal1", "Metal3", x - PAD / 2, well_metal[0], x + PAD / 2, well_metal[1])
        d.box(top, "Metal3", x - PAD / 2, well_metal[0], x + PAD / 2, height)
        d.label(top, "Metal3", "vdd", x, height - PAD / 2)

    # bias buses and pads
    for net in ("bias_p", "bias_n"):
        y1, y2 = buses[net]
        x1, x2 = side[net]
        d.box(top, "Metal2", x1, y1, width - x1, y2)
        d.stack(top, "Metal2", "Metal3", width - x2, y1, width - x1, y2)
        middle = width - (x1 + x2) / 2
        d.box(top, "Metal3", middle - PAD / 2, y1, middle + PAD / 2, height)
        d.label(top, "Metal3", net, middle, height - PAD / 2)

    # gate capacitors below the rows
    capacitor_box = capacitor.dbbox()
    capacitor_plate = extent(d, capacitor, "TopMetal1")
    gn_top = tie_bottom - CAP_SPACE
    cap_y = {"gn": gn_top - capacitor_box.height(), "gp": gn_top - 2 * capacitor_box.height() - CAP_SPACE}
    if cap_y["gp"] < PAD + SPACE:
        raise RuntimeError("the gate capacitors do not fit below the rows")

    coupling_plate = extent(d, coupling, "TopMetal1")
    heads = shapes(d, feed, "Metal1")
    contact = shapes(d, diode, "Cont")[0]
    diode_well = extent(d, diode, "NWell")
    for half_name, sign in (("p", -1), ("n", +1)):
        def mirror(x):
            return x if sign < 0 else width - x

        def across(x1, x2):
            return sorted((mirror(x1), mirror(x2)))

        def place(device, left, y):
            """Place device with its box's outer side left um in from this half's outer edge."""
            box = device.dbbox()
            x = left - box.left if sign < 0 else width - left - box.right
            return d.place(top, device, grid(x), grid(y)), db.DVector(grid(x), grid(y))

        # couplings and input
        lower, _ = place(coupling, 0, -coupling_box.bottom)
        upper, _ = place(coupling, 0, coupling_box.height() + COUPLING_GAP - coupling_box.bottom)
        joint = (lower.top - (coupling_box.top - coupling_plate.top) - COUPLING_GAP,
                 upper.bottom + (coupling_plate.bottom - coupling_box.bottom) + COUPLING_GAP)
        x1, x2 = across(0, coupling_plate.width())
        d.box(top, "TopMetal1", x1, joint[0], x2, joint[1])
        d.label(top, "TopMetal1", f"in_{half_name}", mirror(PAD / 2), (joint[0] + joint[1]) / 2)

        # gate hubs
        hubs = {}
        for gate, group in (("gn", n_lanes), ("gp", p_lanes)):
            y1, y2 = group[f"{gate}_{half_name}"]
            x1, x2 = across(*side["hub"])
            hub = (x1, (y1 + y2 - HUB) / 2, x2, (y1 + y2 + HUB) / 2)
            d.stack(top, "Metal1", "Metal5", *hub)
            d.cuts(top, "TopVia1", hub[0] + TOP_VIA_INSET, hub[1] + TOP_VIA_INSET,
                   hub[2] - TOP_VIA_INSET, hub[3] - TOP_VIA_INSET)
            d.box(top, "TopMetal1", *hub)
            hubs[gate] = hub
        hub_middle = (hubs["gn"][0] + hubs["gn"][2]) / 2

        # hubs to couplings
        gp, gn = hubs["gp"], hubs["gn"]
        x1, x2 = across(edge - OVERLAP, side["hub"][1])
        d.box(top, "Metal5", x1, gp[1], x2, gp[3])
        strip = across(edge + STRIP_CLEARANCE, edge + STRIP_CLEARANCE + HUB)
        x1, x2 = across(edge + STRIP_CLEARANCE, side["hub"][1])
        d.box(top, "Metal5", x1, gn[1], x2, gn[3])
        landing = lower.top - OVERLAP - HUB
        d.box(top, "Metal5", strip[0], landing, strip[1], gn[3])
        x1, x2 = across(edge - OVERLAP, edge + STRIP_CLEARANCE + HUB)
        d.box(top, "Metal5", x1, landing, x2, landing + HUB)

        # feeds, bias lines and diodes
        diode_wells = []
        for gate, net in (("gn", "bias_n"), ("gp", "bias_p")):
            hub = hubs[gate]
            _, origin = place(feed, side[f"{gate}_feed"][0], (hub[1] + hub[3]) / 2 - heads[-1].center().y)
            upper_head, lower_head = heads[-1].moved(origin), heads[0].moved(origin)
            x1, x2 = sorted((upper_head.left if sign < 0 else upper_head.right, hub_middle))
            d.box(top, "Metal1", x1, upper_head.bottom, x2, upper_head.top)
            spot = mirror(sum(side["sp"]) / 2)
            origin = db.DVector(grid(spot - contact.center().x), grid(upper_head.center().y - contact.center().y))
            d.place(top, diode, origin.x, origin.y)
            diode_wells.append(diode_well.moved(origin))

            x1, x2 = across(*side[net])
            d.box(top, "Metal1", min(lower_head.left, x1), lower_head.bottom, max(lower_head.right, x2), lower_head.top)
            d.cuts(top, "Via1", x1, lower_head.bottom, x2, lower_head.top)
            d.box(top, "Metal2", x1, lower_head.bottom, x2, buses[net][1])

        # The diodes sit in the rows' n-well, widened over the side column up to the n-tap, because
        # LU.a wants the n-tap on vdd within 20 um of their p+ inside the well.
        outside = min(box.left for box in diode_wells) if sign < 0 else max(box.right for box in diode_wells)
        x1, x2 = sorted((outside, nwell[0] if sign < 0 else nwell[2]))
        d.box(top, "NWell", x1, min(box.bottom for box in diode_wells), x2, nwell[3])

        # gate capacitor plates
        for gate in ("gn", "gp"):
            inner = centre - RISER_OFFSET - PAD / 2 - SPACE
            placed, origin = place(capacitor, inner - capacitor_box.width(), cap_y[gate] - capacitor_box.bottom)
            plate = capacitor_plate.moved(origin)
            plate_in = plate.left + TOP_SPACE if sign < 0 else plate.right - TOP_SPACE
            near, outer = (placed.right, placed.left) if sign < 0 else (placed.left, placed.right)
            hub = hubs[gate]
            if gate == "gn":
                x1, x2 = sorted((mirror(side["hub"][0]), plate_in))
                d.box(top, "TopMetal1", x1, plate.top - TOP_SPACE, x2, hub[3])

                # sn tab
                x = centre + sign * SOURCE_OFFSET
                y = placed.center().y
                d.stack(top, "Metal3", "Metal5", x - SOURCE_LANE / 2, y - HUB / 2, x + SOURCE_LANE / 2, y + HUB / 2)
                x1, x2 = sorted((x, near + sign * OVERLAP))
                d.box(top, "Metal5", x1, y - HUB / 2, x2, y + HUB / 2)
                continue

            strap = across(side["hub"][0] - TOP_SPACE - TOP_WIDTH, side["hub"][0] - TOP_SPACE)
            x1, x2 = sorted((strap[0] if sign < 0 else strap[1], hub_middle))
            d.box(top, "TopMetal1", x1, hub[1], x2, hub[3])
            d.box(top, "TopMetal1", strap[0], plate.top - TOP_SPACE, strap[1], hub[3])
            x1, x2 = sorted((strap[0] if sign < 0 else strap[1], plate_in))
            d.box(top, "TopMetal1", x1, plate.top - TOP_SPACE, x2, plate.top)

            # sp tab
            x1, x2 = across(*side["sp"])
            y = placed.bottom + HUB
            d.stack(top, "Metal3", "Metal5", x1, y - HUB / 2, x2, y + HUB / 2)
            x1, x2 = sorted((x1 if sign < 0 else x2, outer - sign * OVERLAP))
            d.box(top, "Metal5", x1, y - HUB / 2, x2, y + HUB / 2)

        # sp strip
        x1, x2 = across(*side["sp"])
        d.box(top, "Metal3", x1, 0, x2, p_lanes[f"sp_{half_name}"][1])
        d.label(top, "Metal3", f"sp_{half_name}", (x1 + x2) / 2, PAD / 2)
    return top
