import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "model" / "eeg_record.py"
specification = importlib.util.spec_from_file_location("eeg_record", SCRIPT)
eeg_record = importlib.util.module_from_spec(specification)
specification.loader.exec_module(eeg_record)


def read_pwl(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    assert all(len(row) == 2 for row in rows)
    return np.array([float(row[0]) for row in rows]), np.array([float(row[1]) for row in rows])


def band_rms(value, rate, low, high):
    spectrum = np.fft.rfft(value)
    frequency = np.fft.rfftfreq(len(value), 1 / rate)
    spectrum[(frequency < low) | (frequency > high)] = 0
    return math.sqrt(float(np.mean(np.fft.irfft(spectrum, len(value)) ** 2)))


def tone_amplitudes(time, value, frequencies):
    """Amplitudes of the tones by a joint least-squares fit, exact for tones shorter than a period."""
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        columns += [np.sin(2 * math.pi * frequency * time), np.cos(2 * math.pi * frequency * time)]
    fit = np.linalg.lstsq(np.array(columns).T, value, rcond=None)[0]
    return [math.hypot(fit[1 + 2 * index], fit[2 + 2 * index]) for index in range(len(frequencies))]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("eeg_record")
    full, clean = folder / "eeg.pwl", folder / "clean.pwl"
    assert eeg_record.main([str(full), "--clean", str(clean)]) == 0
    return read_pwl(full), read_pwl(clean), folder


def test_rhythms_sit_in_their_bands(written):
    _, (time, clean), _ = written
    rate = 1 / (time[1] - time[0])
    theta = band_rms(clean, rate, 4, 8)
    alpha = band_rms(clean, rate, 8, 12)
    beta = band_rms(clean, rate, 13, 30)
    assert alpha > 1.8 * theta > 2.5 * beta
    assert band_rms(clean, rate, 40, 4000) < 1e-3 * alpha
    # alpha carries its 25 mV rms, raised by the envelope's mean square
    assert alpha == pytest.approx(0.025 * math.sqrt(1 + 0.5 ** 2 / 2), rel=0.05)


def test_mains_drift_and_high_band_noise(written):
    (time, full), (_, clean), _ = written
    rate = 1 / (time[1] - time[0])
    interference = full - clean
    slow, second, mains = tone_amplitudes(time, interference, (0.05, 0.13, 50.0))
    assert slow == pytest.approx(0.04, rel=0.02)
    assert second == pytest.approx(0.025, rel=0.02)
    assert mains == pytest.approx(0.02, rel=0.02)
    assert band_rms(interference, rate, 1000, 3000) == pytest.approx(0.004, rel=0.02)
    assert np.abs(full).max() <= 0.3


def test_record_repeats_with_its_seed(written):
    (_, full), _, folder = written
    again = folder / "again.pwl"
    assert eeg_record.main([str(again)]) == 0
    assert np.array_equal(read_pwl(again)[1], full)


def test_bad_settings_fail(tmp_path, capsys):
    assert eeg_record.main([str(tmp_path / "short.pwl"), "--seconds", "0.5"]) == 1
    assert eeg_record.main([str(tmp_path / "slow.pwl"), "--rate", "2000"]) == 1
    assert "rate" in capsys.readouterr().err
    assert not (tmp_path / "slow.pwl").exists()
