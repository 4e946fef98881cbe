"""Sub-sampling pump on a tracking sampler"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sim"))
import corners  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
from vco import signoff_setting  # noqa: E402

CELLS = ["ref_buffer", "sampler", "pulser", "ss_pump", "loop_filter"]
F_REF = 200e6
T_REF = 1.0 / F_REF
F_TANK = 32 * F_REF
T_TANK = 1.0 / F_TANK
# The tank decks take T_TANK/25 under trtol=1 and the held decks T_TANK/50. At typical this gave
# gm_ratio 0.96663 and tracking_charge_fc 0.0244, as a run at T_TANK/100 did (schematic, runs/pump/after3_typ
# and runs/pump/fine_typ). Held decks at T_TANK/25 lost 1.4% of the zero-input charge at the pulse edges
# (runs/pump/exp2).
TANK_STEP = T_TANK / 25
HELD_STEP = T_TANK / 50
TOLERANCE = ".option trtol=1"
XO_AMPLITUDE = 0.4
TANK_AMPLITUDE = 0.55
TANK_COMMON_MODE = 0.65
TANK_RESISTANCE = 150
VB_XO = 0.5
IBIAS = "20u"
OFFSET = 5e-12
# At slow ref is low for only 0.9 ns, and the pulser stops after one pulse
# unless a div800 falling edge lands in that low phase. div800 rising 1.1 ns
# after ref gives a falling edge 0.13 ns into it at every corner, and a pulse
# 1.27 to 1.42 ns after the reference edge.
DIV800_AFTER_EDGE = 1.1e-9
PRESET_END = 4e-9
ENABLE_AT = 8e-9
CYCLES = 7
HELD_CYCLES = 5
COUNTED = 3
EDGE = 30e-12
PARALLEL = ngspice.PARALLEL_RUNS

# A timing run ends 0.5 ns after the second cycle's probe, past the reference edge at 0.22 to 0.30 ns
# into the cycle (runs/pump/after3_*), and the other runs 0.3 ns after the last reference edge they count.
PROBE_AFTER_EDGE = 0.8e-9
TIMING_STOP = T_REF + PROBE_AFTER_EDGE + 0.5e-9
END_AFTER_EDGE = 0.3e-9


# measurements
def cycle_charges(time, current, edges):
    """Charge of current between each pair of consecutive edges, trapezoidal"""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise measure.MeasureError("time and current must be equal vectors of two points or more")
    if not np.all(np.isfinite(current)):
        raise measure.MeasureError("current values that are not numbers")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("need two or more increasing edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise measure.MeasureError("the edges lie outside the waveform")
    charges = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(grid, time, current)
        charges.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))
    return np.array(charges)


def steady_magnitude(charges, last):
    """Largest magnitude among the last charges"""
    charges = np.asarray(charges, dtype=float)
    if last < 1 or charges.size < last:
        raise measure.MeasureError(f"need {last} cycles, have {charges.size}")
    return float(np.max(np.abs(charges[-last:])))


def sampling_instant(in_phase, quadrature, edge):
    """Tank zero time, nearest the edge, that holds no difference.

    in_phase is the held difference with the tank's rising zero at time 0 and
    quadrature the one with it a quarter period later.
    """
    if not (np.isfinite(in_phase) and np.isfinite(quadrature)) or np.hypot(in_phase, quadrature) < 1e-3:
        raise measure.MeasureError("the held difference does not follow the tank phase")
    instant = np.arctan2(in_phase, -quadrature) / (2 * np.pi * F_TANK)
    lead = (instant - edge) % T_TANK
    return float(edge + (lead - T_TANK if lead > T_TANK / 2 else lead))


def pulse_windows(time, pulse, level):
    """Rising and falling crossings of each complete pulse"""
    rising = measure.crossings(time, pulse, level, rising=True)
    falling = measure.crossings(time, pulse, level, rising=False)
    pairs = []
    for start in rising:
        after = falling[falling > start]
        if after.size:
            pairs.append((start, after[0]))
    if not pairs:
        raise measure.MeasureError("no complete pulse")
    return np.array(pairs)


def transconductance(charge_plus, charge_minus, held_plus, held_minus, width):
    """gm from the charges of two held differentials over one pulse width"""
    if not width > 0:
        raise measure.MeasureError("the pulse width must be positive")
    difference = held_plus - held_minus
    if not np.isfinite(difference) or abs(difference) < 1e-3:
        raise measure.MeasureError(f"held values too close for a gain: {difference * 1e3:.3f} mV")
    return (charge_plus - charge_minus) / (difference * width)


# deck
def copy_netlist(index, vdd, tank_zero=None, enable=True, inputs=None, div_start=0.0, vctrl=0.6):
    """One pump with its own reference buffer, pulser, filter and supply meter.

    tank_zero places the rising zero crossing of the tank difference; inputs,
    a pair of levels, replaces the sampler and tank with held DC inputs.
    """
    i = index
    lines = [f"* copy {i}",
             f"VXO{i} xo_src{i} 0 sin(0 {XO_AMPLITUDE} {F_REF:.6g})",
             f"RXO{i} xo_src{i} xo{i} 50",
             f"VBX{i} vbx_src{i} 0 {VB_XO}",
             f"RBX{i} vbx_src{i} vb_xo{i} 10k",
             f"XREF{i} xo{i} ref{i} vb_xo{i} vdd 0 ref_buffer",
             f"XWREF{i} ref{i} 0 cparasitic c=20f"]
    if inputs is None:
        # Start each tank at its common mode and its first rising zero, so the
        # operating point never sees a tank phase; one at fast failed to converge.
        start = tank_zero % T_TANK
        lines += [f"VTP{i} tank_src_p{i} 0 sin({TANK_COMMON_MODE} {TANK_AMPLITUDE} {F_TANK:.6g} {start:.9g})",
                  f"VTN{i} tank_src_n{i} 0 sin({TANK_COMMON_MODE} {-TANK_AMPLITUDE} {F_TANK:.6g} {start:.9g})",
                  f"RTP{i} tank_src_p{i} tank_p{i} {TANK_RESISTANCE}",
                  f"RTN{i} tank_src_n{i} tank_n{i} {TANK_RESISTANCE}",
                  f"XWTP{i} tank_p{i} 0 cparasitic c=8f",
                  f"XWTN{i} tank_n{i} 0 cparasitic c=8f",
                  f"XSAMPLER{i} ref{i} tank_p{i} tank_n{i} sample_p{i} sample_n{i} vdd 0 sampler"]
    else:
        lines += [f"VSP{i} sample_p{i} 0 {inputs[0]:.6f}",
                  f"VSN{i} sample_n{i} 0 {inputs[1]:.6f}"]
    enable_source = (f"pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + EDGE:.6g} {vdd:.4f})" if enable else "0")
    div_delay = div_start - T_TANK * 8 * np.ceil(div_start / (T_TANK * 8)) + T_TANK * 8
    lines += [f"VEN{i} ss_en_src{i} 0 {enable_source}",
              f"XENB{i} ss_en{i} ss_en_src{i} vdd 0 sg13g2_buf_1",
              f"VDIV{i} div_src{i} 0 pulse({vdd:.4f} 0 {div_delay:.9g} {EDGE:.3g} {EDGE:.3g} "
              f"{4 * T_TANK - EDGE:.9g} {8 * T_TANK:.9g})",
              f"XDIVB{i} div800{i} div_src{i} vdd 0 sg13g2_inv_1",
              f"XWDIV{i} div800{i} 0 cparasitic c=10f",
              f"XPULSER{i} ref{i} div800{i} ss_en{i} pulse{i} pulse_b{i} vdd 0 pulser",
              f"IB{i} vdd ibias{i} {IBIAS}",
              f"VPUMP{i} vdd_pump{i} 0 {vdd:.4f}",
              f"XPUMP{i} sample_p{i} sample_n{i} pulse{i} pulse_b{i} ibias{i} pin{i} vdd_pump{i} 0 ss_pump",
              f"VMETER{i} pin{i} vctrl{i} 0",
              f"VMID{i} vmid{i} 0 {vctrl:.4f}",
              f"VPR{i} preset_src{i} 0 pwl(0 {vdd:.4f} {PRESET_END:.6g} {vdd:.4f} {PRESET_END + EDGE:.6g} 0)",
              f"XPRB{i} preset{i} preset_src{i} vdd 0 sg13g2_buf_1",
              f"XFILTER{i} vctrl{i} preset{i} vmid{i} 0 loop_filter",
              ""]
    return "\n".join(lines)


def run_stop(cycles, edge):
    """End of a run that takes in the reference edge after the given number of cycles"""
    if not 0 <= edge < T_REF:
        raise measure.MeasureError(f"reference edge {edge * 1e9:.3f} ns is not within a cycle")
    if cycles < COUNTED + 1:
        raise measure.MeasureError(f"{cycles} cycles hold no {COUNTED} counted ones after the first edge")
    return cycles * T_REF + edge + END_AFTER_EDGE


def deck(setting, copies, stop, name, step):
    header, netlist, vdd = setting
    vectors = []
    for index, _ in enumerate(copies):
        vectors += [f"v(ref{index})", f"v(pulse{index})", f"v(sample_p{index})", f"v(sample_n{index})",
                    f"i(VMETER{index})", f"i(VPUMP{index})", f"v(vctrl{index})"]
    lines = [f"pump tracking bench, {name}", header.rstrip(),
             f".include {corners.STDCELL}"] + [f".include {path}" for path in netlist]
    lines += ["", OPTIONS, TOLERANCE, "VDD vdd 0 {vdd}", ""]
    lines += [copy_netlist(index, vdd, **options) for index, options in enumerate(copies)]
    lines += [".control", "save " + " ".join(vectors),
              f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
              "rusage time tranpoints",
              f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


COPY_VECTORS = ["ref", "pulse", "sample_p", "sample_n", "charge", "supply", "vctrl"]
OPTIONS = ".option method=trap rshunt=1e12"
# The plain operating point failed at fast with some tank phases, so one is
# found alone under a transient ramp (optran) and then under gmin stepping and
# a tighter reltol in turn, and the deck runs from it.
FALLBACKS = (".option method=trap rshunt=1e12\n.options optran 1 1 1 10p 2n 0",
             ".option method=trap rshunt=1e12 gmin=1e-11",
             ".option method=trap rshunt=1e12 reltol=1e-4")


def run_deck(text, folder, name):
    return ngspice.run_settled(text, folder, name, OPTIONS, FALLBACKS)[0]


def simulate(setting, copies, stop, folder, name, step=None):
    """Run each copy in a deck of its own, PARALLEL decks at a time; return the waveforms and the CPU seconds.

    Decks of two or three copies found no operating point at fast, and with
    the sampler's coupled switch inputs at typical too, where one copy alone
    converged.
    """
    step = TANK_STEP if step is None else step
    print(f"{name}: {len(copies)} copies, {stop * 1e9:.1f} ns", flush=True)

    def one(index, options):
        deck_name = f"{name}_{index}"
        log = run_deck(deck(setting, [options], stop, deck_name, step), folder, deck_name)
        data = measure.read_wrdata(os.path.join(folder, deck_name + ".txt"), [f"{v}0" for v in COPY_VECTORS])
        seconds = ngspice.analysis_seconds(log)
        if seconds is None:
            raise measure.MeasureError(f"{deck_name}: ngspice printed no analysis time")
        wave = {vector: data[f"{vector}0"] for vector in COPY_VECTORS}
        wave["time"] = data["time"]
        return wave, seconds

    with ThreadPoolExecutor(min(PARALLEL, len(copies))) as pool:
        done = [job.result() for job in [pool.submit(one, index, options) for index, options in enumerate(copies)]]
    return [wave for wave, _ in done], sum(seconds for _, seconds in done)


def held_levels(setting, copies, vdd, folder, name):
    """Reference edge within the cycle and each copy's held difference 0.8 ns after it, second cycle"""
    waves, seconds = simulate(setting, copies, TIMING_STOP, folder, name)
    edges = measure.crossings(waves[0]["time"], waves[0]["ref"], vdd / 2, rising=True)
    edges = edges[edges + PROBE_AFTER_EDGE < waves[0]["time"][-1]]
    if edges.size < 1 or edges[-1] < T_REF:
        raise measure.MeasureError(f"{name}: no reference edge in the second cycle")
    probe = edges[-1] + PROBE_AFTER_EDGE
    levels = [float(np.interp(probe, wave["time"], wave["sample_p"] - wave["sample_n"])) for wave in waves]
    return float(edges[-1] % T_REF), levels, seconds


