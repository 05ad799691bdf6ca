import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))
import spectrum  # noqa: E402


def white_record(density, interval, count, seed=7):
    # one-sided density d at rate fs needs a sample deviation of d sqrt(fs / 2)
    generator = np.random.default_rng(seed)
    return density * np.sqrt(0.5 / interval) * generator.standard_normal(count)


def test_white_noise_density_comes_back():
    interval = 4e-6
    frequency, density = spectrum.welch(white_record(100e-9, interval, 2 ** 19), interval, segment=2 ** 14)
    middle = (frequency > 1e3) & (frequency < 1e5)
    assert np.mean(density[middle] ** 2) ** 0.5 == pytest.approx(100e-9, rel=0.03)


def test_band_rms_of_a_flat_density():
    frequency = np.linspace(0, 2e5, 2001)
    density = np.full_like(frequency, 100e-9)
    assert spectrum.band_rms(frequency, density) == pytest.approx(100e-9 * np.sqrt(1e5 - 10), rel=1e-3)
    assert spectrum.band_rms(frequency, density, 1e3, 2e3) == pytest.approx(100e-9 * np.sqrt(1e3), rel=1e-3)


def test_a_sine_lands_at_its_frequency():
    interval = 4e-6
    time = np.arange(2 ** 16) * interval
    frequency, density = spectrum.welch(1e-3 * np.sin(2 * np.pi * 1e3 * time), interval, segment=2 ** 13)
    assert frequency[np.argmax(density)] == pytest.approx(1e3, abs=frequency[1])


def test_short_record_fails():
    with pytest.raises(SystemExit):
        spectrum.welch(np.zeros(100), 4e-6, segment=2 ** 10)


def test_record_without_its_interval_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("1.8\n1.8\n")
    with pytest.raises(SystemExit):
        spectrum.read_record(path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# sample interval 4000.0 ns\n1.8\n1.8x\n")
    with pytest.raises(SystemExit):
        spectrum.read_record(path)
    path.write_text("# sample interval 4000.0 ns\n1.8\nnan\n")
    with pytest.raises(SystemExit):
        spectrum.read_record(path)


def test_record_is_read_with_its_interval(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# sample interval 4000.0 ns\n1.8\n1.9\n")
    interval, samples = spectrum.read_record(path)
    assert interval == pytest.approx(4e-6)
    assert list(samples) == [1.8, 1.9]


def test_missing_density_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        spectrum.read_density(tmp_path / "absent.txt")
