#!/usr/bin/env python3

import argparse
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

BITS = 5
BANDS = [0] + [1 << k for k in range(BITS)]  # every bit off, then each bit alone
READ_FROM_S = 6e-9  # each point read over 8 periods from here (oscillator notes: a 1.5 ns read is 0.02-0.03% low)
GUESS_SHARE = 0.97  # the step and stop from this share of the point's estimated frequency
STOP_PERIODS = 14  # periods of the guess after the read's start: 9 real ones with the estimate 1.3 times slow
CELLS = oscillator.CELLS


def tool():
    path = Path(os.environ.get("PLL_BIN", ROOT / "build" / "cmake" / "bin")) / "measure"
    if not path.is_file():
        raise SystemExit(f"bank: {path} not found (build the C++ tools first)")
    return path


def main():
    parser = argparse.ArgumentParser(description="bank bit steps; figures as `name = number` on stdout")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--read-from", type=float, default=READ_FROM_S * 1e9,
                        help="each point's read start in ns (a check of the read; the bench reads from 6 ns)")
    parser.add_argument("--out", help="run folder (default build/runs/bank/CORNER_TEMP)")
    args = parser.parse_args()
    start = time.time()

    signoff = spicerun.corner_from_env()
    if signoff:
        corner, temp, vdd = signoff
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        if not header_path.read_text().strip() or not netlist_path.read_text().strip():
            raise SystemExit("bank: empty header or netlist")
    else:
        entry = spicerun.corners()[args.corner]
        corner = args.corner
        temp = entry["temp"] if args.temp is None else args.temp
        vdd = entry["vdd"]
        folder = Path(args.out) if args.out else ROOT / "build" / "runs" / "bank" / f"{corner}_{temp:g}"
        folder.mkdir(parents=True, exist_ok=True)
        header_path = folder / "header.spice"
        header_path.write_text(spicerun.header(corner, temp, vdd))
        netlist_path = folder / "cells.sp"
        netlist_path.write_text(spicerun.cells_netlist(CELLS))
    folder.mkdir(parents=True, exist_ok=True)
    bench = oscillator.Staircase(folder, header_path, netlist_path, vdd, solve=True)
    bench.bank()
    mid_v = round(vdd / 2, 5)

    # band 0 and the top bit first, low guesses: they size the six points' steps
    ends = bench.settled([(0, mid_v, vdd, 2.0e9), (BANDS[-1], mid_v, vdd, 1.5e9)], "ends at VMID")

    # the six points, each on a step of the same share of its period (estimated linear in the code), so that
    # the step's own error is one share of every period and leaves the bits' shares alone (the module's 4 ps cap
    # binds the slowest bands at ss, oscillator notes)
    period = [1 / ends[0] + (1 / ends[1] - 1 / ends[0]) * band / BANDS[-1] for band in BANDS]
    guesses = [GUESS_SHARE / p for p in period]
    points = [(band, mid_v, vdd, guess) for band, guess in zip(BANDS, guesses)]
    values = bench.settled(points, "bands at VMID", stop_guesses=guesses, settle_s=args.read_from * 1e-9,
                           stop_periods=STOP_PERIODS)
    table = folder / "bank_steps.csv"
    table.write_text("band,f_ghz\n" + "".join(f"{band},{f / 1e9!r}\n" for band, f in zip(BANDS, values)))

    done = subprocess.run([str(tool()), "bank-steps", str(table)], capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"bank: measure bank-steps: {done.stderr.strip()}")
    figures = spicerun.figures(done.stdout)
    if "bit_err_pct" not in figures:
        raise SystemExit("bank: measure bank-steps printed no bit_err_pct")
    figures["run_s"] = time.time() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
