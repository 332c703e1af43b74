#!/usr/bin/env python3
"""Model and loop benches: the blocks measured at one corner, the loop model, then the loop on transistors.

`python3 benches/loop.py model` measures the oscillator, the pump in pulses, the detector's timing and the
dividers' delay, writes the model's parameter file and prints the model's figures (bench `model`).
`python3 benches/loop.py loop` measures only what the model's cold start for N = 14 needs, then runs the
corner's whole transistor deck from that start with a phase error and compares it with the model's step from the
same start (bench `loop`).
Under signoff the corner, header and cell netlist come from the SIGNOFF_* environment; outside it,
`--corner` and `--temp` build them. Figures go to stdout as `name = number`, progress to stderr.
"""

import argparse
import contextlib
import copy
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
sys.path.insert(0, str(HERE))
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
FREF = 250e6
RATIOS = (12, 14, 16)
MODES = {12: (0, 0), 14: (1, 0), 16: (0, 1)}
BANDS = 32
EDGE = 0.20
BEYOND = 0.05
GRID = 0.05
GRID_HOLD = 1.5e-9  # a 50 mV step reads within 0.015% of settled after 1.5 ns (oscillator notes)
FIT_ROWS = 5  # the model's local fit of Kvco: measure::local_slope's default rows
WINDOW_MARGIN = 0.9  # a span's read windows: this share of its lowest row's estimated frequency (a read needs
                     # 3 real periods of the window's 3.2, so the estimate may lie up to 18% high)
STOP_MARGIN = 0.9  # a pushing point's stop time: this share of its target (the oscillator bench's, vco.py)
RETRY_RAMP = 60e-12  # a staircase that stopped on a too-small step (at a VCTRL ramp's end, each time seen) runs
                     # again at its own step with ramps this long (the module's 50 ps), before it runs at half the step
STEP_RATIO = 14
PHASE_STEP = 100e-12
LOCK_CYCLES = 20
SETTLE_LIMIT = 5e-12
MARGIN_CYCLES = 1
MODEL_CYCLES = 200
START = 30e-9
PRERUN = 36e-9
PRERUN_SKIP = 12e-9
TMAX = 3e-12
TMAX_FALLBACK = 2e-12
RING_KICK_V = 0.14
SUPPLY_V = 10e-3  # the ripple of the supply-jitter figure: 10 mV peak at 20 MHz
SUPPLY_HZ = 20e6
SUPPLY_AT = 1e-9  # the ripple's start: the ring reads within 0.015% of settled 1.5 ns after its kick
SUPPLY_LEAD = 12.5e-9  # a quarter ripple period of lead-in before the fit's window
SUPPLY_STEP = 2e-12  # FB's crossings read 0.02 ps rms off the fit at 2 ps, 0.1 ps at 3 ps (the dividers' answer
                     # then moves 15% in one period's fit); at 50 steps a cycle (5.7 ps) ngspice stops on a too-small step
SUPPLY_JOBS = 3  # supply runs at once, one ngspice thread each
WAVE_COLUMNS = "ref,fb,clkout,osc,vctrl,c1node,idd"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def note(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


# corner, folder, header and netlist

class Corner:
    def __init__(self, args, stage):
        signoff = spicerun.corner_from_env()
        if signoff:
            self.name, self.temp, self.vdd = signoff
            self.rscale = float(os.environ["SIGNOFF_RSCALE"])
            self.cscale = float(os.environ["SIGNOFF_CSCALE"])
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            entry = spicerun.corners()[args.corner]
            self.name = args.corner
            self.temp = entry["temp"] if args.temp is None else args.temp
            self.vdd = entry["vdd"]
            self.rscale, self.cscale = entry["params"]["rscale"], entry["params"]["cscale"]
            default = ROOT / "build" / "runs" / "loop" / f"{stage}_{self.name}_{self.temp:g}"
            self.folder = (Path(args.out) if args.out else default).resolve()
            header = spicerun.header(self.name, self.temp)
            cells = spicerun.cells_netlist()
        if not header.strip() or not cells.strip():
            raise BenchError("empty header or cell netlist")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.netlist = self.folder / "cells.spice"
        self.header.write_text(header)
        self.netlist.write_text(cells)

    def environment(self, folder):
        """The environment signoff gives a command bench, for a bench run inside this one."""
        folder.mkdir(parents=True, exist_ok=True)
        return dict(os.environ, SIGNOFF_CORNER=self.name, SIGNOFF_TEMP=f"{self.temp:g}",
                    SIGNOFF_VDD=f"{self.vdd:g}", SIGNOFF_RSCALE=f"{self.rscale:g}",
                    SIGNOFF_CSCALE=f"{self.cscale:g}", SIGNOFF_DIR=str(folder),
                    SIGNOFF_HEADER=str(self.header), SIGNOFF_NETLIST=str(self.netlist))


# tools

def tool(name):
    path = Path(os.environ.get("PLL_BIN", ROOT / "build" / "cmake" / "bin")) / name
    if not (path.is_file() and os.access(path, os.X_OK)):
        raise BenchError(f"missing tool {path} (build it: cmake -S . -B build/cmake && cmake --build build/cmake)")
    return str(path)


def figures_of(text, what, required=(), rows=()):
    """`name = number` lines of a tool's output; records named in `rows` are kept as lines. Anything else fails."""
    figures, kept = {}, []
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.split()[0] in rows:
            kept.append(line.strip())
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"{what}: unparsed line: {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{what}: unparsed value: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{what}: {match[1]} is {match[2]}")
        figures[match[1]] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError(f"{what}: no {', '.join(missing)} in its output")
    return (figures, kept) if rows else figures


def call(command, what, environment=None, allowed=(0,), long=False, status=False):
    """A tool's stdout (with `status`, and its exit status); its stderr goes straight to ours, so that a long run's
    progress shows as it comes."""
    begun = time.time()
    if long:
        note(f"{what}: started")
    sys.stderr.flush()
    done = subprocess.run([str(part) for part in command], stdout=subprocess.PIPE, text=True, env=environment,
                          cwd=ROOT)
    if done.returncode not in allowed:
        raise BenchError(f"{what} failed (exit {done.returncode})")
    note(f"{what}: {time.time() - begun:.0f} s")
    return (done.stdout, done.returncode) if status else done.stdout


def spice(corner, deck, name, files=None):
    """One deck in the run folder, after writing its parameter files."""
    for file_name, text in (files or {}).items():
        (corner.folder / file_name).write_text(text)
    begun = time.time()
    log = spicerun.run(deck, corner.folder, name)
    note(f"{name}: {time.time() - begun:.0f} s")
    return log


