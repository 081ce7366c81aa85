"""Output noise figures from the spectra that the noise bench writes with wrdata."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.loop import read_wrdata

SPECTRA = {"noise_low.txt": "range06", "noise_high.txt": "range09"}

# peak-to-peak over rms for gaussian noise, exceeded 0.1% of the time
CREST = 6.6


class NoiseDataError(RuntimeError):
    pass


def read_spectrum(path):
    """Frequency, output noise density and one resistor's contribution, in V/rtHz."""
    data = read_wrdata(path, NoiseDataError, "noise spectrum", "frequency, total and resistor density")
    if np.any(data[:, 0] <= 0):
        raise NoiseDataError(f"{path}: frequencies must be positive")
    if np.any(data[:, 1] <= 0) or np.any(data[:, 2] < 0):
        raise NoiseDataError(f"{path}: a noise density is negative or zero")
    return data[:, 0], data[:, 1], data[:, 2]


def density_at(frequency, density, at):
    """Density at one frequency, interpolated on log axes."""
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseDataError(f"{at:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def integrated(frequency, density, low, high):
    """RMS noise from low to high, with the power density taken as a power law between points."""
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise NoiseDataError(f"the band {low:g} to {high:g} Hz does not lie inside the sweep, "
                             f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate([[low], frequency[inside], [high]])
    power = np.array([density_at(frequency, density, min(max(f, frequency[0]), frequency[-1])) for f in edges]) ** 2
    total = 0.0
    for f1, f2, p1, p2 in zip(edges[:-1], edges[1:], power[:-1], power[1:]):
        ratio = f2 / f1
        slope = math.log(p2 / p1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(ratio)
        else:
            total += p1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return math.sqrt(total)


def figures(name, frequency, density, resistor):
    if not np.any(resistor > 0):
        raise NoiseDataError(f"{name}: the rppd unit makes no noise, so the resistors are silent in this analysis")
    rms = integrated(frequency, density, 0.1, 10)
    return {
        f"{name}_nv_1khz": 1e9 * density_at(frequency, density, 1e3),
        f"{name}_uv_rms": 1e6 * rms,
        f"{name}_uv_pp": 1e6 * CREST * rms,
        f"{name}_rppd_nv_1khz": 1e9 * density_at(frequency, resistor, 1e3),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = {}
    for file, name in SPECTRA.items():
        results.update(figures(name, *read_spectrum(folder / file)))
    for key, value in results.items():
        print(f"{key} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except NoiseDataError as error:
        sys.exit(f"noise: {error}")
