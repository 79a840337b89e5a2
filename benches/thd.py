#!/usr/bin/env python3
"""THD of the model filter for a 600 mVpp differential 40 Hz input at one corner.

The model's parameters come from this run's own transistor sweeps, and the
filter sits at the code whose model cutoff lies nearest 150 Hz.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.table import MeasureError, read_table  # noqa: E402
from measure.thd import harmonics, thd_db  # noqa: E402
from model.runs import characterise, environment, nearest_code, run_model, run_model_transient  # noqa: E402

FUNDAMENTAL = 40.0
AMPLITUDE = 0.3        # V differential, 600 mVpp
SETTLE = 0.1           # s, many time constants of the 150 Hz filter
PERIODS = 8


def main():
    try:
        header, netlist, workdir, vdd = environment()
        blocks, nodes, card = characterise(header, netlist, vdd, workdir, modes=("ecg",))
        cutoffs, _ = run_model(range(32), card, nodes, vdd, workdir, stem="model_code")
        code = nearest_code(cutoffs)
        source = f"vdiff diff 0 sin(0 {AMPLITUDE} {FUNDAMENTAL})"
        table, _ = run_model_transient(code, card, nodes, vdd, workdir, source, step="20u",
                                       stop=SETTLE + PERIODS / FUNDAMENTAL, stem="thd")
        data = read_table(table, ["time", "vin", "vout"])
        output = harmonics(data["time"], data["vout"], FUNDAMENTAL, skip=SETTLE, periods=PERIODS)
        source_levels = harmonics(data["time"], data["vin"], FUNDAMENTAL, skip=SETTLE, periods=PERIODS)
    except MeasureError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1

    print(f"thd_db = {thd_db(output):.4g}")
    print(f"hd3_db = {20 * math.log10(output[2] / output[0]):.4g}")
    print(f"input_amplitude_v = {source_levels[0]:.4g}")
    print(f"output_amplitude_v = {output[0]:.4g}")
    print(f"code = {code}")
    print(f"fc_model_hz = {cutoffs[code][0]:.5g}")
    print(f"alpha_pct = {100 * blocks['ecg']['alpha']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
