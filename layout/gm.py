from kit import grid

PITCH = 0.58
HALF_WIDTH = 86.0
X_BUS_Y = 51.2
DEVICE_X = 60.0
BUS = 3.5

# outer column: couplings, then feeds and gate stacks, then devices
COUPLING_X = 1.0
RESISTOR_X = 52.5
CONNECTOR_X = (55.3, 58.8)
STACK_X = (57.0, 59.5)


def fingers(d, cell, device, x, y, count, height, outward):
    """A transistor strapped toward outward (-1 below, +1 above); returns its gate stack."""
    d.place(cell, device, x, y)
    top = y + height
    edge = y if outward < 0 else top

    # gate strap
    first, last = x + 0.34, x + 0.54 + PITCH * (count - 1)
    poly = sorted((edge + outward * 0.07, edge + outward * 0.57))
    contact = sorted((edge + outward * 0.25, edge + outward * 0.57))
    metal = sorted((edge + outward * 0.25, edge + outward * 0.9))
    d.box(cell, "GatPoly", first, poly[0], last, poly[1])
    d.cuts(cell, "Cont", first, contact[0], last, contact[1])
    d.box(cell, "Metal1", STACK_X[0], metal[0], last, metal[1])
    stack = (STACK_X[0], edge + outward * 0.35 - 1.25, STACK_X[1], edge + outward * 0.35 + 1.25)
    d.stack(cell, "Metal1", "Metal5", *stack)

    # each stripe takes its vias at the end nearest its own bus, so that drain and
    # source metal barely run side by side and node x stays small
    for k in range(count + 1):
        center = x + 0.15 + PITCH * k
        left, right = center - 0.145, center + 0.145
        source = k % 2 == 0
        toward = outward if source else -outward
        reach = 2.0 if source else 1.1
        if toward < 0:
            vias, metal = (y, y + 0.77), (y - reach, y + 0.77)
        else:
            vias, metal = (top - 0.77, top), (top - 0.77, top + reach)
        d.box(cell, "Metal1", left, vias[0], right, vias[1])
        d.cuts(cell, "Via1", left, vias[0], right, vias[1])
        d.box(cell, "Metal2", left, metal[0], right, metal[1])
    return stack


def gate_feed(d, cell, resistor, stack, outward):
    """The rppd beside a gate stack; returns the y where its bias run starts."""
    level = stack[1] + 1.25 + outward * 0.225
    origin = level - 19.28 if outward < 0 else level + 0.28
    near, far = (origin + 19.13, origin - 0.43) if outward < 0 else (origin - 0.43, origin + 19.13)
    d.place(cell, resistor, RESISTOR_X, origin)
    d.box(cell, "Metal1", RESISTOR_X, near, stack[0] + 0.5, near + 0.3)
    d.stack(cell, "Metal1", "Metal2", RESISTOR_X, far, RESISTOR_X + 1.0, far + 0.3)
    return far + 0.3 if outward < 0 else far


def gate_capacitor(d, cell, capacitor, stack, bus, outward):
    """The gate capacitor beyond the source bus, top plate back to the gate stack."""
    near = bus[3] if outward > 0 else bus[1]
    plate = near + outward * 2.6
    origin = plate if outward > 0 else plate - 23.0
    d.place(cell, capacitor, DEVICE_X + 1.0, origin)
    d.stack(cell, "Metal3", "Metal5", *bus)
    d.box(cell, "Metal5", DEVICE_X + 2.0, near, DEVICE_X + 22.0, plate + outward * 1.0)

    # top plate to the gate
    middle = origin + 11.5
    d.box(cell, "TopMetal1", CONNECTOR_X[0], middle - 2.0, DEVICE_X + 6.0, middle + 2.0)
    reach = sorted((middle - 2.0, middle + 2.0, stack[1], stack[3]))
    d.box(cell, "TopMetal1", CONNECTOR_X[0], reach[0], CONNECTOR_X[1], reach[-1])
    d.cuts(cell, "TopVia1", CONNECTOR_X[0] + 0.32, stack[1] + 0.32, CONNECTOR_X[1] - 0.32, stack[3] - 0.32)


