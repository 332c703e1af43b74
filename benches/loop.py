#!/usr/bin/env python3
"""Model and loop benches: the blocks measured at one corner, the loop model, then the loop on transistors.

`python3 benches/loop.py model` measures the oscillator, the pump in pulses, the detector's timing and the
dividers' delay, writes the model's parameter file and prints the model's figures (bench `model`).
`python3 benches/loop.py loop` does the same, then runs the corner's whole transistor deck from the model's
lock with a phase error and compares it with the model's step from the same start (bench `loop`).
Under signoff the corner, header and cell netlist come from the SIGNOFF_* environment; outside it,
`--corner` and `--temp` build them. Figures go to stdout as `name = number`, progress to stderr.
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
PUSH_DV = 0.05
STEP_RATIO = 14
PHASE_STEP = 100e-12
LOCK_CYCLES = 20
MARGIN_CYCLES = 3
MODEL_CYCLES = 200
START = 30e-9
PRERUN = 36e-9
PRERUN_SKIP = 12e-9
TMAX = 2e-12
RING_KICK_V = 0.14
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
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            entry = spicerun.corners()[args.corner]
            self.name = args.corner
            self.temp = entry["temp"] if args.temp is None else args.temp
            self.vdd = entry["vdd"]
            self.rscale, self.cscale = entry["params"]["rscale"], entry["params"]["cscale"]
            default = ROOT / "build" / "runs" / "loop" / f"{stage}_{self.name}_{self.temp:g}"
            self.folder = Path(args.out) if args.out else default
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


def call(command, what, environment=None, allowed=(0,), long=False):
    """A tool's stdout; its stderr goes straight to ours, so that a long run's progress shows as it comes."""
    begun = time.time()
    if long:
        note(f"{what}: started")
    sys.stderr.flush()
    done = subprocess.run([str(part) for part in command], stdout=subprocess.PIPE, text=True, env=environment,
                          cwd=ROOT)
    if done.returncode not in allowed:
        raise BenchError(f"{what} failed (exit {done.returncode})")
    note(f"{what}: {time.time() - begun:.0f} s")
    return done.stdout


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

def Oscillator(corner):
    """The module's staircase bench in the corner's folder, its long runs reported as they go."""
    import oscillator
    return oscillator.Staircase(corner.folder, corner.header, corner.netlist, corner.vdd,
                                runner=lambda text, name, simulated: run_watched(corner, text, name, simulated))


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


def measure_oscillator(corner):
    """Every band at VMID; every band that holds a ratio's target inside the window on a grid of equal steps;
    pushing in the band that the search picks for each ratio, at its lock voltage."""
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

    def holds(band):
        return any(oscillator.at(band, low) <= target <= oscillator.at(band, high) for target in targets)

    def ends(bands, label):
        # one staircase a band through VMID, so that the band's rows share one history
        oscillator.measure([(band, [low, mid, high], 0.75 * at_mid[band]) for band in sorted(bands)], label)

    # window ends first: of the search bands, then of every band within 1.1 times their range of a target,
    # then of an unmeasured neighbour of a holder; the grid only in the holders
    done = set(picks.values())
    ends(done, "window ends of the search bands")
    up = max(oscillator.at(band, high) / at_mid[band] for band in done) - 1
    down = 1 - min(oscillator.at(band, low) / at_mid[band] for band in done)
    candidates = {band for band in range(BANDS) for target in targets
                  if target / (1 + 1.1 * up) <= at_mid[band] <= target / (1 - min(0.9, 1.1 * down))}
    ends(candidates - done, "window ends of the candidate bands")
    done |= candidates
    order = sorted(range(BANDS), key=at_mid.get)
    while True:
        outside = {order[k] for index in (order.index(band) for band in done if holds(band))
                   for k in (index - 1, index + 1) if 0 <= k < BANDS and order[k] not in done}
        if not outside:
            break
        ends(outside, "window ends of the holders' neighbours")
        done |= outside
    holders = sorted(band for band in done if holds(band))
    if not holders:
        raise BenchError("no band holds a ratio's target inside the control window")
    # a holder's rows are its grid alone, one staircase
    oscillator.measure([(band, grid, 0.75 * at_mid[band]) for band in holders], "grid in the bands that hold a target")
    at_mid.update({band: oscillator.at(band, mid) for band in done})
    picks = {target: search_band(at_mid, target) for target in targets}

    # pushing in each band that the logic's search may lock in for a target: settled points at +-5, +-10 mV and
    # the supply range's ends, VCTRL moved with VDD from the lock voltage
    table = corner.folder / "osc_mid.csv"
    table.write_text("band,f_ghz\n" + "".join(f"{band},{f / 1e9!r}\n" for band, f in sorted(at_mid.items())))
    points = []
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
            points += module.push_points(band, vlock, vdd, 0.75 * at_mid[band])
    values = oscillator.settled(points, "pushing points")
    push = [(band, vctrl, supply, f) for (band, vctrl, supply, _), f in zip(points, values)]
    return oscillator, at_mid, picks, holders, push


# pump, detector and dividers

def needs(corner, params):
    text = call([tool("pllmodel"), "needs", "--params", params, "--netlist", corner.netlist], "pllmodel needs")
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
    folder = corner.folder / "pump"
    text = call([sys.executable, HERE / "pump.py", "--model-rows", "--trims", ",".join(map(str, trims))],
                f"pump bench at trims {','.join(map(str, trims))}", corner.environment(folder), long=True)
    _, rows = figures_of(text, "pump bench", rows=("pump", "pump_dc"))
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
    return rows


def bits(name, code, width=5):
    return " ".join(f"{name}{k}={(code >> k) & 1}" for k in range(width))


def operating_point(corner, trim, vpre, band=None):
    """Node voltages of bias, detector, pump and filter with HOLD on, VCTRL at vpre; with a band, of the balanced
    ring too (its operating point fails at ss -40 C, where only the loop stage's corners need it)."""
    deck = (HERE / "loop_start.sp").read_text()
    ring = 0 if band is None else 1
    param = lambda ring: {"start.param": f".param {bits('band', band or 0)} {bits('trim', trim)} "
                                         f"vpre={vpre:.5f} ring={ring}\n"}
    try:
        spice(corner, deck, "start", param(ring))
    except spicerun.RunError:
        if not ring:
            raise
        note("start: no operating point with the ring free; again with the ring held at the hints")
        ring = 2
        spice(corner, deck, "start", param(ring))
    nodes = {}
    for line in (corner.folder / "start_op.txt").read_text().splitlines():
        name, equal, value = line.partition("=")
        name = name.strip()
        if not equal or "#" in name or name.startswith("n.") or name.endswith("branch"):
            continue
        nodes[name] = float(value)
    wanted = ("xcp.vbp", "vbn_vco") + (("outp", "outn", "xvco.p1") if ring else ())
    if any(name not in nodes for name in wanted):
        raise BenchError("start: operating point lacks the pump's, the bias's or the ring's nodes")
    return nodes


def initial_conditions(nodes, prefix, keep):
    lines = [f".ic v({prefix}{name})={value:.6g}" for name, value in nodes.items() if keep(name)]
    return "\n".join(lines) + "\n"


def pfd_timing(corner):
    log = spice(corner, (HERE / "pfd_timing.sp").read_text(), "pfd_timing")
    return deck_figures(log, "pfd_timing", ["pfd_reset_s", "perr_delay_s"])


def divider_delay(corner, band, nodes):
    mode0, mode1 = MODES[STEP_RATIO]
    files = {"div_delay.param": f".param {bits('band', band)} mode0={mode0} mode1={mode1} tstop=5.6n\n",
             "bias.ic": initial_conditions(nodes, "", lambda name: name.startswith("xbias."))}
    log = spice(corner, (HERE / "div_delay.sp").read_text(), "div_delay", files)
    return deck_figures(log, "div_delay", ["div_delay_s"])["div_delay_s"]


# model stage

def parameter_text(corner, oscillator, push, timing, pump):
    lines = ["# model parameters, written by benches/loop.py from this run's block simulations",
             f"corner {corner.name}", f"temp_c {corner.temp:g}", f"vdd_v {corner.vdd:g}",
             f"rscale {corner.rscale:g}", f"cscale {corner.cscale:g}", f"fref_hz {FREF:g}"]
    lines += [f"osc {band} {vctrl:.5f} {f:.9e}" for (band, vctrl), f in sorted(oscillator.table.items())]
    lines += [f"push {band} {vctrl:.5f} {vdd:.5f} {f:.9e}" for band, vctrl, vdd, f in push]
    lines += [f"{name} {value:.4e}" for name, value in timing.items()]
    lines += pump
    return "\n".join(lines) + "\n"


def model_stage(corner):
    begun = time.time()
    # kvdd: the push rows (band, vctrl, vdd, f) from which the model fits each band's pushing
    oscillator, at_mid, picks, holders, kvdd = measure_oscillator(corner)
    note(f"bands holding a target: {' '.join(map(str, holders))}")
    timing = pfd_timing(corner)
    band35 = picks[STEP_RATIO * FREF]
    nodes = operating_point(corner, 15, corner.vdd / 2)
    timing["div_delay_s"] = divider_delay(corner, band35, nodes)

    params = corner.folder / "model.params"
    params.write_text(parameter_text(corner, oscillator, kvdd, timing, []))
    # the trim DAC is linear (slopes at trims 6 to 10 at tt lie within 0.11% of the line through the ends), so the
    # pump is measured at the lowest and the highest trim that the table names and the model interpolates between
    trims = needs(corner, params)
    pump = pump_rows(corner, sorted({trims[0], trims[-1]}))
    params.write_text(parameter_text(corner, oscillator, kvdd, timing, pump))

    # the logic's search may end a band slower than the table's (it takes a band at 98 to 98.6% of the target):
    # a band that the model locks in without pushing points gets them at the model's lock voltage, then the model
    # runs again; any other failure stops the bench
    while True:
        begun_model = time.time()
        done = subprocess.run([str(tool("pllmodel")), "figures", "--params", str(params), "--netlist",
                               str(corner.netlist)], stdout=subprocess.PIPE, text=True, cwd=ROOT)
        if done.returncode not in (0, 1):
            raise BenchError(f"pllmodel figures failed (exit {done.returncode})")
        note(f"pllmodel figures: {time.time() - begun_model:.0f} s")
        found = figures_of(done.stdout, "pllmodel figures")
        pushed = {row[0] for row in kvdd}
        missing = {}
        for r in RATIOS:
            if f"band_n{r}" in found and f"vctrl_n{r}" in found and int(found[f"band_n{r}"]) not in pushed:
                missing.setdefault(int(found[f"band_n{r}"]), found[f"vctrl_n{r}"])
        if not missing:
            if done.returncode:
                raise BenchError("pllmodel figures failed (exit 1)")
            text = done.stdout
            break
        import oscillator as module
        points = [point for band, vlock in sorted(missing.items())
                  for point in module.push_points(band, vlock, corner.vdd, 0.75 * at_mid[band])]
        values = oscillator.settled(points, "pushing points in the model's lock bands")
        kvdd += [(band, vctrl, supply, f) for (band, vctrl, supply, _), f in zip(points, values)]
        params.write_text(parameter_text(corner, oscillator, kvdd, timing, pump))
    required = ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "lock_us", "sij_pp_ps"]
    for ratio in RATIOS:
        required += [f"band_n{ratio}", f"trim_n{ratio}", f"vctrl_n{ratio}", f"settle_cycles_n{ratio}"]
    figures = figures_of(text, "pllmodel figures", required)

    # measured parameters worth a record
    mid = round(corner.vdd / 2, 4)
    volts = sorted(v for (band, v) in oscillator.table if band == band35)
    below = max(v for v in volts if v < mid)
    above = min(v for v in volts if v > mid)
    kvco = (oscillator.at(band35, above) - oscillator.at(band35, below)) / (above - below)
    record = {"kvco_ghz_v": kvco / 1e9, "band_search_n14": band35,
              "bands_holding": len(holders), "pfd_reset_ps": timing["pfd_reset_s"] * 1e12,
              "perr_delay_ps": timing["perr_delay_s"] * 1e12, "div_delay_ps": timing["div_delay_s"] * 1e12}
    for row in pump:
        fields = row.split()
        if fields[0] == "pump":
            record[f"icp_up_ua_t{fields[1]}"] = float(fields[2]) * 1e6
            record[f"icp_dn_ua_t{fields[1]}"] = float(fields[3]) * 1e6
            record[f"q_offset_fc_t{fields[1]}"] = float(fields[4]) * 1e15
        else:
            record[f"icp_dc_ua_t{fields[1]}"] = float(fields[2]) * 1e6
    record["model_stage_s"] = time.time() - begun
    state = {"oscillator": oscillator, "at_mid": at_mid, "kvdd": kvdd, "timing": timing, "pump": pump,
             "params": params}
    return figures, record, state


