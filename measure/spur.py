"""Amplitudes of a clock's spur and its harmonics in a transient signal."""

import cmath
import math

from measure.table import MeasureError, check_increasing


def window(times, values, start, stop):
    """The points of the signal from start to stop, with both ends interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a spur needs two or more points of time and value")
    check_increasing(times, "time")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"the signal holds {value}")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"the window {start:.6g} s to {stop:.6g} s lies outside the signal "
                           f"({times[0]:.6g} s to {times[-1]:.6g} s)")

    def at(moment):
        index = max(number for number, point in enumerate(times) if point <= moment)
        if index == len(times) - 1:
            return values[-1]
        share = (moment - times[index]) / (times[index + 1] - times[index])
        return values[index] + share * (values[index + 1] - values[index])

    inside = [(point, value) for point, value in zip(times, values) if start < point < stop]
    return [(start, at(start))] + inside + [(stop, at(stop))]


def spur_amplitudes(times, values, frequency, start, periods, harmonics=3):
    """Peak amplitude at frequency and each harmonic up to harmonics, over whole periods from start.

    The Fourier integral is taken exactly over the straight segments between
    the simulator's time points, so the short spikes at clock edges count in
    full however the steps fall. The window holds whole periods, so the tones
    need no window function.
    """
    if not frequency > 0:
        raise MeasureError(f"the clock frequency must be positive ({frequency})")
    if periods < 1 or harmonics < 1:
        raise MeasureError(f"{periods} periods and {harmonics} harmonics cannot be resolved")
    length = periods / frequency
    points = window(times, values, start, start + length)

    amplitudes = []
    for harmonic in range(1, harmonics + 1):
        omega = 2 * math.pi * frequency * harmonic
        total = 0j
        for (low, low_value), (high, high_value) in zip(points, points[1:]):
            if high <= low:
                continue
            slope = (high_value - low_value) / (high - low)
            turn_low = cmath.exp(-1j * omega * (low - start))
            turn_high = cmath.exp(-1j * omega * (high - start))
            total += (high_value * turn_high - low_value * turn_low) / (-1j * omega)
            total += slope * (turn_high - turn_low) / omega ** 2
        amplitudes.append(2 * abs(total) / length)
    return amplitudes
