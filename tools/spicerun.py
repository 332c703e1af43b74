#!/usr/bin/env python3
"""Run one ngspice deck at one corner of the specification, outside signoff.

The header matches the one that signoff writes for a command bench: the kit's
models for the corner, the temperature, vdd, and the corner's rscale, cscale
and cwire. Decks include it as `header.spice` and the blocks as `spice/NAME.sp`
(found through ngspice's sourcepath). A deck must echo `bench_end` as its last
act, so that a run that ngspice aborted is never read as a result.
"""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
BLOCKS = ["bias", "lpf", "cp", "pfd", "vco_cell", "div2", "c2c", "tspc_div"]

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


class RunError(RuntimeError):
    pass


def corners():
    data = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in data["corner"]}


def corner_from_env():
    """The corner that signoff gives a command bench, or None outside signoff."""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        return None
    return name, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])


def header(corner, temp=None, vdd=None):
    entry = corners()[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             ".option seed=1",
             f".temp {entry['temp'] if temp is None else temp}",
             f".param vdd={entry['vdd'] if vdd is None else vdd}"]
    lines += [f".param {name}={value}" for name, value in entry["params"].items()]
    return "\n".join(lines) + "\n"


def cells_netlist(blocks=BLOCKS):
    """Every leaf block, as signoff's $SIGNOFF_NETLIST holds them."""
    return "".join((ROOT / "spice" / f"{name}.sp").read_text() + "\n" for name in blocks)


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi",
            f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(text) + "\n")


def run(deck_text, folder, name="deck"):
    """Run a deck in its own folder; return the log. Raise RunError unless it ran to its end."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    bad = [match.group(0) for match in ERROR.finditer(log)]
    if bad:
        raise RunError(f"{folder}/{name}.log: {bad[0].strip()}")
    if not re.search(r"^bench_end\s*$", log, re.M):
        raise RunError(f"{folder}/{name}.log: the deck did not reach its end (no bench_end)")
    return log


def figures(log):
    return {name: float(value) for name, value in FIGURE.findall(log)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--out", help="run folder (default build/runs/DECK/CORNER_TEMP)")
    args = parser.parse_args()
    deck = Path(args.deck)
    temp = corners()[args.corner]["temp"] if args.temp is None else args.temp
    folder = Path(args.out) if args.out else ROOT / "build" / "runs" / deck.stem / f"{args.corner}_{temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(args.corner, args.temp, args.vdd))
    start = time.time()
    try:
        log = run(deck.read_text(), folder, deck.stem)
    except RunError as error:
        print(f"{deck.stem} {args.corner}: FAILED: {error}", file=sys.stderr)
        return 1
    for key, value in figures(log).items():
        print(f"{key} = {value:.6g}")
    print(f"run_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
