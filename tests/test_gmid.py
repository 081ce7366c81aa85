import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from gmid import lookup as lookup_module
from gmid import sweep
from gmid.lookup import RangeError, Table, TableError, lookup, lookup_vgs

CASES = Path(__file__).parent / "cases"

# basic EKV model of Jespers, "Systematic Design of Analog CMOS Circuits with
# Lookup Tables", section 1.2.2, at 300 K
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
UT = BOLTZMANN * 300.0 / CHARGE
SLOPE = 1.2671
THRESHOLD = 0.4972
SPECIFIC_CURRENT = 4.5718e-6
REFERENCE_LENGTH = 1.0
EARLY_PER_UM = 8.0
OXIDE = 4.5e-15

LENGTHS = (0.5, 1.0, 2.0, 5.0, 10.0)
VGS = np.round(np.arange(0, 133) * 0.025, 6)
VDS = (0.1, 0.8, 1.6, 2.4, 3.3)
VSB = (0.0, 0.5, 1.0, 1.5)


def charge_at(vgs):
    """Invert VGS - VT = n UT (2 (q - 1) + ln q) for the normalized charge q."""
    target = (vgs - THRESHOLD) / (SLOPE * UT)
    return brentq(lambda q: 2 * (q - 1) + math.log(q) - target, 1e-12, 1e4, xtol=1e-15,
                  rtol=1e-14)


def vgs_at(q):
    return THRESHOLD + SLOPE * UT * (2 * (q - 1) + math.log(q))


def gm_id_at(q):
    return 1 / (SLOPE * UT * (q + 1))


def id_w_at(q, length):
    return SPECIFIC_CURRENT * REFERENCE_LENGTH / length * (q * q + q) / sweep.WIDTH


@pytest.fixture(scope="module")
def ekv_path(tmp_path_factory):
    shape = (len(LENGTHS), len(VGS), len(VDS), len(VSB))
    drain = np.empty(shape)
    gm = np.empty(shape)
    gds = np.empty(shape)
    cgg = np.empty(shape)
    for i, length in enumerate(LENGTHS):
        for j, vgs in enumerate(VGS):
            q = charge_at(vgs)
            current = SPECIFIC_CURRENT * REFERENCE_LENGTH / length * (q * q + q)
            drain[i, j] = current
            gm[i, j] = current * gm_id_at(q)
            gds[i, j] = current / (EARLY_PER_UM * length)
            cgg[i, j] = OXIDE * sweep.WIDTH * length * (0.2 + q / (q + 1))
    axes = {"L": LENGTHS, "VGS": VGS, "VDS": VDS, "VSB": VSB}
    table = sweep.build_table("sg13_hv_nmos", axes, drain, gm, gds, cgg, floor=0.0)
    path = tmp_path_factory.mktemp("tables") / "ekv.npz"
    sweep.save_table(table, path)
    return path


# ekv gm/id across weak, moderate and strong inversion

INVERSION = [0.01, 0.05, 0.3, 1.0, 3.0, 10.0, 30.0]


@pytest.mark.parametrize("q", INVERSION)
@pytest.mark.parametrize("length", [1.0, 3.0])
def test_gm_id_against_vgs(ekv_path, q, length):
    value = lookup(ekv_path, "GM_ID", VGS=vgs_at(q), L=length, VDS=1.2, VSB=0.2)
    assert value == pytest.approx(gm_id_at(q), rel=2e-3)


@pytest.mark.parametrize("q", INVERSION)
def test_id_w_against_vgs(ekv_path, q):
    value = lookup(ekv_path, "ID_W", VGS=vgs_at(q), L=2.0)
    assert value == pytest.approx(id_w_at(q, 2.0), rel=5e-3)


