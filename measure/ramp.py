"""Run a transient deck at its own maximum step, and again at half of it and then at its output step if ngspice stops on
a time step.

A run's cost follows its number of time points, and the benches that ramp the supply spend most of
them after VREF has settled, where a 100 ns step gives the same figures as a 20 ns one. During the
ramp, the Q2 array of some dice needs steps near 1e-19 s, which is below ngspice's least step (1e-11
of the maximum) at 100 ns, so such a run stops, most often within the first microsecond, and is
repeated whole. The trim search's runs also stop at a pin change, hundreds of microseconds in, where the
repeat costs more than the run: the nominal sweep at tt_3v3_27c stopped at 334 us after 48 s at 100 ns,
and came through in 61 s at 50 ns and in 89 s at 20 ns. So the first repeat takes half the maximum step.
The deck's tran line gives the steps: tran TSTEP TSTOP TSTART TMAX.
"""

import argparse
import re
import sys
from pathlib import Path

from measure.settled import (SettleError, deck_top, ngspice, param_option, print_figures, seconds, signoff_environment,
                             split_deck, with_params)

TRAN = re.compile(r"^(\s*tran\s+)(\S+)(\s+\S+\s+\S+\s+)(\S+)(.*)$", re.I)


def stepped(control, step=None):
    """The control block with its one tran line's maximum step set to step, or as written."""
    lines, found = [], 0
    for line in control:
        match = TRAN.match(line)
        if match:
            found += 1
            if step is not None:
                line = f"{match[1]}{match[2]}{match[3]}{step}{match[5]}"
        lines.append(line)
    if found != 1:
        raise SettleError(f"expected one tran line with a start time and a maximum step, found {found}")
    return lines


def retry_steps(control):
    """The maximum steps of the repeats after a stop on a time step: half the deck's own, where that is above the
    output step, and then the output step."""
    match = next(TRAN.match(line) for line in control if TRAN.match(line))
    half, output = seconds(match[4]) / 2, seconds(match[2])
    return ([f"{half:.6g}"] if half > output * (1 + 1e-9) else []) + [match[2]]


def run(deck, folder, header, netlist, params=None):
    """The deck's log, from the run at its maximum step or else from the first repeat that does not stop on a time
    step. params sets .param lines of the deck."""
    folder = Path(folder)
    circuit, control = split_deck(deck)
    if params:
        circuit = with_params(circuit, params)
    top = deck_top(deck, header, netlist, circuit)
    path = folder / "run.sp"
    steps = [None, *retry_steps(stepped(control))]
    for number, step in enumerate(steps):
        path.write_text("\n".join([*top, *stepped(control, step), ".end", ""]))
        try:
            return ngspice(path, folder)
        except SettleError as error:
            if "Timestep too small" not in str(error) or number == len(steps) - 1:
                raise
            where = re.search(r"time = (\S+), timestep", str(error))
            print(f"ramp: stopped on a time step{f' at {where[1]} s' if where else ''}, run again at a maximum step "
                  f"of {steps[number + 1]}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE", help="set a .param of the deck")
    args = parser.parse_args(argv)
    params = dict(param_option(text) for text in args.param)
    print_figures(run(args.deck, *signoff_environment(), params), "run.sp")


if __name__ == "__main__":
    try:
        main()
    except SettleError as error:
        sys.exit(f"ramp: {error}")
