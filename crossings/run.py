"""Run the crossings benches through signoff sim and write the record in doc/crossings.rst."""

import argparse
import datetime
import itertools
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

SIGNOFF = "signoff/sauref.toml"

BENCHES = {
    "startup": ("Start-up", [("settle_us", "settle (us)"), ("final_error_pct", "final error (%)"),
                             ("overshoot_pct", "overshoot (%)"), ("range06_settle_us", "0.6 V settle (us)"),
                             ("range09_settle_us", "0.9 V settle (us)")]),
    "drift": ("Drift", [("box_ppm", "box drift (ppm/C)"), ("vref_cold_v", "VREF at -40 C (V)"),
                        ("vref_hot_v", "VREF at 85 C (V)"), ("core_least_ua", "least core current (uA)")]),
    "buffer_loop": ("Buffer loop", [("phase_margin_deg", "phase margin (deg)"), ("core_ua", "core current (uA)")]),
    "range_step": ("Range step", [("settle_us", "settle (us)"), ("up_settle_us", "up (us)"),
                                  ("down_settle_us", "down (us)"), ("final_up", "VREF high (V)"),
                                  ("final_down", "VREF low (V)")]),
    "powerup": ("Power-up", [("absent_error_pct", "error, vdl absent (%)"), ("absent_range06", "0.6 V, vdl absent"),
                             ("absent_settle_us", "settle after 3.0 V (us)"), ("late_error_pct", "error, vdl late (%)"),
                             ("late_range06", "0.6 V, vdl late")]),
    "trim": ("Trim", [("step_pct", "least step (%)", min), ("step_pct", "greatest step (%)", max),
                      ("span_low_pct", "code -32 (%)"), ("span_high_pct", "code 31 (%)"), ("code", "code"),
                      ("untrimmed_pct", "untrimmed (%)"), ("trimmed_pct", "trimmed at 27 C (%)"),
                      ("trimmed_temperature_pct", "trimmed, -40 to 85 C (%)"), ("reach_pct", "reach (%)"),
                      ("core_least_ua", "least core current (uA)")]),
}

# netlists and solver options that the crossings must share with the sign-off
SHARED = ("library", "cell", "spice")

RESULT = re.compile(r"^(\w+) (\S+(?: \w+=\S+)*): (.*)$")
PAIR = re.compile(r"(\w+)=(\S+?)(?:,|$)")
DEFAULT = re.compile(r"\$\{SIGNOFF_(\w+):-([^}]*)\}")
NETLISTS = re.compile(r"^Not a sign-off\. (.*?); runs in ")


class CrossingsError(Exception):
    pass


def read_config(path, root=Path(".")):
    """A configuration with its included files, each row marked as a locked limit or a project row."""
    path = Path(root) / path
    if not path.is_file():
        raise CrossingsError(f"{path}: no such configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: {error}") from error

    included = config.pop("include", [])
    for row in config.get("spec", []):
        row["source"] = "project row"
    for name in [included] if isinstance(included, str) else included:
        extra = read_config(name, root)
        for row in extra.get("spec", []):
            row["source"] = "locked limit"
        for key, value in extra.items():
            if isinstance(value, list) and isinstance(config.get(key, []), list):
                config[key] = value + config.get(key, [])
            elif key in config and config[key] != value:
                raise CrossingsError(f"{path}: {name} sets {key} otherwise")
            else:
                config[key] = value
    return config


def check_netlists(crossings, signoff):
    """Stop unless the crossings simulate the same netlists, with the same options and benches, as the sign-off."""
    for key in SHARED:
        if crossings.get(key) != signoff.get(key):
            raise CrossingsError(f"crossings: [{key}] differs from the sign-off configuration's")
    signed = {bench["name"]: bench for bench in signoff.get("bench", [])}
    ours = {bench["name"]: bench for bench in crossings.get("bench", [])}
    for name in BENCHES:
        if name not in ours:
            raise CrossingsError(f"crossings: no bench {name}")
        if name in signed and ours[name] != signed[name]:
            raise CrossingsError(f"crossings: bench {name} differs from the sign-off configuration's")


