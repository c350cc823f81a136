"""cosira_core: the six blocks placed about the differential axis and joined by straps drawn by coordinates."""

import importlib

import klayout.db as db

from kit import LAYERS, TEXT, grid

# gap between cells, and between a strap and anything it does not join
CHANNEL = 3.0
SPACE = 1.0

# strap widths, 0.8 um where the quad's 0.6 mA flows
X_WIDTH = 0.8
LO_WIDTH = 0.8
IF_WIDTH = 0.8
WIRE = 0.6

# core ports at the outline
PAD = 2.0

# supply stacks from metal3 to topmetal2, each with a finger of its own width out to the vss spine on the
# left edge or the vdd spine on the right edge
# TopMetal2 is kept under 5 um wide, because wider lines need 5 um of space.
STACK = 2.6
SPINE = 4.0
TOP_SPACE = 2.0
TOPVIA1_INSET = 0.32

# clearance of a supply stack from a block's shapes that are not on the port's own metal
MIM = (36, 0)
KEEP = {"Metal3": 0.6, "Metal4": 0.6, "Via4": 0.6, "Metal5": 0.8, "TopVia1": 0.8, "TopMetal1": 1.7, MIM: 0.8}

LAYER_NAMES = {layer: name for name, layer in TEXT.items()}


class Port:
    """A labelled port of a placed block: its layer, label point, the whole shape under the label and
    the part of it within PAD of the label, in core um."""

    def __init__(self, layer, x, y, shape, pad, polygon):
        self.layer, self.x, self.y, self.shape, self.pad, self.polygon = layer, x, y, shape, pad, polygon


class Block:
    """A block's top cell with its port labels read back from its own text and metal."""

    def __init__(self, d, module):
        self.d = d
        self.cell = importlib.import_module(module).draw(d)
        self.frame = self.cell.dbbox()
        self.offset = db.DVector(0, 0)
        self.local = {}
        self.regions = {}
        layout = d.layout
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            name = LAYER_NAMES.get((info.layer, info.datatype))
            if name is None:
                continue
            metal = db.Region(self.cell.begin_shapes_rec(d.layer(name))).merged()
            for text in self.cell.shapes(index).each():
                if not text.is_text():
                    continue
                point = text.text.trans.disp
                shape = next((polygon for polygon in metal.each() if polygon.inside(db.Point(point.x, point.y))), None)
                if shape is None:
                    raise RuntimeError(f"{self.cell.name}: label {text.text_string} lies on no {name}")
                window = db.Box(point.x, point.y, point.x, point.y).enlarged(round(PAD / layout.dbu))
                pad = (db.Region(shape) & db.Region(window)).bbox()
                self.local.setdefault(text.text_string, []).append(
                    Port(name, point.x * layout.dbu, point.y * layout.dbu,
                         shape.bbox().to_dtype(layout.dbu), pad.to_dtype(layout.dbu), shape))

    def place(self, top, left, bottom):
        """Place the cell with its frame's lower left corner at (left, bottom)."""
        self.offset = db.DVector(grid(left - self.frame.left), grid(bottom - self.frame.bottom))
        self.d.place(top, self.cell, self.offset.x, self.offset.y)
        return self

    @property
    def box(self):
        return self.frame.moved(self.offset)

    def ports(self, name):
        if name not in self.local:
            raise RuntimeError(f"{self.cell.name} has no port {name}")
        move = self.offset
        shift = move.to_itype(self.d.layout.dbu)
        return [Port(port.layer, port.x + move.x, port.y + move.y, port.shape.moved(move), port.pad.moved(move),
                     port.polygon.moved(shift)) for port in self.local[name]]

    def region(self, layer):
        """The block's shapes on a layer, (layer, datatype) or a kit name, merged and placed, in dbu."""
        if layer not in self.regions:
            index = self.d.layout.find_layer(*(LAYERS[layer] if isinstance(layer, str) else layer))
            found = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index)).merged()
            self.regions[layer] = found
        return self.regions[layer].moved(self.offset.to_itype(self.d.layout.dbu))

    def port(self, name):
        return self.ports(name)[0]

    def local_port(self, name):
        return self.local[name][0]


