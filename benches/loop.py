"""Whole-loop bench"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sim"))
import corners  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import vco as vco_bench  # noqa: E402

F_REF = 200e6
RATIO = 32
F_OUT = F_REF * RATIO
T_OUT = 1.0 / F_OUT
T_REF = 1.0 / F_REF
STEP = T_OUT / 50
XO_AMPLITUDE = 0.4
REFERENCE_EARLY = 5e-12
REFERENCE_STEP = 10e-12
# The oscillator's varactor bias settles from start-up over tens of ns, so the
# fit and the counted cycles begin at 16 ns, where the drift left over moves the
# frequency by a few MHz over the counted window.
LOCK_START = 16e-9
COUNTED_CYCLES = 10
FIT_STOP = LOCK_START + 3 * T_REF + 1e-9
FIT_RUNS = 5
FIT_TOLERANCE = 0.5e6
# The settling run steps the reference once the edge spread has stayed within
# SETTLED_SPREAD for SPREAD_CYCLES reference cycles, checked every CHECK_CYCLES,
# or at WAIT_LIMIT, and then runs STEP_RUN more.
SETTLED_SPREAD = 0.3e-12
WAIT_FIRST = 0.1e-6
WAIT_LIMIT = 1.0e-6
CHECK_CYCLES = 2
STEP_RUN = 0.5e-6
# The settling run's tank is an analytic sine, so 16 steps a cycle serve, and
# the reference period is exactly 512 of them. Against 20 a cycle at typical it
# moved the settling error by 0.001 ps and the step error from 10.8 to 8.4 %
# (runs/ci_time).
SETTLING_STEP = T_OUT / 16
SPREAD_CYCLES = 16
PUMP_SIGN = 1
WINDOW_MARGIN = 0.3
# Hold, filter and coupling nodes float in the operating point; 1 TOhm to ground
# gives them a DC path and leaks under 1 pA.
# The operating point of the whole loop failed under gmin and source stepping at
# some bias points, so it is found by a transient ramp (optran) first. Where that
# fails too, an operating point alone is found under the other settings in turn,
# and the deck runs again under the first setting with every node set to it.
# Tighter tolerances in the run itself tripled its time steps at the fast corner,
# but for the operating point alone they took seconds where gmin stepping took minutes.
OPTIONS = ".option method=trap rshunt=1e12\n.options optran 1 1 1 10p 2n 0"
FALLBACKS = (".option method=trap rshunt=1e12 vntol=1e-5 abstol=1e-11", ".option method=trap rshunt=1e12 reltol=1e-4",
             ".option method=trap rshunt=1e12 gmin=1e-11", ".option method=trap rshunt=1e12 noopiter",
             ".option method=trap rshunt=1e12")
# set once a deck of this run found no operating point under the first setting
SEARCH_FIRST = []


def simulate(deck, folder, name):
    """Run a loop deck; where its operating point fails, run it again from one found on its own.

    A failed operating point cost minutes, and the decks of a run share most
    of their circuit, so after one failure the later decks search first.
    """
    log, searched = ngspice.run_settled(deck, folder, name, OPTIONS, FALLBACKS, search_first=bool(SEARCH_FIRST))
    if searched and not SEARCH_FIRST:
        SEARCH_FIRST.append(name)
    return log


MODEL_PARALLEL_RUNS = 4

# the switches open early in the reference edge, about 15 ps before its midpoint
SAMPLING_LEAD = -15e-12
CELLS = ["bias", "ref_buffer", "sampler", "pulser", "ss_pump", "loop_filter", "vco", "coil",
         "pfd", "helper_pump", "tune_monitor", "output_buffer", "clock_gate", "tspc_stage",
         "phase_monitor"]
PARENTS = [os.path.join(ROOT, "ip", "divider.spice"), os.path.join(ROOT, "ip", "alsspll.spice")]
BEHAVIOURAL = os.path.join(ROOT, "benches", "models", "oscillator.spice")
# The settling run replaces the oscillator and dividers, and leaves out the
# blocks that do nothing in lock and touch no loop node but through a disabled
# pump or a gate (pfd, tune_monitor), the output gate and the phase monitor.
SETTLING_DROPS = ("xvco", "xcoil", "xdivider", "xgate", "xphase", "xpfd", "xmonitor")
SETTLING_CELLS = ("bias", "ref_buffer", "sampler", "pulser", "ss_pump", "loop_filter", "helper_pump",
                  "output_buffer")
# The open-loop fits measure frequency and sampling phase, which the idle
# helper loop and monitors do not touch, so they run without them.
FIT_DROPS = ("xphase", "xpfd", "xmonitor", "xhelper")
FIT_CELLS = tuple(cell for cell in CELLS if cell not in ("phase_monitor", "pfd", "tune_monitor", "helper_pump"))


class Setting:
    """Corner, models and cells of this run"""

    def __init__(self, corner=None, folder=None):
        if corner is None:
            with open(os.environ["SIGNOFF_HEADER"]) as handle:
                self.header = handle.read()
            self.netlist = [os.environ["SIGNOFF_NETLIST"]]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "signoff")
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.temperature = float(os.environ["SIGNOFF_TEMP"])
            self.folder = os.environ["SIGNOFF_DIR"]
        else:
            self.header = corners.header(corner)
            self.netlist = [os.path.join(ROOT, "ip", cell + ".spice") for cell in CELLS]
            self.vdd = corners.CORNERS[corner][1]
            self.process = corners.CORNERS[corner][0]
            self.temperature = corners.CORNERS[corner][2]
            self.corner = corner
            self.folder = os.path.abspath(folder or os.path.join(ROOT, "runs", "loop", corner))
        os.makedirs(self.folder, exist_ok=True)

    def includes(self, parents=True, cells=None):
        netlist = self.netlist
        if cells is not None and len(netlist) > 1:
            netlist = [path for path in netlist if os.path.basename(path)[:-6] in cells]
        paths = [corners.STDCELL] + netlist + (PARENTS if parents else [])
        return "\n".join(f".include {path}" for path in paths)


def bits(band):
    return [(band >> bit) & 1 for bit in range(4)]


# oscillator tuning on its own
# The tuning stays in decks of one band. A band-stepping deck over all 16 bands
# at mid window runs 191 ns of transient against 68 ns for the bisection's four
# decks, and the points after it are at other control voltages or one band at
# mid window.
TUNE_THREADS = 2


def tune(setting):
    """Band and control voltage for 6.4 GHz, gain and tank levels, from the oscillator bench's deck.

    The bands fall in frequency with their index, so the band nearest 6.4 GHz at
    mid window is found by bisection, and only it and its neighbours are kept.
    """
    vmid = setting.vdd / 2
    netlist = list(setting.netlist)
    measured = {}

    def run(points, name):
        if not points:
            return []
        rows = vco_bench.simulate_parallel(setting.header, netlist, points, setting.folder, name,
                                           threads=min(TUNE_THREADS, len(points)))
        for (band, vctrl), row in zip(points, rows):
            if vctrl == vmid:
                measured[band] = row
        return rows

    # bisect on the band at mid window
    def at_middle(band):
        run([(band, vmid)], f"tuning_band{band}_")
        return measured[band]["frequency"]

    low, high = vco_bench.bracket_band(at_middle, F_OUT)
    run([(band, vmid) for band in (low, high) if band not in measured], "tuning_ends")
    band = min((low, high), key=lambda index: abs(measured[index]["frequency"] - F_OUT))

    # gain of the chosen band around mid window, and its neighbours
    neighbours = [(index, vmid) for index in (band - 1, band + 1) if 0 <= index <= 15 and index not in measured]
    rows = run([(band, vmid - 0.05), (band, vmid + 0.05)] + neighbours, "tuning_slope")
    gain = (rows[1]["frequency"] - rows[0]["frequency"]) / 0.1
    if gain == 0:
        raise measure.MeasureError("the oscillator does not tune")
    frequencies = {index: row["frequency"] for index, row in sorted(measured.items())}
    print(f"band frequencies at {vmid:.3f} V (GHz): " +
          " ".join(f"{index}: {value / 1e9:.4f}" for index, value in frequencies.items()))
    vctrl = vmid + (F_OUT - frequencies[band]) / gain
    common, amplitude = measured[band]["common_mode"], measured[band]["amplitude"]
    print(f"band {band}, Kvco {gain / 1e6:.1f} MHz/V, vctrl {vctrl:.4f} V for 6.4 GHz, "
          f"tank common mode {common:.3f} V, amplitude {amplitude:.3f} V")
    return band, vctrl, gain, common, amplitude, frequencies


# whole transistor loop
def analysis_cost(log):
    """Analysis seconds and transient time points that ngspice's rusage printed"""
    seconds = ngspice.analysis_seconds(log)
    points = re.findall(r"Transient timepoints =\s*([0-9]+)", log)
    if seconds is None or not points:
        raise measure.MeasureError("ngspice printed no analysis time or time points")
    return seconds, int(points[-1])


