"""Readers for the datasheet curves that come from files rather than from a run of plots.py."""

import csv
import re
from pathlib import Path

import numpy as np

WHERE = re.compile(r"^(\w+) sample (\d+)$")


class CurveDataError(RuntimeError):
    pass


def read_samples(path, row):
    """Values of one row of a sign-off values.csv, by corner and then by sample number."""
    path = Path(path)
    if not path.is_file():
        raise CurveDataError(f"{path} is missing: run 'make signoff' (or 'signoff run signoff/sauref.toml') first")
    with path.open(newline="") as source:
        table = csv.reader(source)
        header = next(table, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise CurveDataError(f"{path}: the header is {header}, not row,where,value,unit,netlist")
        samples = {}
        for number, fields in enumerate(table, 2):
            if len(fields) != 5:
                raise CurveDataError(f"{path}:{number}: expected 5 fields, got {len(fields)}")
            if fields[0] != row:
                continue
            match = WHERE.match(fields[1])
            if not match:
                raise CurveDataError(f"{path}:{number}: '{fields[1]}' names no corner and sample")
            try:
                value = float(fields[2])
            except ValueError:
                raise CurveDataError(f"{path}:{number}: '{fields[2]}' is not a number") from None
            if not np.isfinite(value):
                raise CurveDataError(f"{path}:{number}: the value is {fields[2]}")
            corner, sample = match.group(1), int(match.group(2))
            if sample in samples.setdefault(corner, {}):
                raise CurveDataError(f"{path}:{number}: {corner} sample {sample} appears twice")
            samples[corner][sample] = value
    if not samples:
        raise CurveDataError(f"{path} has no sampled rows {row}")
    return {corner: [values[k] for k in sorted(values)] for corner, values in samples.items()}


def read_columns(path, count, what):
    """A whitespace table of count columns, the first a rising, positive frequency or time."""
    path = Path(path)
    if not path.is_file():
        raise CurveDataError(f"{path} is missing ({what})")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if not rows and number == 1:
                continue
            raise CurveDataError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if len(values) != count:
            raise CurveDataError(f"{path}:{number}: expected {count} columns, got {len(values)}")
        rows.append(values)
    if len(rows) < 2:
        raise CurveDataError(f"{path}: {len(rows)} rows are too few for a curve")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise CurveDataError(f"{path}: the first column must rise and every value must be finite")
    return data


def read_band(path):
    """Frequency and supply rejection in dB on the 0.6 V, 0.9 V and 1.2 V ranges, as the psrr bench writes them."""
    data = read_columns(path, 4, "the psrr bench of a sign-off run writes it")
    if np.any(data[:, 0] <= 0):
        raise CurveDataError(f"{path}: a frequency is zero or negative")
    return data
