"""cosira_load: the two 300/2 PMOS loads interdigitated in one n-well at the top, the rsil sense
resistors as two matched serpentines side by side below them, and the two cmim under those.

Ports: vdd on a Metal3 strip along the top edge; if_p and if_n on Metal3 pads at the bottom edge,
mirror-symmetric about the vertical centre line; ctrl and cm on Metal3 at the right edge.
"""

import klayout.db as db

from kit import grid

# the loads: 300u/2u with ng = 60 each, that is 120 fingers of 5 um, as six rows of 20 active
# fingers (the cell stays about 56 um wide) with a dummy finger at each row end
ROWS = 6
ACTIVE = 20
FINGER = 5.0
LENGTH = "2u"

# the sense resistors: 1485 um of rsil 0.5 um wide as 30 segments of 49.5 um that the PCell joins
# with its own Metal1 into a serpentine; an even count puts both ends at the bottom
SEGMENTS = 30
SEGMENT_PITCH = "0.8u"  # poly space 0.3 um (0.18 um least) and Metal1 head space 0.34 um
RESISTOR = {"w": "0.5u", "l": f"{1485 / SEGMENTS:g}u"}
CAPACITOR = {"w": "14u", "l": "14u"}

TRACK = 0.38        # Metal2 drain tracks, under the 0.39 um width where the wide-metal space starts
TRACK_LEVELS = (0.3, 0.7)  # the two drain tracks across a finger, 2 um apart, as shares of its width
TRACK_OVER = 0.3    # drain tracks run past the outer drain pads
DROP = 0.29         # Metal1 pad under a Via1: 0.19 um cut and 0.05 um enclosure each side
COLUMN = 0.8        # the if and ctrl Metal3 columns
PAD = 1.0           # Metal3 port pads at the cell edge
BAR = 0.8           # vdd bars at the row ends, joining the taps
VIA_APART = 0.3     # the left bar's vias stop short of the top strip's, so the two arrays keep apart
TAP = 1.0           # ntap1 width: NBL.a needs 1 um
TAP_GAP = 0.4       # tap Activ to PMOS Activ: the PMOS pSD reaches 0.3 um below it, pSD.d1 asks 0.03 more
TAP_OVER = 1.5      # taps run past the rows so that the vdd bars at their ends clear the dummy ties
STRAP_GAP = 0.9     # diffusion edge to the next tap: the strap's Metal1 ends 0.65 um beyond the edge,
                    # the tap's starts 0.08 um inside its Activ, and both are wide (0.22 um space)
WELL_OVER = 0.24    # NWell enclosure of an ntap1 (NW.e)
IF_OFFSET = 2.0     # if columns from the centre line, so that the caps' TopMetal1 tabs keep 2.7 um
                    # apart (1.64 um least, TM1.b)
RESISTOR_GAP = 1.0  # resistor body's inner edge beyond the if columns
WELL_CLEAR = 1.0    # NWell to the resistors' EXTBlock: an rsil that meets NWell is no rsil to the deck
STACK_DROP = 0.6    # the if stacks reach this far below the resistor heads, to hold a Via2 row
STRIP_GAP = 0.4     # Metal2 space from the if stacks to the cm strip (0.24 um least beside wide metal)
CM_STRIP = 0.5      # the cm Metal2 strip under the resistor heads
CAP_GAP = 0.5       # cap plates below the cm strip
CAP_TAB = 1.0       # half width of the Metal5 tab from a cap's bottom plate up to the cm strip
LANDING = 0.65      # half width of a TopVia1 landing: one 0.42 um cut inside 0.1 um of Metal5
TOPVIA_INSET = 0.32  # with the cut helper's 0.1 um, TopMetal1 encloses TopVia1 by 0.42 um
TOP_TAB = 1.0       # half height of a cap's TopMetal1 tab (1.64 um least width, TM1.a)
TOP_REACH = 3.0     # the tab starts this far inside the cap's plate edge, over the top plate
CAP_CLEAR = 0.6     # cap bottom plate (Metal5) to the if landings: the very-wide Metal5 space