def derive_rows(signoff, benches=BENCHES):
    """The sign-off rows on the benches' figures as held at a crossing, and those left out with the reason."""
    typical = {corner["name"] for corner in signoff.get("corner", []) if corner.get("process") == "tt"}
    held, left_out = [], []
    for row in signoff.get("spec", []):
        if row["figure"].split(".")[0] not in benches:
            continue
        if row.get("stretch"):
            left_out.append((row, "a stretch row, which gates nothing"))
            continue
        if "statistic" in row:
            left_out.append((row, f"bounds the {row['statistic']} of its mismatch samples"))
            continue
        if row.get("corners") and set(row["corners"]) <= typical:
            left_out.append((row, "set at the typical corner only"))
            continue

        changes = []
        if row.get("samples"):
            changes.append(f"the nominal die rather than {row['samples']} mismatch samples")
        if row.get("at"):
            conditions = words(f"{name} {words(map(str, listed(value)))}" for name, value in row["at"].items())
            changes.append(f"the crossing's own conditions rather than {conditions}")
        if row.get("corners"):
            changes.append(f"every crossing of its bench rather than {words(row['corners'])}")
        kept = {key: row[key] for key in ("name", "figure", "min", "max", "unit", "about", "source") if key in row}
        held.append(kept | {"held": words(changes) if changes else "as signed off"})
    return held, left_out


def merge_rows(held, own, signoff):
    """The derived rows followed by the crossings' own, each bound once. An own row that repeats a derived row's
    figure and bound only chooses where its bench runs."""
    signed = {row["name"]: row for row in signoff.get("spec", [])}
    bounds = {(row["figure"], row.get("min"), row.get("max")) for row in held}
    rows = list(held)
    for row in own:
        bound = (row["figure"], row.get("min"), row.get("max"))
        twin = signed.get(row["name"])
        if twin and (twin["figure"], twin.get("min"), twin.get("max")) != bound:
            raise CrossingsError(f"crossings: row {row['name']} differs from the sign-off row of that name")
        if bound not in bounds:
            rows.append(row | {"source": "crossings row", "held": "crossings only"})
            bounds.add(bound)
    return rows


def listed(value):
    return value if isinstance(value, list) else [value]


def label(run):
    """A run as signoff sim names it: the crossing, then each condition that a row sets."""
    corner, changes = run
    return " ".join([corner, *(f"{name}={value}" for name, value in changes)])


def bench_runs(rows, corners):
    """The runs of each bench, as (crossing, conditions), from the corner lists and at tables of the crossings' own
    rows. At each crossing the plain run comes first."""
    runs = {bench: [] for bench in BENCHES}
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in runs:
            raise CrossingsError(f"crossings: row {row['name']} is on {bench}, which is no crossings bench")
        at = {name.lower(): listed(value) for name, value in sorted(row.get("at", {}).items())}
        for name in row.get("corners", corners):
            if name not in corners:
                raise CrossingsError(f"crossings: row {row['name']} names no crossing {name}")
            for values in itertools.product(*at.values()):
                run = (name, tuple(zip(at, values)))
                if run not in runs[bench]:
                    runs[bench].append(run)
    if idle := [bench for bench in runs if not runs[bench]]:
        raise CrossingsError(f"crossings: no row runs {', '.join(idle)}")
    for bench in runs:
        runs[bench].sort(key=lambda run: (list(corners).index(run[0]), bool(run[1])))
    return runs


def defaults(config):
    """The value that each bench command gives a condition that no row sets, as in ${SIGNOFF_TRIMCODE:-0}."""
    return {bench["name"]: {name.lower(): value for name, value in DEFAULT.findall(bench.get("command", ""))}
            for bench in config.get("bench", [])}


def numbers(text):
    """A printed figure as a list of numbers: one, or the least and greatest of several (1.2..3.4); None for none."""
    try:
        return [float(part) for part in text.split("..")]
    except ValueError:
        return None


def read_output(output, corners):
    """Figures and failures of each bench at each run, keyed by bench and run label, from what signoff sim printed."""
    figures, failures = {}, {}
    for line in output.split("\n"):
        match = RESULT.match(line.strip())
        if not match or match.group(1) not in BENCHES or match.group(2).split()[0] not in corners:
            continue
        key, said = (match.group(1), match.group(2)), match.group(3)
        pairs = PAIR.findall(said)
        if pairs and len(pairs) == len(said.split(", ")):
            figures[key] = {name: numbers(value) for name, value in pairs}
        else:
            failures[key] = said.split("; see ")[0]
    return figures, failures


