#!/usr/bin/env python3
"""Oscillator bench: band table, coverage, overlap, Kvco and its spread, reach, pushing and supply-drift margin.

Under signoff the corner, header and cell netlist come from the SIGNOFF_* environment;
outside it, `python3 benches/vco.py --corner tt --temp 125` builds them itself.
Prints only `name = number` lines.
"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spicerun  # noqa: E402

BANDS = 32
TARGETS = (3.0, 3.5, 4.0)
EDGE = 0.20
PUSH_DV = 0.05
DRIFT_VDD = (0.735, 0.665)
DRIFT_GRID = 2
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


class TableError(ValueError):
    pass


# measurement

def checked(values, name="frequencies"):
    """A 1-D float array of finite, positive values; anything else raises TableError."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"{name}: not numbers") from error
    if array.ndim != 1 or array.size == 0:
        raise TableError(f"{name}: empty or not a list")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise TableError(f"{name}: a value is missing, not finite or not positive")
    return array


def search_band(at_mid, target):
    """The band a counting search picks: the lowest-frequency band whose f(VMID) reaches the target.

    With no band reaching it the search ends on the fastest band.
    """
    at_mid = checked(at_mid, "f(VMID)")
    if not math.isfinite(target) or target <= 0:
        raise TableError("target: not a positive frequency")
    reaching = np.flatnonzero(at_mid >= target)
    if reaching.size == 0:
        return int(np.argmax(at_mid))
    return int(reaching[np.argmin(at_mid[reaching])])


def neighbour_steps(at_mid, band):
    """f(VMID) steps from a band to its faster and its slower neighbour in frequency order.

    An end band takes the step of its only neighbour for both.
    """
    at_mid = checked(at_mid, "f(VMID)")
    if at_mid.size < 2:
        raise TableError("f(VMID): a step needs two bands")
    order = list(np.argsort(at_mid, kind="stable"))
    place = order.index(band)
    up = at_mid[order[place + 1]] - at_mid[band] if place + 1 < len(order) else None
    down = at_mid[band] - at_mid[order[place - 1]] if place > 0 else None
    up = down if up is None else up
    down = up if down is None else down
    if up <= 0 or down <= 0:
        raise TableError(f"band {band}: two bands share one frequency at VMID")
    return float(up), float(down)


def overlap_min(low, high, at_mid):
    """Least overlap of adjacent bands (by f at VMID) in percent of the narrower span; negative is a gap."""
    low, high, at_mid = checked(low, "f(low edge)"), checked(high, "f(high edge)"), checked(at_mid, "f(VMID)")
    if not low.size == high.size == at_mid.size or low.size < 2:
        raise TableError("band tables differ in length or hold fewer than two bands")
    order = np.argsort(at_mid, kind="stable")
    worst = math.inf
    for slow, fast in zip(order, order[1:]):
        top_slow, bottom_fast = max(low[slow], high[slow]), min(low[fast], high[fast])
        span = min(abs(high[slow] - low[slow]), abs(high[fast] - low[fast]))
        if span == 0:
            raise TableError(f"band {slow} or {fast} does not tune")
        worst = min(worst, (top_slow - bottom_fast) / span * 100)
    return float(worst)


def kvco_curve(volts, freqs):
    """Central-difference slope in GHz/V at each inner grid point."""
    volts, freqs = np.asarray(volts, dtype=float), checked(freqs)
    if volts.size != freqs.size or volts.size < 3 or not np.all(np.isfinite(volts)):
        raise TableError("a Kvco curve needs three or more finite control voltages, one a frequency")
    if np.any(np.diff(volts) <= 0):
        raise TableError("control voltages must rise")
    return volts[1:-1], (freqs[2:] - freqs[:-2]) / (volts[2:] - volts[:-2])


