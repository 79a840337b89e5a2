import math
from pathlib import Path

import pytest

from measure.table import MeasureError
from model import parameters, runs

CASES = Path(__file__).resolve().parent / "cases"
UNIT = (11.03, 11.03)
MILLER = (27.0, 27.0)


# NODE CAPACITANCES

def found_capacitors():
    text = (CASES / "lpf_core_caps.spice").read_text()
    return parameters.capacitors(parameters.read_subcircuits(text), "lpf_core")


def test_capacitors_are_read_and_flattened():
    found = found_capacitors()
    sizes = [(first, second, size, count) for first, second, _, size, count in found if size]
    assert ("n1p", "n1n", UNIT, 1) in sizes
    assert ("n1p", "cmc1", MILLER, 1) in sizes
    # the child's ports map to the parent's nets, and m counts units
    assert ("outn", "outp", UNIT, 3) in sizes
    wires = {(first, second): farads for first, second, farads, size, _ in found if size is None}
    assert wires[("n1p", "vss")] == pytest.approx(2e-13)
    assert wires[("outp", "vss")] == pytest.approx(4e-12)


def test_node_totals_split_floating_and_grounded(monkeypatch, tmp_path):
    monkeypatch.setattr(parameters, "unit_capacitances", lambda sizes, header, workdir: {UNIT: 1e-12, MILLER: 2e-12})
    nodes = parameters.node_capacitances("header", CASES / "lpf_core_caps.spice", tmp_path)
    assert nodes["c1"] == pytest.approx(2e-12 + 1e-13)
    assert nodes["c1p"] == pytest.approx(2e-12 + 2e-13)
    assert nodes["c1n"] == pytest.approx(3e-13)
    assert nodes["c2"] == pytest.approx(1e-12 + 3e-12)
    assert nodes["c2p"] == pytest.approx(4e-12)
    assert nodes["c2n"] == pytest.approx(5e-12)


def test_effective_differential_puts_the_sides_in_series():
    nodes = {"c1": 10e-12, "c1p": 2e-12, "c1n": 2e-12}
    assert parameters.effective_differential(nodes, "1") == pytest.approx(11e-12)


def test_missing_cell_and_duplicate_definition_fail():
    with pytest.raises(MeasureError):
        parameters.capacitors(parameters.read_subcircuits(".subckt other a b\n.ends\n"), "lpf_core")
    text = (CASES / "lpf_core_caps.spice").read_text()
    changed = text.replace(".ends", "Cextra n1p n1n 1p\n.ends", 1)
    assert changed != text
    with pytest.raises(MeasureError):
        parameters.read_subcircuits(text + changed)
    with pytest.raises(MeasureError):
        parameters.read_subcircuits(changed + text)


def test_an_equal_repeat_is_read_once_as_ngspice_does():
    text = (CASES / "lpf_core_caps.spice").read_text()
    assert parameters.read_subcircuits(text * 2) == parameters.read_subcircuits(text)


def test_a_node_without_its_floating_capacitor_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "open.spice"
    netlist.write_text(".subckt lpf_core n1p n1n outp outn vss\nCw0 n1p vss 1p\nCw1 outp outn 1p\n.ends\n")
    monkeypatch.setattr(parameters, "unit_capacitances", lambda sizes, header, workdir: {})
    with pytest.raises(MeasureError):
        parameters.node_capacitances("header", netlist, tmp_path)


def test_values_with_suffixes():
    assert parameters.number("2.5p") == pytest.approx(2.5e-12)
    assert parameters.number("1meg") == pytest.approx(1e6)
    assert parameters.number("3e-15") == pytest.approx(3e-15)
    with pytest.raises(MeasureError):
        parameters.number("abc")


# NOISE

def test_noise_splits_into_white_and_flicker():
    white, flicker = 4e-12, 2e-10
    low = white + flicker / 1.0
    high = white + flicker / 1000.0
    found = parameters.split_noise(low, high)
    assert found == pytest.approx((white, flicker), rel=1e-9)


