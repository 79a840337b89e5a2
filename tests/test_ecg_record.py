import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "model" / "ecg_record.py"
specification = importlib.util.spec_from_file_location("ecg_record", SCRIPT)
ecg_record = importlib.util.module_from_spec(specification)
specification.loader.exec_module(ecg_record)


def read_pwl(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    assert all(len(row) == 2 for row in rows)
    return np.array([float(row[0]) for row in rows]), np.array([float(row[1]) for row in rows])


def moving_average(value, count):
    return np.convolve(value, np.ones(count) / count, mode="same")


def r_waves(time, value, rate):
    """Times of the R peaks after mains, noise and wander are taken out."""
    # 20 ms averaging has its zeros on 50 Hz and every harmonic
    smooth = moving_average(value, int(round(0.02 * rate)))
    beats = smooth - moving_average(smooth, int(round(0.4 * rate)))
    threshold = 0.5 * beats.max()
    peaks = []
    index = 1
    while index < len(beats) - 1:
        if beats[index] > threshold and beats[index] >= beats[index - 1] and beats[index] >= beats[index + 1]:
            peaks.append(time[index])
            index += int(0.25 * rate)
        else:
            index += 1
    return np.array(peaks)


def tone_amplitude(time, value, frequency):
    return 2 * abs(np.mean(value * np.exp(-2j * math.pi * frequency * time)))


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ecg_record")
    full, clean = folder / "ecg.pwl", folder / "clean.pwl"
    assert ecg_record.main([str(full), "--clean", str(clean)]) == 0
    return full, clean


def test_same_record_every_run(record, tmp_path):
    again = tmp_path / "again.pwl"
    assert ecg_record.main([str(again)]) == 0
    assert again.read_bytes() == record[0].read_bytes()


def test_length_and_rate(record):
    time, _ = read_pwl(record[0])
    assert len(time) == 80001
    assert time[-1] == pytest.approx(10.0)
    assert np.diff(time) == pytest.approx(np.full(80000, 1 / 8000), abs=1e-9)


def test_within_the_input_range(record):
    _, full = read_pwl(record[0])
    _, clean = read_pwl(record[1])
    assert np.abs(full).max() <= 0.3
    assert np.abs(full).max() > 0.15
    assert clean.max() == pytest.approx(0.15, rel=1e-6)


@pytest.mark.parametrize("bpm", [60, 72])
def test_r_waves_follow_the_heart_rate(tmp_path, bpm):
    path = tmp_path / "ecg.pwl"
    assert ecg_record.main([str(path), "--bpm", str(bpm)]) == 0
    time, full = read_pwl(path)
    peaks = r_waves(time, full, 8000)
    assert len(peaks) == int(10 * bpm / 60)
    assert np.diff(peaks) == pytest.approx(np.full(len(peaks) - 1, 60 / bpm), abs=2e-3)


def test_mains_and_out_of_band_noise_present(record):
    time, full = read_pwl(record[0])
    _, clean = read_pwl(record[1])
    assert tone_amplitude(time, full, 50.0) == pytest.approx(0.02, rel=0.05)
    assert tone_amplitude(time, clean, 50.0) < 1e-3

    # three tones of 8, 6 and 5 mV and 4 mV rms of noise, all between 1 and 3 kHz
    spectrum = np.abs(np.fft.rfft(full - clean))
    frequency = np.fft.rfftfreq(len(full), time[1] - time[0])
    above = math.sqrt(2 * np.sum(spectrum[frequency > 1000] ** 2)) / len(full)
    assert above == pytest.approx(math.sqrt((8e-3 ** 2 + 6e-3 ** 2 + 5e-3 ** 2) / 2 + 4e-3 ** 2), rel=0.02)


def test_too_low_a_rate_fails(tmp_path, capsys):
    assert ecg_record.main([str(tmp_path / "ecg.pwl"), "--rate", "1000"]) == 1
    assert "cannot carry" in capsys.readouterr().err
    assert not (tmp_path / "ecg.pwl").exists()
