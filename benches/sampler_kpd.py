"""Detector gain on the real oscillator"""
import argparse
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sim"))
import corners  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

F_OUT = 6.4e9
RATIO = 32
STEP = 1.0 / F_OUT / 50
XO_AMPLITUDE = 0.4
SETTLE = 30e-9
# the probe only sets the walk, so it settles for less
PROBE_SETTLE = 18e-9
PROBE_STOP = PROBE_SETTLE + 8e-9
# The crystal is set this far below the tank over 32, so each reference edge
# lands about 7 ps later in the tank cycle than the one before.
WALK = 7e-12
SAMPLES = 30
HELD_DELAY = 1e-9
# samples within this of a zero of the held value fix its slope
ZERO_WINDOW = 18e-12
# a band step is 57 to 63 MHz over the corners
BAND_STEP = 60e6
PROBES = 4
CELLS = ("bias", "ref_buffer", "sampler", "ss_pump", "vco", "coil", "output_buffer")
VECTORS = ["tank_p", "tank_n", "ref", "sample_p", "sample_n", "xo", "supply"]


def corner_header(corner, temperature=None):
    """Corner header, with its temperature replaced when one is given"""
    header = corners.header(corner)
    if temperature is None:
        return header
    header, count = re.subn(r"(?m)^\.temp .*$", f".temp {temperature:g}", header)
    if count != 1:
        raise measure.MeasureError(f"corner header of {corner} has {count} .temp lines")
    return header.replace(f"* {corner}", f"* {corner} at {temperature:g} C", 1)


# trial cell files in place of those in ip/, by file name
TRIALS = {}


def deck(header, band, vctrl, f_xo, stop, name):
    """Oscillator with its real neighbours, sampled by the real reference buffer"""
    bits = " ".join("{vdd}" if (band >> bit) & 1 else "0" for bit in range(4))
    includes = [corners.STDCELL] + [TRIALS.get(cell, os.path.join(ROOT, "ip", cell + ".spice")) for cell in CELLS]
    lines = [f"sampler detector gain, {name}", header.rstrip()]
    lines += [f".include {path}" for path in includes]
    lines += [
        ".option method=trap rshunt=1e12",
        "",
        "* supplies, the oscillator on its own meter",
        "VDD vdd 0 {vdd}",
        "VSUPPLY vdd vdd_vco 0",
        "VEN en 0 {vdd}",
        "VPRESET preset 0 0",
        f"VCTRL vctrl 0 {vctrl:.6f}",
        f"VB0 b0 0 {bits.split()[0]}",
        f"VB1 b1 0 {bits.split()[1]}",
        f"VB2 b2 0 {bits.split()[2]}",
        f"VB3 b3 0 {bits.split()[3]}",
        "",
        "* bias and oscillator as the top level joins them",
        "Xbias en preset ibias_vco ibias_buffer ibias_ss ibias_helper vmid vb_xo vdd 0 bias",
        "Xvco tank_p tank_n vctrl b0 b1 b2 b3 ibias_vco vdd_vco 0 vco",
        "Xcoil tank_p tank_n 0 coil",
        "Xoutbuf tank_p tank_n ibias_buffer clk_cmos vdd 0 output_buffer",
        "XWtp tank_p 0 cparasitic c=8f",
        "XWtn tank_n 0 cparasitic c=8f",
        "XWclk clk_cmos 0 cparasitic c=10f",
        "XMhelper ibias_helper ibias_helper 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "",
        "* crystal through 50 Ohm into the reference buffer",
        f"VXO xo_src 0 sin(0 {XO_AMPLITUDE} {f_xo:.9g} 0 0 0)",
        "RXO xo_src xo 50",
        "Xref xo ref vb_xo vdd 0 ref_buffer",
        "XWref ref 0 cparasitic c=20f",
        "",
        "* sampler into the pump with its pulses off",
        "Xsampler ref tank_p tank_n sample_p sample_n vdd 0 sampler",
        "Xpump sample_p sample_n 0 vdd ibias_ss vctrl vdd 0 ss_pump",
        "",
        "* start the tank with a short kick",
        "IKICK tank_p tank_n pulse(0 1m 0 10p 10p 50p 1)",
        ".nodeset v(tank_p)={0.57*vdd} v(tank_n)={0.57*vdd}",
        "",
    ]
    vectors = "v(tank_p) v(tank_n) v(ref) v(sample_p) v(sample_n) v(xo) i(VSUPPLY)"
    lines += [".control", f"save {vectors}", f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}",
              f"wrdata {name}.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_phases(time, difference, edges, frequency):
    """Time from the last falling tank crossing before each edge, folded into one tank period about zero"""
    falling = measure.crossings(time, difference, 0.0, rising=False)
    period = 1.0 / frequency
    phases = []
    for edge in edges:
        before = falling[falling <= edge]
        if before.size == 0:
            raise measure.MeasureError(f"no falling tank crossing before the edge at {edge:g} s")
        tau = edge - before[-1]
        phases.append(tau - period if tau > period / 2 else tau)
    return np.array(phases)


