import math

import numpy as np
import pytest

from measure.noise import NoiseDataError, density_at, figures, integrated, read_spectrum

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequency = np.logspace(-2, 3, 51)
    density = np.full_like(frequency, 100e-9)
    assert integrated(frequency, density, 0.1, 10) == pytest.approx(100e-9 * math.sqrt(9.9), rel=1e-6)


def test_flicker_noise_integrates_to_a_logarithm():
    frequency = np.logspace(-2, 3, 51)
    density = 1e-6 / np.sqrt(frequency)
    assert integrated(frequency, density, 0.1, 10) == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-6)


def test_band_edges_between_points():
    frequency = np.logspace(-2, 3, 6)
    density = np.full_like(frequency, 1e-6)
    assert integrated(frequency, density, 0.5, 2.5) == pytest.approx(1e-6 * math.sqrt(2.0), rel=1e-6)


def test_density_interpolates_on_log_axes():
    frequency = np.array([100.0, 10e3])
    density = np.array([100e-9, 10e-9])
    assert density_at(frequency, density, 1e3) == pytest.approx(math.sqrt(1e-7 * 1e-8), rel=1e-9)


def test_case_file_figures():
    found = figures("range06", *read_spectrum(CASES / "noise_spectrum.txt"))
    assert found["range06_nv_1khz"] == pytest.approx(50 * math.sqrt(1.01), rel=1e-3)
    assert found["range06_rppd_nv_1khz"] == pytest.approx(14, rel=1e-6)
    rms = 50e-9 * math.sqrt(9.9 + 10 * math.log(100))
    assert found["range06_uv_rms"] == pytest.approx(1e6 * rms, rel=2e-3)
    assert found["range06_uv_pp"] == pytest.approx(6.6e6 * rms, rel=2e-3)


def test_band_outside_the_sweep_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(NoiseDataError):
        integrated(frequency, np.full_like(frequency, 1e-7), 0.1, 10)
    with pytest.raises(NoiseDataError):
        density_at(frequency, np.full_like(frequency, 1e-7), 1e4)


def test_silent_resistor_fails():
    frequency = np.logspace(-1, 4, 51)
    with pytest.raises(NoiseDataError, match="silent"):
        figures("range06", frequency, np.full_like(frequency, 1e-7), np.zeros_like(frequency))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseDataError):
        read_spectrum(tmp_path / "noise_low.txt")


def test_garbled_spectrum_fails():
    with pytest.raises(NoiseDataError):
        read_spectrum(CASES / "noise_garbled.txt")


def test_short_row_fails(tmp_path):
    path = tmp_path / "noise_low.txt"
    path.write_text(" 1 1e-7 1e-8\n 10 1e-7\n 100 1e-7 1e-8\n")
    with pytest.raises(NoiseDataError):
        read_spectrum(path)
