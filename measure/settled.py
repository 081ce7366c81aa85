"""Run a bench deck from the state that a power-up transient settles in.

ngspice's own operating point does not converge on the whole chain from a cold start (Newton
wanders off and the pseudo-transient stops with 'timestep too small'), while a transient from
zero settles in a few microseconds. So the deck's circuit is first powered up from zero, the
node voltages at the end become .nodeset lines, and the deck then runs as written.

The parameter settled is 0 in the power-up and 1 in the deck's own run, so a transient deck can
ramp its supply from zero in the first and hold it from the start in the second. Vectors named
with --final are saved in the power-up, and their last values reach the deck's control block as
the vectors settled_NAME, so the deck can check that it starts where the power-up ended.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.I)
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|Undefined parameter|Unable to open input file|RHS .* invalid|no such vector|"
                     r"source stepping failed|Transient op started|Transient op failed", re.M)


# a cold power-up of the 324 HBTs can stop with 'timestep too small', at a 100 ns maximum step
# on some dice and under gear at 20 ns on a few, while trapezoidal integration gets through; the
# power-up only seeds the deck's operating point
POWER_UP_RUNS = (("gear", "100n"), ("gear", "20n"), ("trap", "20n"))

# a seeded operating point whose gmin and source stepping both fail would fall back to ngspice's
# transient operating point, which ramps the sources from zero and can end with every node at
# zero. The deck is run once more, with the HBTs started as the kit has them and 10 TOhm from every
# node to ground (0.1 pA at 1 V). A buffer latched at a rail leaves nodes that only leakage sets,
# and this gives them a defined voltage, so plain Newton converges there in seconds.
SEEDED_RETRY = ".option rshunt=1e13"
OPERATING_POINT_LOST = ("source stepping failed", "Transient op")


# the kit's npn13G2 at hbt_bcs and 60 C or more, biased below about 0.45 V, cycles between two points
# when Newton starts it at ngspice's junction guess (about 0.9 V forward), so a seeded operating point
# at ff_3v6_85c never left its nodeset phase and fell back to gmin stepping, 80 to 140 s each time.
# Decks run with hbt_off use a copy of the subcircuit whose transistor carries 'off', which starts it
# from zero bias instead; the model card and the corner's parameters are the kit's own.
HBT = "npn13G2"
HBT_OFF = "npn13g2_off"

# the drawn core's arrays are 36 and 288 unit npn13G2 on the same four nets, and one VBIC instance a
# unit took most of each time point. Units that share a subcircuit, their nets and their parameters are
# simulated as one instance of a copy of the kit's subcircuit with m set to their count. Every current,
# charge and conductance of the unit scales with m, and its resistances with 1/m, so each unit sits at
# the same internal voltages and the group is the same circuit. The one term that does not scale is
# ngspice's gmin, 1 pS across each junction of each instance: 288 separate units at 9 nA each sat 4.9 uV
# lower in VBE than one instance of 288 at the default gmin, and within 1 nV of it at a gmin of 1e-16.
# In a mismatch sample the kit draws each unit's area with agauss(1, 0.1); the group's area is the mean
# of its units' areas, spread by 0.1/sqrt(count), so the copy draws one area with that spread. Over 200
# seeds, 288 units apart and a group of 288 gave VBE spreads of 0.157 and 0.156 mV and means 12 uV
# apart. The distribution is the same, the draws are not: a sample's figures differ from those of the
# units apart, as they would with other seeds.
HBT_GROUP = "npn13g2_group"
GROUP_OFF = "npn13g2_group_off"
AGAUSS = re.compile(r"agauss\(\s*([^,()]+?)\s*,\s*([^,()]+?)\s*,", re.I)
MULTIPLIER = re.compile(r"(^|\s)m\s*=", re.I)


class SettleError(RuntimeError):
    pass


def split_deck(path):
    """The deck's circuit lines, with includes made absolute, and its control block."""
    path = Path(path)
    if not path.is_file():
        raise SettleError(f"{path}: no such deck")
    lines = path.read_text().split("\n")[1:]
    circuit, control, inside = [], [], False
    for line in lines:
        word = line.strip().split(" ")[0].lower()
        if word == ".control":
            inside = True
        if inside:
            control.append(line)
        elif word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            circuit.append(f".include {(path.parent / name).resolve()}")
        elif word != ".end":
            circuit.append(line)
        if word == ".endc":
            inside = False
    if not control or control[-1].strip().lower() != ".endc":
        raise SettleError(f"{path}: no .control block that ends in .endc")
    return circuit, control