def kvco_figures(volts, freqs, mid_v, step_up, step_down):
    """Kvco at VMID and its largest deviation (percent) over VMID +- one band step in volts."""
    centres, slopes = kvco_curve(volts, freqs)
    k_mid = float(np.interp(mid_v, centres, slopes))
    if k_mid <= 0:
        raise TableError(f"Kvco at VMID is {k_mid:.3g} GHz/V: not a rising curve")
    step_v = max(step_up, step_down) / k_mid
    near = (centres >= mid_v - step_v - 1e-6) & (centres <= mid_v + step_v + 1e-6)
    if not np.any(near):
        raise TableError("no grid point within one band step of VMID")
    spread = float(np.max(np.abs(slopes[near] / k_mid - 1))) * 100
    return k_mid, spread


def reach_steps(f_low, f_mid, f_high, step_up, step_down):
    """Band steps that the control window reaches from VMID, the lesser of up and down."""
    checked([f_low, f_mid, f_high, step_up, step_down], "reach inputs")
    return min((f_high - f_mid) / step_up, (f_mid - f_low) / step_down)


def pushing(f_plus, f_minus, dv):
    """Frequency change in MHz/V for VDD and VCTRL moved together by +-dv (frequencies in GHz)."""
    checked([f_plus, f_minus, dv], "pushing inputs")
    return (f_plus - f_minus) / (2 * dv) * 1000


def vctrl_for(volts, freqs, target):
    """Control voltage that gives the target on a measured curve; linear beyond its ends."""
    volts, freqs = np.asarray(volts, dtype=float), checked(freqs)
    if volts.size != freqs.size or volts.size < 2 or not np.all(np.isfinite(volts)):
        raise TableError("a tuning curve needs two or more finite points")
    if np.any(np.diff(volts) <= 0):
        raise TableError("control voltages must rise")
    if not math.isfinite(target):
        raise TableError("target: not finite")
    above = np.flatnonzero(freqs >= target)
    if above.size and above[0] > 0:
        k = above[0]
    elif above.size:
        k = 1
    else:
        k = volts.size - 1
    v0, v1, f0, f1 = volts[k - 1], volts[k], freqs[k - 1], freqs[k]
    if f1 <= f0:
        raise TableError("tuning curve does not rise where the target is")
    return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0))


def window_margin(vctrl, vdd):
    """Least distance in volts from the pump's window (EDGE ... vdd-EDGE); negative is outside."""
    return min(vctrl - EDGE, vdd - EDGE - vctrl)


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


