"""Oscillator band and tuning bench"""
import argparse
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sim"))
import corners  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

F_NOMINAL = 6.4e9
STEP = 1.0 / F_NOMINAL / 50
F_REFERENCE = 200e6
T_REFERENCE = 1.0 / F_REFERENCE
REFERENCE_HIGH = 3.5e-9
REFERENCE_EDGE = 30e-12
# The varactor bias nodes sit behind 60 kOhm and settle from start-up for tens
# of nanoseconds. The tail gate starts at its operating point, and its 15 pF
# filter keeps it within 1 mV while the oscillation grows. Frequencies
# are taken over the last whole reference cycle, one track and one hold phase,
# which reads about 2 MHz below the settled frequency at typical.
T_SETTLE = 12e-9
MEASURE_CYCLES = 1
T_STOP = T_SETTLE + MEASURE_CYCLES * T_REFERENCE
MIN_SWING = 0.2
WINDOW_MARGIN = 0.3
STATE_GUARD = 100e-12
LOAD_CELLS = ("bias", "sampler", "output_buffer")
GATE_CELL = "clock_gate"
REFERENCE_START = 2e-9
# Start the tank near its running common mode, so the varactor bias nodes
# take little of the start-up step.
COMMON_START = 0.59


def signoff_setting():
    """Corner name, header text, netlist includes, vdd and run folder under signoff"""
    if "SIGNOFF_HEADER" in os.environ:
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        netlist = [os.path.abspath(os.environ["SIGNOFF_NETLIST"])]
        vdd = float(os.environ["SIGNOFF_VDD"])
        return os.environ.get("SIGNOFF_CORNER", "signoff"), header, netlist, vdd, os.environ["SIGNOFF_DIR"]
    return None


def oscillator(index, band, vctrl, gate_side, enable="vdd", bit_nodes=None, common=None):
    """One oscillator with its own coil, loads, bias and supply meter; gate_side sizes the clock gate's MIM,
    enable is the bias block's en node, bit_nodes, where given, drive the band bits in place of band, and
    common, where given, is the tank's starting common mode in volts"""
    level = f"{COMMON_START}*vdd" if common is None else f"{common:.6f}"
    if bit_nodes is None:
        bits = " ".join("vdd" if (band >> bit) & 1 else "0" for bit in range(4))
        title = f"* oscillator {index}, band {band}, vctrl {vctrl:.4f}"
    else:
        bits = " ".join(bit_nodes)
        title = f"* oscillator {index}, bands stepped from band {band}, vctrl {vctrl:.4f}"
    p, n = f"tank_p{index}", f"tank_n{index}"
    return "\n".join([
        title,
        f"VSUPPLY{index} vdd vdd{index} 0",
        f"VCTRL{index} vctrl{index} 0 {vctrl:.6f}",
        "* bias block, not presetting, its pump outputs into diodes like the pumps' own",
        f"XBIAS{index} vdd 0 ibias{index} ibuffer{index} ibias_ss{index} ibias_helper{index} vmid{index} vb_xo{index} "
        f"{enable} 0 bias",
        f"XDSS{index} ibias_ss{index} ibias_ss{index} 0 0 sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        f"XDHE{index} ibias_helper{index} ibias_helper{index} 0 0 sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p "
        f"ps=4.68u pd=4.68u",
        f"XVCO{index} {p} {n} vctrl{index} {bits} ibias{index} vdd{index} 0 vco",
        f"XCOIL{index} {p} {n} 0 coil",
        f"XWTP{index} {p} 0 cparasitic c=8f",
        f"XWTN{index} {n} 0 cparasitic c=8f",
        "* sampler with its dummies, clocked through a kit inverter",
        f"XREF{index} ref{index} clock vdd 0 sg13g2_inv_8",
        f"XWREF{index} ref{index} 0 cparasitic c=20f",
        f"XSAMPLER{index} ref{index} {p} {n} sample_p{index} sample_n{index} vdd 0 sampler",
        f"XPUMP_P{index} sample_p{index} 0 cap_cmim w=1.855u l=1.855u",
        f"XPUMP_N{index} sample_n{index} 0 cap_cmim w=1.855u l=1.855u",
        "* output buffer into the stand-in of its own bench for the divider, and a MIM of the",
        "* clock gate's measured input capacitance",
        f"XBUFFER{index} {p} {n} ibuffer{index} clk{index} vdd 0 output_buffer",
        f"XTSPC{index} clk{index} 0 cap_cmim w=3.75u l=3.75u",
        f"XGATE{index} clk{index} 0 cap_cmim w={side_text(gate_side)} l={side_text(gate_side)}",
        f"XWCLK{index} clk{index} 0 cparasitic c=10f",
        f".ic v({p})={{{level}+0.02}} v({n})={{{level}-0.02}}",
        "",
    ])