def hold_divider():
    """Hold the oscillator clock and the TSPC stage outputs low in the operating point.

    With the clock at mid-supply the TSPC loops have only a metastable DC
    solution, which the operating point did not find once the phase monitor
    hung on the divider. The holds vanish at the first step.
    """
    nodes = ["xdut.clk_cmos"] + [f"xdut.xdivider.d{rate}" for rate in (3200, 1600, 800, 400)]
    return [f"BSTART{index} {node} 0 i=time > 0 ? 0 : v({node})" for index, node in enumerate(nodes)]


def hold_power():
    """Hold the joined power enable high in the operating point.

    The gate's open latch feeds the OR that powers the bias and divider, and
    the operating point of that loop did not converge with the full top
    level. en is high in every run, so the join is high anyway.
    """
    return ["BPOWER xdut.power_en 0 i=time > 0 ? 0 : 1e-2*(v(xdut.power_en)-{vdd})"]


def hold_control(vctrl):
    """Set both filter nodes in the operating point and let go at the first step.

    A .ic on these nodes made the operating point fail at some control
    voltages; a conductance that exists only at time zero does not.
    """
    return [f"BHOLD{index} {node} 0 i=time > 0 ? 0 : 1e-2*(v({node})-{vctrl:.6f})"
            for index, node in enumerate(("xdut.vctrl", "xdut.xfilter.plate"))]


