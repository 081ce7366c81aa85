"""Fit the Verilog-A model of Sauref at one corner from block simulations and compare it with the transistors."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure.settled import SettleError, figures, ngspice, settle_and_run, split_deck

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
    """Second pole, crossover frequency and quality factor of the core loop, shared by both ranges.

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


def level_threshold(level, vtap):
    """Range pin voltage where the tap moves half way from the 0.6 V to the 0.9 V level, rising sweep."""
    level, vtap = np.asarray(level, float), np.asarray(vtap, float)
    middle = 0.5 * (vtap[0] + vtap[-1])
    above = np.nonzero(vtap > middle)[0]
    if vtap[-1] - vtap[0] < 0.1 or not above.size or above[0] == 0:
        raise ModelError("the range sweep does not move the tap from one range to the other")
    k = above[0]
    return float(level[k - 1] + (middle - vtap[k - 1]) * (level[k] - level[k - 1]) / (vtap[k] - vtap[k - 1]))


# simulation

def run_deck(folder, stem, lines):
    deck = Path(folder) / f"{stem}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    return ngspice(deck, Path(folder))


def block_deck(name, header, netlist, params):
    circuit, control = split_deck(ROOT / "benches" / name)
    values = " ".join(f"{key}={value:.9g}" for key, value in params.items())
    return [f"* {Path(name).stem}, generated by measure/model.py", f".include {header}", f".include {netlist}",
            f".param {values}", *circuit, *control]