def includes_paths(netlist):
    """Included files; a design run's list of cell files gets the load cells and the clock gate it lacks"""
    paths = [corners.STDCELL] + list(netlist)
    if len(netlist) > 1:
        present = {os.path.basename(path) for path in netlist}
        paths += [os.path.join(ROOT, "ip", cell + ".spice") for cell in LOAD_CELLS + (GATE_CELL,)
                  if cell + ".spice" not in present]
    return paths


def includes(netlist):
    return [f".include {path}" for path in includes_paths(netlist)]


def reference_source():
    """The 200 MHz reference on node clock"""
    return (f"VCLOCK clock 0 pulse({{vdd}} 0 {REFERENCE_START - REFERENCE_EDGE / 2:.6g} {REFERENCE_EDGE:.6g} "
            f"{REFERENCE_EDGE:.6g} {REFERENCE_HIGH - REFERENCE_EDGE:.6g} {T_REFERENCE:.6g})")


def deck(header, netlist, points, name, gate_side, stop=None):
    """One transient deck for a list of (band, vctrl) points, the clock gate's MIM gate_side square"""
    stop = stop or T_STOP
    lines = [f"vco bench, {len(points)} oscillators", header.rstrip()]
    lines += includes(netlist)
    lines += [
        "",
        "VDD vdd 0 {vdd}",
        "* 200 MHz reference, inverted by each sampler's kit driver",
        reference_source(),
        "",
    ]
    for index, (band, vctrl) in enumerate(points):
        lines.append(oscillator(index, band, vctrl, gate_side))
    tanks = " ".join(f"v(tank_p{i}) v(tank_n{i})" for i in range(len(points)))
    supplies = " ".join(f"i(VSUPPLY{i})" for i in range(len(points)))
    lines += [
        ".option method=trap",
        ".control",
        f"save {tanks} {supplies} v(ref0)",
        f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}",
        "rusage time tranpoints",
        f"wrdata {name}_tank.txt {tanks}",
        f"wrdata {name}_supply.txt {supplies}",
        f"wrdata {name}_reference.txt v(ref0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# clock gate's input load
# The real gate in each oscillator deck made the deck 80% slower (25 s against
# 14 s at typical), so the decks carry a MIM that takes the open gate's charge
# over a rising edge, measured at the corner. The MIM leaves out the gate's
# kickback on the clock's levels, which only the divider bench needs and where
# the real gate sits.
GATE_PERIOD = 1.0 / F_NOMINAL
GATE_RAMP = 36e-12
GATE_CYCLES = 12
GATE_STEP = GATE_PERIOD / 100
# Two MIMs on the same drive give the kit's capacitance per area and per edge at the corner.
REFERENCE_SIDES = (4e-6, 8e-6)
GATE_LOADS = ("gate", "small", "large")


def side_text(side):
    if side is None or not side > 0:
        raise measure.MeasureError("the clock gate's MIM needs a side above zero")
    return f"{side * 1e6:.3f}u"


