"""Electrical characteristics of the datasheet from the figures of one sign-off run.

Reads spec/values.csv of a `signoff run signoff/sauref.toml` and writes doc/characteristics.rst,
which doc/datasheet.rst includes. The output is generated: rerun after a new sign-off run.
"""

import argparse
import csv
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from crossings.run import list_table  # noqa: E402

CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")
WHERE = re.compile(r"^(?P<corner>\w+)(?P<settings>(?: \w+=-?[\d.]+)*)(?: sample (?P<sample>\d+))?$")
Figure = namedtuple("Figure", "corner sample value unit settings")

# row, parameter, conditions, and which runs or figures of the row where it has several
TABLE = [
    ("function", "VREF error, worse of 0.6 V and 0.9 V", "whole chain from a supply ramp, each corner at its own temperature"),
    ("function_12", "VREF error, 1.2 V range", "whole chain from a supply ramp, each corner at its own temperature"),
    ("supply_current", "supply current, load included", "worse of 0.6 V and 0.9 V, 100 kOhm load"),
    ("supply_current_12", "supply current, load included", "1.2 V range, 100 kOhm load"),
    ("drift_06", "temperature drift, box method", "0.6 V range, -40 C to 85 C"),
    ("psrr_dc", "DC supply rejection, worst range", "avdd within 50 mV of the corner's supply"),
    ("psrr_band", "least supply rejection, 1 Hz to 10 MHz", "worst range, 100 kOhm and 5 pF"),
    ("supply_glitch", "VREF peak under a supply square wave", "100 mV, 20 MHz, 1 ns edges, worst range"),
    ("supply_glitch_12", "VREF peak under a supply square wave", "100 mV, 20 MHz, 1 ns edges, 1.2 V range"),
    ("startup", "start-up time to 1%", "1 us avdd ramp, worse of 0.6 V and 0.9 V"),
    ("startup_12", "start-up time to 1%", "1 us avdd ramp, 1.2 V range"),
    ("startup_overshoot", "start-up overshoot", "peak over final, worst range"),
    ("range_step", "range change settling to 0.5%", "between 0.6 V and 0.9 V, worse direction"),
    ("range_step_12", "range change settling to 0.5%", "between 1.2 V and each other range, worst of four"),
    ("core_loop_stability", "core loop phase margin", ""),
    ("buffer_loop_stability", "buffer loop phase margin", "100 kOhm and 5 pF, worst range"),
    ("erramp_gain", "error amplifier open-loop gain", "in the closed core loop"),
    ("model_agreement", "model against transistors, largest VREF difference",
     "-40 C to 85 C, every range and both ends of the trim code"),
    ("model_agreement_modes", "model against transistors, largest VREF difference",
     "-40 C to 85 C, 1.2 V range and both ends of the trim code"),
    ("model_psrr_gap", "model against transistors, supply rejection difference",
     "at DC and a decade above the amplifier's first pole, every range"),
    ("trim_step", "trim step, least", "27 C and 3.3 V, 0.6 V range, of VREF at code 0", {"pick": min}),
    ("trim_step", "trim step, greatest", "27 C and 3.3 V, 0.6 V range, of VREF at code 0", {"pick": max}),
    ("trim_span", "trim span, lesser of the two ends",
     "VREF at code -32 below and at code 31 above code 0, 27 C and 3.3 V"),
    ("supply_current_trim", "supply current, load included", "worse of 0.6 V and 0.9 V, 100 kOhm load, trim code -32",
     {"at": {"trimcode": -32}}),
    ("supply_current_trim", "supply current, load included", "worse of 0.6 V and 0.9 V, 100 kOhm load, trim code 31",
     {"at": {"trimcode": 31}}),
    ("psrr_band_trim", "least supply rejection, 1 Hz to 10 MHz", "worst range, 100 kOhm and 5 pF, trim code -32",
     {"at": {"trimcode": -32}}),
    ("psrr_band_trim", "least supply rejection, 1 Hz to 10 MHz", "worst range, 100 kOhm and 5 pF, trim code 31",
     {"at": {"trimcode": 31}}),
]

# rows over mismatch samples, given as mean and 3 sigma of the samples' own spread
SPREAD = [
    ("vref_06", "VREF error from 0.6 V, before trim", "27 C"),
    ("vref_09", "VREF error from 0.9 V, before trim", "27 C"),
    ("vref_12", "VREF error from 1.2 V, before trim", "27 C"),
    ("drift_06_mismatch", "temperature drift, box method", "0.6 V range, -40 C to 85 C"),
    ("trimmed_27c", "VREF error from 0.6 V, after trim", "27 C and 3.3 V"),
    ("trimmed_temperature", "VREF error from 0.6 V, after trim, worst over temperature",
     "-40 C to 85 C at the corner's supply, code found at 27 C"),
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
            settings = {key: float(setting) for key, setting in
                        (word.split("=") for word in match["settings"].split())}
            rows.setdefault(line["row"], []).append(
                Figure(match["corner"], match["sample"], value, line["unit"], settings))
    if not rows:
        raise FigureError(f"{path}: no figures")
    return rows


def nominal(rows, name, at=None, pick=None):
    """Least, typical (tt) and greatest over the corners' nominal runs, the unit and the number of corners.

    at selects the runs of one setting of the row (trimcode=-32). A run that prints several figures under one
    name needs pick (min or max) to reduce them, and without it such a run fails rather than one figure winning.
    """
    at = at or {}
    found = {}
    for figure in rows.get(name, []):
        if figure.sample is None and figure.settings == at:
            found.setdefault(figure.corner, []).append(figure)
    if not found:
        setting = " at " + ", ".join(f"{key}={value:g}" for key, value in at.items()) if at else ""
        raise FigureError(f"row {name} has no nominal figure{setting}")
    values = {}
    for corner, figures in found.items():
        if len(figures) > 1 and pick is None:
            raise FigureError(f"row {name} has {len(figures)} figures at {corner}")
        values[corner] = (pick or min)(figure.value for figure in figures)
    unit = next(iter(found.values()))[0].unit
    return min(values.values()), values.get("tt_3v3_27c"), max(values.values()), unit, len(values)


def spread(rows, name, corner):
    """Mean and 3 sigma of the samples at one corner."""
    values = [figure.value for figure in rows.get(name, []) if figure.corner == corner and figure.sample is not None]
    if len(values) < 2:
        raise FigureError(f"row {name} has {len(values)} samples at {corner}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, 3 * sigma, min(values), max(values), len(values)


def number(value):
    return "" if value is None else f"{value:.4g}"


def write(rows, run, out):
    lines = []
    for name, parameter, conditions, *selection in TABLE:
        least, typical, greatest, unit, count = nominal(rows, name, **(selection[0] if selection else {}))
        where = "tt_3v3_27c only" if count == 1 else "three corners"
        lines.append([parameter, conditions or "", number(least), number(typical), number(greatest), unit, where])
    spreads = []
    for name, parameter, conditions in SPREAD:
        for corner in CORNERS:
            mean, three_sigma, least, greatest, count = spread(rows, name, corner)
            unit = rows[name][0].unit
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
