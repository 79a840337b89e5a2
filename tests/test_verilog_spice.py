import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("verilog_spice", ROOT / "flow" / "verilog_spice.py")
converter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter)

VERILOG = (CASES / "logic_routed.v").read_text()
KIT = (CASES / "logic_kit.spice").read_text()
REFERENCE = (CASES / "logic_reference.spice").read_text()


def convert(verilog=VERILOG, kit=KIT, reference=REFERENCE):
    return converter.convert(verilog, kit, reference, source="case")


# KNOWN ANSWER

def test_small_netlist():
    assert convert().splitlines() == [
        ".subckt small clk a y yn q vdd vss",
        "XTAP_TAPCELL_ROW_0_0 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1",
        "Xinput_a a vss vss vdd vdd a_buf sky130_fd_sc_hd__buf_2",
        "Xcore_q__DFF_PN0_ clk a_buf net1 vss vss vdd vdd core_q_1_ sky130_fd_sc_hd__dfrtp_1",
        "Xtie vss vss vdd vdd net1 tie_LO_open sky130_fd_sc_hd__conb_1",
        "Xoutput_y core_q_1_ vss vss vdd vdd y sky130_fd_sc_hd__buf_2",
        "Xoutput_yn core_q_1_ vss vss vdd vdd yn sky130_fd_sc_hd__inv_2",
        "Xoutput_q a_buf vss vss vdd vdd q sky130_fd_sc_hd__buf_2",
        ".ends small",
    ]


def test_missing_pin_gets_its_own_net():
    verilog = VERILOG.replace("    .LO(),\n", "")
    assert "Xtie vss vss vdd vdd net1 tie_LO_open sky130_fd_sc_hd__conb_1" in convert(verilog)


def test_long_line_continues():
    reference = REFERENCE.replace("small clk", "small " + " ".join(f"n{index}" for index in range(40)) + " clk")
    verilog = VERILOG.replace("module small (yn,", "module small (yn, " + " ".join(
        f"n{index}," for index in range(40))).replace(" input a;", " input a;\n" + "".join(
            f" input n{index};\n" for index in range(40)))
    header = convert(verilog, reference=reference).split("\nX")[0].splitlines()
    assert len(header) > 1 and all(line.startswith("+ ") for line in header[1:])
    assert " ".join(header).replace(" + ", " ").split()[-3:] == ["q", "vdd", "vss"]


# MISSING OR GARBLED

def test_cell_not_in_kit_fails():
    with pytest.raises(converter.ConvertError, match="sky130_fd_sc_hd__buf_4, which the kit does not hold"):
        convert(VERILOG.replace("sky130_fd_sc_hd__buf_2 output_q", "sky130_fd_sc_hd__buf_4 output_q"))


def test_port_missing_from_reference_fails():
    with pytest.raises(converter.ConvertError, match=r"\['q'\]"):
        convert(reference=REFERENCE.replace(" q ", " "))


def test_assign_fails():
    with pytest.raises(converter.ConvertError, match="assign"):
        convert(VERILOG.replace("endmodule", " assign q = a;\nendmodule"))


def test_constant_fails():
    with pytest.raises(converter.ConvertError, match="constant"):
        convert(VERILOG.replace(".RESET_B(net1)", ".RESET_B(1'b1)"))


def test_truncated_netlist_fails():
    with pytest.raises(converter.ConvertError):
        convert(VERILOG[:VERILOG.index("sky130_fd_sc_hd__inv_2")])


def test_unreadable_text_fails():
    with pytest.raises(converter.ConvertError, match="can't read"):
        convert(VERILOG.replace(".X(y),", ".X(y) @"))


def test_unknown_pin_fails():
    with pytest.raises(converter.ConvertError, match="'Z'"):
        convert(VERILOG.replace(".Y(yn)", ".Z(yn)"))


def test_missing_file_fails(tmp_path):
    result = __import__("subprocess").run(
        ["python3", str(ROOT / "flow" / "verilog_spice.py"), str(tmp_path / "absent.v"), str(tmp_path / "out.spice"),
         "--kit", str(CASES / "logic_kit.spice"), "--reference", str(CASES / "logic_reference.spice")],
        capture_output=True, text=True)
    assert result.returncode == 1 and "can't read" in result.stderr
    assert not (tmp_path / "out.spice").exists()