def path(d, cell, layer, points, width):
    """A Manhattan strap through points, each leg a box that runs half the width past its ends."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        d.box(cell, layer, grid(min(x1, x2) - half), grid(min(y1, y2) - half),
              grid(max(x1, x2) + half), grid(max(y1, y2) + half))


def length(points):
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))


def via(d, cell, lower, upper, x, y, width):
    """Metal of every level from lower to upper over a square centred at (x, y), with the vias between."""
    d.stack(cell, lower, upper, grid(x - width / 2), grid(y - width / 2), grid(x + width / 2), grid(y + width / 2))


def riser(d, cell, x, y):
    """A supply stack centred at (x, y) from Metal3 to TopMetal2."""
    box = (grid(x - STACK / 2), grid(y - STACK / 2), grid(x + STACK / 2), grid(y + STACK / 2))
    d.stack(cell, "Metal3", "Metal5", *box)
    inset = TOPVIA1_INSET
    d.cuts(cell, "TopVia1", box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset)
    d.box(cell, "TopMetal1", *box)
    d.cuts(cell, "TopVia2", *box)
    d.box(cell, "TopMetal2", *box)


def land(d, cell, block, x, y, width):
    """Metal4 onto a block's metal3 at (x, y), through a via3 unless the block has its own metal4 there."""
    point = db.DPoint(x, y).to_itype(d.layout.dbu)
    if any(polygon.inside(point) for polygon in block.region("Metal4").each()):
        d.box(cell, "Metal4", grid(x - width / 2), grid(y - width / 2), grid(x + width / 2), grid(y + width / 2))
    else:
        via(d, cell, "Metal3", "Metal4", x, y, width)


def fit(d, block, port):
    """The point nearest the port's label where a supply stack sits on the port's own metal, inside the
    block and clear of its other shapes."""
    dbu = d.layout.dbu
    own = db.Region(port.polygon)
    blocked = db.Region()
    for layer, clearance in KEEP.items():
        shapes = block.region(layer)
        if layer in ("Metal3", "Metal4"):
            shapes = shapes.not_interacting(own)
        blocked += shapes.sized(round(clearance / dbu))
    half = round(STACK / 2 / dbu)
    inner = db.Region(block.box.to_itype(dbu)).sized(-half)
    allowed = (own & inner) - blocked.sized(half)
    label = db.DPoint(port.x, port.y).to_itype(dbu)
    best = None
    for polygon in allowed.each():
        if polygon.inside(label):
            return grid(port.x), grid(port.y)
        for edge in polygon.each_edge():
            spot = nearest(edge, label)
            if best is None or spot.distance(label) < best.distance(label):
                best = spot
    if best is None:
        raise RuntimeError(f"no room for a supply stack on {block.cell.name}'s {port.layer} at ({port.x}, {port.y})")
    return grid(best.x * dbu), grid(best.y * dbu)


def nearest(edge, point):
    """The point of an edge nearest a point, both in dbu."""
    dx, dy = edge.dx(), edge.dy()
    share = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / max(dx * dx + dy * dy, 1)
    share = min(max(share, 0), 1)
    return db.Point(round(edge.p1.x + share * dx), round(edge.p1.y + share * dy))


def beside(d, cell, block, port):
    """A supply site just outside the block beyond the edge that the port's pad meets, joined to the pad
    on the pad's own metal."""
    frame, pad = block.box, port.pad
    gaps = {"left": pad.left - frame.left, "right": frame.right - pad.right,
            "bottom": pad.bottom - frame.bottom, "top": frame.top - pad.top}
    edge = min(gaps, key=gaps.get)
    reach = SPACE + STACK / 2
    x, y, width = {"left": (frame.left - reach, port.y, pad.height()),
                   "right": (frame.right + reach, port.y, pad.height()),
                   "bottom": (port.x, frame.bottom - reach, pad.width()),
                   "top": (port.x, frame.top + reach, pad.width())}[edge]
    path(d, cell, port.layer, [(port.x, port.y), (x, y)], min(width, STACK))
    return x, y


def other(net):
    return net[:-1] + {"p": "n", "n": "p"}[net[-1]]


def overlap(first, second):
    """The y range shared by two boxes."""
    low, high = max(first.bottom, second.bottom), min(first.top, second.top)
    if high <= low:
        raise RuntimeError(f"{first} and {second} share no y range")
    return low, high


