"""Fit the Verilog-A model of Sauref at one corner from block simulations and compare it with the transistors."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure.settled import SettleError, figures, ngspice, settle_and_run, signoff_environment, split_deck

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TNOM = 300.15
AREA_RATIO = 8
LOAD_OHM = 100e3


class ModelError(RuntimeError):
    pass


def read_table(path, columns, least_rows=3):
    """Rows of a wrdata file (single scale), as an array of the scale and the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if len(values) != columns + 1:
            raise ModelError(f"{path}:{number}: expected {columns + 1} columns, got {len(values)}")
        rows.append(values)
    if len(rows) < least_rows:
        raise ModelError(f"{path}: {len(rows)} rows, at least {least_rows} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: the scale must rise")
    return data


def thermal_voltage(temp_k):
    return BOLTZMANN * np.asarray(temp_k, float) / CHARGE


# core

def vbe_curve(temp_k, vg0, vbe0, xti, tnom=TNOM):
    temp_k = np.asarray(temp_k, float)
    return vg0 - (vg0 - vbe0) * temp_k / tnom - xti * thermal_voltage(temp_k) * np.log(temp_k / tnom)


def fit_vbe(temp_k, vbe, tnom=TNOM):
    """VG0, VBE0 at tnom and XTI (eta - x) of VBE(T), by linear least squares."""
    temp_k = np.asarray(temp_k, float)
    basis = np.column_stack([1 - temp_k / tnom, temp_k / tnom, -thermal_voltage(temp_k) * np.log(temp_k / tnom)])
    (vg0, vbe0, xti), *_ = np.linalg.lstsq(basis, np.asarray(vbe, float), rcond=None)
    return float(vg0), float(vbe0), float(xti)


def fit_resistor(temp_k, resistance, tnom=TNOM):
    """Resistance at tnom and its first and second temperature coefficients."""
    delta = np.asarray(temp_k, float) - tnom
    tc2, tc1, nominal = np.polyfit(delta, np.asarray(resistance, float), 2)
    return float(nominal), float(tc1 / nominal), float(tc2 / nominal)


def fit_core(temp_k, vbe, current, rho):
    """Slopes a and b of current * rho = a * VBE + b * VT, where rho is the rppd unit's resistance over its nominal.

    For a Banba core a = mirror/R1 and b = mirror ln(N)/R0 with R1 and R0 at the nominal temperature."""
    basis = np.column_stack([np.asarray(vbe, float), thermal_voltage(temp_k)])
    (slope_vbe, slope_vt), *_ = np.linalg.lstsq(basis, np.asarray(current, float) * np.asarray(rho, float), rcond=None)
    if slope_vbe <= 0 or slope_vt <= 0:
        raise ModelError(f"the core current does not fit VBE/R1 + VT ln N/R0 (slopes {slope_vbe:.4g}, {slope_vt:.4g})")
    return float(slope_vbe), float(slope_vt)


# supply rejection and filters

def corner_frequency(frequency, response):
    """Frequency where the magnitude first falls 3 dB below its value at the lowest frequency."""
    magnitude = np.abs(np.asarray(response))
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if not below.size or below[0] == 0:
        raise ModelError("the response never falls 3 dB below its low-frequency value")
    k = below[0]
    share = math.log(magnitude[k - 1] / level) / math.log(magnitude[k - 1] / magnitude[k])
    return math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))


