import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from merge_devices import NetlistError, joint_length, main, merge, number  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X"):
            fields = dict(token.split("=") for token in tokens[6:])
            found[tokens[0]] = (tokens[1:5], {key: number(value) for key, value in fields.items()})
    return found


def test_fingers_become_one_device_of_summed_width():
    merged = devices(merge((CASES / "fingers.spice").read_text()))
    assert sorted(merged) == ["X0", "X4", "X5"]
    nodes, fields = merged["X0"]
    assert nodes == ["d", "g", "s", "b"]
    assert fields["w"] == pytest.approx(12)
    assert fields["nf"] == 4
    assert fields["l"] == pytest.approx(16.5)


def test_reversed_finger_adds_its_areas_to_the_right_side():
    _, fields = devices(merge((CASES / "fingers.spice").read_text()))["X0"]
    # X1 is drawn from s to d, so its ad belongs to s
    assert fields["ad"] == pytest.approx(3 * 0.87 + 0.87)
    assert fields["as"] == pytest.approx(3 * 0.87 + 0.5)
    assert fields["ps"] == pytest.approx(3 * 6.58 + 4)


def test_other_gate_or_length_stays_apart():
    merged = devices(merge((CASES / "fingers.spice").read_text()))
    assert merged["X4"][0] == ["d", "d", "s", "b"] and merged["X4"][1]["w"] == pytest.approx(3)
    assert merged["X5"][1]["l"] == pytest.approx(8)


def test_other_lines_are_kept():
    text = merge((CASES / "fingers.spice").read_text())
    assert "C0 d b 1.5f" in text and text.strip().endswith(".ends")


def test_suffixed_widths_add_up():
    text = (".subckt a d g s b\nX0 d g s b nfet w=1.5u l=1u\nX1 d g s b nfet w=1.5u l=1u\n.ends\n"
            .replace("nfet", "sky130_fd_pr__nfet_01v8"))
    assert devices(merge(text))["X0"][1]["w"] == pytest.approx(3e-6)


def test_fingers_of_another_width_stay_apart():
    text = (".subckt a d g s b\nX0 d g s b nfet w=3 l=1\nX1 d g s b nfet w=1.5 l=1\nX2 d g s b nfet w=3 l=1 nf=2\n.ends\n"
            .replace("nfet", "sky130_fd_pr__nfet_01v8"))
    merged = devices(merge(text))
    assert merged["X0"][1]["w"] == pytest.approx(3) and merged["X0"][1]["nf"] == 1
    # two fingers of 1.5 um in X2 join the lone 1.5 um finger
    assert merged["X1"][1]["w"] == pytest.approx(4.5) and merged["X1"][1]["nf"] == 3


@pytest.mark.parametrize("text", [
    ".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=3 l=1 junk\n.ends\n",
    ".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 l=1\n.ends\n",
    ".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=3 l=1 m=2\n.ends\n",
    ".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=abc l=1\nX1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
    ".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=3 l=1\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        merge(text)


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


# SERIES SEGMENTS

def resistors(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and "res_high_po" in line:
            found[tokens[0]] = (tokens[1:3], number(tokens[5].split("=")[1]))
    return found


def capacitors(text):
    return {line.split()[0]: line.split()[1:3] for line in text.splitlines() if line.startswith("C")}


def test_joint_length_matches_the_kit_head():
    # tt head of 345.8312 / (0.3262 + 0.1558) ohm and 325 ohm/sq over 0.3262 um
    assert joint_length(0.35) == pytest.approx(0.247 + 717.5 * 0.3262 / 325, rel=1e-3)


def test_chain_becomes_one_segment_of_the_same_resistance():
    merged = merge((CASES / "serpentine.spice").read_text(), series=True)
    found = resistors(merged)
    nodes, length = found["X1"]
    assert nodes == ["a", "b"]
    assert length == pytest.approx(50 + 4 * joint_length(0.35))
    assert "X2" not in found and "X5" not in found


def test_tapped_chain_and_ports_stay():
    found = resistors(merge((CASES / "serpentine.spice").read_text(), series=True))
    assert found["X7"] == (["b", "t"], 20) and found["X8"] == (["t", "c"], 20)


def test_chunks_split_the_chain_and_capacitors_move_to_the_nearer_end():
    merged = merge((CASES / "serpentine.spice").read_text(), ["a,b=2"], series=True)
    found = resistors(merged)
    assert found["X1"] == (["a", "n3"], pytest.approx(30 + 2 * joint_length(0.35)))
    assert found["X4"] == (["n3", "b"], pytest.approx(20 + joint_length(0.35)))
    caps = capacitors(merged)
    assert caps["C1"] == ["a", "vss"] and caps["C2"] == ["n3", "vss"]
    # n4 sits in the middle of the second piece and goes to its start
    assert caps["C3"] == ["a", "n3"]
    # both ends on one net after the move
    assert "C4" not in caps
    # the shorted dummy follows its joint to the nearer end
    assert resistors(merged)["X6"][0] == ["n3", "n3"]


def test_without_series_only_fingers_merge():
    assert len(resistors(merge((CASES / "serpentine.spice").read_text()))) == 8


@pytest.mark.parametrize("text", [
    ".subckt a a b vss\nX0 a n vss sky130_fd_pr__res_high_po_0p35 l=1 junk\nX1 n b vss sky130_fd_pr__res_high_po_0p35 l=1\n.ends\n",
    ".subckt a a b vss\nX0 a n vss sky130_fd_pr__res_high_po_0p35\nX1 n b vss sky130_fd_pr__res_high_po_0p35 l=1\n.ends\n",
    ".subckt a a b vss\nX0 a n vss sky130_fd_pr__res_high_po_0p35 l=1 mult=2\nX1 n b vss sky130_fd_pr__res_high_po_0p35 l=1\n.ends\n",
    ".subckt a a b vss\nX0 a n vss sky130_fd_pr__res_high_po l=1\nX1 n b vss sky130_fd_pr__res_high_po l=1\n.ends\n",
])
def test_garbled_resistor_fails(text):
    with pytest.raises(NetlistError):
        merge(text, series=True)


def test_garbled_chunk_rule_fails():
    with pytest.raises(NetlistError):
        merge((CASES / "serpentine.spice").read_text(), ["a-b=2"], series=True)
