"""Run the crossings benches through signoff sim and write the record in doc/crossings.rst."""

import argparse
import datetime
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

BENCHES = {
    "startup": ("Start-up", [("settle_us", "settle (us)"), ("final_error_pct", "final error (%)"),
                             ("range06_settle_us", "0.6 V settle (us)"), ("range09_settle_us", "0.9 V settle (us)")]),
    "drift": ("Drift", [("box_ppm", "box drift (ppm/C)"), ("vref_cold_v", "VREF at -40 C (V)"),
                        ("vref_hot_v", "VREF at 85 C (V)"), ("core_least_ua", "least core current (uA)")]),
    "buffer_loop": ("Buffer loop", [("phase_margin_deg", "phase margin (deg)")]),
    "range_step": ("Range step", [("settle_us", "settle (us)"), ("up_settle_us", "up (us)"),
                                  ("down_settle_us", "down (us)"), ("final_up", "VREF high (V)"),
                                  ("final_down", "VREF low (V)")]),
    "powerup": ("Power-up", [("absent_error_pct", "error, vdl absent (%)"), ("absent_range06", "0.6 V, vdl absent"),
                             ("absent_settle_us", "settle after 3.0 V (us)"), ("late_error_pct", "error, vdl late (%)"),
                             ("late_range06", "0.6 V, vdl late")]),
}

RESULT = re.compile(r"^(\w+) (\S+): (.*)$")
PAIR = re.compile(r"(\w+)=(\S+?)(?:,|$)")


def corner_text(corner):
    passives = corner.get("res", "typ")
    return [corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']:g}", passives,
            f"{corner['params']['vdl']:.2f}"]


def bound_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def check_bounds(rows, locked):
    """Stop when a row bounds a locked figure differently from the lock."""
    for row in rows:
        for fixed in locked:
            if fixed["figure"] == row["figure"] and not fixed.get("stretch"):
                if (fixed.get("min"), fixed.get("max")) != (row.get("min"), row.get("max")):
                    sys.exit(f"crossings: row {row['name']} bounds {row['figure']} unlike the locked row {fixed['name']}")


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