def fit_supply(frequency, gain):
    """DC supply gain (signed), the frequency of the zero where it starts to rise, and the zero's sign.

    The zero is read from the points whose gain lies 1.25 to 4 times its DC value, where
    |gain/dc|^2 = 1 + (f/fzero)^2. A negative sign is a zero in the right half plane (the phase lags)."""
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    dc = gain[0]
    if abs(dc.imag) > 0.1 * abs(dc.real):
        phase = math.degrees(np.angle(dc))
        raise ModelError(f"the supply gain at {frequency[0]:.3g} Hz is not flat (phase {phase:.1f} deg)")
    ratio = gain / dc.real
    magnitude = np.abs(ratio)
    rising = np.nonzero(magnitude > 1.25)[0]
    if not rising.size:
        raise ModelError("the supply gain never rises above its DC value")
    first = rising[0]
    last = first
    while last + 1 < len(magnitude) and magnitude[last + 1] < 4:
        last += 1
    if magnitude[last] > 4 or last - first < 1:
        raise ModelError("too few points where the supply gain rises from its DC value")
    chosen = slice(first, last + 1)
    fzero = float(np.median(frequency[chosen] / np.sqrt(magnitude[chosen] ** 2 - 1)))
    sign = 1.0 if np.mean(ratio[chosen].imag) > 0 else -1.0
    return float(dc.real), fzero, sign


def supply_response(frequency, dc, pole1, sign1, pole2=math.inf, sign2=1.0, floop=math.inf, qloop=1.0,
                    ftap=math.inf, feed=0.0, ffeed=math.inf):
    """Supply gain of the model: the loop's two poles as zeros, the closed loop's resonance, the tap filter,
    and the buffer's feed-through high-passed at ffeed."""
    s = 1j * np.asarray(frequency, float)
    core = dc * (1 + sign1 * s / pole1) * (1 + sign2 * s / pole2) / (1 + s / (qloop * floop) + (s / floop) ** 2)
    return core / (1 + s / ftap) + feed * (s / ffeed) / (1 + s / ffeed)


def fit_loop(frequency, gains, fits, ftaps, top):
    """Second pole, crossover frequency and quality factor of the core loop, shared by every range.

    They are fitted to the log magnitude of the supply gain up to the frequency top. The second
    pole's sign is the one whose phase lies closer to the transistors'."""
    frequency = np.asarray(frequency, float)
    chosen = frequency <= top
    lowest = min(fit[1] for fit in fits)

    def residual(point, sign2, phase=False):
        pole2, floop, qloop = np.exp(point)
        parts = []
        for gain, (dc, pole1, sign1), ftap in zip(gains, fits, ftaps):
            model = supply_response(frequency[chosen], dc, pole1, sign1, pole2, sign2, floop, qloop, ftap)
            ratio = model / np.asarray(gain)[chosen]
            parts.append(np.angle(ratio) if phase else np.log(np.abs(ratio)))
        return np.concatenate(parts)

    peak = float(frequency[chosen][np.argmax(np.abs(np.asarray(gains[0])[chosen]))])
    result = least_squares(residual, [math.log(10 * lowest), math.log(peak), 0.0], args=(1.0,),
                           bounds=([math.log(lowest), math.log(lowest), math.log(0.2)],
                                   [math.log(100 * top), math.log(100 * top), math.log(20)]))
    if not result.success:
        raise ModelError(f"the core loop did not fit: {result.message}")
    lagging = np.sum(residual(result.x, -1.0, True) ** 2) < np.sum(residual(result.x, 1.0, True) ** 2)
    pole2, floop, qloop = (float(value) for value in np.exp(result.x))
    return pole2, (-1.0 if lagging else 1.0), floop, qloop


def fit_feed(frequency, gains, cores, ftaps):
    """Feed-through of each range and its shared corner, fitted to the complex supply gain above each tap corner."""
    frequency = np.asarray(frequency, float)

    def residual(point):
        parts = []
        for gain, core, ftap, feed in zip(gains, cores, ftaps, point[:-1]):
            chosen = frequency >= ftap
            model = supply_response(frequency[chosen], *core, ftap=ftap, feed=feed, ffeed=math.exp(point[-1]))
            ratio = np.log(model / np.asarray(gain)[chosen])
            parts += [ratio.real, np.angle(np.exp(1j * ratio.imag))]
        return np.concatenate(parts)

    best = None
    for sign in (1.0, -1.0):
        start = [sign * abs(np.asarray(gain)[-1]) for gain in gains] + [math.log(frequency[-1] / 30)]
        result = least_squares(residual, start)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ModelError("the buffer's feed-through did not fit")
    return [float(value) for value in best.x[:-1]], math.exp(best.x[-1])


