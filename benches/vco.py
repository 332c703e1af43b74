#!/usr/bin/env python3

import argparse
import csv
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402

import oscillator  # noqa: E402
from oscillator import note  # noqa: E402

BANDS = 32
TARGETS = (3.0, 3.5, 4.0)
EDGE = 0.20
AGAINST_SETTLE_S = 12e-9  # the staircase check's reference read
TABLE_HOLD_S = 1.0e-9  # the three rows of every band are not differentiated: no lead step, 1 ns holds
# a run's read windows and stop times sized from frequencies known before it, at these fractions of them (the
# time step stays the guess's): the three rows from the end bands' rows, the period linear in the band; the
# drift points from the band's table rows. The grid's rows, which are differentiated, keep the guess's windows:
# sized, they raised the alternation at every point run, to 9.03% at tt -40 C (attempt record for the bench's
# run time, attempt 2)
TABLE_WINDOW = 0.97
DRIFT_STOP = 0.98
# the pushing points' stop guesses, a fraction of the target (their lock voltage holds them within 0.21% of it),
# and the settled runs' length after the read's start in periods of the stop guess: the read needs
# MEASURE_PERIODS + 1 real periods at most
PUSH_STOP = 0.98
SETTLED_STOP_PERIODS = oscillator.MEASURE_PERIODS + 1.5
CELLS = oscillator.CELLS


# measurement: every figure comes from the measure tool

def tool():
    path = Path(os.environ.get("PLL_BIN", ROOT / "build" / "cmake" / "bin")) / "measure"
    if not path.is_file():
        raise SystemExit(f"vco: {path} not found (build the C++ tools first)")
    return path


def run_measure(*args):
    """The tool's `name = number` lines as a dict; its failure stops the bench."""
    done = subprocess.run([str(tool()), *map(str, args)], capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"vco: measure {args[0]}: {done.stderr.strip()}")
    return spicerun.figures(done.stdout)


def write_table(path, table):
    with open(path, "w") as out:
        out.write("band,vctrl,f_ghz\n")
        for (band, v) in sorted(table):
            out.write(f"{band},{v:.5f},{table[(band, v)] / 1e9!r}\n")


def write_points(path, points, values):
    with open(path, "w") as out:
        out.write("band,vctrl,vdd,f_ghz\n")
        out.writelines(f"{band},{v!r},{s!r},{f / 1e9!r}\n" for (band, v, s, _), f in zip(points, values))


def search_band(table_path, vctrl, target):
    return int(run_measure("search-band", table_path, "--vctrl", repr(vctrl), "--target", repr(target))["band"])


def interpolated(rows, v):
    """f at v on a band's rows (vctrl, f), linear between the two nearest rows, extrapolated beyond the ends."""
    k = min(max(1, sum(1 for x, _ in rows if x < v)), len(rows) - 1)
    (v0, f0), (v1, f1) = rows[k - 1], rows[k]
    return f0 + (f1 - f0) * (v - v0) / (v1 - v0)


def drift_points(bench, folder, table_path, vdd):
    """Supply drift: runs the batches that the tool's search at each supply end asks for, until it has them all.
    Each point's stop time is sized from the band's table rows at VCTRL moved by the point's supply step, VDD -
    VCTRL held (at ss -40 C that lies 0.12% below to 0.63% above the drift points' frequencies)."""
    known, batch = folder / "vco_drift.csv", folder / "vco_drift_next.csv"
    known.write_text("band,vctrl,vdd,f_ghz\n")
    while run_measure("drift-next", table_path, "--vdd", repr(vdd), "--known", known, "--out", batch)["points"]:
        with open(batch) as rows:
            points = [(int(row["band"]), float(row["vctrl"]), float(row["vdd"]), float(row["guess_ghz"]) * 1e9)
                      for row in csv.DictReader(rows)]
        stops = [DRIFT_STOP * interpolated(bench.rows(band), v - (s - vdd)) for band, v, s, _ in points]
        values = bench.settled(points, "drift points", stop_guesses=stops, stop_periods=SETTLED_STOP_PERIODS)
        with open(known, "a") as out:
            out.writelines(f"{band},{v!r},{s!r},{f / 1e9!r}\n" for (band, v, s, _), f in zip(points, values))
    return known


