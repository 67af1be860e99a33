#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="draw the front end's GDS as a small PNG")
    parser.add_argument("gds", nargs="?", default="build/layout/rx_frontend.gds")
    parser.add_argument("--cell", default="rx_frontend")
    parser.add_argument("--out", default="doc/plots/layout_rx_frontend.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not pathlib.Path(args.gds).is_file():
        sys.exit(f"{args.gds}: no GDS, run make layout first")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"{LAYER_PROPERTIES}: kit layer properties not found")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"{args.gds}: no cell {args.cell}")
    view.cellview(index).cell = cell
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    box = cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(args.out, args.width, height)
    print(f"{args.out}: {args.cell} {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
