#!/usr/bin/env python3
"""The Verilog-A model of the filter against lpf_core at one corner, in one mode.

The transconductor's Gm and gout at all 32 codes, its alpha and its noise
come from transistor runs in the mode (ECG, or EEG with --eeg) of the
netlist that signoff gives, and so do the node capacitances. The model
filter and lpf_core then run the same AC bench at codes 0, 13 and 31, and
fc_error_pct is the worst disagreement of their cutoffs.
"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.netlist_kind import cell_kind  # noqa: E402
from measure.table import MeasureError  # noqa: E402
from model import parameters  # noqa: E402
from model.runs import (CUTOFFS, characterise, environment, nearest_code, run_model,  # noqa: E402
                        run_model_noise, run_transistors)

COMPARED_CODES = (0, 13, 31)


def compare(mode, header, netlist, vdd, workdir, card, nodes):
    """Cutoffs of model and transistors at the compared codes, and the model's noise at the code nearest the target."""
    model, _ = run_model(COMPARED_CODES, card, nodes, vdd, workdir, stem=f"model_{mode}", mode=mode)
    every_code, _ = run_model(range(32), card, nodes, vdd, workdir, stem=f"model_{mode}_code", mode=mode)
    noise_code = nearest_code(every_code, CUTOFFS[mode])
    noise = run_model_noise(noise_code, card, nodes, vdd, workdir, stem=f"model_noise_{mode}", mode=mode)
    transistors, _ = run_transistors(COMPARED_CODES, header, netlist, vdd, workdir, stem=f"transistors_{mode}",
                                     mode=mode)
    return model, transistors, noise_code, noise


def report(block, model, transistors, noise_code, noise):
    errors = {code: 100 * (model[code][0] / transistors[code][0] - 1) for code in COMPARED_CODES}
    for code in COMPARED_CODES:
        print(f"fc_transistors_hz_code{code} = {transistors[code][0]:.5g}")
        print(f"fc_model_hz_code{code} = {model[code][0]:.5g}")
        print(f"fc_error_pct_code{code} = {errors[code]:.4g}")
    print(f"fc_error_pct = {max(abs(error) for error in errors.values()):.4g}")
    print(f"gm_ns_code13 = {block['gm'][13] * 1e9:.5g}")
    print(f"gm_gout_db_min = {min(20 * math.log10(g / o) for g, o in zip(block['gm'], block['gout'])):.4g}")
    print(f"alpha_pct = {100 * block['alpha']:.4g}")
    print(f"tau_us = {block['tau'] * 1e6:.4g}")
    print(f"noise_white_nv = {math.sqrt(block['noise_white']) * 1e9:.4g}")
    print(f"noise_flicker_1hz_nv = {math.sqrt(block['noise_flicker']) * 1e9:.4g}")
    print(f"vn_uv_model = {noise * 1e6:.4g}")
    print(f"noise_code_model = {noise_code}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--eeg", action="store_true", help="compare in EEG mode, around 75 Hz")
    mode = "eeg" if parser.parse_args(argv).eeg else "ecg"
    try:
        header, netlist, workdir, vdd = environment()
        kind = cell_kind(Path(netlist).read_text(errors="replace"), "lpf_core")
        blocks, nodes, card = characterise(header, netlist, vdd, workdir, modes=(mode,))
        results = compare(mode, header, netlist, vdd, workdir, card, nodes)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    report(blocks[mode], *results)
    print(f"c1_pf = {parameters.effective_differential(nodes, '1') * 1e12:.5g}")
    print(f"c2_pf = {parameters.effective_differential(nodes, '2') * 1e12:.5g}")
    print(f"lpf_core_extracted = {1 if kind == 'extracted' else 0}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
