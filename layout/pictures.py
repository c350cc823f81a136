"""PNG views of the drawn cells for the documents: $PYTHON_EXE layout/pictures.py GDS_FOLDER DOC_FOLDER"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

from cosira_meas.cells import DRAWN

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def picture(gds, png, width=720, height=440):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(gds_folder, doc_folder):
    for cell in DRAWN:
        gds = Path(gds_folder) / f"{cell}.gds"
        if not gds.exists():
            sys.exit(f"no {gds}; draw the core first")
        picture(gds, Path(doc_folder) / f"{cell}.png")
        print(f"wrote {Path(doc_folder) / cell}.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