def top_instance(name, overrides):
    """XDUT line of the top level, its ports named by the bench's nets unless overridden"""
    with open(PARENTS[1]) as handle:
        text = handle.read().replace("\n+", " ")
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt alsspll "))
    ports = header.split()[2:]
    nets = {port: overrides.get(port, port) for port in ports}
    nets.update({"band0": overrides.get("band0", "b0"), "band1": overrides.get("band1", "b1"),
                 "band2": overrides.get("band2", "b2"), "band3": overrides.get("band3", "b3"),
                 "vss": "0"})
    return "XDUT " + " ".join(nets[port] for port in ports) + f" {name}"


def transistor_deck(setting, band, vctrl, delay, stop, ss_on, name, reduced=False):
    levels = ["{vdd}" if bit else "0" for bit in bits(band)]
    if reduced:
        top = reduced_top("alsspll_fit", FIT_DROPS, [], setting.folder)
        includes = setting.includes(parents=False, cells=FIT_CELLS) + f"\n.include {PARENTS[0]}\n.include {top}"
        # the dropped blocks' outputs are grounded
        instance = top_instance("alsspll_fit", {"ref_slow": "0", "ref_missing": "0", "in_window": "0",
                                                "above_mid": "0", "out_of_window": "0"})
    else:
        includes = setting.includes()
        instance = top_instance("alsspll", {})
    start = delay % T_REF
    ss_level = f"pwl(0 0 {LOCK_START - 2e-9:.6g} 0 {LOCK_START - 1.97e-9:.6g} {{vdd}})" if ss_on else "0"
    lines = [
        f"loop bench, {name}", setting.header.rstrip(), includes,
        OPTIONS,
        "* supply through the package",
        "VSUP vsup 0 {vdd}",
        "LSUP vsup vsup_r 1n",
        "RSUP vsup_r vdd 0.2",
        "* crystal through 50 Ohm",
        "* the crystal starts at a rising zero crossing, so every run has the same operating point",
        f"VXO xo_src 0 sin(0 {XO_AMPLITUDE} {F_REF:.6g} {start:.9g} 0 0)",
        "RXO xo_src xo 50",
        "* logic stand-ins",
        "VEN en 0 {vdd}",
        f"VB0 b0 0 {levels[0]}", f"VB1 b1 0 {levels[1]}", f"VB2 b2 0 {levels[2]}", f"VB3 b3 0 {levels[3]}",
        f"VSS_EN ss_en 0 {ss_level}",
        "VHE helper_en 0 0", "VME monitor_en 0 0", "VPR preset 0 0", "VOE out_en 0 {vdd}", "VGR gate_reset 0 0",
        "VKEEP keep_on 0 {vdd}",
        instance,
        "XOUT out 0 cap_cmim w=8.1u l=8.1u",
        "* start the tank with a short kick",
        "IKICK xdut.tank_p xdut.tank_n pulse(0 1m 0 10p 10p 50p 1)",
        f".nodeset v(xdut.tank_p)={setting.vdd * 0.57:.4f} v(xdut.tank_n)={setting.vdd * 0.57:.4f}",
        "* the supply nodes behind the package and the damped decoupling start at vdd, without which",
        "* the full top level found no operating point under any of the settings below",
        ".nodeset v(vdd)={vdd} v(vsup_r)={vdd} v(xdut.vdd_damped)={vdd}",
    ] + hold_control(vctrl) + hold_divider() + hold_power()
    vectors = ("v(xdut.tank_p) v(xdut.tank_n) v(xdut.ref) v(xdut.sample_p) v(xdut.sample_n) "
               "v(xdut.xfilter.plate) v(xdut.vctrl) i(VSUP) v(out) v(xdut.fb) v(vdd)")
    lines += [".control", f"save {vectors}", f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}",
              "rusage time tranpoints", f"wrdata {name}.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


TRANSISTOR_VECTORS = ["tank_p", "tank_n", "ref", "sample_p", "sample_n", "plate", "vctrl", "supply", "out", "fb",
                      "vdd"]


def stable_crossings(time, difference, gain):
    """Crossings of the tank difference that the sub-sampling loop locks to"""
    falling = PUMP_SIGN * np.sign(gain) > 0
    return measure.crossings(time, difference, 0.0, rising=not falling)


