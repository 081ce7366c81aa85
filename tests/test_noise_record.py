import math

import numpy as np
import pytest

from measure.noise_record import RANGES, RecordError, band_limited_noise, card_value, deviation, instances


def test_noise_has_its_rms_and_bandwidth():
    times, noise = band_limited_noise(1e-3, 10e-3, 1e6, seed=1)
    assert times[1] == pytest.approx(0.25e-6)
    assert np.sqrt(np.mean(noise ** 2)) == pytest.approx(10e-3, rel=1e-9)
    spectrum = np.abs(np.fft.rfft(noise)) ** 2
    frequency = np.fft.rfftfreq(len(noise), times[1])
    assert spectrum[frequency > 1.01e6].sum() < 1e-6 * spectrum.sum()
    assert spectrum[(frequency > 0.5e6) & (frequency <= 1e6)].sum() > 0.3 * spectrum.sum()


def test_noise_follows_its_seed():
    first, second, other = (band_limited_noise(1e-4, 1e-3, 1e6, seed)[1] for seed in (1, 1, 2))
    assert np.array_equal(first, second) and not np.allclose(first, other)


def test_deviation_of_a_sine():
    times = np.linspace(0, 1e-3, 20001)
    rms, peak = deviation(times, 0.6 + 2e-3 * np.sin(2 * math.pi * 10e3 * times), 1e-7)
    assert rms == pytest.approx(2e-3 / math.sqrt(2), rel=1e-3)
    assert peak == pytest.approx(2e-3, rel=1e-3)


def test_card_value():
    card = ".model sauref_fit sauref\n+ vnom=3.3\n+ psrr06=-4e-05\n"
    assert card_value(card, "vnom") == 3.3 and card_value(card, "psrr06") == -4e-5
    with pytest.raises(RecordError):
        card_value(card, "fpole1")


def test_instances_take_range12_after_range():
    lines = [line.split() for line in instances() if line.startswith("n")]
    assert [words[0] for words in lines] == [f"n{node}" for node in RANGES]
    assert all(len(words) == 13 and words[-1] == "sauref_fit" for words in lines)
    assert [words[3:5] for words in lines] == [["0", "0"], ["logic", "0"], ["0", "logic"]]
    assert all(words[5:11] == ["0"] * 6 for words in lines)
