import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
CARD = {"tnom": 300.15, "vg0": 1.17, "vbe0": 0.65, "xti": 3.2, "ratio": 8, "r1": 198e3, "r0": 24e3, "tc1": 1.7e-4,
        "tc2": 4e-7, "mirror": 0.9475, "rstring": 240e3, "tap06": 0.5, "tap09": 0.75, "tap12": 1.0, "vth": 0.7,
        "vth12": 0.7, "offset06": 1e-4, "offset09": -2e-4, "offset12": 3e-4, "offset06tc": 0, "offset09tc": 0,
        "offset12tc": 0, "rout": 1, "vnom": 3.3, "psrr06": 4e-5, "psrr09": -5e-5, "psrr12": 7e-5, "fpole1": 1500,
        "sign1": -1, "fpole2": 1e9, "sign2": 1, "floop": 300e3, "qloop": 0.7, "ftap06": 500e3, "ftap09": 360e3,
        "ftap12": 280e3, "psrrhf06": 0, "psrrhf09": 0, "psrrhf12": 0, "fhf": 4e6, "vtrim": 0.72, "weight0": 0.0014,
        "weight1": 0.0028, "weight2": 0.0056, "weight3": 0.0112, "weight4": 0.0224, "weight5": 0.0447,
        "weighttc": -2.2e-4}

# range and range12 pin voltages of the instances that simulate() places, one output column each
RANGES = ((0, 0), (1.2, 0), (0, 1.2))
TAPS = ((0.5, 1e-4), (0.75, -2e-4), (1.0, 3e-4))


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "sauref.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "sauref.va"), "-o", str(path)], check=True, capture_output=True)
    return path


