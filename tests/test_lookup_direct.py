import os
import shutil
import subprocess

import numpy as np
import pytest

from gmid import sweep
from gmid.lookup import RangeError, load, lookup

SEED = 1729
COUNT = 12
LENGTH_RANGES = {"short": (0.45, 1.0), "long": (4.5, 10.0)}
VDS_RANGE = (0.2, 3.2)
VSB_RANGE = (0.0, 1.45)
RATIOS = ("ID_W", "GM_ID", "GM_GDS", "GM_CGG")
REGIONS = ("weak", "strong")

# weak inversion runs from ten times the current floor to just past the
# gm/ID peak, strong inversion from gm/ID = 6 to the top of the VGS axis
WEAK_FLOOR = 10.0
PEAK_MARGIN = 0.15
STRONG_GM_ID = 6.0
VGS_TOP = 3.25

# the sizing script reads ID/W at up to 90% of the gm/ID peak, so a driven
# lookup may refuse only above that, or where the gm/ID is also reached below
# the peak
REFUSAL_FRACTION = 0.9

# Limits are (median, worst) relative errors set just above what this seed
# gives. Off the grid, weak inversion is limited by the 0.3 V VSB step and the
# 0.45 to 0.6 um L step (13% worst on ID/W), and a driven lookup multiplies the
# gm/ID error by up to the lookup's sensitivity limit of 15. The pmos table on
# a linear scale gave 29% (weak) and 0.16% (strong) median error on gm/Cgg.
TOLERANCE = {
    "weak": {"ID_W": (0.02, 0.15), "GM_ID": (0.005, 0.03), "GM_GDS": (0.02, 0.08),
             "GM_CGG": (0.03, 0.15)},
    "strong": {"ID_W": (5e-4, 0.02), "GM_ID": (5e-4, 0.015), "GM_GDS": (1e-3, 0.03),
               "GM_CGG": (5e-4, 0.015)},
}
DRIVEN_TOLERANCE = {"weak": 0.12, "strong": 0.01}
INVERSE_TOLERANCE = 1e-6


def nearest(values, value):
    return int(np.argmin(np.abs(np.asarray(values) - value)))


def vgs_range(table, region, length, vds, vsb):
    """VGS limits of a region, read from the nearest grid column of the table."""
    axes = table.axes
    index = (nearest(axes["L"], length), slice(None), nearest(axes["VDS"], vds),
             nearest(axes["VSB"], vsb))
    vgs = axes["VGS"]
    density = table.data["ID_W"][index]
    gm_id = table.data["GM_ID"][index]
    peak = int(np.argmax(np.where(density >= table.floor, gm_id, -np.inf)))
    if region == "weak":
        low = np.interp(np.log(WEAK_FLOOR * max(table.floor, 1e-15)), np.log(density), vgs)
        return low, vgs[peak] + PEAK_MARGIN
    upper = slice(peak, None)
    low = np.interp(-STRONG_GM_ID, -gm_id[upper], vgs[upper])
    return low, VGS_TOP


def draw(kind, rng):
    table = load(kind)
    points = []
    for shortest, longest in LENGTH_RANGES.values():
        for region in REGIONS:
            for _ in range(COUNT):
                length = round(float(np.exp(rng.uniform(np.log(shortest), np.log(longest)))), 4)
                vds = round(float(rng.uniform(*VDS_RANGE)), 4)
                vsb = round(float(rng.uniform(*VSB_RANGE)), 4)
                low, high = vgs_range(table, region, length, vds, vsb)
                vgs = round(float(rng.uniform(low, high)), 4)
                points.append({"kind": kind, "region": region,
                               "L": length, "VGS": vgs, "VDS": vds, "VSB": vsb})
    return points


