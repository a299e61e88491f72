"""Picture of a drawn cell"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_png.py CELL.gds OUT.png")
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        raise SystemExit(f"error: no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # crop to the cell, so a long cell gives a short picture
    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    scale = 800 / max(box.width(), box.height())
    width, height = int(box.width() * scale), int(box.height() * scale)
    view.zoom_box(box)
    view.save_image(str(png), width, height)
    print(f"layout_png: {gds.name} ({box.width():.0f} x {box.height():.0f} um) to {png}")


if __name__ == "__main__":
    main()