def local_slope(phases, held, guess, period, window):
    """Zero and slope of a cubic through the samples within window of guess"""
    distance = np.mod(phases - guess + period / 2, period) - period / 2
    near = np.abs(distance) <= window
    if np.count_nonzero(near) < 4 or np.min(distance[near]) > -window / 3 or np.max(distance[near]) < window / 3:
        raise measure.MeasureError(f"too few samples on both sides of the zero near {guess * 1e12:.1f} ps")
    coefficients = np.polyfit(distance[near], held[near], 3)
    derivative = np.polyder(coefficients)
    shift = 0.0
    for _ in range(20):
        shift -= np.polyval(coefficients, shift) / np.polyval(derivative, shift)
    if abs(shift) > window:
        raise measure.MeasureError(f"the cubic near {guess * 1e12:.1f} ps has no zero within the window")
    zero = np.mod(guess + shift + period / 2, period) - period / 2
    return float(zero), float(np.polyval(derivative, shift))


def detector_gain(phases, held, frequency, window=ZERO_WINDOW):
    """Slope of the held differential against the reference edge's place in the tank cycle.

    phases are edge times after the tank difference's falling zero crossing, held
    the differential each edge held. Each zero of the held value is found from
    the sign changes of the samples in phase order and fitted by a cubic over the
    samples within window of it. The falling zero, where a later edge holds less,
    is the loop's stable point.
    """
    phases = np.asarray(phases, dtype=float)
    held = np.asarray(held, dtype=float)
    if phases.shape != held.shape or phases.ndim != 1 or phases.size < 10:
        raise measure.MeasureError("phases and held values must be equal vectors of 10 samples or more")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(held))) or not frequency > 0:
        raise measure.MeasureError("phases, held values and frequency must be finite numbers, frequency positive")
    period = 1.0 / frequency
    phases = np.mod(phases + period / 2, period) - period / 2
    order = np.argsort(phases)
    ordered, values = phases[order], held[order]

    # sign changes in phase order, round the cycle
    following = np.roll(values, -1)
    after = np.concatenate((ordered[1:], ordered[:1] + period))
    changes = {"falling": [], "rising": []}
    for index in np.nonzero(np.sign(values) != np.sign(following))[0]:
        a, b = values[index], following[index]
        guess = ordered[index] + a / (a - b) * (after[index] - ordered[index])
        changes["falling" if b < a else "rising"].append(guess)
    if len(changes["falling"]) != 1 or len(changes["rising"]) != 1:
        raise measure.MeasureError(f"held value changes sign {len(changes['falling'])} times falling and "
                                   f"{len(changes['rising'])} times rising in one tank cycle")

    stable_phase, stable = local_slope(phases, held, changes["falling"][0], period, window)
    if stable >= 0:
        raise measure.MeasureError("the fitted slope at the falling zero is not negative")
    # the rising zero is reported beside it, when the walk left samples on both sides
    try:
        _, other = local_slope(phases, held, changes["rising"][0], period, window)
    except measure.MeasureError as error:
        print(f"rising zero not measured: {error}", flush=True)
        other = float("nan")
    if other <= 0:
        raise measure.MeasureError("the fitted slope at the rising zero is not positive")
    return {
        "stable_slope": -stable,
        "other_slope": other,
        "stable_phase": stable_phase,
        "swing": float(0.5 * (np.max(held) - np.min(held))),
        "offset": float(0.5 * (np.max(held) + np.min(held))),
    }