def describe_run(root, folders=("circuits", "benches", "measure", "crossings")):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *folders],
                             cwd=root, capture_output=True, text=True).stdout.split("\n")
    changed = sorted({line[3:].strip().split("/")[0] + "/" for line in changed if line.strip()})
    if not commit:
        return "outside a git checkout"
    if not changed:
        return f"on commit {commit}"
    folders = [f"``{name}``" for name in changed]
    listed = folders[0] if len(folders) == 1 else ", ".join(folders[:-1]) + " and " + folders[-1]
    return f"on the working tree of commit {commit}, with uncommitted changes in {listed}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    root = Path.cwd()
    config = tomllib.loads(Path(args.config).read_text())
    locked = tomllib.loads(Path("signoff/sauref.limits.toml").read_text())["spec"]
    corners = {corner["name"]: corner for corner in config["corner"]}
    rows = config["spec"]
    check_bounds(rows, locked)

    # run every bench at the corners of its rows
    command = ["signoff", "sim", args.config, *BENCHES, "-j", str(args.jobs), "--samples", "0", "--out", args.out]
    started = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True)
    minutes = (time.monotonic() - started) / 60
    output = done.stdout + done.stderr
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "sim.log").write_text(output)
    sys.stdout.write(output)

    figures, failures = {}, {}
    for line in output.split("\n"):
        match = RESULT.match(line.strip())
        if not match or match.group(1) not in BENCHES or match.group(2) not in corners:
            continue
        key, said = (match.group(1), match.group(2)), match.group(3)
        pairs = PAIR.findall(said)
        if pairs and len(pairs) == len(said.split(", ")):
            figures[key] = {name: float(value) for name, value in pairs}
        else:
            failures[key] = said.split("; see ")[0]

    # which corners each bench ran at
    runs = {bench: [] for bench in BENCHES}
    for row in rows:
        bench = row["figure"].split(".")[0]
        for name in row.get("corners", corners):
            if name not in runs[bench]:
                runs[bench].append(name)
    for bench in runs:
        runs[bench].sort(key=list(corners).index)

    # verdicts
    misses = []
    for row in rows:
        bench, figure = row["figure"].split(".")
        for name in runs[bench]:
            value = figures.get((bench, name), {}).get(figure)
            if value is None:
                reason = failures.get((bench, name), "the run printed no such figure")
                misses.append(f"{row['about']} ({row['name']}) has no figure at {name} ({reason}).")
            elif not holds(row, value):
                misses.append(f"{row['about']} ({row['name']}) is {number(value)} at {name}, against {bound_text(row)}.")

    date = datetime.date.today().isoformat()
    shown = " ".join(["signoff", "sim", args.config, *BENCHES, "-j", str(args.jobs), "--samples", "0", "--out", args.out])
    text = ["Crossings", "=========", "",
            "The locked corners pair slow transistors with slow passives at the low supply and cold, and fast ones "
            "with fast passives at the high supply and hot. The specification's ranges also allow the crossings "
            "below, where a block can stop working although every locked corner passes. Each block's shortest "
            "bench is run once at each crossing, outside CI, and held to the bound of the locked or project row "
            "on the same figure. The power-up bench ramps avdd over 1 ms with the range pin low, first with vdl "
            "absent and then with vdl arriving 1 ms after avdd is up, and checks that the range latch powers up "
            "on the 0.6 V tap. A power-up settle time of 0 means that VREF was already within 1% when avdd reached "
            "3.0 V. The drift bench sweeps temperature itself, so its corners differ only in process, "
            "supply and passives.", "",
            f"The figures below come from the schematic of every block, the drawn core included, and were written by ``make crossings`` "
            f"on {date}, {describe_run(root)}, in {minutes:.1f} minutes. That target runs ``{shown}`` "
            f"and then writes this file, so it must not be edited by hand. ``signoff sim`` exited with code {done.returncode}.", "",
            "Corners", "-------", "",
            "Passives are the corner of the resistors, capacitors and HBTs together, and typ means the kit's "
            "typical models. In the MOS skews, sf is slow NMOS with fast PMOS. Only range_step and powerup run at the "
            "skews, and those at 3.6 V with vdl at 1.08 V are the level shifter's hard case.", ""]
    text += list_table("Crossings", ["Corner", "MOS", "avdd (V)", "Temperature (C)", "Passives", "vdl (V)",
                                     "Benches"],
                       [corner_text(corner) + [", ".join(bench for bench in runs if name in runs[bench])]
                        for name, corner in corners.items()])

    text += ["Bounds", "------", ""]
    fixed = {row["figure"] for row in locked if not row.get("stretch")}
    text += list_table("Bounds", ["Row", "Figure", "Bound", "Held by"],
                       [[row["about"], f"``{row['figure']}``", bound_text(row),
                         "locked limit" if row["figure"] in fixed else "project row"] for row in rows])

    text += ["Results", "-------", "",
             "A figure is met when it lies within every bound on it. A run that failed is marked so, and its log is "
             f"kept under ``{args.out}/spec``.", ""]
    for bench, (title, columns) in BENCHES.items():
        bench_rows = [row for row in rows if row["figure"].startswith(bench + ".")]
        table = []
        for name in runs[bench]:
            values = figures.get((bench, name))
            if values is None:
                table.append([name, *["failed"] * len(columns), "run failed"])
                continue
            cells = [number(values[key]) if key in values else "none" for key, _ in columns]
            missed = [row["name"] for row in bench_rows
                      if row["figure"].split(".")[1] not in values or not holds(row, values[row["figure"].split(".")[1]])]
            table.append([name, *cells, "missed: " + ", ".join(missed) if missed else "met"])
        text += [title, "~" * len(title), ""]
        text += list_table(title, ["Corner", *[heading for _, heading in columns], "Status"], table)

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
