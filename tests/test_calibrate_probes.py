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


# MODE CHANGE
MS = 1e-3


def events(**changes):
    """The events of a mode change: ECG done at 7.42 ms, eeg at 7.74 ms, EEG done at 15.10 ms."""
    figures = {"t_done": 7.42 * MS, "t_change": 7.74 * MS, "t_undone": 7.77 * MS, "t_done2": 15.10 * MS}
    for index in range(1, 6):
        figures[f"t_strobe{index}"] = (2.5 + index * 0.97) * MS
        figures[f"t_strobe{index + 5}"] = (10.0 + index * 1.0) * MS
    figures.update(changes)
    return figures


def test_restart_is_timed_from_the_change_to_the_second_done():
    assert calibrate.restart_ms(events()) == pytest.approx(7.36)
    assert calibrate.restart_ms(events(t_done2=17.74 * MS)) == pytest.approx(10.0)


@pytest.mark.parametrize("changes", [
    {"t_done": 7.3 * MS},                          # done before the last trial
    {"t_change": 7.4 * MS},                        # eeg rose before the first done
    {"t_undone": 7.70 * MS},                       # done fell before eeg rose
    {"t_strobe5": 7.8 * MS},                       # a first-mode trial after the change
    {"t_strobe6": 7.76 * MS},                      # a trial before done fell
    {"t_done2": 14.9 * MS},                        # done rose again before the last trial
])
def test_events_out_of_order_fail(changes):
    with pytest.raises(MeasureError):
        calibrate.restart_ms(events(**changes))


def test_a_missing_or_garbled_event_fails():
    figures = events()
    del figures["t_undone"]
    with pytest.raises(MeasureError):
        calibrate.restart_ms(figures)
    with pytest.raises(MeasureError):
        calibrate.restart_ms(events(t_change=float("nan")))


def margins(values):
    return {f"margin{index}": value for index, value in enumerate(values, start=1)}


def test_smallest_margin_takes_the_magnitude_of_its_own_trials():
    figures = margins([2e-3, -0.4e-3, 1e-3, 5e-3, -3e-3, 9e-3, 8e-3, -0.7e-3, 6e-3, 1.5e-3])
    assert calibrate.smallest_margin(figures, 1) == pytest.approx(0.4e-3)
    assert calibrate.smallest_margin(figures, 6) == pytest.approx(0.7e-3)


def test_smallest_margin_in_both_orders():
    assert calibrate.smallest_margin(margins([1e-3, -2e-3, 3e-3, 4e-3, 5e-3]), 1) == pytest.approx(1e-3)
    assert calibrate.smallest_margin(margins([5e-3, 4e-3, 3e-3, -2e-3, 1e-3]), 1) == pytest.approx(1e-3)


def test_a_missing_trial_fails():
    with pytest.raises(MeasureError):
        calibrate.smallest_margin(margins([1e-3, 2e-3, 3e-3, 4e-3]), 1)
