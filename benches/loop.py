#!/usr/bin/env python3
"""The loop bench: preset codes from a band search on the oscillator, then the closed loop on transistors.

Under signoff it runs once a corner (command bench `loop`) with $SIGNOFF_HEADER and $SIGNOFF_NETLIST; outside,
`python3 benches/loop.py --corner tt` builds both itself. `--behavioural pfd,cp,...` swaps blocks for the
behavioural ones in benches/behavioural (bring-up only; signoff always runs transistors).
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
FREF = 250e6
RATIO = 14
TRIM = 15
C1, C2 = 13e-12, 0.65e-12
SETTLE_CYCLES = 50
LOCK_CYCLES = 20
COUNT_CYCLES = 10
SIGN_RESOLUTION = 1e-12
PHASE_ERROR = 200e-12
LOCK_LIMIT = 20e-12
SETTLED_CYCLES = 130
START = 30e-9
PRERUN = 36e-9
WAVE_COLUMNS = "ref,fb,clkout,osc,vctrl,c1node,idd"


def run_measure(*args):
    """The measure tool's `name = number` lines as a dict; its failure stops the bench."""
    tool = Path(os.environ.get("PLL_BIN", ROOT / "build" / "cmake" / "bin")) / "measure"
    if not tool.is_file():
        raise SystemExit(f"loop: {tool} not found (build the C++ tools first)")
    done = subprocess.run([str(tool), *map(str, args)], capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"loop: measure {args[0]}: {done.stderr.strip()}")
    return spicerun.figures(done.stdout)


def netlist(behavioural):
    parts = []
    for name in spicerun.BLOCKS + ["vco"]:
        if name in behavioural:
            parts.append((HERE / "behavioural" / f"{name}.sp").read_text())
        elif name != "vco":
            parts.append((ROOT / "spice" / f"{name}.sp").read_text())
    return "\n".join(parts) + "\n"


def oscillator_deck(band, vctrl, cycles, skip, stop_ns):
    """The ring with its bias and its two loads, free running at a fixed control voltage; the period is taken
    over `cycles` rising crossings after the first `skip`."""
    bits = "\n".join(f"vb{k} b{k} 0 {{vdd*{(band >> k) & 1}}}" for k in range(5))
    return f"""* oscillator point
.include header.spice
.include cells.spice
.include {ROOT}/spice/vco.sp
.options method=trap
vdd vdd 0 {{vdd}}
{bits}
vc vctrl 0 {vctrl}
xbias vdd vbn_vco vbn_div vbn_c2c iref vmid vdd 0 bias
riref iref vdd 30k
xvco vctrl vbn_vco b0 b1 b2 b3 b4 outp outn vdd 0 vco
xdiv2 outp outn d2p d2n vbn_div vdd 0 div2
xc2c outp outn vdd co cob vbn_c2c vdd 0 c2c
cco co 0 10f
.ic v(outp)={{vdd}} v(outn)={{vdd-0.25}} v(d2p)={{vdd}} v(d2n)={{vdd-0.3}}
.tran 1p {stop_ns:.2f}n 0 1p
.control
run
let osc = v(outp) - v(outn)
meas tran t1 when osc=0 rise={skip}
meas tran t2 when osc=0 rise={skip + cycles}
echo "period = $&t2 $&t1"
echo bench_end
.endc
.end
"""


class Loop:
    def __init__(self, folder, corner, temp, vdd, behavioural):
        self.folder, self.corner, self.temp, self.vdd = folder, corner, temp, vdd
        self.behavioural = behavioural
        self.runs = 0
        self.known = {}

    def frequency(self, band, vctrl, cycles=10, settled=False):
        """Short runs serve the search; a settled run skips the first SETTLED_CYCLES, because the ring's loads
        take tens of nanoseconds to reach their operating point (0.5% slower at ss than after 6 cycles)."""
        if "vco" in self.behavioural:
            return self.fvmid + self.kvco * (vctrl - self.vdd / 2)
        if (band, vctrl, settled) in self.known:
            return self.known[band, vctrl, settled]
        self.runs += 1
        skip = SETTLED_CYCLES if settled else 6
        stop = (skip + cycles + 6) / 3.0 if settled else (cycles + 8) / 1.8
        log = spicerun.run(oscillator_deck(band, vctrl, cycles, skip, stop), self.folder, f"osc{self.runs}")
        match = re.search(r"^period = (\S+) (\S+)", log, re.M)
        if not match:
            raise spicerun.RunError(f"oscillator run {self.runs}: no period measured")
        t2, t1 = float(match[1]), float(match[2])
        self.known[band, vctrl, settled] = cycles / (t2 - t1)
        return self.known[band, vctrl, settled]

    def search(self, target):
        """The logic's search: the lowest-frequency band at or above the target at VMID (bank bits slow it)."""
        code = 0
        for bit in (16, 8, 4, 2, 1):
            if self.frequency(code | bit, self.vdd / 2) >= target:
                code |= bit
        return code

    def lock_voltage(self, band, target):
        """Control voltage for the target frequency, by secant steps from VMID."""
        v0, v1 = self.vdd / 2, self.vdd / 2 - 0.05
        f0, f1 = self.frequency(band, v0), self.frequency(band, v1)
        for _ in range(3):
            if abs(f1 - target) < 2e-4 * target or f1 == f0:
                break
            v0, f0, v1 = v1, f1, v1 + (target - f1) * (v1 - v0) / (f1 - f0)
            v1 = min(max(v1, 0.05), self.vdd - 0.05)
            f1 = self.frequency(band, v1)
        kvco = (f1 - f0) / (v1 - v0)
        settled = self.frequency(band, v1, settled=True)
        return v1 + (target - settled) / kvco, settled, kvco


