"""In-band error of the filter output against an ideal Butterworth low-pass driven by the same input."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure.table import MeasureError, check_increasing, read_table
from measure.thd import resample

BUTTERWORTH_Q4 = (1 / (2 * math.cos(math.pi / 8)), 1 / (2 * math.cos(3 * math.pi / 8)))


def read_input(path, column):
    """Time and value of a two-column PWL file or of one column of a wrdata table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    if not lines:
        raise MeasureError(f"{path}: empty")
    try:
        float(lines[0][0])
    except ValueError:
        data = read_table(path, ["time", column])
        return data["time"], data[column]

    time, value = [], []
    for number, row in enumerate(lines, start=1):
        if len(row) != 2:
            raise MeasureError(f"{path}:{number}: {len(row)} fields where a PWL line has 2")
        try:
            moment, volts = float(row[0]), float(row[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{' '.join(row)}' is not a pair of numbers") from None
        if not (math.isfinite(moment) and math.isfinite(volts)):
            raise MeasureError(f"{path}:{number}: '{' '.join(row)}' is not finite")
        time.append(moment)
        value.append(volts)
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    return time, value


# FILTERS

def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series, for the small matrices here."""
    norm = float(np.abs(matrix).sum(axis=1).max())
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    term = np.eye(len(matrix))
    total = term.copy()
    for order in range(1, 20):
        term = term @ scaled / order
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


def ideal_lowpass(value, rate, cutoff):
    """Second-order Butterworth low-pass with unity DC gain, exact for an input linear between samples.

    The filter starts in the DC steady state of the first sample, as ngspice starts from the operating
    point with the source at its value at time zero.
    """
    omega = 2 * math.pi * cutoff
    step = 1 / rate

    # states y and y'/omega, first-order-hold discretisation
    augmented = np.zeros((4, 4))
    augmented[:2, :2] = np.array([[0.0, 1.0], [-1.0, -math.sqrt(2)]]) * omega * step
    augmented[1, 2] = omega * step
    augmented[2, 3] = 1.0
    exact = expm(augmented)
    (p11, p12), (p21, p22) = exact[:2, :2]
    g1, h1 = exact[0, 2], exact[1, 2]
    g2, h2 = exact[0, 3], exact[1, 3]

    samples = value.tolist()
    state1, state2 = samples[0], 0.0
    output = [state1]
    for before, after in zip(samples, samples[1:]):
        rise = after - before
        state1, state2 = (p11 * state1 + p12 * state2 + g1 * before + g2 * rise,
                          p21 * state1 + p22 * state2 + h1 * before + h2 * rise)
        output.append(state1)
    return np.array(output)


def biquad(value, numerator, denominator):
    """Transposed direct form II, started in the steady state of the first sample."""
    b0, b1, b2 = numerator
    a1, a2 = denominator
    samples = value.tolist()
    first = samples[0]
    settled = first * (b0 + b1 + b2) / (1 + a1 + a2)
    state2 = b2 * first - a2 * settled
    state1 = b1 * first - a1 * settled + state2
    output = []
    for sample in samples:
        result = b0 * sample + state1
        state1 = b1 * sample - a1 * result + state2
        state2 = b2 * sample - a2 * result
        output.append(result)
    return np.array(output)


def bilinear_section(kind, corner, quality, rate):
    warped = math.tan(math.pi * corner / rate)
    norm = 1 / (1 + warped / quality + warped ** 2)
    denominator = (2 * (warped ** 2 - 1) * norm, (1 - warped / quality + warped ** 2) * norm)
    if kind == "lowpass":
        gain = warped ** 2 * norm
        return (gain, 2 * gain, gain), denominator
    return (norm, -2 * norm, norm), denominator


def ecg_band(value, rate, low, high):
    """Second-order Butterworth high-pass at low, fourth-order Butterworth low-pass at high."""
    value = biquad(value, *bilinear_section("highpass", low, 1 / math.sqrt(2), rate))
    for quality in BUTTERWORTH_Q4:
        value = biquad(value, *bilinear_section("lowpass", high, quality, rate))
    return value


# ERROR

def ecg_error(input_time, input_value, output_time, output_value, rate=8000.0, cutoff=150.0,
              low=0.5, high=100.0, skip=2.0):
    """RMS in-band error in volts and the RMS of the ideal in-band output."""
    for time, value, what in ((input_time, input_value, "input"), (output_time, output_value, "output")):
        if len(time) != len(value) or len(time) < 2:
            raise MeasureError(f"the {what} needs two or more points of time and value")
        check_increasing(time, f"{what} time")
    if not 0 < low < high < cutoff:
        raise MeasureError(f"the band {low:g} to {high:g} Hz must lie below the {cutoff:g} Hz cutoff")
    if rate < 10 * cutoff:
        raise MeasureError(f"rate {rate:g} Hz is too low for a {cutoff:g} Hz filter, use {10 * cutoff:g} Hz or more")

    # COMMON GRID
    end = min(input_time[-1], output_time[-1])
    count = math.floor((end - input_time[0]) * rate + 1e-9) + 1
    grid = input_time[0] + np.arange(count) / rate
    covered = grid >= output_time[0]
    kept = grid[covered] >= skip
    shortest = 1 / low
    if np.count_nonzero(kept) < shortest * rate:
        raise MeasureError(f"the records overlap from {output_time[0]:g} to {end:g} s, which leaves less than "
                           f"{shortest:g} s after {skip:g} s")

    # BAND AND WINDOW
    ideal = ideal_lowpass(np.interp(grid, input_time, input_value), rate, cutoff)
    # The input is linear between its points by definition. The output is read with cubic interpolation,
    # because straight segments across the simulator's steps turn its out-of-band residue into in-band error.
    output = resample(output_time, output_value, grid[covered])
    difference = ecg_band(output - ideal[covered], rate, low, high)
    reference = ecg_band(ideal[covered], rate, low, high)
    error = math.sqrt(float(np.mean(difference[kept] ** 2)))
    signal = math.sqrt(float(np.mean(reference[kept] ** 2)))
    if signal == 0:
        raise MeasureError("the ideal output has nothing in the band")
    return error, signal


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="The output and the ideal output are compared on a uniform grid at --rate, after both go through "
               "the same band filter (a second-order Butterworth high-pass at --low and a fourth-order Butterworth "
               "low-pass at --high, 0.5 to 100 Hz unless set). No delay is taken out. The ideal filter is exact "
               "for an input that is linear between grid points, so --rate should be the rate of the PWL file.")
    parser.add_argument("input", help="filter input, a two-column PWL file or a wrdata table")
    parser.add_argument("output", help="wrdata table with the time scale and the differential output")
    parser.add_argument("--input-signal", default="vin", help="input column when the input is a wrdata table")
    parser.add_argument("--signal", default="vout", help="name of the output column")
    parser.add_argument("--rate", type=float, default=8000.0, help="uniform grid rate in Hz")
    parser.add_argument("--cutoff", type=float, default=150.0, help="cutoff of the ideal filter in Hz")
    parser.add_argument("--low", type=float, default=0.5, help="lower edge of the ECG band in Hz")
    parser.add_argument("--high", type=float, default=100.0, help="upper edge of the ECG band in Hz")
    parser.add_argument("--skip", type=float, default=2.0, help="leave out the record before this time (settling)")
    args = parser.parse_args(argv)
    try:
        input_time, input_value = read_input(args.input, args.input_signal)
        data = read_table(args.output, ["time", args.signal])
        error, signal = ecg_error(input_time, input_value, data["time"], data[args.signal], args.rate,
                                  args.cutoff, args.low, args.high, args.skip)
    except (MeasureError, UnicodeDecodeError) as error:
        print(f"ecg_error: {error}", file=sys.stderr)
        return 1
    print(f"ecg_error_pct = {100 * error / signal:.4g}")
    print(f"ecg_error_uv = {error * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
