"""Datasheet curves: VREF against temperature at each corner, and start-up at tt.

Runs the drift and startup benches through `signoff sim`, on the extracted core
with the other blocks as schematic, and writes doc/vref_temperature.png and doc/startup.png. The PNGs are generated:
rerun `make plots` after a change to the circuits.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_3v3_27c", "ss_3v0_m40c", "ff_3v6_85c")
NOTE = {"Software": "doc/plots.py, from signoff sim on the extracted core"}


def simulate(bench, corner):
    out = ROOT / "build" / "plots" / f"{bench}_{corner}"
    done = subprocess.run(["signoff", "sim", "signoff/sauref.toml", bench, "--corner", corner, "--samples", "0",
                           "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"plots: {bench} at {corner} failed:\n{done.stdout}{done.stderr}")
    return out / "spec" / bench / corner


def columns(path):
    if not path.is_file():
        sys.exit(f"plots: {path} was not written")
    return np.loadtxt(path, ndmin=2)


def plot(name, xlabel, ylabel, curves):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for x, y, label in curves:
        axes.plot(x, y, label=label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, metadata=NOTE)


def main():
    curves = []
    for corner in CORNERS:
        data = columns(simulate("drift", corner) / "drift_curve.txt")
        curves.append((data[:, 0], data[:, 1] * 1e3, corner))
    plot("vref_temperature.png", "temperature (C)", "VREF, 0.6 V range (mV)", curves)

    data = columns(simulate("startup", "tt_3v3_27c") / "startup_wave.txt")
    plot("startup.png", "time from the start of the supply ramp (us)", "VREF (V)",
         [(data[:, 0] * 1e6, data[:, 1], "0.6 V range"), (data[:, 0] * 1e6, data[:, 2], "0.9 V range")])


if __name__ == "__main__":
    main()