def final_values(raw):
    """Every vector's value at the last time point of an ascii raw file, by its name in the file."""
    text = Path(raw).read_text().split("\n")
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split()[-1])
        points = int(next(line for line in text if line.startswith("No. Points:")).split()[-1])
        start = text.index("Variables:") + 1
        names = [text[start + k].split()[1] for k in range(count)]
        values = [line for line in text[text.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise SettleError(f"{raw}: not an ascii raw file ({error})") from None
    if points < 2 or len(values) != points * count:
        raise SettleError(f"{raw}: {len(values)} values for {points} points of {count} vectors")
    final = values[-count:]
    final[0] = final[0].split()[-1]
    try:
        return {name: float(value) for name, value in zip(names, final)}
    except ValueError as error:
        raise SettleError(f"{raw}: {error}") from None


def last_point(raw):
    """Node voltages at the last time point of an ascii raw file."""
    return {name[2:-1]: value for name, value in final_values(raw).items() if name.startswith("v(") and "#" not in name}


def final_option(text):
    """NAME=VECTOR of --final, as a pair."""
    name, _, vector = text.partition("=")
    if not re.fullmatch(r"[A-Za-z]\w*", name) or not vector.strip():
        raise SettleError(f"--final {text}: expected NAME=VECTOR")
    return name, vector.strip()


def seconds(text):
    """A time such as 40u or 2.5e-5, in seconds."""
    match = re.fullmatch(r"(\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise SettleError(f"{text}: not a time")
    return float(match[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match[2]]


def power_up_deck(top, method, until, stem="", temp=None, finals=(), step="20n"):
    """The power-up transient, which keeps only its last 100 ns, because a raw file of every node over
    the whole power-up of two chains takes about 300 MB. The maximum step is always given because with
    a start time ngspice would take (stop - start)/50."""
    start = seconds(until) - 100e-9
    if start <= 0:
        raise SettleError(f"a power-up of {until} is too short")
    warm = [f"option temp={temp:g}"] if temp is not None else []
    saves = [f"save all {' '.join(vector for _, vector in finals)}"] if finals else []
    return "\n".join([*top, ".param settled=0", ".control", "set num_threads=1", *warm, f"option method={method}",
                      *saves, f"tran 20n {until} {start:.9g} {step}", "set filetype=ascii", f"write {stem}settle.raw",
                      ".endc", ".end", ""])


def seeded_deck(top, control, values, finals=(), options=()):
    """The deck seeded with the power-up's node voltages, and given the last values of the --final vectors.
    Lines in options go after the circuit."""
    seeds = " ".join(f"v({name[2:-1]})={value:.9g}" for name, value in values.items()
                     if name.startswith("v(") and "#" not in name)
    if not seeds:
        raise SettleError("the power-up transient gave no node voltages")
    # the raw file names a device's vector i(@...)
    lowered = {name.lower(): value for name, value in values.items()}
    given = []
    for name, vector in finals:
        key = vector.lower()
        if key.startswith("@"):
            key = f"i({key})"
        if key not in lowered:
            raise SettleError(f"the power-up saved no {vector}")
        given.append(f"let settled_{name} = {lowered[key]:.9g}")
    return "\n".join([*top, *options, ".param settled=1", f".nodeset {seeds}", control[0], *given, *control[1:],
                      ".end", ""])


def kit_hbt(header):
    """The lines of npn13G2's subcircuit in the model file that the header's HBT corner includes."""
    corner = None
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name.lower() == "cornerhbt.lib":
            corner = (Path(words[1]), words[2].lower())
    if corner is None:
        raise SettleError(f"{header}: no HBT corner library")
    library, section = corner
    if not library.is_file():
        raise SettleError(f"{library}: no such file")
    files, inside = [], False
    for line in library.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1].lower() == section:
            inside = True
        elif inside and words and words[0].lower() == ".endl":
            break
        elif inside and len(words) == 2 and words[0].lower() == ".include":
            files.append(library.parent / words[1].strip("'\""))
    for path in files:
        if not path.is_file():
            raise SettleError(f"{library} section {section}: {path} is missing")
        lines = path.read_text(errors="replace").splitlines()
        start = next((number for number, line in enumerate(lines)
                      if line.lower().split()[:2] == [".subckt", HBT.lower()]), None)
        if start is not None:
            end = next((number for number in range(start, len(lines)) if lines[number].lower().startswith(".ends")), None)
            if end is None:
                raise SettleError(f"{path}: {HBT} has no .ends")
            return lines[start:end + 1]
    raise SettleError(f"{library} section {section}: no {HBT} subcircuit")


def hbt_copy(lines, name, off=False, grouped=False):
    """The kit's npn13G2 subcircuit renamed name, with its model renamed name_vbic. With off, its transistor
    carries 'off'. With grouped, it takes a parameter count, the number of units that one instance with m set
    to count stands for, and each agauss in it has its variation divided by sqrt(count)."""
    model = None
    for line in lines:
        if line[:1].lower() == "q":
            model = line.split()[6]
    if model is None:
        raise SettleError(f"{HBT}: no transistor line")
    rename = re.compile(rf"(?<![\w.]){re.escape(model)}(?![\w.])", re.I)
    copied = []
    for line in lines:
        if line.lower().split()[:2] == [".subckt", HBT.lower()]:
            copied.append(re.sub(HBT, name, line, count=1, flags=re.I))
            if grouped:
                copied.append(".param count=1")
            continue
        line = rename.sub(f"{name}_vbic", line)
        if off and line[:1].lower() == "q":
            line = f"{line.rstrip()} off"
        if grouped and "agauss" in line.lower():
            line, found = AGAUSS.subn(r"agauss(\1, (\2)/sqrt(count),", line)
            if found != line.lower().count("agauss"):
                raise SettleError(f"{HBT}: an agauss that is not read here, in '{line.strip()}'")
        copied.append(line)
    return copied


def hbt_off(lines):
    """The kit's npn13G2 subcircuit renamed, with its model renamed and 'off' on its transistor."""
    return hbt_copy(lines, HBT_OFF, off=True)


def grouped_hbts(lines):
    """The lines with the instances of npn13G2 that share a subcircuit, their four nets and their parameters
    written as one instance of the grouped copy, with m and count set to their number, where the first of them
    stood. An instance that has its own m or a continuation line is left as it is. Returns the lines, the
    number of units grouped and the number of groups."""
    kept, first, counts, scope = [], {}, {}, None
    for number, line in enumerate(lines):
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:1] == [".subckt"]:
            scope = lowered[1:2]
        elif lowered[:1] == [".ends"]:
            scope = None
        following = lines[number + 1].lstrip()[:1] if number + 1 < len(lines) else ""
        if (len(words) >= 6 and lowered[0].startswith("x") and lowered[5] == HBT.lower() and following != "+"
                and not MULTIPLIER.search(" ".join(words[6:]))):
            key = (str(scope), *lowered[1:5], *sorted(lowered[6:]))
            if key in first:
                counts[key] += 1
                continue
            first[key], counts[key] = len(kept), 1
        kept.append(line)
    groups = [key for key in first if counts[key] > 1]
    for key in groups:
        words = kept[first[key]].split()
        kept[first[key]] = " ".join([*words[:5], HBT_GROUP, *words[6:], f"m={counts[key]}", f"count={counts[key]}"])
    return kept, sum(counts[key] for key in groups), len(groups)


def netlist_grouped(netlist, header, folder):
    """A copy of the cells, in folder, whose parallel npn13G2 units are grouped, with the grouped copy of the
    corner's npn13G2 in front."""
    original = Path(netlist).read_text().splitlines()
    lines, units, groups = grouped_hbts(original)
    copy = hbt_copy(kit_hbt(header), HBT_GROUP, grouped=True) if groups else []
    path = Path(folder).resolve() / "cells_grouped.spice"
    path.write_text("\n".join([f"* cells with {units} parallel npn13G2 units in {groups} instances, written by measure.settled",
                                *copy, *lines, ""]))
    return path


def netlist_with_hbt_off(netlist, header, folder, stem=""):
    """A copy of the cells whose HBT instances, single or grouped, use the copies with 'off', with those copies in
    front."""
    single = re.compile(rf"^(x\S*\s.*?\s){HBT}(\s|$)", re.I)
    group = re.compile(rf"^(x\S*\s.*?\s){HBT_GROUP}(\s|$)", re.I)
    original = Path(netlist).read_text().splitlines()
    cells = [group.sub(rf"\g<1>{GROUP_OFF}\g<2>", single.sub(rf"\g<1>{HBT_OFF}\g<2>", line)) for line in original]
    if cells == original:
        raise SettleError(f"{netlist}: no {HBT} instance")
    kit = kit_hbt(header)
    path = Path(folder) / f"{stem}cells_hbt_off.spice"
    path.write_text("\n".join(["* cells with the HBTs started off, written by measure.settled", *hbt_off(kit),
                                *hbt_copy(kit, GROUP_OFF, off=True, grouped=True), *cells, ""]))
    return path


def with_params(lines, params):
    """The lines with each named .param set to its given value; a name with no .param line fails."""
    found, changed = set(), []
    for line in lines:
        match = re.match(r"^\.param\s+(\w+)\s*=", line, re.I)
        if match and match[1] in params:
            line = f".param {match[1]} = {params[match[1]]}"
            found.add(match[1])
        changed.append(line)
    if found != set(params):
        raise SettleError(f"no .param line for {', '.join(sorted(set(params) - found))}")
    return changed


def param_option(text):
    """NAME=VALUE of --param, as a pair."""
    name, _, value = text.partition("=")
    if not re.fullmatch(r"[A-Za-z]\w*", name) or not value.strip():
        raise SettleError(f"--param {text}: expected NAME=VALUE")
    return name, value.strip()


def deck_top(deck, header, netlist, circuit):
    """The deck's title, the corner's header, the cells and the deck's own circuit lines."""
    return [f"* {Path(deck).stem}", f".include {header}", f".include {netlist}", *circuit]


def signoff_environment():
    """The run folder, the corner's header and the cells, as signoff gives them to a command bench, with the
    cells' parallel npn13G2 units grouped."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SettleError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    return folder, header, netlist_grouped(netlist, header, folder)


def print_figures(text, name):
    """The figures of a deck's log, printed for signoff; a deck that printed none fails."""
    printed = figures(text)
    if not printed:
        raise SettleError(f"{name} printed no figure")
    print("\n".join(printed))


def ngspice(deck, folder):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{deck.stem}.log").write_text(text)
    bad = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if done.returncode or bad:
        raise SettleError(f"{deck.name} failed (exit {done.returncode}): {'; '.join(bad[:3])}; see {folder / deck.stem}.log")
    return text


def settle_and_run(deck, folder, header, netlist, temp=None, until="40u", stem="", finals=(), hbt_off=False, params=None):
    """Power the deck's circuit up from zero, then run the deck seeded with the final node voltages,
    with the HBTs started off if hbt_off is set, and params setting .param lines of the deck.

    Returns the deck's log. The files are named settle.*, seeded.* with the stem in front, so two
    decks can share a folder."""
    folder = Path(folder)
    circuit, control = split_deck(deck)
    if params:
        circuit = with_params(circuit, params)
    top = deck_top(deck, header, netlist, circuit)

    # power-up from zero
    settle = folder / f"{stem}settle.sp"
    for number, (method, step) in enumerate(POWER_UP_RUNS, 1):
        settle.write_text(power_up_deck(top, method, until, stem, temp, finals, step))
        try:
            ngspice(settle, folder)
            break
        except SettleError as error:
            if number == len(POWER_UP_RUNS) or "Timestep too small" not in str(error):
                raise
            print(f"settled: power-up with method={method} at a {step} maximum step stopped on a time step, "
                  f"retried with method={POWER_UP_RUNS[number][0]} at {POWER_UP_RUNS[number][1]}", file=sys.stderr)
    values = final_values(folder / f"{stem}settle.raw")

    # the deck itself, seeded
    started = top
    if hbt_off:
        started = deck_top(deck, header, netlist_with_hbt_off(netlist, header, folder, stem), circuit)
    seeded = folder / f"{stem}seeded.sp"
    seeded.write_text(seeded_deck(started, control, values, finals))
    try:
        return ngspice(seeded, folder)
    except SettleError as error:
        if not any(text in str(error) for text in OPERATING_POINT_LOST):
            raise
        print(f"settled: {seeded.name} lost its operating point ({error}); retried with the kit's HBTs and "
              f"{SEEDED_RETRY}", file=sys.stderr)
    seeded.write_text(seeded_deck(top, control, values, finals, [SEEDED_RETRY]))
    return ngspice(seeded, folder)


def figures(text):
    return [line.strip() for line in text.split("\n") if FIGURE.match(line) and not line.lstrip().startswith(("v(", "i("))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--temp", type=float, help="power up at this temperature instead of the corner's")
    parser.add_argument("--until", default="40u", help="length of the power-up transient")
    parser.add_argument("--hbt-off", action="store_true",
                        help="start the HBTs off in the seeded deck (never where a sweep or an unseeded point follows)")
    parser.add_argument("--final", action="append", default=[], metavar="NAME=VECTOR",
                        help="give the deck VECTOR's last value in the power-up as the vector settled_NAME")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE", help="set a .param of the deck")
    args = parser.parse_args(argv)
    finals = [final_option(text) for text in args.final]
    params = dict(param_option(text) for text in args.param)

    folder, header, netlist = signoff_environment()
    text = settle_and_run(args.deck, folder, header, netlist, args.temp, args.until, finals=finals,
                          hbt_off=args.hbt_off, params=params)
    print_figures(text, "seeded.sp")


if __name__ == "__main__":
    try:
        main()
    except SettleError as error:
        sys.exit(f"settled: {error}")
