"""Reference spur bench"""
import argparse
import dataclasses
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sim"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corners  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import vco as vco_bench  # noqa: E402

F_OUT, T_OUT, T_REF, RATIO = loop.F_OUT, loop.T_OUT, loop.T_REF, loop.RATIO

# The first pumped sample is taken at reference edge CLOSE_EDGE, counted from
# the crystal's start; ss_en rises and the holds on the filter let go
# CLOSE_AHEAD before it, and a fit run stops CHECK_AHEAD before that.
CLOSE_EDGE = 3
CLOSE_AHEAD = 2e-9
CHECK_AHEAD = 0.5e-9
SETTLE_CYCLES = 4
MEASURED_CYCLES = 8
HELD_READ = 1e-9
# the fit's frequency window starts clear of the crossing that the reference edge samples
WINDOW_AFTER_EDGE = T_OUT / 4
# The frequency read in one fit run moves by about 0.1 MHz from run to run at
# the same level, so some samples need more than six runs. The last run closes
# the loop whatever its check reads, and the fit's error is printed and judged
# by a row of its own (spur_fit).
FIT_RUNS = 8
FIT_TOLERANCE = 0.1e6
# At about 35 mV/ps of held slope, 10 mV is 0.3 ps from the held zero. The
# loop's lock point lies off the held zero by the pump's offset, which the fit
# does not find (doc/failures/spur-held-drift-after-close.md).
HELD_START = 10e-3
# The deck's check and the bench's read interpolate the same crossings apart,
# and were seen 8 kHz apart at the tolerance's edge. The decision is the
# deck's, and a read further off than this fails the bench.
READ_AGREEMENT = (20e3, 1e-3)
HELD_LINEAR = 0.2
# Near the lock point a fit run's frequency moved with the level at 138 to 178
# MHz/V, 0.5 to 0.65 of the tuning's gain at mid-window (CI run of 5aea445), so
# a step at the tuning's gain closed only half the error and one sample used
# seven fit runs and passed its time-out. The step is taken at the secant of
# the latest two runs on the band whose frequencies lie GAIN_READ_MIN apart,
# ten times the 0.1 MHz that the read moves from run to run at one level, and
# within GAIN_RANGE of the tuning's gain; else at the tuning's gain. The first
# run is left out: it starts at crystal delay 0 and reads its frequency over a
# window that ends near 10.3 ns against 15.1 to 15.3 ns for the later runs, and a
# secant with it (86.6 MHz/V) sent a sample at fast 18 MHz below its target.
GAIN_READ_MIN = 1e6
GAIN_RANGE = (0.3, 1.5)
HELD_SLOPE_GUESS = 35e-3 / 1e-12
HELD_ZERO_GUESS = -6e-12
BUFFER_DELAY_GUESS = 0.3e-9
STOP_AFTER = 0.5e-9

# Both filter nodes are held by the testbench until the loop closes, so the
# charge that the varactors' channels take as the oscillation starts does not
# leave vctrl relaxing through the filter resistor for tens of ns. The hold on
# both is 1 kOhm, far above the 7 Ohm of the 1.7 pF at the tank's second
# harmonic: a stiff hold took the varactors' ripple off vctrl, and at its
# release the mean of vctrl fell by 10 mV.
HOLD_CONDUCTANCE = 1e-3
# The varactor bias nodes sit behind 60 kOhm and settle over 20 to 50 ns from
# the jump that start-up gives them, so each fit run starts them where the
# previous one was heading.
VARACTOR_NODES = tuple(f"xdut.xvco.var_{level}_{side}" for level in ("hi", "mid", "low") for side in "pn")
# The oscillator's tail gate sits behind a 240 ns filter and settles to the mean
# of the bias diode's node. Start-up kicks it about 1.2 mV above that mean in
# the first ns, and its relaxation then raised the frequency by 1 MHz over
# 60 ns with vctrl held (doc/failures/spur-tail-gate-relaxation.md), so each
# fit run starts it below the mean by the kick that the previous run showed.
TAIL_GATE, TAIL_INPUT = "xdut.xvco.bias_gate", "xdut.ibias_vco"
RELAXATION_FROM = 1.5e-9

