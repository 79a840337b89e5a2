#!/usr/bin/env python3
"""Datasheet plots of the code sweep, the ECG record and the output noise density.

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
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        data = read_table(runs / corner / "sweep.txt", ["code", "fc_model_hz", "fc_transistors_hz"])
        line, = axes.plot(data["code"], data["fc_model_hz"], label=f"{corner} model")
        axes.plot(data["code"], data["fc_transistors_hz"], "o", markersize=3, color=line.get_color(),
                  label=f"{corner} lpf_core extracted")
    axes.axhline(150, color="grey", linewidth=0.6)
    axes.set_xlabel("code")
    axes.set_ylabel("cutoff (Hz)")
    axes.set_title("Cutoff against code, model and transistors")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "code_sweep.png")


def ecg(run, output):
    data = read_table(run / "tt" / "ecg.txt", ["time", "vin", "vout"])
    shown = [index for index, moment in enumerate(data["time"]) if WINDOW[0] <= moment <= WINDOW[1]]
    time = [data["time"][index] for index in shown]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(time, [data["vin"][index] * 1e3 for index in shown], linewidth=0.4, color="lightgrey", label="input")
    axes.plot(time, [data["vout"][index] * 1e3 for index in shown], linewidth=0.8, label="output")
    axes.set_xlabel("time (s)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title("ECG-like record through the model at tt")
    axes.grid(True, linewidth=0.3)
    axes.legend()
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
    ecg(ecg_run, output)
    noise(noise_runs, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
