#!/usr/bin/env python3
"""Cutoff and passband gain at all 32 codes, on the model and on lpf_core, with the time each takes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.table import MeasureError  # noqa: E402
from model.runs import characterise, environment, run_model, run_transistors  # noqa: E402

CODES = range(32)


def main():
    try:
        header, netlist, workdir, vdd = environment()
        _, nodes, card = characterise(header, netlist, vdd, workdir)
        model, model_seconds = run_model(CODES, card, nodes, vdd, workdir, stem="model_code")
        transistors, transistor_seconds = run_transistors(CODES, header, netlist, vdd, workdir, stem="transistors_code")
    except MeasureError as error:
        print(f"code_sweep: {error}", file=sys.stderr)
        return 1

    rows = ["code fc_model_hz fc_transistors_hz passband_model_db passband_transistors_db"]
    rows += [f"{code} {model[code][0]:.6g} {transistors[code][0]:.6g} {model[code][1]:.5g} {transistors[code][1]:.5g}"
             for code in CODES]
    (workdir / "sweep.txt").write_text("\n".join(rows) + "\n")

    errors = [100 * (model[code][0] / transistors[code][0] - 1) for code in CODES]
    print(f"fc_error_pct_all_codes = {max(abs(error) for error in errors):.4g}")
    print(f"fc_model_hz_code0 = {model[0][0]:.5g}")
    print(f"fc_model_hz_code31 = {model[31][0]:.5g}")
    print(f"step_pct_max = {max(100 * (model[code + 1][0] / model[code][0] - 1) for code in range(31)):.4g}")
    print(f"step_pct_min = {min(100 * (model[code + 1][0] / model[code][0] - 1) for code in range(31)):.4g}")
    print(f"passband_db_min = {min(model[code][1] for code in CODES):.4g}")
    print(f"passband_db_max = {max(model[code][1] for code in CODES):.4g}")
    print(f"model_seconds = {model_seconds:.4g}")
    print(f"transistor_seconds = {transistor_seconds:.4g}")
    print(f"speed_ratio = {transistor_seconds / model_seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
