#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import noise_plot  # noqa: E402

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


def run_of(folder):
    root = Path(folder).resolve()
    while root != root.parent and not (root / ".git").exists():
        root = root.parent
    found = subprocess.run(["git", "-C", str(root), "log", "-1", "--format=%h"], capture_output=True, text=True)
    if found.returncode != 0 or not found.stdout.strip():
        raise SystemExit(f"plots: {folder}: no commit found for the run")
    dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    return ("uncommitted tree of commit " if dirty.stdout.strip() else "commit ") + found.stdout.strip()


def params_of(path):
    scalars, osc = {}, []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "osc":
            osc.append((int(words[1]), float(words[2]), float(words[3])))
        elif len(words) == 2:
            scalars[words[0]] = words[1]
    if not osc or "vdd_v" not in scalars:
        raise SystemExit(f"plots: {path}: no 'osc' rows or no 'vdd_v'")
    return scalars, np.array(osc)


def tuning_corners(spec, run):
    figure, axes = plt.subplots(2, 3, figsize=(9, 5.5), dpi=100, sharex=True, sharey=True)
    for column, corner in enumerate(CORNERS):
        for row, temp in enumerate(TEMPS):
            scalars, osc = params_of(spec / "model" / f"{corner}_temp_{temp}" / "model.params")
            vdd = float(scalars["vdd_v"])
            panel = axes[row, column]
            panel.axvspan(0, 0.20, color="0.92")
            panel.axvspan(vdd - 0.20, vdd, color="0.92")
            for band in np.unique(osc[:, 0]):
                rows = osc[osc[:, 0] == band]
                rows = rows[np.argsort(rows[:, 1])]
                color = "0.6" if len(rows) == 1 else "C0" if band % 2 else "C1"
                panel.plot(rows[:, 1], rows[:, 2] / 1e9, ".-", ms=2, lw=0.7, color=color)
            for target in (3.0, 3.5, 4.0):
                panel.axhline(target, color="grey", lw=0.5, ls="--")
            panel.set_title(f"{corner} {temp} C, {vdd:g} V", fontsize=8)
            panel.set_xlim(0.1, vdd - 0.1)
            panel.tick_params(labelsize=7)
        axes[1, column].set_xlabel("VCTRL (V)", fontsize=8)
    for row in range(2):
        axes[row, 0].set_ylabel("frequency (GHz)", fontsize=8)
    figure.suptitle(f"tuning curves by band as the model bench measured them (schematic), CI run of {run}\n"
                    "shaded: outside the pump's window; grey dots: bands read at VMID alone", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "tuning_corners.png")
    plt.close(figure)


def figures_of(log):
    figures = {}
    for line in Path(log).read_text().split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            figures[words[0]] = float(words[2])
    return figures


def noise_worst(spec, run):
    points = []
    for corner in CORNERS:
        for temp in TEMPS:
            folder = spec / "model" / f"{corner}_temp_{temp}"
            figures = figures_of(folder / "command.log")
            if "rj_ps" not in figures or "rj_ratio" not in figures:
                raise SystemExit(f"plots: {folder}/command.log: no rj_ps or rj_ratio")
            points.append((figures["rj_ps"], corner, temp, int(figures["rj_ratio"]), folder))
    rj, corner, temp, ratio, folder = max(points)
    title = (f"output phase noise by source at {corner} {temp} C, N = {ratio} (the worst point and ratio): "
             f"rj {rj:.2f} ps | estimate from the ISF and .noise of the schematic (model bench, CI run of {run})")
    if noise_plot.draw(folder / "noise_by_source.csv", OUT / "phase_noise_worst.png", title) != 0:
        raise SystemExit("plots: the phase noise plot failed")