def deck_figures(log, what, names):
    found = spicerun.figures(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{what}: no {', '.join(missing)} in its log")
    return {name: found[name] for name in names}


# oscillator: the shared module's staircases (one a band, equal settled steps) and settled points

def Oscillator(corner, slots=None):
    """The module's staircase bench in the corner's folder, its long runs reported as they go and split side by side
    (run_split); every run's operating point hinted by one solved operating point's nodes, as in the oscillator
    bench (no gmin stepping, and no point rerun with the ring held, which reads about 0.012% low and bent the
    pushing fit at tt -40 C). slots: see run_split."""
    import oscillator
    return oscillator.Staircase(corner.folder, corner.header, corner.netlist, corner.vdd, solve=True,
                                runner=lambda text, name, simulated: run_split(corner, text, name, slots=slots))


def run_split(corner, deck, name, slots=None):
    """A deck of several bands or points run in parts side by side (oscillator.run_parts), each part a watched run
    (run_watched) in its own folder. slots, a semaphore, is held by each run while it runs (the temperature move's
    share of ngspice runs)."""
    import oscillator
    held = slots if slots is not None else contextlib.nullcontext()

    def run(text, folder, simulated):
        with held:
            return run_watched(corner, text, name, simulated, folder=folder)

    return oscillator.run_parts(deck, name, corner.folder, run)


def window_grid(vdd):
    """Equal steps near GRID from BEYOND below the window to BEYOND above it, VMID the middle row."""
    import oscillator
    return oscillator.equal_steps(EDGE - BEYOND, vdd - EDGE + BEYOND, GRID)


def search_band(at_mid, target):
    """The band the logic's search ends on: the slowest band at or above the target at VMID."""
    reaching = [band for band in at_mid if at_mid[band] >= target]
    if not reaching:
        return max(at_mid, key=at_mid.get)
    return min(reaching, key=at_mid.get)


def crossing(rows, target, low, high):
    """The lowest VCTRL inside [low, high] at which the rows, linear between them, give `target`, or None (the
    model's OscTable::lock_voltage)."""
    for (va, fa), (vb, fb) in zip(rows, rows[1:]):
        if (fa - target) * (fb - target) > 0 or fa == fb:
            continue
        v = va + (target - fa) / (fb - fa) * (vb - va)
        if low <= v <= high:
            return v
    return None


def linear(rows, v):
    """The rows' frequency at `v`, linear between them and flat beyond their ends (the model's table)."""
    if v <= rows[0][0]:
        return rows[0][1]
    for (va, fa), (vb, fb) in zip(rows, rows[1:]):
        if v <= vb:
            return fa + (fb - fa) * (v - va) / (vb - va)
    return rows[-1][1]


def span(grid, mid, volts):
    """The grid rows from VMID to each voltage in `volts` and the FIT_ROWS grid rows nearest to each (the rows
    the model's local fit takes there, measure::local_slope), as one run of adjacent grid rows."""
    wanted = {grid.index(mid)}
    for v in volts:
        nearest = sorted(range(len(grid)), key=lambda k: abs(grid[k] - v))[:FIT_ROWS]
        wanted |= set(nearest) | {k for k in range(len(grid)) if min(v, mid) <= grid[k] <= max(v, mid)}
    return grid[min(wanted):max(wanted) + 1]


def measure_oscillator(corner, beside=None):
    """Every band at VMID; in every band that may hold a ratio's target inside the window, the grid rows that the
    model reads (from VMID to the lock voltage and the local fit's rows about it), one staircase a band; the
    search bands' whole grid; pushing in the band that the search picks for each ratio, at its lock voltage.
    beside(oscillator, picks), when given, runs in a thread beside the pushing points; its result is returned
    last."""
    import oscillator as module
    oscillator = Oscillator(corner)
    oscillator.bank()
    vdd, mid = corner.vdd, round(corner.vdd / 2, 5)
    low, high = round(EDGE, 5), round(vdd - EDGE, 5)
    grid = window_grid(vdd)

    # end bands first, slow guesses, to size the other runs
    oscillator.measure([(BANDS - 1, [mid], 1.0e9), (0, [mid], 1.0e9)], "end bands at VMID", 3e-12)
    slow, fast = oscillator.at(BANDS - 1, mid), oscillator.at(0, mid)
    guess = {band: 0.85 / (1 / fast + (1 / slow - 1 / fast) * band / (BANDS - 1)) for band in range(BANDS)}
    oscillator.measure([(band, [mid], guess[band]) for band in range(1, BANDS - 1)], "every band at VMID")
    at_mid = {band: oscillator.at(band, mid) for band in range(BANDS)}
    targets = [ratio * FREF for ratio in RATIOS]
    picks = {target: search_band(at_mid, target) for target in targets}

    def staircases(spans, label, sized=True):
        # one staircase a band through VMID, so that the band's rows share one history; the time step from 0.75
        # of the VMID frequency, the read windows (sized) from the lowest row's estimate
        steps = {band: 0.75 * at_mid[band] for band in spans}
        windows = {band: [max(steps[band], WINDOW_MARGIN * at_mid[band] * min(linear(shape(band), v) for v in volts))]
                   * len(volts) for band, volts in spans.items()} if sized else None
        oscillator.measure([(band, volts, steps[band]) for band, volts in sorted(spans.items())], label,
                           hold=GRID_HOLD, windows=windows, retry_ramp=RETRY_RAMP)

    # the search bands' whole grid, which gives the bands' tuning shape about VMID
    searched = set(picks.values())
    staircases({band: grid for band in searched}, "grid in the search bands", sized=False)
    shapes = {band: [(v, f / oscillator.at(band, mid)) for v, f in oscillator.rows(band)] for band in searched}

    def shape(band):
        return shapes[min(searched, key=lambda s: abs(math.log(at_mid[s] / at_mid[band])))]

    def first_span(band, near):
        # the band's lock voltage for each target it may hold, from its VMID row and the nearest search band's
        # shape; with none on the grid, the window's end on each target's side (`missing` adds what the rows
        # then show)
        estimate = [(v, at_mid[band] * r) for v, r in shape(band)]
        volts = [v for v in (crossing(estimate, target, grid[0], grid[-1]) for target in near) if v is not None]
        ends = [low if target < linear(estimate, low) else high for target in near]
        return span(grid, mid, volts or ends)

    def missing(band):
        # grid rows the band's measured rows show it needs: about a lock voltage inside the window; or toward a
        # window end beyond its rows where a target lies within 1.1 times the shape's remaining tuning
        rows, r = oscillator.rows(band), shape(band)
        measured = [v for v, _ in rows]
        volts = []
        for target in targets:
            v = crossing(rows, target, low, high)
            if v is None and measured[0] > low + 1e-9 and target < rows[0][1]:
                reach = rows[0][1] * (1 - linear(r, low) / linear(r, measured[0]))
                v = low if target >= rows[0][1] - 1.1 * reach else None
            elif v is None and measured[-1] < high - 1e-9 and target > rows[-1][1]:
                reach = rows[-1][1] * (linear(r, high) / linear(r, measured[-1]) - 1)
                v = high if target <= rows[-1][1] + 1.1 * reach else None
            if v is not None:
                volts.append(v)
        need = span(grid, mid, volts) if volts else []
        if set(need) <= set(measured):
            return None
        return [v for v in grid if min(need[0], measured[0]) <= v <= max(need[-1], measured[-1])]

    def holds(band):
        return any(crossing(oscillator.rows(band), target, low, high) is not None for target in targets)

    # candidates: every band within 1.1 times the search bands' range of a target, each on its first span; a
    # band whose rows show more rows needed runs again on them; then an unmeasured neighbour of a holder
    up = max(linear(oscillator.rows(band), high) / at_mid[band] for band in searched) - 1
    down = 1 - min(linear(oscillator.rows(band), low) / at_mid[band] for band in searched)
    near = {band: [target for target in targets
                   if target / (1 + 1.1 * up) <= at_mid[band] <= target / (1 - min(0.9, 1.1 * down))]
            for band in range(BANDS)}
    todo = {band: first_span(band, near[band]) for band in range(BANDS) if near[band] and band not in searched}
    label = "spans in the candidate bands"
    done = set(searched)
    order = sorted(range(BANDS), key=at_mid.get)
    for _ in range(8):
        if not todo:
            break
        staircases(todo, label)
        done |= set(todo)
        todo = {band: volts for band in done if (volts := missing(band))}
        label = "spans extended"
        if not todo:
            outside = {order[k] for index in (order.index(band) for band in done if holds(band))
                       for k in (index - 1, index + 1) if 0 <= k < BANDS and order[k] not in done}
            nearest = {band: [min(targets, key=lambda t: abs(math.log(t / at_mid[band])))] for band in outside}
            todo = {band: first_span(band, near[band] or nearest[band]) for band in outside}
            label = "spans in the holders' neighbours"
    if todo:
        raise BenchError("the oscillator's spans did not settle in eight runs")
    holders = sorted(band for band in done if holds(band))
    if not holders:
        raise BenchError("no band holds a ratio's target inside the control window")
    at_mid.update({band: oscillator.at(band, mid) for band in done})
    picks = {target: search_band(at_mid, target) for target in targets}
    # a search band moved by the staircases' VMID rows gets its whole grid too (the model stage's record reads
    # its rows about VMID)
    moved = {band for band in picks.values() if oscillator.rows(band)[0][0] > grid[0] or
             oscillator.rows(band)[-1][0] < grid[-1]}
    if moved:
        staircases({band: grid for band in moved}, "grid in the moved search bands")

    # pushing in each band that the logic's search may lock in for a target: settled points at +-5, +-10 mV and
    # the supply range's ends, VCTRL moved with VDD from the lock voltage
    table = corner.folder / "osc_mid.csv"
    table.write_text("band,f_ghz\n" + "".join(f"{band},{f / 1e9!r}\n" for band, f in sorted(at_mid.items())))
    points, stops = [], []
    for target in sorted(targets):
        text = call([tool("measure"), "lock-bands", table, "--target", repr(target / 1e9)], "measure lock-bands")
        found = figures_of(text, "measure lock-bands", ["bands"])
        for k in range(1, int(found["bands"]) + 1):
            band = int(found[f"band_{k}"])
            if any(point[0] == band for point in points):
                continue
            curve = corner.folder / f"osc_band{band}.csv"
            curve.write_text("vctrl,f_ghz\n" + "".join(f"{v!r},{f / 1e9!r}\n" for v, f in oscillator.rows(band)))
            text = call([tool("measure"), "vctrl-for", curve, "--target", repr(target / 1e9)], "measure vctrl-for")
            vlock = figures_of(text, "measure vctrl-for", ["vctrl_v"])["vctrl_v"]
            new = module.push_points(band, vlock, vdd, 0.75 * at_mid[band])
            points += new
            stops += [STOP_MARGIN * target] * len(new)  # near the target at the lock voltage: sizes the stop time
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=1) as pool:
        job = pool.submit(beside, oscillator, picks) if beside else None
        try:
            values = oscillator.settled(points, "pushing points", stop_guesses=stops)
        finally:
            aside = job.result() if job else None
    push = [(band, vctrl, supply, f) for (band, vctrl, supply, _), f in zip(points, values)]
    return oscillator, at_mid, picks, holders, push, aside


# pump, detector and dividers

def needs(corner, params, ratio=None):
    text = call([tool("pllmodel"), "needs", "--params", params, "--netlist", corner.netlist] +
                ([] if ratio is None else ["--ratio", ratio]), "pllmodel needs")
    trims = []
    for line in text.splitlines():
        match = re.match(r"^\s*needs_trim\s*=\s*(\d+)\s*$", line)
        if not match:
            if line.strip():
                raise BenchError(f"pllmodel needs: unparsed line: {line.strip()!r}")
            continue
        trims.append(int(match[1]))
    if not trims or any(not 0 <= trim <= 31 for trim in trims):
        raise BenchError("pllmodel needs: no trim, or a trim outside 0..31")
    return sorted(set(trims))


def pump_rows(corner, trims):
    """The pump bench's model rows at each trim, one bench a trim side by side, each in its own folder (its runs
    at one trim do not depend on another's)."""
    from concurrent.futures import ThreadPoolExecutor

    def one(trim):
        environment = corner.environment(corner.folder / f"pump_t{trim}")
        # the pump bench reads the filter's wire loads with the corner's cwire
        if "SIGNOFF_CWIRE" not in environment:
            environment["SIGNOFF_CWIRE"] = f"{spicerun.corners()[corner.name]['params']['cwire']:g}"
        return call([sys.executable, HERE / "pump.py", "--model-rows", "--trims", str(trim)],
                    f"pump bench at trim {trim}", environment, long=True)

    with ThreadPoolExecutor(max_workers=len(trims)) as pool:
        text = "".join(pool.map(one, trims))
    # each trim's zero-charge skew and offset over Icp, from measure pump-transfer, go to the record
    zeros = [f"{name}_t{trim}" for trim in trims for name in ("zero_skew_ps", "offset_ps")]
    figures, rows = figures_of(text, "pump bench", zeros, rows=("pump", "pump_dc"))
    found = {tuple(row.split()[:2]) for row in rows}
    for trim in trims:
        for record in ("pump", "pump_dc"):
            if (record, str(trim)) not in found:
                raise BenchError(f"pump bench: no {record} row for trim {trim}")
    for row in rows:
        try:
            [float(field) for field in row.split()[1:]]
        except ValueError:
            raise BenchError(f"pump bench: garbled row {row!r}") from None
    return rows, {name: figures[name] for name in zeros}


def seed_rows(corner, params):
    """The ten mismatch seeds' `pump_seed` records (benches/pump.py --seeds) at the trim of the model's cold start
    for N = 14, where the model runs its spur; a seed that fails stops the bench."""
    text = call([tool("pllmodel"), "start", "--params", params, "--netlist", corner.netlist, "--ratio", STEP_RATIO],
                "pllmodel start for the mismatch seeds")
    trim = int(figures_of(text, "pllmodel start", [f"trim_n{STEP_RATIO}"])[f"trim_n{STEP_RATIO}"])
    folder = corner.folder / "pump_seeds"
    environment = corner.environment(folder)
    if "SIGNOFF_CWIRE" not in environment:
        environment["SIGNOFF_CWIRE"] = f"{spicerun.corners()[corner.name]['params']['cwire']:g}"
    text = call([sys.executable, HERE / "pump.py", "--model-rows", "--trims", str(trim), "--seeds"],
                f"pump bench, ten mismatch seeds at trim {trim}", environment, long=True)
    _, rows = figures_of(text, "pump bench seeds", rows=("pump_seed",))
    seeds = sorted(int(row.split()[1]) for row in rows)
    if seeds != list(range(1, 11)) or any(int(row.split()[2]) != trim for row in rows):
        raise BenchError(f"pump bench seeds: seeds {seeds} at trims {sorted({row.split()[2] for row in rows})}, "
                         f"not seeds 1 to 10 at trim {trim}")
    for row in rows:
        try:
            [float(field) for field in row.split()[1:]]
        except ValueError:
            raise BenchError(f"pump bench seeds: garbled row {row!r}") from None
    return rows


