import math
from pathlib import Path

import numpy as np
import pytest

from measure.model import (CHAINS, MODES, RANGE_CHAINS, RANGES, ModelError, agreement, at_frequency, chain_deck,
                           code_bits, corner_frequency, fit_core, fit_feed, fit_loop, fit_resistor, fit_supply,
                           fit_trim, fit_vbe, largest_gap, level_threshold, model_deck, read_table, supply_response,
                           temperature_function, thermal_voltage, trim_share, vbe_curve)

CASES = Path(__file__).parent / "cases"
TEMPS = np.arange(-40, 85.1, 2.5) + 273.15
FREQUENCY = np.logspace(1, 8, 71)
WEIGHTS = [0.0014, 0.0028, 0.0056, 0.0112, 0.0224, 0.0447]
# the chain's iref at the temperatures of model_trim_good.txt (tt_3v3_27c)
TRIM_IREF = [5.0809752219e-06, 5.0688555678e-06, 5.0526343464e-06, 5.0324674044e-06, 5.0085220588e-06,
             4.9811272212e-06]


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
    ranges = ((4e-5, 500e3), (5e-5, 360e3), (7e-5, 280e3))
    gains = [supply_response(FREQUENCY, dc, 1500, -1, 40e3, sign2, 300e3, 2.0, ftap) for dc, ftap in ranges]
    pole2, found_sign, floop, qloop = fit_loop(FREQUENCY, gains, [(dc, 1500, -1) for dc, _ in ranges],
                                               [ftap for _, ftap in ranges], top=2e6)
    assert (pole2, floop, qloop) == pytest.approx((40e3, 300e3, 2.0), rel=1e-3)
    assert found_sign == sign2


@pytest.mark.parametrize("feeds", [(2e-3, 3e-3, 4e-3), (-3e-3, 2e-3, -1e-3)])
def test_feed_fit_returns_each_range(feeds):
    cores = [(dc, 1500, -1, 40e3, -1, 300e3, 1.2) for dc in (4e-5, 5e-5, 7e-5)]
    ftaps = (500e3, 360e3, 280e3)
    gains = [supply_response(FREQUENCY, *core, ftap=ftap, feed=feed, ffeed=4e6)
             for core, ftap, feed in zip(cores, ftaps, feeds)]
    found, ffeed = fit_feed(FREQUENCY, gains, cores, list(ftaps))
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


def test_level_threshold_of_the_range12_sweep():
    # range low, so the tap steps from 0.6 V to 1.2 V at range12's own latch
    level = np.linspace(0, 1.2, 601)
    vtap = np.where(level < 0.683, 0.6, 1.2)
    assert level_threshold(level, vtap) == pytest.approx(0.683, abs=0.003)


def test_level_threshold_without_a_switch_fails():
    level = np.linspace(0, 1.2, 601)
    with pytest.raises(ModelError):
        level_threshold(level, np.full_like(level, 0.6))


def test_level_threshold_of_a_shifter_output():
    level = np.linspace(0, 1.2, 601)
    output = np.where(level < 0.7, 0.0, 3.3)
    assert level_threshold(level, output, least=1.65) == pytest.approx(0.7, abs=0.003)
    with pytest.raises(ModelError):
        level_threshold(level, 0.5 * output, least=1.65 * 2)


# trim

@pytest.mark.parametrize("code, bits", [(0, [0, 0, 0, 0, 0, 0]), (1, [1, 0, 0, 0, 0, 0]), (31, [1, 1, 1, 1, 1, 0]),
                                        (-32, [0, 0, 0, 0, 0, 1]), (-1, [1, 1, 1, 1, 1, 1]),
                                        (-11, [1, 0, 1, 0, 1, 1])])
def test_code_bits_are_twos_complement(code, bits):
    assert code_bits(code) == bits


@pytest.mark.parametrize("code", [32, -33, 1.0, "3"])
def test_code_outside_six_bits_fails(code):
    with pytest.raises(ModelError):
        code_bits(code)


def trim_currents(temp_k, weights, tc, iref, leak=-1e-13):
    """Trim outputs at code 0, each bit alone and the sign alone, as the block deck writes them."""
    scale = iref * (1 + tc * (temp_k - 300.15))
    columns = [np.full_like(temp_k, leak)] + [leak + weight * scale for weight in weights[:5]]
    return np.column_stack(columns + [leak - weights[5] * scale])


def test_trim_fit_returns_weights_and_coefficient():
    temp_k = np.arange(-40, 85.1, 25) + 273.15
    iref = 5.04e-6 * (1 - 1e-4 * (temp_k - 300.15))
    weights, tc = fit_trim(temp_k, trim_currents(temp_k, WEIGHTS, -2.2e-4, iref), iref)
    assert weights == pytest.approx(WEIGHTS, rel=1e-6) and tc == pytest.approx(-2.2e-4, rel=1e-6)