def half(d):
    """The p half, with the symmetry axis on its right edge."""
    cell = d.cell("cosira_gm_half")
    nmos = d.device("nmos", w="60u", l="0.2u", ng=40)
    pmos = d.device("pmos", w="74u", l="0.2u", ng=37)
    coupling = d.device("cmim", w="49u", l="49u")
    gate = d.device("cmim", w="23u", l="23u")
    resistor = d.device("rppd", w="1u", l="19u", b=0)

    # node x bus between the two devices
    x_bus = (DEVICE_X, X_BUS_Y - BUS / 2, HALF_WIDTH - 1.0, X_BUS_Y + BUS / 2)
    d.stack(cell, "Metal2", "Metal3", *x_bus)

    nmos_y = x_bus[1] - 0.6 - 1.5
    pmos_y = x_bus[3] + 0.6
    sn_bus = (DEVICE_X, nmos_y - 1.5 - BUS, DEVICE_X + 0.3 + PITCH * 40, nmos_y - 1.5)
    sp_bus = (DEVICE_X, pmos_y + 3.5, DEVICE_X + 0.3 + PITCH * 37, pmos_y + 3.5 + BUS)
    d.stack(cell, "Metal2", "Metal3", *sn_bus)
    d.stack(cell, "Metal2", "Metal3", *sp_bus)

    gn = fingers(d, cell, nmos, DEVICE_X, nmos_y, 40, 1.5, -1)
    gp = fingers(d, cell, pmos, DEVICE_X, pmos_y, 37, 2.0, +1)

    # couplings on the outer edge, top plates joined for the input
    lower = d.place(cell, coupling, COUPLING_X, X_BUS_Y - 50.2)
    upper = d.place(cell, coupling, COUPLING_X, X_BUS_Y + 1.2)
    d.box(cell, "TopMetal1", COUPLING_X + 4.0, lower.top - 1.2, COUPLING_X + 45.0, upper.bottom + 1.2)
    d.box(cell, "Metal5", lower.right - 1.0, gn[1], STACK_X[1], gn[3])
    d.box(cell, "Metal5", upper.right - 1.0, gp[1], STACK_X[1], gp[3])

    gate_capacitor(d, cell, gate, gn, sn_bus, -1)
    gate_capacitor(d, cell, gate, gp, sp_bus, +1)
    feeds = (gate_feed(d, cell, resistor, gn, -1), gate_feed(d, cell, resistor, gp, +1))
    return cell, {"x": x_bus, "sn": sn_bus, "sp": sp_bus, "nmos_y": nmos_y, "pmos_y": pmos_y,
                  "feeds": feeds, "in": (COUPLING_X + 24.5, X_BUS_Y), "height": upper.top + 0.5}


def draw(d):
    top = d.cell("cosira_gm")
    cell, sites = half(d)
    width = 2 * HALF_WIDTH
    d.place(top, cell, 0, 0)
    d.place(top, cell, width, 0, rotation=180, mirror=True)
    height = sites["height"]
    left, right = DEVICE_X, width - DEVICE_X

    # substrate tie under the nmos pair, well tie above the pmos pair
    span = right - left
    tap_n = sites["sn"][1] - 1.5
    tap_p = sites["sp"][3] + 0.5
    d.place(top, d.device("ptap1", w="1u", l=f"{span:g}u"), right, tap_n, rotation=90)
    d.place(top, d.device("ntap1", w="1u", l=f"{span:g}u"), right, tap_p, rotation=90)
    d.box(top, "NWell", left - 0.31, sites["pmos_y"] - 0.31, right + 0.31, tap_p + 1.24)

    # bias buses on the bottom and top edges
    low, high = sites["feeds"]
    bias_n = (RESISTOR_X, 0.5, width - RESISTOR_X, 2.5)
    bias_p = (RESISTOR_X, height - 2.5, width - RESISTOR_X, height - 0.5)
    d.box(top, "Metal2", *bias_n)
    d.box(top, "Metal2", *bias_p)
    for x in (RESISTOR_X, width - RESISTOR_X - 1.0):
        d.box(top, "Metal2", x, bias_n[1], x + 1.0, low)
        d.box(top, "Metal2", x, high, x + 1.0, bias_p[3])

    # ports
    d.label(top, "Metal2", "bias_n", width / 2, 1.5)
    d.label(top, "Metal2", "bias_p", width / 2, height - 1.5)
    d.label(top, "Metal1", "vss", width / 2, tap_n + 0.5)
    d.label(top, "Metal1", "vdd", width / 2, tap_p + 0.5)
    for suffix, mirror in (("p", lambda x: x), ("n", lambda x: width - x)):
        for net in ("x", "sn", "sp"):
            box = sites[net]
            d.label(top, "Metal3", f"{net}_{suffix}", grid(mirror((box[0] + box[2]) / 2)),
                    grid((box[1] + box[3]) / 2))
        d.label(top, "TopMetal1", f"in_{suffix}", mirror(sites["in"][0]), sites["in"][1])
    return top