def probe(header, band, vctrl, folder):
    """Tank frequency with the real loads and a 200 MHz reference"""
    name = f"probe_band{band}"
    ngspice.run(deck(header, band, vctrl, F_OUT / RATIO, PROBE_STOP, name), folder, name)
    data = measure.read_wrdata(os.path.join(folder, name + ".txt"), VECTORS)
    return measure.frequency(data["time"], data["tank_p"] - data["tank_n"], 0.0, start=PROBE_SETTLE)


def band_of(path):
    """Band code of a sweep deck, from its band sources"""
    with open(path) as handle:
        text = handle.read()
    levels = [re.search(rf"(?m)^VB{bit} b{bit} 0 (\S+)$", text) for bit in range(4)]
    if not all(levels):
        raise measure.MeasureError(f"{path}: band sources not found")
    return sum(1 << bit for bit, level in enumerate(levels) if level.group(1) != "0")


def lock_band(header, vctrl, folder, band=None):
    """Band nearest 6.4 GHz at mid window with the real loads, stepping from band 8"""
    if band is not None:
        f_tank = probe(header, band, vctrl, folder)
        print(f"probe: band {band} at {f_tank / 1e9:.5f} GHz", flush=True)
        return band, f_tank
    tried = {}
    band = 8
    for _ in range(PROBES):
        tried[band] = probe(header, band, vctrl, folder)
        print(f"probe: band {band} at {tried[band] / 1e9:.5f} GHz", flush=True)
        # a higher band code is lower in frequency
        following = int(np.clip(band + np.round((tried[band] - F_OUT) / BAND_STEP), 0, 15))
        if following in tried or abs(tried[band] - F_OUT) < 0.5 * BAND_STEP:
            break
        band = following
    band = min(tried, key=lambda code: abs(tried[code] - F_OUT))
    return band, tried[band]


def sweep(header, band, vctrl, vdd, f_tank, folder):
    """Walk the reference edge across one tank cycle and fit the held values"""
    f_xo = f_tank / (RATIO + WALK * f_tank)
    stop = SETTLE + (SAMPLES + 1.5) / f_xo
    name = "sweep"
    print(f"{name}: crystal {f_xo / 1e6:.5f} MHz, {SAMPLES} edges after {SETTLE * 1e9:.0f} ns", flush=True)
    ngspice.run(deck(header, band, vctrl, f_xo, stop, name), folder, name)
    return analyse(vdd, folder)


