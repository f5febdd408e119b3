#!/usr/bin/env python3
"""Pictures of the drawn cells"""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 900


def plot(gds, png, width=WIDTH):
    """Write a PNG of the top cell of a GDS with the kit's layer colours."""
    layout = kdb.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, one expected")
    box = tops[0].dbbox()
    if box.empty():
        raise ValueError(f"{gds}: the top cell is empty")

    # Draw every level of the hierarchy, sized to the cell's aspect
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    view.save_image(str(png), width, height)
    return box.width(), box.height()


def main():
    parser = argparse.ArgumentParser(description="PNG of each drawn cell for the documents")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default=ROOT / "build" / "layout", type=Path)
    parser.add_argument("--out", default=ROOT / "doc" / "figures", type=Path)
    arguments = parser.parse_args()
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"plot_cells: no layer properties at {LAYER_PROPERTIES}")

    arguments.out.mkdir(parents=True, exist_ok=True)
    for cell in arguments.cells:
        gds = arguments.gds / f"{cell}.gds"
        png = arguments.out / f"{cell}.png"
        try:
            width, height = plot(gds, png)
        except (OSError, RuntimeError, ValueError) as error:
            sys.exit(f"plot_cells: {cell}: {error}")
        print(f"plot_cells: {png}, {width:.2f} x {height:.2f} um = {width * height:.1f} um2")


if __name__ == "__main__":
    main()
