import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "doc"))

from characteristics import FigureError, nominal, read_values, spread  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_nominal_over_the_corners():
    rows = read_values(CASES / "values_good.csv")
    assert nominal(rows, "psrr_dc") == (60, 70, 80, "dB", 3)


def test_spread_of_the_samples():
    rows = read_values(CASES / "values_good.csv")
    mean, three_sigma, least, greatest, count = spread(rows, "vref_06", "tt_3v3_27c")
    assert (mean, least, greatest, count) == (pytest.approx(1.0), -1.0, 3.0, 3)
    assert three_sigma == pytest.approx(6.0)


def test_samples_stay_out_of_the_nominal_figure():
    rows = read_values(CASES / "values_good.csv")
    with pytest.raises(FigureError):
        nominal(rows, "vref_06")


def test_one_sample_has_no_spread():
    rows = read_values(CASES / "values_good.csv")
    with pytest.raises(FigureError):
        spread(rows, "vref_06", "ss_3v0_m40c")


def test_garbled_value_fails():
    with pytest.raises(FigureError):
        read_values(CASES / "values_garbled.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FigureError):
        read_values(tmp_path / "values.csv")