def rejection_db(gain):
    return -20 * np.log10(np.abs(np.asarray(gain)))


def at_frequency(frequency, values, target):
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= target <= frequency[-1]:
        raise ModelError(f"{target:.4g} Hz lies outside the sweep")
    return float(np.interp(math.log(target), np.log(frequency), np.asarray(values, float)))


def largest_gap(first, second):
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.shape != second.shape or not first.size:
        raise ModelError(f"cannot compare {first.shape} values with {second.shape}")
    return float(np.max(np.abs(first - second)))


def level_threshold(level, response, least=0.1):
    """Pin voltage where the response moves half way from its first to its last value, rising sweep.

    A rise of less than least (0.1 V for the tap going from 0.6 V to 0.9 V) fails."""
    level, response = np.asarray(level, float), np.asarray(response, float)
    middle = 0.5 * (response[0] + response[-1])
    above = np.nonzero(response > middle)[0]
    if response[-1] - response[0] < least or not above.size or above[0] == 0:
        raise ModelError("the sweep does not move its response from one level to the other")
    k = above[0]
    return float(level[k - 1] + (middle - response[k - 1]) * (level[k] - level[k - 1]) / (response[k] - response[k - 1]))


# trim

def code_bits(code):
    """trim0 to trim5 of a code from -32 to 31, two's complement with trim5 the sign."""
    if not isinstance(code, (int, np.integer)) or not -32 <= code <= 31:
        raise ModelError(f"trim code {code!r} is not an integer from -32 to 31")
    return [(int(code) >> bit) & 1 for bit in range(6)]


def fit_trim(temp_k, currents, iref, tnom=TNOM):
    """Weights of the five trim legs and of the sign copy as fractions of iref at tnom, and their shared
    temperature coefficient.

    currents holds, for each temperature, the trim's output at code 0, with each of trim0 to trim4 set
    alone and with trim5 set alone. Each leg's share of iref is fitted as a line in temperature. The
    coefficient is the least-squares ratio of the slopes to the values at tnom, which weights the wide
    legs most."""
    temp_k = np.asarray(temp_k, float)
    currents, iref = np.asarray(currents, float), np.asarray(iref, float)
    if currents.shape != (len(temp_k), 7) or iref.shape != temp_k.shape or len(temp_k) < 3:
        raise ModelError(f"expected 7 trim currents and iref at each of at least 3 temperatures, "
                         f"got {currents.shape} and {iref.shape}")
    if np.any(iref <= 0):
        raise ModelError("iref must be positive")
    shares = (currents[:, 1:] - currents[:, :1]) / iref[:, None]
    shares[:, 5] = -shares[:, 5]
    if np.any(shares <= 0):
        leg = int(np.nonzero(np.any(shares <= 0, axis=0))[0][0])
        direction = "draw current out of" if leg == 5 else "drive current into"
        raise ModelError(f"trim{leg} set alone does not {direction} the string")
    slopes, values = np.polyfit(temp_k - tnom, shares, 1)
    tc = float(np.dot(slopes, values) / np.dot(values, values))
    return [float(value) for value in values], tc


def trim_share(weights, tc, code, dtemp=0.0):
    """Share of iref that a trim code adds to the string, at dtemp from tnom."""
    bits = code_bits(code)
    share = sum(weight * bit for weight, bit in zip(weights[:5], bits[:5])) - weights[5] * bits[5]
    return share * (1 + tc * dtemp)


def temperature_function(name, temp_c, values):
    """A .func of temperature that interpolates values, for a B source's temper."""
    temp_c, values = np.asarray(temp_c, float), np.asarray(values, float)
    if temp_c.shape != values.shape or len(temp_c) < 2 or np.any(np.diff(temp_c) <= 0):
        raise ModelError(f"{name}: the temperatures must rise, with one value each")
    points = ", ".join(f"{temp:.6g}, {value:.9g}" for temp, value in zip(temp_c, values))
    return f".func {name}(t) = pwl(t, {points})"