def deck(kit, kind, points):
    model, sign = sweep.DEVICES[kind]
    area = sweep.WIDTH * sweep.DIFFUSION
    perimeter = 2 * (sweep.WIDTH + sweep.DIFFUSION)
    lines = [f"lookup check {kind}", sweep.header(kit)]
    for number, point in enumerate(points):
        lines += [
            f"vd{number} d{number} 0 {sign * point['VDS']:.6g}",
            f"vg{number} g{number} 0 {sign * point['VGS']:.6g}",
            f"vb{number} b{number} 0 {-sign * point['VSB']:.6g}",
            f"xm{number} d{number} g{number} 0 b{number} {model} w={sweep.WIDTH:.6g}u "
            f"l={point['L']:.6g}u ng=1 as={area:.6g}p ad={area:.6g}p ps={perimeter:.6g}u "
            f"pd={perimeter:.6g}u",
        ]
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "op"]
    for number in range(len(points)):
        probes = " ".join(sweep.probe_name(model, probe, f"xm{number}") for probe in sweep.PROBES)
        lines.append(f"wrdata point{number}.txt {probes}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(kit, folder, kind, points):
    model, _ = sweep.DEVICES[kind]
    (folder / f"{kind}.sp").write_text(deck(kit, kind, points))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", f"{kind}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for number, point in enumerate(points):
        values = sweep.read_wrdata(folder / f"point{number}.txt", model, 1, f"xm{number}")
        drain = abs(values["ids"][0])
        gm = values["gm"][0]
        cgg = values["cgg"][0] + values["cgsol"][0] + values["cgdol"][0]
        point["simulated"] = {"ID_W": drain / sweep.WIDTH, "GM_ID": gm / drain,
                              "GM_GDS": gm / values["gds"][0], "GM_CGG": gm / cgg}


def refusable(point):
    """Whether a GM_ID-driven lookup may refuse the simulated gm/ID."""
    table = load(point["kind"])
    bias = (point["L"], point["VDS"], point["VSB"])
    density = table.column("ID_W", *bias)
    gm_id = table.column("GM_ID", *bias)
    first = int(np.argmax(density >= table.floor))
    reached_twice = gm_id[max(first - 1, 0)]
    peak = max(gm_id[first:])
    return point["simulated"]["GM_ID"] >= min(REFUSAL_FRACTION * peak, reached_twice)


def compare(point):
    bias = {name: point[name] for name in ("L", "VDS", "VSB")}
    simulated = point["simulated"]
    errors = {}
    for ratio in RATIOS:
        value = lookup(point["kind"], ratio, VGS=point["VGS"], **bias)
        errors[ratio] = abs(value / simulated[ratio] - 1)

    # the table against itself, then against the simulation
    tabulated = lookup(point["kind"], "GM_ID", VGS=point["VGS"], **bias)
    try:
        value = lookup(point["kind"], "ID_W", GM_ID=tabulated, **bias)
        errors["inverse"] = abs(value / lookup(point["kind"], "ID_W", VGS=point["VGS"], **bias) - 1)
    except RangeError:
        errors["inverse"] = None
    try:
        value = lookup(point["kind"], "ID_W", GM_ID=simulated["GM_ID"], **bias)
        errors["driven"] = abs(value / simulated["ID_W"] - 1)
    except RangeError:
        errors["driven"] = None
    errors["refusable"] = refusable(point)
    return errors


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    try:
        kit = sweep.model_dir()
    except sweep.SweepError as error:
        pytest.fail(str(error))
    folder = tmp_path_factory.mktemp("direct")
    sweep.write_spiceinit(folder, kit)
    rng = np.random.default_rng(SEED)
    points = []
    for kind in sweep.DEVICES:
        drawn = draw(kind, rng)
        simulate(kit, folder, kind, drawn)
        points += drawn
    for point in points:
        point["errors"] = compare(point)
    return points


def describe(point):
    return (f"{point['kind']} L={point['L']:g} VGS={point['VGS']:g} VDS={point['VDS']:g} "
            f"VSB={point['VSB']:g}")


def selected(measured, kind, region):
    return [point for point in measured if point["kind"] == kind and point["region"] == region]


@pytest.mark.parametrize("region", REGIONS)
@pytest.mark.parametrize("kind", sorted(sweep.DEVICES))
def test_ratios_match_simulation(measured, kind, region):
    points = selected(measured, kind, region)
    wrong = []
    for ratio in RATIOS:
        median, worst = TOLERANCE[region][ratio]
        errors = [point["errors"][ratio] for point in points]
        if np.median(errors) > median:
            wrong.append(f"{ratio} median {100 * np.median(errors):.3f}% above {100 * median:g}%")
        for point, error in zip(points, errors):
            if error > worst:
                wrong.append(f"{ratio} {100 * error:.2f}% at {describe(point)}")
    assert not wrong, "; ".join(wrong)


@pytest.mark.parametrize("region", REGIONS)
@pytest.mark.parametrize("kind", sorted(sweep.DEVICES))
def test_driven_lookup_exact_or_refused(measured, kind, region):
    wrong = []
    for point in selected(measured, kind, region):
        errors = point["errors"]
        for name, tolerance in (("inverse", INVERSE_TOLERANCE),
                                ("driven", DRIVEN_TOLERANCE[region])):
            if errors[name] is None and not errors["refusable"]:
                wrong.append(f"{name} refused at {describe(point)}")
            elif errors[name] is not None and errors[name] > tolerance:
                wrong.append(f"{name} ID_W from GM_ID {100 * errors[name]:.3g}% off at "
                             f"{describe(point)}")
    assert not wrong, "; ".join(wrong)
