import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from macro import cut_drivers  # noqa: E402
from measure.table import MeasureError  # noqa: E402

NETLIST = """* larkgm, extracted
.subckt larkgm vdd vss inp inn outp outn vcm ibias vrefp vrefn clk en eeg done
+ code0 code1 code2 code3 code4
X0 code0 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 code0 a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
X2 sw code0 n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X3 vss b code1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 code2 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 code3 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 code4 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 mode c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 dp mode dpe vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
C0 mode vss 1f
.ends
"""


def body(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XC"}


def test_drivers_move_and_gates_stay():
    lines = body(cut_drivers(NETLIST))
    assert lines["X0"][1] == "code0_driver" and lines["X1"][1] == "code0_driver"
    assert lines["X2"][2] == "code0"
    assert lines["X3"][3] == "code1_driver" and lines["X3"][1] == "vss"
    assert lines["X7"][1] == "mode_driver"
    assert lines["X8"][2] == "mode" and lines["C0"][1] == "mode"


def test_mode_becomes_the_last_port():
    header = next(line for line in cut_drivers(NETLIST).splitlines() if line.startswith(".subckt"))
    assert header.split()[-6:] == ["code0", "code1", "code2", "code3", "code4", "mode"]


def test_an_undriven_net_fails():
    with pytest.raises(MeasureError, match="no transistor drives code4"):
        cut_drivers(NETLIST.replace("X6 code4 b", "X6 sw b"))


def test_a_missing_larkgm_fails():
    with pytest.raises(MeasureError, match="0 times"):
        cut_drivers(NETLIST.replace(".subckt larkgm", ".subckt other"))
