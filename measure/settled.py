"""Run a bench deck from the state that a power-up transient settles in.

ngspice's own operating point does not converge on the whole chain from a cold start (Newton
wanders off and the pseudo-transient stops with 'timestep too small'), while a transient from
zero settles in a few microseconds. So the deck's circuit is first powered up from zero, the
node voltages at the end become .nodeset lines, and the deck then runs as written.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.I)
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|Undefined parameter|Unable to open input file|RHS .* invalid|no such vector", re.M)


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


def last_point(raw):
    """Node voltages at the last time point of an ascii raw file."""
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
    voltages = {}
    for name, value in zip(names, final):
        if name.startswith("v(") and "#" not in name:
            voltages[name[2:-1]] = float(value)
    return voltages


def ngspice(deck, folder):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{deck.stem}.log").write_text(text)
    bad = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if done.returncode or bad:
        raise SettleError(f"{deck.name} failed (exit {done.returncode}): {'; '.join(bad[:3])}; see {folder / deck.stem}.log")
    return text


def settle_and_run(deck, folder, header, netlist, temp=None, until="40u", stem=""):
    """Power the deck's circuit up from zero, then run the deck seeded with the final node voltages.

    Returns the deck's log. The files are named settle.*, seeded.* with the stem in front, so two
    decks can share a folder."""
    folder = Path(folder)
    circuit, control = split_deck(deck)
    top = [f"* {Path(deck).stem}", f".include {header}", f".include {netlist}", *circuit]

    # power-up from zero
    warm = [f"option temp={temp:g}"] if temp is not None else []
    settle = folder / f"{stem}settle.sp"
    for method in POWER_UP_METHODS:
        settle.write_text("\n".join([*top, ".control", "set num_threads=1", *warm, f"option method={method}",
                                     f"tran 20n {until}", "set filetype=ascii", f"write {stem}settle.raw",
                                     ".endc", ".end", ""]))
        try:
            ngspice(settle, folder)
            break
        except SettleError as error:
            if method == POWER_UP_METHODS[-1] or "Timestep too small" not in str(error):
                raise
            print(f"settled: power-up with method={method} stopped on a time step, retried with "
                  f"method={POWER_UP_METHODS[-1]}", file=sys.stderr)
    voltages = last_point(folder / f"{stem}settle.raw")
    if not voltages:
        raise SettleError("the power-up transient gave no node voltages")

    # the deck itself, seeded
    seeds = " ".join(f"v({node})={value:.9g}" for node, value in voltages.items())
    seeded = folder / f"{stem}seeded.sp"
    seeded.write_text("\n".join([*top, f".nodeset {seeds}", *control, ".end", ""]))
    return ngspice(seeded, folder)


def figures(text):
    return [line.strip() for line in text.split("\n") if FIGURE.match(line) and not line.lstrip().startswith(("v(", "i("))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--temp", type=float, help="power up at this temperature instead of the corner's")
    parser.add_argument("--until", default="40u", help="length of the power-up transient")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SettleError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    text = settle_and_run(args.deck, folder, header, netlist, args.temp, args.until)
    printed = figures(text)
    if not printed:
        raise SettleError("seeded.sp printed no figure")
    print("\n".join(printed))


if __name__ == "__main__":
    try:
        main()
    except SettleError as error:
        sys.exit(f"settled: {error}")