def layer_box(d, cell, layer):
    """The bounding box of one layer's shapes in a device cell, in um."""
    return db.Region(cell.begin_shapes_rec(d.layer(layer))).bbox().to_dtype(d.layout.dbu)


def place_tap(d, cell, tap, x, y):
    """An ntap1 turned to lie along the rows with its Activ from (x, y); returns its Activ and
    Metal1 boxes."""
    activ = layer_box(d, tap, "Activ")
    placement = db.DCplxTrans(1.0, 90, False, x + activ.top, y - activ.left)
    d.place(cell, tap, placement.disp.x, placement.disp.y, rotation=90)
    return placement * activ, placement * layer_box(d, tap, "Metal1")


def free_heads(d, resistor):
    """The two Metal1 heads of a serpentine that no join touches (its terminals), left to right."""
    metal = db.Region(resistor.begin_shapes_rec(d.layer("Metal1"))).merged()
    lowest = min(polygon.bbox().bottom for polygon in metal.each())
    heads = [polygon.bbox() for polygon in metal.each()
             if polygon.bbox().bottom == lowest and polygon.bbox().width() < 1000]
    if len(heads) != 2:
        raise RuntimeError(f"{resistor.name}: {len(heads)} free heads at the bottom, not 2")
    return [head.to_dtype(d.layout.dbu) for head in sorted(heads, key=lambda box: box.left)]


def drop(d, cell, x, centre, width):
    """Metal1 pad with Via1 from a stripe at x onto a Metal2 track at centre."""
    box = (x - width / 2, centre - TRACK / 2, x + width / 2, centre + TRACK / 2)
    d.box(cell, "Metal1", *box)
    d.cuts(cell, "Via1", *box)


def row(d, cell, pmos, tap, stripe, y, first):
    """One row of the loads above its ntap1 strip at y; first is the net of its leftmost drain.
    Returns the Mos, the tap's Activ and Metal1 boxes, the Metal2 track of each drain net and the
    ctrl strap."""
    tap_activ, tap_metal = place_tap(d, cell, tap, 0.0, y)
    mos = d.mos(cell, pmos, tap_activ.left + TAP_OVER, tap_activ.top + TAP_GAP)
    other = {"if_p": "if_n", "if_n": "if_p"}[first]
    half = stripe / 2

    # dummy fingers at both ends, each gate tied over the diffusion edge to its outer stripe (vdd)
    for gate, outer in ((0, 0), (len(mos.gates) - 1, len(mos.stripes) - 1)):
        strap = d.gate_strap(cell, mos, +1, first=gate, last=gate)
        x = mos.stripes[outer]
        d.box(cell, "Metal1", min(x - half, strap[0]), strap[1], max(x + half, strap[2]), strap[3])
        d.box(cell, "Metal1", x - half, mos.top, x + half, strap[1])
    ctrl = d.gate_strap(cell, mos, +1, first=1, last=len(mos.gates) - 2)

    # sources (odd stripes, and the outer ones beside the dummies) down into the tap
    drains = []
    for k, x in enumerate(mos.stripes):
        if k % 2 or k in (0, len(mos.stripes) - 1):
            d.box(cell, "Metal1", x - half, tap_metal.bottom, x + half, mos.bottom)
        else:
            drains.append(x)

    # drains alternate between the two nets; the first net takes the lower track, so the next
    # row, which starts with the other net, swaps them and both nets see the same tracks
    width = mos.top - mos.bottom
    levels = {first: mos.bottom + TRACK_LEVELS[0] * width, other: mos.bottom + TRACK_LEVELS[1] * width}
    for j, x in enumerate(drains):
        drop(d, cell, x, levels[first if j % 2 == 0 else other], DROP)
    tracks = {}
    for net, level in levels.items():
        tracks[net] = (drains[0] - TRACK_OVER, level - TRACK / 2, drains[-1] + TRACK_OVER, level + TRACK / 2)
        d.box(cell, "Metal2", *tracks[net])
    return mos, tap_activ, tap_metal, tracks, ctrl


