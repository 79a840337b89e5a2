#!/usr/bin/env python3
import argparse
import sys

import klayout.db as db

# met1 to met5 of sky130: drawing, pin and label datatypes
METALS = {"met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
DRAWING, PIN, LABEL = 20, 16, 5


class PinError(Exception):
    pass


def draw_pins(source, target, cell_name):
    """Copy every pin shape of the top cell onto drawn metal and check that each label lies on metal.

    The flow writes a pin only on the pin datatype, and the router may end its
    wire short of the label, so an extraction that reads drawn metal alone
    finds the label on no net.
    """
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        raise PinError(f"can't read {source}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise PinError(f"{source} has no cell {cell_name}")

    labels = []
    for name, layer in METALS.items():
        pins = layout.find_layer(layer, PIN)
        drawing = layout.layer(layer, DRAWING)
        if pins is not None:
            for shape in cell.shapes(pins).each():
                cell.shapes(drawing).insert(shape)
        text_layer = layout.find_layer(layer, LABEL)
        if text_layer is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(drawing))
        for shape in cell.shapes(text_layer).each():
            if not shape.is_text():
                continue
            point = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            if metal.interacting(db.Region(point)).is_empty():
                raise PinError(f"label {shape.text.string} on {name} at "
                               f"({shape.text.x * layout.dbu:.3f}, {shape.text.y * layout.dbu:.3f}) "
                               "lies on no metal")
            labels.append((shape.text.string, name, shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    if not labels:
        raise PinError(f"{cell_name} in {source} has no label on metal")
    layout.write(target)
    return labels


def main():
    parser = argparse.ArgumentParser(description="Routed GDS with its pins on drawn metal")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--cell", required=True)
    arguments = parser.parse_args()
    for text, layer, x, y in draw_pins(arguments.source, arguments.target, arguments.cell):
        print(f"{text} {layer} {x:.3f} {y:.3f}")


if __name__ == "__main__":
    try:
        main()
    except PinError as error:
        print(f"pin_metal: {error}", file=sys.stderr)
        sys.exit(1)