def cold_start(traces, run):
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6.5), dpi=100, sharex=True)
    for index, (corner, temp) in enumerate((c, t) for c in CORNERS for t in TEMPS):
        path = traces / f"{corner}_temp_{temp}.csv"
        if not path.is_file():
            raise SystemExit(f"plots: {path} is missing")
        data = np.genfromtxt(path, delimiter=",", names=True)
        if data.size < 100 or not np.any(data["outen"] == 1):
            raise SystemExit(f"plots: {path}: no lock in the trace")
        time = (data["ref_edge_s"] - data["ref_edge_s"][0]) * 1e6
        lock = time[np.argmax(data["outen"] == 1)]
        style = dict(color=f"C{index}", lw=0.8, label=f"{corner} {temp} C, OUTEN at {lock:.2f} us")
        top.step(time, data["band"], where="post", **style)
        middle.plot(time, data["vctrl_v"] * 1e3, **style)
        bottom.plot(time, data["fb_minus_ref_s"] * 1e12, **style)
        for axes in (top, middle, bottom):
            axes.axvline(lock, color=f"C{index}", lw=0.5, ls=":")
    bottom.axhline(20, color="grey", lw=0.5, ls="--")
    bottom.axhline(-20, color="grey", lw=0.5, ls="--")
    top.set_ylabel("BAND", fontsize=8)
    middle.set_ylabel("VCTRL (mV)", fontsize=8)
    bottom.set_ylabel("FB - REF (ps)", fontsize=8)
    bottom.set_xlabel("time from the first REF edge after the start (us)", fontsize=8)
    middle.set_ylim(250, 450)
    bottom.set_xlim(0, 2.5)
    for axes in (top, middle, bottom):
        axes.tick_params(labelsize=7)
    top.legend(fontsize=7, ncol=2)
    top.set_title(f"cold start, N = 14, start phase 0, in the model on each point's parameters from the model bench "
                  f"(schematic)\nCI run of {run}; pllmodel start --trace", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "cold_start_corners.png")
    plt.close(figure)


def lock_corners(spec, run):
    figure, axes = plt.subplots(2, 3, figsize=(9, 5), dpi=100, sharex=True, sharey="row")
    for column, corner in enumerate(CORNERS):
        folder = spec / "loop" / corner
        top, bottom = axes[0, column], axes[1, column]
        lock_panels(folder, top, bottom)
        top.set_title(f"{corner} {TEMP_OF[corner]} C", fontsize=8)
        top.tick_params(labelsize=7)
        bottom.tick_params(labelsize=7)
        bottom.set_xlabel("time (ns)", fontsize=8)
    axes[0, 0].set_ylabel("FB - REF (ps)", fontsize=8)
    axes[1, 0].set_ylabel("VCTRL (mV)", fontsize=8)
    axes[0, 0].legend(fontsize=7)
    figure.suptitle(f"lock from preset codes with about 90 ps of phase error, N = 14: transistor loop (schematic) "
                    f"and model, CI run of {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "lock_corners.png")
    plt.close(figure)


def lock_panels(folder, top, bottom):
    for name in ("transistor_phase.csv", "model_step.txt", "loop.txt", "preset.spice"):
        if not (folder / name).is_file():
            raise SystemExit(f"plots: {folder / name} is missing")
    transistors = np.genfromtxt(folder / "transistor_phase.csv", delimiter=",", names=True)
    model = np.loadtxt(folder / "model_step.txt", ndmin=2)
    wave = np.loadtxt(folder / "loop.txt", usecols=(8, 9))
    preset = {}
    for line in (folder / "preset.spice").read_text().split("\n"):
        preset |= dict(item.split("=") for item in line.split()[1:])
    release = float(preset["thold"]) * 1e9
    first = transistors["ref_edge_s"][0]
    for axes in (top, bottom):
        axes.axvspan(0, release, color="0.9")
    top.plot(transistors["ref_edge_s"] * 1e9, transistors["fb_minus_ref_s"] * 1e12, ".-", ms=2, lw=0.7,
             label="transistors")
    top.plot((model[:, 1] - model[0, 1] + first) * 1e9, model[:, 2] * 1e12, "x", ms=2.5, label="model")
    top.axhline(20, color="grey", lw=0.5, ls="--")
    top.axhline(-20, color="grey", lw=0.5, ls="--")
    top.set_ylim(-40, 110)
    bottom.plot(wave[::20, 0] * 1e9, wave[::20, 1] * 1e3, lw=0.6)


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


def ripple(folder, figures_path, run):
    """CLKOUT's time error under 10 mV at 20 MHz on VDD: the transistor loop's (measure ripple --out) and the
    model's preset run (pllmodel ripple --trace), each less its mean, against time since the ripple's start; the
    model's first two windows moved by whole ripple periods onto the transistors' two."""
    for name in ("tie_clkout.csv", "model_ripple.csv", "preset.spice"):
        if not (folder / name).is_file():
            raise SystemExit(f"plots: {folder / name} is missing")
    figures = figures_of(figures_path)
    for name in ("clkout_fit_pp_ps", "model_sij_preset_pp_ps", "ripple_band", "ripple_trim"):
        if name not in figures:
            raise SystemExit(f"plots: {figures_path}: no {name}")
    preset = {}
    for line in (folder / "preset.spice").read_text().split("\n"):
        preset |= dict(item.split("=") for item in line.split()[1:])
    if "tripple" not in preset or "fripple" not in preset:
        raise SystemExit(f"plots: {folder}/preset.spice: no tripple or fripple")
    period = 1 / float(preset["fripple"])
    transistors = np.genfromtxt(folder / "tie_clkout.csv", delimiter=",", names=True)
    model = np.genfromtxt(folder / "model_ripple.csv", delimiter=",", names=True)
    if transistors.size < 100 or model.size < 100:
        raise SystemExit(f"plots: {folder}: a time error series with under 100 edges")
    t_tr = transistors["edge_s"] - float(preset["tripple"])
    span = t_tr[-1] - t_tr[0]
    t_model = model["t_s"] - model["ripple_start_s"]
    shift = round((t_model[0] - t_tr[0]) / period) * period
    keep = t_model - shift <= t_tr[-1] + 0.5 * (t_model[1] - t_model[0])
    t_model, error_model = t_model[keep] - shift, model["error_s"][keep]
    if t_model[-1] - t_model[0] < 0.99 * span:
        raise SystemExit(f"plots: {folder}/model_ripple.csv: shorter than the transistors' windows")
    mean = transistors["time_error_s"].mean()

    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.plot(t_tr * 1e9, (transistors["time_error_s"] - mean) * 1e12, ".", ms=1.5, color="C0",
              label=f"transistors, each edge (fit {figures['clkout_fit_pp_ps']:.2f} ps pp)")
    axes.plot(t_tr * 1e9, (transistors["fit_s"] - mean) * 1e12, lw=1.0, color="C0", alpha=0.7,
              label="transistors, the fit (20, 40, 60 MHz, offset, slope)")
    axes.plot(t_model * 1e9, (error_model - error_model.mean()) * 1e12, lw=1.0, color="C1",
              label=f"model, preset run ({figures['model_sij_preset_pp_ps']:.2f} ps pp over ten windows), "
                    f"moved by {shift * 1e9:.0f} ns")
    axes.set_xlabel("time since the ripple's start (ns)", fontsize=8)
    axes.set_ylabel("CLKOUT time error, less its mean (ps)\npositive early", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=7, loc="upper right")
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + 0.45 * (high - low))
    axes.set_title(f"CLKOUT under 10 mV at 20 MHz on VDD, N = 14, band {figures['ripple_band']:.0f}, trim "
                   f"{figures['ripple_trim']:.0f}: locked transistor loop (schematic)\nand model, make ripple at "
                   f"{folder.name.removeprefix('ripple_').replace('_', ' ')} C, {run}", fontsize=8)
    figure.tight_layout()
    corner = folder.name.removeprefix("ripple_").split("_")[0]
    figure.savefig(OUT / f"ripple_{corner}.png")
    plt.close(figure)


CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 125)
TEMP_OF = {"tt": 25, "ss": 125, "ff": -40}


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    # the datasheet's plots from a signoff run's spec folder
    if len(sys.argv) > 1 and sys.argv[1] == "corners":
        spec = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "signoff" / "pll" / "spec"
        traces = Path(sys.argv[3]) if len(sys.argv) > 3 else ROOT / "build" / "coldstart"
        run = run_of(spec)
        tuning_corners(spec, run)
        lock_corners(spec, run)
        noise_worst(spec, run)
        cold_start(traces, run)
        return 0
    # the ripple plot from one `make ripple` run folder: its figures (the bench's stdout) and the run's name
    if len(sys.argv) > 1 and sys.argv[1] == "ripple":
        if len(sys.argv) not in (3, 4, 5):
            raise SystemExit("usage: plots.py ripple RUN_FOLDER [FIGURES] [RUN]")
        folder = Path(sys.argv[2])
        figures = Path(sys.argv[3]) if len(sys.argv) > 3 else folder / "figures.txt"
        run = sys.argv[4] if len(sys.argv) > 4 else run_of(folder)
        ripple(folder, figures, run)
        return 0
    runs = ROOT / "build" / "runs"
    table = Path(sys.argv[1]) if len(sys.argv) > 1 else runs / "vco" / "tt_25" / "vco_table.csv"
    loop = Path(sys.argv[2]) if len(sys.argv) > 2 else runs / "loop" / "loop_tt_25"
    tuning(table, "oscillator bench at tt 25 C")
    lock(loop, "loop bench at tt 25 C, N = 14")
    return 0


if __name__ == "__main__":
    sys.exit(main())
