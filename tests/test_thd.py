import math

import numpy as np
import pytest

from measure import thd
from measure.table import MeasureError

FUNDAMENTAL = 40.0
AMPLITUDE = 0.3


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def tone(time, harmonics, offset=0.0):
    """Fundamental at AMPLITUDE plus (order, share of the fundamental, phase) terms."""
    time = np.asarray(time)
    value = offset + AMPLITUDE * np.sin(2 * math.pi * FUNDAMENTAL * time + 0.3)
    for order, share, phase in harmonics:
        value += share * AMPLITUDE * np.sin(2 * math.pi * order * FUNDAMENTAL * time + phase)
    return value


def uniform_time(seconds, step=50e-6):
    return np.arange(int(round(seconds / step)) + 1) * step


def uneven_time(seconds, seed=7):
    # steps between 0.1 and 0.6 ms, as ngspice takes them around a 40 Hz sine
    steps = np.random.default_rng(seed).uniform(0.1e-3, 0.6e-3, int(seconds / 0.1e-3))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= seconds]


# KNOWN ANSWERS

def test_one_percent_third_is_minus_40_db():
    time = uniform_time(0.3)
    amplitudes = thd.harmonics(time.tolist(), tone(time, [(3, 0.01, 1.0)]).tolist(), FUNDAMENTAL, skip=0.05)
    assert thd.thd_db(amplitudes) == pytest.approx(-40.0, abs=0.1)


def test_second_and_third_add_in_power():
    time = uniform_time(0.3)
    value = tone(time, [(2, 0.005, 0.2), (3, 0.002, 2.0)], offset=0.01)
    amplitudes = thd.harmonics(time.tolist(), value.tolist(), FUNDAMENTAL, skip=0.05)
    assert amplitudes[1] == pytest.approx(0.005 * AMPLITUDE, rel=1e-3)
    assert amplitudes[2] == pytest.approx(0.002 * AMPLITUDE, rel=1e-3)
    assert thd.thd_db(amplitudes) == pytest.approx(20 * math.log10(math.hypot(0.005, 0.002)), abs=0.05)


def test_uneven_time_grid():
    time = uneven_time(0.5)
    value = tone(time, [(3, 0.01, 1.0), (5, 0.003, 0.5)])
    amplitudes = thd.harmonics(time.tolist(), value.tolist(), FUNDAMENTAL, skip=0.1)
    assert thd.thd_db(amplitudes) == pytest.approx(20 * math.log10(math.hypot(0.01, 0.003)), abs=0.1)


def test_amplitude_and_order_are_not_off_by_two():
    time = uniform_time(0.3)
    amplitudes = thd.harmonics(time.tolist(), tone(time, [(2, 0.02, 0.0)]).tolist(), FUNDAMENTAL, skip=0.05)
    assert amplitudes[0] == pytest.approx(AMPLITUDE, rel=1e-4)
    assert amplitudes[1] == pytest.approx(0.02 * AMPLITUDE, rel=1e-3)
    assert amplitudes[3] < 1e-6


def test_wrong_fundamental_fails():
    time = uniform_time(0.3)
    value = tone(time, []).tolist()
    with pytest.raises(MeasureError, match="no fundamental"):
        thd.harmonics(time.tolist(), value, 2 * FUNDAMENTAL, skip=0.05)
    with pytest.raises(MeasureError, match="no fundamental"):
        thd.harmonics(time.tolist(), value, FUNDAMENTAL / 2, skip=0.05)


def test_settling_before_skip_is_left_out():
    time = uniform_time(0.3)
    value = tone(time, [(3, 0.01, 1.0)])
    value[time < 0.05] += 0.2 * np.exp(-time[time < 0.05] / 0.005)
    amplitudes = thd.harmonics(time.tolist(), value.tolist(), FUNDAMENTAL, skip=0.05)
    assert thd.thd_db(amplitudes) == pytest.approx(-40.0, abs=0.1)


# FAILURES

def test_record_shorter_than_the_periods_fails():
    time = uniform_time(0.1)
    value = tone(time, []).tolist()
    with pytest.raises(MeasureError, match="whole periods"):
        thd.harmonics(time.tolist(), value, FUNDAMENTAL, periods=5)
    with pytest.raises(MeasureError, match="whole periods"):
        thd.harmonics(time.tolist(), value, FUNDAMENTAL, skip=0.08)


def test_coarse_steps_fail():
    time = uniform_time(0.3, step=1e-3)
    with pytest.raises(MeasureError, match="too coarse"):
        thd.harmonics(time.tolist(), tone(time, []).tolist(), FUNDAMENTAL)


def test_command(tmp_path, capsys):
    time = uneven_time(0.3)
    path = write_table(tmp_path / "thd.txt", ["time", "vout"], zip(time, tone(time, [(3, 0.01, 1.0)])))
    assert thd.main([str(path), "--fundamental", "40", "--skip", "0.05"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["thd_db"]) == pytest.approx(-40.0, abs=0.1)
    assert float(out["fundamental_v"]) == pytest.approx(AMPLITUDE, rel=1e-3)


def test_command_missing_column_fails(tmp_path, capsys):
    time = uniform_time(0.2)
    path = write_table(tmp_path / "thd.txt", ["time", "vin"], zip(time, tone(time, [])))
    assert thd.main([str(path), "--fundamental", "40"]) == 1
    assert "no column vout" in capsys.readouterr().err


def test_command_garbled_table_fails(tmp_path, capsys):
    time = uniform_time(0.2)
    path = write_table(tmp_path / "thd.txt", ["time", "vout"], zip(time, tone(time, [])))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert thd.main([str(path), "--fundamental", "40"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_command_short_record_fails(tmp_path, capsys):
    time = uniform_time(0.04)
    path = write_table(tmp_path / "thd.txt", ["time", "vout"], zip(time, tone(time, [])))
    assert thd.main([str(path), "--fundamental", "40"]) == 1
    assert "whole periods" in capsys.readouterr().err


def test_command_missing_table_fails(tmp_path, capsys):
    assert thd.main([str(tmp_path / "absent.txt"), "--fundamental", "40"]) == 1
    assert "no such table" in capsys.readouterr().err
