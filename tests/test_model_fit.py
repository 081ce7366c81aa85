import math
from pathlib import Path

import numpy as np
import pytest

from measure.model import (ModelError, at_frequency, corner_frequency, fit_core, fit_feed, fit_loop, fit_resistor,
                           fit_supply, fit_vbe, largest_gap, level_threshold, read_table, supply_response,
                           thermal_voltage, vbe_curve)

CASES = Path(__file__).parent / "cases"
TEMPS = np.arange(-40, 85.1, 2.5) + 273.15
FREQUENCY = np.logspace(1, 8, 71)


# wrdata tables

def test_read_table():
    data = read_table(CASES / "model_chain_good.txt", 2)
    assert data.shape == (3, 3)
    assert data[2, 2] == pytest.approx(0.90018329983)


@pytest.mark.parametrize("name", ["model_chain_garbled.txt", "model_chain_columns.txt", "model_chain_text.txt",
                                  "no_such_file.txt"])
def test_bad_table_fails(name):
    with pytest.raises(ModelError):
        read_table(CASES / name, 2)


def test_short_table_fails():
    with pytest.raises(ModelError):
        read_table(CASES / "model_chain_good.txt", 2, least_rows=40)


# core

def test_vbe_fit_returns_its_parameters():
    vbe = vbe_curve(TEMPS, 1.17, 0.65, 3.2)
    assert fit_vbe(TEMPS, vbe) == pytest.approx((1.17, 0.65, 3.2), abs=1e-6)


def test_vbe_fit_tells_the_sign_of_xti():
    low, high = fit_vbe(TEMPS, vbe_curve(TEMPS, 1.17, 0.65, -1.6)), fit_vbe(TEMPS, vbe_curve(TEMPS, 1.17, 0.65, 3.2))
    assert low[2] == pytest.approx(-1.6, abs=1e-6) and high[2] == pytest.approx(3.2, abs=1e-6)


def test_resistor_fit():
    delta = TEMPS - 300.15
    resistance = 12e3 * (1 + 1.7e-4 * delta + 4e-7 * delta ** 2)
    assert fit_resistor(TEMPS, resistance) == pytest.approx((12e3, 1.7e-4, 4e-7), rel=1e-6)


def test_core_fit_returns_r1_and_r0():
    delta = TEMPS - 300.15
    rho = 1 + 1.7e-4 * delta
    vbe = vbe_curve(TEMPS, 1.17, 0.65, 3.2)
    mirror, r1, r0 = 0.9475, 198e3, 24e3
    current = mirror * (vbe / (r1 * rho) + thermal_voltage(TEMPS) * math.log(8) / (r0 * rho))
    slope_vbe, slope_vt = fit_core(TEMPS, vbe, current, rho)
    assert mirror / slope_vbe == pytest.approx(r1, rel=1e-6)
    assert mirror * math.log(8) / slope_vt == pytest.approx(r0, rel=1e-6)


def test_core_fit_rejects_a_negative_term():
    vbe = vbe_curve(TEMPS, 1.17, 0.65, 3.2)
    current = vbe / 198e3 - thermal_voltage(TEMPS) / 24e3
    with pytest.raises(ModelError):
        fit_core(TEMPS, vbe, current, np.ones_like(TEMPS))


# supply rejection

@pytest.mark.parametrize("sign", [-1.0, 1.0])
@pytest.mark.parametrize("dc", [3e-5, -5e-5])
def test_supply_fit_returns_dc_zero_and_sign(sign, dc):
    gain = dc * (1 + sign * 1j * FREQUENCY / 1500)
    assert fit_supply(FREQUENCY, gain) == pytest.approx((dc, 1500, sign), rel=1e-6)


def test_supply_fit_of_a_low_pass_fails():
    with pytest.raises(ModelError):
        fit_supply(FREQUENCY, 3e-5 / (1 + 1j * FREQUENCY / 1500))


def test_supply_fit_needs_a_flat_start():
    with pytest.raises(ModelError):
        fit_supply(FREQUENCY[30:], 3e-5 * (1 - 1j * FREQUENCY[30:] / 1500))


@pytest.mark.parametrize("sign2", [-1.0, 1.0])
def test_loop_fit_returns_its_second_pole_and_resonance(sign2):
    gains = [supply_response(FREQUENCY, dc, 1500, -1, 40e3, sign2, 300e3, 2.0, ftap)
             for dc, ftap in ((4e-5, 500e3), (5e-5, 360e3))]
    pole2, found_sign, floop, qloop = fit_loop(FREQUENCY, gains, [(4e-5, 1500, -1), (5e-5, 1500, -1)],
                                               [500e3, 360e3], top=2e6)
    assert (pole2, floop, qloop) == pytest.approx((40e3, 300e3, 2.0), rel=1e-3)
    assert found_sign == sign2


@pytest.mark.parametrize("feeds", [(2e-3, 3e-3), (-3e-3, 2e-3)])
def test_feed_fit_returns_each_range(feeds):
    cores = [(4e-5, 1500, -1, 40e3, -1, 300e3, 1.2), (5e-5, 1500, -1, 40e3, -1, 300e3, 1.2)]
    gains = [supply_response(FREQUENCY, *core, ftap=ftap, feed=feed, ffeed=4e6)
             for core, ftap, feed in zip(cores, (500e3, 360e3), feeds)]
    found, ffeed = fit_feed(FREQUENCY, gains, cores, [500e3, 360e3])
    assert found == pytest.approx(list(feeds), rel=1e-3) and ffeed == pytest.approx(4e6, rel=1e-3)


def test_supply_response_rises_then_falls():
    gain = np.abs(supply_response(FREQUENCY, 4e-5, 1500, -1, floop=300e3, qloop=0.7, ftap=500e3))
    assert gain[0] == pytest.approx(4e-5, rel=1e-3)
    assert at_frequency(FREQUENCY, gain, 15e3) == pytest.approx(4e-5 * math.hypot(1, 10), rel=0.02)
    assert gain[-1] < 1e-2 * gain.max()


def test_corner_frequency_of_one_pole():
    assert corner_frequency(FREQUENCY, 1 / (1 + 1j * FREQUENCY / 4e5)) == pytest.approx(4e5, rel=0.01)


def test_corner_frequency_needs_a_fall():
    with pytest.raises(ModelError):
        corner_frequency(FREQUENCY, 1 + 1j * FREQUENCY / 4e5)


def test_at_frequency_outside_the_sweep_fails():
    with pytest.raises(ModelError):
        at_frequency(FREQUENCY, np.ones_like(FREQUENCY), 1e9)


# comparisons

def test_largest_gap_either_order():
    model, transistors = [0.6001, 0.6030, 0.5990], [0.6000, 0.6010, 0.6000]
    assert largest_gap(model, transistors) == pytest.approx(0.002)
    assert largest_gap(transistors, model) == pytest.approx(0.002)
    assert largest_gap(model[::-1], transistors[::-1]) == pytest.approx(0.002)


def test_largest_gap_needs_equal_lengths():
    with pytest.raises(ModelError):
        largest_gap([0.6, 0.6], [0.6])


def test_level_threshold():
    level = np.linspace(0, 1.2, 601)
    vtap = np.where(level < 0.715, 0.6, 0.9)
    assert level_threshold(level, vtap) == pytest.approx(0.715, abs=0.003)


def test_level_threshold_without_a_switch_fails():
    level = np.linspace(0, 1.2, 601)
    with pytest.raises(ModelError):
        level_threshold(level, np.full_like(level, 0.6))
