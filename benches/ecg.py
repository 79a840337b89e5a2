#!/usr/bin/env python3
"""A 10 s ECG-like record through the model filter at the code nearest 150 Hz."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.ecg_error import ecg_error, read_input  # noqa: E402
from measure.table import MeasureError, read_table  # noqa: E402
from model.runs import characterise, environment, nearest_code, run_model, run_model_transient  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SECONDS = 10.0
RATE = 8000.0

# every parameter of the filesource is given, because its short form is refused
SOURCE = """\
arecord %v([diff]) record
.model record filesource (file="{record}" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
"""


def main():
    try:
        header, netlist, workdir, vdd = environment()
        record = workdir / "ecg.pwl"
        made = subprocess.run([sys.executable, str(ROOT / "model" / "ecg_record.py"), str(record),
                               "--seconds", str(SECONDS), "--rate", str(RATE)], capture_output=True, text=True)
        if made.returncode:
            raise MeasureError(f"ecg_record failed: {made.stderr.strip()}")
        _, nodes, card = characterise(header, netlist, vdd, workdir)
        cutoffs, _ = run_model(range(32), card, nodes, vdd, workdir, stem="model_code")
        code = nearest_code(cutoffs)
        table, seconds = run_model_transient(code, card, nodes, vdd, workdir, SOURCE.format(record=record),
                                             step=f"{1 / RATE:.6g}", stop=SECONDS, stem="ecg")
        input_time, input_value = read_input(record, "vin")
        data = read_table(table, ["time", "vout"])
        error, signal = ecg_error(input_time, input_value, data["time"], data["vout"], rate=RATE)
    except MeasureError as error:
        print(f"ecg: {error}", file=sys.stderr)
        return 1

    print(f"ecg_error_pct = {100 * error / signal:.4g}")
    print(f"ecg_error_uv = {error * 1e6:.4g}")
    print(f"ecg_signal_mv = {signal * 1e3:.4g}")
    print(f"code = {code}")
    print(f"fc_model_hz = {cutoffs[code][0]:.5g}")
    print(f"record_seconds = {SECONDS:g}")
    print(f"simulation_seconds = {seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
