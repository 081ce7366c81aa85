"""Run the datasheet benches through signoff sim and write doc/datasheet_figures.rst."""

import argparse
import datetime
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from crossings.run import describe_run, list_table, number

CONFIGS = {"datasheet/datasheet.toml": ["noise"], "datasheet/regulation.toml": ["line_regulation", "load_regulation"]}

# the core current rows' bounds, 20% about the 5.5 uA nominal, so a false operating point voids a run
CORE_FIGURES = ("core_ua", "core_least_ua")
CORE_RANGE = (4.4, 6.6)

BENCHES = {
    "noise": ("Output noise", [
        ("range06_nv_1khz", "noise density at 1 kHz, 0.6 V range", "nV/rtHz"),
        ("range09_nv_1khz", "noise density at 1 kHz, 0.9 V range", "nV/rtHz"),
        ("range06_uv_rms", "0.1 Hz to 10 Hz noise, 0.6 V range", "uV rms"),
        ("range09_uv_rms", "0.1 Hz to 10 Hz noise, 0.9 V range", "uV rms"),
        ("range06_uv_pp", "0.1 Hz to 10 Hz noise, 0.6 V range, 6.6 times rms", "uV p-p"),
        ("range09_uv_pp", "0.1 Hz to 10 Hz noise, 0.9 V range, 6.6 times rms", "uV p-p"),
        ("range06_rppd_nv_1khz", "share of the rppd unit at the 0.6 V tap at 1 kHz", "nV/rtHz"),
        ("range09_rppd_nv_1khz", "share of the top rppd unit at 1 kHz, 0.9 V range", "nV/rtHz"),
        ("core_ua", "core branch current", "uA"),
    ]),
    "line_regulation": ("Line regulation", [
        ("range06_uv_per_v", "VREF change over avdd from 3.0 V to 3.6 V, 0.6 V range", "uV/V"),
        ("range09_uv_per_v", "VREF change over avdd from 3.0 V to 3.6 V, 0.9 V range", "uV/V"),
        ("range06_spread_uv", "VREF spread over avdd of 3.0 V, 3.3 V and 3.6 V, 0.6 V range", "uV"),
        ("range09_spread_uv", "VREF spread over avdd of 3.0 V, 3.3 V and 3.6 V, 0.9 V range", "uV"),
        ("core_least_ua", "least core branch current over the sweep, both chains", "uA"),
    ]),
    "load_regulation": ("Load regulation", [
        ("range06_zout_ohm", "output impedance at 1 Hz, small signal, 0.6 V range", "Ohm"),
        ("range09_zout_ohm", "output impedance at 1 Hz, small signal, 0.9 V range", "Ohm"),
        ("range06_rout_ohm", "output resistance, load 6 uA plus and minus 0.6 uA, 0.6 V range", "Ohm (uV/uA)"),
        ("range09_rout_ohm", "output resistance, load 9 uA plus and minus 0.9 uA, 0.9 V range", "Ohm (uV/uA)"),
        ("range06_change_uv", "VREF change over the 1.2 uA step, 0.6 V range", "uV"),
        ("range09_change_uv", "VREF change over the 1.8 uA step, 0.9 V range", "uV"),
        ("core_ua", "core branch current", "uA"),
    ]),
}

AREA = [("width_um", "width", "um"), ("height_um", "height", "um"), ("area_um2", "area", "um2")]

RESULT = re.compile(r"^(\w+) (\S+): (.*)$")
PAIR = re.compile(r"(\w+)=(\S+?)(?:,|$)")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
STEPPING = re.compile(r"gmin stepping|source stepping|Transient op started")


def parse_sim(output, corners):
    """Figures of each bench and corner, and the reason of each failed run."""
    figures, failures = {}, {}
    for line in output.split("\n"):
        match = RESULT.match(line.strip())
        if not match or match.group(1) not in BENCHES or match.group(2) not in corners:
            continue
        key, said = (match.group(1), match.group(2)), match.group(3)
        pairs = PAIR.findall(said)
        if not pairs or len(pairs) != len(said.split(", ")):
            failures[key] = said.split("; see ")[0]
            continue
        values = {name: float(value) for name, value in pairs}
        false = [f"{name} is {number(values[name])} uA" for name in CORE_FIGURES
                 if name in values and not CORE_RANGE[0] <= values[name] <= CORE_RANGE[1]]
        if false:
            failures[key] = f"a false operating point, {', '.join(false)}"
        else:
            figures[key] = values
    return figures, failures


