#!/usr/bin/env python3
"""Render a drawn cell's GDS to a small PNG with the kit's layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def render(gds, png, cell, width):
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not Path(gds).is_file():
        raise SystemExit(f"render: no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds))
    if layers.is_file():
        view.load_layer_props(str(layers))
    layout = view.cellview(index).layout()
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise SystemExit(f"render: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args(argv)
    render(options.gds, options.png, options.cell, options.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
