#!/usr/bin/env python3
"""Oscillator bench: band table, coverage, overlap, Kvco, its spread and ratio, reach, pushing and supply-drift margin.

Under signoff the corner, header and cell netlist come from the SIGNOFF_* environment;
outside it, `python3 benches/vco.py --corner tt --temp 125` builds them itself.
Prints only `name = number` lines.
"""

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

BANDS = 32
TARGETS = (3.0, 3.5, 4.0)
EDGE = 0.20
PUSH_DV = 0.01  # inside the supply range at every corner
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
            out.write(f"{band},{v:.4f},{table[(band, v)]!r}\n")


def search_band(table_path, vctrl, target):
    return int(run_measure("search-band", table_path, "--vctrl", repr(vctrl), "--target", repr(target))["band"])


# simulation: the shared oscillator deck (settled frequencies)

class Bench:
    def __init__(self, folder, header_path, netlist_path, vdd):
        self.folder, self.header_path, self.netlist_path = folder, header_path, netlist_path
        self.runs = 0
        self.power = {}
        self.bank_v = oscillator.bank_levels(folder, header_path, netlist_path, vdd, figures=self.power)

    def measure(self, points):
        """Frequencies in GHz at (band, vctrl, vdd, guess_ghz) points; the guess must not exceed the frequency."""
        if not points:
            return []
        self.runs += 1
        begun = time.time()
        print(f"[{time.strftime('%H:%M:%S')}] vco: run {self.runs}, {len(points)} points", file=sys.stderr,
              flush=True)
        values = oscillator.measure_points(self.folder, self.header_path, self.netlist_path,
                                           [(band, vctrl, vdd) for band, vctrl, vdd, _ in points],
                                           [guess * 1e9 for *_, guess in points], name=f"table{self.runs}",
                                           bank_v=self.bank_v)
        print(f"[{time.strftime('%H:%M:%S')}] vco: run {self.runs}: {time.time() - begun:.0f} s", file=sys.stderr,
              flush=True)
        return [value / 1e9 for value in values]


def drift_points(bench, folder, table_path, vdd):
    """Supply drift: runs the batches that the tool's search at each supply end asks for, until it has them all."""
    known, batch = folder / "vco_drift.csv", folder / "vco_drift_next.csv"
    known.write_text("band,vctrl,vdd,f_ghz\n")
    while run_measure("drift-next", table_path, "--vdd", repr(vdd), "--known", known, "--out", batch)["points"]:
        with open(batch) as rows:
            points = [(int(row["band"]), float(row["vctrl"]), float(row["vdd"]), float(row["guess_ghz"]))
                      for row in csv.DictReader(rows)]
        values = bench.measure(points)
        with open(known, "a") as out:
            out.writelines(f"{band},{v!r},{s!r},{f!r}\n" for (band, v, s, _), f in zip(points, values))
    return known


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--grid", type=float, default=0.025, help="control-voltage grid in the searched bands (V)")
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
    bench = Bench(folder, header_path, netlist_path, vdd)
    low_v, high_v, mid_v = EDGE, vdd - EDGE, vdd / 2

    # end bands first, slow guesses, to size the other runs
    ends = bench.measure([(0, mid_v, vdd, 2.5), (BANDS - 1, mid_v, vdd, 1.3)])
    slope = (1 / ends[1] - 1 / ends[0]) / (BANDS - 1)
    guess = [0.85 / (slope * band + 1 / ends[0]) for band in range(BANDS - 1)] + [0.85 / (1 / ends[1])]

    # every band at the window's ends and at VMID
    points = []
    for band in range(BANDS):
        points += [(band, low_v, vdd, guess[band] * 0.9), (band, mid_v, vdd, guess[band]),
                   (band, high_v, vdd, guess[band])]
    values = bench.measure(points)
    table = {(band, round(v, 4)): f for (band, v, _, _), f in zip(points, values)}
    table_path = folder / "vco_table.csv"
    write_table(table_path, table)

    # fine grid and pushing in the bands that the search picks for the three ratios
    picked = sorted({search_band(table_path, mid_v, target) for target in TARGETS})
    steps = int(round((high_v - low_v) / args.grid))
    grid = [low_v + (high_v - low_v) * k / steps for k in range(steps + 1)]
    fine = [(band, v, vdd, guess[band] * 0.9) for band in picked for v in grid if (band, round(v, 4)) not in table]
    band35 = search_band(table_path, mid_v, TARGETS[1])
    fine += [(band35, mid_v + PUSH_DV, vdd + PUSH_DV, guess[band35]),
             (band35, mid_v - PUSH_DV, vdd - PUSH_DV, guess[band35] * 0.9)]
    values = bench.measure(fine)
    for (band, v, _, _), f in zip(fine[:-2], values[:-2]):
        table[(band, round(v, 4))] = f
    write_table(table_path, table)
    push_path = folder / "vco_push.csv"
    push_path.write_text("band,vctrl,vdd,f_ghz\n" + "".join(f"{band},{v!r},{s!r},{f!r}\n" for (band, v, s, _), f
                                                           in zip(fine[-2:], values[-2:])))

    drift_path = drift_points(bench, folder, table_path, vdd)

    figures = run_measure("vco", table_path, "--vdd", repr(vdd), "--push", push_path, "--drift", drift_path)
    figures["pushing_mhz_v"] = abs(figures["kvdd_mhz_v"])
    figures["power_mw"] = bench.power["power_uw"] / 1000
    figures["run_s"] = time.time() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
