# ---------------------------------------------------------------------------
# gm_cell_png.py   Picture of the drawn gm_cell for the documents
# ---------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS    = "build/gds/gm_cell.gds"
PNG    = "doc/gm_cell.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH  = 900


def main():
    for path in (GDS, LAYERS):
        if not os.path.isfile(path):
            sys.exit(f"gm_cell_png.py: {path} is missing")

    view = lay.LayoutView()
    view.load_layout(GDS, False)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(PNG, WIDTH, height)
    print(f"gm_cell_png.py: {PNG} written, {WIDTH} x {height} pixels")


if __name__ == "__main__":
    main()
