import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "pin_metal.py"

# A pin on met2 whose wire stops short of its label, as the flow writes them
# on the south edge, and one on met3 whose wire covers its label. Units are
# nm (dbu 0.001).
BLOCK = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("block")
cell.shapes(layout.layer(69, 16)).insert(db.Box(10280, 0, 10420, 485))
cell.shapes(layout.layer(69, 20)).insert(db.Box(10280, 340, 10420, 3980))
cell.shapes(layout.layer(69, 5)).insert(db.Text("clk", 10350, 242))
cell.shapes(layout.layer(70, 20)).insert(db.Box(63510, 20590, 64310, 20890))
cell.shapes(layout.layer(70, 5)).insert(db.Text("chop", 63910, 20740))
if len(sys.argv) > 2:
    cell.shapes(layout.layer(71, 5)).insert(db.Text("vdd", 28520, 32640))
layout.write(sys.argv[1])
"""

COVERED = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
metal = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(69, 20)))
print(metal.merged().bbox())
"""


def python():
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE (a Python with the klayout module) is not set")
    return executable


def run(*arguments):
    return subprocess.run([python(), *map(str, arguments)], capture_output=True, text=True)


def block(tmp_path, loose_label=False):
    path = tmp_path / "block.gds"
    result = run("-c", BLOCK, path, *(["loose"] if loose_label else []))
    assert result.returncode == 0, result.stderr
    return path


# KNOWN ANSWER

def test_pin_drawn_under_label(tmp_path):
    target = tmp_path / "out.gds"
    result = run(SCRIPT, block(tmp_path), target, "--cell", "block")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["clk met2 10.350 0.242", "chop met3 63.910 20.740"]
    covered = run("-c", COVERED, target)
    assert covered.stdout.strip() == "(10280,0;10420,3980)"


# MISSING OR GARBLED

def test_label_on_no_metal_fails(tmp_path):
    target = tmp_path / "out.gds"
    result = run(SCRIPT, block(tmp_path, loose_label=True), target, "--cell", "block")
    assert result.returncode == 1
    assert "label vdd on met4 at (28.520, 32.640) lies on no metal" in result.stderr
    assert not target.exists()


def test_missing_cell_fails(tmp_path):
    result = run(SCRIPT, block(tmp_path), tmp_path / "out.gds", "--cell", "cal_logic")
    assert result.returncode == 1 and "no cell cal_logic" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(SCRIPT, tmp_path / "absent.gds", tmp_path / "out.gds", "--cell", "block")
    assert result.returncode == 1 and "can't read" in result.stderr