def drift_margin(bench, table_mid, vdd):
    """Least window margin (V) after a search at one supply end and a hold at the other, over the targets."""
    picks = {}
    for search_vdd in DRIFT_VDD:
        at_mid = {}
        candidates = {min(BANDS - 1, max(0, search_band(table_mid, target) + shift))
                      for target in TARGETS for shift in (0, 1)}
        while True:
            new = sorted(candidates - set(at_mid))
            if abs(search_vdd - vdd) < 1e-6:
                at_mid.update({band: table_mid[band] for band in new})
            else:
                values = bench.measure([(band, search_vdd / 2, search_vdd, table_mid[band] * 0.85) for band in new])
                at_mid.update(zip(new, values))
            # each pick needs its slower neighbour measured, and a faster band where none reaches
            more = set()
            for target in TARGETS:
                reaching = [band for band in at_mid if at_mid[band] >= target]
                if not reaching:
                    if min(at_mid) > 0:
                        more.add(min(at_mid) - 1)
                    continue
                pick = min(reaching, key=at_mid.get)
                if pick + 1 < BANDS and pick + 1 not in at_mid:
                    more.add(pick + 1)
            if not more:
                break
            candidates |= more
        bands = sorted(at_mid)
        for target in TARGETS:
            local = search_band([at_mid[band] for band in bands], target)
            picks[(search_vdd, target)] = bands[local]

    grid_points, cases = [], []
    for (search_vdd, target), band in picks.items():
        hold_vdd = DRIFT_VDD[1] if search_vdd == DRIFT_VDD[0] else DRIFT_VDD[0]
        volts = list(np.linspace(EDGE - 0.05, hold_vdd - EDGE + 0.05, DRIFT_GRID))
        cases.append((band, hold_vdd, target, volts))
        grid_points += [(band, v, hold_vdd, table_mid[band] * (0.75 if v < hold_vdd / 2 else 0.9)) for v in volts]
    values = bench.measure(grid_points)

    # one refining point each, at the interpolated voltage
    refine, curves = [], []
    for index, (band, hold_vdd, target, volts) in enumerate(cases):
        freqs = values[index * DRIFT_GRID:(index + 1) * DRIFT_GRID]
        estimate = vctrl_for(volts, freqs, target)
        probe = float(np.clip(estimate, volts[0] + 0.005, volts[-1] - 0.005))
        refine.append((band, probe, hold_vdd, table_mid[band] * 0.8))
        curves.append((volts, freqs))
    extra = bench.measure(refine)
    margins = []
    for (band, hold_vdd, target, _), (volts, freqs), (_, probe, _, _), f_probe in zip(cases, curves, refine, extra):
        merged = sorted(zip(list(volts) + [probe], list(freqs) + [f_probe]))
        merged = [pair for k, pair in enumerate(merged) if k == 0 or pair[0] > merged[k - 1][0] + 1e-6]
        vctrl = vctrl_for([v for v, _ in merged], [f for _, f in merged], target)
        margins.append(window_margin(vctrl, hold_vdd))
    return min(margins) * 1000, picks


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
    inverse = np.interp(np.arange(BANDS), [0, BANDS - 1], [1 / ends[0], 1 / ends[1]])
    guess = 0.85 / inverse

    # every band at the window's ends and at VMID
    points = []
    for band in range(BANDS):
        points += [(band, low_v, vdd, guess[band] * 0.9), (band, mid_v, vdd, guess[band]),
                   (band, high_v, vdd, guess[band])]
    values = bench.measure(points)
    low, at_mid, high = values[0::3], values[1::3], values[2::3]
    table = {(band, round(v, 4)): f for (band, v, _, _), f in zip(points, values)}

    # fine grid and pushing in the bands that the search picks for the three ratios
    picked = sorted({search_band(at_mid, target) for target in TARGETS})
    steps = int(round((high_v - low_v) / args.grid))
    grid = [low_v + (high_v - low_v) * k / steps for k in range(steps + 1)]
    fine = [(band, v, vdd, guess[band] * 0.9) for band in picked for v in grid
            if (band, round(v, 4)) not in table and abs(v - mid_v) < 0.105]
    band35 = search_band(at_mid, TARGETS[1])
    fine += [(band35, mid_v + PUSH_DV, vdd + PUSH_DV, guess[band35]),
             (band35, mid_v - PUSH_DV, vdd - PUSH_DV, guess[band35] * 0.9)]
    values = bench.measure(fine)
    for (band, v, _, _), f in zip(fine[:-2], values[:-2]):
        table[(band, round(v, 4))] = f
    kvdd = pushing(values[-2], values[-1], PUSH_DV)

    kvco_mid, spread, reach = {}, 0.0, math.inf
    for band in picked:
        volts = sorted(v for (b, v) in table if b == band)
        freqs = [table[(band, v)] for v in volts]
        step_up, step_down = neighbour_steps(at_mid, band)
        kvco_mid[band], band_spread = kvco_figures(volts, freqs, mid_v, step_up, step_down)
        spread = max(spread, band_spread)
        reach = min(reach, reach_steps(low[band], at_mid[band], high[band], step_up, step_down))

    drift_mv, picks = drift_margin(bench, at_mid, vdd)

    with open(folder / "vco_table.csv", "w") as out:
        out.write("band,vctrl,f_ghz\n")
        for (band, v) in sorted(table):
            out.write(f"{band},{v:.4f},{table[(band, v)]:.5f}\n")

    figures = {"fmin_ghz": min(table.values()), "fmax_ghz": max(table.values()),
               "overlap_min_pct": overlap_min(low, high, at_mid), "kvco_ghz_v": kvco_mid[band35],
               "kvco_spread_pct": spread, "reach_steps": reach, "kvdd_mhz_v": kvdd,
               "band_n14": band35, "drift_margin_mv": drift_mv, "run_s": time.time() - start}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
