"""Sweep the sg13_hv devices in ngspice and store gm/ID lookup tables.

The tables follow Jespers, "Systematic Design of Analog CMOS Circuits with
Lookup Tables", section 1.2: a 10 um wide device, swept over L, VGS, VDS and
VSB, with ID/W, gm/ID, gm/gds and gm/Cgg stored beside the raw values.
"""

import argparse
import concurrent.futures
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# lengths are in um and ID/W in A/um, as in the tables of the monograph
WIDTH = 10.0
DIFFUSION = 0.34
TEMPERATURE = 27.0
SUPPLY = 3.3

# the hv model card is valid from L = 0.45 um (0.40 um pmos) to 10 um, so
# longer devices are drawn as series stacks of these
LENGTHS = (0.45, 0.6, 0.8, 1.0, 1.3, 1.7, 2.2, 3.0, 4.5, 6.5, 10.0)
VGS_STEP = 0.025
VDS_STEP = 0.1
# ID and gm vanish at VDS = 0, so the ratios are undefined there and the
# first drain point is taken at 25 mV instead
VDS_FIRST = 0.025
VSB_VALUES = (0.0, 0.3, 0.6, 0.9, 1.2, 1.5)

# below this current density the device is off and the model's gm goes
# negative at strong back bias, so gm and gds are only required to be positive
# above it (1 pA in the 10 um device)
ID_W_FLOOR = 1e-13

DEVICES = {
    "nmos": ("sg13_hv_nmos", 1.0),
    "pmos": ("sg13_hv_pmos", -1.0),
}

HEADER_LIBS = (
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
    ("cornerDIO.lib", "dio_tt"),
)
OSDI_FILES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# probed instance values; the PSP cgg is intrinsic only, so the gate overlap
# capacitances are added back to give the total gate capacitance (this sum
# reproduces the model's own fug = gm / (2 pi Cgg))
PROBES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")

BUILD_COMMAND = "python3 -m gmid.sweep --out build/gmid"


class SweepError(RuntimeError):
    pass


def vgs_axis():
    count = int(round(SUPPLY / VGS_STEP)) + 1
    return np.round(np.arange(count) * VGS_STEP, 6)


def vds_axis():
    count = int(round(SUPPLY / VDS_STEP))
    steps = np.round(VDS_STEP * (np.arange(count) + 1), 6)
    return np.concatenate(([VDS_FIRST], steps))


def model_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set, so the IHP SG13G2 models cannot be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models" / "cornerMOShv.lib").is_file():
        raise SweepError(f"no IHP SG13G2 ngspice models under {path}")
    return path


def write_spiceinit(folder, kit):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / 'osdi' / name}" for name in OSDI_FILES]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(kit):
    lines = [f".lib {kit / 'models' / lib} {section}" for lib, section in HEADER_LIBS]
    lines.append(f".include {kit / 'models' / 'sg13g2_bondpad.lib'}")
    lines += [f".temp {TEMPERATURE:g}", f".param vdd={SUPPLY:g}", ".param vdl=1.2"]
    return "\n".join(lines)


def probe_name(model, probe, instance="xm1"):
    return f"@n.{instance}.n{model}[{probe}]"


def deck(kit, device, length, vsb, outputs):
    model, sign = DEVICES[device]
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    vgs_stop = sign * vgs_axis()[-1]
    vds = vds_axis()
    probes = " ".join(probe_name(model, probe) for probe in PROBES)
    return f"""gmid sweep {device} l={length:.4g} vsb={vsb:g}
{header(kit)}
vd d 0 {sign * vds[0]:.6g}
vg g 0 0
vs s 0 0
vb b 0 {-sign * vsb:.6g}
xm1 d g s b {model} w={WIDTH:.6g}u l={length:.6g}u ng=1 as={area:.6g}p ad={area:.6g}p ps={perimeter:.6g}u pd={perimeter:.6g}u
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save {probes}
dc vg 0 {vgs_stop:.6g} {sign * VGS_STEP:.6g}
wrdata {outputs[0]} {probes}
dc vg 0 {vgs_stop:.6g} {sign * VGS_STEP:.6g} vd {sign * vds[1]:.6g} {sign * vds[-1]:.6g} {sign * VDS_STEP:.6g}
wrdata {outputs[1]} {probes}
.endc
.end
"""