def main():
    parser = argparse.ArgumentParser(description="oscillator bench; figures as `name = number` on stdout")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--grid", type=float, default=0.025, help="control-voltage step in the picked bands (V)")
    parser.add_argument("--against-points", type=int, metavar="BAND",
                        help="also read five of BAND's staircase rows as separate settled points (stderr)")
    args = parser.parse_args()
    start = time.time()

    signoff = spicerun.corner_from_env()
    if signoff:
        corner, temp, vdd = signoff
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        if not header_path.read_text().strip() or not netlist_path.read_text().strip():
            raise SystemExit("vco: empty header or netlist")
    else:
        entry = spicerun.corners()[args.corner]
        corner = args.corner
        temp = entry["temp"] if args.temp is None else args.temp
        vdd = entry["vdd"] if args.vdd is None else args.vdd
        folder = ROOT / "build" / "runs" / "vco" / f"{corner}_{temp:g}"
        folder.mkdir(parents=True, exist_ok=True)
        header_path = folder / "header.spice"
        header_path.write_text(spicerun.header(corner, temp, vdd))
        netlist_path = folder / "cells.sp"
        netlist_path.write_text(spicerun.cells_netlist(CELLS))
    folder.mkdir(parents=True, exist_ok=True)
    bench = oscillator.Staircase(folder, header_path, netlist_path, vdd, solve=True)
    bench.bank()
    low_v, high_v, mid_v = round(EDGE, 5), round(vdd - EDGE, 5), round(vdd / 2, 5)

    # end bands first, slow guesses, to size the other runs: their three rows as the table reads them
    rows = [low_v, mid_v, high_v]
    bench.measure([(0, rows, 2.5e9), (BANDS - 1, rows, 1.3e9)], "end bands at 0.20 V, VMID and VDD - 0.20 V",
                  hold=TABLE_HOLD_S, lead=False)

    def between_ends(v):
        """each band's f at v from the end bands', the period linear in the band"""
        ends = bench.at(0, v), bench.at(BANDS - 1, v)
        slope = (1 / ends[1] - 1 / ends[0]) / (BANDS - 1)
        return [1 / (slope * band + 1 / ends[0]) for band in range(BANDS)]

    guess = [0.85 * f for f in between_ends(mid_v)]
    windows = list(zip(*(between_ends(v) for v in rows)))

    # every band at the window's ends and VMID, one staircase a band
    bench.measure([(band, rows, 0.9 * guess[band]) for band in range(BANDS)],
                  "every band at 0.20 V, VMID and VDD - 0.20 V", hold=TABLE_HOLD_S, lead=False,
                  windows={band: [TABLE_WINDOW * f for f in windows[band]] for band in range(BANDS)})
    table_path = folder / "vco_table.csv"
    write_table(table_path, bench.table)

    # the picked bands again on a grid of equal steps over the window, settled holds
    picks = {target: search_band(table_path, mid_v, target) for target in TARGETS}
    picked = sorted(set(picks.values()))
    grid = oscillator.equal_steps(low_v, high_v, args.grid)
    bench.measure([(band, grid, 0.9 * guess[band]) for band in picked], "grid in the picked bands")
    write_table(table_path, bench.table)

    if args.against_points is not None:
        band = args.against_points
        rows = bench.rows(band) if band in picked else []
        if not rows:
            bench.measure([(band, grid, 0.9 * guess[band])], f"grid in band {band}")
            rows = bench.rows(band)
        chosen = [rows[k * (len(rows) - 1) // 4] for k in range(5)]
        # the reference read 8 periods from AGAINST_SETTLE_S: a point read from SETTLE_S lies 0.02 to 0.03% below its
        # value at 12 to 20 ns (oscillator notes), which the staircase's rows, read after a step, do not
        early = bench.settled([(band, v, vdd, 0.9 * guess[band]) for v, _ in chosen], "against settled points")
        late = bench.settled([(band, v, vdd, 0.9 * guess[band]) for v, _ in chosen], "against late points",
                             settle_s=AGAINST_SETTLE_S)
        for (v, f_stair), f_point, f_late in zip(chosen, early, late):
            note(f"band {band} at {v:.4f} V: staircase {f_stair:.1f} Hz, settled point {f_point:.1f} Hz, "
                 f"read from {AGAINST_SETTLE_S * 1e9:g} ns {f_late:.1f} Hz")

    # pushing in each band that the logic's search may lock in for a target, at its lock voltage, VDD and VCTRL
    # moved together
    push, stops = [], []
    for target in TARGETS:
        found = run_measure("lock-bands", table_path, "--vctrl", repr(mid_v), "--target", repr(target))
        for k in range(1, int(found["bands"]) + 1):
            band = int(found[f"band_{k}"])
            if any(point[0] == band for point in push):
                continue
            curve = folder / f"vco_band{band}.csv"
            curve.write_text("vctrl,f_ghz\n" + "".join(f"{v!r},{f / 1e9!r}\n" for v, f in bench.rows(band)))
            vlock = run_measure("vctrl-for", curve, "--target", repr(target))["vctrl_v"]
            points = oscillator.push_points(band, vlock, vdd, 0.9 * guess[band])
            push += points
            stops += [PUSH_STOP * target * 1e9] * len(points)  # near the target at the lock voltage
    push_path = folder / "vco_push.csv"
    write_points(push_path, push, bench.settled(push, "pushing points", stop_guesses=stops,
                                                stop_periods=SETTLED_STOP_PERIODS))

    drift_path = drift_points(bench, folder, table_path, vdd)

    figures = run_measure("vco", table_path, "--vdd", repr(vdd), "--push", push_path, "--drift", drift_path)
    figures["power_mw"] = bench.power["power_uw"] / 1000
    figures["run_s"] = time.time() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