def bits(name, code, width=5):
    return " ".join(f"{name}{k}={(code >> k) & 1}" for k in range(width))


def operating_point(corner, trim, vpre, band=None):
    """Node voltages of bias, detector, pump and filter with HOLD on, VCTRL at vpre; with a band, of the balanced
    ring, the ÷2 and its converter too. The deck holds the detector's and the converter's leakage-only nodes at
    mid-rail (the oscillator module's dynamic nodes), with which it converged at its first try at every point run;
    the old ladder stays as a safety net, and each use of it is a RETRY in the log and the record."""
    deck = (HERE / "loop_start.sp").read_text()
    held = set(re.findall(r"^vdyn\d+ (\S+) 0 ", deck, re.M))
    import oscillator
    if held != set(oscillator.dynamic_nodes(("xc2cdiv",), "xpfd")):
        raise BenchError("loop_start.sp: its held nodes differ from the oscillator module's dynamic nodes")
    param = lambda ring: {"start.param": f".param {bits('band', band or 0)} {bits('trim', trim)} "
                                         f"vpre={vpre:.5f} ring={ring}\n"}
    # safety net: the ring held at the hints where it fails free; then a gmin of 1e-11 S, then 1 TOhm from every
    # node; with the ring, its hints with 100 GOhm from every node (the ladder before the held nodes, failure notes)
    tries = [(0, "")] if band is None else [(1, ""), (2, "")]
    tries += [(tries[-1][0], " gmin=1e-11"), (tries[-1][0], " rshunt=1e12")]
    if band is not None:
        tries.append((1, " rshunt=1e11"))
    for attempt, (ring, option) in enumerate(tries):
        text = deck.replace(".options method=trap\n", f".options method=trap{option}\n", 1)
        try:
            spice(corner, text, "start", param(ring))
            break
        except spicerun.RunError as error:
            if attempt == len(tries) - 1:
                raise
            after = tries[attempt + 1]
            oscillator.retried(f"start: {error}; again with ring={after[0]}{after[1]}")
    nodes = op_nodes(corner.folder / "start_op.txt")
    wanted = ("xcp.vbp", "vbn_vco") + (("outp", "outn", "xvco.p1", "d2p", "d2n", "xdiv2.mq", "ck") if ring else ())
    if any(name not in nodes for name in wanted):
        raise BenchError("start: operating point lacks the pump's, the bias's or the ring's nodes")
    return nodes


def op_nodes(path):
    """Node voltages from ngspice's `print all` of an operating point, devices' internal nodes and branch currents
    left out."""
    nodes = {}
    for line in Path(path).read_text().splitlines():
        name, equal, value = line.partition("=")
        name = name.strip()
        if not equal or "#" in name or name.startswith("n.") or name.endswith("branch"):
            continue
        nodes[name] = float(value)
    return nodes


def initial_conditions(nodes, prefix, keep):
    lines = [f".ic v({prefix}{name})={value:.6g}" for name, value in nodes.items() if keep(name)]
    return "\n".join(lines) + "\n"


def pfd_timing(corner):
    log = spice(corner, (HERE / "pfd_timing.sp").read_text(), "pfd_timing")
    return deck_figures(log, "pfd_timing", ["pfd_reset_s", "perr_delay_s"])


def divider_delay(corner, band, nodes):
    mode0, mode1 = MODES[STEP_RATIO]
    # the ring starts from its .ic and the first FB edge comes 3.7 to 4.8 ns in at five points; at ss 125 C its
    # eighth rise came at 3.3 ns and FB after the old 5.6 ns stop
    files = {"div_delay.param": f".param {bits('band', band)} mode0={mode0} mode1={mode1} tstop=8n\n",
             "bias.ic": initial_conditions(nodes, "", lambda name: name.startswith("xbias."))}
    log = spice(corner, (HERE / "div_delay.sp").read_text(), "div_delay", files)
    return deck_figures(log, "div_delay", ["div_delay_s"])["div_delay_s"]


# VCTRL's device capacitance

VCTRL_CAP_POINTS = (0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65)


def filter_resistor(corner):
    """R1 of `.subckt lpf` in the cell netlist, with the corner's scale."""
    body = re.search(r"^\.subckt\s+lpf\b(.*?)^\.ends", corner.netlist.read_text(), re.M | re.S | re.I)
    match = body and re.search(r"^R1\s+\S+\s+\S+\s+\{([0-9.]+)k\*rscale\}", body[1], re.M | re.I)
    if not match:
        raise BenchError(f"{corner.netlist}: no R1 of the form {{Rk*rscale}} in .subckt lpf")
    return float(match[1]) * 1e3 * corner.rscale


def vctrl_capacitance(corner, band, start, ring, trim=15):
    """`vctrl_cap` rows for the model: benches/vctrl_cap.sp (bias, detector held, pump, filter with the preset
    gates off, the balanced ring in `band`) at 10 MHz at each of VCTRL_CAP_POINTS up to VDD - 0.15 V, less the
    filter's own R1, C1 and C2 (measure vctrl-cap). The band sets no node at the operating point; it is the N = 14
    search band. The model holds the last row above it: every lock point lies below VDD - 0.20 V.
    One run a control voltage, each started from a solved operating point: the first, nearest VMID, from `start`
    (operating_point at trim 15 and VMID: bias, detector, pump, filter) and `ring` (the oscillator module's
    operating point: the balanced ring), each later one from the run before it, 50 mV away, up and down from the
    first. The ring's operating point at -40 C is found or missed by Newton depending on the matrix's order (failure
    notes); from a neighbour's every node it converged at the first try at every point run. The old options ladder
    stays as a safety net, each use of it a RETRY."""
    import oscillator
    deck = (HERE / "vctrl_cap.sp").read_text()
    held = set(re.findall(r"^vdyn\d+ (\S+) 0 ", deck, re.M))
    if held != set(oscillator.dynamic_nodes(pfd="xpfd")):
        raise BenchError("vctrl_cap.sp: its held nodes differ from the oscillator module's dynamic nodes")
    points = [v for v in VCTRL_CAP_POINTS if v <= corner.vdd - 0.15 + 1e-9]
    first = min(points, key=lambda v: abs(v - corner.vdd / 2))
    order = [first] + [v for v in points if v > first] + [v for v in reversed(points) if v < first]
    fixed = held | {"vdd", "ref", "fb", "hold", "preset", "presetb", "vctrl"} | {f"t{k}" for k in range(5)} \
        | {f"b{k}" for k in range(5)}
    names = {"vbn": "vbn_vco"}  # the oscillator deck's name for the tails' bias
    initial = {names.get(node, node): value for node, value in ring.items()
               if node.startswith("xvco.") or node in ("outp", "outn")}
    initial |= {node: value for node, value in start.items() if not node.startswith(("xvco.", "xdiv2.", "xc2cdiv."))}
    # safety net, as before: 100 GOhm from every node found the ring where 1 TOhm and a gmin of 1e-11 S did not
    # (1e-11 S, about 2e-7 of the 10 MHz admittance, moved it by under 1e-6 where both converge)
    options = ["rshunt=1e12", "rshunt=1e11", "rshunt=1e12 gmin=1e-11", "rshunt=1e10"]
    if deck.count(".options method=trap rshunt=1e12\n") != 1:
        raise BenchError("vctrl_cap.sp: no single '.options method=trap rshunt=1e12' line")
    outputs = ("vctrl_cap_10meg.txt", "vctrl_cap_1g.txt")
    rows, solved = {output: {} for output in outputs}, {}
    for v in order:
        near = initial if v == first else solved[min(solved, key=lambda u: abs(u - v))]
        hints = ".nodeset " + " ".join(f"v({node})={value:.8g}" for node, value in sorted(near.items())
                                       if node not in fixed) + "\n"
        for attempt, option in enumerate(options):
            for output in outputs + ("vctrl_cap_op.txt",):
                (corner.folder / output).unlink(missing_ok=True)
            text = deck.replace("rshunt=1e12\n", option + "\n", 1)
            name = f"vctrl_cap_{v:.2f}" + (f"_{attempt}" if attempt else "")
            try:
                spice(corner, text, name, {"vctrl_cap.param": f".param {bits('band', band)} {bits('trim', trim)} "
                                                              f"vc={v:.2f}\n", "vctrl_cap.start": hints})
                break
            except spicerun.RunError as error:
                if attempt == len(options) - 1:
                    raise
                oscillator.retried(f"vctrl_cap at {v:.2f} V: {error}; again with {options[attempt + 1]}")
        solved[v] = op_nodes(corner.folder / "vctrl_cap_op.txt")
        for output in outputs:
            found = (corner.folder / output).read_text().splitlines()
            if len(found) != 1:
                raise BenchError(f"vctrl_cap at {v:.2f} V: {len(found)} rows in {output}, one expected")
            rows[output][v] = found[0]
    for output in outputs:
        (corner.folder / output).write_text("".join(rows[output][v] + "\n" for v in points))
    c1, c2 = filter_capacitors(corner)
    text = call([tool("measure"), "vctrl-cap", corner.folder / "vctrl_cap_10meg.txt",
                 "--vctrl", ",".join(f"{v:.2f}" for v in points), "--r1", f"{filter_resistor(corner):.6e}",
                 "--c1", f"{c1:.6e}", "--c2", f"{c2:.6e}"], "measure vctrl-cap")
    _, rows = figures_of(text, "measure vctrl-cap", rows=("vctrl_cap",))
    if len(rows) != len(points):
        raise BenchError(f"measure vctrl-cap: {len(rows)} rows for {len(points)} control voltages")
    note("VCTRL's device capacitance (fF): " + " ".join(f"{float(row.split()[2]) * 1e15:.1f}" for row in rows))
    return rows


# the supply's path at the ripple's rate

SUPPLY_FIGURES = ["ring_edges", "kp_i_hz_v", "kp_q_hz_v", "kp_residual_hz", "f_mean_hz", "div_pairs", "div_i_s_v",
                  "div_q_s_v", "div_residual_s", "div_mean_s", "out_pairs", "out_i_s_v", "out_q_s_v",
                  "out_residual_s", "out_mean_s", "vdd_i_v", "vdd_q_v"]


