#!/usr/bin/env python3
# the ring's answer to the supply at the ripple's rate broken down by path (design review P5; `make supply-paths`,
# not a signoff bench): the model bench's open-loop supply deck in one band at one VCTRL, once as the model runs
# it and once with each path of oscillator.HOLDS held at its DC level, side by side; `measure supply-answer` reads
# each wave. Each case prints the ring's answer in phase and quadrature (MHz/V) and its mean frequency, and a held
# path's share is the whole answer less the answer with that path held (MHz/V).

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
sys.path.insert(0, str(HERE))
import loop  # noqa: E402
import oscillator  # noqa: E402
import spicerun  # noqa: E402

CASES = ["none", "bits", "tails", "gates", "switches", "vctrl", "loads", "chain", "bias", "all"]


def run_case(corner, osc, band, vctrl, ratio, case):
    hold = () if case == "none" else oscillator.HOLDS if case == "all" else tuple(case.split("+"))
    name, folder = f"supply_{case.replace('+', '_')}", corner.folder / f"case_{case.replace('+', '_')}"
    start = loop.SUPPLY_AT + loop.SUPPLY_LEAD
    stop = start + 1 / loop.SUPPLY_HZ + 2 / loop.FREF
    deck = oscillator.supply_deck(corner.header.resolve(), corner.netlist.resolve(), corner.vdd, band, vctrl,
                                  loop.MODES[ratio], osc.bank(), osc.solved(), loop.SUPPLY_V, loop.SUPPLY_HZ,
                                  loop.SUPPLY_AT, stop + 0.3e-9, loop.SUPPLY_STEP, wave=f"{name}.txt", hold=hold)
    begun = time.time()
    for shunt in ("rshunt=1e12", "rshunt=1e11", "rshunt=1e10"):
        try:
            loop.run_watched(corner, deck.replace("rshunt=1e12\n", shunt + "\n", 1), name, stop + 0.3e-9,
                             folder=folder)
            break
        except spicerun.RunError as error:
            if shunt == "rshunt=1e10":
                raise
            loop.note(f"{name}: {error}; again with larger shunts")
    text = loop.call([loop.tool("measure"), "supply-answer", folder / f"{name}.txt",
                      "--columns", oscillator.SUPPLY_COLUMNS, "--ripple-v", f"{loop.SUPPLY_V:g}",
                      "--ripple-hz", f"{loop.SUPPLY_HZ:g}", "--ripple-at", f"{loop.SUPPLY_AT:.4e}",
                      "--from", f"{start:.5e}", "--to", f"{stop:.5e}", "--level", f"{corner.vdd / 2:.5f}",
                      "--ratio", ratio], f"measure supply-answer {case}")
    return loop.figures_of(text, f"measure supply-answer {case}", loop.SUPPLY_FIGURES), time.time() - begun


def main():
    parser = argparse.ArgumentParser(description="the ring's answer at 20 MHz broken down by path")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--ratio", type=int, default=12, choices=sorted(loop.MODES))
    parser.add_argument("--cases", default=",".join(CASES), help="comma-separated: none, all, or paths of "
                        "oscillator.HOLDS joined by +")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--netlist", help="leaf cells to run instead of the tree's spice/*.sp (another commit's)")
    parser.add_argument("--out", help="run folder (default build/runs/supply_paths/CORNER_TEMP_bBAND)")
    args = parser.parse_args()
    cases = args.cases.split(",")
    for case in cases:
        if case not in ("none", "all") and not set(case.split("+")) <= set(oscillator.HOLDS):
            parser.error(f"unknown case {case}")
    temp = spicerun.corners()[args.corner]["temp"] if args.temp is None else args.temp
    args.out = args.out or str(loop.ROOT / "build" / "runs" / "supply_paths" / f"{args.corner}_{temp:g}_b{args.band}")
    try:
        corner = loop.Corner(args, "supply_paths")
        if args.netlist:
            corner.netlist.write_text(Path(args.netlist).read_text())
        osc = oscillator.Staircase(corner.folder / "oscillator", corner.header.resolve(), corner.netlist.resolve(),
                                   corner.vdd, solve=True)
        osc.solved()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = {case: pool.submit(run_case, corner, osc, args.band, args.vctrl, args.ratio, case)
                    for case in cases}
            found = {case: run.result() for case, run in runs.items()}
    except (loop.BenchError, spicerun.RunError, ValueError, OSError) as error:
        print(f"supply_paths.py: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"corner = {corner.name}\ntemp = {corner.temp:g}\nband = {args.band}\nvctrl = {args.vctrl:.5f}\n"
          f"ratio = {args.ratio}")
    base = found.get("none")
    for case, (figures, seconds) in found.items():
        key = case.replace("+", "_")
        i, q = figures["kp_i_hz_v"] / 1e6, figures["kp_q_hz_v"] / 1e6
        print(f"kp_i_{key}_mhz_v = {i:.2f}\nkp_q_{key}_mhz_v = {q:.2f}\n"
              f"f_mean_{key}_ghz = {figures['f_mean_hz'] / 1e9:.5f}\nkp_residual_{key}_mhz = "
              f"{figures['kp_residual_hz'] / 1e6:.3f}\nrun_{key}_s = {seconds:.0f}")
        if base and case != "none":
            di = base[0]["kp_i_hz_v"] / 1e6 - i
            dq = base[0]["kp_q_hz_v"] / 1e6 - q
            print(f"share_i_{key}_mhz_v = {di:.2f}\nshare_q_{key}_mhz_v = {dq:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
