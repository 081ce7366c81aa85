"""Datasheet curves, written as PNGs in doc/.

The curves of VREF against temperature, start-up, range step, supply glitch and output noise come from
benches that this script runs through `signoff sim`, on the extracted core with the other blocks as
schematic. The drift spread over mismatch, the supply rejection against frequency and VREF against trim code at each
corner are read from a sign-off run (`make signoff`), whose folder is given by --signoff-run. Every PNG is generated and
names its source in its metadata: rerun `make plots` after a change to the circuits.
"""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.curves import CurveDataError, read_band, read_samples  # noqa: E402
from measure.noise import NoiseDataError, read_spectrum  # noqa: E402

CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")
TYPICAL = "tt_3v3_27c"
SIGNOFF = "signoff/sauref.toml"
DATASHEET = "datasheet/datasheet.toml"
DRIFT_LIMIT = 60
BAND_LIMIT = 40
TRIM_TARGET = 0.6
TRIM_CODES = range(-32, 32)
RANGES = ("0.6 V", "0.9 V", "1.2 V")
RANGE_PINS = ((RANGES[0], 0.6, ()), (RANGES[1], 0.9, ("level09=1",)), (RANGES[2], 1.2, ("level12=1",)))
OUTPUT = ROOT / "doc"


class PlotError(RuntimeError):
    pass


def simulate(bench, corner, config=SIGNOFF, at=()):
    out = ROOT / "build" / "plots" / "_".join([bench, corner, *(setting.replace("=", "") for setting in at)])
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    command += [word for setting in at for word in ("--at", setting)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise PlotError(f"{bench} at {corner} failed:\n{done.stdout}{done.stderr}")
    folders = sorted((out / "spec" / bench).glob(f"{corner}*"))
    if len(folders) != 1:
        raise PlotError(f"{bench} at {corner} left {len(folders)} run folders in {out / 'spec' / bench}")
    return folders[0]


def ran(bench, corner, config=SIGNOFF):
    return f"signoff sim {config} {bench} --corner {corner} --samples 0, extracted core"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def columns(path):
    if not path.is_file():
        raise PlotError(f"{path} was not written")
    return np.loadtxt(path, ndmin=2)


def plot(name, xlabel, ylabel, curves, source, scale=("linear", "linear"), limit=None):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for x, y, label, *style in curves:
        axes.plot(x, y, *style, label=label)
    if limit is not None:
        axes.axhline(limit[0], color="grey", linestyle="--", linewidth=1, label=limit[1])
    axes.set_xscale(scale[0])
    axes.set_yscale(scale[1])
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3, which="both" if "log" in scale else "major")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT / name, metadata={"Software": "doc/plots.py (make plots)", "Source": source})
    plt.close(figure)


def vref_temperature(args):
    curves = []
    for colour, corner in enumerate(CORNERS):
        for (name, nominal, at), style in zip(RANGE_PINS, (":", "--", "-")):
            data = columns(simulate("drift", corner, at=at) / "drift_curve.txt")
            curves.append((data[:, 0], 100 * (data[:, 1] / nominal - 1), f"{corner}, {name}", f"C{colour}{style}"))
    plot("vref_temperature.png", "temperature (C)", "VREF error from nominal (%)", curves,
         ran("drift", " ".join(CORNERS)) + ", each range (--at level09=1, --at level12=1)")


def startup(args):
    data = columns(simulate("startup", TYPICAL) / "startup_wave.txt")
    plot("startup.png", "time from the start of the supply ramp (us)", "VREF (V)",
         [(data[:, 0] * 1e6, data[:, k], f"{label} range") for k, label in enumerate(RANGES, 1)],
         ran("startup", TYPICAL))


def range_step(args):
    data = columns(simulate("range_step", TYPICAL) / "range_step_wave.txt")
    plot("range_step.png", "time (us), 0.9, 1.2, 0.6, 1.2, 0.9 and 0.6 V from 30 us, 15 us apart", "VREF (V)",
         [(data[:, 0] * 1e6, data[:, 1], TYPICAL)], ran("range_step", TYPICAL))


def supply_glitch(args):
    data = columns(simulate("supply_glitch", TYPICAL) / "supply_glitch_wave.txt")
    time = data[:, 0]
    quiet = (time >= 1e-6) & (time <= 2e-6)
    shown = time >= 1e-6
    if not quiet.any() or time[-1] < 21.9e-6:
        raise PlotError("the supply glitch wave does not cover 1 us to 22 us")
    curves = [(time[shown] * 1e6, 1e3 * (data[shown, k] - data[quiet, k].mean()), label)
              for k, label in enumerate((f"{name} range" for name in RANGES), 1)]
    plot("supply_glitch.png", "time (us), 100 mV square wave at 20 MHz from 2 us to 22 us",
         "VREF change (mV)", curves, ran("supply_glitch", TYPICAL))


