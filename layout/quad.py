from itertools import product

from kit import STRAP_CONTACT, VIA_RULES, grid

# drain, gate and source of each switch
SWITCHES = {
    "m1": ("if_p", "lo_p", "x_p"),
    "m2": ("if_n", "lo_n", "x_p"),
    "m3": ("if_n", "lo_p", "x_n"),
    "m4": ("if_p", "lo_n", "x_n"),
    "dummy": ("vss", "vss", "vss"),
}

# top row, then bottom row
ROWS = (
    ("dummy", "m1", "m2", "m3", "m4", "dummy"),
    ("dummy", "m2", "m1", "m4", "m3", "dummy"),
)

# metal2 tracks of each row: source and drain tracks across the diffusion from the middle tap out,
# then the lo tracks past the gate straps
TRACKS = (
    (("x_n", "if_n", "if_p", "x_p"), ("lo_p", "lo_n")),
    (("x_p", "if_p", "if_n", "x_n"), ("lo_n", "lo_p")),
)
TRACK_INSET = 0.1
TRACK_SPACE = 0.4
LO_TRACK = 0.6
LO_START = 0.45  # past the diffusion edge, over the strap's contact row

# metal3 columns from the centre line, p to the left and n mirrored to the right, each with a port
# pad at both cell edges
COLUMNS = {"lo": 6.6, "x": 4.0, "if": 1.2}
COLUMN = 0.8
PAD = 1.5

# units, ptap1 strips, and the vss bars and strips beyond the row ends
UNIT_GAP = 1.0
TAP = 0.5
TAP_GAP = 0.6
TAP_MARGIN = 1.5
BAR = 0.5

VIA = VIA_RULES["Via1"]
STUB = VIA[0] + 2 * VIA[2]


def bands(edge, side, start, width, count):
    """count (low, high) bands of width, TRACK_SPACE apart, from start past edge toward side."""
    found = []
    for index in range(count):
        near = edge + side * (start + index * (width + TRACK_SPACE))
        found.append(tuple(sorted((near, near + side * width))))
    return found


def draw(d):
    top = d.cell("cosira_quad")
    unit = d.device("nmos", w="20u", l="0.3u", ng=4)
    diffusion = unit.dbbox_per_layer(d.layer("Activ"))
    span = len(ROWS[0]) * diffusion.width() + (len(ROWS[0]) - 1) * UNIT_GAP
    tap = d.device("ptap1", w=f"{span + 2 * TAP_MARGIN:.2f}u", l=f"{TAP}u")
    tap_activ = tap.dbbox_per_layer(d.layer("Activ"))
    tap_metal = tap.dbbox_per_layer(d.layer("Metal1"))

    # source and drain tracks fill the finger width, lo tracks lie between the strap and the outer tap
    count = len(TRACKS[0][0])
    track = grid((diffusion.height() - 2 * TRACK_INSET - (count - 1) * TRACK_SPACE) / count)
    lo_depth = LO_START + len(TRACKS[0][1]) * (LO_TRACK + TRACK_SPACE) - TRACK_SPACE

    # taps and rows, bottom up, with each row's gate strap toward its outer tap
    x0 = -tap.dbbox().left
    taps = [-tap.dbbox().bottom]
    bottom_row = taps[0] + tap_activ.top + TAP_GAP + lo_depth - diffusion.bottom
    taps.append(bottom_row + diffusion.top + TAP_GAP - tap_activ.bottom)
    top_row = taps[1] + tap_activ.top + TAP_GAP - diffusion.bottom
    taps.append(top_row + diffusion.top + lo_depth + TAP_GAP - tap_activ.bottom)
    outline = [d.place(top, tap, x0, y) for y in taps]
    metals = [tap_metal.moved(x0, y) for y in taps]
    # each row's origin, the side of its gate straps, the far edge of its outer tap and the near edge
    # of the middle tap
    rows = ((top_row, +1, metals[2].top, metals[1].bottom), (bottom_row, -1, metals[0].bottom, metals[1].top))
    left = x0 + tap_activ.left + TAP_MARGIN
    centre = left + span / 2

    reach, levels = {}, {}
    for names, tracks, (y, outward, outer, middle) in zip(ROWS, TRACKS, rows):
        inner = y + (diffusion.bottom if outward > 0 else diffusion.top)
        edge = y + (diffusion.top if outward > 0 else diffusion.bottom)
        level = dict(zip(tracks[0], bands(inner, outward, TRACK_INSET, track, count)))
        level.update(zip(tracks[1], bands(edge, outward, LO_START, LO_TRACK, len(tracks[1]))))
        levels[y] = level
        x = left
        for name in names:
            drain, gate, source = SWITCHES[name]
            mos = d.mos(top, unit, x, y)
            x = mos.box.right + UNIT_GAP

            # gate strap, a dummy's out to the outer tap
            far = outer if gate == "vss" else edge + outward * lo_depth
            strap = d.gate_strap(top, mos, outward, reach=abs(far - edge) - STRAP_CONTACT[0])
            if gate != "vss":
                d.cuts(top, "Via1", strap[0], level[gate][0], strap[2], level[gate][1])
                reach.setdefault((y, gate), []).append((strap[0], strap[2]))

            # source and drain stripes, a dummy's into the middle tap
            for stripe, position in enumerate(mos.stripes):
                net = drain if stripe % 2 else source
                x1, x2 = position - STUB / 2, position + STUB / 2
                if net == "vss":
                    d.box(top, "Metal1", x1, inner, x2, middle)
                    continue
                d.box(top, "Metal1", x1, level[net][0], x2, level[net][1])
                d.cuts(top, "Via1", x1, level[net][0], x2, level[net][1])
                reach.setdefault((y, net), []).append((x1, x2))

    # metal2 tracks, and the metal3 columns that join the rows and end in a pad at each edge
    height = outline[-1].top
    for (stem, offset), (suffix, side) in product(COLUMNS.items(), (("p", -1), ("n", +1))):
        net = f"{stem}_{suffix}"
        middle = centre + side * offset
        column = (middle - COLUMN / 2, middle + COLUMN / 2)
        for y, _, _, _ in rows:
            low, high = levels[y][net]
            spans = reach[(y, net)] + [column]
            d.box(top, "Metal2", min(x1 for x1, _ in spans), low, max(x2 for _, x2 in spans), high)
            d.cuts(top, "Via2", column[0], low, column[1], high)
        d.box(top, "Metal3", column[0], 0, column[1], height)
        for y1, y2 in ((0, PAD), (height - PAD, height)):
            d.box(top, "Metal3", middle - PAD / 2, y1, middle + PAD / 2, y2)
            d.label(top, "Metal3", net, grid(middle), grid((y1 + y2) / 2))

    # vss bars at both ends of the taps, up to metal3 strips along the side edges
    width = outline[0].right
    for bar, strip in (((metals[0].left, metals[0].left + BAR), (0, PAD)),
                       ((metals[0].right - BAR, metals[0].right), (width - PAD, width))):
        d.stack(top, "Metal1", "Metal3", bar[0], metals[0].bottom, bar[1], metals[-1].top)
        d.box(top, "Metal3", strip[0], 0, strip[1], height)
        d.label(top, "Metal3", "vss", grid((strip[0] + strip[1]) / 2), grid(height / 2))
    return top
