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


# a cold power-up of the 324 HBTs can stop with 'timestep too small' under gear while
# trapezoidal integration gets through; the power-up only seeds the deck's operating point
POWER_UP_METHODS = ("gear", "trap")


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


def power_up_deck(top, method, until, stem="", temp=None, finals=()):
    """The power-up transient, which keeps only its last 100 ns, because a raw file of every node over
    the whole power-up of two chains takes about 300 MB. The 20 ns maximum step is given because with
    a start time ngspice would take (stop - start)/50."""
    start = seconds(until) - 100e-9
    if start <= 0:
        raise SettleError(f"a power-up of {until} is too short")
    warm = [f"option temp={temp:g}"] if temp is not None else []
    saves = [f"save all {' '.join(vector for _, vector in finals)}"] if finals else []
    return "\n".join([*top, ".param settled=0", ".control", "set num_threads=1", *warm, f"option method={method}",
                      *saves, f"tran 20n {until} {start:.9g} 20n", "set filetype=ascii", f"write {stem}settle.raw",
                      ".endc", ".end", ""])


def seeded_deck(top, control, values, finals=()):
    """The deck seeded with the power-up's node voltages, and given the last values of the --final vectors."""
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
    return "\n".join([*top, ".param settled=1", f".nodeset {seeds}", control[0], *given, *control[1:], ".end", ""])


def ngspice(deck, folder):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{deck.stem}.log").write_text(text)
    bad = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if done.returncode or bad:
        raise SettleError(f"{deck.name} failed (exit {done.returncode}): {'; '.join(bad[:3])}; see {folder / deck.stem}.log")
    return text


def settle_and_run(deck, folder, header, netlist, temp=None, until="40u", stem="", finals=()):
    """Power the deck's circuit up from zero, then run the deck seeded with the final node voltages.

    Returns the deck's log. The files are named settle.*, seeded.* with the stem in front, so two
    decks can share a folder."""
    folder = Path(folder)
    circuit, control = split_deck(deck)
    top = [f"* {Path(deck).stem}", f".include {header}", f".include {netlist}", *circuit]

    # power-up from zero
    settle = folder / f"{stem}settle.sp"
    for method in POWER_UP_METHODS:
        settle.write_text(power_up_deck(top, method, until, stem, temp, finals))
        try:
            ngspice(settle, folder)
            break
        except SettleError as error:
            if method == POWER_UP_METHODS[-1] or "Timestep too small" not in str(error):
                raise
            print(f"settled: power-up with method={method} stopped on a time step, retried with "
                  f"method={POWER_UP_METHODS[-1]}", file=sys.stderr)
    values = final_values(folder / f"{stem}settle.raw")

    # the deck itself, seeded
    seeded = folder / f"{stem}seeded.sp"
    seeded.write_text(seeded_deck(top, control, values, finals))
    return ngspice(seeded, folder)


def figures(text):
    return [line.strip() for line in text.split("\n") if FIGURE.match(line) and not line.lstrip().startswith(("v(", "i("))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--temp", type=float, help="power up at this temperature instead of the corner's")
    parser.add_argument("--until", default="40u", help="length of the power-up transient")
    parser.add_argument("--final", action="append", default=[], metavar="NAME=VECTOR",
                        help="give the deck VECTOR's last value in the power-up as the vector settled_NAME")
    args = parser.parse_args(argv)
    finals = [final_option(text) for text in args.final]

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SettleError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    text = settle_and_run(args.deck, folder, header, netlist, args.temp, args.until, finals=finals)
    printed = figures(text)
    if not printed:
        raise SettleError("seeded.sp printed no figure")
    print("\n".join(printed))


if __name__ == "__main__":
    try:
        main()
    except SettleError as error:
        sys.exit(f"settled: {error}")
