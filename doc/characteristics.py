"""Electrical characteristics of the datasheet from the figures of one sign-off run.

Reads spec/values.csv of a `signoff run signoff/sauref.toml` and writes doc/characteristics.rst,
which doc/datasheet.rst includes. The output is generated: rerun after a new sign-off run.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from crossings.run import list_table  # noqa: E402

CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")
WHERE = re.compile(r"^(?P<corner>\w+)(?: temp=(?P<temp>-?[\d.]+))?(?: sample (?P<sample>\d+))?$")

# row, parameter, conditions
TABLE = [
    ("function", "VREF error, worse range", "whole chain from a supply ramp, each corner at its own temperature"),
    ("supply_current", "supply current, load included", "worse range, 100 kOhm load"),
    ("drift_06", "temperature drift, box method", "0.6 V range, -40 C to 85 C"),
    ("psrr_dc", "DC supply rejection, worse range", "avdd within 50 mV of the corner's supply"),
    ("psrr_band", "least supply rejection, 1 Hz to 10 MHz", "worse range, 100 kOhm and 5 pF"),
    ("supply_glitch", "VREF peak under a supply square wave", "100 mV, 20 MHz, 1 ns edges, worse range"),
    ("startup", "start-up time to 1%", "1 us avdd ramp, worse range"),
    ("startup_overshoot", "start-up overshoot", "peak over final, worse range"),
    ("range_step", "range change settling to 0.5%", "worse direction"),
    ("core_loop_stability", "core loop phase margin", ""),
    ("buffer_loop_stability", "buffer loop phase margin", "100 kOhm and 5 pF, worse range"),
    ("erramp_gain", "error amplifier open-loop gain", "in the closed core loop"),
    ("model_agreement", "model against transistors, largest VREF difference", "-40 C to 85 C, both ranges"),
    ("model_psrr_gap", "model against transistors, supply rejection difference",
     "at DC and a decade above the amplifier's first pole, both ranges"),
]

# rows over mismatch samples, given as mean and 3 sigma of the samples' own spread
SPREAD = [
    ("vref_06", "VREF error from 0.6 V, before trim", "27 C"),
    ("vref_09", "VREF error from 0.9 V, before trim", "27 C"),
    ("drift_06_mismatch", "temperature drift, box method", "0.6 V range, -40 C to 85 C"),
]


class FigureError(Exception):
    pass


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no values file of a sign-off run")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise FigureError(f"{path}: expected the columns row, where, value and unit")
        for number, line in enumerate(reader, start=2):
            match = WHERE.match(line["where"] or "")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise FigureError(f"{path}:{number}: cannot read the value '{line['value']}'") from None
            if not match or not math.isfinite(value):
                raise FigureError(f"{path}:{number}: cannot read '{line['where']}' = {line['value']}")
            rows.setdefault(line["row"], []).append((match["corner"], match["sample"], value, line["unit"]))
    if not rows:
        raise FigureError(f"{path}: no figures")
    return rows


def nominal(rows, name):
    """Least, typical (tt) and greatest over the corners' nominal runs, and the unit."""
    entries = [(corner, value, unit) for corner, sample, value, unit in rows.get(name, []) if sample is None]
    if not entries:
        raise FigureError(f"row {name} has no nominal figure")
    values = {corner: value for corner, value, unit in entries}
    typical = values.get("tt_3v3_27c")
    return min(values.values()), typical, max(values.values()), entries[0][2], len(values)


def spread(rows, name, corner):
    """Mean and 3 sigma of the samples at one corner."""
    values = [value for where, sample, value, unit in rows.get(name, []) if where == corner and sample is not None]
    if len(values) < 2:
        raise FigureError(f"row {name} has {len(values)} samples at {corner}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, 3 * sigma, min(values), max(values), len(values)


def number(value):
    return "" if value is None else f"{value:.4g}"


def write(rows, run, out):
    lines = []
    for name, parameter, conditions in TABLE:
        least, typical, greatest, unit, count = nominal(rows, name)
        where = "tt_3v3_27c only" if count == 1 else "three corners"
        lines.append([parameter, conditions or "", number(least), number(typical), number(greatest), unit, where])
    spreads = []
    for name, parameter, conditions in SPREAD:
        for corner in CORNERS:
            mean, three_sigma, least, greatest, count = spread(rows, name, corner)
            unit = rows[name][0][3]
            spreads.append([parameter, f"{conditions}, {corner}", str(count), number(mean), number(three_sigma),
                            number(least), number(greatest), unit])
    text = [
        f".. generated by doc/characteristics.py from {run}; do not edit",
        "",
        *list_table("Characteristics over the corners (extracted core)",
               ["Parameter", "Conditions", "Min", "Typ (tt)", "Max", "Unit", "Corners"], lines),
        *list_table("Spread over the mismatch samples (extracted core)",
               ["Parameter", "Conditions", "Samples", "Mean", "3 sigma", "Least", "Greatest", "Unit"], spreads),
    ]
    Path(out).write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--run", required=True, help="words naming the run, for the file's first line")
    parser.add_argument("--out", default="doc/characteristics.rst")
    args = parser.parse_args(argv)
    write(read_values(args.values), args.run, args.out)


if __name__ == "__main__":
    try:
        main()
    except FigureError as error:
        sys.exit(f"characteristics: {error}")
