"""The switching quad: four 40/0.3 NMOS switches as eight 20/0.3 units, common centroid."""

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

# metal2 tracks of each row, from the middle tap out to the far side of the gate straps
TRACKS = (
    ("x_n", "if_n", "if_p", "x_p", "lo_p", "lo_n"),
    ("x_p", "if_p", "if_n", "x_n", "lo_n", "lo_p"),
)
LEVELS = ((0.1, 1.0), (1.4, 2.3), (2.7, 3.6), (4.0, 4.9), (5.45, 6.05), (6.45, 7.05))

# metal3 column of each net, as an offset from the array's centre
COLUMNS = {"lo_p": -6.6, "x_p": -4.0, "if_p": -1.2, "if_n": 1.2, "x_n": 4.0, "lo_n": 6.6}
COLUMN_WIDTH = 0.8

HEIGHT = 5.0
WIDTH = 3.02
PITCH = 4.0
FINGER_PITCH = 0.68
STRIPES = 5
GATE_LEFT, GATE_RIGHT = 0.34, 2.68

TAP_HEIGHT = 0.5
TAP_GAP = 0.6
TAP_MARGIN = 1.5
OUTER_TAP = 7.65
ROW_OFFSET = HEIGHT + 2 * TAP_GAP + TAP_HEIGHT


class Row:
    """Coordinates of one row, with r measured from the diffusion edge that faces the middle tap."""

    def __init__(self, drawing, cell, base, flipped):
        self.drawing, self.cell, self.base, self.flipped = drawing, cell, base, flipped

    def y(self, r):
        return self.base + HEIGHT - r if self.flipped else self.base + r

    def box(self, layer, x1, r1, x2, r2):
        self.drawing.box(self.cell, layer, x1, self.y(r1), x2, self.y(r2))

    def cuts(self, layer, x1, r1, x2, r2):
        self.drawing.cuts(self.cell, layer, x1, self.y(r1), x2, self.y(r2))


def draw(drawing):
    top = drawing.cell("cosira_quad")
    unit = drawing.device("nmos", w="20u", l="0.3u", ng=4)
    columns = len(ROWS[0])
    span = (columns - 1) * PITCH + WIDTH
    centre = span / 2
    bottom = OUTER_TAP - HEIGHT + TAP_HEIGHT
    rows = [Row(drawing, top, bottom + ROW_OFFSET, False), Row(drawing, top, bottom, True)]
    reach = {}

    for row, names, tracks in zip(rows, ROWS, TRACKS):
        level = dict(zip(tracks, LEVELS))
        for index, name in enumerate(names):
            drain, gate, source = SWITCHES[name]
            left = index * PITCH
            drawing.place(top, unit, left, row.base)

            # gate strap
            row.box("GatPoly", left + GATE_LEFT, HEIGHT + 0.07, left + GATE_RIGHT, HEIGHT + 0.67)
            row.cuts("Cont", left + GATE_LEFT, HEIGHT + 0.25, left + GATE_RIGHT, HEIGHT + 0.67)
            # a dummy ties its gate to the outer tap and its stripes to the middle one
            far = OUTER_TAP + 0.2 if gate == "vss" else LEVELS[-1][1] + 0.1
            row.box("Metal1", left + GATE_LEFT, HEIGHT + 0.25, left + GATE_RIGHT, far)
            if gate != "vss":
                row.cuts("Via1", left + GATE_LEFT, level[gate][0], left + GATE_RIGHT, level[gate][1])
                reach.setdefault((row, gate), []).append(left)

            # source and drain stripes
            for stripe in range(STRIPES):
                x = left + 0.07 + FINGER_PITCH * stripe
                net = drain if stripe % 2 else source
                if net == "vss":
                    row.box("Metal1", x, -TAP_GAP - 0.25, x + 0.16, 0)
                    continue
                low, high = level[net]
                row.box("Metal1", x - 0.065, low, x + 0.225, high)
                row.cuts("Via1", x - 0.065, low, x + 0.225, high)
                reach.setdefault((row, net), []).append(left)

    # metal2 tracks and the metal3 columns that join the rows
    for net, offset in COLUMNS.items():
        middle = centre + offset
        ends = []
        for row, tracks in zip(rows, TRACKS):
            low, high = LEVELS[tracks.index(net)]
            lefts = reach.get((row, net), [middle])
            x1 = min(min(lefts), middle - COLUMN_WIDTH / 2) - 0.1
            x2 = max(max(lefts) + WIDTH, middle + COLUMN_WIDTH / 2) + 0.1
            row.box("Metal2", x1, low, x2, high)
            row.cuts("Via2", middle - COLUMN_WIDTH / 2, low, middle + COLUMN_WIDTH / 2, high)
            ends += [row.y(low), row.y(high)]
        drawing.box(top, "Metal3", middle - COLUMN_WIDTH / 2, min(ends), middle + COLUMN_WIDTH / 2, max(ends))
        drawing.label(top, "Metal3", net, middle, (min(ends) + max(ends)) / 2)

    # substrate taps above, between and below the rows, joined at both ends
    tap_width = span + 2 * TAP_MARGIN
    tap = drawing.device("ptap1", w=f"{tap_width:.2f}u", l=f"{TAP_HEIGHT}u")
    bases = [rows[0].y(OUTER_TAP), rows[0].y(-TAP_GAP - TAP_HEIGHT), rows[1].y(OUTER_TAP + TAP_HEIGHT)]
    for base in bases:
        drawing.place(top, tap, -TAP_MARGIN, base)
        drawing.box(top, "Metal1", -TAP_MARGIN + 0.17, base + 0.12, span + TAP_MARGIN - 0.17, base + 0.38)
    for x in (-TAP_MARGIN + 0.17, span + TAP_MARGIN - 0.67):
        drawing.box(top, "Metal1", x, min(bases) + 0.12, x + 0.5, max(bases) + 0.38)
    drawing.label(top, "Metal1", "vss", centre, bases[1] + 0.25)
    return top