def reference_edges(wave, vdd):
    edges = measure.crossings(wave["time"], wave["ref"], vdd / 2, rising=True)
    if edges.size < COUNTED + 1:
        raise measure.MeasureError(f"only {edges.size} reference edges")
    return edges


def pump_figures(wave, vdd, edges):
    """Charges of the counted cycles, held values and pulse windows within them"""
    last = edges[-(COUNTED + 1):]
    charges = cycle_charges(wave["time"], wave["charge"], last)
    power = -measure.mean_power(wave["time"], np.full_like(wave["time"], vdd), wave["supply"], last[0], last[-1])
    result = {"charges": charges, "power": power}
    if np.max(wave["pulse"]) < vdd / 2:
        return result
    pulses = pulse_windows(wave["time"], wave["pulse"], vdd / 2)
    pulses = pulses[(pulses[:, 0] > last[0]) & (pulses[:, 1] < last[-1])]
    if pulses.shape[0]:
        if pulses.shape[0] != COUNTED:
            raise measure.MeasureError(f"{pulses.shape[0]} pulses in {COUNTED} reference cycles")
        middle = pulses.mean(axis=1)
        held = np.interp(middle, wave["time"], wave["sample_p"] - wave["sample_n"])
        common = np.interp(middle, wave["time"], 0.5 * (wave["sample_p"] + wave["sample_n"]))
        result.update(width=float(np.mean(pulses[:, 1] - pulses[:, 0])),
                      delay=float(np.mean(pulses[:, 0] - last[:-1])),
                      held=float(np.mean(held)), held_spread=float(np.ptp(held)),
                      common=float(np.mean(common)))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ_1p20V_27C", choices=sorted(corners.CORNERS))
    parser.add_argument("--folder", help="run folder (default runs/pump_tracking/CORNER)")
    parser.add_argument("--vctrl", type=float, help="filter preset level (default vdd/2)")
    parser.add_argument("--div800", type=float, default=DIV800_AFTER_EDGE * 1e9,
                        help="div800 rising edge after the reference edge, ns")
    parser.add_argument("--pump", help="trial ss_pump netlist in place of ip/ss_pump.spice")
    parser.add_argument("--fine", action="store_true", help="every deck at T_TANK/100, the reference for the steps")
    args = parser.parse_args()
    if args.fine:
        global TANK_STEP, HELD_STEP
        TANK_STEP = HELD_STEP = T_TANK / 100

    ngspice.background_priority()
    signoff = signoff_setting()
    if signoff:
        corner, header, netlist, vdd, folder = signoff
    else:
        corner = args.corner
        header = corners.header(corner)
        netlist = [os.path.join(ROOT, "ip", cell + ".spice") for cell in CELLS]
        if args.pump:
            netlist[CELLS.index("ss_pump")] = os.path.abspath(args.pump)
        vdd = corners.CORNERS[corner][1]
        folder = os.path.abspath(args.folder or os.path.join(ROOT, "runs", "pump_tracking", corner))
    os.makedirs(folder, exist_ok=True)
    setting = (header, netlist, vdd)
    vctrl = args.vctrl if args.vctrl is not None else vdd / 2
    print(f"corner {corner}, vdd {vdd:.3f} V, vctrl preset {vctrl:.3f} V", flush=True)

    try:
        # find the sampling instant from two tank phases a quarter period apart
        quadrature = [dict(tank_zero=t, enable=False, vctrl=vctrl) for t in (0.0, T_TANK / 4)]
        edge, levels, cpu = held_levels(setting, quadrature, vdd, folder, "timing")
        sampling = sampling_instant(levels[0], levels[1], edge)

        # refine it on a line through 5 ps either side, because the held value is not a pure sine of the phase
        for attempt in range(3):
            near = [dict(tank_zero=sampling + t, enable=False, vctrl=vctrl) for t in (-OFFSET, OFFSET)]
            edge, near_levels, seconds = held_levels(setting, near, vdd, folder, f"timing_near{attempt}")
            cpu += seconds
            if near_levels[0] == near_levels[1]:
                raise measure.MeasureError("the held difference does not follow the tank phase")
            sampling += OFFSET * (near_levels[0] + near_levels[1]) / (near_levels[0] - near_levels[1])
            if near_levels[0] * near_levels[1] < 0:
                break
        else:
            raise measure.MeasureError(f"no zero of the held difference bracketed after {attempt + 1} tries")
        print(f"reference edge {edge * 1e9:.4f} ns into each cycle, held zero {(sampling - edge) * 1e12:+.2f} ps "
              f"from it ({near_levels[0] * 1e3:+.1f} and {near_levels[1] * 1e3:+.1f} mV 5 ps either side of "
              f"the previous estimate)", flush=True)

        # track with pulses off, then with the tank 5 ps either side
        div_start = edge + args.div800 * 1e-9
        tracked = [dict(tank_zero=sampling, enable=False, div_start=div_start, vctrl=vctrl),
                   dict(tank_zero=sampling + OFFSET, div_start=div_start, vctrl=vctrl),
                   dict(tank_zero=sampling - OFFSET, div_start=div_start, vctrl=vctrl)]
        waves, seconds = simulate(setting, tracked, run_stop(CYCLES, edge), folder, "tracking")
        cpu += seconds
        idle, plus, minus = (pump_figures(wave, vdd, reference_edges(wave, vdd)) for wave in waves)
        if "held" not in plus or "held" not in minus:
            raise measure.MeasureError("no pulse in the counted cycles of the tracking run")
        if "held" in idle:
            raise measure.MeasureError("pulses with ss_en low")
        tracking_charge = steady_magnitude(idle["charges"], COUNTED)
        width = 0.5 * (plus["width"] + minus["width"])
        tracked_gm = transconductance(np.mean(plus["charges"]), np.mean(minus["charges"]),
                                      plus["held"], minus["held"], width)

        # the same pump on held DC inputs, at one common mode and at each copy's own
        common = 0.5 * (plus["common"] + minus["common"])
        levels = [(common + plus["held"] / 2, common - plus["held"] / 2),
                  (common + minus["held"] / 2, common - minus["held"] / 2),
                  (common, common)]
        levels += [(wave["common"] + wave["held"] / 2, wave["common"] - wave["held"] / 2) for wave in (plus, minus)]
        held = [dict(inputs=level, div_start=div_start, vctrl=vctrl) for level in levels]
        waves, seconds = simulate(setting, held, run_stop(HELD_CYCLES, edge), folder, "held", HELD_STEP)
        cpu += seconds
        dc_plus, dc_minus, dc_zero, own_plus, own_minus = (pump_figures(wave, vdd, reference_edges(wave, vdd))
                                                           for wave in waves)
        dc_width = 0.5 * (dc_plus["width"] + dc_minus["width"])
        dc_gm = transconductance(np.mean(dc_plus["charges"]), np.mean(dc_minus["charges"]),
                                 plus["held"], minus["held"], dc_width)
        own_gm = transconductance(np.mean(own_plus["charges"]), np.mean(own_minus["charges"]),
                                  plus["held"], minus["held"], dc_width)
        offset_current = np.mean(dc_zero["charges"]) / dc_zero["width"]
    except (ngspice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"pump_tracking bench failed: {error}")

    for label, figures in (("tracking, pulses off", idle), ("tracking, +5 ps", plus), ("tracking, -5 ps", minus),
                           ("held, +5 ps level", dc_plus), ("held, -5 ps level", dc_minus),
                           ("held, zero", dc_zero), ("held, +5 ps levels", own_plus),
                           ("held, -5 ps levels", own_minus)):
        text = " ".join(f"{q * 1e15:+.3f}" for q in figures["charges"])
        extra = ""
        if "width" in figures:
            extra = (f", pulse {figures['delay'] * 1e9:.3f} ns after ref for {figures['width'] * 1e9:.4f} ns, "
                     f"held {figures['held'] * 1e3:+.2f} mV (spread {figures['held_spread'] * 1e3:.2f}) "
                     f"at {figures['common']:.3f} V")
        print(f"{label}: charge a cycle {text} fC{extra}, pump {figures['power'] * 1e6:.1f} uW")
    print(f"tracking_charge_fc = {tracking_charge * 1e15:.4f}")
    print(f"tracked_gm_ua_per_v = {tracked_gm * 1e6:.3f}")
    print(f"dc_gm_ua_per_v = {dc_gm * 1e6:.3f}")
    print(f"gm_ratio = {tracked_gm / dc_gm:.4f}")
    print(f"own_common_gm_ua_per_v = {own_gm * 1e6:.3f}")
    print(f"held_common_v = {common:.4f}")
    print(f"offset_na = {offset_current * 1e9:.2f}")
    print(f"offset_mv = {offset_current / dc_gm * 1e3:.3f}")
    print(f"pulse_delay_ns = {plus['delay'] * 1e9:.4f}")
    print(f"pulse_width_ns = {width * 1e9:.4f}")
    print(f"power_uw = {idle['power'] * 1e6:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    ngspice.print_cpu()


if __name__ == "__main__":
    main()