@pytest.mark.parametrize("q", [0.3, 1.0, 3.0, 10.0, 30.0])
def test_gm_id_driven(ekv_path, q):
    gm_id = gm_id_at(q)
    assert lookup(ekv_path, "ID_W", GM_ID=gm_id, L=1.0) == pytest.approx(id_w_at(q, 1.0), rel=5e-3)
    assert lookup_vgs(ekv_path, GM_ID=gm_id, L=1.0, VDS=2.0, VSB=0.7) == pytest.approx(
        vgs_at(q), abs=1e-3)
    gain = gm_id * EARLY_PER_UM * 1.0
    assert lookup(ekv_path, "GM_GDS", GM_ID=gm_id, L=1.0) == pytest.approx(gain, rel=5e-3)


@pytest.mark.parametrize("q", INVERSION)
def test_id_w_driven(ekv_path, q):
    density = id_w_at(q, 5.0)
    assert lookup(ekv_path, "GM_ID", ID_W=density, L=5.0) == pytest.approx(gm_id_at(q), rel=2e-3)
    assert lookup_vgs(ekv_path, ID_W=density, L=5.0) == pytest.approx(vgs_at(q), abs=1e-3)


def test_array_arguments(ekv_path):
    charges = np.array([0.1, 1.0, 10.0])
    values = lookup(ekv_path, "GM_ID", VGS=[vgs_at(q) for q in charges], L=1.0)
    assert values.shape == (3,)
    assert values == pytest.approx([gm_id_at(q) for q in charges], rel=2e-3)


def test_weak_inversion_limit(ekv_path):
    plateau = lookup(ekv_path, "GM_ID", VGS=0.1, L=1.0)
    assert plateau == pytest.approx(1 / (SLOPE * UT), rel=2e-3)


# range and file errors

@pytest.mark.parametrize("axes, name", [
    ({"VGS": 1.0, "L": 0.3}, "L"),
    ({"VGS": 1.0, "L": 11.0}, "L"),
    ({"VGS": 3.4, "L": 1.0}, "VGS"),
    ({"VGS": 1.0, "L": 1.0, "VDS": 0.05}, "VDS"),
    ({"VGS": 1.0, "L": 1.0, "VSB": 1.6}, "VSB"),
    ({"VGS": 1.0, "L": 1.0, "VSB": -0.1}, "VSB"),
])
def test_outside_range_raises(ekv_path, axes, name):
    with pytest.raises(RangeError, match=rf"{name}=.* range"):
        lookup(ekv_path, "GM_ID", **axes)


def test_driver_outside_range_raises(ekv_path):
    with pytest.raises(RangeError, match="GM_ID=40"):
        lookup(ekv_path, "ID_W", GM_ID=40, L=1.0)
    with pytest.raises(RangeError, match="ID_W"):
        lookup_vgs(ekv_path, ID_W=1.0, L=1.0)


def test_argument_errors(ekv_path):
    with pytest.raises(TypeError):
        lookup(ekv_path, "GM_ID", VGS=1.0, GM_ID=10, L=1.0)
    with pytest.raises(TypeError):
        lookup(ekv_path, "GM_ID", VGS=1.0)
    with pytest.raises(KeyError):
        lookup(ekv_path, "VTH", VGS=1.0, L=1.0)


def test_missing_table_names_path_and_command(tmp_path):
    path = tmp_path / "nmos.npz"
    with pytest.raises(TableError) as error:
        Table(path)
    assert str(path) in str(error.value)
    assert "python3 -m gmid.sweep" in str(error.value)


def test_missing_default_table(tmp_path, monkeypatch):
    monkeypatch.setattr(lookup_module, "TABLE_DIR", tmp_path)
    monkeypatch.setattr(lookup_module, "_CACHE", {})
    with pytest.raises(TableError, match="python3 -m gmid.sweep"):
        lookup("nmos", "GM_ID", VGS=1.0, L=1.0)


def test_truncated_table_raises(ekv_path, tmp_path):
    data = ekv_path.read_bytes()
    path = tmp_path / "truncated.npz"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="unreadable"):
        Table(path)


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04" + bytes(range(256)) * 8)
    with pytest.raises(TableError):
        Table(path)