# loop stage

def preset_text(band, trim, vpre, tref, thold, tstop):
    mode0, mode1 = MODES[STEP_RATIO]
    return (f".param {bits('band', band)} {bits('trim', trim)} mode0={mode0} mode1={mode1}\n"
            f".param vpre={vpre:.5f} tref={tref:.5e} thold={thold:.5e} tstop={tstop:.5e} tmax={TMAX:.1e}\n")


def loop_start_ic(nodes, bank_v):
    """The op's nodes as the loop deck names them; vctrl and the C1 node come from the deck's own preset.

    The ring starts as the oscillator deck starts it: every node at the balanced operating point, the off bank
    switches' floating nodes at their settled level, and a differential kick on outp and outn that moves the bank
    nodes under them by the same step. Ring nodes left at 0 V lift the bank nodes by about 0.45 V through the bank
    capacitors, and at ss 125 C they take about 90 ns to return, with the ring about 0.2% slow meanwhile.
    """
    blocks = ("xbias.", "xpfd.", "xcp.", "xlpf.", "xvco.")
    nets = {"up", "upb", "dn", "dnb", "iref", "vmid", "vbn_vco", "vbn_div", "vbn_c2c", "presetb"}
    keep = lambda name: (name.startswith(blocks) and name != "xlpf.c1n" and ".xb" not in name) or name in nets
    from oscillator import BANK_NODES
    kick = {"outp": RING_KICK_V, "outn": -RING_KICK_V}
    lines = [f".ic v(xpll.{net})={nodes[net] + step:.6g}" for net, step in kick.items()]
    for node in BANK_NODES:
        step = kick["outp" if ".x4.xbp." in node else "outn"] if ".x4." in node else 0.0
        lines.append(f".ic v(xpll.{node})={bank_v[int(node[-1])] + step:.5f}")
    return initial_conditions(nodes, "xpll.", keep) + "\n".join(lines) + "\n"