# blocks left out of the closed run
# The tune monitor and helper pump are off in lock. The output gate switches at
# the output rate, so its supply current repeats every output cycle and moves
# the tank phase at no reference rate; a MIM of its measured input stays on
# clk_cmos. The phase monitor and pfd draw their current at the reference rate,
# a small share of the divider's, and more than doubled a fit run's time
# (doc/failures/spur-closed-run-time.md).
DROPS = ("xmonitor", "xhelper", "xgate", "xphase", "xpfd")
CELLS = ("bias", "ref_buffer", "sampler", "pulser", "ss_pump", "loop_filter", "vco", "coil", "output_buffer",
         "tspc_stage")
VECTORS = ["tank_p", "tank_n", "ref", "sample_p", "sample_n", "vctrl", "vdd", "tail_input", "bias_gate"] + [
    node.split(".")[-1] for node in VARACTOR_NODES]


@dataclasses.dataclass
class Start:
    """What a run of the closed-loop deck starts from"""
    band: int
    level: float
    delay: float
    varactors: dict = None
    tail: float = 0.0

    def close(self, buffer_delay):
        return self.delay + CLOSE_EDGE * T_REF + buffer_delay - CLOSE_AHEAD


def deck(setting, start, gate_side, close, check, stop, name):
    """The closed-loop deck. Runs differ only in the .param line, the check and the stop."""
    varactors = start.varactors or {}
    values = {"spur_level": f"{start.level:.6f}", "spur_delay": f"{start.delay:.6e}", "spur_close": f"{close:.6e}",
              "spur_hold": f"{1e-3 if varactors else 0:g}", "spur_tail_hold": f"{1e-2 if varactors else 0:g}"}
    for bit, value in enumerate(loop.bits(start.band)):
        values[f"spur_b{bit}"] = f"{setting.vdd if value else 0:g}"
    for index, node in enumerate(VARACTOR_NODES):
        values[f"spur_var{index}"] = f"{varactors.get(node, 0.0):.6f}"
    values["spur_tail"] = f"{start.tail:.6f}"

    extra = ["VOPEN gate_open vss 0", f"XGATELOAD clk_cmos vss cap_cmim w={gate_side * 1e6:.4g}u "
             f"l={gate_side * 1e6:.4g}u"]
    top = loop.reduced_top("alsspll_spur", DROPS, extra, setting.folder)
    outputs = {"out": "0", "clk100": "0", "above_mid": "0", "out_of_window": "0"}
    if "xphase" in DROPS:
        outputs.update({"ref_slow": "0", "ref_missing": "0", "in_window": "0"})
    lines = [
        f"spur bench, {name}", setting.header.rstrip(),
        setting.includes(parents=False, cells=CELLS), f".include {loop.PARENTS[0]}", f".include {top}",
        ".param " + " ".join(f"{key}={value}" for key, value in values.items()),
        loop.OPTIONS,
        "* supply through the package",
        "VSUP vsup 0 {vdd}",
        "LSUP vsup vsup_r 1n",
        "RSUP vsup_r vdd 0.2",
        "* crystal through 50 Ohm, from a rising zero crossing",
        f"VXO xo_src 0 sin(0 {loop.XO_AMPLITUDE} {loop.F_REF:.6g} {{spur_delay}} 0 0)",
        "RXO xo_src xo 50",
        "* logic stand-ins; the loop closes at spur_close",
        "VEN en 0 {vdd}",
        "VB0 b0 0 {spur_b0}", "VB1 b1 0 {spur_b1}", "VB2 b2 0 {spur_b2}", "VB3 b3 0 {spur_b3}",
        "VSS_EN ss_en 0 pwl(0 0 {spur_close} 0 {spur_close+30p} {vdd})",
        "VHE helper_en 0 0", "VME monitor_en 0 0", "VPR preset 0 0", "VOE out_en 0 0", "VGR gate_reset 0 0",
        "VKEEP keep_on 0 {vdd}",
        loop.top_instance("alsspll_spur", outputs),
        "* start the tank with a short kick",
        "IKICK xdut.tank_p xdut.tank_n pulse(0 1m 0 10p 10p 50p 1)",
        f".nodeset v(xdut.tank_p)={setting.vdd * 0.57:.4f} v(xdut.tank_n)={setting.vdd * 0.57:.4f}",
        ".nodeset v(vdd)={vdd} v(vsup_r)={vdd} v(xdut.vdd_damped)={vdd}",
        "* filter nodes held at spur_level until the loop closes",
    ]
    for index, node in enumerate(("xdut.vctrl", "xdut.xfilter.plate")):
        lines.append(f"BHOLD{index} {node} 0 i=time < {{spur_close}} ? "
                     f"{HOLD_CONDUCTANCE:g}*(v({node})-{{spur_level}}) : 0")
    lines.append("* varactor bias nodes set in the operating point only, from the previous run")
    for index, node in enumerate(VARACTOR_NODES):
        lines.append(f"BVAR{index} {node} 0 i=time > 0 ? 0 : {{spur_hold}}*(v({node})-{{spur_var{index}}})")
    lines.append(f"BTAIL {TAIL_GATE} 0 i=time > 0 ? 0 : {{spur_tail_hold}}*(v({TAIL_GATE})-{{spur_tail}})")
    lines += loop.hold_divider() + loop.hold_power()

    vectors = " ".join(f"v({node})" for node in (
        "xdut.tank_p", "xdut.tank_n", "xdut.ref", "xdut.sample_p", "xdut.sample_n", "xdut.vctrl", "vdd",
        TAIL_INPUT, TAIL_GATE) + VARACTOR_NODES)
    lines += [".csparam supply={vdd}", ".control", f"save {vectors}"] + check_lines(start, check) + [
        f"tran {loop.STEP:.6g} {stop:.6g} 0 {loop.STEP:.6g}"] + decision_lines(start) + [
        "rusage time tranpoints", f"wrdata {name}.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_lines(start, check):
    return [f"stop when time > {check:.6e}"]


def window_start(start):
    """Where the searches begin for the reference edges that start the fit's frequency window and its held read"""
    return start.delay + (CLOSE_EDGE - 2.5) * T_REF, start.delay + (CLOSE_EDGE - 1.5) * T_REF


def decision_lines(start):
    """Close the loop and run on only when the open-loop part is within the fit's tolerances"""
    window_from, edge_from = window_start(start)
    return [
        "let half = supply / 2",
        f"meas tran fit_window when v(xdut.ref)=half rise=1 td={window_from:.6e}",
        f"let fit_from = fit_window + {WINDOW_AFTER_EDGE:.6e}",
        "meas tran fit_first when v(xdut.tank_p)=v(xdut.tank_n) rise=1 td=$&fit_from",
        f"meas tran fit_last when v(xdut.tank_p)=v(xdut.tank_n) rise={RATIO + 1} td=$&fit_from",
        f"meas tran fit_edge when v(xdut.ref)=half rise=1 td={edge_from:.6e}",
        f"let fit_read = fit_edge + {HELD_READ:.6e}",
        "let held_difference = v(xdut.sample_p) - v(xdut.sample_n)",
        "meas tran fit_held find held_difference at=$&fit_read",
        f"let fit_error = {RATIO} / (fit_last - fit_first) - {F_OUT:.6e}",
        "echo spur_fit_error = $&fit_error",
        "echo spur_fit_held = $&fit_held",
        "let closing = 0",
        f"if abs(fit_error) < {FIT_TOLERANCE:.6e}",
        f"  if abs(fit_held) < {HELD_START:.6e}",
        "    let closing = 1",
        "  end",
        "end",
        "echo spur_closing = $&closing",
        "if closing = 1",
        "  delete all",
        "  resume",
        "end",
    ]


# open-loop part of a run
@dataclasses.dataclass
class Fit:
    """What the open-loop part of a run reads at the check"""
    frequency: float
    held: float
    crossing: float
    edge: float
    buffer_delay: float
    varactors: dict
    pairs: list
    tail: float
    tail_offset: float


def bias_levels(data):
    """Each varactor node's level and the supply in the operating point of a run that does not set them.

    The nodes carry no DC current but through their resistors, so each
    settles to this level in proportion to the supply.
    """
    levels = {node: float(data[node.split(".")[-1]][0]) for node in VARACTOR_NODES}
    levels["vdd"] = float(data["vdd"][0])
    return levels


def open_loop(data, start, vdd, gain, levels):
    """Frequency, held value and stable crossing at the check, and where the varactor nodes head"""
    time = data["time"]
    difference = data["tank_p"] - data["tank_n"]
    window_from, edge_from = window_start(start)
    edges = measure.crossings(time, data["ref"], vdd / 2, rising=True)

    # frequency over one reference cycle of rising crossings from a reference edge, as the deck's check reads it
    first = edges[edges > window_from]
    if first.size == 0:
        raise measure.MeasureError(f"no reference edge after {window_from:g} s")
    rising = measure.crossings(time, difference, 0.0, rising=True)
    rising = rising[rising > first[0] + WINDOW_AFTER_EDGE]
    if rising.size < RATIO + 1:
        raise measure.MeasureError(f"only {rising.size} rising tank crossings after {first[0]:g} s")
    frequency = RATIO / (rising[RATIO] - rising[0])

    # held value and the stable crossing at the last edge before the close, and at the one before
    after = edges[edges > edge_from]
    if after.size == 0 or after[0] + HELD_READ > time[-1]:
        raise measure.MeasureError(f"no reference edge with its held value after {edge_from:g} s")
    edge = after[0]
    stable = loop.stable_crossings(time, difference, gain)
    pairs = []
    for read in edges[(edges > edge - 1.5 * T_REF) & (edges <= edge)]:
        instant = read + loop.SAMPLING_LEAD
        pairs.append((float(stable[np.argmin(np.abs(stable - instant))] - read),
                      float(np.interp(read + HELD_READ, time, data["sample_p"] - data["sample_n"]))))
    crossing, held = pairs[-1]
    buffer_delay = float(np.mod(edge - start.delay + T_REF / 2, T_REF) - T_REF / 2)

    # start of each varactor node that leaves it flat, from its relaxation over the run
    cycles = measure.crossings(time, difference, 0.0, rising=True)
    cycles = cycles[(cycles > RELAXATION_FROM) & (cycles < edge)]
    varactors = {}
    _, supply = measure.cycle_means(time, data["vdd"], cycles[[0, -1]])
    for node in VARACTOR_NODES:
        name = node.split(".")[-1]
        middles, means = measure.cycle_means(time, data[name], cycles)
        final = levels[node] * supply[0] / levels["vdd"]
        _, amplitude, _ = measure.relaxation(middles, means, final=final)
        varactors[node] = float(data[name][0] - amplitude)
    # start of the tail gate that leaves it at the diode node's mean after the kick,
    # from both means over the last reference cycle before the check
    last = cycles[cycles > edge - T_REF]
    if last.size < 2:
        raise measure.MeasureError("no tank cycles in the reference cycle before the check")
    _, diode = measure.cycle_means(time, data["tail_input"], last[[0, -1]])
    _, gate = measure.cycle_means(time, data["bias_gate"], last[[0, -1]])
    tail = float(data["bias_gate"][0] + diode[0] - gate[0])
    return Fit(frequency, held, crossing, edge, buffer_delay, varactors, pairs, tail, float(gate[0] - diode[0]))


def fit_gain(history, band, gain):
    """Tuning gain, Hz/V, for the next fit run's level step: the secant of the latest usable pair of runs on band

    history holds every fit run so far, the first one too, which is left out.
    """
    runs = [(entry_start.level, entry.frequency) for entry_start, entry in history[1:] if entry_start.band == band]
    for (level_a, frequency_a), (level_b, frequency_b) in reversed(list(zip(runs, runs[1:]))):
        if abs(frequency_b - frequency_a) < GAIN_READ_MIN or level_b == level_a:
            continue
        secant = (frequency_b - frequency_a) / (level_b - level_a)
        if GAIN_RANGE[0] * gain <= secant <= GAIN_RANGE[1] * gain:
            return secant
    return gain


def next_start(start, fit, history, gain, frequencies, vdd):
    """Control level, band and crystal delay for the next run, and the varactor nodes' start"""
    # The level aims at 6.4 GHz at the fit runs' own gain (fit_gain). A pull of the frequency by
    # the held value, read between runs, was fitted once; it read the tail
    # gate's relaxation as pull and held the fit 0.25 MHz off
    # (doc/failures/spur-tail-gate-relaxation.md).
    error = F_OUT - fit.frequency
    level, band = start.level + error / fit_gain(history, start.band, gain), start.band
    low, high = loop.WINDOW_MARGIN, vdd - loop.WINDOW_MARGIN
    if (level < low and band < 15) or (level > high and band > 0):
        neighbour = band + 1 if level < low else band - 1
        if neighbour not in frequencies or band not in frequencies:
            raise measure.MeasureError(f"band {neighbour} is needed but was not measured at mid window")
        level += (frequencies[band] - frequencies[neighbour]) / gain
        band = neighbour
    level = float(np.clip(level, low, high))

    # crossing target from the held slope, fitted on the check's read of each run near the held zero so far
    # Reads at earlier edges of the same run are left out: there the hold
    # capacitors are still charging from start-up, and a slope fitted on them
    # moved one run's crossing 12 ps off (doc/failures/spur-fit-held-slope.md).
    held_slope = HELD_SLOPE_GUESS
    near = np.array([(entry.crossing, entry.held) for _, entry in history if abs(entry.held) < HELD_LINEAR])
    if near.size and np.ptp(near[:, 0]) > 0.3e-12:
        measured = np.polyfit(near[:, 0], near[:, 1], 1)[0]
        if 5e-3 / 1e-12 < measured < 150e-3 / 1e-12:
            held_slope = measured
    target = HELD_ZERO_GUESS
    if abs(fit.held) < HELD_LINEAR:
        target = fit.crossing - fit.held / held_slope

    # the new frequency moves the crossing at the check by its change over the run so far
    shift = (F_OUT - fit.frequency) / F_OUT * fit.edge
    delay = float(np.mod(start.delay + fit.crossing - target - shift, T_REF))

    return Start(band, level, delay, fit.varactors, fit.tail)


# closed-loop part of the run
def tank_edges(time, difference, start, stop):
    """Rising and falling zero crossings of the tank difference in [start, stop), in turn"""
    rising = measure.crossings(time, difference, 0.0, rising=True)
    falling = measure.crossings(time, difference, 0.0, rising=False)
    rising = rising[(rising >= start) & (rising < stop)]
    falling = falling[(falling >= start) & (falling < stop)]
    edges = np.sort(np.concatenate((rising, falling)))
    kinds = np.isin(edges, rising)
    if edges.size < 2 or np.any(kinds[1:] == kinds[:-1]):
        raise measure.MeasureError("the tank's rising and falling crossings do not alternate")
    return edges


def closed_loop(data, vdd, first_edge):
    """Spur and held spread over the measured cycles after the settling ones"""
    time = data["time"]
    edges = measure.crossings(time, data["ref"], vdd / 2, rising=True)
    edges = edges[edges >= first_edge - 0.1e-9]
    cycles = SETTLE_CYCLES + MEASURED_CYCLES
    if edges.size < cycles + 1:
        raise measure.MeasureError(f"only {edges.size} reference edges after the loop closed, "
                                   f"{cycles + 1} needed")
    window = edges[SETTLE_CYCLES:cycles + 1]

    # the fold starts a quarter output period after the sampling instant, away from any crossing
    offset = loop.SAMPLING_LEAD + T_OUT / 4
    crossings = tank_edges(time, data["tank_p"] - data["tank_n"], window[0] + offset, window[-1] + offset)
    worst, upper, lower = measure.reference_spur(crossings, RATIO, MEASURED_CYCLES, edges=2)
    spread = measure.held_spread(time, data["sample_p"] - data["sample_n"], window[:-1], HELD_READ)
    held = np.interp(window[:-1] + HELD_READ, time, data["sample_p"] - data["sample_n"])
    return worst, upper, lower, spread, held, window


def run(setting, start, gate_side, buffer_delay, name, stop=None, force=False):
    """One run of the deck: a fit run unless its check lets the loop close, or force closes it"""
    close = start.close(buffer_delay)
    last = start.delay + (CLOSE_EDGE + SETTLE_CYCLES + MEASURED_CYCLES) * T_REF + buffer_delay
    stop = stop or last + STOP_AFTER
    text = deck(setting, start, gate_side, close, close - CHECK_AHEAD, stop, name)
    if force:
        text = text.replace("let closing = 0", "let closing = 1")
    log = loop.simulate(text, setting.folder, name)
    found = re.findall(r"^spur_closing = ([01])\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"{name}: the deck's check printed {len(found)} decisions")
    data = measure.read_wrdata(os.path.join(setting.folder, name + ".txt"), VECTORS)
    return found[0] == "1", data, log, close


def deck_check(log, name):
    """Frequency error and held value that the deck's check printed"""
    values = []
    for key in ("spur_fit_error", "spur_fit_held"):
        found = re.findall(rf"^{key} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise measure.MeasureError(f"{name}: the deck's check printed {key} {len(found)} times")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise measure.MeasureError(f"{name}: the deck's check printed {key} = {found[0]}") from None
    if not all(np.isfinite(values)):
        raise measure.MeasureError(f"{name}: the deck's check printed {values}")
    return tuple(values)


def check_within(checked, read, name):
    """Whether the deck's check is inside the fit's tolerances, once the bench's read agrees with it"""
    for deck_value, read_value, limit in zip(checked, read, READ_AGREEMENT):
        if abs(deck_value - read_value) > limit:
            raise measure.MeasureError(f"{name}: the deck's check ({checked[0]:.0f} Hz, {checked[1] * 1e3:.2f} mV) "
                                       f"and the bench's read ({read[0]:.0f} Hz, {read[1] * 1e3:.2f} mV) differ")
    return abs(checked[0]) < FIT_TOLERANCE and abs(checked[1]) < HELD_START


def fit_and_close(setting, band, vctrl, gain, frequencies, gate_side):
    """Fit runs until one is within the tolerances at its check, which then runs on closed"""
    start = Start(band, vctrl, 0.0)
    buffer_delay = BUFFER_DELAY_GUESS
    history = []
    levels = None
    for attempt in range(FIT_RUNS):
        name = f"spur{attempt}"
        force = attempt == FIT_RUNS - 1
        closed, data, log, close = run(setting, start, gate_side, buffer_delay, name, force=force)
        if levels is None:
            levels = bias_levels(data)
        fit = open_loop(data, start, setting.vdd, gain, levels)
        history.append((start, fit))
        print(f"{name}: band {start.band}, level {start.level:.5f} V, crystal delay {start.delay * 1e12:.2f} ps: "
              f"{fit.frequency / 1e9:.6f} GHz, held {fit.held * 1e3:+.1f} mV, stable crossing "
              f"{fit.crossing * 1e12:+.2f} ps from the edge at {fit.edge * 1e9:.3f} ns, tail gate "
              f"{fit.tail_offset * 1e3:+.2f} mV from its mean" + (", loop closed" if closed else ""), flush=True)
        within = check_within(deck_check(log, name), (fit.frequency - F_OUT, fit.held), name)
        if closed != (within or force):
            raise measure.MeasureError(f"{name}: the deck's check and the bench's read differ on the fit")
        if closed:
            if not within:
                print(f"{name}: the last fit run, closed outside the fit's tolerances", flush=True)
            return start, fit, data, log, close, attempt + 1, levels
        buffer_delay = fit.buffer_delay
        start = next_start(start, fit, history, gain, frequencies, setting.vdd)
    raise measure.MeasureError(f"the last of {FIT_RUNS} fit runs did not close the loop")


def offset_run(setting, start, gain, gate_side, buffer_delay, offset):
    """The fitted start with the control level moved by offset Hz of tuning, closed whatever its check reads"""
    moved = dataclasses.replace(start, level=start.level + offset / gain)
    name = "offset"
    close = moved.close(buffer_delay)
    last = moved.delay + (CLOSE_EDGE + SETTLE_CYCLES + MEASURED_CYCLES) * T_REF + buffer_delay
    text = deck(setting, moved, gate_side, close, close - CHECK_AHEAD, last + STOP_AFTER, name)
    text = text.replace("let closing = 0", "let closing = 1")
    log = loop.simulate(text, setting.folder, name)
    data = measure.read_wrdata(os.path.join(setting.folder, name + ".txt"), VECTORS)
    return moved, data, log


def report(label, data, vdd, close, log):
    worst, upper, lower, spread, held, window = closed_loop(data, vdd, close)
    seconds, points = loop.analysis_cost(log)
    print(f"{label}: measured from {window[0] * 1e9:.3f} to {window[-1] * 1e9:.3f} ns, sidebands {upper:.2f} dBc "
          f"above and {lower:.2f} dBc below, held (mV) " + " ".join(f"{value * 1e3:+.1f}" for value in held)
          + f"; {seconds:.0f} s for {points} points", flush=True)
    return worst, spread, seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(corners.CORNERS), help="run outside signoff at this corner")
    parser.add_argument("--seed", type=int, help="outside signoff, this mismatch sample (1 or more)")
    parser.add_argument("--folder", help="run folder (default runs/spur/CORNER)")
    parser.add_argument("--with-monitors", action="store_true",
                        help="keep the pfd and phase monitor in every run, to compare with the bench's deck")
    parser.add_argument("--offset-mhz", type=float,
                        help="also run the loop closed from the fitted start moved by this many MHz")
    args = parser.parse_args()
    if args.with_monitors:
        global DROPS, CELLS
        DROPS = tuple(name for name in DROPS if name not in ("xphase", "xpfd"))
        CELLS = CELLS + ("pfd", "phase_monitor")
    try:
        if args.corner:
            folder = args.folder or os.path.join(ROOT, "runs", "spur", args.corner + (
                f"_seed{args.seed}" if args.seed else ""))
            setting = loop.Setting(args.corner, folder)
            setting.header = corners.header(args.corner, args.seed)
        else:
            setting = loop.Setting()
        print(f"spur bench at {setting.corner}", flush=True)

        # oscillator tuning on the oscillator bench's deck, and the clock gate's load
        band, vctrl, gain, _, _, frequencies = loop.tune(setting)
        gate_side = vco_bench.gate_load(setting.header, setting.netlist, setting.folder)

        # fit, then the loop closed on the same deck
        start, fit, data, log, close, runs, levels = fit_and_close(setting, band, vctrl, gain, frequencies,
                                                                   gate_side)
        print(f"fit in {runs} runs: {(fit.frequency - F_OUT) / 1e6:+.4f} MHz, held {fit.held * 1e3:+.2f} mV "
              f"at the check", flush=True)
        worst, spread, seconds = report("closed run", data, setting.vdd, start.close(fit.buffer_delay), log)
        print(f"fit_error_mhz = {(fit.frequency - F_OUT) / 1e6:.4f}")
        print(f"fit_error_abs_mhz = {abs(fit.frequency - F_OUT) / 1e6:.4f}")
        print(f"fit_held_mv = {fit.held * 1e3:.2f}")
        print(f"closed_cpu_s = {seconds:.1f}")
        print(f"spur_dbc = {worst:.2f}")
        print(f"held_spread_mv = {spread * 1e3:.2f}", flush=True)

        if args.offset_mhz:
            moved, data, log = offset_run(setting, start, gain, gate_side, fit.buffer_delay, args.offset_mhz * 1e6)
            moved_fit = open_loop(data, moved, setting.vdd, gain, levels)
            print(f"offset start: level {moved.level:.5f} V, {moved_fit.frequency / 1e9:.6f} GHz, held "
                  f"{moved_fit.held * 1e3:+.1f} mV at the check", flush=True)
            moved_worst, moved_spread, _ = report("offset run", data, setting.vdd, moved.close(fit.buffer_delay),
                                                  log)
            print(f"offset_spur_dbc = {moved_worst:.2f}")
            print(f"offset_held_spread_mv = {moved_spread * 1e3:.2f}")
            print(f"offset_spur_change_db = {moved_worst - worst:.2f}", flush=True)
        ngspice.print_cpu()
    except (ngspice.SimulationError, measure.MeasureError, OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
