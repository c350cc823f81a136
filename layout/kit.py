"""Kit PCells, layers and the few drawing steps that every cell of the core uses."""

import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "EXTBlock": (111, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
        "TopMetal1": (126, 25), "TopMetal2": (134, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# gate strap beyond the diffusion edge: poly from 0.07 um, contacts from 0.25 um (poly
# contact to diffusion), 0.4 um of poly with its contact row
STRAP_POLY = (0.07, 0.67)
STRAP_CONTACT = (0.25, 0.65)

# via size, space in an array, and metal enclosure on every side
VIA_RULES = {"Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
             "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.1), "Cont": (0.16, 0.20, 0.07),
             "TopVia2": (0.9, 1.06, 0.5)}


class Mos:
    """A placed transistor: gate fingers, source and drain stripes and diffusion edges in the parent's um,
    read from the PCell's own shapes."""

    def __init__(self, box, gates, stripes, bottom, top):
        self.box, self.gates, self.stripes, self.bottom, self.top = box, gates, stripes, bottom, top

    def edge(self, side):
        """The diffusion edge on side (+1 above, -1 below)."""
        return self.top if side > 0 else self.bottom


class Drawing:
    """A layout in the kit's database unit, with static device cells shared by their parameters."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.devices = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def device(self, pcell, **params):
        """A static cell of a kit PCell, named by its parameters so that equal devices share it."""
        key = f"{pcell}_" + "_".join(f"{name}{value}" for name, value in sorted(params.items()))
        key = key.replace(".", "p").replace("-", "m")
        if key not in self.devices:
            variant = self.layout.create_cell(pcell, "SG13_dev", params)
            if variant is None:
                raise RuntimeError(f"no PCell {pcell}")
            index = self.layout.convert_cell_to_static(variant.cell_index())
            cell = self.layout.cell(index)
            cell.name = key
            if cell.bbox().empty():
                raise RuntimeError(f"PCell {pcell} {params} drew nothing")
            self.devices[key] = cell
        return self.devices[key]

    def cell(self, name):
        return self.layout.create_cell(name)

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        """Place child with its origin at (x, y) um; returns the placed bounding box in um."""
        transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
        parent.insert(db.DCellInstArray(child.cell_index(), transform))
        return child.dbbox().transformed(transform)

    def mos(self, parent, device, x, y):
        """Place a MOS PCell cell unrotated at (x, y); returns its Mos."""
        box = self.place(parent, device, x, y)

        def boxes(layer):
            return sorted({(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top)
                           for s in device.shapes(self.layer(layer)).each()})

        gates = [(x + left, x + right) for left, _, right, _ in boxes("GatPoly")]
        stripes = [x + (left + right) / 2 for left, _, right, _ in boxes("Metal1")]
        active = max(boxes("Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        if not gates or len(stripes) != len(gates) + 1:
            raise RuntimeError(f"{device.name}: {len(gates)} gates and {len(stripes)} stripes")
        return Mos(box, gates, stripes, y + active[1], y + active[3])

    def gate_strap(self, cell, mos, side, first=0, last=None, reach=0.4, contact=STRAP_CONTACT):
        """Poly strap with contacts across gates first to last beyond the diffusion edge on side,
        and Metal1 over it reaching reach um from the contact row's start; returns the Metal1 box."""
        last = len(mos.gates) - 1 if last is None else last
        x1, x2 = mos.gates[first][0], mos.gates[last][1]
        edge = mos.edge(side)
        self.box(cell, "GatPoly", x1, edge + side * STRAP_POLY[0], x2, edge + side * STRAP_POLY[1])
        self.cuts(cell, "Cont", x1, edge + side * contact[0], x2, edge + side * contact[1])
        metal = (x1, edge + side * contact[0], x2, edge + side * (contact[0] + reach))
        self.box(cell, "Metal1", *metal)
        return (x1, min(metal[1], metal[3]), x2, max(metal[1], metal[3]))

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layer(layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))

    def cuts(self, cell, layer, x1, y1, x2, y2):
        """An array of cuts of one layer inside the box, enclosed as the rules of VIA_RULES ask."""
        size, space, enclosure = VIA_RULES[layer]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = size + space
        columns = int((x2 - x1 - 2 * enclosure + space) / pitch + 1e-6)
        rows = int((y2 - y1 - 2 * enclosure + space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {layer} cut fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
        left = grid((x1 + x2 - columns * pitch + space) / 2)
        bottom = grid((y1 + y2 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(cell, layer, x, y, x + size, y + size)

    def stack(self, cell, bottom, top, x1, y1, x2, y2):
        """Metal on every level from bottom to top over the box, with via arrays between them."""
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last + 1):
            self.box(cell, METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            self.cuts(cell, VIAS[METALS[level]], x1, y1, x2, y2)

    def write(self, cells, path):
        """Write the named top cells and all below them, without PCell context."""
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.clear_cells()
        for cell in cells:
            options.add_cell(cell.cell_index())
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path, options)


def grid(value, step=0.005):
    """value in um on the 5 nm manufacturing grid."""
    return round(value / step) * step
