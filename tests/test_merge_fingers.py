import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from merge_fingers import NetlistError, main, merge, number  # noqa: E402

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
    text = (".subckt a d g s b\nX0 d g s b nfet w=3u l=1u\nX1 d g s b nfet w=1.5u l=1u\n.ends\n"
            .replace("nfet", "sky130_fd_pr__nfet_01v8"))
    assert devices(merge(text))["X0"][1]["w"] == pytest.approx(4.5e-6)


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
