#!/usr/bin/env python3
"""Datasheet plots of the code sweep, the ECG and EEG records and the output noise density.

Reads the run folders of make sweep, make ecg and the noise bench at the three
corners, and writes doc/code_sweep.png, doc/ecg.png and doc/noise.png. Usage:
    doc/model_plots.py build/sweep/spec/sweep build/ecg/spec/ecg build/noise/spec/noise doc
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.table import read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
WINDOW = (4.0, 6.0)  # s of the ECG record shown


def code_sweep(runs, output):
    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=100)
    for corner in CORNERS:
        color = None
        for mode in ("ecg", "eeg"):
            data = read_table(runs / corner / f"sweep_{mode}.txt", ["code", "fc_model_hz", "fc_transistors_hz"])
            line, = axes.plot(data["code"], data["fc_model_hz"], color=color,
                              linestyle="-" if mode == "ecg" else "--", label=f"{corner} {mode.upper()} model")
            color = line.get_color()
            axes.plot(data["code"], data["fc_transistors_hz"], "o" if mode == "ecg" else "s", markersize=3,
                      color=color, fillstyle="full" if mode == "ecg" else "none")
    for target in (150, 75):
        axes.axhline(target, color="grey", linewidth=0.6)
    axes.set_xlabel("code")
    axes.set_ylabel("cutoff (Hz)")
    axes.set_title("Cutoff against code in both modes, model (lines), lpf_core extracted (marks)")
    axes.title.set_fontsize(9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output / "code_sweep.png")


def records(run, output):
    figure, panels = plt.subplots(2, 1, figsize=(6, 5.4), dpi=100)
    for axes, (mode, title) in zip(panels, (("ecg", "ECG-like record, ECG mode"),
                                            ("eeg", "EEG-like record, EEG mode"))):
        data = read_table(run / "tt" / f"{mode}.txt", ["time", "vin", "vout"])
        shown = [index for index, moment in enumerate(data["time"]) if WINDOW[0] <= moment <= WINDOW[1]]
        time = [data["time"][index] for index in shown]
        axes.plot(time, [data["vin"][index] * 1e3 for index in shown], linewidth=0.4, color="lightgrey",
                  label="input")
        axes.plot(time, [data["vout"][index] * 1e3 for index in shown], linewidth=0.8, label="output")
        axes.set_xlabel("time (s)")
        axes.set_ylabel("differential (mV)")
        axes.set_title(f"{title}, through the model at tt", fontsize=9)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "ecg.png")


def noise(runs, output):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        data = read_table(runs / corner / "noise_density.txt", ["frequency", "onoise_spectrum"])
        axes.loglog(data["frequency"], [value * 1e6 for value in data["onoise_spectrum"]], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (uV/sqrt(Hz))")
    axes.set_title("Output noise density at the trimmed code, lpf_core extracted")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output / "noise.png")


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 1
    sweep_runs, ecg_run, noise_runs, output = (Path(argument) for argument in argv[1:])
    code_sweep(sweep_runs, output)
    records(ecg_run, output)
    noise(noise_runs, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
