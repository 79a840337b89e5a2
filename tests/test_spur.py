import math

import pytest

from measure.spur import spur_amplitudes
from measure.table import MeasureError

CLOCK = 32768.0


def uneven_times(start, stop):
    """Time points that crowd after each clock edge, as a transient's do, 0.25 us apart elsewhere."""
    times = []
    moment = start
    while moment < stop:
        times.append(moment)
        phase = (moment * CLOCK) % 1
        moment += 5e-8 if phase < 0.02 else 2.5e-7
    return times


def tones(times, amplitudes, offset=0.3e-3):
    return [offset + sum(amplitude * math.sin(2 * math.pi * CLOCK * harmonic * moment + 0.4 * harmonic)
                         for harmonic, amplitude in enumerate(amplitudes, start=1))
            for moment in times]


# KNOWN TONES

def test_each_harmonic_is_read_apart():
    times = uneven_times(0.0, 40 / CLOCK)
    values = tones(times, [5e-6, 2e-6, 0.5e-6])
    found = spur_amplitudes(times, values, CLOCK, start=4 / CLOCK, periods=32)
    assert found == pytest.approx([5e-6, 2e-6, 0.5e-6], rel=0.01)


def test_order_of_harmonics_follows_the_signal():
    times = uneven_times(0.0, 40 / CLOCK)
    values = tones(times, [1e-6, 8e-6, 3e-6])
    found = spur_amplitudes(times, values, CLOCK, start=4 / CLOCK, periods=32)
    assert found == pytest.approx([1e-6, 8e-6, 3e-6], rel=0.01)


def test_slow_drift_stays_out_of_the_clock_bins():
    times = uneven_times(0.0, 40 / CLOCK)
    values = [2e-3 * math.sin(2 * math.pi * 150 * moment) for moment in times]
    found = spur_amplitudes(times, values, CLOCK, start=4 / CLOCK, periods=32)
    assert max(found) < 0.05 * 2e-3


# BAD INPUT

def test_window_past_the_signal_fails():
    times = uneven_times(0.0, 20 / CLOCK)
    with pytest.raises(MeasureError, match="outside"):
        spur_amplitudes(times, tones(times, [1e-6]), CLOCK, start=4 / CLOCK, periods=32)


def test_nan_in_the_signal_fails():
    times = uneven_times(0.0, 40 / CLOCK)
    values = tones(times, [1e-6])
    values[100] = float("nan")
    with pytest.raises(MeasureError, match="nan"):
        spur_amplitudes(times, values, CLOCK, start=4 / CLOCK, periods=32)


def test_times_out_of_order_fail():
    times = uneven_times(0.0, 40 / CLOCK)
    times[50], times[51] = times[51], times[50]
    with pytest.raises(MeasureError, match="does not increase"):
        spur_amplitudes(times, tones(times, [1e-6]), CLOCK, start=4 / CLOCK, periods=32)


def test_short_spikes_count_in_full():
    period = 1 / CLOCK
    height, half_width = 1e-3, 20e-9
    times, values = [0.0], [0.0]
    for edge in range(1, 40):
        centre = edge * period
        times += [centre - half_width, centre, centre + half_width, centre + 0.5 * period]
        values += [0.0, height, 0.0, 0.0]
    found = spur_amplitudes(times, values, CLOCK, start=4.25 * period, periods=32)
    expected = 2 * height * half_width / period
    assert found == pytest.approx([expected] * 3, rel=0.01)
