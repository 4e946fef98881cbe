"""Phase-noise budget"""
import argparse
import importlib.util
import os
import re
import resource
import sys

import numpy as np
from scipy.integrate import trapezoid

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sim"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corners  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import vco as vco_bench  # noqa: E402


def _module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# load both loop modules by path, because model/loop.py and benches/loop.py share a name
phase_loop = _module("phase_loop", os.path.join(ROOT, "model", "loop.py"))
loop_bench = _module("loop_bench", os.path.join(ROOT, "benches", "loop.py"))

BOLTZMANN = 1.380649e-23
# the bias block's output into the oscillator
NOMINAL_BIAS = 20e-6
F_REF = phase_loop.F_REF
BAND = (10e3, 100e6)
OFFSETS = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), 401)
SOURCES = ("ref_buffer", "crystal", "sampler", "ss_pump", "loop_filter", "vco", "bias")

# Assumed crystal: -145 dBc/Hz at 10 kHz falling 20 dB a decade onto a
# -160 dBc/Hz floor, at 200 MHz. The floor is taken over the whole band
# up to half the reference rate and no wider.
CRYSTAL_CORNER = (10e3, -145.0)
CRYSTAL_FLOOR = -160.0

# impulse sensitivity run
KICKS = 32
KICK_SPACING = 6
KICK_SHARE = 0.01
KICK_WIDTH = 3e-12
KICK_EDGE = 1e-12
STEPS_PER_CYCLE = 100
MEASURE_CYCLES = 2.0
# The coil's differential inductance gives the tank capacitance behind q_max.
# q_max sizes the kicks and scales the ISF, and cancels from the phase noise.
COIL_HENRY = 1.0e-9
PLANNED_SWING = 0.8
PUSH_SHARE = 0.05
BIAS_POINTS = 16

# .noise sweeps
OSCILLATOR_SWEEP = "dec 10 1k 20g"
EDGE_SWEEP = "dec 10 1k 100g"
BLOCK_SWEEP = "dec 10 1k 10g"
HOLD_SWEEP = "dec 10 1k 1t"
# Large noiseless inductors from fixed sources hold each node at its
# transient value in the operating point, and are open at every noise
# frequency (6 GOhm at 1 kHz).
HOLD_HENRY = 1e6
# The sampler's couplings keep the tank's DC level off the hold nodes, so
# the tank's sources sit at a typical common mode of the tank.
TANK_COMMON = 0.65
# the ref_buffer block bench's load: sampler estimate and three gates
REFERENCE_LOAD = ["XLOAD ref 0 cparasitic c=40f"] + [f"XGATE{index} load{index} ref vdd 0 sg13g2_inv_1"
                                                   for index in range(3)]


class NoiseError(ValueError):
    pass


# parameters
REQUIRED = ("vdd", "vmid", "kpd_v_per_s", "pump_gm", "pulse_width_s", "filter_r", "filter_c1", "filter_c2",
            "vco_v", "held_common_v")


def read_parameters(path):
    """Parameter file of lines 'name value ...'; one value gives a number, several a list"""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from error
    values = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, *fields = text.split()
        try:
            numbers = [float(field) for field in fields]
        except ValueError as error:
            raise NoiseError(f"{path}:{number}: not a number in '{text}'") from error
        if not numbers or not all(np.isfinite(numbers)):
            raise NoiseError(f"{path}:{number}: '{name}' has no finite value")
        values[name] = numbers[0] if len(numbers) == 1 else numbers
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise NoiseError(f"{path}: missing {', '.join(missing)}")
    return values


# spectra and integration
def interpolate(frequencies, density, grid, outside=None):
    """Log-log interpolation of a positive density; outside the data it holds the end values, or gives outside"""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise NoiseError("a spectrum needs equal vectors of two points or more")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise NoiseError("spectrum frequencies must rise from above zero")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a spectrum holds values that are not finite and non-negative")
    grid = np.asarray(grid, dtype=float)
    floor = np.maximum(density, 1e-300)
    values = np.exp(np.interp(np.log(np.maximum(grid, 1e-300)), np.log(frequencies), np.log(floor)))
    if outside is not None:
        values = np.where((grid < frequencies[0]) | (grid > frequencies[-1]), outside, values)
    return values


def jitter(frequencies, phase_density, f_carrier, band=BAND):
    """RMS jitter in seconds of a one-sided phase density (rad^2/Hz) integrated over band"""
    frequencies = np.asarray(frequencies, dtype=float)
    phase_density = np.asarray(phase_density, dtype=float)
    if frequencies[0] > band[0] * (1 + 1e-9) or frequencies[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"the spectrum does not cover {band[0]:g} to {band[1]:g} Hz")
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 4001)
    values = interpolate(frequencies, phase_density, grid)
    return float(np.sqrt(trapezoid(values, grid)) / (2 * np.pi * f_carrier))


def dbc_per_hz(phase_density):
    """Single-sideband phase noise L(f) of a one-sided phase density"""
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


