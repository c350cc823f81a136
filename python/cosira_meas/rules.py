"""LU.b and the wide-metal spacing rules of SG13G2, measured with klayout.db on a drawn cell."""

import math
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_REACH = 20.0

# name, layer, space, width exceeded, parallel run exceeded (um)
WIDE_RULES = [
    ("metal1_wide", (8, 0), 0.22, 0.3, 1.0),
    ("metal1_very_wide", (8, 0), 0.6, 10.0, 10.0),
    ("metal2_wide", (10, 0), 0.24, 0.39, 1.0),
    ("metal2_very_wide", (10, 0), 0.6, 10.0, 10.0),
    ("metal3_wide", (30, 0), 0.24, 0.39, 1.0),
    ("metal3_very_wide", (30, 0), 0.6, 10.0, 10.0),
    ("metal4_wide", (50, 0), 0.24, 0.39, 1.0),
    ("metal4_very_wide", (50, 0), 0.6, 10.0, 10.0),
    ("metal5_wide", (67, 0), 0.24, 0.39, 1.0),
    ("metal5_very_wide", (67, 0), 0.6, 10.0, 10.0),
    ("topmetal2_wide", (134, 0), 5.0, 5.0, 50.0),
]

RULES = ["lu_b"] + [rule[0] for rule in WIDE_RULES]


def load(path, top=None):
    """(layout, top cell) of a GDS or OASIS file, taking the only top cell unless top names one."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path} is not a readable layout: {error}") from error
    return layout, top_cell(layout, top, path)


def top_cell(layout, top=None, source="the layout"):
    if top is not None:
        cell = layout.cell(top) if isinstance(top, str) else top
        if cell is None:
            raise ValueError(f"{source} has no cell {top}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{source} has {len(tops)} top cells, so name the one to check")
    return tops[0]


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _check_not_empty(layout, cell):
    layers = [ACTIV, PSD, NWELL] + [rule[1] for rule in WIDE_RULES]
    if all(_region(layout, cell, layer).is_empty() for layer in layers):
        raise ValueError(f"cell {cell.name} holds no shape on Activ, pSD, NWell or the metals")


def _dbu(layout, value):
    return int(round(value / layout.dbu))


def substrate_regions(layout, cell):
    """(N+ Activ outside NWell, P+ Activ outside NWell), merged."""
    activ = _region(layout, cell, ACTIV)
    psd = _region(layout, cell, PSD)
    nwell = _region(layout, cell, NWELL)
    return (activ - psd - nwell).merged(), ((activ & psd) - nwell).merged()


def _reach(ties, radius):
    """Ties grown by a disk of radius dbu, inscribed in the circle so that the reach errs short."""
    if radius <= 0:
        return ties.dup()
    corners = 256
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / corners)),
                                round(radius * math.sin(2 * math.pi * k / corners))) for k in range(corners)])
    return ties.minkowski_sum(disk).merged()


def lu_b_violations(layout, cell):
    """N+ areas outside NWell with any part further than 20 um from a tie."""
    nplus, ties = substrate_regions(layout, cell)
    outside = nplus - _reach(ties, _dbu(layout, TIE_REACH))
    return nplus.interacting(outside).count()


def farthest_from_tie(layout, cell, resolution=0.005):
    """The largest distance of any point of N+ outside NWell from a tie, in um.

    None when there is no such N+, inf when there is N+ and no tie.
    """
    nplus, ties = substrate_regions(layout, cell)
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    while high - low > _dbu(layout, resolution):
        middle = (low + high) // 2
        if (nplus - _reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


def wide_space_violations(layout, cell, layer, space, width, run):
    """Places where metal comes closer than space to a part wider than width, over a run above run."""
    metal = _region(layout, cell, layer).merged()
    half = _dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half)

    # shielding stays off, because with it a wide line hides behind its own edge and the space
    # between two wide lines is never measured (the kit deck's M1.e, Mn.e and TM2.bR miss such pairs)
    pairs = metal.separation_check(wide, _dbu(layout, space), min_projection=_dbu(layout, run) + 1,
                                   shielded=False)

    # both lines of a wide pair report the same gap, so count merged markers
    return pairs.polygons(1).merged().count()


def violations(layout, cell):
    """{rule: violations} for LU.b and each wide-metal rule of WIDE_RULES."""
    cell = top_cell(layout, cell)
    _check_not_empty(layout, cell)
    counts = {"lu_b": lu_b_violations(layout, cell)}
    for name, layer, space, width, run in WIDE_RULES:
        counts[name] = wide_space_violations(layout, cell, layer, space, width, run)
    return counts


def measure(path, top=None):
    """(violations per rule, farthest N+ from a tie in um) of a layout file."""
    layout, cell = load(path, top)
    counts = violations(layout, cell)
    return counts, farthest_from_tie(layout, cell)