def test_trim_fit_of_a_block_run():
    data = read_table(CASES / "model_trim_good.txt", 7)
    weights, tc = fit_trim(data[:, 0] + 273.15, data[:, 1:], TRIM_IREF)
    assert weights[0] == pytest.approx(0.001408, rel=1e-3)
    assert [weight / weights[0] for weight in weights] == pytest.approx([1, 2, 4, 8, 16, 32], rel=0.01)
    assert tc == pytest.approx(-2.205e-4, rel=1e-3)
    assert 100 * trim_share(weights, tc, 31) == pytest.approx(4.343, abs=0.005)
    assert 100 * trim_share(weights, tc, -32) == pytest.approx(-4.475, abs=0.005)


@pytest.mark.parametrize("name", ["model_trim_garbled.txt", "model_trim_short.txt"])
def test_bad_trim_table_fails(name):
    with pytest.raises(ModelError):
        read_table(CASES / name, 7, least_rows=5)


def test_trim_fit_needs_every_leg():
    temp_k = np.arange(-40, 85.1, 25) + 273.15
    iref = np.full_like(temp_k, 5e-6)
    currents = trim_currents(temp_k, WEIGHTS, 0, iref)
    with pytest.raises(ModelError):
        fit_trim(temp_k, currents[:, :6], iref)
    with pytest.raises(ModelError):
        fit_trim(temp_k[:2], currents[:2], iref[:2])
    stuck = currents.copy()
    stuck[:, 3] = stuck[:, 0]
    with pytest.raises(ModelError, match="trim2"):
        fit_trim(temp_k, stuck, iref)
    reversed_sign = currents.copy()
    reversed_sign[:, 6] = -reversed_sign[:, 6]
    with pytest.raises(ModelError, match="trim5"):
        fit_trim(temp_k, reversed_sign, iref)


def test_trim_share_follows_the_code():
    assert trim_share(WEIGHTS, 0, 0) == 0
    assert trim_share(WEIGHTS, 0, 31) == pytest.approx(sum(WEIGHTS[:5]))
    assert trim_share(WEIGHTS, 0, -32) == pytest.approx(-WEIGHTS[5])
    assert trim_share(WEIGHTS, 0, -1) == pytest.approx(sum(WEIGHTS[:5]) - WEIGHTS[5])
    assert trim_share(WEIGHTS, -2e-4, 5, dtemp=-50) == pytest.approx((WEIGHTS[0] + WEIGHTS[2]) * 1.01)


def test_temperature_function():
    line = temperature_function("gate", [-40, 27, 85], [2.02, 2.0138, 2.0174])
    assert line == ".func gate(t) = pwl(t, -40, 2.02, 27, 2.0138, 85, 2.0174)"
    with pytest.raises(ModelError):
        temperature_function("gate", [27, -40], [2.0, 2.0])
    with pytest.raises(ModelError):
        temperature_function("gate", [-40, 27, 85], [2.0, 2.0])


# chains and decks

def test_every_range_has_a_chain_at_code_0():
    assert RANGE_CHAINS == {"06": "low", "09": "high", "12": "top"}
    assert list(RANGES) == ["06", "09", "12"]


def test_modes_are_the_top_range_and_the_trim_ends():
    assert {CHAINS[name] for name in MODES} == {("12", 0), ("12", -32), ("12", 31)}


def test_agreement_over_chains_modes_and_codes():
    gaps = {"low": 0.3, "high": 0.9, "top": 0.6, "top_minus32": 0.5, "top_plus31": 0.7}
    largest, modes, codes = agreement(gaps)
    assert largest == 0.9 and modes == 0.7
    assert codes == {"code0": 0.9, "minus32": 0.5, "plus31": 0.7}


def test_agreement_needs_every_chain():
    with pytest.raises(ModelError, match="top_plus31"):
        agreement({"low": 0.3, "high": 0.9, "top": 0.6, "top_minus32": 0.5})


def test_chain_deck_sets_range_and_code():
    lines = chain_deck("06", -32)
    assert ".param high=0 high12=0 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=1" in lines
    assert any(line.startswith(".include /") and line.endswith("circuits/sauref.spice") for line in lines)
    assert ".param high=1 high12=0 bit0=1 bit1=1 bit2=1 bit3=1 bit4=1 bit5=0" in chain_deck("09", 31)
    assert ".param high=0 high12=1 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0" in chain_deck("12", 0)
    with pytest.raises(ModelError):
        chain_deck("15", 0)


def test_model_deck_ties_each_chain_code():
    lines = model_deck("header.spice", [".model sauref_fit sauref"], "sauref.osdi")
    instances = [line.split() for line in lines if line.startswith("n")]
    assert [words[0][1:] for words in instances] == list(CHAINS)
    assert all(len(words) == 13 and words[-1] == "sauref_fit" for words in instances)
    pins = {words[0][1:]: words[3:11] for words in instances}
    assert pins["low"] == ["0"] * 8
    assert pins["high"] == ["vdl"] + ["0"] * 7
    assert pins["top"] == ["0", "vdl"] + ["0"] * 6
    assert pins["top_plus31"] == ["0", "vdl", "vdl", "vdl", "vdl", "vdl", "vdl", "0"]
    assert pins["top_minus32"] == ["0", "vdl", "0", "0", "0", "0", "0", "vdl"]
    assert "wrdata model_ac.txt v(vref_low) v(vref_high) v(vref_top)" in lines
