"""Divider margin over the oscillator's top frequency"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sim"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corners  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import vco as vco_bench  # noqa: E402

# The oscillator runs until its varactor and tail bias have settled, so the
# top frequency is the one the loop holds, not the start-up one.
OSCILLATOR_STOP = 42e-9
# The output buffer's AC-coupled driver sets its duty cycle over about 25 ns,
# so the count starts after 30 ns.
WARM_TIME = 30e-9
COUNTED_CYCLES = 64
RATIOS = {"div400": 16, "fb": 32}
# The third fb edge that count_outputs judges comes at most 96.5 input cycles
# after the warm-up, so a run stops 1.5 cycles later.
SPAN_CYCLES = COUNTED_CYCLES + max(RATIOS.values()) + 2
# Check for the judged edges about every two cycles once the counted clock is
# in, and stop there. The checks halt the transient after a count of time
# points, which leaves its time steps as they were, where a halt at a set time
# adds a step. Checks go on to half a cycle before the end of SPAN_CYCLES, and a
# run without its edges by then goes on to the end of its span.
CHECK_CYCLES = 2
STEPS_PER_CYCLE = 50
# Three probes a round for three rounds split the bracket 64 ways. The probes
# of a round run one after the other from the lowest, and its first failure
# ends the round. A bisection on the same grid is not used, because just above
# its top the chain can fail at one frequency and divide at a higher one, as at
# 8.63 and 8.97 GHz at fast (schematic, runs/divider/after_fast and
# bisection_fast).
SEARCH_ROUNDS = 3
SEARCH_PROBES = 3
PARALLEL_RUNS = ngspice.PARALLEL_RUNS
BRACKET = (0.6, 1.4)
F_NOMINAL = 6.4e9
CELLS = ("bias", "output_buffer", "clock_gate", "tspc_stage")
DIVIDER = os.path.join(ROOT, "ip", "divider.spice")
STAGE_NODES = ("d3200", "d1600", "d800", "d400")


def setting(args):
    """Corner, header, netlist, vdd and run folder, under signoff or from the command line"""
    signoff = vco_bench.signoff_setting()
    if signoff:
        return signoff
    corner = args.corner
    netlist = [os.path.join(ROOT, "ip", cell + ".spice") for cell in ("vco", "coil", "sampler") + CELLS]
    folder = os.path.abspath(args.folder or os.path.join(ROOT, "runs", "divider_margin", corner))
    return corner, corners.header(corner), netlist, corners.CORNERS[corner][1], folder


def divider_deck(header, netlist, frequency, common, amplitude, name, span=SPAN_CYCLES, level=None,
                 steps=STEPS_PER_CYCLE):
    """Tank-like sines through the output buffer into the divider and the clock gate, span cycles past the warm-up.

    With a level, the run ends at the first check at which every edge that
    count_outputs judges has crossed it.
    """
    if span < SPAN_CYCLES:
        raise measure.MeasureError(f"a run of {span} cycles past the warm-up ends before the count's last edge")
    period = 1.0 / frequency
    stop = (warm_cycles(frequency) + span) * period
    if steps < 1 or int(steps) != steps:
        raise measure.MeasureError(f"a deck takes a whole number of steps a cycle, not {steps}")
    step = period / steps
    paths = [corners.STDCELL] + list(netlist) + [DIVIDER]
    holds = ["clk_cmos"] + [f"xdivider.{node}" for node in STAGE_NODES]
    lines = [f"divider margin, {frequency / 1e9:.4f} GHz", header.rstrip()]
    lines += [f".include {path}" for path in paths]
    lines += [
        "",
        "* supplies, the divider on its own",
        "VDD vdd 0 {vdd}",
        "VDIVIDER vdivider 0 {vdd}",
        "",
        "* tank stand-in at the oscillator's common mode and swing, 50 Ohm a side",
        f"VTP source_p 0 sin({common:.4f} {amplitude:.4f} {frequency:.6g} 0 0 0)",
        f"VTN source_n 0 sin({common:.4f} {-amplitude:.4f} {frequency:.6g} 0 0 0)",
        "XRP source_p tank_p 0 rppd w=10u l=1.8u",
        "XRN source_n tank_n 0 rppd w=10u l=1.8u",
        "XWTP tank_p 0 cparasitic c=8f",
        "XWTN tank_n 0 cparasitic c=8f",
        "",
        "* bias block, its other outputs into diodes like their consumers' own",
        "XBIAS vdd 0 ibias_vco ibuffer ibias_ss ibias_helper vmid vb_xo vdd 0 bias",
    ]
    lines += [f"XD{index} {node} {node} 0 0 sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u"
              for index, node in enumerate(("ibias_vco", "ibias_ss", "ibias_helper"))]
    lines += [
        "",
        "* output buffer into the divider, the clock gate and their wire",
        "XBUFFER tank_p tank_n ibuffer clk_cmos vdd 0 output_buffer",
        "XWCLK clk_cmos 0 cparasitic c=10f",
        "VEN en_source 0 pwl(0 0 0.2n 0 0.22n {vdd})",
        "XEN en en_source vdd 0 sg13g2_buf_1",
        "XDIVIDER clk_cmos en div800 div400 fb clk100 vdivider 0 divider",
        "",
        "* clock gate open as in lock, into the top level's output load",
        "XOUTEN out_en en_source vdd 0 sg13g2_buf_1",
        "XRESET reset 0 vdd 0 sg13g2_buf_1",
        "XGATE clk_cmos out_en reset out open vdd 0 clock_gate",
        "XOUT out 0 cap_cmim w=8.1u l=8.1u",
        "",
        "* loads of the divider outputs",
        "XL800 l800 div800 vdd 0 sg13g2_inv_1",
        "XL400 l400 div400 vdd 0 sg13g2_inv_1",
        "XLFB1 lfb1 fb vdd 0 sg13g2_inv_1",
        "XLFB2 lfb2 fb vdd 0 sg13g2_inv_1",
        "XL100 l100 clk100 vdd 0 sg13g2_inv_1",
        "XW800 div800 0 cparasitic c=10f",
        "XW400 div400 0 cparasitic c=10f",
        "XWFB fb 0 cparasitic c=10f",
        "XW100 clk100 0 cparasitic c=10f",
        "",
        "* Hold the clock and the stage outputs low in the operating point only,",
        "* because a clock at mid-supply leaves the TSPC loops metastable.",
    ]
    lines += [f"BSTART{index} {node} 0 i=time > 0 ? 0 : v({node})" for index, node in enumerate(holds)]
    vectors = "v(clk_cmos) v(div400) v(fb) i(VDIVIDER)"
    lines += [".option method=trap", ".control", f"save {vectors}"]
    if level is None:
        lines.append(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
    else:
        lines += judged_stop(frequency, step, stop, level)
    lines += [
        "rusage time tranpoints",
        f"wrdata {name}.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def judged_stop(frequency, step, stop, level):
    """Control lines of a transient that ends at the first check with every judged edge in.

    Edges are counted only where the point before the crossing lies half a
    cycle past the warm-up, so each lies after the count's start, which may be
    up to half a cycle later than the warm-up. A crossing nearer than that is
    left out and the run goes on to the next output edge, so the check never
    stops a run before count_outputs has its edges.
    """
    if not level > 0:
        raise measure.MeasureError(f"the judged edges need a level above zero, not {level:g} V")
    period = 1.0 / frequency
    warm = warm_cycles(frequency)
    points = int(round(period / step))
    lines = [
        f"let level = {level:.6g}",
        f"let after = {(warm + 0.5) * period:.9g}",
        f"let counted = {(warm + COUNTED_CYCLES + 1) * period:.9g}",
        f"let last = {(warm + SPAN_CYCLES - 0.5) * period:.9g}",
        f"let check = {(warm + COUNTED_CYCLES + 1) * points}",
        "let done = 0",
        "stop after $&check",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "let points = length(time)",
        "while time[points-1] < last",
        "  let late = time[0,points-2] gt after",
    ]

    # count rising crossings after the start, a mean times a length that can fall just short of a whole number
    found = []
    for node, ratio in RATIOS.items():
        lines += [
            f"  let wave = v({node})",
            f"  let {node}_edges = mean((wave[0,points-2] lt level) * (wave[1,points-1] ge level) * late) "
            "* (points - 1)",
        ]
        found.append(f"({node}_edges gt {COUNTED_CYCLES // ratio + 0.5})")

    # stop once the counted clock and every output's judged edges are in, else run about two more cycles
    lines += [
        f"  if {' and '.join(found)} and (time[points-1] gt counted)",
        "    let done = 1",
        "    break",
        "  end",
        "  delete all",
        f"  let check = check + {CHECK_CYCLES * points}",
        "  stop after $&check",
        "  resume",
        "  let points = length(time)",
        "end",
        "",
        "* finish a run halted after the last check",
        "if done eq 0",
        "  delete all",
        "  resume",
        "end",
    ]
    return lines


def warm_cycles(frequency):
    return int(np.ceil(WARM_TIME * frequency))


def cycles_between(output_edges, period):
    """Input cycles in each interval between successive output edges.

    The input runs at a fixed frequency, so each interval is rounded to whole
    input periods. Counting clock edges inside each interval instead misread
    an output edge that sat within a few picoseconds of a clock edge, as the
    output's delay drifted while the buffer settled.
    """
    output_edges = np.asarray(output_edges, dtype=float)
    if not period > 0:
        raise measure.MeasureError("the input period must be above zero")
    return [int(count) for count in np.rint(np.diff(output_edges) / period)]


def count_outputs(data, vdd, period, warm):
    """Clock edges over the counted cycles, and input cycles in each period of the divided outputs.

    The count starts half a period before the first clock edge after the
    warm-up, so no clock edge sits on its bounds. Each output is judged over
    COUNTED_CYCLES / ratio of its own periods, from its first rising edge in
    the window.
    """
    time = data["time"]
    clock = measure.crossings(time, data["clk_cmos"], vdd / 2, rising=True)
    later = clock[clock >= warm * period]
    if later.size == 0:
        raise measure.MeasureError("the clock has no edge after the warm-up")
    start = later[0] - 0.5 * period
    stop = start + COUNTED_CYCLES * period
    counts = {"clk_cmos": measure.count_edges(time, data["clk_cmos"], vdd / 2, start, stop)}
    for name, ratio in RATIOS.items():
        edges = measure.crossings(time, data[name], vdd / 2, rising=True)
        edges = edges[edges >= start][:COUNTED_CYCLES // ratio + 1]
        counts[name] = cycles_between(edges, period)
    return counts


def divides(counts, cycles=COUNTED_CYCLES):
    """True when the clock shows every input cycle and each output period holds exactly its ratio of them"""
    missing = [name for name in ("clk_cmos",) + tuple(RATIOS) if name not in counts]
    if missing:
        raise measure.MeasureError("no count for " + ", ".join(missing))
    if any(cycles % ratio for ratio in RATIOS.values()):
        raise measure.MeasureError(f"{cycles} cycles is not a whole number of output cycles")
    if counts["clk_cmos"] != cycles:
        return False
    return all(list(counts[name]) == [ratio] * (cycles // ratio) for name, ratio in RATIOS.items())


def search(works, low, high, rounds, probes=SEARCH_PROBES):
    """Highest working frequency found by a search of fixed length, probes handed to works a round at a time.

    works(frequencies) returns one pass or fail for each in order, and may stop
    after a failure, because no probe above the first failure is used.
    works(low) is taken as true and works(high) as false. Each round probes
    evenly inside the bracket and keeps the span from the highest probe below
    the first failure to that failure; the result is the last such probe, or
    low when none worked.
    """
    if not 0 < low < high:
        raise measure.MeasureError(f"the search needs 0 < low < high, got {low:g} and {high:g}")
    for count, name in ((rounds, "rounds"), (probes, "probes")):
        if count < 1 or int(count) != count:
            raise measure.MeasureError(f"the search needs a whole number of {name}, at least one")
    trials = []
    for _ in range(int(rounds)):
        points = [low + (high - low) * (index + 1) / (probes + 1) for index in range(int(probes))]
        passed = [bool(result) for result in works(points)]
        if len(passed) > len(points) or (len(passed) < len(points) and all(passed)):
            raise measure.MeasureError(f"{len(passed)} results for {len(points)} probes")
        trials += list(zip(points, passed))
        for point, result in zip(points, passed):
            if not result:
                high = point
                break
            low = point
    return low, high, trials


def margin_pct(f_divider, f_oscillator):
    if not (np.isfinite(f_divider) and np.isfinite(f_oscillator)) or f_oscillator <= 0 or f_divider < 0:
        raise measure.MeasureError("frequencies must be finite, the oscillator's above zero")
    return 100.0 * (f_divider / f_oscillator - 1.0)


def analysis_seconds(log):
    seconds = ngspice.analysis_seconds(log)
    if seconds is None:
        raise measure.MeasureError("ngspice printed no analysis time")
    return seconds


class Divider:
    """Runs of the divider path at one corner"""

    def __init__(self, header, netlist, vdd, folder, common, amplitude):
        self.header, self.netlist, self.vdd, self.folder = header, netlist, vdd, folder
        self.common, self.amplitude = common, amplitude
        self.runs = 0
        self.seconds = 0.0
        self.nominal = None

    def run(self, frequencies):
        """Pass or fail and divider power at each frequency, up to PARALLEL_RUNS runs side by side"""
        names = [f"divider{self.runs + index}" for index in range(len(frequencies))]
        self.runs += len(frequencies)
        with ThreadPoolExecutor(min(len(frequencies), PARALLEL_RUNS)) as pool:
            results = list(pool.map(self.run_one, frequencies, names))
        self.seconds += sum(seconds for _, _, seconds in results)
        return [(passed, power) for passed, power, _ in results]

    def works(self, frequencies):
        """Pass or fail at each frequency in turn up to the first failure, the first run with one at 6.4 GHz beside it"""
        results = []
        for frequency in frequencies:
            extra = [] if self.nominal else [F_NOMINAL]
            found = self.run([frequency] + extra)
            if extra:
                self.nominal = found[1]
            results.append(found[0][0])
            if not results[-1]:
                break
        return results

    def run_one(self, frequency, name):
        text, stop = divider_deck(self.header, self.netlist, frequency, self.common, self.amplitude, name,
                                  level=self.vdd / 2)
        log = ngspice.run(text, self.folder, name)
        seconds = analysis_seconds(log)
        data = measure.read_wrdata(os.path.join(self.folder, name + ".txt"),
                                   ["clk_cmos", "div400", "fb", "current"])
        period = 1.0 / frequency
        warm = warm_cycles(frequency)
        counts = count_outputs(data, self.vdd, period, warm)
        start = warm * period
        power = -measure.mean_power(data["time"], np.full(data["time"].shape, self.vdd), data["current"],
                                    start, start + COUNTED_CYCLES * period)
        passed = divides(counts)
        ended = data["time"][-1] / period - warm
        print(f"{name}: {frequency / 1e9:.4f} GHz, clk_cmos {counts['clk_cmos']} edges in {COUNTED_CYCLES} cycles, "
              f"clock cycles in each div400 period {counts['div400']}, in each fb period {counts['fb']}, "
              f"{'divides' if passed else 'fails'}, divider {power * 1e3:.2f} mW, run ended {ended:.1f} cycles "
              "past the warm-up", flush=True)
        return passed, power, seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ_1p20V_27C", choices=sorted(corners.CORNERS))
    parser.add_argument("--folder", help="run folder (default runs/divider_margin/CORNER)")
    args = parser.parse_args()
    ngspice.background_priority()
    corner, header, netlist, vdd, folder = setting(args)
    os.makedirs(folder, exist_ok=True)
    print(f"corner {corner}, vdd {vdd:.3f} V", flush=True)

    try:
        # run the oscillator at its top: band 0, vctrl at vdd, the loop's loads
        top = vco_bench.simulate(header, [path for path in netlist if "tspc_stage" not in path],
                                 [(0, vdd)], folder, "oscillator", OSCILLATOR_STOP)[0]
        f_oscillator = top["frequency"]
        print(f"oscillator at band 0, vctrl {vdd:.3f} V: {f_oscillator / 1e9:.4f} GHz, "
              f"common mode {top['common_mode']:.3f} V, amplitude {top['amplitude']:.3f} V", flush=True)

        # search for its top, with the divider's power at 6.4 GHz in the first round
        divider = Divider(header, netlist, vdd, folder, top["common_mode"], top["amplitude"])
        low, high = BRACKET[0] * f_oscillator, BRACKET[1] * f_oscillator
        f_divider, f_failed, trials = search(divider.works, low, high, SEARCH_ROUNDS)
        passed_nominal, power = divider.nominal
        if not passed_nominal:
            print("the divider fails at 6.4 GHz", flush=True)
        if not any(passed for _, passed in trials) and not divider.run([low])[0][0]:
            raise measure.MeasureError(f"the divider fails at {low / 1e9:.3f} GHz, the bottom of the bracket")
        margin = margin_pct(f_divider, f_oscillator)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"divider_margin bench failed: {error}")

    print(f"divider analysis {divider.seconds:.0f} s over {divider.runs} runs")
    print(f"f_osc_ghz = {f_oscillator / 1e9:.4f}")
    print(f"f_div_ghz = {f_divider / 1e9:.4f}")
    print(f"f_div_fail_ghz = {f_failed / 1e9:.4f}")
    print(f"divider_power_mw = {power * 1e3:.3f}")
    print(f"divider_margin_pct = {margin:.2f}")
    ngspice.print_cpu()


if __name__ == "__main__":
    main()