def test_noise_that_rises_with_frequency_fails():
    with pytest.raises(MeasureError):
        parameters.split_noise(1e-12, 2e-12)
    with pytest.raises(MeasureError):
        parameters.split_noise(0.0, 1e-12)


# MODEL CARD AND CODE

def test_model_card_carries_every_code_of_both_modes():
    ecg = {"gm": [1e-9 * (31 + code) for code in range(32)], "gout": [1e-12] * 32, "alpha": 0.004,
           "tau": 9e-6, "noise_white": 1e-12, "noise_flicker": 1e-10}
    eeg = {"gm": [0.5e-9 * (31 + code) for code in range(32)], "gout": [0.5e-12] * 32, "alpha": 0.003,
           "tau": 14e-6, "noise_white": 2e-12, "noise_flicker": 3e-10}
    card = parameters.model_card({"ecg": ecg, "eeg": eeg})
    assert card.startswith(".model transconductor_card transconductor_model")
    assert "gm_ecg31=6.200000e-08" in card
    assert "gm_ecg0=3.100000e-08" in card
    assert "gm_eeg31=3.100000e-08" in card
    assert "gm_eeg0=1.550000e-08" in card
    assert "alpha_ecg=4.000000e-03" in card
    assert "alpha_eeg=3.000000e-03" in card
    assert "tau_ecg=9.000000e-06" in card
    assert "tau_eeg=1.400000e-05" in card
    assert card.count("gout_ecg") == 32
    assert card.count("gout_eeg") == 32


def test_a_card_of_one_mode_refuses_the_other(tmp_path):
    block = {"gm": [1e-9] * 32, "gout": [1e-12] * 32, "alpha": 0.004, "tau": 9e-6, "noise_white": 1e-12,
             "noise_flicker": 1e-10}
    card = parameters.model_card({"ecg": block})
    assert "gm_ecg31=" in card and "gm_eeg" not in card
    assert parameters.card_modes(card) == ["ecg"]
    assert parameters.card_modes(parameters.model_card({"eeg": block})) == ["eeg"]
    path = tmp_path / "card.spice"
    path.write_text(card)
    runs.check_card(path, "ecg")
    with pytest.raises(MeasureError):
        runs.check_card(path, "eeg")
    with pytest.raises(MeasureError):
        parameters.model_card({})
    with pytest.raises(MeasureError):
        parameters.model_card({"ECG": block})


def test_mode_levels():
    assert parameters.mode_level("ecg", 1.8) == 0.0
    assert parameters.mode_level("eeg", 1.62) == 1.62
    with pytest.raises(MeasureError):
        parameters.mode_level("EEG ", 1.8)


def test_code_levels_are_lsb_first():
    assert parameters.code_levels(1, 1.8) == [1.8, 0, 0, 0, 0]
    assert parameters.code_levels(16, 1.8) == [0, 0, 0, 0, 1.8]


def test_nearest_code_in_both_orders():
    assert runs.nearest_code({14: (147.0, 0), 15: (151.0, 0)}) == 15
    assert runs.nearest_code({15: (151.0, 0), 14: (147.0, 0)}) == 15
    assert runs.nearest_code({3: (160.0, 0), 4: (145.0, 0)}) == 4
    with pytest.raises(MeasureError):
        runs.nearest_code({})


def test_nearest_code_to_the_eeg_cutoff():
    cutoffs = {12: (72.0, 0), 13: (74.0, 0), 14: (77.0, 0)}
    assert runs.nearest_code(cutoffs, runs.CUTOFFS["eeg"]) == 13
    assert runs.nearest_code(cutoffs, runs.CUTOFFS["ecg"]) == 14


def test_nominal_cutoff_follows_gm_over_c():
    block = {"gm": [74.6e-9] * 32}
    nodes = {"c1": 112e-12, "c1p": 0.0, "c1n": 0.0, "c2": 56e-12, "c2p": 0.0, "c2n": 0.0}
    expected = 74.6e-9 / (2 * math.pi * math.sqrt(112e-12 * 56e-12))
    assert parameters.nominal_cutoff(block, nodes, 13) == pytest.approx(expected)
    assert expected == pytest.approx(150, rel=0.01)
