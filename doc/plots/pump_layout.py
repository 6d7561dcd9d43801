#!/usr/bin/env python3
# ==============================================================================
#  pump_layout.py            charge pump layout picture from its GDS
# ==============================================================================
# Writes doc/img/pump_layout.png (a generated file) from build/layout/spora_cp.gds
# through KLayout's Python module: make layout-plot.

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SIDE = 1000
LIMIT = 200_000


def render(gds, png, window=None, side=SIDE):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), LAYERS, True)
    view.max_hier()
    if window:
        box = db.DBox(*window)
    else:
        box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    # the longer side gets the pixels, so a tall block stays under the size limit
    scale = side / max(box.width(), box.height())
    width = max(1, int(box.width() * scale))
    height = max(1, int(box.height() * scale))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="area in um instead of the whole cell")
    parser.add_argument("--side", type=int, default=SIDE, help="pixels on the longer side")
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"no layout {args.gds}")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    render(args.gds, args.png, args.window, args.side)
    size = args.png.stat().st_size
    if not args.window and size > LIMIT:
        sys.exit(f"{args.png} is {size} bytes, above {LIMIT}")
    print(f"{args.png}: {size} bytes")


if __name__ == "__main__":
    main()