def model_card(parameters):
    lines = [".model sauref_fit sauref"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return lines


def model_deck(header, card, osdi):
    return ["* sauref model on each range over temperature and supply, generated by measure/model.py",
            f".include {header}", *card,
            "vsup avdd 0 dc {vdd} ac 1", "vdlsrc vdl 0 dc {vdl}",
            "nlow avdd 0 0 vreflow sauref_fit", "rloadlow vreflow 0 100k", "cloadlow vreflow 0 5p",
            "nhigh avdd 0 vdl vrefhigh sauref_fit", "rloadhigh vrefhigh 0 100k", "cloadhigh vrefhigh 0 5p",
            ".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale",
            "dc temp -40 85 5", "wrdata model_temp.txt v(vreflow) v(vrefhigh)",
            "ac dec 10 10 100meg", "wrdata model_ac.txt v(vreflow) v(vrefhigh)",
            ".endc"]


def complex_columns(data, count):
    return [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    try:
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ModelError("SIGNOFF_TEMP and SIGNOFF_VDD must give the corner's temperature and supply") from None
    osdi = ROOT / "build" / "model" / "sauref.osdi"
    if not osdi.is_file():
        raise ModelError(f"{osdi}: not built (make model)")

    # whole chain over temperature, and its supply rejection, side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        chain = pool.submit(settle_and_run, ROOT / "benches" / "model_chain.sp", folder, header, netlist,
                            -40, "25u", "chain_")
        psrr = pool.submit(settle_and_run, ROOT / "benches" / "psrr_ac.sp", folder, header, netlist,
                           None, "40u", "psrr_", hbt_off=True)
        chain.result()
        psrr_log = psrr.result()
    printed = dict(line.split(" = ") for line in figures(psrr_log))
    if "core_ua" not in printed:
        raise ModelError("psrr_ac printed no core_ua")
    core_ua = float(printed["core_ua"])

    sweep = read_table(folder / "model_chain.txt", 12, least_rows=20)
    temp_c = sweep[:, 0]
    temp_k = temp_c + 273.15
    vref_low, vref_high, vbe, vbe_high = sweep[:, 1], sweep[:, 2], sweep[:, 3], sweep[:, 4]
    iref, ibias = sweep[:, 9], sweep[:, 11]
    if abs(temp_c[0] + 40) > 1e-6 or abs(temp_c[-1] - 85) > 1e-6:
        raise ModelError("the chain's sweep does not span -40 C to 85 C")
    if np.max(np.abs(vbe - vbe_high)) > 1e-3:
        raise ModelError("the two chains' cores disagree, so one of them sits in a false state")
    iref_corner = float(np.interp(corner_temp, temp_c, iref))
    ibias_corner = float(np.interp(corner_temp, temp_c, ibias))

    # range network and buffer from the core's currents
    run_deck(folder, "blocks", block_deck("model_blocks.sp", header, netlist,
                                         {"iref": iref_corner, "ibias": ibias_corner}))
    blocks = read_table(folder / "blocks_temp.txt", 6, least_rows=20)
    if not np.allclose(blocks[:, 0], temp_c):
        raise ModelError("the block sweep and the chain sweep have different temperatures")
    top_low, top_high, tap_low, tap_high, out_low, out_high = blocks[:, 1:].T
    resistance = top_low / iref_corner
    rstring, tc1, tc2 = fit_resistor(temp_k, resistance)
    rho = resistance / rstring
    tap06 = float(np.interp(corner_temp, temp_c, tap_low / top_low))
    tap09 = float(np.interp(corner_temp, temp_c, tap_high / top_high))

    impedance = read_table(folder / "blocks_out.txt", 4, least_rows=10)
    rout = float(np.mean([impedance[0, 1], impedance[0, 3]]))
    if not 0 < rout < 1e3:
        raise ModelError(f"the buffer's output resistance reads {rout:.4g} ohm")
    offset_low = out_low - tap_low + rout * out_low / LOAD_OHM
    offset_high = out_high - tap_high + rout * out_high / LOAD_OHM
    offset06tc, offset06 = np.polyfit(temp_k - TNOM, offset_low, 1)
    offset09tc, offset09 = np.polyfit(temp_k - TNOM, offset_high, 1)

    tap = read_table(folder / "blocks_tap.txt", 4, least_rows=10)
    tap_response = complex_columns(tap, 2)
    ftap06, ftap09 = (corner_frequency(tap[:, 0], response) for response in tap_response)
    level = read_table(folder / "blocks_range.txt", 1, least_rows=10)
    vth = level_threshold(level[:, 0], level[:, 1])

    # core
    vg0, vbe0, xti = fit_vbe(temp_k, vbe)
    slope_vbe, slope_vt = fit_core(temp_k, vbe_curve(temp_k, vg0, vbe0, xti), iref, rho)
    mirror = float(np.interp(corner_temp, temp_c, iref / (ibias * 16 / 5.5)))
    r1 = mirror / slope_vbe
    r0 = mirror * math.log(AREA_RATIO) / slope_vt

    # supply rejection of the transistors
    transfer = read_table(folder / "psrr_ac.txt", 4, least_rows=40)
    frequency = transfer[:, 0]
    gain_low, gain_high = complex_columns(transfer, 2)
    fit_low, fit_high = fit_supply(frequency, gain_low), fit_supply(frequency, gain_high)
    pole1 = math.sqrt(fit_low[1] * fit_high[1])
    sign1 = fit_low[2] if fit_low[2] == fit_high[2] else 0.0
    if not sign1:
        raise ModelError("the supply gain's first zero has opposite signs on the two ranges")
    fits = [(fit_low[0], pole1, sign1), (fit_high[0], pole1, sign1)]
    pole2, sign2, floop, qloop = fit_loop(frequency, [gain_low, gain_high], fits, [ftap06, ftap09],
                                          top=3 * max(ftap06, ftap09))
    cores = [(*fit, pole2, sign2, floop, qloop) for fit in fits]
    (feed06, feed09), ffeed = fit_feed(frequency, [gain_low, gain_high], cores, [ftap06, ftap09])

    parameters = {"tnom": TNOM, "vg0": vg0, "vbe0": vbe0, "xti": xti, "ratio": AREA_RATIO, "r1": r1, "r0": r0,
                  "tc1": tc1, "tc2": tc2, "mirror": mirror, "rstring": rstring, "tap06": tap06, "tap09": tap09,
                  "vth": vth, "offset06": offset06, "offset09": offset09, "offset06tc": offset06tc,
                  "offset09tc": offset09tc, "rout": rout, "vnom": supply, "psrr06": fit_low[0], "psrr09": fit_high[0],
                  "fpole1": pole1, "sign1": sign1, "fpole2": pole2, "sign2": sign2, "floop": floop, "qloop": qloop,
                  "ftap06": ftap06, "ftap09": ftap09, "psrrhf06": feed06, "psrrhf09": feed09, "fhf": ffeed}
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    card = [f"* generated by measure/model.py at corner {corner}, fitted to its block simulations",
            *model_card(parameters)]
    (folder / "sauref_fit.spice").write_text("\n".join(card) + "\n")

    # the model
    run_deck(folder, "model", model_deck(header, card, osdi))
    model_temp = read_table(folder / "model_temp.txt", 2, least_rows=20)
    if not np.allclose(model_temp[:, 0], temp_c):
        raise ModelError("the model's sweep and the chain's have different temperatures")
    error_mv = 1e3 * max(largest_gap(model_temp[:, 1], vref_low), largest_gap(model_temp[:, 2], vref_high))
    model_ac = read_table(folder / "model_ac.txt", 4, least_rows=40)
    if model_ac.shape[0] != len(frequency) or not np.allclose(model_ac[:, 0], frequency, rtol=1e-6):
        raise ModelError("the model's and the transistors' AC sweeps have different frequencies")
    model_low, model_high = complex_columns(model_ac, 2)

    curves = [rejection_db(gain) for gain in (gain_low, gain_high, model_low, model_high)]
    decade = 10 * pole1
    points = {}
    for name, curve in zip(("psrr06", "psrr09", "model_psrr06", "model_psrr09"), curves):
        points[f"{name}_dc_db"] = float(curve[0])
        points[f"{name}_decade_db"] = at_frequency(frequency, curve, decade)
    gap = max(abs(points[f"model_{name}"] - points[name])
              for name in ("psrr06_dc_db", "psrr06_decade_db", "psrr09_dc_db", "psrr09_decade_db"))

    table = np.column_stack([frequency, *curves])
    np.savetxt(folder / "psrr_curve.txt", table, fmt="%.6g",
               header=f"generated by measure/model.py at corner {corner}\n"
                      "supply rejection at vref in dB: frequency_hz transistors_06 transistors_09 model_06 model_09")

    print(f"max_error_mv = {error_mv:.4g}")
    print(f"tap06_ratio = {tap06:.6g}")
    print(f"tap09_ratio = {tap09:.6g}")
    for name, value in points.items():
        print(f"{name} = {value:.4g}")
    print(f"psrr_gap_db = {gap:.4g}")
    print(f"core_ua = {core_ua:.4g}")
    print(f"mirror_ratio = {mirror:.5g}")
    print(f"fpole1_hz = {pole1:.4g}")
    print(f"fpole2_khz = {pole2 / 1e3:.4g}")
    print(f"floop_khz = {floop / 1e3:.4g}")
    print(f"ftap06_khz = {ftap06 / 1e3:.4g}")
    print(f"ftap09_khz = {ftap09 / 1e3:.4g}")
    print(f"range_threshold_v = {vth:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, SettleError) as error:
        sys.exit(f"model: {error}")
