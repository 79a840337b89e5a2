"""Synthetic EEG record for the filter input in EEG mode, as a two-column PWL file for the ngspice filesource."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# RHYTHMS AT THE FILTER INPUT
# Band-limited noise in each classic band, in V rms after the EEG amplifier. The alpha rhythm waxes and
# wanes with a slow envelope, as it does with the eyes closed.
RHYTHMS = {
    "theta": (4.0, 8.0, 0.012),
    "alpha": (8.0, 12.0, 0.025),
    "beta": (13.0, 30.0, 0.008),
}
ALPHA_ENVELOPE = (0.5, 0.2)  # depth, Hz

# INTERFERENCE
DRIFT = ((0.04, 0.05, 1.1), (0.025, 0.13, 2.6))  # V, Hz, rad: electrode half-cell drift
MAINS = (0.02, 50.0, 0.7)
NOISE_RMS = 0.004
NOISE_BAND = (1000.0, 3000.0)
SEED = 1929
INPUT_LIMIT = 0.3  # V, half the 600 mVpp differential range
LOWEST_RATE = 2.5 * NOISE_BAND[1]


def band_noise(count, rate, band, rms, rng):
    """Gaussian noise with its spectrum cut to BAND (Hz), scaled to RMS volts."""
    spectrum = np.fft.rfft(rng.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / rate)
    spectrum[(frequency < band[0]) | (frequency > band[1])] = 0
    noise = np.fft.irfft(spectrum, count)
    return noise * (rms / np.sqrt(np.mean(noise ** 2)))


def sines(time, terms):
    total = np.zeros_like(time)
    for amplitude, frequency, phase in terms:
        total += amplitude * np.sin(2 * math.pi * frequency * time + phase)
    return total


def record(seconds, rate):
    """Time, full differential input and its clean EEG part."""
    if seconds < 1:
        raise ValueError("the record must last one second or more")
    if rate < LOWEST_RATE:
        raise ValueError(f"rate {rate:g} Hz cannot carry the noise up to {NOISE_BAND[1]:g} Hz, use {LOWEST_RATE:g} Hz or more")

    count = int(round(seconds * rate)) + 1
    time = np.arange(count) / rate
    rng = np.random.default_rng(SEED)
    clean = np.zeros(count)
    for name, (low, high, rms) in RHYTHMS.items():
        rhythm = band_noise(count, rate, (low, high), rms, rng)
        if name == "alpha":
            depth, frequency = ALPHA_ENVELOPE
            rhythm *= 1 + depth * np.sin(2 * math.pi * frequency * time)
        clean += rhythm
    full = clean + sines(time, DRIFT) + sines(time, (MAINS,))
    full += band_noise(count, rate, NOISE_BAND, NOISE_RMS, rng)

    peak = np.abs(full).max()
    if peak > INPUT_LIMIT:
        raise ValueError(f"the record reaches {peak * 1e3:.1f} mV, beyond the {INPUT_LIMIT * 1e3:.0f} mV input range")
    return time, full, clean


def write_pwl(path, time, value):
    Path(path).write_text("".join(f"{moment:.9g} {volts:.7g}\n" for moment, volts in zip(time.tolist(), value.tolist())))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PWL file, one time and differential voltage a line")
    parser.add_argument("--seconds", type=float, default=10.0)
    parser.add_argument("--rate", type=float, default=8000.0, help=f"sample rate in Hz, {LOWEST_RATE:g} or more")
    parser.add_argument("--clean", help="also write the rhythms alone, without drift, mains or noise, to this PWL file")
    args = parser.parse_args(argv)
    try:
        time, full, clean = record(args.seconds, args.rate)
    except ValueError as error:
        print(f"eeg_record: {error}", file=sys.stderr)
        return 1
    write_pwl(args.output, time, full)
    if args.clean:
        write_pwl(args.clean, time, clean)
    return 0


if __name__ == "__main__":
    sys.exit(main())
