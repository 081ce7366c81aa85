"""Phase margin of a loop gain written by a loop bench (Middlebrook's double injection)."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class LoopDataError(RuntimeError):
    pass


def read_wrdata(path, error, about, content):
    """Rows of frequency and two more columns from a wrdata file, with an optional header line.

    about names what the file holds, content its three columns, both for the messages of error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no {about} (the bench writes it with wrdata)")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or not _is_number(words[0]):
            if number == 1 and words:
                continue
            raise error(f"{path}:{number}: cannot read '{line.strip()}'")
        if len(words) != 3 or not all(map(_is_number, words)):
            raise error(f"{path}:{number}: expected {content}, got '{line.strip()}'")
        rows.append([float(word) for word in words])
    if len(rows) < 3:
        raise error(f"{path}: {len(rows)} points are too few for {about}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise error(f"{path}: frequencies must rise and every value must be finite")
    return data


def read_loop(path):
    """Frequency and complex loop gain from a wrdata file with the columns frequency, real, imaginary."""
    data = read_wrdata(path, LoopDataError, "loop-gain data", "frequency, real and imaginary")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def margin(frequency, gain):
    """Phase margin in degrees, unity-gain frequency and low-frequency gain in dB.

    The phase is unwrapped from the lowest frequency. A loop whose low-frequency gain
    has the sign of positive feedback gets the negative of its margin, so it can never pass.
    A loop whose gain is below unity at the lowest frequency does not regulate (an amplifier
    latched at a rail reads far below 0 dB), and gets -180 degrees and no unity-gain frequency.
    """
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    magnitude = np.abs(gain)
    positive = gain[0].real < 0
    phase = np.degrees(np.unwrap(np.angle(-gain if positive else gain)))
    phase -= 360 * round(phase[0] / 360)
    gain_db = 20 * math.log10(magnitude[0])
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] < 1:
        return -180.0, 0.0, gain_db
    if not below.size:
        raise LoopDataError(f"the loop gain stays above 0 dB up to {frequency[-1]:.3g} Hz: widen the sweep")
    k = below[0]
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    result = 180 + phase_at
    return (-abs(result) if positive else result), crossing, gain_db


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m measure.loop BENCH")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    files = sorted(folder.glob("loop*.txt"))
    if not files:
        raise SystemExit(f"{argv[1]}: no loop*.txt in {folder}")
    results = [(path.stem, *margin(*read_loop(path))) for path in files]
    for name, phase_margin, crossing, gain_db in results:
        print(f"{name}_margin_deg = {phase_margin:.4g}")
        print(f"{name}_unity_khz = {crossing / 1e3:.4g}")
        print(f"{name}_gain_db = {gain_db:.4g}")
    print(f"phase_margin_deg = {min(result[1] for result in results):.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except LoopDataError as error:
        raise SystemExit(f"loop: {error}")
