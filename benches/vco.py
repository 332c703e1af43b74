#!/usr/bin/env python3
"""Oscillator bench: band table, coverage, overlap, Kvco and its spread, reach, pushing and supply-drift margin.

Under signoff the corner, header and cell netlist come from the SIGNOFF_* environment;
outside it, `python3 benches/vco.py --corner tt --temp 125` builds them itself.
Prints only `name = number` lines.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spicerun  # noqa: E402

BANDS = 32
TARGETS = (3.0, 3.5, 4.0)
EDGE = 0.20
PUSH_DV = 0.05
CELLS = ["vco_cell", "bias", "div2", "c2c"]

# bias block with the pump's reference sink as a resistor, ring loaded by the divider and the converter;
# the converter drives the 10 fF of its own specification, and without it its edges stop the transient
REAL_LOADS = """Xbias vdd vbn vbn_div vbn_c2c iref vmid vdd 0 bias
Riref vdd iref 30k
xdiv2 outp outn d2p d2n vbn_div vdd 0 div2
xc2c outp outn vdd co cob vbn_c2c vdd 0 c2c
Cco co 0 {10f*cscale}
Ccob cob 0 {10f*cscale}
.ic v(xvco.p1)={vs} v(xvco.n1)={vs-0.25} v(d2p)={vs} v(d2n)={vs-0.36}
"""

# first-cut stand-in, kept for comparison runs only
STANDIN_LOADS = """ib vdd vbn {20u/rscale}
Nbias vbn vbn 0 0 nmos_lvt l=40n nfin=2
Cw_vbn vbn 0 {cwire}
Nd1 dp outp dt 0 nmos_lvt l=20n nfin=4
Nd2 dn outn dt 0 nmos_lvt l=20n nfin=4
Nc1 cp outp ct 0 nmos_lvt l=20n nfin=4
Nc2 cn outn ct 0 nmos_lvt l=20n nfin=4
Rd1 vdd dp {1k*rscale}
Rd2 vdd dn {1k*rscale}
Rc1 vdd cp {1k*rscale}
Rc2 vdd cn {1k*rscale}
Id dt 0 150u
Ic ct 0 150u
.ic v(xvco.p1)={vs} v(xvco.n1)={vs-0.25}
"""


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


# simulation

def deck(header_path, netlist_path, points, standin, fine=False):
    """One ngspice run that measures the ring's frequency at each (band, vctrl, vdd, guess) point."""
    lines = ["vco band table",
             f".include {header_path}",
             f".include {netlist_path}",
             f".include {ROOT / 'spice' / 'vco.sp'}",
             ".options method=trap",
             ".param vc=0.35 vs=0.7 b0=0 b1=0 b2=0 b3=0 b4=0",
             "vdd vdd 0 {vs}",
             "vctrl vctrl 0 {vc}"]
    lines += [f"vb{k} b{k} 0 {{b{k}*vs}}" for k in range(5)]
    lines += ["Xvco vctrl vbn b0 b1 b2 b3 b4 outp outn vdd 0 vco"]
    lines.append(STANDIN_LOADS if standin else REAL_LOADS)
    lines.append(".control")
    for index, (band, vctrl, vdd, fguess) in enumerate(points):
        period = 1.0 / (fguess * 1e9)
        stop = 5.4 * period
        step = min(2e-12, period / 150) if fine else period / 80
        lines += [f"alterparam vs={vdd:.5f}", f"alterparam vc={vctrl:.5f}"]
        lines += [f"alterparam b{k}={(band >> k) & 1}" for k in range(5)]
        lines += ["reset", f"tran {step:.3g} {stop:.4g} 0 {step:.3g}",
                  "let vdiff = v(outp)-v(outn)",
                  "let t1 = -1", "let t2 = -2",
                  "meas tran t1 when vdiff=0 rise=2",
                  "meas tran t2 when vdiff=0 rise=4",
                  "let fpt = 2e-9/(t2-t1)",
                  f"echo \"point{index} = $&fpt\"",
                  "destroy all"]
    lines += ["echo bench_end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self, folder, header_path, netlist_path, standin):
        self.folder, self.header_path, self.netlist_path = folder, header_path, netlist_path
        self.standin, self.runs = standin, 0

    def measure(self, points):
        """Frequencies in GHz at (band, vctrl, vdd, guess) points; the guess must not exceed the frequency.

        A point whose transient stops on a too-small step is run again with a step of 2 ps or less.
        """
        return self.run_points(points, fine=False)

    def run_points(self, points, fine):
        if not points:
            return []
        self.runs += 1
        name = f"table{self.runs}"
        text = deck(self.header_path, self.netlist_path, points, self.standin, fine)
        try:
            log = spicerun.run(text, self.folder, name)
        except spicerun.RunError as error:
            log = (Path(self.folder) / f"{name}.log").read_text()
            if fine or "Timestep too small" not in str(error) or not re.search(r"^bench_end\s*$", log, re.M):
                raise
        values = spicerun.figures(log)
        result = [values.get(f"point{index}") for index in range(len(points))]
        failed = [index for index, value in enumerate(result) if value is None or not 0.1 < value < 50]
        if failed and not fine:
            again = self.run_points([points[index] for index in failed], fine=True)
            for index, value in zip(failed, again):
                result[index] = value
            failed = []
        for index in failed:
            band, vctrl, vdd, _ = points[index]
            raise spicerun.RunError(f"{self.folder}/{name}.log: no oscillation measured at band {band}, "
                                    f"vctrl {vctrl:.3f} V, vdd {vdd:.3f} V")
        return result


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
    parser.add_argument("--standin", action="store_true",
                        help="the first cut's stand-in bias and loads instead of bias, div2 and c2c")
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
    bench = Bench(folder, header_path, netlist_path, args.standin)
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
    fine = [(band, v, vdd, guess[band] * 0.9) for band in picked for v in grid
            if (band, round(v, 4)) not in table and abs(v - mid_v) < 0.105]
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
    figures["run_s"] = time.time() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
