import math

import numpy as np
import pytest

from measure import ecg_error
from measure.table import MeasureError

CUTOFF = 150.0
RATE = 8000.0
SECONDS = 4.5
LEAD = 1.0

# amplitude V, frequency Hz, phase rad
IN_BAND = ((0.05, 1.2, 0.0), (0.03, 5.0, 1.0), (0.02, 17.0, 2.0), (0.01, 40.0, 0.5), (0.005, 90.0, 1.5))
OUT_OF_BAND = ((0.03, 0.2, 0.7), (0.02, 1500.0, 0.1))


def butterworth(frequency):
    ratio = frequency / CUTOFF
    return 1 / complex(1 - ratio ** 2, math.sqrt(2) * ratio)


def drive(time):
    return sum(amplitude * np.sin(2 * math.pi * frequency * time + phase)
               for amplitude, frequency, phase in IN_BAND + OUT_OF_BAND)


def response(time, gain=1.0, delay=0.0):
    """Steady-state output of the ideal filter, analytic."""
    value = np.zeros_like(time)
    for amplitude, frequency, phase in IN_BAND + OUT_OF_BAND:
        transfer = butterworth(frequency)
        value += gain * amplitude * abs(transfer) * np.sin(
            2 * math.pi * frequency * (time - delay) + phase + np.angle(transfer))
    return value


def simulator_time(seconds, seed=3):
    steps = np.random.default_rng(seed).uniform(20e-6, 100e-6, int(seconds / 20e-6))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= seconds]


def write_pwl(path, time, value):
    path.write_text("".join(f"{moment:.9g} {volts:.9g}\n" for moment, volts in zip(time, value)))
    return path


def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def input_time():
    # The input starts a second early so that the ideal filter is in the sine steady state, like the
    # analytic output, when the output record begins at zero.
    return np.arange(int((SECONDS + LEAD) * RATE) + 1) / RATE - LEAD


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ecg_error")
    pwl = write_pwl(folder / "input.pwl", input_time(), drive(input_time()))
    output_time = simulator_time(SECONDS)
    return pwl, output_time, folder


def measure(records, output, capsys, *options):
    pwl, output_time, folder = records
    table = write_table(folder / "output.txt", ["time", "vout"], [output_time, output])
    assert ecg_error.main([str(pwl), str(table), *options]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return float(out["ecg_error_pct"]), float(out["ecg_error_uv"])


# KNOWN ANSWERS

def test_ideal_output_gives_no_error(records, capsys):
    percent, microvolts = measure(records, response(records[1]), capsys)
    assert percent < 0.01
    assert microvolts < 5


def test_one_percent_gain_error(records, capsys):
    percent, _ = measure(records, response(records[1], gain=1.01), capsys)
    assert percent == pytest.approx(1.0, abs=0.005)


def test_out_of_band_residue_is_not_counted(records, capsys):
    # about ten times the residue that the ideal filter leaves of a 20 mV tone at 2 kHz
    output = response(records[1]) + 1e-3 * np.sin(2 * math.pi * 2000.0 * records[1])
    percent, _ = measure(records, output, capsys)
    assert percent < 0.02


def test_delay_gives_a_large_error(records, capsys):
    percent, _ = measure(records, response(records[1], delay=2e-3), capsys)
    assert percent > 10


def test_sign_swap_gives_twice_the_signal(records, capsys):
    percent, _ = measure(records, response(records[1], gain=-1.0), capsys)
    assert percent == pytest.approx(200.0, abs=0.1)


def test_input_as_wrdata_table(records, tmp_path, capsys):
    _, output_time, _ = records
    table = write_table(tmp_path / "input.txt", ["time", "vin"], [input_time(), drive(input_time())])
    output = write_table(tmp_path / "output.txt", ["time", "vout"], [output_time, response(output_time)])
    assert ecg_error.main([str(table), str(output)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["ecg_error_pct"]) < 0.01


def test_ideal_filter_is_exact_for_a_ramp_to_one():
    time = np.arange(400) / RATE
    value = np.minimum(time * RATE, 1.0)

    # integral of the Butterworth step response, written for a damping of 1/sqrt(2)
    decay = 2 * math.pi * CUTOFF / math.sqrt(2)

    def integral(moment):
        moment = np.maximum(moment, 0.0)
        return moment - (1 - np.exp(-decay * moment) * np.cos(decay * moment)) / decay

    exact = (integral(time) - integral(time - 1 / RATE)) * RATE
    assert np.abs(ecg_error.ideal_lowpass(value, RATE, CUTOFF) - exact).max() < 1e-9


# FAILURES

def test_short_record_fails():
    time = np.arange(int(3.0 * RATE) + 1) / RATE
    with pytest.raises(MeasureError, match="less than 2 s"):
        ecg_error.ecg_error(time, drive(time), time, drive(time), skip=2.0)


def test_missing_output_fails(records, tmp_path, capsys):
    assert ecg_error.main([str(records[0]), str(tmp_path / "absent.txt")]) == 1
    assert "no such table" in capsys.readouterr().err


def test_missing_input_fails(tmp_path, capsys):
    output = write_table(tmp_path / "output.txt", ["time", "vout"], [[0.0, 1.0], [0.0, 0.0]])
    assert ecg_error.main([str(tmp_path / "absent.pwl"), str(output)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_missing_output_column_fails(records, tmp_path, capsys):
    output_time = records[1]
    output = write_table(tmp_path / "output.txt", ["time", "v(outp)"], [output_time, response(output_time)])
    assert ecg_error.main([str(records[0]), str(output)]) == 1
    assert "no column vout" in capsys.readouterr().err


def test_garbled_pwl_fails(records, tmp_path, capsys):
    lines = records[0].read_text().splitlines()
    lines[1000] = lines[1000].split()[0] + " 0.0l2"
    garbled = tmp_path / "garbled.pwl"
    garbled.write_text("\n".join(lines) + "\n")
    output_time = records[1]
    output = write_table(tmp_path / "output.txt", ["time", "vout"], [output_time, response(output_time)])
    assert ecg_error.main([str(garbled), str(output)]) == 1
    assert "pair of numbers" in capsys.readouterr().err


def test_pwl_with_a_lone_value_fails(tmp_path):
    path = tmp_path / "odd.pwl"
    path.write_text("0 0.1\n0.001\n0.002 0.3\n")
    with pytest.raises(MeasureError, match="fields"):
        ecg_error.read_input(path, "vin")


def test_garbled_output_table_fails(records, tmp_path, capsys):
    output_time = records[1]
    output = write_table(tmp_path / "output.txt", ["time", "vout"], [output_time, response(output_time)])
    lines = output.read_text().splitlines()
    lines[700] = lines[700][: len(lines[700]) // 2]
    output.write_text("\n".join(lines) + "\n")
    assert ecg_error.main([str(records[0]), str(output)]) == 1
    assert "fields" in capsys.readouterr().err


def test_time_going_back_fails(tmp_path):
    path = write_pwl(tmp_path / "back.pwl", [0.0, 0.002, 0.001], [0.0, 0.1, 0.2])
    time, value = ecg_error.read_input(path, "vin")
    with pytest.raises(MeasureError, match="does not increase"):
        ecg_error.ecg_error(time, value, [0.0, 5.0], [0.0, 0.0])