def analyse(vdd, folder):
    """Detector gain, tank and power figures from a finished sweep"""
    data = measure.read_wrdata(os.path.join(folder, "sweep.txt"), VECTORS)
    time = data["time"]
    difference = data["tank_p"] - data["tank_n"]
    late = time >= SETTLE
    frequency = measure.frequency(time, difference, 0.0, start=SETTLE)

    edges = measure.crossings(time, data["ref"], vdd / 2, rising=True)
    edges = edges[(edges >= SETTLE) & (edges + HELD_DELAY < time[-1])]
    if edges.size < SAMPLES:
        raise measure.MeasureError(f"only {edges.size} reference edges after {SETTLE:g} s")
    held = np.interp(edges + HELD_DELAY, time, data["sample_p"] - data["sample_n"])
    phases = edge_phases(time, difference, edges, frequency)
    np.savetxt(os.path.join(folder, "held.txt"), np.column_stack((edges, phases, held)),
               header="edge (s), edge after falling tank crossing (s), held differential (V)")
    fit = detector_gain(phases, held, frequency)

    p, n = data["tank_p"][late], data["tank_n"][late]
    common = np.interp(edges + HELD_DELAY, time, 0.5 * (data["sample_p"] + data["sample_n"]))
    return {
        "held_common_mode": float(np.mean(common)),
        "hold_peak": float(max(np.max(data["sample_p"][late]), np.max(data["sample_n"][late]))),
        "frequency": frequency,
        "fit": fit,
        "tank_amplitude": 0.25 * (np.max(p) - np.min(p) + np.max(n) - np.min(n)),
        "tank_peak": 0.5 * (np.max(p - n) - np.min(p - n)),
        "common_mode": float(np.mean(0.5 * (p + n))),
        "power": float(np.mean(data["supply"][late]) * vdd),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ_1p20V_27C", choices=sorted(corners.CORNERS))
    parser.add_argument("--temp", type=float, help="temperature in C, in place of the corner's own")
    parser.add_argument("--band", type=int, choices=range(16), help="band (default nearest 6.4 GHz at mid window)")
    parser.add_argument("--folder", help="run folder (default runs/sampler_kpd/CORNER)")
    parser.add_argument("--trial", action="append", default=[],
                        help="a cell file (CELL.spice) to use in place of ip/CELL.spice")
    parser.add_argument("--analyse", action="store_true",
                        help="measure the sweep already in the run folder, without simulating")
    args = parser.parse_args()
    for path in args.trial:
        cell = os.path.basename(path)[:-len(".spice")]
        if not path.endswith(".spice") or cell not in CELLS or not os.path.isfile(path):
            sys.exit(f"sampler_kpd failed: {path} is not a cell file of {', '.join(CELLS)}")
        TRIALS[cell] = os.path.abspath(path)
        print(f"trial {cell}: {TRIALS[cell]}", flush=True)

    vdd = corners.CORNERS[args.corner][1]
    label = args.corner if args.temp is None else f"{args.corner}_{args.temp:g}C"
    folder = os.path.abspath(args.folder or os.path.join(ROOT, "runs", "sampler_kpd", label))
    os.makedirs(folder, exist_ok=True)
    vctrl = vdd / 2
    try:
        header = corner_header(args.corner, args.temp)
        print(f"sampler_kpd at {label}, vdd {vdd:.2f} V, vctrl {vctrl:.3f} V", flush=True)
        if args.analyse:
            band = band_of(os.path.join(folder, "sweep.sp"))
            result = analyse(vdd, folder)
        else:
            band, f_tank = lock_band(header, vctrl, folder, args.band)
            result = sweep(header, band, vctrl, vdd, f_tank, folder)
    except (ngspice.SimulationError, measure.MeasureError, OSError) as error:
        sys.exit(f"sampler_kpd failed: {error}")

    fit = result["fit"]
    print(f"band = {band}")
    print(f"tank_ghz = {result['frequency'] / 1e9:.5f}")
    print(f"kpd_mv_per_ps = {fit['stable_slope'] * 1e-9:.3f}")
    if np.isfinite(fit["other_slope"]):
        print(f"kpd_other_mv_per_ps = {fit['other_slope'] * 1e-9:.3f}")
    print(f"lock_phase_ps = {fit['stable_phase'] * 1e12:.2f}")
    print(f"held_swing_mv = {fit['swing'] * 1e3:.1f}")
    print(f"held_offset_mv = {fit['offset'] * 1e3:.2f}")
    print(f"held_common_mode_v = {result['held_common_mode']:.4f}")
    print(f"hold_node_peak_v = {result['hold_peak']:.4f}")
    print(f"tank_amplitude_v = {result['tank_amplitude']:.4f}")
    print(f"tank_peak_differential_v = {result['tank_peak']:.4f}")
    print(f"held_ratio = {fit['swing'] / result['tank_peak']:.4f}")
    print(f"tank_common_mode_v = {result['common_mode']:.4f}")
    print(f"vco_power_mw = {result['power'] * 1e3:.3f}")


if __name__ == "__main__":
    main()