def schematic_cells(output, config):
    """The cells that signoff sim says it simulated as schematic, checked against the configured extractions."""
    found = [NETLISTS.match(line.strip()) for line in output.split("\n")]
    found = [match.group(1) for match in found if match]
    if len(found) != 1:
        raise CrossingsError("signoff sim did not say once which netlists it simulated")
    if found[0] == "Configured netlists":
        schematic = []
    elif found[0].startswith("Schematic of ") and " more" not in found[0]:
        schematic = found[0].removeprefix("Schematic of ").split(", ")
    else:
        raise CrossingsError(f"signoff sim named its netlists in a way not read here: {found[0]}")
    extracted = [cell["name"] for cell in config.get("cell", []) if "extracted" in cell]
    if wrong := [name for name in extracted if name in schematic]:
        raise CrossingsError(f"signoff sim simulated {', '.join(wrong)} as schematic although configured extracted")
    return schematic


def corner_text(corner):
    passives = corner.get("res", "typ")
    return [corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']:g}", passives,
            f"{corner['params']['vdl']:.2f}"]


def bench_here(bench, corner, runs, unset):
    """A bench as it runs at one crossing, with the values of any condition that a row sets, or None."""
    here = [changes for name, changes in runs[bench] if name == corner]
    if not here:
        return None
    conditions = list(dict.fromkeys(name for changes in here for name, _ in changes))
    if not conditions:
        return bench
    parts = []
    for name in conditions:
        values = dict.fromkeys(str(dict(changes).get(name, unset.get(bench, {}).get(name, "unset"))) for changes in here)
        parts.append(f"{name} {words(values)}")
    return f"{bench} ({', '.join(parts)})"


def bound_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def holds(row, values):
    within = all(("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
                 for value in values)
    # a lone positive max is met in magnitude, as signoff judges it, so a trim step of -0.2% fails its 0.15%
    if "min" not in row and row.get("max", 0) > 0 and "db" not in (row.get("unit", "") + row["figure"]).lower():
        within = within and max(map(abs, values)) <= row["max"]
    return within


def cell_text(values, column):
    """What a results column shows: its figure, or the least or greatest of a figure printed more than once."""
    figure, _, *pick = column
    if not values.get(figure):
        return "none"
    return number((pick[0] if pick else min)(values[figure]))


def check_bounds(rows, locked):
    """Stop when a row bounds a locked figure differently from the lock."""
    for row in rows:
        for fixed in locked:
            if fixed["figure"] == row["figure"] and not fixed.get("stretch"):
                if (fixed.get("min"), fixed.get("max")) != (row.get("min"), row.get("max")):
                    raise CrossingsError(f"crossings: row {row['name']} bounds {row['figure']} "
                                         f"unlike the locked row {fixed['name']}")


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def number(value):
    return f"{value:.4g}"


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def describe_run(root, folders=("circuits", "benches", "measure", "crossings", "layout", "signoff")):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *folders],
                             cwd=root, capture_output=True, text=True).stdout.split("\n")
    changed = sorted({line[3:].strip().split("/")[0] + "/" for line in changed if line.strip()})
    if not commit:
        return "outside a git checkout"
    if not changed:
        return f"on commit {commit}"
    return f"on the working tree of commit {commit}, with uncommitted changes in {words(f'``{name}``' for name in changed)}"


