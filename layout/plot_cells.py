#!/usr/bin/env python3
# ==============================================================================
# plot_cells.py                 PNG views of the drawn core cells
# ==============================================================================
"""Write one PNG per GDS file with KLayout's layout view, no GUI."""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 800


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    height = max(200, round(WIDTH * box.height() / max(box.width(), 1e-3)))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=pathlib.Path)
    parser.add_argument("-d", "--directory", type=pathlib.Path, default=pathlib.Path("doc/plots"))
    args = parser.parse_args(argv)
    for gds in args.gds:
        if not gds.exists():
            print(f"plot_cells: no {gds}", file=sys.stderr)
            return 1
        png = args.directory / f"layout_{gds.stem}.png"
        plot(gds, png)
        print(f"{png}: {png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
