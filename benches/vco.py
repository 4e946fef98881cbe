"""Oscillator band and tuning bench"""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sim"))
import corners  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

F_NOMINAL = 6.4e9
STEP = 1.0 / F_NOMINAL / 50
T_STOP = 4.0e-9
T_SETTLE = 2.0e-9
MIN_SWING = 0.2
WINDOW_MARGIN = 0.3
SAMPLER_LOAD = "15f"
BUFFER_LOAD = "25f"


def signoff_setting():
    """Corner name, header text, netlist includes, vdd and run folder under signoff"""
    if "SIGNOFF_HEADER" in os.environ:
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        netlist = [os.path.abspath(os.environ["SIGNOFF_NETLIST"])]
        vdd = float(os.environ["SIGNOFF_VDD"])
        return os.environ.get("SIGNOFF_CORNER", "signoff"), header, netlist, vdd, os.environ["SIGNOFF_DIR"]
    return None


def oscillator(index, band, vctrl):
    """One oscillator with its own coil, loads, bias and supply meter"""
    bits = " ".join("vdd" if (band >> bit) & 1 else "0" for bit in range(4))
    p, n = f"tank_p{index}", f"tank_n{index}"
    return "\n".join([
        f"* oscillator {index}, band {band}, vctrl {vctrl:.4f}",
        f"VSUPPLY{index} vdd vdd{index} 0",
        f"VCTRL{index} vctrl{index} 0 {vctrl:.6f}",
        f"IBIAS{index} vdd ibias{index} 20u",
        f"XVCO{index} {p} {n} vctrl{index} {bits} ibias{index} vdd{index} 0 vco",
        f"XCOIL{index} {p} {n} 0 coil",
        f"XSAMPLER_LOAD_P{index} {p} 0 cparasitic c={SAMPLER_LOAD}",
        f"XSAMPLER_LOAD_N{index} {n} 0 cparasitic c={SAMPLER_LOAD}",
        f"XBUFFER_LOAD_P{index} {p} 0 cparasitic c={BUFFER_LOAD}",
        f"XBUFFER_LOAD_N{index} {n} 0 cparasitic c={BUFFER_LOAD}",
        f".ic v({p})={{vdd/2+0.02}} v({n})={{vdd/2-0.02}}",
        "",
    ])


def deck(header, netlist, points, name):
    """One transient deck for a list of (band, vctrl) points"""
    lines = [f"vco bench, {len(points)} oscillators", header.rstrip()]
    lines += [f".include {path}" for path in netlist]
    lines += ["", "VDD vdd 0 {vdd}", ""]
    for index, (band, vctrl) in enumerate(points):
        lines.append(oscillator(index, band, vctrl))
    tanks = " ".join(f"v(tank_p{i}) v(tank_n{i})" for i in range(len(points)))
    supplies = " ".join(f"i(VSUPPLY{i})" for i in range(len(points)))
    lines += [
        ".option method=trap",
        ".control",
        f"save {tanks} {supplies}",
        f"tran {STEP:.6g} {T_STOP:.6g} 0 {STEP:.6g}",
        f"wrdata {name}_tank.txt {tanks}",
        f"wrdata {name}_supply.txt {supplies}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(header, netlist, points, folder, name):
    """Run one deck and measure every oscillator in it"""
    print(f"{name}: {len(points)} oscillators, step {STEP * 1e12:.4g} ps, {T_STOP * 1e9:.3g} ns", flush=True)
    ngspice.run(deck(header, netlist, points, name), folder, name)
    names = [f"{side}{i}" for i in range(len(points)) for side in ("p", "n")]
    tank = measure.read_wrdata(os.path.join(folder, f"{name}_tank.txt"), names)
    supply = measure.read_wrdata(os.path.join(folder, f"{name}_supply.txt"),
                                 [f"i{i}" for i in range(len(points))])
    time = tank["time"]
    late = time >= T_SETTLE
    results = []
    for index, (band, vctrl) in enumerate(points):
        p, n = tank[f"p{index}"], tank[f"n{index}"]
        swing = np.max(np.abs(p[late] - n[late]))
        if swing < MIN_SWING:
            raise measure.MeasureError(f"oscillator {index} (band {band}, vctrl {vctrl:.3f}) "
                                       f"did not start: {swing:.3f} V peak differential")
        frequency = measure.frequency(time, p - n, 0.0, start=T_SETTLE)
        stime = supply["time"]
        current = np.mean(supply[f"i{index}"][stime >= T_SETTLE])
        results.append({
            "band": band, "vctrl": vctrl, "frequency": frequency,
            "amplitude": 0.25 * (np.max(p[late]) - np.min(p[late]) + np.max(n[late]) - np.min(n[late])),
            "common_mode": float(np.mean(0.5 * (p[late] + n[late]))),
            "supply_current": float(current),
        })
    return results


def write_table(path, results):
    with open(path, "w") as handle:
        handle.write("band,vctrl,frequency_ghz\n")
        for row in results:
            handle.write(f"{row['band']},{row['vctrl']:.4f},{row['frequency'] / 1e9:.6f}\n")


def characterize(header, netlist, vdd, folder, ends):
    """Gain at mid window, the 6.4 GHz points, bias figures"""
    middle = vdd / 2
    delta = 0.05
    points = [(band, middle + offset) for band in (0, 8, 15) for offset in (-delta, delta)]
    points += [(band, middle) for band in range(16)]
    results = simulate(header, netlist, points, folder, "characterize")
    for band in (0, 8, 15):
        low, high = [row["frequency"] for row in results[:6] if row["band"] == band]
        print(f"kvco_band{band}_mhz_per_v = {(high - low) / (2 * delta) / 1e6:.1f}")
    for row in results[6:]:
        print(f"band {row['band']:2d} at {middle:.2f} V: {row['frequency'] / 1e9:.4f} GHz, "
              f"amplitude {row['amplitude']:.3f} V, common mode {row['common_mode']:.3f} V, "
              f"supply {row['supply_current'] * 1e3:.3f} mA")

    # solve the three-point tuning curve of each band for 6.4 GHz
    for row in results[6:]:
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
    args = parser.parse_args()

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

    # run both ends of the window for every band
    points = [(band, vctrl) for vctrl in window for band in bands]
    try:
        results = simulate(header, netlist, points, folder, "tuning")
        low = np.array([row["frequency"] for row in results if row["vctrl"] == window[0]])
        high = np.array([row["frequency"] for row in results if row["vctrl"] == window[1]])
        write_table(os.path.join(folder, "tuning.csv"), results)
        overlap = measure.band_overlap_pct(low, high) if len(bands) > 1 else float("nan")
        if args.characterize:
            characterize(header, netlist, vdd, folder, results)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"vco bench failed: {error}")

    for band, f_low, f_high in zip(bands, low, high):
        print(f"band {band:2d}: {f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz, "
              f"{(f_high - f_low) / (window[1] - window[0]) / 1e6:.0f} MHz/V")
    print(f"f_low_ghz = {np.min(low) / 1e9:.4f}")
    print(f"f_high_ghz = {np.max(high) / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"step_ps = {STEP * 1e12:.4f}")


if __name__ == "__main__":
    main()
