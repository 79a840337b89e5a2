"""Synthetic ECG record for the filter input, as a two-column PWL file for the ngspice filesource."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# ECG MODEL
# Angle on the limit cycle (rad), amplitude and width (rad) of the P, Q, R, S and T events, from Table 1 of
# "A dynamical model for generating synthetic electrocardiogram signals" (IEEE Trans. Biomed. Eng. 50(3), 2003).
EVENTS = (
    (-math.pi / 3, 1.2, 0.25),
    (-math.pi / 12, -5.0, 0.1),
    (0.0, 30.0, 0.1),
    (math.pi / 12, -7.5, 0.1),
    (math.pi / 2, 0.75, 0.4),
)

# LEVELS AT THE FILTER INPUT
R_WAVE = 0.15  # V, R peak after the ECG amplifier
WANDER = ((0.03, 0.15, 0.4), (0.02, 0.27, 1.9))  # V, Hz, rad
MAINS = (0.02, 50.0, 0.7)
TONES = ((0.008, 1250.0, 0.3), (0.006, 1900.0, 2.2), (0.005, 2700.0, 4.0))
NOISE_RMS = 0.004
NOISE_BAND = (1000.0, 3000.0)
SEED = 2003
INPUT_LIMIT = 0.3  # V, half the 600 mVpp differential range
LOWEST_RATE = 2.5 * NOISE_BAND[1]


def ecg(time, bpm):
    """ECG of the dynamical model on a uniform time grid, in volts with the R peak at R_WAVE."""
    omega = 2 * math.pi * bpm / 60
    step = time[1] - time[0]

    # The x-y state starts on the unit limit cycle and stays there, so its angle is written in closed form
    # and only z is stepped (RK4 on the half-step grid). The record starts half a beat before the first R wave.
    half_steps = time[0] + np.arange(2 * len(time) - 1) * step / 2
    angle = -math.pi + omega * half_steps
    drive = np.zeros_like(half_steps)
    for centre, amplitude, width in EVENTS:
        offset = np.remainder(angle - centre + math.pi, 2 * math.pi) - math.pi
        drive -= amplitude * offset * np.exp(-offset ** 2 / (2 * width ** 2))

    # the model's baseline z0 is held at zero, and the wander is added later in volts
    drive = drive.tolist()
    level = 0.0
    z = [level]
    for index in range(len(time) - 1):
        now, middle, after = drive[2 * index], drive[2 * index + 1], drive[2 * index + 2]
        k1 = now - level
        k2 = middle - (level + step / 2 * k1)
        k3 = middle - (level + step / 2 * k2)
        k4 = after - (level + step * k3)
        level += step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        z.append(level)
    z = np.array(z)
    return z * (R_WAVE / z.max())


def sines(time, terms):
    total = np.zeros_like(time)
    for amplitude, frequency, phase in terms:
        total += amplitude * np.sin(2 * math.pi * frequency * time + phase)
    return total


def band_noise(count, rate, rng):
    spectrum = np.fft.rfft(rng.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / rate)
    spectrum[(frequency < NOISE_BAND[0]) | (frequency > NOISE_BAND[1])] = 0
    noise = np.fft.irfft(spectrum, count)
    return noise * (NOISE_RMS / np.sqrt(np.mean(noise ** 2)))


def record(seconds, rate, bpm):
    """Time, full differential input and its clean ECG part."""
    if seconds < 1:
        raise ValueError("the record must last one second or more")
    if rate < LOWEST_RATE:
        raise ValueError(f"rate {rate:g} Hz cannot carry the noise up to {NOISE_BAND[1]:g} Hz, use {LOWEST_RATE:g} Hz or more")
    if not 30 <= bpm <= 200:
        raise ValueError(f"heart rate {bpm:g} bpm lies outside 30 to 200 bpm")

    count = int(round(seconds * rate)) + 1
    time = np.arange(count) / rate
    clean = ecg(time, bpm)
    full = clean + sines(time, WANDER) + sines(time, (MAINS,)) + sines(time, TONES)
    full += band_noise(count, rate, np.random.default_rng(SEED))

    peak = np.abs(full).max()
    if peak > INPUT_LIMIT:
        raise ValueError(f"the record reaches {peak * 1e3:.1f} mV, beyond the {INPUT_LIMIT * 1e3:.0f} mV input range")
    return time, full, clean


def write_pwl(path, time, value):
    Path(path).write_text("".join(f"{moment:.9g} {volts:.7g}\n" for moment, volts in zip(time.tolist(), value.tolist())))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="ngspice 45 has no PWL file= option, so the record is read by an XSPICE filesource, whose\n"
               "model line must give every parameter. Keep the transient step at 1/rate or finer.\n\n"
               "  a1 %vd([inp inn]) ecg\n"
               "  .model ecg filesource (file=\"ecg.pwl\" amploffset=[0] amplscale=[1] timeoffset=0\n"
               "  + timescale=1 timerelative=false amplstep=false)")
    parser.add_argument("output", help="PWL file, one time and differential voltage a line")
    parser.add_argument("--seconds", type=float, default=10.0)
    parser.add_argument("--rate", type=float, default=8000.0, help=f"sample rate in Hz, {LOWEST_RATE:g} or more")
    parser.add_argument("--bpm", type=float, default=72.0, help="fixed heart rate")
    parser.add_argument("--clean", help="also write the ECG alone, without wander, mains or noise, to this PWL file")
    args = parser.parse_args(argv)
    try:
        time, full, clean = record(args.seconds, args.rate, args.bpm)
    except ValueError as error:
        print(f"ecg_record: {error}", file=sys.stderr)
        return 1
    write_pwl(args.output, time, full)
    if args.clean:
        write_pwl(args.clean, time, clean)
    return 0


if __name__ == "__main__":
    sys.exit(main())