def supply_answers(corner, oscillator, wanted):
    """For each band of `wanted` (band: (vctrl, ratio)) one open-loop run of the oscillator module's supply deck
    (ring, bias block, dividers and output converter on VDD; VCTRL held VDD - vctrl below VDD; the TSPC divider at
    the ratio's mode) with SUPPLY_V at SUPPLY_HZ from SUPPLY_AT: a quarter period of lead-in, then one period and
    two FB periods fitted (FB's 14 or 15 rising edges there span a whole period, as the fit needs), at a largest
    step of SUPPLY_STEP. The bands run side by side, each in its own folder, at most SUPPLY_JOBS at once.
    `measure supply-answer` gives the ring's frequency answer and the dividers' and converter's delay answers in
    phase and quadrature; each band's figures go into corner.supply and the record."""
    import oscillator as module
    from concurrent.futures import ThreadPoolExecutor
    start = SUPPLY_AT + SUPPLY_LEAD
    stop = start + 1 / SUPPLY_HZ + 2 / FREF

    # every band's run starts from one solved operating point of the deck (the first band's, two time steps): the
    # decks' leakage-only nodes held (the oscillator module's dynamic nodes), it converged at its first try at every
    # point run, and each band's run from its every node at once (no gmin stepping). Free, those nodes stopped the
    # operating point at tt, ss and ff -40 C with 1 TOhm shunts, and 100 GOhm or 10 GOhm shunts moved the bias
    # block's 16 MOhm node by 0.2 to 2 mV
    first = min(wanted)
    vctrl, ratio = wanted[first]
    begun = time.time()
    text = module.supply_deck(corner.header, corner.netlist, corner.vdd, first, vctrl, MODES[ratio], oscillator.bank(),
                              oscillator.solved(), SUPPLY_V, SUPPLY_HZ, SUPPLY_AT, stop + 0.3e-9, SUPPLY_STEP,
                              op_only=True)
    try:
        solved = module.initial_solution(spicerun.run(text, corner.folder, "supply_op"))
        note(f"supply_op: operating point of band {first}, {len(solved)} nodes, {time.time() - begun:.0f} s")
    except spicerun.RunError as error:
        # safety net: each band's run finds its own operating point
        solved = None
        module.retried(f"supply_op: {error}; each band's run from its own operating point")

    def one(band, vctrl, ratio):
        name, folder = f"supply_b{band}", corner.folder / f"supply_b{band}"
        deck = module.supply_deck(corner.header, corner.netlist, corner.vdd, band, vctrl, MODES[ratio],
                                  oscillator.bank(), oscillator.solved(), SUPPLY_V, SUPPLY_HZ, SUPPLY_AT,
                                  stop + 0.3e-9, SUPPLY_STEP, wave=f"{name}.txt", start=solved)
        # safety net, as before: 100 GOhm, then 10 GOhm from every node
        shunts = ["rshunt=1e12", "rshunt=1e11", "rshunt=1e10"]
        if deck.count(".options method=trap rshunt=1e12\n") != 1:
            raise BenchError("supply deck: no single '.options method=trap rshunt=1e12' line to retry from")
        for attempt, shunt in enumerate(shunts):
            begun, usage = time.time(), {}
            try:
                log = run_watched(corner, deck.replace("rshunt=1e12\n", shunt + "\n", 1), name, stop + 0.3e-9,
                                  folder=folder, usage=usage)
                break
            except spicerun.RunError as error:
                if attempt == len(shunts) - 1:
                    raise
                module.retried(f"{name}: {error}; again with {shunts[attempt + 1]}")
        seconds = time.time() - begun
        # ngspice's own account (rusage all) beside the kernel's
        times = {}
        for key, pattern in (("total", r"^Total analysis time \(seconds\) = (\S+)"),
                             ("tran", r"^Transient analysis time = (\S+)")):
            match = re.search(pattern, log, re.M)
            if not match:
                raise BenchError(f"{folder}/{name}.log: no analysis time (rusage)")
            times[key] = float(match[1])
        cpu = {"kernel": usage["cpu_s"], **times}
        text = call([tool("measure"), "supply-answer", folder / f"{name}.txt",
                     "--columns", module.SUPPLY_COLUMNS, "--ripple-v", f"{SUPPLY_V:g}",
                     "--ripple-hz", f"{SUPPLY_HZ:g}", "--ripple-at", f"{SUPPLY_AT:.4e}", "--from", f"{start:.5e}",
                     "--to", f"{stop:.5e}", "--level", f"{corner.vdd / 2:.5f}", "--ratio", ratio],
                    f"measure supply-answer band {band}")
        return figures_of(text, f"measure supply-answer band {band}", SUPPLY_FIGURES), seconds, cpu

    with ThreadPoolExecutor(max_workers=min(SUPPLY_JOBS, len(wanted))) as pool:
        runs = {band: pool.submit(one, band, vctrl, ratio) for band, (vctrl, ratio) in sorted(wanted.items())}
        done = {band: run.result() for band, run in runs.items()}
    record = {}
    corner.supply = getattr(corner, "supply", {})
    for band, (found, seconds, cpu) in sorted(done.items()):
        vctrl = wanted[band][0]
        corner.supply[band] = found
        note(f"supply answer band {band} at {vctrl:.4f} V: ring {found['kp_i_hz_v'] / 1e6:+.1f} MHz/V in phase, "
             f"{found['kp_q_hz_v'] / 1e6:+.1f} in quadrature; dividers {found['div_i_s_v'] * 1e9:+.4f} / "
             f"{found['div_q_s_v'] * 1e9:+.4f} ps/mV; converter {found['out_i_s_v'] * 1e9:+.4f} / "
             f"{found['out_q_s_v'] * 1e9:+.4f} ps/mV; {seconds:.0f} s, {cpu['kernel']:.0f} s CPU; ngspice's analysis "
             f"time {cpu['total']:.0f} s, its transient {cpu['tran']:.0f} s")
        b = f"b{band}"
        record |= {f"kp_i_{b}_mhz_v": found["kp_i_hz_v"] / 1e6, f"kp_q_{b}_mhz_v": found["kp_q_hz_v"] / 1e6,
                   f"kp_residual_{b}_mhz": found["kp_residual_hz"] / 1e6,
                   f"div_i_{b}_ps_mv": found["div_i_s_v"] * 1e9, f"div_q_{b}_ps_mv": found["div_q_s_v"] * 1e9,
                   f"div_residual_{b}_ps": found["div_residual_s"] * 1e12,
                   f"out_i_{b}_ps_mv": found["out_i_s_v"] * 1e9, f"out_q_{b}_ps_mv": found["out_q_s_v"] * 1e9,
                   f"out_residual_{b}_ps": found["out_residual_s"] * 1e12, f"supply_vctrl_{b}_v": vctrl,
                   f"supply_run_{b}_s": seconds, f"supply_cpu_{b}_s": cpu["kernel"],
                   f"supply_analysis_{b}_s": cpu["total"]}
    return record


# the temperature move: the die calibrated at the point's temperature and moved to the other end, band and trim held

MOVE_ENDS = {-40.0: 125.0, 125.0: -40.0}
MOVE_JOBS = 3  # the move's ngspice runs at once, beside the model stage's own
MOVE_GUESS = 0.70  # a far staircase's guess: the grids' 0.75 of the band's VMID frequency at T, less the bank's
                   # move on heating (6.6 to 7.9% from -40 to 125 C); cooling only raises the frequency


def moved_header(text, temp):
    """The point's header with its one `.temp` line set to `temp`; any other count of them, or a temperature
    option, fails."""
    lines = text.splitlines(keepends=True)
    found = [k for k, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.I)]
    if len(found) != 1:
        raise BenchError(f"header: {len(found)} '.temp' lines, one expected")
    if re.search(r"^\s*\.options?\b.*\btemp\s*=", text, re.I | re.M):
        raise BenchError("header: a temperature option beside its '.temp' line")
    lines[found[0]] = f".temp {temp:g}\n"
    return "".join(lines)


