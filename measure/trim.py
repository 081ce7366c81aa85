"""Find each die's trim code as a production tester would, and print the trimmed error at 27 C and over temperature.

The search deck powers the chain up at 27 C and 3.3 V at code 0 and reads VREF on the 0.6 V range at
the end of each slot: on a mismatch sample by successive approximation (seven readings), on the nominal
die of a corner at every code in turn, which also gives the step and span of the code. The code read
nearest the target is chosen here, and the drift deck then runs at that code
(power-up at -40 C, sweep to 85 C at the corner's own supply).
"""

import argparse
import os
import re
import sys
from pathlib import Path

from measure import ramp
from measure.settled import SettleError, figures, settle_and_run, signoff_environment

ROOT = Path(__file__).resolve().parent.parent
TARGET = 0.6
CODES = range(-32, 32)
READING = re.compile(r"^\s*trim reading\b(.*)$", re.M)
NUMBER = r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?"


class TrimError(RuntimeError):
    pass


def readings(text, target=TARGET):
    """The search deck's readings (code and VREF less the target in uV), as a dict of code to VREF in volts. A code
    read again keeps its first reading, on which the search decided, because the two can differ by a few uV of
    settling."""
    found = {}
    for rest in READING.findall(text):
        match = re.fullmatch(rf"\s*({NUMBER})\s+({NUMBER})\s*", rest, re.I)
        if not match:
            raise TrimError(f"cannot read the trim reading '{rest.strip()}'")
        code, volts = float(match[1]), target + float(match[2]) / 1e6
        if code != round(code) or round(code) not in CODES:
            raise TrimError(f"trim reading of code {match[1]}, outside -32 to 31")
        if not 0 < volts < 2:
            raise TrimError(f"trim reading of {match[2]} uV from the target at code {match[1]}")
        found.setdefault(round(code), volts)
    if not found:
        raise TrimError("the search deck printed no reading")
    return found


def choose(found, target=TARGET):
    """The read code nearest the target. Unless every code was read, the code beside it on the other side of the
    target must have been read too, so that no nearer code can have been skipped."""
    code = min(found, key=lambda key: (abs(found[key] - target), key))
    if all(key in found for key in CODES):
        return code
    if found[code] <= target:
        beside = code + 1
        bracketed = beside not in CODES or (beside in found and found[beside] > target)
    else:
        beside = code - 1
        bracketed = beside not in CODES or (beside in found and found[beside] <= target)
    if not bracketed:
        raise TrimError(f"code {code} reads {found[code]:.6g} V, but code {beside} was not read on the other side of "
                        f"{target:g} V")
    return code


def steps(found):
    """Least and greatest step between consecutive codes, in % of VREF at code 0, from a reading of every code."""
    missing = [code for code in CODES if code not in found]
    if missing:
        raise TrimError(f"the sweep did not read codes {missing[:4]}")
    rises = [100 * (found[code + 1] - found[code]) / found[0] for code in CODES[:-1]]
    return min(rises), max(rises)


def span(found):
    """VREF at each end of the code, in % of VREF at code 0."""
    return 100 * (found[CODES[0]] / found[0] - 1), 100 * (found[CODES[-1]] / found[0] - 1)


def figure(text, name):
    for line in figures(text):
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise TrimError(f"the drift run printed no {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--search", default=str(ROOT / "benches" / "trim.sp"))
    parser.add_argument("--drift", default=str(ROOT / "benches" / "drift.sp"))
    args = parser.parse_args(argv)
    folder, header, netlist = signoff_environment()

    # search at 27 C and 3.3 V, every code on the nominal die
    sweep = not os.environ.get("SIGNOFF_SEED")
    text = ramp.run(args.search, folder, header, netlist, {"trimsweep": int(sweep)})
    found = readings(text)
    if 0 not in found:
        raise TrimError("the search has no reading at code 0")
    (folder / "trim_readings.txt").write_text("".join(f"{key} {found[key]:.7g}\n" for key in sorted(found)))
    if sweep:
        least, greatest = steps(found)
        low, high = span(found)
        print(f"step_pct = {least:.6g}")
        print(f"step_pct = {greatest:.6g}")
        print(f"span_low_pct = {low:.6g}")
        print(f"span_high_pct = {high:.6g}")
        print(f"reach_pct = {min(-low, high):.6g}")
    code = choose(found)
    print(f"code = {code}")
    print(f"untrimmed_pct = {100 * (found[0] / TARGET - 1):.6g}")
    print(f"trimmed_pct = {100 * (found[code] / TARGET - 1):.6g}")

    # that code over temperature, as the drift bench runs it
    text = settle_and_run(args.drift, folder, header, netlist, temp=-40, until="25u", stem="drift_",
                          params={"trimcode": code})
    errors = [100 * (figure(text, name) / TARGET - 1) for name in ("vref_high_v", "vref_low_v")]
    print(f"trimmed_temperature_pct = {max(errors, key=abs):.6g}")
    print(f"core_least_ua = {figure(text, 'core_least_ua'):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, SettleError) as error:
        sys.exit(f"trim: {error}")
