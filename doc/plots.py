#!/usr/bin/env python3
"""Datasheet plots from the run folders of the calibrate benches in both modes (every analog cell extracted).

Writes doc/response.png and doc/calibration.png. Usage:
    doc/plots.py build/corners/spec/calibrate build/corners/spec/calibrate_eeg doc
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.table import read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def response(runs, output):
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    for corner in CORNERS:
        color = None
        for mode, style in (("ecg", "-"), ("eeg", "--")):
            data = read_table(runs[mode] / corner / "cutoff.txt", ["frequency", "gain_db"])
            line, = axes.semilogx(data["frequency"], data["gain_db"], style, color=color,
                                  label=f"{corner} {mode.upper()}")
            color = line.get_color()
    axes.axhline(-3.01, color="grey", linewidth=0.6)
    for cutoff in (75, 150):
        axes.axvline(cutoff, color="grey", linewidth=0.6)
    axes.set_xlim(1, 10e3)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Response at the trimmed code in both modes, every analog cell extracted", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output / "response.png")


def calibration(runs, output):
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for mode in ("ecg", "eeg"):
        data = read_table(runs[mode] / "tt" / "calibration.txt", ["time", "decision", "rep_cm"])
        time_ms = [value * 1e3 for value in data["time"]]
        axes[0].plot(time_ms, data["decision"], linewidth=0.8, label=mode.upper())
        axes[1].plot(time_ms, data["rep_cm"], linewidth=0.8, label=mode.upper())
    axes[0].axhline(0, color="grey", linewidth=0.6)
    axes[0].set_ylabel("C_rep voltage (V)")
    axes[0].set_title("Calibration at tt in both modes, every analog cell extracted", fontsize=9)
    axes[1].set_ylabel("replica common mode (V)")
    axes[1].set_xlabel("time (ms)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "calibration.png")


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 1
    runs = {"ecg": Path(argv[1]), "eeg": Path(argv[2])}
    output = Path(argv[3])
    response(runs, output)
    calibration(runs, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