def sampling_instants(data, vdd, start, stop):
    """Reference edges in [start, stop) and the times the held value was taken"""
    time = data["time"]
    difference = data["tank_p"] - data["tank_n"]
    edges = measure.crossings(time, data["ref"], vdd / 2, rising=True)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size < 2:
        raise measure.MeasureError("fewer than two reference edges in the window")
    held = np.interp(edges + 1e-9, time, data["sample_p"] - data["sample_n"])
    instants = []
    for edge, value in zip(edges, held):
        window = (time > edge - 60e-12) & (time < edge + 120e-12)
        candidates = measure.crossings(time[window], difference[window], value, rising=True)
        candidates = np.concatenate((candidates, measure.crossings(time[window], difference[window], value,
                                                                    rising=False)))
        if candidates.size == 0:
            raise measure.MeasureError(f"held value {value:.3f} V not met near {edge:g} s")
        instants.append(candidates[np.argmin(np.abs(candidates - edge - SAMPLING_LEAD))])
    return edges, np.array(instants), held


def phase_offsets(data, vdd, gain, start, stop):
    """Time from each sampling instant to the nearest stable tank crossing"""
    edges, instants, held = sampling_instants(data, vdd, start, stop)
    lock = stable_crossings(data["time"], data["tank_p"] - data["tank_n"], gain)
    offsets = []
    for instant in instants:
        nearest = lock[np.argmin(np.abs(lock - instant))]
        offsets.append(nearest - instant)
    return edges, instants, held, np.array(offsets)


def transistor_fit(setting, band, vctrl, gain, frequencies, on_first=None):
    """Open-loop runs: control voltage for 6.4 GHz and the crystal delay that puts the reference 5 ps early.

    Returns the band, the control voltage, the crystal delay, and the first
    sampling instant of the last run with the delay that run had.
    """
    delay = 0.0
    history = []
    low, high = WINDOW_MARGIN, setting.vdd - WINDOW_MARGIN
    for attempt in range(FIT_RUNS):
        name = f"fit{attempt}"
        simulate(transistor_deck(setting, band, vctrl, delay, FIT_STOP, False, name, reduced=True),
                 setting.folder, name)
        data = measure.read_wrdata(os.path.join(setting.folder, name + ".txt"), TRANSISTOR_VECTORS)
        difference = data["tank_p"] - data["tank_n"]
        frequency = measure.frequency(data["time"], difference, 0.0, start=LOCK_START - 4e-9)
        edges, instants, held, offsets = phase_offsets(data, setting.vdd, gain, LOCK_START - 1e-9, FIT_STOP - 1e-9)
        print(f"{name}: band {band}, vctrl {vctrl:.5f} V, {frequency / 1e9:.6f} GHz, sampling "
              f"{np.mean(instants - edges) * 1e12:.1f} ps after the reference edge, stable crossing "
              f"{offsets[0] * 1e12:.1f} ps after it", flush=True)
        error = F_OUT - frequency
        measured = (delay, instants[0])
        if attempt == 0 and on_first is not None:
            on_first(measured)

        # place the first counted reference edge 5 ps before its crossing
        delay += offsets[0] - REFERENCE_EARLY
        if abs(error) < FIT_TOLERANCE:
            return band, vctrl, delay, measured

        # secant on the control voltage; near the window's ends, the neighbouring band (band + 1 is lower)
        slope = gain
        if history and history[-1][0] == band and vctrl != history[-1][1]:
            slope = (frequency - history[-1][2]) / (vctrl - history[-1][1])
        history.append((band, vctrl, frequency))
        target = vctrl + error / slope
        if (target < low and band < 15) or (target > high and band > 0):
            neighbour = band + 1 if target < low else band - 1
            if neighbour not in frequencies or band not in frequencies:
                raise measure.MeasureError(f"band {neighbour} is needed but was not measured at mid window")
            target += (frequencies[band] - frequencies[neighbour]) / gain
            band = neighbour
        vctrl = float(np.clip(target, low, high))
    raise measure.MeasureError(f"the oscillator is still {error / 1e6:.2f} MHz off after {FIT_RUNS} fits")


def behavioural_delay(measured, gain):
    """Crystal delay that puts a sampling instant on a stable crossing of the behavioural tank"""
    delay, instant = measured
    falling = PUMP_SIGN * np.sign(gain) > 0
    cycles = instant * F_OUT - (0.5 if falling else 0.0)
    return delay + (np.round(cycles) - cycles) * T_OUT


def count_errors(data, vdd, first, last, cycles=COUNTED_CYCLES):
    """Tank, output and fb counts over [first, last), and their errors against RATIO and one a cycle.

    The lock rows read the worse of the tank's and the gated output's errors.
    """
    counts = {"tank": measure.count_edges(data["time"], data["tank_p"] - data["tank_n"], 0.0, first, last),
              "out": measure.count_edges(data["time"], data["out"], vdd / 2, first, last),
              "fb": measure.count_edges_between(data["time"], data["fb"], vdd / 2, first, last, T_REF)}
    errors = {"tank_count_error": abs(counts["tank"] - RATIO * cycles),
              "output_count_error": abs(counts["out"] - RATIO * cycles),
              "divider_count_error": abs(counts["fb"] - cycles)}
    errors["count_error"] = max(errors["tank_count_error"], errors["output_count_error"])
    return errors, counts