def run_watched(corner, deck, name, simulated):
    """A long ngspice run with its simulated time reported on stderr about every 30 s."""
    folder = corner.folder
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
    process.wait()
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


def model_step(corner, params, band, trim, vctrl, phase_error, cycles, out, unsettled=False):
    """settle_cycles of the model's step; `unsettled` accepts a run that ends outside 20 ps (exit 1), for the
    comparison, which needs the rows and not the settling."""
    text = call([tool("pllmodel"), "step", "--params", params, "--netlist", corner.netlist,
                 "--ratio", STEP_RATIO, "--band", band, "--trim", trim, "--vctrl", f"{vctrl:.5f}",
                 "--phase-error", f"{phase_error:.4e}", "--cycles", cycles, "--out", out], "pllmodel step",
                allowed=(0, 1) if unsettled else (0,))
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


def prerun(corner, deck, band, trim, vpre, bank_v, name):
    """A pre-run with HOLD on and VCTRL at `vpre`: FB's first edge after START and the ring's frequency over
    whole periods of v(outp) - v(outn) after PRERUN_SKIP."""
    start_state(corner, band, trim, vpre, bank_v)
    (corner.folder / "preset.spice").write_text(preset_text(band, trim, vpre, 1.0, 1.0, PRERUN))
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


def loop_stage(corner, figures, state):
    measure = tool("measure")
    band = int(figures[f"band_n{STEP_RATIO}"])

    # the start band again at the loop deck's time step (a 3.5 ps step reads the ring about 0.05% slow), and the
    # model's cold start again on it, so that the preset is the lock voltage of the ring the transistors run
    oscillator = state["oscillator"]
    params = corner.folder / "loop.params"
    refined = set()
    while band not in refined:
        volts = window_grid(corner.vdd)
        oscillator.measure([(band, volts, 0.75 * state["at_mid"][band])], f"band {band} at the loop's time step",
                           TMAX)
        refined.add(band)
        params.write_text(parameter_text(corner, oscillator, state["kvdd"], state["timing"], state["pump"]))
        text = call([tool("pllmodel"), "figures", "--params", params, "--netlist", corner.netlist],
                    "pllmodel figures on the refined band")
        start = figures_of(text, "pllmodel figures", [f"band_n{STEP_RATIO}", f"trim_n{STEP_RATIO}",
                                                      f"vctrl_n{STEP_RATIO}"])
        band = int(start[f"band_n{STEP_RATIO}"])
    trim = int(start[f"trim_n{STEP_RATIO}"])
    vpre = start[f"vctrl_n{STEP_RATIO}"]

    # the ÷2 starts from a kick and may resolve either way, so FB can come one ring period either side of the
    # pre-run's edge: the run lasts for the model's settling from the worst of the three starts
    ring_period = 1 / (STEP_RATIO * FREF)
    starts = [PHASE_STEP + k * ring_period for k in (-1, 0, 1)]
    settle = max(model_step(corner, params, band, trim, vpre, error, MODEL_CYCLES,
                            corner.folder / f"model_step_start{k}.txt") for k, error in zip((-1, 0, 1), starts))
    cycles = settle + LOCK_CYCLES + MARGIN_CYCLES
    note(f"transistor loop: band {band}, trim {trim}, VCTRL {vpre:.4f} V, {cycles} REF cycles "
         f"(model settles in {settle} from the worst of {', '.join(f'{e * 1e12:.0f}' for e in starts)} ps)")
    bank_v = oscillator.bank()

    # preset corrected by the ring's frequency in the pre-run (HOLD on), and a second pre-run at the corrected
    # preset, which the loop run repeats up to its first REF edge: it places REF 100 ps ahead of an FB edge after
    # START (a loop run at another preset than its pre-run once started its dividers a ring cycle apart)
    kvco = table_kvco(oscillator, band, vpre)
    target = STEP_RATIO * FREF
    deck = (HERE / "loop_tran.sp").read_text()
    fb_edge, f_ring = prerun(corner, deck, band, trim, vpre, bank_v, "prerun")
    correction = (target - f_ring) / kvco
    vloop = vpre + correction
    note(f"pre-run: ring {f_ring / 1e9:.6f} GHz at {vpre:.5f} V, Kvco {kvco / 1e9:.3f} GHz/V, "
         f"preset corrected by {correction * 1e3:+.3f} mV to {vloop:.5f} V")
    fb_edge, f_ring = prerun(corner, deck, band, trim, vloop, bank_v, "prerun2")
    residual = (target - f_ring) / kvco
    note(f"second pre-run: ring {f_ring / 1e9:.6f} GHz at {vloop:.5f} V, {residual * 1e3:+.3f} mV left "
         f"(not applied)")
    first = fb_edge - PHASE_STEP
    tref = first - math.floor(first * FREF) / FREF
    thold = first - 0.5 / FREF
    tstop = first + (cycles - 0.5) / FREF
    (corner.folder / "preset.spice").write_text(preset_text(band, trim, vloop, tref, thold, tstop))
    begun = time.time()
    run_watched(corner, deck, "loop", tstop)
    loop_seconds = time.time() - begun

    c1, c2 = filter_capacitors(corner)
    wave = corner.folder / "loop.txt"
    text = call([measure, "loop", wave, "--vdd", f"{corner.vdd:g}", "--fref", f"{FREF:g}", "--ratio", STEP_RATIO,
                 "--c1", f"{c1:.5e}", "--c2", f"{c2:.5e}", "--lock-cycles", LOCK_CYCLES,
                 "--settle-from", f"{thold:.5e}", "--columns", WAVE_COLUMNS], "measure loop")
    loop = figures_of(text, "measure loop", ["lock_pe_ps", "count_err", "sign_err", "spur_dbc", "power_mw",
                                             "settle_cycles", "vctrl_lock_v"])

    # the model from the transistors' own first phase error, against their phase error at every REF edge
    transistor = corner.folder / "transistor_phase.csv"
    text = call([measure, "phase", wave, "--vdd", f"{corner.vdd:g}", "--columns", WAVE_COLUMNS,
                 "--from", f"{thold:.5e}", "--out", transistor], "measure phase")
    edges = int(figures_of(text, "measure phase", ["edges"])["edges"])
    rows = [line.split(",") for line in transistor.read_text().splitlines()[1:] if line.strip()]
    start_error = float(rows[0][1])
    if min(abs(start_error - error) for error in starts) > 0.3 * ring_period:
        raise BenchError(f"first phase error {start_error * 1e12:.1f} ps, not within 0.3 ring periods of "
                         f"{', '.join(f'{e * 1e12:.0f}' for e in starts)} ps: REF is misplaced")
    if abs(start_error - PHASE_STEP) > 0.3 * ring_period:
        note(f"first phase error {start_error * 1e12:.1f} ps: the ÷2 resolved the other way than in the pre-run")
    model_file = corner.folder / "model_step.txt"
    # the model's step writes one row fewer than the cycles it runs (no row for the last REF edge)
    model_step(corner, params, band, trim, vpre, start_error, edges + 1, model_file, unsettled=True)
    text = call([measure, "agree", model_file, transistor, "--step", f"{start_error:.5e}", "--edges", edges],
                "measure agree")
    agree = figures_of(text, "measure agree", ["agree_pct"])["agree_pct"]

    result = {name: loop[name] for name in ("lock_pe_ps", "count_err", "sign_err", "spur_dbc", "power_mw",
                                            "settle_cycles", "vctrl_lock_v")}
    result |= {"agree_pct": agree, "start_error_ps": start_error * 1e12, "model_settle_cycles": settle,
               "loop_cycles": cycles, "loop_band": band, "loop_trim": trim, "loop_vpre_v": vloop,
               "model_vpre_v": vpre, "preset_correction_mv": correction * 1e3, "preset_residual_mv": residual * 1e3}
    result["loop_run_s"] = loop_seconds
    return result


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
    args = parser.parse_args()
    begun = time.time()
    try:
        tool("pllmodel")
        if args.stage == "loop":
            tool("measure")
        import oscillator  # noqa: F401
        corner = Corner(args, args.stage)
        note(f"{args.stage} stage at {corner.name} {corner.temp:g} C, {corner.vdd:g} V, in {corner.folder}")
        figures, record, state = model_stage(corner)
        show(figures)
        show(record)
        if args.stage == "loop":
            show(loop_stage(corner, figures, state))
    except (BenchError, spicerun.RunError, OSError, KeyError, ImportError) as error:
        print(f"loop.py {args.stage}: FAILED: {error}", file=sys.stderr)
        return 1
    show({"run_s": time.time() - begun})
    return 0


if __name__ == "__main__":
    sys.exit(main())