def drift_spread(args):
    values = Path(args.signoff_run) / "spec" / "values.csv"
    try:
        samples = read_samples(values, "drift_06_mismatch")
    except CurveDataError as error:
        raise PlotError(str(error)) from None
    missing = [corner for corner in CORNERS if corner not in samples]
    if missing:
        raise PlotError(f"{values} has no drift_06_mismatch samples at {', '.join(missing)}")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for k, corner in enumerate(CORNERS):
        found = samples[corner]
        offsets = np.linspace(-0.25, 0.25, len(found)) if len(found) > 1 else np.zeros(1)
        axes.plot(k + offsets, found, "o", markersize=3, label=f"{corner} ({len(found)} samples)")
    axes.axhline(DRIFT_LIMIT, color="grey", linestyle="--", linewidth=1, label=f"limit {DRIFT_LIMIT} ppm/C")
    axes.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
    axes.set_ylabel("box-method drift, 0.6 V range (ppm/C)")
    axes.set_ylim(0, 1.25 * max(DRIFT_LIMIT, *(max(found) for found in samples.values())))
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=7, ncol=2, loc="upper center")
    figure.tight_layout()
    figure.savefig(OUTPUT / "drift_spread.png",
                   metadata={"Software": "doc/plots.py (make plots)",
                             "Source": f"{shown(values)}, rows drift_06_mismatch of a sign-off run, extracted core"})
    plt.close(figure)


def psrr(args):
    curves, sources = [], []
    for colour, corner in enumerate(CORNERS):
        path = Path(args.signoff_run) / "spec" / "psrr" / corner / "psrr_band.txt"
        try:
            data = read_band(path)
        except CurveDataError as error:
            raise PlotError(str(error)) from None
        curves += [(data[:, 0], data[:, 1], f"{corner}, 0.6 V", f"C{colour}:"),
                   (data[:, 0], data[:, 2], f"{corner}, 0.9 V", f"C{colour}--"),
                   (data[:, 0], data[:, 3], f"{corner}, 1.2 V", f"C{colour}-")]
        sources.append(shown(path))
    plot("psrr.png", "frequency (Hz)", "supply rejection (dB)", curves,
         f"{', '.join(sources)}, psrr bench of a sign-off run, extracted core", scale=("log", "linear"),
         limit=(BAND_LIMIT, "psrr_band limit"))


def read_trim(path):
    """VREF in volts against code from the trim bench's trim_readings.txt, which on the nominal die of a corner holds
    every code."""
    if not path.is_file():
        raise PlotError(f"{path} is missing: the trim bench of a sign-off run writes it")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            code, volts = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise PlotError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if len(words) != 2 or code not in TRIM_CODES or not 0 < volts < 2:
            raise PlotError(f"{path}:{number}: expected a code from -32 to 31 and VREF in volts, got '{line.strip()}'")
        if code in found:
            raise PlotError(f"{path}:{number}: code {code} appears twice")
        found[code] = volts
    missing = [code for code in TRIM_CODES if code not in found]
    if missing:
        raise PlotError(f"{path}: {len(missing)} codes were not read, first {missing[0]}, "
                        "so it is no sweep of a nominal die")
    return np.array(list(TRIM_CODES)), np.array([found[code] for code in TRIM_CODES])


def trim_code(args):
    curves, sources = [], []
    for corner in CORNERS:
        path = Path(args.signoff_run) / "spec" / "trim" / corner / "trim_readings.txt"
        codes, volts = read_trim(path)
        curves.append((codes, volts * 1e3, corner, ".-"))
        sources.append(shown(path))
    plot("trim_code.png", "trim code, 27 C and 3.3 V", "VREF, 0.6 V range (mV)", curves,
         f"{', '.join(sources)}, trim bench of a sign-off run, extracted core",
         limit=(TRIM_TARGET * 1e3, "0.6 V target"))


def noise(args):
    folder = simulate("noise", TYPICAL, DATASHEET)
    curves = []
    for file, label in (("noise_low.txt", "0.6 V range"), ("noise_high.txt", "0.9 V range")):
        try:
            frequency, density, _ = read_spectrum(folder / file)
        except NoiseDataError as error:
            raise PlotError(str(error)) from None
        curves.append((frequency, density * 1e9, label))
    plot("noise.png", "frequency (Hz)", "output noise density (nV/rtHz)", curves,
         ran("noise", TYPICAL, DATASHEET), scale=("log", "log"))


FIGURES = {"drift_spread": drift_spread, "psrr": psrr, "trim_code": trim_code, "vref_temperature": vref_temperature,
           "startup": startup, "range_step": range_step, "supply_glitch": supply_glitch, "noise": noise}


def main(argv=None):
    global OUTPUT
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("figures", nargs="*", metavar="FIGURE", help=f"some of {', '.join(FIGURES)} (default: all)")
    parser.add_argument("--signoff-run", default=str(ROOT / "build" / "signoff" / "sauref"),
                        help="folder of a sign-off run, with spec/values.csv and the psrr and trim benches' runs")
    parser.add_argument("--doc", default=str(OUTPUT), help="folder of the PNGs")
    args = parser.parse_args(argv)
    OUTPUT = Path(args.doc)
    unknown = [name for name in args.figures if name not in FIGURES]
    if unknown:
        parser.error(f"no figure {', '.join(unknown)}")

    # every figure is tried, and each one that could not be drawn is named at the end
    failed = []
    for name in args.figures or FIGURES:
        try:
            FIGURES[name](args)
            print(f"plots: {shown(OUTPUT / name)}.png written")
        except PlotError as error:
            failed.append(name)
            print(f"plots: {name} failed: {error}", file=sys.stderr)
    if failed:
        sys.exit(f"plots: {len(failed)} of {len(args.figures or FIGURES)} figures were not drawn: {', '.join(failed)}")


if __name__ == "__main__":
    main()