# simulation

# levels of the range and range12 pins on each range, by the suffix of its parameters
RANGES = {"06": (0, 0), "09": (1, 0), "12": (0, 1)}

# range and trim code of each run of the whole chain. the trim acts at the string top, which every range
# shares, so the ends of the code run on the 1.2 V range alone, where VREF is highest and the buffer has
# the least headroom
CHAINS = {"low": ("06", 0), "high": ("09", 0), "top": ("12", 0),
          "top_minus32": ("12", -32), "top_plus31": ("12", 31)}
CODES = {"code0": 0, "minus32": -32, "plus31": 31}

# chains of the 1.2 V range and the trim's ends, judged on their own by modes_error_mv
MODES = ("top", "top_minus32", "top_plus31")

# the chain at code 0 of each range, which the supply rejection is compared on
RANGE_CHAINS = {suffix: name for name, (suffix, code) in CHAINS.items() if code == 0}


def agreement(gaps):
    """Largest error over every chain, over the chains of MODES, and at each trim code, from each chain's error."""
    missing = [name for name in CHAINS if name not in gaps]
    if missing:
        raise ModelError(f"no comparison for the chain at {', '.join(missing)}")
    codes = {label: max(gaps[name] for name, (_, chain_code) in CHAINS.items() if chain_code == code)
             for label, code in CODES.items()}
    return max(gaps[name] for name in CHAINS), max(gaps[name] for name in MODES), codes


def run_deck(folder, stem, lines):
    deck = Path(folder) / f"{stem}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    return ngspice(deck, Path(folder))


def block_deck(name, header, netlist, params, functions=()):
    circuit, control = split_deck(ROOT / "benches" / name)
    values = " ".join(f"{key}={value:.9g}" for key, value in params.items())
    return [f"* {Path(name).stem}, generated by measure/model.py", f".include {header}", f".include {netlist}",
            f".param {values}", *functions, *circuit, *control]


def chain_deck(suffix, code):
    """benches/model_chain.sp on one range at one trim code, for measure.settled."""
    if suffix not in RANGES:
        raise ModelError(f"no range {suffix!r}")
    high, high12 = RANGES[suffix]
    circuit, control = split_deck(ROOT / "benches" / "model_chain.sp")
    bits = " ".join(f"bit{bit}={value}" for bit, value in enumerate(code_bits(code)))
    return [f"* model_chain, range {suffix}, trim code {code}, generated by measure/model.py",
            f".param high={high} high12={high12} {bits}", *circuit, *control, ".end", ""]