def draw(d):
    top = d.cell("cosira_core")
    gm = Block(d, "gm").place(top, 0, 0)
    quad = Block(d, "quad")
    lobuf = Block(d, "lobuf")
    load = Block(d, "load")
    cmfb = Block(d, "cmfb")
    bias = Block(d, "bias")

    # differential axis
    axis = (gm.port("x_p").x + gm.port("x_n").x) / 2

    # quad landings, in the quad's own um: x from below, if from above, lo_n across between them
    column = {net: quad.local_port(net).shape for net in ("x_p", "x_n", "if_p", "if_n")}
    x_land = overlap(column["x_p"], column["x_n"])[0] + X_WIDTH / 2
    if_land = overlap(column["if_p"], column["if_n"])[1] - IF_WIDTH / 2
    lo_land = (x_land + X_WIDTH / 2 + if_land - IF_WIDTH / 2) / 2
    if if_land - x_land < (X_WIDTH + IF_WIDTH) / 2 + LO_WIDTH + 2 * SPACE:
        raise RuntimeError("no room for lo_n between the x and if landings in the quad")

    # quad over the axis, the lo buffer level with it
    quad_axis = (quad.local_port("x_p").x + quad.local_port("x_n").x) / 2
    quad.place(top, axis - (quad_axis - quad.frame.left), gm.box.top + CHANNEL)
    x_land, if_land, lo_land = (y + quad.offset.y for y in (x_land, if_land, lo_land))

    # load over the axis, lo buffer to its left with room for the lo_p detour
    load_axis = (load.local_port("if_p").x + load.local_port("if_n").x) / 2
    load.place(top, axis - (load_axis - load.frame.left), quad.box.top + CHANNEL)
    detour = 3 * SPACE + 2 * LO_WIDTH
    lobuf.place(top, load.box.left - detour - SPACE - LO_WIDTH / 2 - lobuf.frame.width(), gm.box.top + CHANNEL)

    # bias right of the load above the transconductor, cmfb above the bias, a channel for cm and vref beside the load
    side = load.box.right + 3 * SPACE + 2 * WIRE
    bias.place(top, side, gm.box.top + 3 * SPACE + 2 * WIRE)
    cmfb.place(top, side, bias.box.top + CHANNEL)
    blocks = (gm, quad, lobuf, load, cmfb, bias)
    width = max(block.box.right for block in blocks)
    height = max(block.box.top for block in blocks)

    # x straps
    for net in ("x_p", "x_n"):
        start, end = gm.port(net), quad.port(net)
        low = start.pad.top - X_WIDTH / 2
        land(d, top, gm, start.x, low, X_WIDTH)
        path(d, top, "Metal4", [(start.x, low), (start.x, x_land), (end.x, x_land)], X_WIDTH)
        land(d, top, quad, end.x, x_land, X_WIDTH)

    # if straps from the load's pads down into the quad, and up the load's columns to the core's ports
    for net in ("if_p", "if_n"):
        start, end = load.port(net), quad.port(net)
        high = start.pad.center().y
        land(d, top, load, start.x, high, IF_WIDTH)
        path(d, top, "Metal4", [(start.x, high), (start.x, if_land), (end.x, if_land)], IF_WIDTH)
        land(d, top, quad, end.x, if_land, IF_WIDTH)
        path(d, top, "Metal4", [(start.x, high), (start.x, height - PAD / 2)], IF_WIDTH)
        d.box(top, "Metal4", start.x - PAD / 2, height - PAD, start.x + PAD / 2, height)
        d.label(top, "Metal4", net, start.x, height - PAD / 2)

    # lo straps of equal length
    # lo_n crosses the quad between the x and if landings, so lo_p, which lands on the near column, takes a
    # detour up beside the load.
    source = {net: lobuf.port(net) for net in ("lo_p", "lo_n")}
    sink = {net: quad.port(net) for net in ("lo_p", "lo_n")}
    start_x = lobuf.box.right - LO_WIDTH / 2
    first = lobuf.box.right + SPACE + LO_WIDTH / 2
    second = first + SPACE + LO_WIDTH
    turn = second + SPACE + LO_WIDTH
    start_y = source["lo_n"].y
    routes = {"lo_n": [(start_x, start_y), (turn, start_y), (turn, lo_land), (sink["lo_n"].x, lo_land)]}
    lo_p_land = sink["lo_p"].shape.top - LO_WIDTH / 2
    if lo_p_land < max(start_y, lo_land) + LO_WIDTH + SPACE:
        raise RuntimeError("lo_p lands too close to lo_n's strap")
    start_y = source["lo_p"].y
    rise = (length(routes["lo_n"]) - (sink["lo_p"].x - start_x) - abs(start_y - lo_p_land)) / 2
    if rise < 0:
        raise RuntimeError("lo_p is the longer strap without a detour")
    routes["lo_p"] = [(start_x, start_y), (first, start_y), (first, start_y + rise), (second, start_y + rise),
                      (second, lo_p_land), (sink["lo_p"].x, lo_p_land)]
    for points in routes.values():
        land(d, top, lobuf, *points[0], LO_WIDTH)
        path(d, top, "Metal4", points, LO_WIDTH)
        land(d, top, quad, *points[-1], LO_WIDTH)

    # cm across the channel and vref up it to the core's top edge as vcm_ref, both on metal3
    near = load.box.right + SPACE + WIRE / 2
    far = near + SPACE + WIRE
    start, end = load.port("cm"), cmfb.port("cm")
    path(d, top, "Metal3", [(start.x, start.y), (near, start.y), (near, end.y), (end.x, end.y)], WIRE)
    start = cmfb.port("vref")
    path(d, top, "Metal3", [(start.x, start.y), (far, start.y), (far, height - PAD / 2)], WIRE)
    d.box(top, "Metal3", far - PAD / 2, height - PAD, far + PAD / 2, height)
    d.label(top, "Metal3", "vcm_ref", far, height - PAD / 2)

    # ctrl from the cmfb's top edge over the channel to the load's ctrl column, on metal4
    start, end = cmfb.port("ctrl"), load.port("ctrl")
    level = max(cmfb.box.top + SPACE + WIRE / 2, end.shape.bottom + WIRE / 2)
    land(d, top, cmfb, start.x, start.y, WIRE)
    path(d, top, "Metal4", [(start.x, start.y), (start.x, level), (end.shape.center().x, level)], WIRE)
    land(d, top, load, end.shape.center().x, level, WIRE)

    # bias_tail up from the bias cell into the cmfb's pad on its right edge
    start, end = bias.port("bias_tail"), cmfb.port("bias_tail")
    land(d, top, bias, start.x, start.y, WIRE)
    path(d, top, "Metal4", [(start.x, start.y), (start.x, end.y), (end.x, end.y)], WIRE)
    land(d, top, cmfb, end.x, end.y, WIRE)

    # bias_n and bias_p down to the transconductor's pads, on metal3 with a metal4 jog
    # The lower jog goes to the net whose leg from the bias cell keeps further from the other net's leg
    # from the transconductor, because the two legs run side by side between the jogs.
    pairs = {net: (gm.port(net), bias.port(net)) for net in ("bias_n", "bias_p")}
    lower = max(pairs, key=lambda net: abs(pairs[net][1].x - pairs[other(net)][0].x))
    levels = {lower: gm.box.top + SPACE + WIRE / 2}
    levels[other(lower)] = levels[lower] + SPACE + WIRE
    if levels[other(lower)] + WIRE / 2 + SPACE > bias.box.bottom:
        raise RuntimeError("no room for the bias jogs under the bias cell")
    if abs(pairs[lower][1].x - pairs[other(lower)][0].x) < WIRE + SPACE:
        raise RuntimeError("the bias pads sit over the transconductor's pads of the other net")
    for net, (end, start) in pairs.items():
        level = levels[net]
        path(d, top, "Metal3", [(end.x, end.pad.top - WIRE / 2), (end.x, level)], WIRE)
        path(d, top, "Metal3", [(start.x, start.pad.bottom + WIRE / 2), (start.x, level)], WIRE)
        path(d, top, "Metal4", [(end.x, level), (start.x, level)], WIRE)
        for x in (end.x, start.x):
            via(d, top, "Metal3", "Metal4", x, level, WIRE)

    # iref out to the right edge
    start = bias.port("iref")
    path(d, top, "Metal3", [(start.x, start.y), (width - PAD / 2, start.y)], WIRE)
    d.box(top, "Metal3", width - PAD, start.y - PAD / 2, width, start.y + PAD / 2)
    d.label(top, "Metal3", "iref", width - PAD / 2, start.y)

    # lo inputs out to the left edge
    for net in ("lo_in_p", "lo_in_n"):
        start = lobuf.port(net)
        path(d, top, "Metal3", [(start.x, start.y), (PAD / 2, start.y)], WIRE)
        d.box(top, "Metal3", 0, start.y - PAD / 2, PAD, start.y + PAD / 2)
        d.label(top, "Metal3", net, PAD / 2, start.y)

    # the transconductor's ports at the core's outline
    frame = gm.box
    for net in ("sn_p", "sn_n", "sp_p", "sp_n", "in_p"):
        port = gm.port(net)
        d.box(top, port.layer, max(port.x - PAD / 2, frame.left), max(port.y - PAD / 2, frame.bottom),
              min(port.x + PAD / 2, frame.right), min(port.y + PAD / 2, frame.top))
        d.label(top, port.layer, net, port.x, port.y)

    # in_n carried out to the right edge, which the bias cell can push past the transconductor
    port = gm.port("in_n")
    d.box(top, port.layer, port.x - PAD / 2, port.y - PAD / 2, width, port.y + PAD / 2)
    d.label(top, port.layer, "in_n", width - PAD / 2, port.y)

    supply(d, top, gm, quad, lobuf, load, cmfb, bias, width, height)
    return top