def simulate(folder, osdi, card, analysis, trim=(0,) * 6, ranges=RANGES):
    """One instance for each pair of range and range12 voltages, with the trim pins at the given voltages."""
    card_lines = " ".join(f"{name}={value:.9g}" for name, value in card.items())
    sources = [f"vtrim{bit} trim{bit} 0 {level:g}" for bit, level in enumerate(trim)]
    pins = " ".join(f"trim{bit}" for bit in range(6))
    instances = []
    for number, (select, upper) in enumerate(ranges):
        instances += [f"vrange{number} range{number} 0 {select:g}", f"vupper{number} upper{number} 0 {upper:g}",
                      f"n{number} avdd 0 range{number} upper{number} {pins} out{number} sauref_fit",
                      f"rload{number} out{number} 0 100k", f"cload{number} out{number} 0 5p"]
    outputs = " ".join(f"v(out{number})" for number in range(len(ranges)))
    deck = folder / "deck.sp"
    deck.write_text("\n".join([
        "model check", "vsup avdd 0 dc 3.3 ac 1", *sources, *instances,
        f".model sauref_fit sauref {card_lines}", ".control", f"pre_osdi {osdi}", "set wr_singlescale",
        analysis, f"wrdata result.txt {outputs}", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and "error" not in done.stdout.lower(), done.stdout + done.stderr
    return np.loadtxt(folder / "result.txt")


def expected(card, temp_k, tap, offset, share=0.0):
    vt = 1.380649e-23 * temp_k / 1.602176634e-19
    ratio = temp_k / card["tnom"]
    vbe = card["vg0"] - (card["vg0"] - card["vbe0"]) * ratio - card["xti"] * vt * math.log(ratio)
    current = vbe / card["r1"] + vt * math.log(card["ratio"]) / card["r0"]
    trim = share * (1 + card["weighttc"] * (temp_k - card["tnom"]))
    vout = tap * card["mirror"] * card["rstring"] * current * (1 + trim) + offset
    return vout * 100e3 / (100e3 + card["rout"])


def test_dc_follows_the_core_equation(tmp_path, osdi):
    data = simulate(tmp_path, osdi, CARD, "dc temp -40 85 62.5")
    for row in data:
        temp_k = row[0] + 273.15
        for column, (tap, offset) in enumerate(TAPS, 1):
            assert row[column] == pytest.approx(expected(CARD, temp_k, tap, offset), abs=1e-6)


def test_range12_selects_the_top_whatever_range_is(tmp_path, osdi):
    data = simulate(tmp_path, osdi, CARD, "dc temp -40 85 62.5", ranges=((0, 1.2), (1.2, 1.2)))
    for row in data:
        top = expected(CARD, row[0] + 273.15, 1.0, 3e-4)
        assert row[1] == pytest.approx(top, abs=1e-6) and row[2] == pytest.approx(top, abs=1e-6)


def test_range12_switches_at_its_own_threshold(tmp_path, osdi):
    # each pin 0.1 V either side of its own threshold, and between the two thresholds
    card = {**CARD, "vth": 0.5, "vth12": 0.9}
    ranges = ((0, 0.8), (0, 1.0), (0.6, 0.8), (0.6, 1.0), (0.4, 0))
    row = simulate(tmp_path, osdi, card, "dc temp 27 27 1", ranges=ranges)
    low, high, top = (expected(card, 300.15, tap, offset) for tap, offset in TAPS)
    assert row[1:] == pytest.approx([low, top, high, top, low], abs=1e-6)


def test_rppd_coefficient_cancels(tmp_path, osdi):
    plain = simulate(tmp_path, osdi, {**CARD, "tc1": 0, "tc2": 0}, "dc temp -40 85 62.5")
    tilted = simulate(tmp_path, osdi, CARD, "dc temp -40 85 62.5")
    assert np.max(np.abs(plain[:, 1:] - tilted[:, 1:])) < 1e-9


def test_supply_gain_rises_above_the_zero_and_falls_above_the_tap(tmp_path, osdi):
    data = simulate(tmp_path, osdi, CARD, "ac dec 20 10 100meg")
    frequency = data[:, 0]
    gains = [np.abs(data[:, 2 * k + 1] + 1j * data[:, 2 * k + 2]) for k in range(3)]
    assert [gain[0] for gain in gains] == pytest.approx([4e-5, 5e-5, 7e-5], rel=1e-3)
    low = gains[0]
    decade = np.interp(math.log(15e3), np.log(frequency), low)
    assert decade == pytest.approx(4e-5 * math.hypot(1, 10), rel=0.03)
    assert np.interp(math.log(30e6), np.log(frequency), low) < 1e-2 * low.max()
    # right-half-plane zero, so the phase lags while the gain rises
    phase = np.angle((data[:, 1] + 1j * data[:, 2]) / 4e-5, deg=True)
    assert np.interp(math.log(1500), np.log(frequency), phase) == pytest.approx(-45, abs=2)


def test_each_range_has_its_own_tap_filter(tmp_path, osdi):
    # without the loop's zero, the supply gain is the tap filter alone
    card = {**CARD, "fpole1": 1e12, "floop": 1e12}
    data = simulate(tmp_path, osdi, card, "ac dec 50 10k 10meg")
    frequency = data[:, 0]
    for column, corner in enumerate((500e3, 360e3, 280e3)):
        gain = np.abs(data[:, 2 * column + 1] + 1j * data[:, 2 * column + 2])
        at_corner = np.interp(math.log(corner), np.log(frequency), gain / gain[0])
        assert at_corner == pytest.approx(1 / math.sqrt(2), rel=0.01)


@pytest.mark.parametrize("code, share", [(31, 0.0434), (-32, -0.0447), (-1, 0.0434 - 0.0447), (5, 0.0070)])
def test_trim_code_scales_the_string_current(tmp_path, osdi, code, share):
    trim = [1.2 if (code & 63) >> bit & 1 else 0 for bit in range(6)]
    data = simulate(tmp_path, osdi, CARD, "dc temp -40 85 62.5", trim)
    for row in data:
        temp_k = row[0] + 273.15
        for column, (tap, offset) in enumerate(TAPS, 1):
            assert row[column] == pytest.approx(expected(CARD, temp_k, tap, offset, share), abs=1e-6)


def test_trim_pins_switch_at_their_own_threshold(tmp_path, osdi):
    # trim4 alone, 0.1 V either side of vtrim, with the range thresholds well away
    card = {**CARD, "vth": 0.5, "vth12": 0.5, "weighttc": 0}
    below = simulate(tmp_path, osdi, card, "dc temp 27 27 1", (0, 0, 0, 0, 0.62, 0))
    above = simulate(tmp_path, osdi, card, "dc temp 27 27 1", (0, 0, 0, 0, 0.82, 0))
    assert below[1] == pytest.approx(expected(card, 300.15, 0.5, 1e-4), abs=1e-6)
    assert above[1] == pytest.approx(expected(card, 300.15, 0.5, 1e-4, 0.0224), abs=1e-6)
