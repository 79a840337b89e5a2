#!/usr/bin/env python3
"""10 s records through the model filter: ECG-like at the code nearest 150 Hz, EEG-like in EEG mode nearest 75 Hz."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.ecg_error import ecg_error, read_input  # noqa: E402
from measure.table import MeasureError, read_table  # noqa: E402
from model.runs import CUTOFFS, characterise, environment, nearest_code, run_model, run_model_transient  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SECONDS = 10.0
RATE = 8000.0

# every parameter of the filesource is given, because its short form is refused
SOURCE = """\
arecord %v([diff]) record
.model record filesource (file="{record}" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
"""


# RECORDS
# An EEG channel's band ends at beta (30 Hz), so its in-band error is taken up to 40 Hz.
RECORDS = {
    "ecg": ("ecg_record.py", 0.5, 100.0),
    "eeg": ("eeg_record.py", 0.5, 40.0),
}


def through_model(mode, header, netlist, vdd, workdir, nodes, card):
    script, low, high = RECORDS[mode]
    record = workdir / f"{mode}.pwl"
    made = subprocess.run([sys.executable, str(ROOT / "model" / script), str(record),
                           "--seconds", str(SECONDS), "--rate", str(RATE)], capture_output=True, text=True)
    if made.returncode:
        raise MeasureError(f"{script} failed: {made.stderr.strip()}")
    cutoffs, _ = run_model(range(32), card, nodes, vdd, workdir, stem=f"model_{mode}_code", mode=mode)
    code = nearest_code(cutoffs, CUTOFFS[mode])
    table, seconds = run_model_transient(code, card, nodes, vdd, workdir, SOURCE.format(record=record),
                                         step=f"{1 / RATE:.6g}", stop=SECONDS, stem=mode, mode=mode)
    input_time, input_value = read_input(record, "vin")
    data = read_table(table, ["time", "vout"])
    error, signal = ecg_error(input_time, input_value, data["time"], data["vout"], rate=RATE, cutoff=CUTOFFS[mode],
                              low=low, high=high)
    return error, signal, code, cutoffs[code][0], seconds


def main():
    try:
        header, netlist, workdir, vdd = environment()
        _, nodes, card = characterise(header, netlist, vdd, workdir)
        results = {mode: through_model(mode, header, netlist, vdd, workdir, nodes, card) for mode in RECORDS}
    except MeasureError as error:
        print(f"ecg: {error}", file=sys.stderr)
        return 1

    for mode, (error, signal, code, cutoff, seconds) in results.items():
        print(f"{mode}_error_pct = {100 * error / signal:.4g}")
        print(f"{mode}_error_uv = {error * 1e6:.4g}")
        print(f"{mode}_signal_mv = {signal * 1e3:.4g}")
        print(f"{mode}_code = {code}")
        print(f"{mode}_fc_model_hz = {cutoff:.5g}")
        print(f"{mode}_simulation_seconds = {seconds:.4g}")
    print(f"record_seconds = {SECONDS:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
