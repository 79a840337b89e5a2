#!/usr/bin/env python3
"""Render drawn cells' GDS to a small PNG with the kit's layer colours.

With several GDS files, their top cells are placed in a row, bottoms aligned.
"""
import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0


def row(paths, target):
    """Write the top cells of PATHS side by side into one GDS at TARGET."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("row")
    x = 0.0
    for path in paths:
        if not Path(path).is_file():
            raise SystemExit(f"render: no layout at {path}")
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP_UM
    layout.write(str(target))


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
    # Magic marks any top cell over 500 um a side as a chip top for the latch-up
    # rules (areaid.lowTapDensity, 81/14), a box that would hide the picture.
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) == (81, 14):
            layer.visible = False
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
    parser.add_argument("png")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args(argv)
    if len(options.gds) == 1:
        render(options.gds[0], options.png, options.cell, options.width)
        return 0
    with tempfile.TemporaryDirectory() as folder:
        combined = Path(folder) / "row.gds"
        row(options.gds, combined)
        render(combined, options.png, "row", options.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
