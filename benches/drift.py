#!/usr/bin/env python3
"""Cutoff drift after calibration: trim at the corner, hold the code, then move temperature and supply."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from calibrate import calibrate, cutoff, environment  # noqa: E402
from measure.table import MeasureError  # noqa: E402

TEMPERATURES = (0, 27, 70)
SUPPLIES = (1.62, 1.98)
TARGETS_HZ = {"ecg": 150.0, "eeg": 75.0}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cutoff drift after calibration.")
    parser.add_argument("--eeg", action="store_const", dest="mode", const="eeg", default="ecg",
                        help="calibrate and hold the code with eeg high (75 Hz)")
    args = parser.parse_args(argv)
    eeg = args.mode == "eeg"
    target = TARGETS_HZ[args.mode]

    try:
        common, workdir, vdd, library = environment()
        temperature = float(os.environ["SIGNOFF_TEMP"])
        _, _, _, code, _ = calibrate(common, workdir, vdd, library, args.mode)
        trimmed, _ = cutoff(common, workdir, vdd, code, eeg=eeg)
        points = {}
        for degrees in TEMPERATURES:
            points[f"fc_hz_{degrees}c"] = cutoff(common, workdir, vdd, code, f"cutoff_{degrees}c",
                                                 temperature=degrees, eeg=eeg)[0]
        for supply in SUPPLIES:
            label = f"{supply:.2f}".replace(".", "v")
            points[f"fc_hz_{label}"] = cutoff(common, workdir, vdd, code, f"cutoff_{label}", supply=supply,
                                              temperature=temperature, eeg=eeg)[0]
    except (KeyError, MeasureError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"fc_hz = {trimmed:.5g}")
    for name, value in points.items():
        print(f"{name} = {value:.5g}")
    worst = max(points.values(), key=lambda value: abs(value - target))
    print(f"drift_worst_hz = {worst:.5g}")
    print(f"drift_worst_pct = {100 * (worst / target - 1):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
