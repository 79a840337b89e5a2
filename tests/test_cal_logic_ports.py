import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "spice" / "cal_logic.spice"
ROUTED = ROOT / "build" / "logic" / "cal_logic.spice"
RTL = ROOT / "rtl" / "cal_logic.sv"


def cal_logic(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing (make logic writes the routed one)")
    text = re.sub(r"\n\+", " ", path.read_text())
    headers = [line.split()[2:] for line in text.splitlines() if line.lower().startswith(".subckt cal_logic ")]
    assert len(headers) == 1, f"{path} defines cal_logic {len(headers)} times"
    body = text.split(".subckt cal_logic", 1)[1].split(".ends", 1)[0]
    return headers[0], body.splitlines()[1:]


def test_ports_equal_in_order():
    cosim, _ = cal_logic(COSIM)
    routed, _ = cal_logic(ROUTED)
    assert "code0" in cosim and "vdd" in cosim
    assert routed == cosim


# The routed block must hold every kit buffer and driver of the RTL top, and
# each output driver must drive its own port.
def test_kit_drivers_kept():
    _, body = cal_logic(ROUTED)
    instances = {line.split()[0]: line.split() for line in body if line.startswith("X")}
    drivers = re.findall(r"(sky130_fd_sc_hd__\w+)\s+((?:input|output)_\w+)\s*\(", RTL.read_text())
    assert len(drivers) == 19
    for master, name in drivers:
        words = instances.get("X" + name)
        assert words, f"{name} is not in the routed netlist"
        assert words[-1] == master
        if name.startswith("output_"):
            assert words[-2] == name.removeprefix("output_")