def sampled(frequencies, density, f_sample, grid):
    """One-sided density over 0 to f_sample / 2 of a stationary noise read once a period.

    Every image k f_sample +- f folds onto f, so the variance is kept.
    """
    total = interpolate(frequencies, density, grid)
    images = int(np.ceil(frequencies[-1] / f_sample)) + 1
    for k in range(1, images + 1):
        total = total + interpolate(frequencies, density, k * f_sample - grid, outside=0.0)
        total = total + interpolate(frequencies, density, k * f_sample + grid, outside=0.0)
    return total


def gated(frequencies, density, duty, f_gate, grid):
    """Low-frequency density of a noise current let through for a share duty of each period.

    The gate's Fourier weights are duty^2 sinc^2(k duty); they sum to duty,
    so white noise comes out times the duty and flicker times its square.
    """
    if not 0 < duty <= 1:
        raise NoiseError(f"the duty must lie in (0, 1], not {duty}")
    total = duty ** 2 * interpolate(frequencies, density, grid)
    images = int(np.floor(frequencies[-1] / f_gate))
    used = duty ** 2
    for k in range(1, images + 1):
        weight = duty ** 2 * np.sinc(k * duty) ** 2
        total = total + weight * (interpolate(frequencies, density, k * f_gate - grid)
                                  + interpolate(frequencies, density, k * f_gate + grid))
        used += 2 * weight
    return total + max(duty - used, 0.0) * density[-1]


def crystal_phase_density(grid):
    """Assumed crystal phase noise at 200 MHz, one-sided rad^2/Hz"""
    corner_frequency, corner_level = CRYSTAL_CORNER
    ssb = 10 ** (corner_level / 10) * (corner_frequency / np.asarray(grid)) ** 2 + 10 ** (CRYSTAL_FLOOR / 10)
    return 2 * ssb


# impulse sensitivity
def pair_offsets(kicked_edges, reference_edges):
    """Time of each kicked edge less the nearest reference edge"""
    index = np.clip(np.searchsorted(reference_edges, kicked_edges), 1, len(reference_edges) - 1)
    left, right = reference_edges[index - 1], reference_edges[index]
    nearest = np.where(np.abs(kicked_edges - left) < np.abs(kicked_edges - right), left, right)
    return kicked_edges - nearest


def impulse_sensitivity(time, kicked, reference, kick_times, charge, q_max, window=MEASURE_CYCLES):
    """Phase of each kick in its cycle (rad, 0 at the rising zero crossing) and the ISF there.

    The phase shift of a kick is the change of the kicked waveform's zero
    crossings against an unkicked twin, read over window cycles before it
    and over window cycles before the next kick (or the end), so the
    amplitude has settled. ISF = phase shift / (charge / q_max); a kick that
    advances the crossings gives a positive shift.
    """
    time = np.asarray(time, dtype=float)
    kick_times = np.sort(np.asarray(kick_times, dtype=float))
    if kick_times.size < 2 or charge == 0 or q_max <= 0:
        raise NoiseError("need two kicks or more, a charge and a positive q_max")
    rising_k = measure.crossings(time, kicked, 0.0, rising=True)
    rising_r = measure.crossings(time, reference, 0.0, rising=True)
    falling_k = measure.crossings(time, kicked, 0.0, rising=False)
    falling_r = measure.crossings(time, reference, 0.0, rising=False)
    if min(rising_k.size, rising_r.size, falling_k.size, falling_r.size) < 4:
        raise NoiseError("too few zero crossings to read the kicks")
    period = float(np.median(np.diff(rising_r)))
    edges = np.concatenate((rising_k, falling_k))
    offsets = np.concatenate((pair_offsets(rising_k, rising_r), pair_offsets(falling_k, falling_r)))
    if np.any(np.abs(offsets) > period / 4):
        raise NoiseError("a kick moved the crossings by more than a quarter period")

    def mean_offset(stop):
        inside = (edges >= stop - window * period) & (edges < stop - KICK_WIDTH)
        if np.count_nonzero(inside) < 2:
            raise NoiseError(f"no settled crossings before {stop:g} s")
        return float(np.mean(offsets[inside]))

    stops = list(kick_times[1:]) + [time[-1]]
    phases, shifts = [], []
    for kick, stop in zip(kick_times, stops):
        if stop - kick < (window + 1) * period:
            raise NoiseError("kicks closer than the settling window")
        shift = -2 * np.pi * (mean_offset(stop) - mean_offset(kick)) / period
        before = rising_k[rising_k < kick]
        if before.size == 0:
            raise NoiseError(f"no rising crossing before the kick at {kick:g} s")
        phases.append(2 * np.pi * (((kick - before[-1]) / period) % 1.0))
        shifts.append(shift)
    return np.array(phases), np.array(shifts) / (charge / q_max)


def periodic(phases, values, grid):
    """Values at grid phases, linear between samples over one cycle"""
    order = np.argsort(phases)
    return np.interp(grid, np.asarray(phases)[order], np.asarray(values)[order], period=2 * np.pi)


