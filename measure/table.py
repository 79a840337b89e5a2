"""Read the tables that ngspice's wrdata writes with wr_vecnames and wr_singlescale set."""

import math
import os
from pathlib import Path


class MeasureError(Exception):
    """A table or a signal that cannot give the asked figure."""


def read_table(path, columns):
    """Return the named real columns of a wrdata table as lists of floats.

    The first name of the header is the scale. A complex vector takes two
    columns under one name, and only its first (real) column is returned.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    header = lines[0]
    index = {}
    for position, name in enumerate(header):
        index.setdefault(name, position)
    missing = [name for name in columns if name not in index]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")

    data = {name: [] for name in columns}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields where the header has {len(header)}")
        for name in columns:
            try:
                value = float(row[index[name]])
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{row[index[name]]}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {value}")
            data[name].append(value)
    return data


def check_increasing(values, what):
    for before, after in zip(values, values[1:]):
        if not after > before:
            raise MeasureError(f"{what} does not increase ({before} then {after})")


def run_file(given, default):
    """The file named on the command line, else DEFAULT in the run folder $SIGNOFF_DIR."""
    if given:
        path = Path(given)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / default
    else:
        raise MeasureError(f"no file named and no SIGNOFF_DIR for {default}")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path
