# ---------------------------------------------------------------------------
# plot_layout.py   generates doc/cco_layout.png from the cco GDS
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH  = 1000
MARGIN = 2.0


def main(gds, png):
    if not Path(gds).is_file():
        raise SystemExit(f"no layout: {gds}")
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") \
        / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not layers.is_file():
        raise SystemExit(f"no layer properties: {layers}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(layers))
    view.max_hier()

    # fill patterns only blur at this scale
    for node in view.each_layer():
        node.dither_pattern = 0
        node.transparent = True
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # image height follows the cell's aspect
    box = view.active_cellview().cell.dbbox().enlarged(db.DVector(MARGIN, MARGIN))
    view.zoom_box(box)
    view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
