#!/usr/bin/env python3
"""Cutoff and passband gain at all 32 codes in both modes, on the model and on lpf_core, with the time each takes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.table import MeasureError  # noqa: E402
from model.parameters import MODES  # noqa: E402
from model.runs import characterise, environment, run_model, run_transistors  # noqa: E402

CODES = range(32)


def sweep(mode, header, netlist, vdd, workdir, card, nodes):
    model, model_seconds = run_model(CODES, card, nodes, vdd, workdir, stem=f"model_{mode}_code", mode=mode)
    transistors, transistor_seconds = run_transistors(CODES, header, netlist, vdd, workdir,
                                                      stem=f"transistors_{mode}_code", mode=mode)
    return model, transistors, model_seconds, transistor_seconds


def report(mode, workdir, model, transistors, model_seconds, transistor_seconds):
    rows = ["code fc_model_hz fc_transistors_hz passband_model_db passband_transistors_db"]
    rows += [f"{code} {model[code][0]:.6g} {transistors[code][0]:.6g} {model[code][1]:.5g} {transistors[code][1]:.5g}"
             for code in CODES]
    (workdir / f"sweep_{mode}.txt").write_text("\n".join(rows) + "\n")

    suffix = "" if mode == "ecg" else "_eeg"
    errors = [100 * (model[code][0] / transistors[code][0] - 1) for code in CODES]
    print(f"fc_error{suffix}_pct_all_codes = {max(abs(error) for error in errors):.4g}")
    print(f"fc_model{suffix}_hz_code0 = {model[0][0]:.5g}")
    print(f"fc_model{suffix}_hz_code31 = {model[31][0]:.5g}")
    print(f"step{suffix}_pct_max = {max(100 * (model[code + 1][0] / model[code][0] - 1) for code in range(31)):.4g}")
    print(f"step{suffix}_pct_min = {min(100 * (model[code + 1][0] / model[code][0] - 1) for code in range(31)):.4g}")
    print(f"passband{suffix}_db_min = {min(model[code][1] for code in CODES):.4g}")
    print(f"passband{suffix}_db_max = {max(model[code][1] for code in CODES):.4g}")
    print(f"model{suffix}_seconds = {model_seconds:.4g}")
    print(f"transistor{suffix}_seconds = {transistor_seconds:.4g}")
    print(f"speed_ratio{suffix} = {transistor_seconds / model_seconds:.4g}")


def main():
    try:
        header, netlist, workdir, vdd = environment()
        _, nodes, card = characterise(header, netlist, vdd, workdir)
        results = {mode: sweep(mode, header, netlist, vdd, workdir, card, nodes) for mode in MODES}
    except MeasureError as error:
        print(f"code_sweep: {error}", file=sys.stderr)
        return 1

    for mode in MODES:
        report(mode, workdir, *results[mode])
    return 0


if __name__ == "__main__":
    sys.exit(main())
