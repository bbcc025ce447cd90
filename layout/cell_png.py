# ---------------------------------------------------------------------------
# cell_png.py   Pictures of the drawn cmfb and clamp for the documents
# ---------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

CELLS  = ("cmfb", "clamp")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH  = 900


def render(cell):
    source = f"build/gds/{cell}.gds"
    target = f"doc/{cell}.png"
    if not os.path.isfile(source):
        sys.exit(f"cell_png.py: {source} is missing, run make layout first")

    view = lay.LayoutView()
    view.load_layout(source, False)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(target, WIDTH, height)
    print(f"cell_png.py: {target} written, {WIDTH} x {height} pixels")


def main():
    if not os.path.isfile(LAYERS):
        sys.exit(f"cell_png.py: {LAYERS} is missing")
    for cell in CELLS:
        render(cell)


if __name__ == "__main__":
    main()