def preset_file(band, vpre, tref, thold, tstop, tmax, fvmid=0.0, kvco=0.0):
    values = {"fvmid": f"{fvmid:.6e}", "kvco": f"{kvco:.6e}", "thold": f"{thold:.4e}"} | {f"band{k}": (band >> k) & 1 for k in range(5)} | {f"trim{k}": (TRIM >> k) & 1 for k in range(5)}
    values |= {"mode0": 1, "mode1": 0, "mdiv": RATIO // 2, "vpre": f"{vpre:.5f}", "tref": f"{tref:.4e}",
               "tstop": f"{tstop:.4e}", "tmax": f"{tmax:.1e}"}
    return "".join(f".param {key}={value}\n" for key, value in values.items())


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run behavioural")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES, help="REF cycles in the settling run")
    parser.add_argument("--tmax", type=float, default=2e-12, help="largest time step of the loop run")
    parser.add_argument("--out", help="run folder (default build/runs/loop/CORNER_TEMP)")
    args = parser.parse_args()
    start = time.time()
    behavioural = [name for name in args.behavioural.split(",") if name]

    if os.environ.get("SIGNOFF_CORNER"):
        corner, temp, vdd = spicerun.corner_from_env()
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        corner = args.corner
        entry = spicerun.corners()[corner]
        temp, vdd = entry["temp"] if args.temp is None else args.temp, entry["vdd"]
        folder = Path(args.out) if args.out else ROOT / "build" / "runs" / "loop" / f"{corner}_{temp:g}"
        header = spicerun.header(corner, temp)
        cells = netlist(behavioural)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)

    loop = Loop(folder, corner, temp, vdd, behavioural)
    loop.fvmid, loop.kvco = RATIO * FREF * 1.02, 1.2e9
    target = RATIO * FREF
    band = loop.search(target)
    vpre, fpre, kvco = loop.lock_voltage(band, target)

    # FB edges with HOLD on throughout; then REF placed 200 ps ahead of an FB edge after start-up,
    # and HOLD released on the falling REF edge before it
    deck = (HERE / "loop_tran.sp").read_text()
    if "vco" in behavioural:
        deck = deck.replace(".include spice/vco.sp\n", "")
    (folder / "preset.spice").write_text(preset_file(band, vpre, 1.0, 1.0, PRERUN, args.tmax, loop.fvmid, loop.kvco))
    spicerun.run(deck, folder, "prerun")
    fb_edge = run_measure("edges", folder / "loop.txt", "--columns", WAVE_COLUMNS, "--signal", "fb",
                          "--level", repr(vdd / 2), "--after", repr(START))["first_edge_s"]
    first = fb_edge - PHASE_ERROR
    tref = first - math.floor(first * FREF) / FREF
    thold = first - 0.5 / FREF
    tstop = first + (args.cycles + 0.5) / FREF
    (folder / "preset.spice").write_text(preset_file(band, vpre, tref, thold, tstop, args.tmax, loop.fvmid, loop.kvco))
    loop_start = time.time()
    spicerun.run(deck, folder, "loop")
    loop_seconds = time.time() - loop_start

    cscale = float(os.environ.get("SIGNOFF_CSCALE", spicerun.corners()[corner]["params"]["cscale"]))
    figures = run_measure("loop", folder / "loop.txt", "--columns", WAVE_COLUMNS, "--vdd", repr(vdd),
                          "--fref", repr(FREF), "--ratio", RATIO, "--c1", repr(C1 * cscale), "--c2", repr(C2 * cscale),
                          "--lock-cycles", LOCK_CYCLES, "--count-cycles", COUNT_CYCLES,
                          "--sign-resolution", repr(SIGN_RESOLUTION), "--lock-limit", repr(LOCK_LIMIT),
                          "--settle-from", repr(first - 0.5 / FREF), "--phase-out", folder / "phase_error.csv")
    print(f"band = {band}")
    print(f"settle_cycles = {figures['settle_cycles']:.0f}")
    print(f"vpre_v = {vpre:.4f}")
    print(f"kvco_ghz_v = {kvco / 1e9:.3f}")
    print(f"lock_pe_ps = {figures['lock_pe_ps']:.2f}")
    print(f"count_err = {figures['count_err']:.0f}")
    print(f"sign_err = {figures['sign_err']:.0f}")
    print(f"spur_dbc = {figures['spur_dbc']:.1f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"vctrl_lock_v = {figures['vctrl_lock_v']:.4f}")
    print(f"loop_run_s = {loop_seconds:.0f}")
    print(f"run_s = {time.time() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
