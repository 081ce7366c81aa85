from pathlib import Path

import pytest

from measure.curves import CurveDataError, read_band, read_samples

CASES = Path(__file__).parent / "cases"


def test_samples_by_corner_in_sample_order():
    samples = read_samples(CASES / "values_drift.csv", "drift_06_mismatch")
    assert samples == {"tt_3v3_27c": [7.65, 13.25, 21.5], "ff_3v6_85c": [53.58, 40.1]}


def test_unsampled_row_fails():
    with pytest.raises(CurveDataError, match="no corner and sample"):
        read_samples(CASES / "values_drift.csv", "drift_06_typical")


def test_absent_row_fails():
    with pytest.raises(CurveDataError, match="no sampled rows"):
        read_samples(CASES / "values_drift.csv", "vref_06")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(CurveDataError, match="missing"):
        read_samples(tmp_path / "values.csv", "drift_06_mismatch")


def test_garbled_value_fails():
    with pytest.raises(CurveDataError, match="not a number"):
        read_samples(CASES / "values_drift_garbled.csv", "drift_06_mismatch")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\ndrift_06_mismatch,1\n")
    with pytest.raises(CurveDataError, match="header"):
        read_samples(path, "drift_06_mismatch")


def test_repeated_sample_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "drift_06_mismatch,tt_3v3_27c sample 1,7,ppm/C,schematic\n"
                    "drift_06_mismatch,tt_3v3_27c sample 1,8,ppm/C,schematic\n")
    with pytest.raises(CurveDataError, match="twice"):
        read_samples(path, "drift_06_mismatch")


def test_band_columns():
    data = read_band(CASES / "psrr_band.txt")
    assert data.shape == (5, 4)
    assert data[0].tolist() == [1.0, 78.0, 74.8, 72.4]
    assert data[3, 3] == pytest.approx(42.7)


def test_missing_band_fails(tmp_path):
    with pytest.raises(CurveDataError, match="missing"):
        read_band(tmp_path / "psrr_band.txt")


def test_short_band_row_fails():
    with pytest.raises(CurveDataError, match="4 columns"):
        read_band(CASES / "psrr_band_short_row.txt")


def test_falling_frequency_fails(tmp_path):
    path = tmp_path / "psrr_band.txt"
    path.write_text("10 70 70 70\n1 71 71 71\n")
    with pytest.raises(CurveDataError, match="rise"):
        read_band(path)
