"""Draws the core cells into GDS files: $PYTHON_EXE layout/draw.py [FOLDER] [CELL ...]"""

import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

from kit import Drawing  # noqa: E402

CELLS = {"cosira_gm": "gm", "cosira_quad": "quad", "cosira_cmfb": "cmfb", "cosira_load": "load",
         "cosira_bias": "bias", "cosira_lobuf": "lobuf", "cosira_core": "core"}


def main(arguments):
    folder = Path(arguments[0]) if arguments else Path("build/gds")
    names = arguments[1:] or list(CELLS)
    for name in names:
        if name not in CELLS:
            sys.exit(f"no drawn cell {name}; the drawn cells are {', '.join(CELLS)}")
        drawing = Drawing()
        top = importlib.import_module(CELLS[name]).draw(drawing)
        if top.name != name:
            sys.exit(f"layout/{CELLS[name]}.py drew {top.name}, not {name}")
        drawing.write([top], str(folder / f"{name}.gds"))
        print(f"wrote {folder / name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