class TemperatureMove:
    """The die calibrated at the point's temperature T (-40 or 125 C) and moved to the other end T', same corner,
    supply and params. At T': the ring, with its own bank levels and operating point, on one staircase a band over
    the window grid in every held band; the pump in pulses at every held trim; VCTRL's device capacitance, measured
    at T' since it is short (9 s in the move of tt -40 C). Then `pllmodel move` on T's parameter file and this far
    file. Its runs go beside the model stage's own, at most MOVE_JOBS ngspice runs at once, each in a folder of its
    own under move/: the ring's operating point from the start, the search bands' staircases and the capacitance
    beside the pushing points, the pump and a cold-start band that is not a search band once the first model run
    has named the held pairs (`pllmodel held`)."""

    def __init__(self, corner):
        from concurrent.futures import ThreadPoolExecutor
        self.begun = time.time()
        self.temp = MOVE_ENDS[corner.temp]
        far = copy.copy(corner)
        far.temp = self.temp
        far.folder = corner.folder / "move"
        far.folder.mkdir(parents=True, exist_ok=True)
        far.header = far.folder / "header.spice"
        far.header.write_text(moved_header(corner.header.read_text(), self.temp))
        far.netlist = far.folder / "cells.spice"
        shutil.copy(corner.netlist, far.netlist)
        self.corner, self.far = corner, far
        self.slots = threading.BoundedSemaphore(MOVE_JOBS)
        self.ring_lock, self.at_mid, self.measured, self.jobs, self.seconds = threading.Lock(), {}, set(), [], {}
        self.oscillator = Oscillator(far, self.slots)
        self.pool, self.failure, self.ended = ThreadPoolExecutor(max_workers=8), None, self.begun
        self.prepared = self.pool.submit(self.prepare)
        TemperatureMove.started.append(self)
        note(f"temperature move to {self.temp:g} C in {far.folder}")

    started = []  # every move begun, whose waiting runs a failed bench cancels

    def guarded(self, step, *arguments):
        """step's result; its failure (or an earlier one) stops the move alone, whose figures are then missing, so
        that its rows fail and the bench's others stand."""
        if self.failure:
            return None
        try:
            return step(*arguments)
        except Exception as error:  # noqa: BLE001 (any failure of the move is the move's)
            self.failure = f"{type(error).__name__}: {error}"
            note(f"temperature move: FAILED: {self.failure}")
            self.abandon()
            return None

    def prepare(self):
        begun = time.time()
        with self.slots:
            self.oscillator.bank()
        with self.slots:
            self.oscillator.solved()
        self.seconds["tmove_ring_op_s"] = time.time() - begun
        self.ended = max(self.ended, time.time())

    def start(self, at_mid, band14):
        """Beside the pushing points: the ring at T' in every band the search may end on at T (measure lock-bands on
        the VMID table, as the pushing points take them), and VCTRL's capacitance at T'."""
        self.at_mid = dict(at_mid)
        table, bands = self.corner.folder / "osc_mid.csv", set()
        for ratio in RATIOS:
            text = call([tool("measure"), "lock-bands", table, "--target", repr(ratio * FREF / 1e9)],
                        "measure lock-bands (temperature move)")
            found = figures_of(text, "measure lock-bands", ["bands"])
            bands |= {int(found[f"band_{k}"]) for k in range(1, int(found["bands"]) + 1)}
        self.jobs.append(self.pool.submit(self.ring, sorted(bands)))
        self.jobs.append(self.pool.submit(self.capacitance, band14))

    def ring(self, bands):
        self.prepared.result()
        with self.ring_lock:
            todo = [band for band in bands if band not in self.measured]
            if not todo:
                return
            begun = time.time()
            grid = window_grid(self.far.vdd)
            self.oscillator.measure([(band, grid, MOVE_GUESS * self.at_mid[band]) for band in todo],
                                    f"the held bands at {self.temp:g} C", hold=GRID_HOLD, retry_ramp=RETRY_RAMP)
            self.measured |= set(todo)
            self.seconds["tmove_ring_s"] = self.seconds.get("tmove_ring_s", 0.0) + time.time() - begun
            self.ended = max(self.ended, time.time())

    def capacitance(self, band):
        """VCTRL's device capacitance at T' (vctrl_capacitance, its operating point from the start deck at T' and
        the ring's at T'), in blocks/ of the move's folder."""
        self.prepared.result()
        with self.slots:
            begun = time.time()
            side = copy.copy(self.far)
            side.folder = self.far.folder / "blocks"
            side.folder.mkdir(parents=True, exist_ok=True)
            for path in (self.far.header, self.far.netlist):
                shutil.copy(path, side.folder / path.name)
            rows = vctrl_capacitance(side, band, operating_point(side, 15, self.far.vdd / 2), self.oscillator.every)
            self.seconds["tmove_cap_s"] = time.time() - begun
            self.ended = max(self.ended, time.time())
            return "cap", rows

    def held(self, params):
        """After the first model run: the held pairs (`pllmodel held` on T's parameter file), the pump at every held
        trim, and the ring in a held band the search bands left out."""
        text = call([tool("pllmodel"), "held", "--params", params, "--netlist", self.corner.netlist],
                    "pllmodel held")
        found, rows = figures_of(text, "pllmodel held", ["held_pairs"], rows=("held",))
        try:
            pairs = [tuple(int(field) for field in row.split()[1:]) for row in rows]
        except ValueError:
            raise BenchError(f"pllmodel held: garbled rows {rows}") from None
        if not pairs or len(pairs) != found["held_pairs"] or any(len(pair) != 3 for pair in pairs):
            raise BenchError(f"pllmodel held: {len(pairs)} rows against held_pairs = {found['held_pairs']:g}")
        note("temperature move: held pairs (ratio, band, trim) " + " ".join(f"{r},{b},{t}" for r, b, t in pairs))
        self.pairs = pairs
        self.jobs.append(self.pool.submit(self.ring, sorted({band for _, band, _ in pairs})))
        self.jobs += [self.pool.submit(self.pump, trim) for trim in sorted({trim for _, _, trim in pairs})]

    def pump(self, trim):
        with self.slots:
            begun = time.time()
            rows, zeros = pump_rows(self.far, [trim])
            self.ended = max(self.ended, time.time())
            return "pump", rows, zeros, time.time() - begun

    def finish(self, params):
        """Every run's end, the far file (the ring's rows, the pump's and the capacitance at T'), and `pllmodel move`
        on T's final parameter file: the figures and the stage's record."""
        waited = time.time()
        done = [job.result() for job in self.jobs]
        cap = [result[1] for result in done if result and result[0] == "cap"]
        pumps = [result for result in done if result and result[0] == "pump"]
        if len(cap) != 1 or not pumps:
            raise BenchError("temperature move: no capacitance or no pump rows at the far end")
        pump = [row for _, rows, _, _ in pumps for row in rows]
        c = self.far
        lines = [f"# the temperature move's far file, written by benches/loop.py: the ring, the pump and VCTRL's "
                 f"device capacitance at {self.temp:g} C, the point's header with its .temp line replaced",
                 f"corner {c.name}", f"temp_c {self.temp:g}", f"vdd_v {c.vdd:g}", f"rscale {c.rscale:g}",
                 f"cscale {c.cscale:g}", f"fref_hz {FREF:g}"]
        lines += [f"osc {band} {vctrl:.5f} {f:.9e}" for (band, vctrl), f in sorted(self.oscillator.table.items())]
        lines += pump + cap[0]
        far = c.folder / "far.params"
        far.write_text("\n".join(lines) + "\n")
        text = call([tool("pllmodel"), "move", "--params", params, "--far", far, "--netlist", self.corner.netlist],
                    "pllmodel move")
        figures = figures_of(text, "pllmodel move", ["tmove_reach_mv", "tmove_lost", "tmove_pairs"])
        if figures["tmove_pairs"] != len(self.pairs):
            raise BenchError(f"pllmodel move: {figures['tmove_pairs']:g} pairs, pllmodel held named {len(self.pairs)}")
        record = dict(self.seconds)
        record |= {"tmove_pump_s": sum(seconds for *_, seconds in pumps), "tmove_bands": len(self.measured),
                   "tmove_trims": len(pumps), "tmove_wait_s": time.time() - waited,
                   "tmove_s": self.ended - self.begun}
        record |= {f"tmove_icp_ua_t{fields[1]}": 0.5 * (float(fields[2]) + float(fields[3])) * 1e6
                   for fields in (row.split() for row in pump) if fields[0] == "pump"}
        return figures, record

    def abandon(self):
        self.pool.shutdown(wait=False, cancel_futures=True)


# model stage

def parameter_text(corner, oscillator, push, timing, pump):
    lines = ["# model parameters, written by benches/loop.py from this run's block simulations",
             f"corner {corner.name}", f"temp_c {corner.temp:g}", f"vdd_v {corner.vdd:g}",
             f"rscale {corner.rscale:g}", f"cscale {corner.cscale:g}", f"fref_hz {FREF:g}"]
    lines += [f"osc {band} {vctrl:.5f} {f:.9e}" for (band, vctrl), f in sorted(oscillator.table.items())]
    lines += [f"push {band} {vctrl:.5f} {vdd:.5f} {f:.9e}" for band, vctrl, vdd, f in push]
    lines += [f"{name} {value:.4e}" for name, value in timing.items()]
    lines += pump
    lines += getattr(corner, "vctrl_cap", [])
    lines += getattr(corner, "noise", [])
    lines += getattr(corner, "seeds", [])
    supply = getattr(corner, "supply", {})
    if supply:
        lines.append(f"supply_hz {SUPPLY_HZ:g}")
    for band, found in sorted(supply.items()):
        lines += [f"supply_ring {band} {found['kp_i_hz_v']:.6e} {found['kp_q_hz_v']:.6e}",
                  f"supply_div {band} {found['div_i_s_v']:.6e} {found['div_q_s_v']:.6e}",
                  f"supply_out {band} {found['out_i_s_v']:.6e} {found['out_q_s_v']:.6e}"]
    return "\n".join(lines) + "\n"


def pump_record(pump):
    """The pump rows' pulse slopes, offset and DC current as figures worth a record, for each measured trim."""
    record = {}
    for row in pump:
        fields = row.split()
        if fields[0] == "pump":
            record[f"icp_up_ua_t{fields[1]}"] = float(fields[2]) * 1e6
            record[f"icp_dn_ua_t{fields[1]}"] = float(fields[3]) * 1e6
            record[f"q_offset_fc_t{fields[1]}"] = float(fields[4]) * 1e15
        else:
            record[f"icp_dc_ua_t{fields[1]}"] = float(fields[2]) * 1e6
    return record


def noise_rows(corner, oscillator, params):
    """isf, ring_noise, cp_noise and ring_point records: the kicked ring and the .noise deck (benches/noise.py) at
    the model's cold-start lock for N = 14 (band, VCTRL and trim), with the figures worth a record."""
    import noise
    text = call([tool("pllmodel"), "start", "--params", params, "--netlist", corner.netlist, "--ratio", STEP_RATIO],
                "pllmodel start for the noise runs")
    start = figures_of(text, "pllmodel start", [f"band_n{STEP_RATIO}", f"trim_n{STEP_RATIO}", f"vctrl_n{STEP_RATIO}"])
    band, trim = int(start[f"band_n{STEP_RATIO}"]), int(start[f"trim_n{STEP_RATIO}"])
    vctrl = start[f"vctrl_n{STEP_RATIO}"]
    folder, header, netlist = (corner.folder / "noise").resolve(), corner.header.resolve(), corner.netlist.resolve()
    rows, record = noise.ring_isf(tool("measure"), folder, header, netlist, band, vctrl, corner.vdd,
                                  STEP_RATIO * FREF, oscillator.bank(), oscillator.solved())
    levels = [row for row in rows if row.startswith("level ")]
    found, timing = noise.device_noise(tool("measure"), folder, header, netlist, band, vctrl, corner.vdd, levels,
                                       trim, oscillator.solved())
    record |= timing
    rows = [f"ring_point {band} {vctrl:.5f} {record['isf_f0_hz']:.6e}"] + \
        [row for row in rows if row.startswith("isf ")] + found
    return rows, record


class Stages:
    """Each stage's wall time, noted as it ends and kept as the record's `NAME_stage_s`."""

    def __init__(self):
        self.last, self.seconds = time.time(), {}

    def __call__(self, name):
        now = time.time()
        lap, self.last = now - self.last, now
        self.seconds[name] = self.seconds.get(name, 0.0) + lap
        note(f"stage {name}: {lap:.0f} s")

    def record(self):
        return {f"{name}_stage_s": seconds for name, seconds in self.seconds.items()}