def read_wrdata(path, model, rows, instance="xm1"):
    """Read one wrdata file into a dict of probe arrays, checking every value."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"ngspice wrote no output {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SweepError(f"empty ngspice output {path}")
    names = lines[0].split()
    expected = [probe_name(model, probe, instance) for probe in PROBES]
    missing = [name for name in expected if name not in names]
    if missing:
        raise SweepError(f"{path}: missing values {', '.join(missing)}")
    data = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SweepError(f"{path}:{number}: expected {len(names)} values, found {len(fields)}")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{path}:{number}: unreadable value in '{line.strip()}'") from None
    if len(data) != rows:
        raise SweepError(f"{path}: expected {rows} points, found {len(data)}")
    array = np.array(data, dtype=float)
    if not np.all(np.isfinite(array)):
        row = int(np.argwhere(~np.isfinite(array))[0][0]) + 2
        raise SweepError(f"{path}:{row}: value is not a finite number")
    return {probe: array[:, names.index(probe_name(model, probe, instance))] for probe in PROBES}


def run_point(kit, folder, device, length_index, vsb_index):
    model, _ = DEVICES[device]
    length = LENGTHS[length_index]
    vsb = VSB_VALUES[vsb_index]
    stem = f"{device}_l{length_index}_vsb{vsb_index}"
    outputs = [f"{stem}_first.txt", f"{stem}_rest.txt"]
    (folder / f"{stem}.sp").write_text(deck(kit, device, length, vsb, outputs))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"ngspice failed on {device} l={length:g} vsb={vsb:g} "
                         f"(exit {result.returncode}), see {folder / stem}.log")
    vgs_count = len(vgs_axis())
    vds_count = len(vds_axis())
    first = read_wrdata(folder / outputs[0], model, vgs_count)
    rest = read_wrdata(folder / outputs[1], model, vgs_count * (vds_count - 1))
    block = {}
    for probe in PROBES:
        column = np.concatenate((first[probe], rest[probe])).reshape(vds_count, vgs_count)
        block[probe] = column.T
    return length_index, vsb_index, block


def assemble(device, blocks):
    """Turn per-run blocks into the stored table."""
    model, _ = DEVICES[device]
    shape = (len(LENGTHS), len(vgs_axis()), len(vds_axis()), len(VSB_VALUES))
    raw = {probe: np.full(shape, np.nan) for probe in PROBES}
    for length_index, vsb_index, block in blocks:
        for probe in PROBES:
            raw[probe][length_index, :, :, vsb_index] = block[probe]
    axes = {"L": LENGTHS, "VGS": vgs_axis(), "VDS": vds_axis(), "VSB": VSB_VALUES}
    cgg = raw["cgg"] + raw["cgsol"] + raw["cgdol"]
    return build_table(model, axes, np.abs(raw["ids"]), raw["gm"], raw["gds"], cgg)


def build_table(model, axes, drain, gm, gds, cgg, width=WIDTH, floor=ID_W_FLOOR):
    """Stored form of a table, refusing missing or unusable values."""
    axes = {name: np.asarray(values, dtype=float) for name, values in axes.items()}
    shape = tuple(len(axes[name]) for name in ("L", "VGS", "VDS", "VSB"))
    for name, values in (("ID", drain), ("GM", gm), ("GDS", gds), ("CGG", cgg)):
        if np.shape(values) != shape:
            raise SweepError(f"{model}: {name} has shape {np.shape(values)}, expected {shape}")
        if not np.all(np.isfinite(values)):
            index = tuple(int(i) for i in np.argwhere(~np.isfinite(values))[0])
            raise SweepError(f"{model}: {name} missing or not finite at {describe(axes, index)}")

    conducting = drain / width >= floor
    checks = {
        "ID": drain > 0,
        "GM": (gm > 0) | ~conducting,
        "GDS": (gds > 0) | ~conducting,
        "CGG": cgg > 0,
    }
    for name, valid in checks.items():
        if not np.all(valid):
            index = tuple(int(i) for i in np.argwhere(~valid)[0])
            raise SweepError(f"{model}: {name} not positive at {describe(axes, index)}")

    table = {
        "device": np.array(model),
        "W": np.array(width),
        "TEMP": np.array(TEMPERATURE),
        "CORNER": np.array("tt"),
        "ID_W_FLOOR": np.array(floor),
        **axes,
        "ID": drain,
        "GM": gm,
        "GDS": gds,
        "CGG": cgg,
        "ID_W": drain / width,
        "GM_ID": gm / drain,
        "GM_GDS": gm / gds,
        "GM_CGG": gm / cgg,
    }
    for name in ("ID_W", "GM_ID", "GM_GDS", "GM_CGG"):
        if not np.all(np.isfinite(table[name])):
            index = tuple(int(i) for i in np.argwhere(~np.isfinite(table[name]))[0])
            raise SweepError(f"{model}: {name} not finite at {describe(axes, index)}")
    return table


def describe(axes, index):
    return " ".join(f"{name}={axes[name][position]:g}"
                    for name, position in zip(("L", "VGS", "VDS", "VSB"), index))


def table_path(out, device):
    return Path(out) / f"{device}.npz"


def save_table(table, path):
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        np.savez(handle, **table)
    os.replace(partial, path)


def sweep(out, jobs, devices=tuple(DEVICES), keep=False):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for device in devices:
        table_path(out, device).unlink(missing_ok=True)

    kit = model_dir()
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on PATH")
    write_spiceinit(out, kit)
    folder = Path(tempfile.mkdtemp(prefix="work_", dir=out))
    shutil.copy(out / ".spiceinit", folder / ".spiceinit")

    tasks = [(device, length_index, vsb_index)
             for device in devices
             for length_index in range(len(LENGTHS))
             for vsb_index in range(len(VSB_VALUES))]
    results = {device: [] for device in devices}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_point, kit, folder, *task): task for task in tasks}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future][0]].append(future.result())
        except BaseException:
            for pending in futures:
                pending.cancel()
            raise

    tables = {device: assemble(device, results[device]) for device in devices}
    for device, table in tables.items():
        save_table(table, table_path(out, device))
    if not keep:
        shutil.rmtree(folder)
    return [table_path(out, device) for device in devices]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gmid.sweep", description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gmid", help="folder for the tables")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at a time")
    parser.add_argument("--device", choices=sorted(DEVICES), action="append",
                        help="sweep only this device (repeatable)")
    parser.add_argument("--keep", action="store_true", help="keep the decks and logs")
    options = parser.parse_args(argv)
    devices = tuple(options.device) if options.device else tuple(DEVICES)
    try:
        paths = sweep(options.out, max(1, options.jobs), devices, options.keep)
    except SweepError as error:
        print(f"gmid.sweep: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