def transistor_run(setting, band, vctrl, delay, gain):
    stop = LOCK_START + (COUNTED_CYCLES + 1) * T_REF
    name = "transistor"
    log = simulate(transistor_deck(setting, band, vctrl, delay, stop, True, name), setting.folder, name)
    data = measure.read_wrdata(os.path.join(setting.folder, name + ".txt"), TRANSISTOR_VECTORS)
    edges = measure.crossings(data["time"], data["ref"], setting.vdd / 2, rising=True)
    edges = edges[edges >= LOCK_START - 1e-9]
    if edges.size < COUNTED_CYCLES + 1:
        raise measure.MeasureError(f"only {edges.size} reference edges in the counted window")
    first, last = edges[0], edges[COUNTED_CYCLES]
    errors, counts = count_errors(data, setting.vdd, first, last)
    _, _, held, offsets = phase_offsets(data, setting.vdd, gain, first - 1e-12, last)
    change = float(np.interp(last, data["time"], data["plate"]) - np.interp(first, data["time"], data["plate"]))
    # judge the correction against where the reference really stood at the first counted edge
    correction = measure.correction_sign(change, int(np.sign(gain)), reference_early=bool(offsets[0] > 0))
    power = measure.mean_power(data["time"], np.full_like(data["time"], setting.vdd), -data["supply"],
                               edges[COUNTED_CYCLES - 5], last)
    inside = (data["time"] >= edges[COUNTED_CYCLES - 5]) & (data["time"] <= last)
    ripple = float(np.ptp(data["vdd"][inside]))
    seconds, points = analysis_cost(log)
    report = []
    report.append(f"transistor run: held {held[0] * 1e3:.1f} mV at the first counted edge, crossing offsets (ps) "
                  + " ".join(f"{value * 1e12:.1f}" for value in offsets))
    report.append(f"transistor run: C1 moved {change * 1e3:.3f} mV, {counts['tank']} tank cycles, {counts['out']} "
                  f"output cycles and {counts['fb']} fb edges in {COUNTED_CYCLES} reference cycles")
    report.append(f"transistor_start_offset_ps = {offsets[0] * 1e12:.2f}")
    report.append(f"transistor_cpu_s = {seconds:.1f}")
    report.append(f"transistor_points = {points}")
    for name in ("tank_count_error", "output_count_error", "count_error", "divider_count_error"):
        report.append(f"transistor_{name} = {errors[name]}")
    report.append(f"transistor_correction = {correction}")
    report.append(f"transistor_power_mw = {power * 1e3:.3f}")
    report.append(f"transistor_vdd_ripple_mv = {ripple * 1e3:.3f}")
    return report


def cpu_probe(setting, band, vctrl):
    """20 ns of the whole transistor loop, closed from the start"""
    name = "cpu_probe"
    log = simulate(transistor_deck(setting, band, vctrl, 0.0, 20e-9, True, name), setting.folder, name)
    seconds, points = analysis_cost(log)
    print(f"cpu_probe_s = {seconds:.1f}")
    print(f"cpu_probe_points = {points}")
    print(f"cpu_probe_ms_per_point = {1e3 * seconds / points:.2f}")