def gate_load_deck(header, netlist, name):
    """The open clock gate and two reference MIMs, each on its own copy of one clock source"""
    lines = [f"clock gate input load at {F_NOMINAL / 1e9:g} GHz", header.rstrip()]
    lines += [f".include {path}" for path in includes_paths(netlist)]
    lines += [
        "",
        "VDD vdd 0 {vdd}",
        "* clock with the output buffer's edges, through about 50 Ohm so that each load settles",
        "* to the rails within a quarter period and its charge covers the whole swing",
        f"VCLOCK clock 0 pulse(0 {{vdd}} 0 {GATE_RAMP:.6g} {GATE_RAMP:.6g} {GATE_PERIOD / 2 - GATE_RAMP:.6g} "
        f"{GATE_PERIOD:.6g})",
    ]
    for load in GATE_LOADS:
        lines += [f"XR{load} clock drive_{load} 0 rppd w=10u l=1.8u",
                  f"VSENSE_{load} drive_{load} in_{load} 0"]
    lines += [
        "",
        "* gate open from the start, out_en and reset through kit buffers, into the top level's output load",
        "XOUTEN out_en vdd vdd 0 sg13g2_buf_1",
        "XRESET reset 0 vdd 0 sg13g2_buf_1",
        "XGATE in_gate out_en reset out open vdd 0 clock_gate",
        "XOUT out 0 cap_cmim w=8.1u l=8.1u",
        "",
        "* reference MIMs",
    ]
    lines += [f"XC{load} in_{load} 0 cap_cmim w={side_text(side)} l={side_text(side)}"
              for load, side in zip(GATE_LOADS[1:], REFERENCE_SIDES)]
    vectors = " ".join(f"v(in_{load}) i(VSENSE_{load})" for load in GATE_LOADS) + " v(out)"
    lines += [
        ".option method=trap",
        ".control",
        f"save {vectors}",
        f"tran {GATE_STEP:.6g} {GATE_CYCLES * GATE_PERIOD:.6g} 0 {GATE_STEP:.6g}",
        f"wrdata {name}.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_capacitance(time, voltage, current, level, period):
    """Charge over the last whole rising edge against the voltage step over the same window.

    The window runs a quarter period either side of the edge's crossing of level.
    """
    rises = measure.crossings(time, voltage, level, rising=True)
    rises = rises[(rises - period / 4 >= time[0]) & (rises + period / 4 <= time[-1])]
    if rises.size == 0:
        raise measure.MeasureError("no whole rising edge to measure the input charge over")
    start, stop = rises[-1] - period / 4, rises[-1] + period / 4
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    flow = np.interp(span, time, current)
    charge = float(np.sum(0.5 * (flow[1:] + flow[:-1]) * np.diff(span)))
    step = float(np.interp(stop, time, voltage) - np.interp(start, time, voltage))
    if step < level:
        raise measure.MeasureError(f"the input rose only {step:.3f} V over its edge")
    return charge / step


def mim_side(capacitance, small, large, sides=REFERENCE_SIDES):
    """Side of the square MIM of a capacitance, from two measured square MIMs.

    A square of side s has a * s^2 + 4 * p * s, area and edge terms.
    """
    (s1, s2), (c1, c2) = sides, (small, large)
    determinant = s1 ** 2 * 4 * s2 - s2 ** 2 * 4 * s1
    area = (c1 * 4 * s2 - c2 * 4 * s1) / determinant
    edge = (s1 ** 2 * c2 - s2 ** 2 * c1) / determinant
    if not (area > 0 and edge >= 0 and capacitance > 0):
        raise measure.MeasureError(f"MIMs of {c1:.4g} and {c2:.4g} F, {capacitance:.4g} F asked: no square fits")
    return (-2 * edge + np.sqrt(4 * edge ** 2 + area * capacitance)) / area


def gate_input(data):
    """Input capacitance of the open gate and the side of the MIM that matches it.

    The small reference MIM settles to the supply in every high phase, so its
    peak gives the supply.
    """
    missing = [column for load in GATE_LOADS for column in (f"v_{load}", f"i_{load}") if column not in data]
    if missing or "out" not in data:
        raise measure.MeasureError("gate load run: no " + ", ".join(missing or ["out"]))
    time = data["time"]
    vdd = float(np.max(data["v_small"]))
    pulses = measure.crossings(time, data["out"], vdd / 2, rising=True)
    if np.sum(pulses > time[-1] - 2 * GATE_PERIOD) < 1:
        raise measure.MeasureError("the clock gate gave no output pulse in the last two cycles, so it was not open")
    values = {load: edge_capacitance(time, data[f"v_{load}"], data[f"i_{load}"], vdd / 2, GATE_PERIOD)
              for load in GATE_LOADS}
    return values["gate"], mim_side(values["gate"], values["small"], values["large"])


_gate_loads = {}
_gate_lock = threading.Lock()


def gate_load(header, netlist, folder):
    """Side of the MIM for the clock gate's input at this corner, from a run of its own in folder.

    The run is made once a process for each header and netlist, and the
    oscillator decks of the process share its answer.
    """
    key = (header, tuple(netlist))
    with _gate_lock:
        if key not in _gate_loads:
            os.makedirs(folder, exist_ok=True)
            ngspice.run(gate_load_deck(header, netlist, "gate_load"), folder, "gate_load")
            columns = [f"{kind}_{load}" for load in GATE_LOADS for kind in ("v", "i")] + ["out"]
            data = measure.read_wrdata(os.path.join(folder, "gate_load.txt"), columns)
            capacitance, side = gate_input(data)
            print(f"gate load: open clock gate {capacitance * 1e15:.2f} fF at {F_NOMINAL / 1e9:g} GHz, "
                  f"a MIM of {side * 1e6:.3f} um square ({os.path.join(folder, 'gate_load')})", flush=True)
            print(f"gate_cin_ff = {capacitance * 1e15:.2f}", flush=True)
            _gate_loads[key] = float(side_text(side)[:-1]) * 1e-6
        return _gate_loads[key]


def state_windows(reference_time, reference, level, start, stop, guard=STATE_GUARD):
    """Spans of [start, stop) with the reference high (hold) or low (track), kept guard clear of its edges"""
    rises = measure.crossings(reference_time, reference, level, rising=True)
    falls = measure.crossings(reference_time, reference, level, rising=False)
    edges = sorted([(time, "hold") for time in rises] + [(time, "track") for time in falls])
    before = [state for time, state in edges if time <= start]
    if not before:
        raise measure.MeasureError(f"no reference edge before {start:g} s")
    state = before[-1]
    windows = {"hold": [], "track": []}
    low = start
    for time, following in edges:
        if start < time < stop:
            if time - guard > low:
                windows[state].append((low, time - guard))
            low, state = time + guard, following
    if stop > low:
        windows[state].append((low, stop))
    return windows


def windowed_frequency(edges, windows, minimum_cycles=6):
    """Mean frequency from rising edges inside the windows, each window counted on its own"""
    cycles, span = 0, 0.0
    edges = np.asarray(edges, dtype=float)
    for low, high in windows:
        inside = edges[(edges >= low) & (edges < high)]
        if inside.size >= 2:
            cycles += inside.size - 1
            span += inside[-1] - inside[0]
    if cycles < minimum_cycles:
        raise measure.MeasureError(f"only {cycles} whole cycles inside the windows")
    return cycles / span


def read_run(folder, name, bits=False):
    """Tank, supply, reference and, for a band deck, bit vectors of one run"""
    run = {"tank": measure.read_wrdata(os.path.join(folder, f"{name}_tank.txt"), ["p0", "n0"]),
           "supply": measure.read_wrdata(os.path.join(folder, f"{name}_supply.txt"), ["i0"]),
           "reference": measure.read_wrdata(os.path.join(folder, f"{name}_reference.txt"), ["ref"])}
    if bits:
        run["bits"] = measure.read_wrdata(os.path.join(folder, f"{name}_bits.txt"), [f"b{bit}" for bit in range(4)])
    return run


def measure_point(folder, name, point, stop):
    """Frequency, tank levels and supply current of one oscillator deck's run"""
    band, vctrl = point
    row = {"band": band, "vctrl": vctrl}
    row.update(window_figures(read_run(folder, name), stop - MEASURE_CYCLES * T_REFERENCE, stop,
                              f"{name} (band {band}, vctrl {vctrl:.3f})"))
    return row


# band-stepping deck
# Each band deck starts its tank at the common mode that a COMMON_RUN run of its
# first band finds. At slow the fixed start of 0.59 VDD lies about 40 mV above
# it, and the varactor bias nodes, 60 kOhm with about 0.29 pF, took that step and
# drifted back for about 100 ns, which moved band 0 at the top of the window by
# 6 MHz (runs/bands/drift_slow_1p14V_125C, schematic). The growing oscillation
# still moves those nodes, so the first band is read from 32 ns, about two of
# their time constants. Every band then read within 0.9 MHz at typical and slow,
# and 1.2 MHz at fast, of a deck whose first window began at 102 ns
# (runs/bands/after3_typ against runs/bands/start102_typ, and the same at slow
# and fast, schematic).
BAND_START = 32e-9
COMMON_RUN = 4e-9
COMMON_SETTLED = 1e-9
# A step from band 7 to band 8 turns every bank bit over and the largest one on,
# whose plates its 0.5 um pull-downs take to ground. Against the same deck with
# band 8 held, the frequency over one reference cycle came within 2.2 MHz 2.5 ns
# after the step at typical, 4 ns at slow and 1.5 ns at fast. It read 0.05 to
# 1.7 MHz below it 5 ns after the step and 0 to 1.3 MHz below it 10 ns after
# (runs/bands/settling/CORNER, schematic). The gap is one reference cycle, so
# that each window starts on a reference rising edge. The decks step upward
# through the codes, so that the largest bit switches once.
BAND_GAP = 5e-9
BAND_EDGE = 50e-12
BIT_MARGIN = 0.1


def band_schedule(count, gap=None, start=None):
    """Step times and measured windows (start, stop) of a deck of count bands.

    The first band runs from time zero and is measured over the reference
    cycle after start. Each later band is stepped in where the previous window
    ends and measured over the reference cycle that follows gap.
    """
    gap = BAND_GAP if gap is None else gap
    start = BAND_START if start is None else start
    if count < 1:
        raise measure.MeasureError("a band deck needs a band")
    if not gap >= 0:
        raise measure.MeasureError(f"the settling gap must not be negative, is {gap:g} s")
    steps, windows = [0.0], [(start, start + T_REFERENCE)]
    for _ in range(count - 1):
        step = windows[-1][1]
        steps.append(step)
        windows.append((step + gap, step + gap + T_REFERENCE))
    return steps, windows


def bit_nodes(index):
    return [f"band{bit}_{index}" for bit in range(4)]


def band_sources(bands, steps, index=0):
    """Bench sources of the band bits with BAND_EDGE edges, each into a kit buffer as the logic drives them"""
    if len(bands) != len(steps) or not bands:
        raise measure.MeasureError("a band source needs one step time for each band")
    if any(not 0 <= band <= 15 for band in bands):
        raise measure.MeasureError(f"bands run from 0 to 15: {bands}")
    lines = []
    for bit, node in enumerate(bit_nodes(index)):
        levels = ["{vdd}" if (band >> bit) & 1 else "0" for band in bands]
        points = [f"0 {levels[0]}"]
        for step, before, after in zip(steps[1:], levels, levels[1:]):
            if after != before:
                points += [f"{step:.9g} {before}", f"{step + BAND_EDGE:.9g} {after}"]
        lines += [f"VBAND{bit}_{index} {node}_source 0 pwl({' '.join(points)})",
                  f"XBAND{bit}_{index} {node} {node}_source vdd 0 sg13g2_buf_1"]
    return lines


def band_deck(header, netlist, bands, vctrl, name, gate_side, common, gap=None):
    """One oscillator at vctrl stepping through bands in one transient, the clock gate's MIM gate_side square,
    its tank started at the common mode common"""
    steps, windows = band_schedule(len(bands), gap)
    nodes = bit_nodes(0)
    lines = [f"vco bench, {len(bands)} bands at vctrl {vctrl:.4f} V", header.rstrip()]
    lines += includes(netlist)
    lines += [
        "",
        "VDD vdd 0 {vdd}",
        "* 200 MHz reference, inverted by the sampler's kit driver",
        reference_source(),
        "",
        "* band bits through kit buffers, stepped where each window ends",
    ]
    lines += band_sources(bands, steps)
    lines += ["", oscillator(0, bands[0], vctrl, gate_side, bit_nodes=nodes, common=common)]
    tanks = "v(tank_p0) v(tank_n0)"
    bits = " ".join(f"v({node})" for node in nodes)
    lines += [
        ".option method=trap",
        ".control",
        f"save {tanks} i(VSUPPLY0) v(ref0) {bits}",
        f"tran {STEP:.6g} {windows[-1][1]:.9g} 0 {STEP:.6g}",
        "rusage time tranpoints",
        f"wrdata {name}_tank.txt {tanks}",
        f"wrdata {name}_supply.txt i(VSUPPLY0)",
        f"wrdata {name}_reference.txt v(ref0)",
        f"wrdata {name}_bits.txt {bits}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def window_figures(run, start, stop, label):
    """Frequency over the whole window [start, stop] and over its track and hold spans, tank levels and supply
    current"""
    tank, supply, reference = run["tank"], run["supply"], run["reference"]
    time, p, n = tank["time"], tank["p0"], tank["n0"]
    if time[0] > start or time[-1] < stop - STEP / 2:
        raise measure.MeasureError(f"{label}: the run covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                                   f"not its window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    level = 0.5 * (np.max(reference["ref"]) + np.min(reference["ref"]))
    windows = state_windows(reference["time"], reference["ref"], level, start, stop)
    inside = (time >= start) & (time <= stop)
    swing = np.max(np.abs(p[inside] - n[inside]))
    if swing < MIN_SWING:
        raise measure.MeasureError(f"{label} did not start: {swing:.3f} V peak differential")
    edges = measure.crossings(time, p - n, 0.0, rising=True)
    drawn = (supply["time"] >= start) & (supply["time"] <= stop)
    return {
        "frequency": windowed_frequency(edges, [(start, stop)], minimum_cycles=8),
        "frequency_track": windowed_frequency(edges, windows["track"]),
        "frequency_hold": windowed_frequency(edges, windows["hold"]),
        "amplitude": 0.25 * (np.ptp(p[inside]) + np.ptp(n[inside])),
        "common_mode": float(np.mean(0.5 * (p[inside] + n[inside]))),
        "supply_current": float(np.mean(supply["i0"][drawn])),
    }


def band_code(bits, start, stop, vdd, label):
    """Band code that the bit nodes hold over [start, stop]; a bit between the levels raises"""
    inside = (bits["time"] >= start) & (bits["time"] <= stop)
    if not np.any(inside):
        raise measure.MeasureError(f"{label}: no bit values inside the window")
    code = 0
    for bit in range(4):
        values = bits[f"b{bit}"][inside]
        if np.min(values) > (1 - BIT_MARGIN) * vdd:
            code |= 1 << bit
        elif np.max(values) >= BIT_MARGIN * vdd:
            raise measure.MeasureError(f"{label}: band bit {bit} spans {np.min(values):.3f} to "
                                       f"{np.max(values):.3f} V inside the window")
    return code


def running_common_mode(run, start, label):
    """Mean common mode of the tank from start to the end of a run"""
    time, p, n = run["tank"]["time"], run["tank"]["p0"], run["tank"]["n0"]
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"{label}: the run ends at {time[-1] * 1e9:.3f} ns, before {start * 1e9:.3f} ns")
    swing = np.max(np.abs(p[inside] - n[inside]))
    if swing < MIN_SWING:
        raise measure.MeasureError(f"{label} did not start: {swing:.3f} V peak differential")
    return float(np.mean(0.5 * (p[inside] + n[inside])))


def measure_bands(folder, name, bands, vctrl, gap=None):
    """Figures of each band of a band deck's run, in the order of bands"""
    run = read_run(folder, name, bits=True)
    vdd = float(np.max(run["reference"]["ref"]))
    _, windows = band_schedule(len(bands), gap)
    results = []
    for band, (start, stop) in zip(bands, windows):
        label = f"{name} (band {band}, vctrl {vctrl:.3f})"
        found = band_code(run["bits"], start, stop, vdd, label)
        if found != band:
            raise measure.MeasureError(f"{label}: the bits hold band {found}")
        row = {"band": band, "vctrl": vctrl}
        row.update(window_figures(run, start, stop, label))
        results.append(row)
    return results


def analysis_seconds(log):
    seconds = ngspice.analysis_seconds(log)
    return float("nan") if seconds is None else seconds


def simulate(header, netlist, points, folder, name, stop=None):
    """Run each oscillator in a deck of its own and measure it.

    One deck for all of them would run every oscillator at the time steps of
    every other one's buffer edges, which made the 32-point deck many times
    slower than 32 decks of one.
    """
    stop = stop or T_STOP
    gate_side = gate_load(header, netlist, folder)
    print(f"{name}: {len(points)} oscillators, step {STEP * 1e12:.4g} ps, {stop * 1e9:.3g} ns", flush=True)
    results = []
    seconds = 0.0
    for index, point in enumerate(points):
        run_name = f"{name}{index}"
        log = ngspice.run(deck(header, netlist, [point], run_name, gate_side, stop), folder, run_name)
        seconds += analysis_seconds(log)
        results.append(measure_point(folder, run_name, point, stop))
    print(f"{name}: analysis {seconds:.0f} s", flush=True)
    return results


def simulate_parallel(header, netlist, points, folder, name, threads=2, stop=None):
    """simulate() in up to threads decks side by side; results in the order of points"""
    parts = [points[index::threads] for index in range(threads)]
    with ThreadPoolExecutor(threads) as pool:
        jobs = [pool.submit(simulate, header, netlist, part, folder, f"{name}{index}_", stop)
                for index, part in enumerate(parts) if part]
        results = [job.result() for job in jobs]
    return [results[position % threads][position // threads] for position in range(len(points))]


def simulate_bands(header, netlist, sweeps, folder, name, threads=2):
    """Run one band deck for each (vctrl, bands) of sweeps, up to threads side by side.

    Returns a list of rows for each sweep, in the order of its bands.
    """
    if not sweeps or any(not bands for _, bands in sweeps):
        raise measure.MeasureError(f"{name}: a band deck needs at least one band")
    gate_side = gate_load(header, netlist, folder)

    def run(index, vctrl, bands):
        run_name = f"{name}{index}"

        # find the tank's running common mode on the first band
        start_name = f"{run_name}_common"
        log = ngspice.run(deck(header, netlist, [(bands[0], vctrl)], start_name, gate_side, COMMON_RUN), folder,
                          start_name)
        common = running_common_mode(read_run(folder, start_name), COMMON_SETTLED, start_name)
        print(f"{start_name}: band {bands[0]} at {vctrl:.3f} V runs at a common mode of {common:.4f} V, "
              f"analysis {analysis_seconds(log):.1f} s", flush=True)

        # step through the bands from that common mode
        stop = band_schedule(len(bands))[1][-1][1]
        print(f"{run_name}: bands {' '.join(str(band) for band in bands)} at {vctrl:.3f} V, "
              f"step {STEP * 1e12:.4g} ps, {stop * 1e9:.4g} ns", flush=True)
        log = ngspice.run(band_deck(header, netlist, bands, vctrl, run_name, gate_side, common), folder, run_name)
        print(f"{run_name}: analysis {analysis_seconds(log):.0f} s", flush=True)
        return measure_bands(folder, run_name, bands, vctrl)

    with ThreadPoolExecutor(min(threads, len(sweeps))) as pool:
        jobs = [pool.submit(run, index, vctrl, list(bands)) for index, (vctrl, bands) in enumerate(sweeps)]
        return [job.result() for job in jobs]


def bracket_band(frequency, target=F_NOMINAL):
    """Neighbouring bands (low, high) between which target lies, by bisection on frequency(band).

    The bands fall in frequency with their index. A target beyond either end
    gives the end band and its neighbour.
    """
    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) >= target:
            low = middle
        else:
            high = middle
    return low, high


def write_table(path, results):
    with open(path, "w") as handle:
        handle.write("band,vctrl,frequency_ghz\n")
        for row in results:
            handle.write(f"{row['band']},{row['vctrl']:.4f},{row['frequency'] / 1e9:.6f}\n")


def characterize(header, netlist, vdd, folder, ends):
    """Gain at mid window, the 6.4 GHz points, bias figures"""
    middle = vdd / 2
    delta = 0.05
    sweeps = [(middle - delta, [0, 8, 15]), (middle + delta, [0, 8, 15]), (middle, list(range(16)))]
    below, above, results = simulate_bands(header, netlist, sweeps, folder, "characterize")
    for low, high in zip(below, above):
        print(f"kvco_band{low['band']}_mhz_per_v = {(high['frequency'] - low['frequency']) / (2 * delta) / 1e6:.1f}")
    for row in results:
        print(f"band {row['band']:2d} at {middle:.2f} V: {row['frequency'] / 1e9:.4f} GHz, "
              f"amplitude {row['amplitude']:.3f} V, common mode {row['common_mode']:.3f} V, "
              f"supply {row['supply_current'] * 1e3:.3f} mA")

    # solve the three-point tuning curve of each band for 6.4 GHz
    for row in results:
        band = row["band"]
        curve = sorted((point["vctrl"], point["frequency"]) for point in ends if point["band"] == band)
        curve.insert(1, (middle, row["frequency"]))
        if len(curve) != 3 or not curve[0][1] <= F_NOMINAL <= curve[2][1]:
            continue
        coefficients = np.polyfit([v for v, _ in curve], [f - F_NOMINAL for _, f in curve], 2)
        roots = [r.real for r in np.roots(coefficients)
                 if abs(r.imag) < 1e-9 and curve[0][0] <= r.real <= curve[2][0]]
        if roots:
            print(f"band {band:2d} reaches 6.4 GHz at vctrl {roots[0]:.3f} V")
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ_1p20V_27C", choices=sorted(corners.CORNERS))
    parser.add_argument("--folder", help="run folder (default runs/vco/CORNER)")
    parser.add_argument("--bands", help="comma list of bands (default all 16)")
    parser.add_argument("--characterize", action="store_true",
                        help="also measure the gain at mid window and the bias figures")
    parser.add_argument("--points", help="comma list of band:vctrl points to measure as well, e.g. 7:0.3627")
    parser.add_argument("--first-window", type=float,
                        help="start of the first band's window, ns (default 32); 102 gives the settled reference")
    args = parser.parse_args()
    if args.first_window is not None:
        global BAND_START
        BAND_START = args.first_window * 1e-9

    signoff = signoff_setting()
    if signoff:
        corner, header, netlist, vdd, folder = signoff
    else:
        corner = args.corner
        header = corners.header(corner)
        netlist = [os.path.join(ROOT, "ip", "vco.spice"), os.path.join(ROOT, "ip", "coil.spice")]
        vdd = corners.CORNERS[corner][1]
        folder = args.folder or os.path.join(ROOT, "runs", "vco", corner)
    os.makedirs(folder, exist_ok=True)
    bands = [int(b) for b in args.bands.split(",")] if args.bands else list(range(16))
    window = (WINDOW_MARGIN, vdd - WINDOW_MARGIN)
    print(f"corner {corner}, vdd {vdd:.3f} V, window {window[0]:.2f} to {window[1]:.2f} V", flush=True)

    # step through the bands at each end of the window
    try:
        ends = simulate_bands(header, netlist, [(vctrl, sorted(bands)) for vctrl in window], folder, "tuning")
        low, high = (np.array([row["frequency"] for row in rows]) for rows in ends)
        bands = [row["band"] for row in ends[0]]
        results = ends[0] + ends[1]
        write_table(os.path.join(folder, "tuning.csv"), results)
        overlap = measure.band_overlap_pct(low, high) if len(bands) > 1 else float("nan")
        if args.characterize:
            characterize(header, netlist, vdd, folder, results)
        if args.points:
            points = [(int(band), float(vctrl)) for band, vctrl in
                      (point.split(":") for point in args.points.split(","))]
            for row in simulate(header, netlist, points, folder, "points"):
                print(f"band {row['band']:2d} at {row['vctrl']:.4f} V: {row['frequency'] / 1e9:.4f} GHz "
                      f"(tracking {row['frequency_track'] / 1e9:.4f}, holding {row['frequency_hold'] / 1e9:.4f})")
    except (ngspice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"vco bench failed: {error}")

    for band, f_low, f_high in zip(bands, low, high):
        print(f"band {band:2d}: {f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz, "
              f"{(f_high - f_low) / (window[1] - window[0]) / 1e6:.0f} MHz/V")
    print(f"f_low_ghz = {np.min(low) / 1e9:.4f}")
    print(f"f_high_ghz = {np.max(high) / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"step_ps = {STEP * 1e12:.4f}")
    ngspice.print_cpu()


if __name__ == "__main__":
    main()