def supply(d, top, gm, quad, lobuf, load, cmfb, bias, width, height):
    """Supply stacks on every block's vdd and vss, topmetal2 fingers from them to the spines, and the
    core's vdd and vss ports on the spines."""
    # transconductor pads at the bottom and top edges
    low_row = [(port.x, port.shape.bottom + STACK / 2) for port in gm.ports("vss")]
    high_row = [(port.x, port.shape.top - STACK / 2) for port in gm.ports("vdd")]
    sites = {"vss": list(low_row), "vdd": list(high_row)}

    # quad vss strip on the right edge, which no strap crosses
    port = max(quad.ports("vss"), key=lambda port: port.x)
    sites["vss"].append((port.x, port.y))

    # lo buffer vdd low in its own vdd metal, vss beside its left edge
    region = lobuf.port("vdd").shape
    sites["vdd"].append((region.center().x, region.bottom + STACK / 2))
    sites["vss"].append(beside(d, top, lobuf, min(lobuf.ports("vss"), key=lambda port: port.x)))

    # load vdd strip, clear of the if ports
    strip = load.port("vdd").shape
    for x in (strip.left + 2 * STACK, strip.right - 2 * STACK):
        sites["vdd"].append((x, strip.top - STACK / 2))

    # cmfb vss in the corner of its vss metal, vdd above its top edge
    region = cmfb.port("vss").shape
    sites["vss"].append((region.left + STACK / 2, region.bottom + STACK / 2))
    sites["vdd"].append(beside(d, top, cmfb, cmfb.port("vdd")))

    # bias vss and vdd, clear of its other shapes
    for net in ("vss", "vdd"):
        for port in bias.ports(net):
            sites[net].append(fit(d, bias, port))

    # topmetal2 fingers and spines, laid over in_p and in_n alike
    dbu = d.layout.dbu
    shapes = {"vss": db.Region(), "vdd": db.Region()}
    for net, spots in sites.items():
        for x, y in spots:
            riser(d, top, x, y)
            x1, x2 = (0, x + STACK / 2) if net == "vss" else (x - STACK / 2, width)
            shapes[net].insert(db.DBox(x1, y - STACK / 2, x2, y + STACK / 2).to_itype(dbu))
    edge = gm.box.right
    for _, y in low_row:
        shapes["vss"].insert(db.DBox(0, y - STACK / 2, edge - SPINE - TOP_SPACE, y + STACK / 2).to_itype(dbu))
    for _, y in high_row:
        shapes["vdd"].insert(db.DBox(SPINE + TOP_SPACE, y - STACK / 2, width, y + STACK / 2).to_itype(dbu))
    shapes["vss"].insert(db.DBox(0, 0, SPINE, max(y for _, y in sites["vss"]) + STACK / 2).to_itype(dbu))
    shapes["vdd"].insert(db.DBox(edge - SPINE, 0, edge, height).to_itype(dbu))

    # close the gaps within a net that are under the space rule, then keep the nets apart
    reach = round(TOP_SPACE / 2 / dbu)
    shapes = {net: region.merged().sized(reach).sized(-reach) for net, region in shapes.items()}
    clash = shapes["vss"].sized(2 * reach - 1) & shapes["vdd"]
    if not clash.is_empty():
        raise RuntimeError(f"vdd and vss topmetal2 meet at {clash.bbox().to_dtype(dbu)}")
    for region in shapes.values():
        top.shapes(d.layer("TopMetal2")).insert(region)
    d.label(top, "TopMetal2", "vss", SPINE / 2, SPINE / 2)
    d.label(top, "TopMetal2", "vdd", edge - SPINE / 2, height - SPINE / 2)
