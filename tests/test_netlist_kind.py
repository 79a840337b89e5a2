import pytest

from measure.netlist_kind import cell_kind, main
from measure.table import MeasureError

EXTRACTED = "* lpf_core, extracted by the project\n.subckt lpf_core a b\nX0 a b n\n.ends\n"
SCHEMATIC = "** sch_path: cmfb.sch\n.subckt cmfb a b\nX1 a b n\n.ends\n"


def test_extraction_and_schematic_are_told_apart():
    text = EXTRACTED + SCHEMATIC
    assert cell_kind(text, "lpf_core") == "extracted"
    assert cell_kind(text, "cmfb") == "schematic"


def test_order_of_definitions_does_not_matter():
    text = SCHEMATIC + EXTRACTED
    assert cell_kind(text, "lpf_core") == "extracted"
    assert cell_kind(text, "cmfb") == "schematic"


def test_two_kinds_of_one_cell_fail():
    with pytest.raises(MeasureError):
        cell_kind(EXTRACTED + "\n.subckt lpf_core a b\n.ends\n", "lpf_core")


def test_missing_cell_fails():
    with pytest.raises(MeasureError):
        cell_kind(SCHEMATIC, "lpf_core")


def test_figure_printed(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    assert main(["lpf_core", str(path)]) == 0
    assert capsys.readouterr().out.strip() == "lpf_core_extracted = 1"


def test_missing_file_fails(tmp_path):
    assert main(["lpf_core", str(tmp_path / "none.spice")]) == 1