def model_stage(corner, moving=True):
    begun = time.time()
    stage = Stages()
    # the temperature move, at -40 and 125 C only, its runs beside the stage's own
    move = None
    if moving and corner.temp in MOVE_ENDS:
        try:
            move = TemperatureMove(corner)
        except (BenchError, OSError) as error:
            note(f"temperature move: FAILED: {error}")

    def blocks(oscillator, picks):
        # the detector, the loop start's operating point, VCTRL's capacitance, the dividers and the pump at its two
        # trims, in folders of their own (blocks/, pump_tT/) beside the oscillator's pushing points, which need
        # nothing of them; the logic's trim table (`pllmodel needs`) reads the oscillator's rows, not its pushing
        side = copy.copy(corner)
        side.folder = corner.folder / "blocks"
        side.folder.mkdir(parents=True, exist_ok=True)
        for path in (corner.header, corner.netlist):
            shutil.copy(path, side.folder / path.name)
        band, seconds = picks[STEP_RATIO * FREF], {}
        begun_side = time.time()
        timing = pfd_timing(side)
        seconds["detector"], begun_side = time.time() - begun_side, time.time()
        nodes = operating_point(side, 15, corner.vdd / 2)
        seconds["start_op"], begun_side = time.time() - begun_side, time.time()
        rows = vctrl_capacitance(side, band, nodes, oscillator.every)
        seconds["vctrl_cap"], begun_side = time.time() - begun_side, time.time()
        timing["div_delay_s"] = divider_delay(side, band, nodes)
        seconds["dividers"], begun_side = time.time() - begun_side, time.time()
        side.vctrl_cap = rows
        table = side.folder / "needs.params"
        table.write_text(parameter_text(side, oscillator, [], timing, []))
        # the trim DAC is linear (slopes at trims 6 to 10 at tt lie within 0.11% of the line through the ends), so
        # the pump is measured at the lowest and the highest trim that the table names and the model interpolates
        # between
        trims = needs(side, table)
        trims = sorted({trims[0], trims[-1]})
        pump, zeros = pump_rows(corner, trims)
        seconds["pump"] = time.time() - begun_side
        return timing, rows, trims, pump, zeros, seconds

    def beside(oscillator, picks):
        if move:
            mid = round(corner.vdd / 2, 5)
            move.guarded(move.start, {band: oscillator.at(band, mid) for band in range(BANDS)},
                         picks[STEP_RATIO * FREF])
        return blocks(oscillator, picks)

    # kvdd: the push rows (band, vctrl, vdd, f) from which the model fits each band's pushing
    oscillator, at_mid, picks, holders, kvdd, (timing, corner.vctrl_cap, pumped, pump, pump_zeros, seconds) = \
        measure_oscillator(corner, beside)
    note(f"bands holding a target: {' '.join(map(str, holders))}")
    stage("oscillator")
    stage.seconds |= seconds
    band35 = picks[STEP_RATIO * FREF]

    params = corner.folder / "model.params"
    params.write_text(parameter_text(corner, oscillator, kvdd, timing, []))
    # the trims again with the pushing rows in the file: a trim the pump was not measured at is measured now
    trims = needs(corner, params)
    fresh = sorted({trims[0], trims[-1]} - set(pumped))
    if fresh:
        rows, zeros = pump_rows(corner, fresh)
        pump, pump_zeros = pump + rows, pump_zeros | zeros
    params.write_text(parameter_text(corner, oscillator, kvdd, timing, pump))
    stage("pump")

    def model_figures():
        begun_model = time.time()
        done = subprocess.run([str(tool("pllmodel")), "figures", "--params", str(params), "--netlist",
                               str(corner.netlist), "--noise-csv", str(corner.folder / "noise_by_source.csv")],
                              stdout=subprocess.PIPE, text=True, cwd=ROOT)
        if done.returncode not in (0, 1):
            raise BenchError(f"pllmodel figures failed (exit {done.returncode})")
        note(f"pllmodel figures: {time.time() - begun_model:.0f} s")
        found = figures_of(done.stdout, "pllmodel figures")
        pushed = {row[0] for row in kvdd}
        missing, unrippled = {}, {}
        for r in RATIOS:
            if f"band_n{r}" in found and f"vctrl_n{r}" in found and int(found[f"band_n{r}"]) not in pushed:
                missing.setdefault(int(found[f"band_n{r}"]), (found[f"vctrl_n{r}"], r * FREF))
            if f"band_n{r}" in found and f"vctrl_n{r}" in found and \
                    int(found[f"band_n{r}"]) not in getattr(corner, "supply", {}):
                unrippled.setdefault(int(found[f"band_n{r}"]), (found[f"vctrl_n{r}"], r))
        return done, missing, unrippled

    def push_missing(missing):
        # a band that the model locks in without pushing points gets them at the model's lock voltage
        import oscillator as module
        points, stops = [], []
        for band, (vlock, target) in sorted(missing.items()):
            new = module.push_points(band, vlock, corner.vdd, 0.75 * at_mid[band])
            points += new
            stops += [STOP_MARGIN * target] * len(new)
        values = oscillator.settled(points, "pushing points in the model's lock bands", stop_guesses=stops)
        kvdd.extend((band, vctrl, supply, f) for (band, vctrl, supply, _), f in zip(points, values))

    def noise_and_seeds():
        begun_side = time.time()
        rows, found = noise_rows(corner, oscillator, params)
        noise_s = time.time() - begun_side
        return rows, found, seed_rows(corner, params), noise_s, time.time() - begun_side - noise_s

    # the model's lock bands come from its cold starts, which the noise records, the mismatch seeds and the supply
    # answers do not move: a first model run without them names the bands (and fails for want of them); then the
    # supply runs in those bands (three ngspice runs) go side by side with the noise runs and the seeds (one, then
    # two), which only read the parameter file as it stands here. The logic's search may end a band slower than the
    # table's (it takes a band at 98 to 98.6% of the target): a band without pushing points gets them at the
    # model's lock voltage. Then the model runs again, until it names no band without its records; any other
    # failure stops the bench
    from concurrent.futures import ThreadPoolExecutor
    supply_record = {}
    _, missing, unrippled = model_figures()
    stage("figures")
    if move:
        move.guarded(move.held, params)
    with ThreadPoolExecutor(max_workers=1) as pool:
        side = pool.submit(noise_and_seeds)
        try:
            if unrippled:
                supply_record |= supply_answers(corner, oscillator, unrippled)
                stage("supply")
            if missing:
                push_missing(missing)
                stage("pushing")
        finally:
            corner.noise, noise_record, corner.seeds, noise_s, seeds_s = side.result()
    stage("side_by_side")
    stage.seconds |= {"noise": noise_s, "seeds": seeds_s}
    params.write_text(parameter_text(corner, oscillator, kvdd, timing, pump))
    while True:
        done, missing, unrippled = model_figures()
        stage("figures")
        if unrippled:
            supply_record |= supply_answers(corner, oscillator, unrippled)
            stage("supply")
        if missing:
            push_missing(missing)
            stage("pushing")
        params.write_text(parameter_text(corner, oscillator, kvdd, timing, pump))
        if not missing and not unrippled:
            if done.returncode:
                raise BenchError("pllmodel figures failed (exit 1)")
            text = done.stdout
            break
    required = ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "lock_us", "sij_pp_ps", "sij_ring_pp_ps",
                "sij_div_pp_ps", "sij_out_pp_ps", "kp20_max_mhz_v", "rj_ps", "l1mhz_dbc_hz", "spur_mm_dbc",
                "spur_mm_seed", "spe_mm_ps", "spe_mm_seed", "spur_mm_seeds", "spur_nominal_dbc", "spe_nominal_ps"]
    for ratio in RATIOS:
        required += [f"band_n{ratio}", f"trim_n{ratio}", f"vctrl_n{ratio}", f"settle_cycles_n{ratio}"]
    figures = figures_of(text, "pllmodel figures", required)
    moved = move.guarded(move.finish, params) if move else None
    if move:
        stage("move")
    figures |= moved[0] if moved else {}

    # measured parameters worth a record
    mid = round(corner.vdd / 2, 4)
    volts = sorted(v for (band, v) in oscillator.table if band == band35)
    below = max(v for v in volts if v < mid)
    above = min(v for v in volts if v > mid)
    kvco = (oscillator.at(band35, above) - oscillator.at(band35, below)) / (above - below)
    record = {"kvco_ghz_v": kvco / 1e9, "band_search_n14": band35,
              "bands_holding": len(holders), "pfd_reset_ps": timing["pfd_reset_s"] * 1e12,
              "perr_delay_ps": timing["perr_delay_s"] * 1e12, "div_delay_ps": timing["div_delay_s"] * 1e12}
    record |= pump_record(pump) | pump_zeros
    record |= noise_record
    record |= supply_record
    record |= moved[1] if moved else {}
    record |= stage.record()
    record["supply_cpu_s"] = sum(value for name, value in supply_record.items() if name.startswith("supply_cpu_b"))
    record["model_stage_s"] = time.time() - begun
    state = {"oscillator": oscillator, "at_mid": at_mid, "kvdd": kvdd, "timing": timing, "pump": pump,
             "params": params}
    return figures, record, state


# the loop bench's model stage: what the model's cold start for N = 14 needs

def search_bands(corner, frequency, target):
    """The bands the logic's search may count and end on with `frequency(band)` at VMID, and the counted band
    that reaches the target (measure search-paths)."""
    table = (corner.folder / "search_vmid.csv").resolve()
    table.write_text("band,f_ghz\n" + "".join(f"{band},{frequency(band) / 1e9!r}\n" for band in range(BANDS)))
    text = call([tool("measure"), "search-paths", table, "--target", repr(target / 1e9)], "measure search-paths")
    figures, rows = figures_of(text, "measure search-paths", ["bands_counted", "bands_ending", "band_reach"],
                               rows=("counted", "end"))
    counted = {int(row.split()[1]) for row in rows if row.split()[0] == "counted"}
    ends = {int(row.split()[1]) for row in rows if row.split()[0] == "end"}
    if len(counted) != figures["bands_counted"] or len(ends) != figures["bands_ending"]:
        raise BenchError("measure search-paths: its rows disagree with its counts")
    return counted, ends, int(figures["band_reach"])