def draw(d):
    top = d.cell("cosira_load")
    pmos = d.device("pmos", w=f"{FINGER * (ACTIVE + 2):g}u", l=LENGTH, ng=ACTIVE + 2)
    resistor = d.device("rsil", **RESISTOR, NumberOfSegments=SEGMENTS, SegmentSpacing=SEGMENT_PITCH)
    capacitor = d.device("cmim", **CAPACITOR)
    span = layer_box(d, pmos, "Activ").width() + 2 * TAP_OVER
    tap = d.device("ntap1", w=f"{TAP:g}u", l=f"{span:g}u")
    stripe = min(shape.dbox.width() for shape in pmos.shapes(d.layer("Metal1")).each())

    # the loads, bottom row first; rows start A B A B A B with A = if_p, so the drains alternate
    # along every row and down every column, and both nets have their centroid at the centre
    taps, tap_metals, tracks, straps = [], [], [], []
    y = 0.0
    for k in range(ROWS):
        mos, tap_activ, tap_metal, row_tracks, strap = row(d, top, pmos, tap, stripe, y,
                                                           "if_p" if k % 2 == 0 else "if_n")
        taps.append(tap_activ)
        tap_metals.append(tap_metal)
        tracks.append(row_tracks)
        straps.append(strap)
        y = mos.top + STRAP_GAP
    tap_activ, tap_metal = place_tap(d, top, tap, 0.0, y)
    taps.append(tap_activ)
    tap_metals.append(tap_metal)
    centre = (mos.stripes[0] + mos.stripes[-1]) / 2
    well = (taps[0].left - WELL_OVER, taps[0].bottom - WELL_OVER, taps[0].right + WELL_OVER, taps[-1].top + WELL_OVER)
    d.box(top, "NWell", *well)

    # vdd: bars at the row ends join the taps, the left one up to Metal3, and the top tap carries
    # the Metal3 strip along the top edge
    low, high = tap_metals[0], tap_metals[-1]
    d.box(top, "Metal1", high.right - BAR, low.bottom, high.right, high.top)
    for layer in ("Metal1", "Metal2", "Metal3"):
        d.box(top, layer, high.left, low.bottom, high.left + BAR, high.top)
    d.cuts(top, "Via1", high.left, low.bottom, high.left + BAR, high.bottom - VIA_APART)
    d.cuts(top, "Via2", high.left, low.bottom, high.left + BAR, high.bottom - VIA_APART)
    d.stack(top, "Metal1", "Metal3", high.left, high.bottom, high.right, high.top)
    d.box(top, "Metal3", high.left, high.bottom, high.right, well[3])
    d.label(top, "Metal3", "vdd", grid(centre), grid((high.bottom + well[3]) / 2))

    # ctrl: Metal2 over each row's gate strap, out to a Metal3 column on the right edge
    column = (well[2] - COLUMN, straps[0][1], well[2], straps[-1][3])
    d.box(top, "Metal3", *column)
    for strap in straps:
        d.cuts(top, "Via1", *strap)
        d.box(top, "Metal2", strap[0], strap[1], column[2], strap[3])
        d.cuts(top, "Via2", column[0], strap[1], column[2], strap[3])
    d.label(top, "Metal3", "ctrl", grid((column[0] + column[2]) / 2), grid((column[1] + column[3]) / 2))

    # the sense resistors below the well, mirrored about the centre line with their if ends inward
    body = layer_box(d, resistor, "GatPoly")
    y_resistor = well[1] - WELL_CLEAR - resistor.dbbox().top
    inner = IF_OFFSET + COLUMN / 2 + RESISTOR_GAP
    placements = {"if_p": (centre - inner - body.right, 0, False), "if_n": (centre + inner + body.right, 180, True)}
    heads = {}
    for net, (x, rotation, mirror) in placements.items():
        d.place(top, resistor, x, y_resistor, rotation=rotation, mirror=mirror)
        placement = db.DCplxTrans(1.0, rotation, mirror, x, y_resistor)  # as Drawing.place makes it
        outer, inward = sorted((placement * head for head in free_heads(d, resistor)),
                               key=lambda box: abs(box.center().x - centre), reverse=True)
        heads[net] = {"cm": outer, "if": inward}

    # resistor if ends: a Metal1 stub to the if column and a stack onto it
    columns = {"if_p": centre - IF_OFFSET, "if_n": centre + IF_OFFSET}
    stack_low = heads["if_p"]["if"].bottom - STACK_DROP
    for net, x in columns.items():
        head = heads[net]["if"]
        d.box(top, "Metal1", min(head.left, x - COLUMN / 2), stack_low, max(head.right, x + COLUMN / 2), head.top)
        d.stack(top, "Metal1", "Metal3", x - COLUMN / 2, stack_low, x + COLUMN / 2, head.top)

    # cm: a Metal2 strip under both resistors from the outer ends to a pad on the right edge
    strip = (heads["if_p"]["cm"].left, stack_low - STRIP_GAP - CM_STRIP, well[2], stack_low - STRIP_GAP)
    d.box(top, "Metal2", *strip)
    for net in columns:
        head = heads[net]["cm"]
        d.box(top, "Metal1", head.left, strip[1], head.right, head.top)
        d.cuts(top, "Via1", head.left, strip[1], head.right, strip[3])
    margin = (PAD - CM_STRIP) / 2
    cm_pad = (well[2] - PAD, strip[1] - margin, well[2], strip[3] + margin)
    d.box(top, "Metal3", *cm_pad)
    d.cuts(top, "Via2", cm_pad[0], strip[1], cm_pad[2], strip[3])
    d.label(top, "Metal3", "cm", grid((cm_pad[0] + cm_pad[2]) / 2), grid((cm_pad[1] + cm_pad[3]) / 2))

    # the caps below the strip: bottom plates (cm) up to it, top plates (if) across to the columns
    plate = capacitor.dbbox()
    y_cap = strip[1] - CAP_GAP - plate.top
    cap_inner = IF_OFFSET + LANDING + CAP_CLEAR
    bottom = None
    for net, x in columns.items():
        sign = -1 if x < centre else 1
        box = d.place(top, capacitor, centre + sign * cap_inner - (plate.right if sign < 0 else plate.left), y_cap)
        bottom = box.bottom
        middle = box.center()
        d.box(top, "Metal5", middle.x - CAP_TAB, box.top - CAP_GAP, middle.x + CAP_TAB, strip[3])
        d.stack(top, "Metal2", "Metal5", middle.x - CAP_TAB, strip[1], middle.x + CAP_TAB, strip[3])

        land = (x - LANDING, middle.y - TOP_TAB, x + LANDING, middle.y + TOP_TAB)
        inside = box.right - TOP_REACH if sign < 0 else box.left + TOP_REACH
        d.box(top, "TopMetal1", min(inside, land[0]), land[1], max(inside, land[2]), land[3])
        d.stack(top, "Metal3", "Metal5", *land)
        d.cuts(top, "TopVia1", land[0] + TOPVIA_INSET, land[1] + TOPVIA_INSET,
               land[2] - TOPVIA_INSET, land[3] - TOPVIA_INSET)

    # the if columns from the rows' drain tracks down to their pads on the bottom edge
    for net, x in columns.items():
        reach = [row_tracks[net] for row_tracks in tracks]
        d.box(top, "Metal3", x - COLUMN / 2, bottom, x + COLUMN / 2, max(box[3] for box in reach))
        for box in reach:
            d.cuts(top, "Via2", x - COLUMN / 2, box[1], x + COLUMN / 2, box[3])
        d.box(top, "Metal3", x - PAD / 2, bottom, x + PAD / 2, bottom + PAD)
        d.label(top, "Metal3", net, grid(x), grid(bottom + PAD / 2))

    # lower left corner at the origin
    frame = top.dbbox()
    top.transform(db.DTrans(-frame.left, -frame.bottom))
    return top
