# ============================================================================
# pictures.py    Layout pictures of the drawn mirrors
# ============================================================================

# Writes doc/layout/CELL.png from build/layout/CELL/CELL.gds. The pictures
# are generated; run `make pictures` after the layout scripts.

import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS   = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH    = 1000


def picture(root, cell):
    gds = os.path.join(root, "build", "layout", cell, cell + ".gds")
    if not os.path.isfile(gds):
        sys.exit(f"pictures: no layout at {gds}")
    if not os.path.isfile(LAYERS):
        sys.exit(f"pictures: no layer properties at {LAYERS}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()) + 60)
    target = os.path.join(root, "doc", "layout", cell + ".png")
    view.save_image(target, WIDTH, height)
    print(f"pictures: wrote {target}")


def main():
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    cells = sys.argv[1:] or ["pb_nmirror", "pb_pmirror"]
    for cell in cells:
        picture(root, cell)


if __name__ == "__main__":
    main()
