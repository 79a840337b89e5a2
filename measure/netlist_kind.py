"""Whether a run simulated a cell's extraction or its schematic.

signoff writes the netlists of a run into cells.spice in the run folder, each
definition after a comment line that names its source. The figure
CELL_extracted is 1 where that source is an extraction, 0 for a schematic.
"""
import argparse
import sys

from measure.table import MeasureError, run_file


def cell_kind(text, cell):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if not starts:
        raise MeasureError(f"no .subckt {cell} in the run's netlist")
    kinds = set()
    for start in starts:
        comments = []
        for line in reversed(lines[:start]):
            if not line.startswith("*"):
                break
            comments.append(line.lower())
        kinds.add("extracted" if any("extracted" in line for line in comments) else "schematic")
    if len(kinds) > 1:
        raise MeasureError(f"{cell} is defined from both an extraction and a schematic")
    return kinds.pop()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("netlist", nargs="?", help="default: cells.spice in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        path = run_file(args.netlist, "cells.spice")
        kind = cell_kind(path.read_text(errors="replace"), args.cell)
    except (OSError, MeasureError) as error:
        print(f"netlist_kind: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}_extracted = {1 if kind == 'extracted' else 0}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
