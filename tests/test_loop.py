import math

import numpy as np
import pytest

from measure.loop import LoopDataError, margin, read_loop

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def two_pole(gain, first, second, sign=1.0):
    frequency = np.logspace(0, 9, 901)
    s = 2j * np.pi * frequency
    return frequency, sign * gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def expected_margin(gain, first, second):
    # crossover of a two-pole loop, solved on a fine grid
    frequency = np.logspace(0, 9, 200001)
    magnitude = gain / np.sqrt((1 + (frequency / first) ** 2) * (1 + (frequency / second) ** 2))
    crossing = frequency[np.argmax(magnitude < 1)]
    return 180 - math.degrees(math.atan(crossing / first)) - math.degrees(math.atan(crossing / second)), crossing


@pytest.mark.parametrize("second", [1e5, 1e6, 1e7])
def test_negative_feedback_margin(second):
    found, crossing, gain_db = margin(*two_pole(1e4, 10, second))
    wanted, wanted_crossing = expected_margin(1e4, 10, second)
    assert found == pytest.approx(wanted, abs=0.5)
    assert crossing == pytest.approx(wanted_crossing, rel=0.02)
    assert gain_db == pytest.approx(80, abs=0.1)


def test_margins_order_with_the_second_pole():
    low = margin(*two_pole(1e4, 10, 1e5))[0]
    high = margin(*two_pole(1e4, 10, 1e7))[0]
    assert 45 < low < 60 < 85 < high


def test_positive_feedback_is_negative():
    found, _, _ = margin(*two_pole(1e4, 10, 1e7, sign=-1.0))
    assert found < 0
    assert abs(found) == pytest.approx(margin(*two_pole(1e4, 10, 1e7))[0], abs=0.5)


def test_unstable_loop_is_negative():
    # three coincident poles cross with more than 180 degrees of lag
    frequency = np.logspace(0, 9, 901)
    s = 2j * np.pi * frequency
    gain = 1e3 / (1 + s / (2 * np.pi * 1e4)) ** 3
    assert margin(frequency, gain)[0] < 0


def test_no_crossover_within_the_sweep_fails():
    frequency, gain = two_pole(1e4, 10, 1e5)
    with pytest.raises(LoopDataError):
        margin(frequency[:200], gain[:200])


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_loop_below_unity_cannot_pass(sign):
    frequency, gain = two_pole(1e4, 10, 1e5, sign=sign)
    found, crossing, gain_db = margin(frequency, gain * 1e-5)
    assert (found, crossing) == (-180.0, 0.0)
    assert gain_db == pytest.approx(-20, abs=0.1)


def test_reads_wrdata(tmp_path):
    frequency, gain = two_pole(1e4, 10, 1e6)
    path = tmp_path / "loop.txt"
    path.write_text("\n".join(f"{f:.9e} {g.real:.9e} {g.imag:.9e}" for f, g in zip(frequency, gain)) + "\n")
    read_frequency, read_gain = read_loop(path)
    assert margin(read_frequency, read_gain)[0] == pytest.approx(margin(frequency, gain)[0], abs=0.01)


@pytest.mark.parametrize("name", ["loop_garbled.txt", "loop_short.txt", "loop_columns.txt"])
def test_bad_files_fail(name):
    with pytest.raises(LoopDataError):
        read_loop(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LoopDataError):
        read_loop(tmp_path / "loop.txt")