def oscillator_phase_density(phases, isf, q_max, bias_phases, carrier_density, baseband_density, f_carrier, grid):
    """Free-running phase density (one-sided rad^2/Hz) from the ISF and the tank noise at bias points.

    Following "A General Theory of Phase Noise in Electrical Oscillators"
    (Hajimiri and Lee), section III, which gives the excess phase through
    the ISF, the white and 1/f terms, and cyclostationary sources as a
    stationary noise modulated over the cycle, Gamma_eff = Gamma alpha. The noise near the carrier and its
    harmonics (density at the carrier, carrier_density[k]) goes through the
    ISF's AC part; the baseband noise at each offset (baseband_density[k, j],
    flicker included) goes through its mean, the c0 term. Both are current
    densities across the tank (A^2/Hz) at bias_phases[k].
        S_phi(f) = (mean(G_w^2) - mean(G_w)^2 + mean(G_b(f))^2) / (q_max^2 (2 pi f)^2)
    with G_w = Gamma sqrt(S_carrier) and G_b = Gamma sqrt(S_baseband(f)).
    """
    cycle = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    gamma = periodic(phases, isf, cycle)
    carrier = periodic(bias_phases, np.sqrt(carrier_density), cycle)
    weighted = gamma * carrier
    alternating = np.mean(weighted ** 2) - np.mean(weighted) ** 2
    baseband = np.array([periodic(bias_phases, np.sqrt(column), cycle) for column in np.asarray(baseband_density).T])
    upconverted = np.mean(gamma[None, :] * baseband, axis=1) ** 2
    omega = 2 * np.pi * np.asarray(grid, dtype=float)
    return (alternating + upconverted) / (q_max ** 2 * omega ** 2)


# netlist handling
GROUNDS = ("0", "gnd")


def subckt_nodes(paths, name):
    """Ports and inner nodes of subcircuit name"""
    text = ""
    for path in paths:
        with open(path) as handle:
            text += handle.read() + "\n"
    text = re.sub(r"\n\+", " ", text)
    ports, inner, inside = None, [], False
    for line in text.splitlines():
        words = line.split(";", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:] if "=" not in word], True
            continue
        if inside and key.startswith(".ends"):
            break
        if inside and key[0] in "xmrcl":
            connections = [word.lower() for word in words[1:] if "=" not in word]
            nodes = connections[:-1] if key[0] == "x" else connections[:2 if key[0] in "rcl" else 4]
            # ground is global: an extracted netlist ties its floating nets to 0 inside the cell
            inner += [node for node in nodes if node not in ports and node not in inner and node not in GROUNDS]
    if ports is None:
        raise NoiseError(f"no subcircuit {name} in {', '.join(paths)}")
    return ports, inner


def bias_diode(paths):
    """Model and sizes of the oscillator's bias diode, the device with drain and gate on its ibias port"""
    text = ""
    for path in paths:
        with open(path) as handle:
            text += handle.read() + "\n"
    text = re.sub(r"\n\+", " ", text)
    match = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends", text)
    if match:
        for line in match.group(0).splitlines():
            words = line.split(";", 1)[0].split()
            if len(words) > 5 and words[0].lower().startswith("x") and words[1:3] == ["ibias", "ibias"]:
                return " ".join(words[5:])
    raise NoiseError("no bias diode on the oscillator's ibias port")


def hold_lines(values):
    """Sources behind large inductors that set each node in the operating point"""
    lines = []
    for index, (node, value) in enumerate(values.items()):
        lines += [f"LHOLD{index} {node} hold{index} {HOLD_HENRY:g}", f"VHOLD{index} hold{index} 0 {value:.9g}"]
    return lines


def noise_header(setting):
    """Corner header without KLU, which breaks .noise.

    1 TOhm from every node to ground gives the sampler's coupled bias node a
    path in the first operating-point step, which otherwise reports a singular
    matrix; its noise is far below every source here.
    """
    return re.sub(r"(?im)\bklu\b", "", setting.header).rstrip() + "\n.option rshunt=1e12"


def read_noise(path, columns=2):
    """frequency and the square of each spectrum column of an ngspice wrdata noise file"""
    data = measure.read_wrdata(path, [f"column{index}" for index in range(columns)])
    return data["time"], [data[f"column{index}"] ** 2 for index in range(columns)]


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise NoiseError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def temperature(setting):
    match = re.search(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)", setting.header)
    if not match:
        raise NoiseError("the corner header sets no .temp")
    return float(match.group(1)) + 273.15


# oscillator runs
def oscillator_netlist(setting):
    if len(setting.netlist) == 1:
        return setting.netlist
    return [os.path.join(ROOT, "ip", "vco.spice"), os.path.join(ROOT, "ip", "coil.spice")]


def gate_side(setting, folder):
    """Side of the clock gate's MIM on the oscillator decks, measured at the corner"""
    return vco_bench.gate_load(setting.header, oscillator_netlist(setting), folder)


def oscillator_prefix(setting):
    """Header, includes, supply and reference clock of the oscillator bench"""
    text = vco_bench.deck(noise_header(setting), oscillator_netlist(setting), [], "prefix", None)
    prefix = text.split("\n.option method=trap", 1)[0]
    return prefix.split("\n", 1)[1]


def tank_capacitance(frequency):
    return 1.0 / ((2 * np.pi * frequency) ** 2 * COIL_HENRY)