def prepare(config_path, root=Path(".")):
    """Read and check both configurations, and give the crossings, the rows held there and those left out."""
    config = read_config(config_path, root)
    signoff = read_config(SIGNOFF, root)
    check_netlists(config, signoff)
    check_bounds(config.get("spec", []), [row for row in signoff.get("spec", []) if row["source"] == "locked limit"])
    held, left_out = derive_rows(signoff)
    rows = merge_rows(held, config.get("spec", []), signoff)
    rows.sort(key=lambda row: list(BENCHES).index(row["figure"].split(".")[0]))
    corners = {corner["name"]: corner for corner in config["corner"]}
    runs = bench_runs(config.get("spec", []), corners)
    return config, corners, rows, left_out, runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    root = Path.cwd()
    try:
        config, corners, rows, left_out, runs = prepare(args.config)
    except CrossingsError as error:
        print(error, file=sys.stderr)
        return 2
    unset = defaults(config)

    # run every bench at the crossings and conditions of its rows. The tree is named before the run, because a
    # commit made during it would otherwise be credited with figures that it did not produce.
    state = describe_run(root)
    command = ["signoff", "sim", args.config, *BENCHES, "-j", str(args.jobs), "--samples", "0", "--out", args.out]
    started = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True)
    minutes = (time.monotonic() - started) / 60
    output = done.stdout + done.stderr
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "sim.log").write_text(output)
    sys.stdout.write(output)

    figures, failures = read_output(output, corners)
    try:
        schematic = schematic_cells(output, config)
    except CrossingsError as error:
        print(error, file=sys.stderr)
        return 2
    extracted = [name for name in config["library"]["cells"] if name not in schematic]

    # verdicts
    misses, missed_at = [], {}
    for row in rows:
        bench, figure = row["figure"].split(".")
        for run in runs[bench]:
            where = label(run)
            values = figures.get((bench, where), {}).get(figure)
            if not values:
                reason = failures.get((bench, where), "the run printed no value of it")
                misses.append(f"{row['name']} ({row['figure']}) has no figure at {where} ({reason}).")
            elif not holds(row, values):
                outside = words(number(value) for value in values if not holds(row, [value]))
                misses.append(f"{row['name']} ({row['figure']}) is {outside} at {where}, against {bound_text(row)}.")
            else:
                continue
            missed_at.setdefault(row["name"], []).append(where)

    # runs at conditions that rows add, such as the start-up bench at the ends of the trim code
    added = []
    for bench in runs:
        changed = [changes for _, changes in runs[bench] if changes]
        if not changed:
            continue
        values = {}
        for changes in changed:
            for name, value in changes:
                values.setdefault(name, {})[str(value)] = None
        where = {corner for corner, changes in runs[bench] if changes}
        place = ("at each of its crossings" if where == {corner for corner, _ in runs[bench]}
                 else f"at {words(name for name in corners if name in where)}")
        added.append((bench, f"{words(f'{name} {words(found)}' for name, found in values.items())} {place}"))
    trim_corners = [name for name in corners if any(corner == name for corner, _ in runs["trim"])]
    trim_place = "at every crossing" if len(trim_corners) == len(corners) else f"at {words(trim_corners)}"

    date = datetime.date.today().isoformat()
    shown = " ".join(command)
    if extracted and schematic:
        netlists = (f"The figures below come from the extracted netlist of {words(extracted)} and from the schematics "
                    f"of {words(schematic)}.")
    elif extracted:
        netlists = f"The figures below come from the extracted netlists of {words(extracted)}."
    else:
        netlists = f"The figures below come from the schematics of {words(schematic)}."
    if misses:
        verdict = (f"Bounds were missed in {len(misses)} runs, listed with their figures under Open items: "
                   + "; ".join(f"{name} at {words(places)}" for name, places in missed_at.items()) + ".")
    else:
        verdict = "Every bound was met at every run."
    text = ["Crossings", "=========", "",
            "The locked corners pair slow transistors with slow passives at the low supply and cold, and fast ones "
            "with fast passives at the high supply and hot. The specification's ranges also allow the crossings "
            "below, where a block can stop working although every locked corner passes. Each block's shortest "
            "bench is run at each crossing on the nominal die, outside CI, and held to every locked and project "
            "row on its figures. The power-up bench ramps avdd over 1 ms with the range pin low, first with vdl "
            "absent and then with vdl arriving 1 ms after avdd is up, and checks that the range latch powers up "
            "on the 0.6 V tap. A power-up settle time of 0 means that VREF was already within 1% when avdd reached "
            "3.0 V. The drift bench sweeps temperature itself, so its corners differ only in process, "
            "supply and passives.", "",
            "Every bench except the trim bench holds the trim pins at code 0, the untrimmed design value, unless a "
            f"row below sets another code. The trim bench runs {trim_place}. It reads VREF on the 0.6 V range at "
            "27 C and 3.3 V at every code from -32 to 31, which gives the least and greatest step between "
            "consecutive codes and VREF at both ends of the code against code 0. It then keeps the code whose "
            "reading is nearest 0.6 V and runs the drift deck at that code from -40 C to 85 C at the crossing's "
            "own supply."]
    text[-1] += "".join(f" The {bench} bench also runs at {conditions}." for bench, conditions in added)
    if any(name == "trimcode" for bench in runs for _, changes in runs[bench] for name, _ in changes):
        text[-1] += (" At either end of the code the trim moves VREF away from its design value on purpose, so an "
                     "error from 0.6 V or 0.9 V read there (``startup.final_error_pct``) contains that shift.")
    text += ["",
             f"{netlists} The cells, benches and solver options (``{config['spice']['options']}``) are those of the "
             f"sign-off configuration, which is checked before the run. This file was written by ``make crossings`` "
             f"on {date}, {state}, in {minutes:.1f} minutes. That target runs ``{shown}`` "
             f"and then writes this file, so it must not be edited by hand. ``signoff sim`` exited with code "
             f"{done.returncode}.", "", verdict, ""]

    skews = [name for name, corner in corners.items() if corner["process"] in ("sf", "fs")]
    at_skews = [bench for bench in runs if any(corner in skews for corner, _ in runs[bench])]
    text += ["Corners", "-------", "",
             "Passives are the corner of the resistors, capacitors and HBTs together, and typ means the kit's "
             f"typical models. In the MOS skews, sf is slow NMOS with fast PMOS. Only {words(at_skews)} run at the "
             "skews, and those at 3.6 V with vdl at 1.08 V are the level shifter's hard case. ss_3v0_m40c is the "
             "locked slow corner itself, run beside its crossings.", ""]
    text += list_table("Crossings", ["Corner", "MOS", "avdd (V)", "Temperature (C)", "Passives", "vdl (V)",
                                     "Benches"],
                       [corner_text(corner) + [", ".join(filter(None, (bench_here(bench, name, runs, unset)
                                                                       for bench in runs)))]
                        for name, corner in corners.items()])

    text += ["Bounds", "------", "",
             "Every row of the sign-off configuration on a figure of these benches is held at every run of its "
             "bench" + "".join(f", including the {bench} runs at {conditions}" for bench, conditions in added) +
             ". Mismatch samples, ``at`` conditions and a row's own corner list do not apply at a crossing, so such "
             "a row is held on the nominal die at the crossing's own conditions, as the last column says. The "
             "power-up rows belong to the crossings alone.", ""]
    text += list_table("Bounds", ["Row", "Figure", "Bound", "From", "At the crossings"],
                       [[row["name"], f"``{row['figure']}``", bound_text(row), row["source"], row["held"]]
                        for row in rows])
    if left_out:
        text += ["These sign-off rows on the same benches are not held at the crossings:", ""]
        text += [f"- {row['name']} (``{row['figure']}``, {bound_text(row)}), {reason}." for row, reason in left_out]
        text += [""]

    text += ["Results", "-------", "",
             "A figure is met when it lies within every bound on it. A run that failed is marked so, and its log is "
             f"kept under ``{args.out}/spec``.", ""]
    for bench, (title, columns) in BENCHES.items():
        bench_rows = [row for row in rows if row["figure"].startswith(bench + ".")]
        shown_figures = [column[0] for column in columns]
        columns = columns + [(figure, figure) for figure in dict.fromkeys(row["figure"].split(".")[1] for row in bench_rows)
                             if figure not in shown_figures]
        conditions = list(dict.fromkeys(name for _, changes in runs[bench] for name, _ in changes))
        table = []
        for run in runs[bench]:
            corner, changes = run
            settings = [str(dict(changes).get(name, unset.get(bench, {}).get(name, "unset"))) for name in conditions]
            values = figures.get((bench, label(run)))
            if values is None:
                table.append([corner, *settings, *["failed"] * len(columns), "run failed"])
                continue
            cells = [cell_text(values, column) for column in columns]
            missed = [row["name"] for row in bench_rows
                      if not values.get(row["figure"].split(".")[1]) or not holds(row, values[row["figure"].split(".")[1]])]
            table.append([corner, *settings, *cells, "missed: " + ", ".join(missed) if missed else "met"])
        text += [title, "~" * len(title), ""]
        text += list_table(title, ["Corner", *conditions, *[column[1] for column in columns], "Status"], table)

    text += ["Open items", "----------", ""]
    if misses:
        text += ["These rows are missed at a crossing:", ""] + [f"- {miss}" for miss in misses] + [""]
    else:
        text += ["Every row is met at every crossing it runs at.", ""]

    Path(args.doc).write_text("\n".join(text))
    print(f"crossings: {len(misses)} missed, record written to {args.doc} ({minutes:.1f} min)")
    return 1 if done.returncode or misses else 0


if __name__ == "__main__":
    sys.exit(main())
