"""Datasheet plots from bench run folders"""
import argparse
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sim"))
import measure  # noqa: E402

FIGURES = os.path.join(ROOT, "doc", "figures")


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.4")


def tuning_curves(folder, corner, run):
    """Band frequencies at both ends of the window from the vco bench's tuning.csv"""
    rows = list(csv.DictReader(open(os.path.join(folder, "tuning.csv"))))
    figure, axes = plt.subplots(figsize=(6, 4))
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((float(row["vctrl"]), float(row["frequency_ghz"])) for row in rows if int(row["band"]) == band)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3, label=str(band))
    axes.axhspan(6.304, 6.496, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator bands at the ends of the control window, {corner}")
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper left")
    footnote(figure, f"Schematic, vco bench at {corner}, {run}. Made by doc/plots.py.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(FIGURES, "tuning_curves.png"), dpi=110)


def lock_transient(folder, corner, run):
    """Held differential and C1 over the transistor run, and the settling run's step response"""
    names = ["tank_p", "tank_n", "ref", "sample_p", "sample_n", "plate", "vctrl", "supply", "out", "fb", "vdd"]
    data = measure.read_wrdata(os.path.join(folder, "transistor.txt"), names)
    step = np.loadtxt(os.path.join(folder, "step_response.txt"))
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.5))
    time = data["time"] * 1e9
    top.plot(time, (data["sample_p"] - data["sample_n"]) * 1e3, linewidth=0.6)
    top.set_ylabel("held diff. (mV)")
    top.set_title(f"Transistor run (all blocks), {corner}")
    middle.plot(time, data["plate"] * 1e3, linewidth=0.8)
    middle.set_ylabel("C1 (mV)")
    middle.set_xlabel("time (ns)")
    bottom.plot(step[:, 0] * 1e9, (step[:, 1] - step[-1, 1]) * 1e12, marker=".", linewidth=0.8)
    bottom.set_xlabel("time after the 10 ps reference step (ns)")
    bottom.set_ylabel("edge offset (ps)")
    bottom.set_title("Settling run (behavioural oscillator and dividers)")
    footnote(figure, f"Schematic, loop bench at {corner}, {run}. Made by doc/plots.py.")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(FIGURES, "lock_transient.png"), dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vco", help="vco bench run folder")
    parser.add_argument("--loop", help="loop bench run folder")
    parser.add_argument("--corner", default="typ_1p20V_27C")
    parser.add_argument("--run", required=True, help="the run that made the folders, for the caption")
    args = parser.parse_args()
    os.makedirs(FIGURES, exist_ok=True)
    if args.vco:
        tuning_curves(args.vco, args.corner, args.run)
        print("wrote doc/figures/tuning_curves.png")
    if args.loop:
        lock_transient(args.loop, args.corner, args.run)
        print("wrote doc/figures/lock_transient.png")


if __name__ == "__main__":
    main()