def parse_area(output):
    figures = {}
    for line in output.strip().split("\n"):
        match = FIGURE.match(line.strip())
        if not match:
            raise ValueError(f"unread line '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"unread number in '{line.strip()}'") from None
        if not value > 0:
            raise ValueError(f"'{line.strip()}', where a size must be positive")
        figures[match.group(1)] = value
    missing = [name for name, _, _ in AREA if name not in figures]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    return figures


def spread(values, typical):
    """Least, typical and greatest of one figure over the corners, each with its corner."""
    found = {corner: value for corner, value in values.items() if value is not None}
    if not found:
        return ["failed"] * 3
    low = min(found, key=found.get)
    high = max(found, key=found.get)
    typ = number(found[typical]) if typical in found else "failed"
    return [f"{number(found[low])} ({low})", typ, f"{number(found[high])} ({high})"]


def stepped_runs(out, corners):
    """Runs whose seeded operating point needed gmin or source stepping, or ngspice's transient op."""
    found = []
    for bench in BENCHES:
        for corner in corners:
            log = out / "spec" / bench / corner / "seeded.log"
            if log.is_file() and STEPPING.search(log.read_text(errors="replace")):
                found.append(f"{bench} at {corner}")
    return found


def bench_table(bench, corners, figures, failures, typical):
    title, columns = BENCHES[bench]
    rows = []
    for name, about, unit in columns:
        values = {corner: figures.get((bench, corner), {}).get(name) for corner in corners}
        rows.append([about, f"``{name}``", unit, *spread(values, typical)])
    lines = list_table(title, ["Figure", "Name", "Unit", "Min", f"Typ ({typical})", "Max"], rows)
    failed = [f"{corner} ({failures.get((bench, corner), 'no figures printed')})"
              for corner in corners if (bench, corner) not in figures]
    if failed:
        lines += ["The run failed at " + ", ".join(failed) + ".", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/datasheet")
    parser.add_argument("--doc", default="doc/datasheet_figures.rst")
    parser.add_argument("--gds", default="build/gds/bgcore.gds")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    root = Path.cwd()
    loaded = {name: tomllib.loads(Path(name).read_text()) for name in CONFIGS}
    config = loaded[next(iter(CONFIGS))]
    corners = [corner["name"] for corner in config["corner"]]
    typical = corners[0]
    for name, other in loaded.items():
        if other["corner"] != config["corner"]:
            sys.exit(f"datasheet: {name} has other corners than {next(iter(CONFIGS))}")

    # drawn core's bounding box
    python_exe = os.environ.get("PYTHON_EXE")
    if not python_exe:
        sys.exit("datasheet: PYTHON_EXE must name a Python with the klayout module")
    done = subprocess.run([python_exe, "datasheet/area.py", args.gds, "bgcore"], capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"datasheet: the area of bgcore could not be read:\n{done.stdout}{done.stderr}")
    try:
        area = parse_area(done.stdout)
    except ValueError as error:
        sys.exit(f"datasheet: datasheet/area.py printed {error}")

    # every bench at every corner, one configuration after the other
    commands, output, codes = [], "", []
    started = time.monotonic()
    for name, benches in CONFIGS.items():
        command = ["signoff", "sim", name, *benches, "-j", str(args.jobs), "--samples", "0", "--out", args.out]
        done = subprocess.run(command, capture_output=True, text=True)
        sys.stdout.write(done.stdout + done.stderr)
        commands.append(" ".join(command))
        output += done.stdout + done.stderr
        codes.append(done.returncode)
    minutes = (time.monotonic() - started) / 60
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "sim.log").write_text(output)
    figures, failures = parse_sim(output, corners)

    # the power-up transients leave a raw file of about 1 MB a run, which nothing reads afterwards
    for raw in Path(args.out).glob("spec/*/*/settle.raw"):
        raw.unlink()
    stepped = stepped_runs(Path(args.out), corners)

    date = datetime.date.today().isoformat()
    text = ["Datasheet figures", "=================", "",
            "These figures characterise the whole chain where the specification sets no limit. Every run simulates "
            "the drawn core from its extraction (``build/extracted/bgcore_core.spice``), with startup, rangenet and "
            "buffer as schematic, at the three locked corners. Each bench powers the chain up in a transient and "
            "starts its analysis from the node voltages at the end (``measure.settled``). The noise runs use "
            "ngspice's sparse solver, because KLU breaks the noise analysis, so they have a configuration of their "
            "own (``datasheet/datasheet.toml``). The regulation runs use KLU (``datasheet/regulation.toml``), as "
            "the sign-off does, because under the sparse solver the load bench's operating point fell into the "
            "core's zero-current state at ss_3v0_m40c. A run whose core current lies outside 4.4 uA to 6.6 uA is "
            "counted as failed.", "",
            f"This file was written by ``make datasheet`` on {date}, "
            f"{describe_run(root, ('circuits', 'benches', 'measure', 'datasheet', 'layout'))}, "
            f"in {minutes:.1f} minutes. That target runs ``{commands[0]}`` and ``{commands[1]}`` and then writes "
            "this file, so it must not be edited by hand. ``signoff sim`` exited with code "
            f"{' and '.join(map(str, codes))}. Min and max are taken over the corners, and the corner of each is "
            "given in parentheses.", "",
            "Every operating point converged from the power-up state without stepping." if not stepped else
            "The operating point needed gmin or source stepping, or ngspice's transient op, in "
            + ", ".join(stepped) + ". The core current beside those figures shows whether the chain came up.", "",
            "Corners", "-------", ""]
    text += list_table("Corners", ["Corner", "MOS", "avdd (V)", "Temperature (C)", "Passives", "vdl (V)"],
                       [[corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']:g}",
                         corner.get("res", "typ"), f"{corner['params']['vdl']:.2f}"] for corner in config["corner"]])

    text += ["Output noise", "------------", "",
             "The noise analysis runs from 0.1 Hz to 10 MHz at VREF, loaded with 100 kOhm and 5 pF, on each range. "
             "The density at 1 kHz is interpolated on log axes, and the 0.1 Hz to 10 Hz noise is the rms integral "
             "of the spectrum over that band. Its peak-to-peak value is 6.6 times the rms, as is usual for gaussian "
             "noise. The share of one rppd unit is printed to show that the kit's resistors make noise in this "
             "analysis.", ""]
    text += bench_table("noise", corners, figures, failures, typical)
    text += ["Line regulation", "---------------", "",
             "One chain on each range, loaded with 100 kOhm, is powered up at avdd of 3.0 V, and a DC sweep "
             "then takes avdd to 3.6 V in 10 mV steps, each starting from the last. The line regulation is the "
             "change of VREF from 3.0 V to 3.6 V divided by 0.6 V, and the spread is the largest less the least "
             "VREF at 3.0 V, 3.3 V and 3.6 V, which shows a bow that the end points hide.", ""]
    text += bench_table("line_regulation", corners, figures, failures, typical)
    text += ["Load regulation", "---------------", "",
             "A current sink beside the 100 kOhm load is swept by 10% of the nominal load current either way in "
             "a DC sweep, each point starting from the last, one chain at a time. The output resistance is the "
             "drop of VREF per uA of added load. The small-signal output impedance at 1 Hz, from an ac current "
             "into VREF at the settled point, is given beside it.", ""]
    text += bench_table("load_regulation", corners, figures, failures, typical)
    text += ["Area", "----", "",
             f"The bounding box of the top cell ``bgcore`` in ``{args.gds}``, as drawn by ``make layout``.", ""]
    text += list_table("Area of the drawn core", ["Figure", "Value", "Unit"],
                       [[about, number(area[name]), unit] for name, about, unit in AREA])

    Path(args.doc).write_text("\n".join(text))
    missing = [f"{bench} at {corner}" for bench in BENCHES for corner in corners if (bench, corner) not in figures]
    for bench, (_, columns) in BENCHES.items():
        for corner in corners:
            values = figures.get((bench, corner))
            if values is not None:
                missing += [f"{bench}.{name} at {corner}" for name, _, _ in columns if name not in values]
    print(f"datasheet: figures written to {args.doc} ({minutes:.1f} min)")
    if any(codes) or missing:
        print("datasheet: missing " + ", ".join(missing) if missing else "datasheet: signoff sim failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
