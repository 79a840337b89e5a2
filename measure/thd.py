"""Total harmonic distortion of a transient output driven by a sine of known frequency."""

import argparse
import math
import sys

import numpy as np

from measure.table import MeasureError, check_increasing, read_table

POINTS_PER_PERIOD = 256
MINIMUM_PERIODS = 2


def resample(time, value, moments):
    """Four-point Lagrange (cubic) interpolation of a non-uniform record at the given moments.

    At the coarsest step allowed below, a pure sine read this way shows a floor near -130 dB,
    against about -80 dB with straight segments between the time points.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 4:
        raise MeasureError("interpolation needs four or more points")
    first = np.clip(np.searchsorted(time, moments, side="right") - 2, 0, len(time) - 4)
    nodes = [time[first + offset] for offset in range(4)]
    result = np.zeros(len(moments))
    for own in range(4):
        weight = np.ones(len(moments))
        for other in range(4):
            if other != own:
                weight *= (moments - nodes[other]) / (nodes[own] - nodes[other])
        result += weight * value[first + own]
    return result


def harmonics(time, value, fundamental, count=9, skip=0.0, periods=None):
    """Amplitudes of harmonics 1 to count over whole periods at the end of the record."""
    if len(time) != len(value) or len(time) < 4:
        raise MeasureError("THD needs four or more points of time and value")
    check_increasing(time, "time")
    if fundamental <= 0:
        raise MeasureError("the fundamental must be positive")
    if not 2 <= count <= POINTS_PER_PERIOD // 4:
        raise MeasureError(f"harmonics run from 2 to {POINTS_PER_PERIOD // 4}, not {count}")

    # WINDOW
    period = 1 / fundamental
    begin = max(time[0], skip)
    available = math.floor((time[-1] - begin) * fundamental + 1e-9)
    if periods is None:
        periods = available
        if periods < MINIMUM_PERIODS:
            raise MeasureError(f"the record after {begin:g} s holds {available} whole periods of {fundamental:g} Hz, "
                               f"{MINIMUM_PERIODS} or more needed")
    elif periods < 1 or periods > available:
        raise MeasureError(f"the record after {begin:g} s holds {available} whole periods of {fundamental:g} Hz, "
                           f"{periods} asked")
    start = time[-1] - periods * period

    # STEP CHECK
    time = np.asarray(time, dtype=float)
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    largest = float(np.diff(time[first:]).max())
    finest = period / (4 * count)
    if largest > finest:
        raise MeasureError(f"time steps up to {largest:.3g} s are too coarse for harmonic {count} of "
                           f"{fundamental:g} Hz, {finest:.3g} s or less needed")

    # SPECTRUM
    samples = POINTS_PER_PERIOD * periods
    moments = start + np.arange(samples) * (period * periods / samples)
    uniform = resample(time, value, moments)
    spectrum = np.fft.rfft(uniform) * 2 / samples
    amplitudes = [float(abs(spectrum[order * periods])) for order in range(1, count + 1)]
    variance = float(np.var(uniform))
    share = amplitudes[0] ** 2 / 2 / variance if variance > 0 else 0.0
    if share < 0.5:
        raise MeasureError(f"no fundamental at {fundamental:g} Hz, which carries {100 * share:.3g} % of the signal power")
    return amplitudes


def thd_db(amplitudes):
    distortion = math.sqrt(sum(level ** 2 for level in amplitudes[1:]))
    if distortion == 0:
        raise MeasureError("every harmonic is exactly zero")
    return 20 * math.log10(distortion / amplitudes[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table with the time scale and the differential output")
    parser.add_argument("--signal", default="vout", help="name of the output column")
    parser.add_argument("--fundamental", type=float, required=True, help="input frequency in Hz")
    parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic counted")
    parser.add_argument("--skip", type=float, default=0.0, help="leave out the record before this time (settling)")
    parser.add_argument("--periods", type=int, help="periods at the end of the record (default every whole one after --skip)")
    parser.add_argument("--name", default="thd_db", help="figure name to print")
    args = parser.parse_args(argv)
    try:
        data = read_table(args.table, ["time", args.signal])
        amplitudes = harmonics(data["time"], data[args.signal], args.fundamental, args.harmonics,
                               args.skip, args.periods)
        value = thd_db(amplitudes)
    except (MeasureError, UnicodeDecodeError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {value:.2f}")
    print(f"fundamental_v = {amplitudes[0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