def start_stage(corner, supply=False):
    """The bands the logic's search counts at VMID, the band it ends on (and another it may end on, if the model's
    start ends there) on the grid at the loop deck's step, the pump at the trims the table gives those bands, the
    detector's and dividers' delays, pushing, and the model's cold start for N = 14 on them; with `supply`, the
    supply answer at the ripple's rate in the start's band at its lock voltage too (`pllmodel ripple` needs it)."""
    begun = time.time()
    oscillator = Oscillator(corner)
    vdd, mid = corner.vdd, round(corner.vdd / 2, 4)
    target = STEP_RATIO * FREF

    oscillator.measure([(BANDS - 1, [mid], 1.0e9), (0, [mid], 1.0e9)], "end bands at VMID", 3e-12)
    slow, fast = oscillator.at(BANDS - 1, mid), oscillator.at(0, mid)
    guess = {band: 0.85 / (1 / fast + (1 / slow - 1 / fast) * band / (BANDS - 1)) for band in range(BANDS)}
    at_mid = {0: fast, BANDS - 1: slow}
    estimate = lambda band: at_mid.get(band, guess[band] / 0.85)
    # the search's paths on the estimates, then again on what was measured, until every band they count is known
    while True:
        counted, ends, found = search_bands(corner, estimate, target)
        missing = sorted(counted - set(at_mid))
        if not missing:
            break
        oscillator.measure([(band, [mid], guess[band]) for band in missing], "bands of the search at VMID")
        at_mid |= {band: oscillator.at(band, mid) for band in missing}
    note(f"search for {target / 1e9:g} GHz counts bands {' '.join(map(str, sorted(counted)))} and ends on "
         f"{' or '.join(map(str, sorted(ends)))}; band {found} reaches the target at VMID")

    push = []
    timing = pfd_timing(corner)
    nodes = operating_point(corner, 15, vdd / 2)
    oscillator.solved()
    corner.vctrl_cap = vctrl_capacitance(corner, found, nodes, oscillator.every)
    timing["div_delay_s"] = divider_delay(corner, found, nodes)

    # the grid at the loop deck's time step (a larger step reads the ring slower: 0.033% at 3 ps against 2 ps at
    # tt 25 C) in the band that reaches the target at VMID, and the pump at the trim the table gives it; a start
    # that ends in another band the search may end on finds no grid there and fails, and that band is measured too
    # (a pump transfer costs about three grids, so the other band is not measured ahead)
    gridded, trims, pump, pump_zeros = set(), set(), [], {}
    bands = [found]
    while True:
        if set(bands) <= gridded or len(gridded) > 4:
            raise BenchError(f"the model's N = {STEP_RATIO} start ends in band {bands}, measured already")
        fresh = [band for band in bands if band not in at_mid]
        if fresh:
            oscillator.measure([(band, [mid], guess[band]) for band in fresh], "bands at VMID")
            at_mid |= {band: oscillator.at(band, mid) for band in fresh}
        bands = [band for band in bands if band not in gridded]
        oscillator.measure([(band, window_grid(vdd), 0.75 * at_mid[band]) for band in bands],
                           f"band {' '.join(map(str, bands))} at the loop's time step", TMAX)
        gridded |= set(bands)
        params = corner.folder / "loop.params"
        params.write_text(parameter_text(corner, oscillator, push, timing, []))
        needed = needs(corner, params, STEP_RATIO)
        fresh = {needed[0], needed[-1]} - trims
        if fresh:
            rows, zeros = pump_rows(corner, sorted(fresh))
            pump += rows
            pump_zeros |= zeros
            trims |= fresh
        params.write_text(parameter_text(corner, oscillator, push, timing, pump))
        try:
            text = call([tool("pllmodel"), "start", "--params", params, "--netlist", corner.netlist,
                         "--ratio", STEP_RATIO], "pllmodel start")
        except BenchError:
            # a start that ends in another band the search may end on finds no grid there; the nearest first, the
            # slower of two (the one just below the target, which may count as reaching it)
            others = sorted(ends, key=lambda b: (abs(b - found), -b))
            band = next((b for b in others if b not in gridded), None)
            if band is None:
                raise
            note(f"pllmodel start failed on the grid of bands {sorted(gridded)}: band {band} measured too")
            bands = [band]
            continue
        start = figures_of(text, "pllmodel start", [f"band_n{STEP_RATIO}", f"trim_n{STEP_RATIO}",
                                                    f"vctrl_n{STEP_RATIO}", f"settle_cycles_n{STEP_RATIO}"])
        if int(start[f"band_n{STEP_RATIO}"]) in gridded:
            break
        bands = [int(start[f"band_n{STEP_RATIO}"])]

    lock = int(start[f"band_n{STEP_RATIO}"])
    # pushing in the start's band at its lock voltage, the model bench's points, for the model's step
    import oscillator as module
    points = module.push_points(lock, start[f"vctrl_n{STEP_RATIO}"], vdd, 0.75 * at_mid[lock])
    values = oscillator.settled(points, "pushing points in the start's band")
    push = [(band, vctrl, supply, f) for (band, vctrl, supply, _), f in zip(points, values)]
    record = {}
    if supply:
        record = supply_answers(corner, oscillator, {lock: (start[f"vctrl_n{STEP_RATIO}"], STEP_RATIO)})
    params.write_text(parameter_text(corner, oscillator, push, timing, pump))
    volts = sorted(v for (b, v) in oscillator.table if b == lock)
    below = max(v for v in volts if v < mid)
    above = min(v for v in volts if v > mid)
    kvco = (oscillator.at(lock, above) - oscillator.at(lock, below)) / (above - below)
    record |= {"kvco_ghz_v": kvco / 1e9, "band_search_n14": found,
               "pfd_reset_ps": timing["pfd_reset_s"] * 1e12, "perr_delay_ps": timing["perr_delay_s"] * 1e12,
               "div_delay_ps": timing["div_delay_s"] * 1e12}
    record |= pump_record(pump) | pump_zeros
    record["model_stage_s"] = time.time() - begun
    state = {"oscillator": oscillator, "params": params}
    return start, record, state


# loop stage

def preset_text(band, trim, vpre, tref, thold, tstop, tmax=TMAX):
    mode0, mode1 = MODES[STEP_RATIO]
    return (f".param {bits('band', band)} {bits('trim', trim)} mode0={mode0} mode1={mode1}\n"
            f".param vpre={vpre:.5f} tref={tref:.5e} thold={thold:.5e} tstop={tstop:.5e} tmax={tmax:.1e}\n")


def loop_start_ic(nodes, bank_v):
    """The op's nodes as the loop deck names them; vctrl and the C1 node come from the deck's own preset.

    The ring starts as the oscillator deck starts it: every node at the balanced operating point, the off bank
    switches' floating nodes at their settled level, and a differential kick on outp and outn that moves the bank
    nodes under them by the same step. Ring nodes left at 0 V lift the bank nodes by about 0.45 V through the bank
    capacitors, and at ss 125 C they take about 90 ns to return, with the ring about 0.2% slow meanwhile. The ÷2
    and its converter start from the same operating point, the ÷2's outputs held there in one state (slave out
    high, master tracking its low), which the kick (outp high) keeps.
    """
    blocks = ("xbias.", "xpfd.", "xcp.", "xlpf.", "xvco.", "xdiv2.", "xc2cdiv.")
    nets = {"up", "upb", "dn", "dnb", "iref", "vmid", "vbn_vco", "vbn_div", "vbn_c2c", "presetb", "d2p", "d2n",
            "ck", "ckb"}
    keep = lambda name: (name.startswith(blocks) and name != "xlpf.c1n" and ".xb" not in name) or name in nets
    from oscillator import BANK_NODES
    kick = {"outp": RING_KICK_V, "outn": -RING_KICK_V}
    lines = [f".ic v(xpll.{net})={nodes[net] + step:.6g}" for net, step in kick.items()]
    for node in BANK_NODES:
        step = kick["outp" if ".x4.xbp." in node else "outn"] if ".x4." in node else 0.0
        lines.append(f".ic v(xpll.{node})={bank_v[int(node[-1])] + step:.5f}")
    return initial_conditions(nodes, "xpll.", keep) + "\n".join(lines) + "\n"


def run_watched(corner, deck, name, simulated, folder=None, usage=None):
    """A long ngspice run with its simulated time reported on stderr about every 30 s, in `folder` (the corner's
    run folder unless given); `usage`, a dict, receives cpu_s, the run's user and system time from the kernel."""
    folder = folder or corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.spiceinit(folder)
    init = folder / ".spiceinit"
    init.write_text(init.read_text().replace("set norefvalue\n", ""))
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    begun, last, log = time.time(), time.time(), []
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, errors="replace")
    buffer, before, latest = "", 0.0, 0.0
    while True:
        chunk = process.stdout.read(256)
        if not chunk:
            break
        buffer += chunk
        pieces = re.split(r"[\r\n]", buffer)
        buffer = pieces.pop()
        for piece in pieces:
            match = re.match(r"\s*Reference value\s*:\s*(\S+)", piece)
            if not match:
                if piece.strip():
                    log.append(piece)
                continue
            # a deck of several transients restarts its time
            value = float(match[1])
            if value < latest:
                before += latest
            latest = value
            if time.time() - last > 30:
                last = time.time()
                note(f"{name}: {(before + latest) * 1e9:.1f} of {simulated * 1e9:.1f} ns simulated, "
                     f"{last - begun:.0f} s")
    _, status, resources = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage["cpu_s"] = resources.ru_utime + resources.ru_stime
    if buffer.strip():
        log.append(buffer)
    text = "\n".join(log) + "\n"
    (folder / f"{name}.log").write_text(text)
    bad = [match.group(0) for match in spicerun.ERROR.finditer(text)]
    if bad:
        raise spicerun.RunError(f"{folder}/{name}.log: {bad[0].strip()}")
    if not re.search(r"^bench_end\s*$", text, re.M):
        raise spicerun.RunError(f"{folder}/{name}.log: the deck did not reach its end (no bench_end)")
    note(f"{name}: {time.time() - begun:.0f} s")
    return text


def filter_capacitors(corner):
    """C1 and C2 of `.subckt lpf` in the cell netlist, with the corner's scale."""
    text = corner.netlist.read_text()
    body = re.search(r"^\.subckt\s+lpf\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"{corner.netlist}: no .subckt lpf")
    values = {}
    for name in ("C1", "C2"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)p\*cscale\}}", body[1], re.M | re.I)
        if not match:
            raise BenchError(f"{corner.netlist}: no {name} of the form {{Cp*cscale}} in .subckt lpf")
        values[name] = float(match[1]) * 1e-12 * corner.cscale
    return values["C1"], values["C2"]


def model_step(corner, params, band, trim, vctrl, phase_error, cycles, out, unsettled=False, limit=20e-12):
    """settle_cycles of the model's step (REF edges up to the last outside `limit`); `unsettled` accepts a run
    that ends outside the limit (exit 1), for the comparison, which needs the rows and not the settling."""
    text = call([tool("pllmodel"), "step", "--params", params, "--netlist", corner.netlist,
                 "--ratio", STEP_RATIO, "--band", band, "--trim", trim, "--vctrl", f"{vctrl:.5f}",
                 "--phase-error", f"{phase_error:.4e}", "--cycles", cycles, "--out", out,
                 "--lock-limit", f"{limit:.3e}"], "pllmodel step", allowed=(0, 1) if unsettled else (0,))
    return int(figures_of(text, "pllmodel step", ["settle_cycles"])["settle_cycles"])


def table_kvco(oscillator, band, vctrl):
    """df/dVCTRL of the model's table in `band` between the grid rows around `vctrl`."""
    volts = sorted(v for (b, v) in oscillator.table if b == band)
    below = [v for v in volts if v <= vctrl]
    above = [v for v in volts if v > vctrl]
    if not below or not above:
        raise BenchError(f"band {band}: no table rows on both sides of {vctrl:.4f} V")
    low, high = below[-1], above[0]
    kvco = (oscillator.at(band, high) - oscillator.at(band, low)) / (high - low)
    if not kvco > 0:
        raise BenchError(f"band {band}: table slope {kvco:g} Hz/V between {low} and {high} V")
    return kvco


def start_state(corner, band, trim, vpre, bank_v):
    """start.ic: the operating point with HOLD on and VCTRL at `vpre`, the off bank nodes' levels, the kick."""
    (corner.folder / "start.ic").write_text(loop_start_ic(operating_point(corner, trim, vpre, band), bank_v))