# settling run with behavioural oscillator and dividers
def reduced_top(name, drops, extra, folder):
    """The top level less the instances in drops, plus extra lines, as subcircuit name"""
    with open(PARENTS[1]) as handle:
        text = handle.read()
    kept = []
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in drops:
            continue
        kept.append(line.replace(".subckt alsspll ", f".subckt {name} ").replace(".ends alsspll", f".ends {name}"))
    index = next(i for i, line in enumerate(kept) if line.startswith(".ends"))
    kept[index:index] = extra
    path = os.path.join(folder, name + ".spice")
    with open(path, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    return path


def settling_control(start, stable_falling):
    """Control lines that wait for the spread to settle, step the reference and run on.

    The run stops every CHECK_CYCLES reference cycles at a crystal peak, where a
    phase step moves the sine least, measures the delay from each of the last
    SPREAD_CYCLES reference edges to the next output edge of the other slope
    than the stable crossing (so a delay never wraps near zero), and steps the
    reference through VSTEP once their spread is within SETTLED_SPREAD.
    """
    first = start + (np.ceil((WAIT_FIRST - start) * F_REF) + 0.25) / F_REF
    edge = "fall" if not stable_falling else "rise"
    stop = WAIT_LIMIT + STEP_RUN + 2 * T_REF
    return [
        "let half = supply / 2",
        f"let tref = {T_REF:.9g}",
        f"let boundary = {first:.12g}",
        "let stepped = 0",
        "stop when time > $&boundary",
        f"tran {SETTLING_STEP:.6g} {stop:.6g} 0 {SETTLING_STEP:.6g}",
        "while stepped = 0",
        "  let k = 0",
        "  let low = 1",
        "  let high = -1",
        f"  while k < {SPREAD_CYCLES}",
        f"    let from = boundary - ({SPREAD_CYCLES} + 0.5 - k) * tref",
        "    meas tran refedge when v(xdut.ref)=$&half rise=1 td=$&from",
        f"    meas tran outedge when v(xdut.tank_p)=v(xdut.tank_n) {edge}=1 td=$&refedge",
        "    let delay = outedge - refedge",
        "    if delay < low",
        "      let low = delay",
        "    end",
        "    if delay > high",
        "      let high = delay",
        "    end",
        "    let k = k + 1",
        "  end",
        "  let spread = high - low",
        "  let now = time[length(time) - 1]",
        "  echo settling check at $&now s: spread $&spread s",
        "  delete all",
        f"  if spread < {SETTLED_SPREAD:.3g}",
        "    let stepped = 1",
        "  end",
        f"  if boundary > {WAIT_LIMIT:.6g}",
        "    let stepped = 1",
        "  end",
        "  if stepped = 1",
        "    alter VSTEP dc = 1",
        "    echo settling_step_time = $&now",
        f"    let finish = now + {STEP_RUN:.6g}",
        "    stop when time > $&finish",
        "  else",
        f"    let boundary = boundary + {CHECK_CYCLES} * tref",
        "    stop when time > $&boundary",
        "  end",
        "  resume",
        "end",
    ]


def settling_deck(setting, band, values, delay, name, stable_falling):
    levels = ["{vdd}" if bit else "0" for bit in bits(band)]
    oscillator = ("Xosc tank_p tank_n vctrl div800 div400 fb vss behavioural_oscillator "
                  + " ".join(f"{key}={value:.9g}" for key, value in values.items()))
    # the dropped gate's open latch is held closed
    top = reduced_top("alsspll_settling", SETTLING_DROPS, [oscillator, "VOPEN gate_open vss 0"], setting.folder)
    start = delay % T_REF
    lines = [
        f"loop bench, {name}", setting.header.rstrip(), setting.includes(parents=False, cells=SETTLING_CELLS),
        f".include {BEHAVIOURAL}", f".include {top}",
        OPTIONS,
        "VSUP vsup 0 {vdd}", "LSUP vsup vsup_r 1n", "RSUP vsup_r vdd 0.2",
        "* the reference's phase step, applied from the control lines",
        "VSTEP reference_step 0 0",
        f"BXO xo_src 0 v=time < {start:.9g} ? 0 : {XO_AMPLITUDE}*sin({2 * np.pi * F_REF:.9g}*(time-{start:.9g}"
        f"+{REFERENCE_STEP:.3g}*v(reference_step)))",
        "RXO xo_src xo 50",
        "VEN en 0 {vdd}",
        f"VB0 b0 0 {levels[0]}", f"VB1 b1 0 {levels[1]}", f"VB2 b2 0 {levels[2]}", f"VB3 b3 0 {levels[3]}",
        "VSS_EN ss_en 0 {vdd}", "VHE helper_en 0 0", "VME monitor_en 0 0", "VPR preset 0 0", "VOE out_en 0 0",
        "VGR gate_reset 0 {vdd}", "VKEEP keep_on 0 {vdd}",
        "* outputs of the replaced blocks are grounded",
        top_instance("alsspll_settling", {"out": "0", "clk100": "0", "ref_slow": "0", "ref_missing": "0",
                                          "in_window": "0"}),
        ".csparam supply={vdd}",
    ] + hold_control(values["v0"])
    vectors = "v(xdut.tank_p) v(xdut.tank_n) v(xdut.ref) v(xdut.vctrl)"
    lines += [".control", f"save {vectors}"] + settling_control(start, stable_falling) + [
        "rusage time tranpoints", f"wrdata {name}.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_run(setting, band, vctrl, gain, common, amplitude, delay, divider_delay):
    values = {"f0": F_OUT, "kvco": gain, "v0": vctrl, "cm": common, "amp": amplitude, "rs": 150.0,
              "vhigh": setting.vdd, "delay": divider_delay}
    name = "settling"
    falling = PUMP_SIGN * np.sign(gain) > 0
    log = simulate(settling_deck(setting, band, values, delay, name, falling), setting.folder, name)
    found = re.findall(r"^settling_step_time = ([0-9.eE+-]+)", log, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"the settling run stepped the reference {len(found)} times")
    step_time = float(found[0])
    data = measure.read_wrdata(os.path.join(setting.folder, name + ".txt"), ["tank_p", "tank_n", "ref", "vctrl"])
    if data["time"][-1] < step_time + STEP_RUN - T_REF:
        raise measure.MeasureError(f"the settling run ended at {data['time'][-1]:g} s, before its step run")
    reference = measure.crossings(data["time"], data["ref"], setting.vdd / 2, rising=True)
    output = measure.crossings(data["time"], data["tank_p"] - data["tank_n"], 0.0, rising=True)
    before = reference[(reference > step_time - (SPREAD_CYCLES + 1) * T_REF) & (reference < step_time)]
    after = reference[(reference > step_time) & (reference < data["time"][-1] - 2 * T_REF)]
    before_delays = measure.edge_delays(before, output, RATIO)
    settled = measure.spread(before_delays, SPREAD_CYCLES)
    delays = measure.edge_delays(after, output, RATIO)
    final = measure.spread(delays, SPREAD_CYCLES)
    seconds, points = analysis_cost(log)
    np.savetxt(os.path.join(setting.folder, "step_response.txt"),
               np.column_stack((after - step_time, delays)), header="time after step (s), reference to output (s)")
    report = []
    report.append(f"settling run: stepped at {step_time * 1e9:.1f} ns with {settled * 1e12:.3f} ps of spread over "
                  f"the {SPREAD_CYCLES} cycles before, {final * 1e12:.3f} ps over the last {SPREAD_CYCLES}; "
                  f"vctrl at the end {data['vctrl'][-1]:.4f} V; {seconds:.0f} s for {points} points")
    report.append(f"settling_wait_ns = {step_time * 1e9:.1f}")
    report.append(f"settling_before_step_ps = {settled * 1e12:.4f}")
    report.append(f"settling_error_ps = {final * 1e12:.4f}")
    return report, (after - step_time, delays), float(np.mean(before_delays[-SPREAD_CYCLES:]))


# real-number model and loop equations
def model_modules():
    """model/fit.py, model/loop.py, model/run.py and model/noise_budget.py, loaded by path.

    model/loop.py shares this script's name, so none of them is imported by name.
    """
    import importlib.util

    modules = {}
    for name in ("fit", "loop", "run", "noise_budget"):
        spec = importlib.util.spec_from_file_location(f"model_{name}", os.path.join(ROOT, "model", name + ".py"))
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        modules[name] = module
    return modules


def print_margins(parameters, equations):
    """Phase margin and bandwidth at both ends of the lock range"""
    for end, vctrl in zip(("low", "high"), equations.lock_range_ends(parameters)):
        loop = equations.from_parameters(parameters, vctrl)
        pm, unity = equations.margin(loop)
        print(f"lock range {end} end: vctrl {vctrl:.3f} V, Kvco {loop.kvco / 1e6:.1f} MHz/V, "
              f"unity gain {unity / 1e6:.2f} MHz", flush=True)
        print(f"pm_deg = {pm:.2f}")
        print(f"bw_mhz = {equations.bandwidth(loop) / 1e6:.3f}", flush=True)


def gain_bench(setting, modules):
    """The loop's gain factors at the corner and temperature, and its margin and bandwidth"""
    folder = os.path.join(setting.folder, "gain")
    parameters = modules["fit"].loop_gain(setting, folder)
    print(f"loop gain: Kpd {parameters['kpd_v_per_s'] * 1e-9:.2f} mV/ps, gm {parameters['pump_gm'] * 1e6:.2f} uA/V "
          f"at a held common mode of {parameters['held_common_v']:.3f} V, "
          f"pulse {parameters['pulse_width_s'] * 1e12:.0f} ps", flush=True)
    print_margins(parameters, modules["loop"])


def model_bench(setting, modules):
    """Fit the model at the corner and print its rows"""
    fit, equations, runner, noise = (modules[name] for name in ("fit", "loop", "run", "noise_budget"))
    folder = os.path.join(setting.folder, "model")
    parameters = fit.measure(setting, folder)
    path = os.path.join(folder, "parameters.txt")
    fit.write(parameters, path, setting.corner)
    print(f"model parameters in {path}", flush=True)

    print_margins(parameters, equations)

    # sequencer around the model
    print(f"lock_time_us = {runner.lock_time(path, os.path.join(folder, 'lock')):.3f}", flush=True)
    print(f"lor_cycles = {runner.lor_cycles(path, os.path.join(folder, 'lor')):.2f}", flush=True)

    # jitter, an estimate from .noise and the oscillator's impulse sensitivity
    # The specification gives the jitter at the typical corner only, so the
    # budget's runs are left out elsewhere.
    if setting.process != "tt":
        print(f"jitter: not estimated at {setting.corner}, the row is given at the typical corner only")
        return
    budget = noise.budget(setting, parameters, os.path.join(folder, "noise"))
    for source in noise.SOURCES:
        print(f"jitter of {source}: {budget[source] * 1e15:.0f} fs rms (estimate)")
    print(f"jitter_ps = {budget['total'] * 1e12:.4f}", flush=True)


def loop_gain_parameters(setting, modules, band, vctrl, gain):
    """The factors of the loop gain at the fitted band and vctrl, from the model's block runs"""
    factors = modules["fit"].gain_factors(setting, os.path.join(setting.folder, "model"), band, vctrl, limit=False)
    return modules["loop"].Loop(kpd=factors["kpd_v_per_s"], gm=factors["pump_gm"],
                                pulse_width=factors["pulse_width_s"], t_ref=T_REF, kvco=gain, r=factors["filter_r"],
                                c1=factors["filter_c1"], c2=factors["filter_c2"],
                                delay=factors["pulse_delay_s"] + factors["pulse_width_s"] / 2)


def step_error(loop, modules, response, settled):
    """Largest difference between the model's and the settling run's step responses, share of the step"""
    times, delays = response
    if len(times) < SPREAD_CYCLES:
        raise measure.MeasureError("the settling run recorded too few cycles after the step")
    # the settling run's change against its delay over the cycles before the step, within half an output period
    change = np.mod(np.asarray(delays) - settled + T_OUT / 2, T_OUT) - T_OUT / 2
    model = modules["loop"].step(loop, np.asarray(times) - times[0], REFERENCE_STEP)
    return float(np.max(np.abs(model - change)) / REFERENCE_STEP), change, model


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(corners.CORNERS), help="run outside signoff at this corner")
    parser.add_argument("--folder")
    parser.add_argument("--model", action="store_true", help="the model bench: fit the model and print its rows")
    parser.add_argument("--gain", action="store_true",
                        help="the loop-gain bench: fit the loop's gain factors and print its margin and bandwidth")
    parser.add_argument("--temp", type=float, help="outside signoff, run at this temperature in place of the corner's")
    parser.add_argument("--only", choices=["transistor", "settling"])
    parser.add_argument("--cpu-probe", action="store_true", help="20 ns of the whole transistor loop, for its CPU time")
    args = parser.parse_args()
    try:
        setting = Setting(args.corner, args.folder)
        if args.temp is not None and args.corner:
            setting.header = re.sub(r"^\.temp .*$", f".temp {args.temp:g}", setting.header, flags=re.MULTILINE)
            setting.temperature = args.temp
        modules = model_modules()
        if args.gain:
            ngspice.background_priority()
            print(f"loop-gain bench at {setting.corner}, {setting.temperature:g} C", flush=True)
            gain_bench(setting, modules)
            ngspice.print_cpu()
            return
        if args.model:
            # The model fit holds the most independent runs and, with its long band
            # decks and chain search, sets the length of a sign-off run, so it runs
            # at normal priority and four decks at a time.
            ngspice.set_parallel_runs(MODEL_PARALLEL_RUNS)
            print(f"model bench at {setting.corner}", flush=True)
            model_bench(setting, modules)
            ngspice.print_cpu()
            return
        print(f"loop bench at {setting.corner}", flush=True)
        band, vctrl, gain, common, amplitude, frequencies = tune(setting)
        if args.cpu_probe:
            cpu_probe(setting, band, vctrl)
            return
        transistor = settling = gain_factors = None
        with ThreadPoolExecutor(3) as pool:
            # The behavioural oscillator runs at 6.4 GHz at the tuned vctrl by construction, so
            # the settling run needs only the sampling instant of the first open-loop run and
            # goes beside the rest of the fit and the transistor run, one thread each.
            def start_settling(measured):
                nonlocal settling
                if args.only != "transistor":
                    settling = pool.submit(settling_run, setting, band, vctrl, gain, common, amplitude,
                                           behavioural_delay(measured, gain), 0.0)

            if args.only != "transistor":
                gain_factors = pool.submit(loop_gain_parameters, setting, modules, band, vctrl, gain)
            fitted_band, fitted_vctrl, delay, _ = transistor_fit(setting, band, vctrl, gain, frequencies,
                                                                 start_settling)
            print(f"fitted: band {fitted_band}, vctrl {fitted_vctrl:.5f} V, crystal delay {delay * 1e12:.2f} ps")
            if args.only != "settling":
                transistor = pool.submit(transistor_run, setting, fitted_band, fitted_vctrl, delay, gain)
        if transistor is not None:
            print("\n".join(transistor.result()), flush=True)
        if settling is not None:
            report, response, settled = settling.result()
            print("\n".join(report), flush=True)

            # the model's answer to the same step, from the loop equations with the measured factors
            loop = gain_factors.result()
            print(f"model loop: Kpd {loop.kpd * 1e-9:.2f} mV/ps, gm {loop.gm * 1e6:.2f} uA/V, pulse "
                  f"{loop.pulse_width * 1e12:.0f} ps, Kvco {loop.kvco / 1e6:.1f} MHz/V, R {loop.r / 1e3:.2f} kOhm, "
                  f"C1 {loop.c1 * 1e12:.2f} pF, C2 {loop.c2 * 1e12:.3f} pF", flush=True)
            error, change, model = step_error(loop, modules, response, settled)
            np.savetxt(os.path.join(setting.folder, "step_comparison.txt"),
                       np.column_stack((response[0], change, model)),
                       header="time after step (s), settling run change (s), model change (s)")
            print(f"step_error_pct = {error * 100:.2f}", flush=True)
        ngspice.print_cpu()
    except (ngspice.SimulationError, measure.MeasureError, OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
