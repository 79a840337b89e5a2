"""Decks that run the model filter and lpf_core on the same AC bench."""

import os
import time
from pathlib import Path

from measure.cutoff import cutoff_hz
from measure.ngspice import run_deck
from measure.results import read_results
from measure.table import MeasureError, read_table
from model import parameters

ROOT = Path(__file__).resolve().parent.parent

BENCH = """\
* SUPPLY, MODE AND CODE
vdd vdd 0 {vdd}
vvcm vcm 0 0.6
veeg eeg 0 {eeg_level}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0

* INPUT FROM THE AMPLIFIER
vinp sourcep 0 dc 0.6 ac 0.5
vinn sourcen 0 dc 0.6 ac -0.5
rinp sourcep inp 10k
rinn sourcen inn 10k

* ADC LOAD
cloadp outp 0 2p
cloadn outn 0 2p
"""

# the differential input of a transient, around the 0.6 V common mode
TRANSIENT_INPUT = """\
vcm_in icm 0 0.6
{source}
einp sourcep icm diff 0 0.5
einn sourcen icm diff 0 -0.5
rinp sourcep inp 10k
rinn sourcen inn 10k
"""

TRANSISTORS = """lpf_core AC response at the compared codes
.include {header}
.include {netlist}
.include {root}/spice/filter.spice

ibias ibias 0 100n
xbias ibias pbias vdd 0 bias
xfilter inp inn outp outn vcm pbias eeg code0 code1 code2 code3 code4 vdd 0 filter
{bench}
.control
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end
"""

MODEL = """model filter AC response
.control
pre_osdi {library}
.endc
.include {card}
.include {root}/model/lpf_model.spice

xfilter inp inn outp outn vcm eeg code0 code1 code2 code3 code4 lpf_model {capacitances}
{bench}
.control
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end
"""


MODEL_TRANSIENT = """model filter transient
.control
pre_osdi {library}
.endc
.include {card}
.include {root}/model/lpf_model.spice

vdd vdd 0 {vdd}
vvcm vcm 0 0.6
veeg eeg 0 {eeg_level}
{codes}
{input}
cloadp outp 0 2p
cloadn outn 0 2p
xfilter inp inn outp outn vcm eeg code0 code1 code2 code3 code4 lpf_model {capacitances}
{models}
.control
tran {step} {stop}
set wr_singlescale
set wr_vecnames
let vin = v(diff)
let vout = v(outp) - v(outn)
wrdata {table} vin vout
.endc
.end
"""


def ac_steps(codes, vdd, workdir, stem):
    steps = []
    for code in codes:
        steps += [parameters.alter_code(code, vdd), "ac dec 40 1 10k",
                  "let gain_db = db(v(outp) - v(outn))",
                  f"wrdata {workdir / f'{stem}{code}.txt'} gain_db"]
    return "\n".join(steps)


def cutoffs(workdir, stem, codes):
    found = {}
    for code in codes:
        data = read_table(workdir / f"{stem}{code}.txt", ["frequency", "gain_db"])
        found[code] = (cutoff_hz(data["frequency"], data["gain_db"]), data["gain_db"][0])
    return found


def write_card(blocks, nodes, workdir):
    card = workdir / "transconductor_card.spice"
    card.write_text("* transconductor model card from this run's transistor sweeps in both modes\n"
                    + parameters.model_card(blocks)
                    + f"* node capacitances: {parameters.capacitance_parameters(nodes)}\n")
    return card


def bench(vdd, mode):
    return BENCH.format(vdd=vdd, eeg_level=parameters.mode_level(mode, vdd))


def check_card(card, mode):
    """A model run in a mode that the card was not measured in would use the model's defaults."""
    if mode not in parameters.card_modes(Path(card).read_text()):
        raise MeasureError(f"{card} carries no {mode} parameters")


def run_model(codes, card, nodes, vdd, workdir, stem="model", mode="ecg"):
    check_card(card, mode)
    started = time.monotonic()
    run_deck(MODEL.format(library=parameters.osdi_library(), card=card, root=ROOT,
                          capacitances=parameters.capacitance_parameters(nodes), bench=bench(vdd, mode),
                          steps=ac_steps(codes, vdd, workdir, stem)), stem, workdir)
    return cutoffs(workdir, stem, codes), time.monotonic() - started


def run_transistors(codes, header, netlist, vdd, workdir, stem="transistors", mode="ecg"):
    started = time.monotonic()
    run_deck(TRANSISTORS.format(header=header, netlist=netlist, root=ROOT, bench=bench(vdd, mode),
                                steps=ac_steps(codes, vdd, workdir, stem)), stem, workdir)
    return cutoffs(workdir, stem, codes), time.monotonic() - started


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set; run under signoff") from None


def characterise(header, netlist, vdd, workdir, modes=parameters.MODES):
    """The transconductor in the given modes and the node capacitances, and the model card made from them."""
    blocks = {mode: parameters.transconductor(header, netlist, vdd, workdir, mode) for mode in modes}
    nodes = parameters.node_capacitances(header, netlist, workdir)
    return blocks, nodes, write_card(blocks, nodes, workdir)


def run_model_transient(code, card, nodes, vdd, workdir, source, step, stop, models="", stem="transient", mode="ecg"):
    """The model filter at one code with a differential source on node diff; vin and vout go to STEM.txt."""
    check_card(card, mode)
    table = workdir / f"{stem}.txt"
    codes = "\n".join(f"vcode{bit} code{bit} 0 {level}" for bit, level in enumerate(parameters.code_levels(code, vdd)))
    started = time.monotonic()
    run_deck(MODEL_TRANSIENT.format(library=parameters.osdi_library(), card=card, root=ROOT, vdd=vdd, codes=codes,
                                    eeg_level=parameters.mode_level(mode, vdd),
                                    input=TRANSIENT_INPUT.format(source=source), models=models,
                                    capacitances=parameters.capacitance_parameters(nodes), step=step, stop=stop,
                                    table=table), stem, workdir)
    return table, time.monotonic() - started


CUTOFFS = {"ecg": 150.0, "eeg": 75.0}


def nearest_code(cutoffs_by_code, target=150.0):
    """The code whose cutoff lies nearest the target, as the calibration would leave it."""
    if not cutoffs_by_code:
        raise MeasureError("no cutoff to choose from")
    return min(cutoffs_by_code, key=lambda code: (abs(cutoffs_by_code[code][0] - target), code))


def run_model_noise(code, card, nodes, vdd, workdir, stem="model_noise", mode="ecg"):
    """Integrated output noise of the model filter from 0.5 Hz to 1 kHz, in volts."""
    check_card(card, mode)
    steps = "\n".join([parameters.alter_code(code, vdd), "noise v(outp, outn) vinp dec 20 0.5 1k 1",
                        "print onoise_total"])
    text = run_deck(MODEL.format(library=parameters.osdi_library(), card=card, root=ROOT,
                                 capacitances=parameters.capacitance_parameters(nodes), bench=bench(vdd, mode),
                                 steps=steps), stem, workdir)
    return read_results(text, ["onoise_total"])["onoise_total"]