def test_table_with_missing_array_raises(ekv_path, tmp_path):
    with np.load(ekv_path) as data:
        contents = {name: data[name] for name in data.files if name != "GM_GDS"}
    path = tmp_path / "short.npz"
    np.savez(path, **contents)
    with pytest.raises(TableError, match="GM_GDS"):
        Table(path)


# sweep failures

def test_wrdata_good():
    values = sweep.read_wrdata(CASES / "wrdata_good.txt", "sg13_hv_nmos", 3)
    assert values["gm"][1] == pytest.approx(4.1694455257e-11)


@pytest.mark.parametrize("name, message", [
    ("wrdata_missing_gds.txt", r"missing values .*\[gds\]"),
    ("wrdata_nan.txt", "unreadable value|not a finite"),
    ("wrdata_truncated.txt", "expected 7 values"),
    ("no_such_output.txt", "no output"),
])
def test_bad_wrdata_raises(name, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_wrdata(CASES / name, "sg13_hv_nmos", 3)


def test_wrdata_short_raises():
    with pytest.raises(sweep.SweepError, match="expected 4 points"):
        sweep.read_wrdata(CASES / "wrdata_good.txt", "sg13_hv_nmos", 4)


def test_build_table_refuses_nan():
    shape = (2, 3, 2, 2)
    axes = {"L": (1, 2), "VGS": (0, 1, 2), "VDS": (1, 2), "VSB": (0, 1)}
    ones = np.ones(shape)
    gm = ones.copy()
    gm[1, 2, 0, 1] = np.nan
    with pytest.raises(sweep.SweepError, match="GM missing or not finite at L=2 VGS=2 VDS=1 VSB=1"):
        sweep.build_table("sg13_hv_nmos", axes, ones, gm, ones, ones)


def fake_kit(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "model_dir", lambda: tmp_path / "kit")
    monkeypatch.setattr(sweep.shutil, "which", lambda name: "/usr/bin/" + name)


def test_failed_ngspice_run_stops_sweep(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    out = tmp_path / "out"
    out.mkdir()
    (out / "nmos.npz").write_bytes(b"old table")

    def failing(command, cwd, **options):
        return subprocess.CompletedProcess(command, 1, stdout="", stderr="simulation aborted")

    monkeypatch.setattr(sweep.subprocess, "run", failing)
    with pytest.raises(sweep.SweepError, match="ngspice failed"):
        sweep.sweep(out, jobs=2)
    assert not (out / "nmos.npz").exists()
    assert not (out / "pmos.npz").exists()
    assert sweep.main(["--out", str(out), "--jobs", "1"]) == 1


def test_missing_value_stops_sweep(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    out = tmp_path / "out"

    def silent(command, cwd, **options):
        lines = (CASES / "wrdata_missing_gds.txt").read_text()
        for name in ("_first.txt", "_rest.txt"):
            stem = Path(command[-1]).stem
            (Path(cwd) / f"{stem}{name}").write_text(lines)
        return subprocess.CompletedProcess(command, 0, stdout="", stderr="")

    monkeypatch.setattr(sweep.subprocess, "run", silent)
    with pytest.raises(sweep.SweepError, match="missing values"):
        sweep.sweep(out, jobs=1, devices=("nmos",))
    assert not list(out.glob("*.npz"))


def test_deck_carries_kit_header(tmp_path):
    text = sweep.deck(tmp_path, "pmos", 2.2, 0.6, ["a.txt", "b.txt"])
    assert text.splitlines()[0].startswith("gmid sweep")
    assert f".lib {tmp_path / 'models' / 'cornerMOShv.lib'} mos_tt" in text
    assert "set num_threads=1" in text
    assert "sg13_hv_pmos w=10u l=2.2u ng=1 as=3.4p" in text
    assert "vb b 0 0.6" in text
    assert "@n.xm1.nsg13_hv_pmos[gds]" in text


def test_lengths_within_model_card():
    assert sweep.LENGTHS[0] >= 0.45
    assert sweep.LENGTHS[-1] == 10.0
