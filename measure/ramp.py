"""Run a transient deck at its own maximum step, and once more at its output step if ngspice stops on a time step.

A run's cost follows its number of time points, and the benches that ramp the supply spend most of
them after VREF has settled, where a 100 ns step gives the same figures as a 20 ns one. During the
ramp, the Q2 array of some dice needs steps near 1e-19 s, which is below ngspice's least step (1e-11
of the maximum) at 100 ns, so such a run stops within the first microsecond and is repeated whole at
the output step. The deck's tran line gives both: tran TSTEP TSTOP TSTART TMAX.
"""

import argparse
import re
import sys
from pathlib import Path

from measure.settled import (SettleError, deck_top, ngspice, param_option, print_figures, signoff_environment, split_deck,
                             with_params)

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


def output_step(control):
    return next(TRAN.match(line)[2] for line in control if TRAN.match(line))


def run(deck, folder, header, netlist, params=None):
    """The deck's log, from the run at its maximum step or else from the one at its output step. params sets
    .param lines of the deck."""
    folder = Path(folder)
    circuit, control = split_deck(deck)
    if params:
        circuit = with_params(circuit, params)
    top = deck_top(deck, header, netlist, circuit)
    path = folder / "run.sp"
    path.write_text("\n".join([*top, *stepped(control), ".end", ""]))
    try:
        return ngspice(path, folder)
    except SettleError as error:
        if "Timestep too small" not in str(error):
            raise
        step = output_step(control)
        where = re.search(r"time = (\S+), timestep", str(error))
        print(f"ramp: stopped on a time step{f' at {where[1]} s' if where else ''}, run again at a maximum step of {step}",
              file=sys.stderr)
    path.write_text("\n".join([*top, *stepped(control, step), ".end", ""]))
    return ngspice(path, folder)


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