def model_card(parameters):
    lines = [".model sauref_fit sauref"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return lines


def model_deck(header, card, osdi):
    instances = []
    for name, (suffix, code) in CHAINS.items():
        pins = " ".join("vdl" if level else "0" for level in (*RANGES[suffix], *code_bits(code)))
        instances += [f"n{name} avdd 0 {pins} vref_{name} sauref_fit",
                      f"rload{name} vref_{name} 0 100k", f"cload{name} vref_{name} 0 5p"]
    outputs = " ".join(f"v(vref_{name})" for name in CHAINS)
    rejections = " ".join(f"v(vref_{RANGE_CHAINS[suffix]})" for suffix in RANGES)
    return ["* sauref model on each range and trim code over temperature and supply, generated by measure/model.py",
            f".include {header}", *card,
            "vsup avdd 0 dc {vdd} ac 1", "vdlsrc vdl 0 dc {vdl}", *instances,
            ".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale",
            "dc temp -40 85 5", f"wrdata model_temp.txt {outputs}",
            "ac dec 10 10 100meg", f"wrdata model_ac.txt {rejections}",
            ".endc"]


def complex_columns(data, count):
    return [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def main():
    folder, header, netlist = signoff_environment()
    try:
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ModelError("SIGNOFF_TEMP and SIGNOFF_VDD must give the corner's temperature and supply") from None
    osdi = ROOT / "build" / "model" / "sauref.osdi"
    if not osdi.is_file():
        raise ModelError(f"{osdi}: not built (make model)")

    # whole chain over temperature at each range and code, and its supply rejection, two runs at a time.
    # each chain runs in a deck and a folder of its own, because two chains in one deck took more than
    # twice as long as the two apart
    decks = {}
    for name, (suffix, code) in CHAINS.items():
        (folder / f"chain_{name}").mkdir(exist_ok=True)
        decks[name] = folder / f"chain_{name}" / "model_chain.sp"
        decks[name].write_text("\n".join(chain_deck(suffix, code)))
    pool = ThreadPoolExecutor(max_workers=2)
    try:
        psrr = pool.submit(settle_and_run, ROOT / "benches" / "psrr_ac.sp", folder, header, netlist,
                           None, "40u", "psrr_", hbt_off=True)
        chains = [pool.submit(settle_and_run, deck, deck.parent, header, netlist, -40, "25u")
                  for deck in decks.values()]
        psrr_log = psrr.result()
        for chain in chains:
            chain.result()
    finally:
        pool.shutdown(cancel_futures=True)
    printed = dict(line.split(" = ") for line in figures(psrr_log))
    if "core_ua" not in printed:
        raise ModelError("psrr_ac printed no core_ua")
    core_ua = float(printed["core_ua"])

    sweeps = {name: read_table(deck.parent / "model_chain.txt", 6, least_rows=20) for name, deck in decks.items()}
    low = sweeps["low"]
    temp_c = low[:, 0]
    temp_k = temp_c + 273.15
    vbe, gate, top, iref, ibias = low[:, 2], low[:, 3], low[:, 4], low[:, 5], low[:, 6]
    if abs(temp_c[0] + 40) > 1e-6 or abs(temp_c[-1] - 85) > 1e-6:
        raise ModelError("the chain's sweep does not span -40 C to 85 C")
    for name, sweep in sweeps.items():
        if sweep.shape != low.shape or not np.allclose(sweep[:, 0], temp_c):
            raise ModelError(f"the chain at {name} and the chain at low have different temperatures")
        if np.max(np.abs(sweep[:, 2] - vbe)) > 1e-3:
            raise ModelError(f"the cores of the chains at low and {name} disagree, so one of them sits in a false state")
    iref_corner = float(np.interp(corner_temp, temp_c, iref))
    ibias_corner = float(np.interp(corner_temp, temp_c, ibias))

    # range network and buffer from the core's currents
    currents = {"iref": iref_corner, "ibias": ibias_corner}
    run_deck(folder, "blocks", block_deck("model_blocks.sp", header, netlist, {**currents, "block": 0}))
    count = len(RANGES)
    blocks = read_table(folder / "blocks_temp.txt", 3 * count, least_rows=20)
    if not np.allclose(blocks[:, 0], temp_c):
        raise ModelError("the block sweep and the chain sweep have different temperatures")
    tops, taps, outs = (dict(zip(RANGES, blocks[:, 1 + k * count:1 + (k + 1) * count].T)) for k in range(3))
    resistance = tops["06"] / iref_corner
    rstring, tc1, tc2 = fit_resistor(temp_k, resistance)
    rho = resistance / rstring
    ratios = {suffix: float(np.interp(corner_temp, temp_c, taps[suffix] / tops[suffix])) for suffix in RANGES}

    impedance = read_table(folder / "blocks_out.txt", 2 * count, least_rows=10)
    rout = float(np.mean(impedance[0, 1::2]))
    if not 0 < rout < 1e3:
        raise ModelError(f"the buffer's output resistance reads {rout:.4g} ohm")
    offsets, slopes = {}, {}
    for suffix in RANGES:
        offset = outs[suffix] - taps[suffix] + rout * outs[suffix] / LOAD_OHM
        slopes[suffix], offsets[suffix] = (float(value) for value in np.polyfit(temp_k - TNOM, offset, 1))

    tap = read_table(folder / "blocks_tap.txt", 2 * count, least_rows=10)
    ftaps = {suffix: corner_frequency(tap[:, 0], response)
             for suffix, response in zip(RANGES, complex_columns(tap, count))}
    level = read_table(folder / "blocks_range.txt", 3, least_rows=10)
    vth = level_threshold(level[:, 0], level[:, 1])
    vth12 = level_threshold(level[:, 0], level[:, 2])
    vtrim = level_threshold(level[:, 0], level[:, 3], least=0.5 * supply)

    # trim on the chain's vg, each leg's share of the chain's iref
    functions = [temperature_function("gate", temp_c, gate), temperature_function("top", temp_c, top)]
    run_deck(folder, "trim", block_deck("model_blocks.sp", header, netlist, {**currents, "block": 1}, functions))
    trim = read_table(folder / "blocks_trim.txt", 7, least_rows=5)
    if abs(trim[0, 0] - temp_c[0]) > 1e-6 or abs(trim[-1, 0] - temp_c[-1]) > 1e-6:
        raise ModelError("the trim sweep and the chain sweep span different temperatures")
    weights, weighttc = fit_trim(trim[:, 0] + 273.15, trim[:, 1:], np.interp(trim[:, 0], temp_c, iref))

    # core
    vg0, vbe0, xti = fit_vbe(temp_k, vbe)
    slope_vbe, slope_vt = fit_core(temp_k, vbe_curve(temp_k, vg0, vbe0, xti), iref, rho)
    mirror = float(np.interp(corner_temp, temp_c, iref / (ibias * 16 / 5.5)))
    r1 = mirror / slope_vbe
    r0 = mirror * math.log(AREA_RATIO) / slope_vt

    # supply rejection of the transistors
    transfer = read_table(folder / "psrr_ac.txt", 2 * count, least_rows=40)
    frequency = transfer[:, 0]
    gains = dict(zip(RANGES, complex_columns(transfer, count)))
    supplies = {suffix: fit_supply(frequency, gain) for suffix, gain in gains.items()}
    pole1 = math.exp(np.mean([math.log(fit[1]) for fit in supplies.values()]))
    if len({fit[2] for fit in supplies.values()}) != 1:
        raise ModelError("the supply gain's first zero has opposite signs on two of the ranges")
    sign1 = supplies["06"][2]
    fits = [(supplies[suffix][0], pole1, sign1) for suffix in RANGES]
    pole2, sign2, floop, qloop = fit_loop(frequency, list(gains.values()), fits, list(ftaps.values()),
                                          top=3 * max(ftaps.values()))
    cores = [(*fit, pole2, sign2, floop, qloop) for fit in fits]
    feeds, ffeed = fit_feed(frequency, list(gains.values()), cores, list(ftaps.values()))

    parameters = {"tnom": TNOM, "vg0": vg0, "vbe0": vbe0, "xti": xti, "ratio": AREA_RATIO, "r1": r1, "r0": r0,
                  "tc1": tc1, "tc2": tc2, "mirror": mirror, "rstring": rstring,
                  **{f"tap{suffix}": ratios[suffix] for suffix in RANGES},
                  "vth": vth, "vth12": vth12, "vtrim": vtrim,
                  **{f"weight{bit}": weight for bit, weight in enumerate(weights)}, "weighttc": weighttc,
                  **{f"offset{suffix}": offsets[suffix] for suffix in RANGES},
                  **{f"offset{suffix}tc": slopes[suffix] for suffix in RANGES},
                  "rout": rout, "vnom": supply, **{f"psrr{suffix}": supplies[suffix][0] for suffix in RANGES},
                  "fpole1": pole1, "sign1": sign1, "fpole2": pole2, "sign2": sign2, "floop": floop, "qloop": qloop,
                  **{f"ftap{suffix}": ftaps[suffix] for suffix in RANGES},
                  **{f"psrrhf{suffix}": feed for suffix, feed in zip(RANGES, feeds)}, "fhf": ffeed}
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    card = [f"* generated by measure/model.py at corner {corner}, fitted to its block simulations",
            *model_card(parameters)]
    (folder / "sauref_fit.spice").write_text("\n".join(card) + "\n")

    # the model
    run_deck(folder, "model", model_deck(header, card, osdi))
    model_temp = read_table(folder / "model_temp.txt", len(CHAINS), least_rows=20)
    if not np.allclose(model_temp[:, 0], temp_c):
        raise ModelError("the model's sweep and the chain's have different temperatures")
    gaps = {name: 1e3 * largest_gap(model_temp[:, column], sweeps[name][:, 1])
            for column, name in enumerate(CHAINS, 1)}
    error_mv, modes_mv, errors = agreement(gaps)
    model_ac = read_table(folder / "model_ac.txt", 2 * count, least_rows=40)
    if model_ac.shape[0] != len(frequency) or not np.allclose(model_ac[:, 0], frequency, rtol=1e-6):
        raise ModelError("the model's and the transistors' AC sweeps have different frequencies")
    models = dict(zip(RANGES, complex_columns(model_ac, count)))

    # rejection at DC and a decade above the first pole
    curves = {f"psrr{suffix}": rejection_db(gains[suffix]) for suffix in RANGES}
    curves.update({f"model_psrr{suffix}": rejection_db(models[suffix]) for suffix in RANGES})
    decade = 10 * pole1
    points = {}
    for name, curve in curves.items():
        points[f"{name}_dc_db"] = float(curve[0])
        points[f"{name}_decade_db"] = at_frequency(frequency, curve, decade)
    gap = max(abs(points[f"model_psrr{suffix}_{where}_db"] - points[f"psrr{suffix}_{where}_db"])
              for suffix in RANGES for where in ("dc", "decade"))

    columns = " ".join([*(f"transistors_{suffix}" for suffix in RANGES), *(f"model_{suffix}" for suffix in RANGES)])
    np.savetxt(folder / "psrr_curve.txt", np.column_stack([frequency, *curves.values()]), fmt="%.6g",
               header=f"generated by measure/model.py at corner {corner}\n"
                      f"supply rejection at vref in dB: frequency_hz {columns}")

    print(f"max_error_mv = {error_mv:.4g}")
    print(f"modes_error_mv = {modes_mv:.4g}")
    for label, error in errors.items():
        print(f"error_{label}_mv = {error:.4g}")
    for name, error in gaps.items():
        print(f"error_{name}_mv = {error:.4g}")
    for suffix in RANGES:
        print(f"tap{suffix}_ratio = {ratios[suffix]:.6g}")
    for name, value in points.items():
        print(f"{name} = {value:.4g}")
    print(f"psrr_gap_db = {gap:.4g}")
    print(f"core_ua = {core_ua:.4g}")
    print(f"mirror_ratio = {mirror:.5g}")
    print(f"fpole1_hz = {pole1:.4g}")
    print(f"fpole2_khz = {pole2 / 1e3:.4g}")
    print(f"floop_khz = {floop / 1e3:.4g}")
    for suffix in RANGES:
        print(f"ftap{suffix}_khz = {ftaps[suffix] / 1e3:.4g}")
    print(f"range_threshold_v = {vth:.4g}")
    print(f"range12_threshold_v = {vth12:.4g}")
    dtemp = corner_temp + 273.15 - TNOM
    plus, minus = (100 * trim_share(weights, weighttc, code, dtemp) for code in (31, -32))
    print(f"trim_step_pct = {(plus - minus) / 63:.4g}")
    print(f"trim_plus31_pct = {plus:.4g}")
    print(f"trim_minus32_pct = {minus:.4g}")
    print(f"trim_tc_ppm = {1e6 * weighttc:.4g}")
    print(f"trim_threshold_v = {vtrim:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, SettleError) as error:
        sys.exit(f"model: {error}")