def prerun(corner, deck, band, trim, vpre, bank_v, name, tmax=TMAX):
    """A pre-run with HOLD on and VCTRL at `vpre`: FB's first edge after START and the ring's frequency over
    whole periods of v(outp) - v(outn) after PRERUN_SKIP."""
    start_state(corner, band, trim, vpre, bank_v)
    (corner.folder / "preset.spice").write_text(preset_text(band, trim, vpre, 1.0, 1.0, PRERUN, tmax))
    run_watched(corner, deck, name, PRERUN)
    wave = corner.folder / "loop.txt"
    edges = [tool("measure"), "edges", wave, "--columns", WAVE_COLUMNS]
    text = call(edges + ["--signal", "fb", "--level", f"{corner.vdd / 2:.5f}", "--after", f"{START:.4e}"],
                "measure edges")
    fb_edge = figures_of(text, "measure edges", ["edges", "first_edge_s"])["first_edge_s"]
    text = call(edges + ["--signal", "osc", "--level", "0"], "measure edges")
    total = int(figures_of(text, "measure edges", ["edges", "first_edge_s"])["edges"])
    text = call(edges + ["--signal", "osc", "--level", "0", "--after", f"{PRERUN_SKIP:.4e}"], "measure edges")
    late = int(figures_of(text, "measure edges", ["edges", "first_edge_s"])["edges"])
    if late < 20:
        raise BenchError(f"{name}: {late} ring edges after {PRERUN_SKIP * 1e9:g} ns")
    text = call([tool("measure"), "period", wave, "--columns", WAVE_COLUMNS, "--signal", "osc", "--level", "0",
                 "--skip", total - late, "--cycles", late - 1], "measure period")
    f_ring = figures_of(text, "measure period", ["period_s", "f_hz"])["f_hz"]
    note(f"{name}: ring {f_ring / 1e9:.6f} GHz over {late - 1} periods after {PRERUN_SKIP * 1e9:g} ns")
    return fb_edge, f_ring


def loop_stage(corner, start, state):
    measure = tool("measure")
    oscillator, params = state["oscillator"], state["params"]
    band = int(start[f"band_n{STEP_RATIO}"])
    trim = int(start[f"trim_n{STEP_RATIO}"])
    vpre = start[f"vctrl_n{STEP_RATIO}"]

    # the dividers start in one known state, so the first phase error is the planned step; the run lasts the
    # model's settling from it to within SETTLE_LIMIT, then the measured cycles (settling to within 20 ps would
    # leave the undershoot in them)
    ring_period = 1 / (STEP_RATIO * FREF)
    settle = model_step(corner, params, band, trim, vpre, PHASE_STEP, MODEL_CYCLES,
                        corner.folder / "model_step_start.txt", limit=SETTLE_LIMIT)
    cycles = settle + LOCK_CYCLES + MARGIN_CYCLES
    note(f"transistor loop: band {band}, trim {trim}, VCTRL {vpre:.4f} V, {cycles} REF cycles "
         f"(model within {SETTLE_LIMIT * 1e12:g} ps of lock {settle} cycles after a {PHASE_STEP * 1e12:g} ps step)")
    bank_v = oscillator.bank()

    # the pre-run (HOLD on) reads the ring's frequency at the model's preset and FB's first edge after START; the
    # loop runs at the corrected preset, where that edge comes earlier by the frequency's ratio (the dividers
    # start in the same state), and REF leads it by the step
    kvco = table_kvco(oscillator, band, vpre)
    target = STEP_RATIO * FREF
    deck = (HERE / "loop_tran.sp").read_text()
    # at ff -40 C the 3 ps step stopped on a too-small step (1.0 to 2.7 ns, the node named varies) at a falling
    # edge of a converter's unloaded complementary output (clkoutb, ckb: 0.15 fF, 8 and 6 fins), whatever the
    # start, until the top level loaded them with 1 fF (attempt record for the loop's run time); a pre-run that
    # still stops takes the 2 ps step, with its loop run
    tmax = TMAX
    try:
        fb_edge, f_ring = prerun(corner, deck, band, trim, vpre, bank_v, "prerun", tmax)
    except spicerun.RunError as error:
        if "Timestep too small" not in str(error):
            raise
        tmax = TMAX_FALLBACK
        import oscillator as module
        module.retried(f"pre-run stopped on a too-small step; pre-run and loop run again at {tmax * 1e12:g} ps")
        fb_edge, f_ring = prerun(corner, deck, band, trim, vpre, bank_v, "prerun_fine", tmax)
    correction = (target - f_ring) / kvco
    vloop = vpre + correction
    fb_loop = fb_edge * f_ring / target
    note(f"pre-run: ring {f_ring / 1e9:.6f} GHz at {vpre:.5f} V, Kvco {kvco / 1e9:.3f} GHz/V, "
         f"preset corrected by {correction * 1e3:+.3f} mV to {vloop:.5f} V; FB at {fb_edge * 1e9:.4f} ns, "
         f"{fb_loop * 1e9:.4f} ns at the corrected preset")
    start_state(corner, band, trim, vloop, bank_v)
    first = fb_loop - PHASE_STEP
    tref = first - math.floor(first * FREF) / FREF
    thold = first - 0.5 / FREF
    tstop = first + (cycles - 0.5) / FREF
    (corner.folder / "preset.spice").write_text(preset_text(band, trim, vloop, tref, thold, tstop, tmax))
    begun = time.time()
    run_watched(corner, deck, "loop", tstop)
    loop_seconds = time.time() - begun

    c1, c2 = filter_capacitors(corner)
    wave = corner.folder / "loop.txt"

    # the model from the transistors' own first phase error, against their phase error at every REF edge
    transistor = corner.folder / "transistor_phase.csv"
    text = call([measure, "phase", wave, "--vdd", f"{corner.vdd:g}", "--columns", WAVE_COLUMNS,
                 "--from", f"{thold:.5e}", "--out", transistor], "measure phase")
    edges = int(figures_of(text, "measure phase", ["edges"])["edges"])
    rows = [line.split(",") for line in transistor.read_text().splitlines()[1:] if line.strip()]
    start_error = float(rows[0][1])
    if abs(start_error - PHASE_STEP) > 0.3 * ring_period:
        raise BenchError(f"first phase error {start_error * 1e12:.1f} ps, not within 0.3 ring periods of "
                         f"{PHASE_STEP * 1e12:.0f} ps: REF is misplaced, or the dividers left their start state")
    model_file = corner.folder / "model_step.txt"
    # the model's step writes one row fewer than the cycles it runs (no row for the last REF edge)
    model_step(corner, params, band, trim, vpre, start_error, edges + 1, model_file, unsettled=True)
    text = call([measure, "agree", model_file, transistor, "--step", f"{start_error:.5e}", "--edges", edges],
                "measure agree")
    agree = figures_of(text, "measure agree", ["agree_pct"])["agree_pct"]
    gain = gain_fit(corner, params, band, trim, vpre, start_error, transistor, edges)

    # the zero-charge line's slope is checked against the pump's at the loop's trim, as the model takes it from
    # the pump rows measured above
    text = call([tool("pllmodel"), "pump", "--params", params, "--trim", trim], "pllmodel pump")
    pump_slope = figures_of(text, "pllmodel pump", ["pump_up_a", "pump_dn_a", "pump_slope_a"])["pump_slope_a"]
    graded = ["lock_pe_ps", "count_err", "sign_err", "sign_judged_pos", "sign_judged_neg", "static_offset_ps",
              "zero_slope_ua", "zero_slope_ratio", "zero_cycles", "spur_dbc", "power_mw", "settle_cycles",
              "vctrl_lock_v"]
    # exit 1 (too few judged cycles, or the line's slope off the pump's) comes after the figures: they go to the
    # progress log, then the bench fails
    text, status = call([measure, "loop", wave, "--vdd", f"{corner.vdd:g}", "--fref", f"{FREF:g}",
                         "--ratio", STEP_RATIO, "--c1", f"{c1:.5e}", "--c2", f"{c2:.5e}",
                         "--c-device", f"{gain['vctrl_cap_ff'] * 1e-15:.5e}", "--pump-slope", f"{pump_slope:.6e}",
                         "--lock-cycles", LOCK_CYCLES, "--settle-from", f"{thold:.5e}", "--columns", WAVE_COLUMNS],
                        "measure loop", allowed=(0, 1), status=True)
    loop = figures_of(text, "measure loop", graded)
    if status:
        note("measure loop: " + " ".join(f"{name} {loop[name]:g}" for name in graded))
        raise BenchError("measure loop failed (exit 1, its message above)")

    result = {name: loop[name] for name in graded}
    result["pump_slope_ua"] = pump_slope * 1e6
    result |= {"agree_pct": agree} | gain
    result |= {"start_error_ps": start_error * 1e12, "model_settle_cycles": settle,
               "loop_cycles": cycles, "loop_band": band, "loop_trim": trim, "loop_vpre_v": vloop,
               "model_vpre_v": vpre, "preset_correction_mv": correction * 1e3,
               "preset_residual_mv": (loop["vctrl_lock_v"] - vloop) * 1e3}
    result["loop_step_ps"] = tmax * 1e12
    result["loop_run_s"] = loop_seconds
    return result


def gain_fit(corner, params, band, trim, vpre, start_error, transistor, edges):
    """gain_ratio: the loop gain, as a multiple of the model's, whose step from the transistors' first phase error
    fits their phase errors at every compared REF edge (pllmodel gain); with the fit's rms and VCTRL's device
    capacitance at the preset, which the net charge of `measure loop` takes."""
    text = call([tool("pllmodel"), "gain", "--params", params, "--netlist", corner.netlist, "--ratio", STEP_RATIO,
                 "--band", band, "--trim", trim, "--vctrl", f"{vpre:.5f}", "--phase-error", f"{start_error:.4e}",
                 "--transistor", transistor, "--edges", edges], "pllmodel gain")
    return figures_of(text, "pllmodel gain", ["gain_ratio", "gain_fit_rms_ps", "vctrl_cap_ff"])


def show(figures):
    for name, value in figures.items():
        text = f"{value:.6g}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("stage", choices=["model", "loop"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", help="run folder (default build/runs/loop/STAGE_CORNER_TEMP)")
    parser.add_argument("--no-move", action="store_true",
                        help="model stage without the temperature move (its run-time record)")
    args = parser.parse_args()
    begun = time.time()
    try:
        tool("pllmodel")
        if args.stage == "loop":
            tool("measure")
        import oscillator  # noqa: F401
        corner = Corner(args, args.stage)
        note(f"{args.stage} stage at {corner.name} {corner.temp:g} C, {corner.vdd:g} V, in {corner.folder}")
        if args.stage == "model":
            figures, record, _ = model_stage(corner, not args.no_move)
            show(figures)
            show(record)
        else:
            start, record, state = start_stage(corner)
            show(start)
            show(record)
            show(loop_stage(corner, start, state))
    except (BenchError, spicerun.RunError, OSError, KeyError, ImportError) as error:
        print(f"loop.py {args.stage}: FAILED: {error}", file=sys.stderr)
        return 1
    finally:
        for move in TemperatureMove.started:
            move.abandon()
    # every run made again after its first try failed (the decks' safety nets), RETRY lines in the progress log;
    # the CPU time of every tool and ngspice run the bench waited for, beside its wall time
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    show({"deck_retries": len(oscillator.RETRIES), "cpu_s": used.ru_utime + used.ru_stime,
          "run_s": time.time() - begun})
    return 0


if __name__ == "__main__":
    sys.exit(main())