def kick_source(kick_times, current):
    """Trapezoid current pulses of KICK_WIDTH plus one edge each, centred on kick_times"""
    points = ["0 0"]
    for kick in kick_times:
        rise = kick - KICK_WIDTH / 2 - KICK_EDGE
        points += [f"{rise:.6e} 0", f"{rise + KICK_EDGE:.6e} {current:.6e}",
                   f"{rise + KICK_EDGE + KICK_WIDTH:.6e} {current:.6e}",
                   f"{rise + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
    return "IKICK tank_n0 tank_p0 pwl(" + " ".join(points) + ")"


def isf_run(setting, band, vctrl, f_nominal, folder):
    """Kicked, unkicked and pushed oscillators in one transient"""
    period = 1.0 / f_nominal
    step = period / STEPS_PER_CYCLE
    start = vco_bench.T_SETTLE
    kick_times = start + np.arange(KICKS) * (KICK_SPACING + 1.0 / KICKS) * period
    stop = kick_times[-1] + (KICK_SPACING + 0.5) * period
    current = KICK_SHARE * tank_capacitance(f_nominal) * PLANNED_SWING / (KICK_WIDTH + KICK_EDGE)

    # push the third oscillator's bias by an extra share of its nominal current
    side = gate_side(setting, folder)
    oscillators = [vco_bench.oscillator(index, band, vctrl, side) for index in range(3)]
    if "ibias2 " not in oscillators[2]:
        raise NoiseError("the oscillator bench has no ibias node to push")
    bias_current = NOMINAL_BIAS
    oscillators[2] += f"\nIPUSH2 vdd ibias2 {bias_current * PUSH_SHARE:.6g}\n"

    # record every node of the unkicked oscillator for the bias points
    _, inner = subckt_nodes(oscillator_netlist(setting), "vco")
    held = [f"xvco1.{node}" for node in inner] + ["tank_p1", "tank_n1", "ibias1"]
    tanks = " ".join(f"v(tank_p{index}) v(tank_n{index})" for index in range(3))
    nodes = " ".join(f"v({node})" for node in held)
    lines = [f"oscillator impulse sensitivity, {KICKS} kicks", oscillator_prefix(setting)] + oscillators + [
        "* differential charge kicks into oscillator 0",
        kick_source(kick_times, current),
        ".option method=trap",
        ".control",
        f"save {tanks} {nodes}",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "rusage time tranpoints",
        f"wrdata isf_tank.txt {tanks}",
        f"wrdata isf_nodes.txt {nodes}",
        ".endc", ".end"]
    print(f"isf: band {band}, vctrl {vctrl:.3f} V, {KICKS} kicks of {KICK_SHARE:.0%} of the tank charge, "
          f"{stop * 1e9:.1f} ns at {STEPS_PER_CYCLE} steps a cycle", flush=True)
    log = ngspice.run("\n".join(lines) + "\n", folder, "isf")
    print(f"isf: analysis {vco_bench.analysis_seconds(log):.0f} s", flush=True)

    # read the kicks against the unkicked twin
    tank = measure.read_wrdata(os.path.join(folder, "isf_tank.txt"),
                               [f"{side}{index}" for index in range(3) for side in ("p", "n")])
    state = measure.read_wrdata(os.path.join(folder, "isf_nodes.txt"), held)
    time = tank["time"]
    kicked, reference, pushed = (tank[f"p{index}"] - tank[f"n{index}"] for index in range(3))
    late = time >= start
    amplitude = 0.5 * np.ptp(reference[late])
    frequency = measure.frequency(time, reference, 0.0, start=start)
    pushing = (measure.frequency(time, pushed, 0.0, start=start) - frequency) / (PUSH_SHARE * bias_current)
    q_max = tank_capacitance(frequency) * amplitude
    charge = current * (KICK_WIDTH + KICK_EDGE)
    phases, isf = impulse_sensitivity(time, kicked, reference, kick_times, charge, q_max)

    # bias points over the last whole cycle of the unkicked oscillator
    rising = measure.crossings(time, reference, 0.0, rising=True)
    first = rising[-2]
    bias_times = first + np.arange(BIAS_POINTS) * (rising[-1] - first) / BIAS_POINTS
    bias_phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    states = [{node: float(np.interp(moment, state["time"], state[node])) for node in held} for moment in bias_times]
    print(f"isf: {frequency / 1e9:.4f} GHz, {amplitude * 1e3:.0f} mV peak differential, q_max {q_max * 1e15:.0f} fC, "
          f"ISF rms {np.sqrt(np.mean(isf ** 2)):.3f}, mean {np.mean(isf):+.3f}, "
          f"pushing {pushing / 1e12:.3f} MHz/uA of bias", flush=True)
    np.savetxt(os.path.join(folder, "isf.txt"), np.column_stack((phases, isf)), header="phase (rad), ISF")
    return {"phases": phases, "isf": isf, "q_max": q_max, "frequency": frequency, "pushing": pushing,
            "bias_phases": bias_phases, "states": states}


def tank_noise(setting, band, vctrl, states, frequency, folder):
    """Equivalent current density across the tank (A^2/Hz) at each bias point, from .noise"""
    carrier, baseband = [], []
    side = gate_side(setting, folder)
    for index, values in enumerate(states):
        name = f"tank_noise{index}"
        lines = [f"oscillator tank noise, bias point {index}", oscillator_prefix(setting),
                 vco_bench.oscillator(1, band, vctrl, side)] + hold_lines(values) + [
            "IIN tank_n1 tank_p1 dc 0 ac 1",
            ".control",
            f"noise v(tank_p1,tank_n1) IIN {OSCILLATOR_SWEEP}",
            "setplot noise1",
            f"wrdata {name}.txt inoise_spectrum",
            ".endc", ".end"]
        ngspice.run("\n".join(lines) + "\n", folder, name)
        frequencies, (density,) = read_noise(os.path.join(folder, name + ".txt"), 1)
        carrier.append(float(interpolate(frequencies, density, [frequency])[0]))
        baseband.append(interpolate(frequencies, density, OFFSETS))
    carrier = np.array(carrier)
    print(f"tank noise: {np.sqrt(carrier.min()) * 1e12:.1f} to {np.sqrt(carrier.max()) * 1e12:.1f} pA/rtHz "
          f"at the carrier over the cycle", flush=True)
    return carrier, np.array(baseband)


def tail_filter(setting, band, vctrl, values, folder):
    """Shape of the path from the oscillator's bias input to its tail gate, 1 at the lowest offset"""
    oscillator = vco_bench.oscillator(1, band, vctrl, gate_side(setting, folder))
    if "ibias1 " not in oscillator:
        raise NoiseError("the oscillator bench has no ibias node")
    oscillator += "\nIBIAS1 vdd ibias1 dc 0 ac 1\n"
    lines = ["oscillator tail filter", oscillator_prefix(setting), oscillator] + hold_lines(values) + [
        ".control", f"noise v(xvco1.bias_gate) IBIAS1 {OSCILLATOR_SWEEP}", "setplot noise1",
        "wrdata tail_filter.txt onoise_spectrum inoise_spectrum", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "tail_filter")
    frequencies, (output, referred) = read_noise(os.path.join(folder, "tail_filter.txt"), 2)
    gain = np.sqrt(interpolate(frequencies, output / referred, OFFSETS))
    shape = gain / gain[0]
    print(f"tail filter: {gain[0]:.0f} Ohm from the bias input to the tail gate, "
          f"{20 * np.log10(shape[np.searchsorted(OFFSETS, 20e6)]):.1f} dB at 20 MHz", flush=True)
    return shape


# block runs
def reference_edge(setting, folder):
    """Edge time density (s^2/Hz) of ref from .noise of the buffer as its decision node x falls.

    The noise at x is referred to N1's gate (xg) through the frozen gain
    and divided by the slope at xg. The frozen gain at that bias point is
    far above the gain the edge itself sees (the slope at x over the slope
    at xg), so noise counts in full only up to the frequency at which the
    frozen gain falls to the edge's gain, and falls with the gain above it.
    """
    _, inner = subckt_nodes(setting.netlist if len(setting.netlist) == 1
                                else [os.path.join(ROOT, "ip", "ref_buffer.spice")], "ref_buffer")
    held = [f"xref.{node}" for node in inner] + ["ref"]
    common = [noise_header(setting), f".include {corners.STDCELL}"]
    common += [f".include {path}" for path in (setting.netlist if len(setting.netlist) == 1 else
                                               [os.path.join(ROOT, "ip", name + ".spice")
                                                for name in ("ref_buffer", "bias")])]
    common += ["VDD vdd 0 {vdd}", "RXO xo_src xo 50",
               "XBIAS vdd 0 ib_vco ib_buffer ib_ss ib_helper vmid vb_xo vdd 0 bias"]
    diode = bias_diode(oscillator_netlist(setting))
    common += [f"XDIODE{index} {node} {node} 0 0 {diode}"
               for index, node in enumerate(("ib_vco", "ib_buffer", "ib_ss", "ib_helper"))]
    common += ["XREF xo ref vb_xo vdd 0 ref_buffer"] + REFERENCE_LOAD
    amplitude = loop_bench.XO_AMPLITUDE
    nodes = " ".join(f"v({node})" for node in held)
    lines = ["ref_buffer edge, transient"] + common + [
        f"VXO xo_src 0 sin(0 {amplitude} {F_REF:.6g})",
        ".option method=trap",
        ".control", f"save {nodes}", "tran 2p 12n 0 2p", f"wrdata edge.txt {nodes}", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "edge")
    state = measure.read_wrdata(os.path.join(folder, "edge.txt"), held)
    time, x, gate, ref = state["time"], state["xref.x"], state["xref.xg"], state["ref"]
    falls = measure.crossings(time, x, setting.vdd / 2, rising=False)
    falls = falls[falls > 5e-9]
    if falls.size == 0:
        raise NoiseError("the decision node x never falls through mid-supply after 5 ns")
    moment = falls[0]
    rises = measure.crossings(time, ref, setting.vdd / 2, rising=True)
    rises = rises[rises > moment]
    if rises.size == 0 or rises[0] - moment > 1e-9:
        raise NoiseError("no ref edge within 1 ns of the x fall")
    slope_x = abs(np.interp(moment, time, np.gradient(x, time)))
    slope_gate = abs(np.interp(moment, time, np.gradient(gate, time)))
    edge_gain = slope_x / slope_gate
    values = {node: float(np.interp(moment, time, state[node])) for node in held}
    source = amplitude * np.sin(2 * np.pi * F_REF * moment)

    # noise at x and the gains from the crystal to x and to xg
    lines = ["ref_buffer edge, noise at the decision"] + common + [
        f"VXO xo_src 0 dc {source:.9g} ac 1"] + hold_lines(values) + [
        ".control",
        f"noise v(xref.x) VXO {EDGE_SWEEP}", "setplot noise1", "wrdata edge_x.txt onoise_spectrum inoise_spectrum",
        f"noise v(xref.xg) VXO {EDGE_SWEEP}", "setplot noise3", "wrdata edge_xg.txt onoise_spectrum inoise_spectrum",
        ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "edge_noise")
    frequencies, (at_x, referred) = read_noise(os.path.join(folder, "edge_x.txt"), 2)
    check, (at_gate, gate_referred) = read_noise(os.path.join(folder, "edge_xg.txt"), 2)
    if check.shape != frequencies.shape or np.any(check != frequencies):
        raise NoiseError("the two edge noise sweeps differ in frequency")
    to_gate = at_gate / gate_referred
    to_x = at_x / referred
    gate_density = referred * to_gate
    weight = np.minimum(1.0, to_x / to_gate / edge_gain ** 2)
    density = gate_density * weight / slope_gate ** 2
    sigma = np.sqrt(trapezoid(density, frequencies))
    print(f"ref_buffer: x falls at {slope_x * 1e-9:.2f} mV/ps, {(rises[0] - moment) * 1e12:.0f} ps before ref rises, "
          f"xg rises at {slope_gate * 1e-9:.3f} mV/ps, edge gain {edge_gain:.1f} against a frozen "
          f"{np.sqrt(to_x[0] / to_gate[0]):.0f}, {sigma * 1e15:.0f} fs rms an edge", flush=True)
    return frequencies, density


def held_noise(setting, vmid, folder):
    """Variance of the held differential (V^2): .noise of both hold nodes with the switch on, pump attached"""
    paths = setting.netlist if len(setting.netlist) == 1 else [os.path.join(ROOT, "ip", name + ".spice")
                                                               for name in ("sampler", "ss_pump")]
    lines = ["sampler hold noise", noise_header(setting), f".include {corners.STDCELL}"]
    lines += [f".include {path}" for path in paths]
    lines += ["VDD vdd 0 {vdd}", f"VTP tank_p 0 dc {TANK_COMMON} ac 1", f"VTN tank_n 0 {TANK_COMMON}",
              "* ref low, so the switches track",
              "VREF ref 0 0",
              "XSAMPLER ref tank_p tank_n sample_p sample_n vdd 0 sampler",
              "IBIAS vdd ibias 20u", f"VCTRL vctrl 0 {vmid:.6g}", "VPULSE pulse 0 0", "VPULSEB pulse_b 0 {vdd}",
              "XPUMP sample_p sample_n pulse pulse_b ibias vctrl vdd 0 ss_pump",
              ".control", f"noise v(sample_p,sample_n) VTP {HOLD_SWEEP}", "setplot noise1",
              "wrdata held_noise.txt onoise_spectrum", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "held_noise")
    frequencies, (density,) = read_noise(os.path.join(folder, "held_noise.txt"), 1)
    variance = float(trapezoid(density, frequencies))
    kelvin = temperature(setting)
    print(f"sampler: {np.sqrt(variance) * 1e6:.0f} uV rms held differential, "
          f"{2 * BOLTZMANN * kelvin / variance * 1e15:.1f} fF a side as kT/C", flush=True)
    return variance


def pump_noise(setting, vmid, common, folder):
    """Output current density (A^2/Hz) of ss_pump into vctrl during its pulse, its inputs at the held common mode"""
    paths = setting.netlist if len(setting.netlist) == 1 else [os.path.join(ROOT, "ip", "ss_pump.spice")]
    lines = ["ss_pump noise during the pulse", noise_header(setting), f".include {corners.STDCELL}"]
    lines += [f".include {path}" for path in paths]
    lines += ["VDD vdd 0 {vdd}", f"VSP sample_p 0 dc {common:.6g} ac 1", f"VSN sample_n 0 {common:.6g}",
              "IBIAS vdd ibias 20u", "VPULSE pulse 0 {vdd}", "VPULSEB pulse_b 0 0",
              f"VCTRL vctrl 0 {vmid:.6g}", "HMETER meter 0 VCTRL 1",
              "XPUMP sample_p sample_n pulse pulse_b ibias vctrl vdd 0 ss_pump",
              ".control", f"noise v(meter) VSP {BLOCK_SWEEP}", "setplot noise1",
              "wrdata pump_noise.txt onoise_spectrum inoise_spectrum", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "pump_noise")
    frequencies, (output, referred) = read_noise(os.path.join(folder, "pump_noise.txt"), 2)
    gm = float(np.sqrt(interpolate(frequencies, output / referred, [1e6])[0]))
    print(f"ss_pump: {np.sqrt(interpolate(frequencies, output, [1e6])[0]) * 1e12:.1f} pA/rtHz at 1 MHz, "
          f"{np.sqrt(interpolate(frequencies, output, [10e3])[0]) * 1e12:.1f} at 10 kHz, gm {gm * 1e6:.1f} uA/V",
          flush=True)
    return frequencies, output


def filter_noise(setting, vmid, folder):
    """Open-circuit noise density (V^2/Hz) of loop_filter at vctrl"""
    paths = setting.netlist if len(setting.netlist) == 1 else [os.path.join(ROOT, "ip", "loop_filter.spice")]
    lines = ["loop_filter noise", noise_header(setting)]
    lines += [f".include {path}" for path in paths]
    lines += [f"VMID vmid 0 {vmid:.6g}", "VPRESET preset 0 0", "XFILTER vctrl preset vmid 0 loop_filter",
              "IIN 0 vctrl dc 0 ac 1"] + hold_lines({"vctrl": vmid, "xfilter.plate": vmid}) + [
        ".control", f"noise v(vctrl) IIN {BLOCK_SWEEP}", "setplot noise1",
        "wrdata filter_noise.txt onoise_spectrum", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "filter_noise")
    frequencies, (density,) = read_noise(os.path.join(folder, "filter_noise.txt"), 1)
    return frequencies, density


def bias_noise(setting, folder):
    """Bias noise into the oscillator tail, as a current density (A^2/Hz) at the oscillator's 20 uA input.

    The bias block feeds a copy of the oscillator's diode XMD, and the noise
    on the diode's gate is referred to a current into it, so the diode's own
    noise counts with the mirror's. The tail copies that gate 150 times, and
    its own share, referred back, is 150 times smaller.
    """
    paths = setting.netlist if len(setting.netlist) == 1 else [os.path.join(ROOT, "ip", "bias.spice")]
    diode = bias_diode(oscillator_netlist(setting))
    lines = ["bias noise into the oscillator", noise_header(setting)]
    lines += [f".include {path}" for path in paths]
    lines += ["VDD vdd 0 {vdd}", "VEN en 0 {vdd}",
              "XBIAS en 0 diode ib_buffer ib_ss ib_helper vmid vb_xo vdd 0 bias",
              f"XDIODE diode diode 0 0 {diode}",
              "ITEST 0 diode dc 0 ac 1"]
    lines += [f"XLOAD{index} {node} {node} 0 0 {diode}"
              for index, node in enumerate(("ib_buffer", "ib_ss", "ib_helper"))]
    lines += [".control", f"noise v(diode) ITEST {BLOCK_SWEEP}", "setplot noise1",
              "wrdata bias_noise.txt inoise_spectrum", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "bias_noise")
    frequencies, (density,) = read_noise(os.path.join(folder, "bias_noise.txt"), 1)
    print(f"bias: {np.sqrt(interpolate(frequencies, density, [10e3])[0]) * 1e12:.1f} pA/rtHz at 10 kHz, "
          f"{np.sqrt(interpolate(frequencies, density, [1e6])[0]) * 1e12:.1f} at 1 MHz into the oscillator's "
          f"diode", flush=True)
    return frequencies, density


# budget
def budget(setting, parameters, folder):
    """RMS jitter (s) of each source and their root sum of squares, 10 kHz to 100 MHz, with the spectra"""
    os.makedirs(folder, exist_ok=True)
    vmid = parameters["vmid"]
    vctrl = vmid
    try:
        common = parameters["held_common_v"]
        loop = phase_loop.from_parameters(parameters, vctrl)
        band = min(phase_loop.lock_points(parameters), key=lambda point: abs(point[1] - vctrl))[0]
        f_nominal = phase_loop.tuning(parameters, band, vctrl)[0]
    except (KeyError, ValueError) as error:
        raise NoiseError(f"the loop cannot be built from the parameters: {error}") from error
    transfer = phase_loop.noise_transfer(loop, OFFSETS)
    duty = loop.pulse_width / loop.t_ref
    print(f"loop at vctrl {vctrl:.3f} V, band {band}: Kvco {loop.kvco / 1e6:.0f} MHz/V, "
          f"pump duty {duty:.3f}", flush=True)

    output = {}

    # pass the crystal and the ref_buffer edge through the reference transfer
    output["crystal"] = crystal_phase_density(OFFSETS) * transfer["reference"] ** 2
    frequencies, edge = reference_edge(setting, folder)
    edge_density = sampled(frequencies, edge, F_REF, OFFSETS)
    output["ref_buffer"] = (2 * np.pi * F_REF) ** 2 * edge_density * transfer["reference"] ** 2

    # spread the held kT/C noise over half the reference rate
    variance = held_noise(setting, vmid, folder)
    output["sampler"] = variance / (F_REF / 2) * transfer["detector"] ** 2

    # gate the pump noise by its pulse
    frequencies, pump = pump_noise(setting, vmid, common, folder)
    output["ss_pump"] = gated(frequencies, pump, duty, F_REF, OFFSETS) * transfer["pump"] ** 2

    # refer the filter noise to a source in series with R
    frequencies, open_circuit = filter_noise(setting, vmid, folder)
    divider = loop.c1 / (loop.c1 + loop.c2) / np.abs(1 + 2j * np.pi * OFFSETS * loop.pole)
    series = interpolate(frequencies, open_circuit, OFFSETS) / divider ** 2
    output["loop_filter"] = series * transfer["filter"] ** 2
    resistor = 4 * BOLTZMANN * temperature(setting) * loop.r
    print(f"loop_filter: {np.sqrt(series[0]) * 1e9:.1f} nV/rtHz in series with R at 10 kHz "
          f"(4kTR gives {np.sqrt(resistor) * 1e9:.1f})", flush=True)

    # weight the tank noise by the ISF
    sensitivity = isf_run(setting, band, vctrl, f_nominal, folder)
    carrier, baseband = tank_noise(setting, band, vctrl, sensitivity["states"], sensitivity["frequency"], folder)
    free = oscillator_phase_density(sensitivity["phases"], sensitivity["isf"], sensitivity["q_max"],
                                    sensitivity["bias_phases"], carrier, baseband, sensitivity["frequency"], OFFSETS)
    output["vco"] = free * transfer["vco"] ** 2

    # push the oscillator with the bias noise through the tail filter
    frequencies, bias = bias_noise(setting, folder)
    shape = tail_filter(setting, band, vctrl, sensitivity["states"][0], folder)
    pushed = (sensitivity["pushing"] * shape) ** 2 * interpolate(frequencies, bias, OFFSETS) / OFFSETS ** 2
    output["bias"] = pushed * transfer["vco"] ** 2
    print(f"oscillator free running: {dbc_per_hz(free[np.searchsorted(OFFSETS, 1e6)]):.1f} dBc/Hz at 1 MHz", flush=True)

    output["total"] = sum(output[source] for source in SOURCES)
    result = {source: jitter(OFFSETS, output[source], loop.f_out) for source in SOURCES + ("total",)}
    result["spectra"] = output
    np.savetxt(os.path.join(folder, "phase_noise.txt"),
               np.column_stack([OFFSETS] + [dbc_per_hz(output[source]) for source in SOURCES + ("total",)]),
               header="offset (Hz), L(f) at the output in dBc/Hz: " + ", ".join(SOURCES + ("total",)))
    return result


def plot(result, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    for source in SOURCES:
        axes.semilogx(OFFSETS, dbc_per_hz(result["spectra"][source]), linewidth=1,
                      label=f"{source} {result[source] * 1e15:.0f} fs")
    axes.semilogx(OFFSETS, dbc_per_hz(result["spectra"]["total"]), color="black", linewidth=1.5, linestyle="--",
                  label=f"total {result['total'] * 1e15:.0f} fs")
    axes.set_xlabel("offset from 6.4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.text(0.99, 0.01, "model/noise_budget.py", fontsize=5, ha="right", va="bottom", color="gray")
    figure.tight_layout()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def saved_result(path):
    """Spectra and jitter of each source from a run's phase_noise.txt"""
    data = np.loadtxt(path)
    names = SOURCES + ("total",)
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise NoiseError(f"{path}: expected {len(names) + 1} columns")
    offsets = data[:, 0]
    spectra = {name: 2 * 10 ** (data[:, index + 1] / 10) for index, name in enumerate(names)}
    result = {name: jitter(offsets, spectra[name], phase_loop.F_OUT) for name in names}
    result["spectra"] = spectra
    return result


def main():
    parser = argparse.ArgumentParser(description="jitter budget from .noise and the oscillator's ISF")
    parser.add_argument("--corner", choices=sorted(corners.CORNERS), help="run outside signoff at this corner")
    parser.add_argument("--params", help="parameter file written by model/fit.py")
    parser.add_argument("--replot", metavar="FOLDER", help="draw doc/figures/phase_noise.png from a run's phase_noise.txt")
    parser.add_argument("--run", help="with --replot, the run that made the folder, for the title")
    parser.add_argument("--folder", help="run folder (default runs/noise/CORNER)")
    parser.add_argument("--plot", action="store_true", help="draw doc/figures/phase_noise.png")
    args = parser.parse_args()
    if args.replot:
        try:
            result = saved_result(os.path.join(args.replot, "phase_noise.txt"))
        except (NoiseError, OSError, ValueError) as error:
            sys.exit(f"noise budget replot failed: {error}")
        if not args.run:
            parser.error("--replot needs --run to name the run in the title")
        title = f"Phase noise by source, {args.run} (estimate)"
        plot(result, title, os.path.join(ROOT, "doc", "figures", "phase_noise.png"))
        print(f"jitter_ps = {result['total'] * 1e12:.4f} (from the saved spectra)")
        return
    if not args.params:
        parser.error("--params is needed unless --replot is given")
    try:
        setting = loop_bench.Setting(args.corner, args.folder or os.path.join(ROOT, "runs", "noise", args.corner or ""))
        parameters = read_parameters(args.params)
        result = budget(setting, parameters, setting.folder)
    except (NoiseError, ngspice.SimulationError, measure.MeasureError, OSError, KeyError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"jitter at {setting.corner}, {BAND[0] / 1e3:.0f} kHz to {BAND[1] / 1e6:.0f} MHz, an estimate from "
          f"simulated sensitivities and .noise of the schematic (run folder {setting.folder}):")
    for source in SOURCES:
        print(f"{source}_fs = {result[source] * 1e15:.1f}")
    print(f"jitter_ps = {result['total'] * 1e12:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    if args.plot:
        title = f"Phase noise by source, {setting.corner}, {os.path.relpath(setting.folder, ROOT)} (estimate)"
        plot(result, title, os.path.join(ROOT, "doc", "figures", "phase_noise.png"))


if __name__ == "__main__":
    main()
