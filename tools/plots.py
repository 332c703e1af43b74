#!/usr/bin/env python3
"""Plot the tuning curves and the lock transient from the latest runs (generator of doc/plots/*.png).

Reads build/runs/vco/tt_25/vco_table.csv (python3 benches/vco.py --corner tt) and
build/runs/loop/loop_tt_25/ (python3 benches/loop.py loop --corner tt), or the folders given; each plot names its run.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"


def tuning(table, name):
    data = np.genfromtxt(table, delimiter=",", names=True)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in np.unique(data["band"]):
        rows = data[data["band"] == band]
        order = np.argsort(rows["vctrl"])
        axes.plot(rows["vctrl"][order], rows["f_ghz"][order], lw=0.8, color="C0" if band % 2 else "C1")
    for target in (3.0, 3.5, 4.0):
        axes.axhline(target, color="grey", lw=0.5, ls="--")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"tuning curves, 32 bands: schematic, {name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "tuning_tt.png")


def lock(folder, name):
    transistors = np.genfromtxt(folder / "transistor_phase.csv", delimiter=",", names=True)
    model = np.loadtxt(folder / "model_step.txt", ndmin=2)
    wave = np.loadtxt(folder / "loop.txt")
    preset = {}
    for line in (folder / "preset.spice").read_text().split("\n"):
        preset |= dict(item.split("=") for item in line.split()[1:])
    release = float(preset["thold"]) * 1e9
    first = transistors["ref_edge_s"][0]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for axes in (top, bottom):
        axes.axvspan(0, release, color="0.9")
    top.text(release / 2, 110, "HOLD on", ha="center", fontsize=8)
    top.plot(transistors["ref_edge_s"] * 1e9, transistors["fb_minus_ref_s"] * 1e12, ".-", ms=3, lw=0.8,
             label="transistors")
    top.plot((model[:, 1] - model[0, 1] + first) * 1e9, model[:, 2] * 1e12, "x", ms=3, label="model")
    top.axhline(20, color="grey", lw=0.5, ls="--")
    top.axhline(-20, color="grey", lw=0.5, ls="--")
    top.set_ylabel("FB - REF (ps)")
    top.set_ylim(-130, 130)
    top.legend(fontsize=8)
    bottom.plot(wave[::20, 0] * 1e9, wave[::20, 9] * 1e3, lw=0.6)
    bottom.set_ylabel("VCTRL (mV)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"lock transient: schematic and model, {name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "lock_tt.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    runs = ROOT / "build" / "runs"
    table = Path(sys.argv[1]) if len(sys.argv) > 1 else runs / "vco" / "tt_25" / "vco_table.csv"
    loop = Path(sys.argv[2]) if len(sys.argv) > 2 else runs / "loop" / "loop_tt_25"
    tuning(table, "oscillator bench at tt 25 C")
    lock(loop, "loop bench at tt 25 C, N = 14")
    return 0


if __name__ == "__main__":
    sys.exit(main())
