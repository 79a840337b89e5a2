import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import calibrate  # noqa: E402
from measure.table import MeasureError  # noqa: E402

SCHEMATIC = """** sch_path: xschem/{cell}.sch
.subckt {cell} a b
XM1 a b a b sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""
EXTRACTED = """* {cell}, extracted by Magic
.subckt {cell} a b
X0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1
Cw7 a b 2.5e-16
.ends
"""


def netlist(tmp_path, extracted):
    text = "".join((EXTRACTED if cell in extracted else SCHEMATIC).format(cell=cell)
                   for cell in calibrate.INSTANCES)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_extracted_cells_are_probed_through_their_own_capacitor(tmp_path):
    probes = calibrate.extraction_probes(netlist(tmp_path, {"strongarm", "switch_tg"}))
    assert probes["strongarm"] == "@c.xdut.xcal.xcomparator.cw7[capacitance]"
    assert probes["switch_tg"] == "@c.xdut.xcal.xchop_in1.cw7[capacitance]"
    assert probes["bias"] is None and probes["cmfb"] is None


def test_a_cell_from_both_views_or_from_none_fails(tmp_path):
    path = netlist(tmp_path, {"bias"})
    path.write_text(path.read_text() + SCHEMATIC.format(cell="bias"))
    with pytest.raises(MeasureError):
        calibrate.extraction_probes(path)
    path.write_text(SCHEMATIC.format(cell="bias"))
    with pytest.raises(MeasureError):
        calibrate.extraction_probes(path)


def test_an_extraction_without_capacitors_fails(tmp_path):
    path = netlist(tmp_path, {"bias"})
    path.write_text(path.read_text().replace("Cw7 a b 2.5e-16\n", "", 1))
    with pytest.raises(MeasureError):
        calibrate.extraction_probes(path)
