"""Settled frequency of the ring with its bias block and its real loads, at a list of oscillator points.

The one oscillator deck writer of the project: benches/vco.py and the model/loop bench both call
measure_points(). A point is (band, vctrl_v, vdd_v); the result is the settled frequency in Hz.
"""

import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spicerun  # noqa: E402

CELLS = ["vco_cell", "bias", "div2", "c2c"]

# the ring's supply-independent tails, the divider and the converter with the 10 fF of its specification;
# without that load the converter's edges stop the transient
LOADS = """Xbias vdd 0 vbn vbn_div vbn_c2c iref vmid vdd 0 bias
Riref vdd iref 30k
xdiv2 outp outn d2p d2n vbn_div vdd 0 div2
xc2c outp outn vdd co cob vbn_c2c vdd 0 c2c
Cco co 0 {10f*cscale}
Ccob cob 0 {10f*cscale}
* start: the operating point is the balanced ring, whose output level is the oscillation's mean, and the off
* bank switches' nodes start at their settled level (bank_levels); a 40 fC differential kick starts it near full swing
ikick outn outp pulse(0 1m 10p 10p 10p 30p 1)
.ic v(d2p)={vs} v(d2n)={vs-0.36}
"""

SETTLE_S = 1.5e-9     # read after this: see the settling run in the oscillator notes
MEASURE_PERIODS = 8  # periods averaged after the settle
STEP_DIV = 80        # time steps a period
STOP_PERIODS = MEASURE_PERIODS + 2.5  # a settled run's length after SETTLE_S, in periods of its guess
MAX_STEP_S = 4e-12   # slow bands stopped on a too-small step at 9.6 ps
RETRIES = []  # every run made again after its first try failed, as a bench's record counts them


BANK_NODES = [f"xvco.x{stage}.xb{side}.s{bit}" for stage in range(1, 5) for side in "pn" for bit in range(5)]
CALIBRATE_S = 24e-9  # band 0 (every bank switch off) run this long to find where the bank nodes settle
TAIL_DROP = 0.29  # the slvt pair's tails below VDD, the operating point's hint (0.28 to 0.37 V balanced at the six points)


def time_step(guess):
    """The transient's step for a frequency guess in Hz (at or below the frequency): a period/STEP_DIV, at most
    MAX_STEP_S. Points compared with each other share it: a period/50 reads 0.15% below a period/80."""
    return min(MAX_STEP_S, 1 / (STEP_DIV * guess))


def deck(header_path, netlist_path, points, guesses, fine=False, bank_v=None, probe=False, hold=False,
         nodeset=None, dump=False, stop_guesses=None, settle_s=SETTLE_S, stop_periods=STOP_PERIODS,
         tail_drop=TAIL_DROP):
    """One ngspice run; each point reports `pointK = f_hz` from MEASURE_PERIODS periods after SETTLE_S.

    bank_v: the settled level of the off bank switches' floating nodes (volts, bit k at index k), set as their
    initial condition; probe: the run instead reports those levels averaged over its last quarter; hold: the ring's
    nodes held at the balanced level for the operating point; fine: a step of 2 ps or less. nodeset: the other
    nodes' levels from a solved operating point (solved_nodes), as hints that let Newton converge without gmin
    stepping; dump: the run instead solves each point's operating point and prints every node; stop_guesses:
    frequencies at or below the real ones that size only the stop time (the step stays the guess's); settle_s:
    the read's start (a reference read later than SETTLE_S, for the staircase check of the oscillator notes);
    stop_periods: the run's length after the read's start in periods of the stop guess (with stop_guesses only;
    the read needs MEASURE_PERIODS + 1 of the real ones at most); tail_drop: the tails' hint (or held level) below
    VDD, in volts.
    """
    lines = ["oscillator points",
             f".include {header_path}",
             f".include {netlist_path}",
             f".include {ROOT / 'spice' / 'vco.sp'}",
             ".options method=trap rshunt=1e12",  # shunt: the op was singular at ss -40 C, VCTRL high
             ".param vc=0.35 vs=0.7 b0=0 b1=0 b2=0 b3=0 b4=0",
             "vdd vdd 0 {vs}",
             "vctrl vctrl 0 {vc}"]
    lines += [f"vb{k} b{k} 0 {{b{k}*vs}}" for k in range(5)]
    lines += ["Xvco vctrl vbn b0 b1 b2 b3 b4 outp outn vdd 0 vco", LOADS]
    # the balanced operating point: hints for Newton, which fails at -40 C with VCTRL high without them;
    # the rerun of a failed point holds the ring there instead
    ring = ["outp", "outn"] + [f"xvco.{half}{stage}" for half in "pn" for stage in (1, 2, 3)]
    lines.append((".ic " if hold else ".nodeset ") + " ".join(f"v({node})={{vs-0.14}}" for node in ring) + " "
                 + " ".join(f"v(xvco.x{stage}.tail)={{vs-{tail_drop:.4g}}}" for stage in range(1, 5)))
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(nodeset.items())))
    if bank_v is not None:
        lines.append(".ic " + " ".join(f"v({node})={bank_v[int(node[-1])]:.5f}" for node in BANK_NODES))
    lines += [".control", "set numdgt=12"]
    for index, ((band, vctrl, vdd), guess) in enumerate(zip(points, guesses)):
        period = 1.0 / guess
        stop_period = period if stop_guesses is None else 1.0 / max(guess, stop_guesses[index])
        length = STOP_PERIODS if stop_guesses is None else stop_periods
        stop = CALIBRATE_S if probe else settle_s + length * stop_period
        step = min(2e-12, period / 150) if fine else time_step(guess)
        lines += [f"alterparam vs={vdd:.5f}", f"alterparam vc={vctrl:.5f}"]
        lines += [f"alterparam b{k}={(band >> k) & 1}" for k in range(5)]
        if dump:
            lines += ["reset", "op", "print all", "destroy all"]
            continue
        lines += ["reset", f"tran {step:.3g} {stop:.4g} 0 {step:.3g}",
                  "let vdiff = v(outp)-v(outn)",
                  "let t1 = -1", "let t2 = -2",
                  f"meas tran t1 when vdiff=0 rise=1 td={settle_s:.4g}",
                  f"meas tran t2 when vdiff=0 rise={MEASURE_PERIODS + 1} td={settle_s:.4g}",
                  f"let point{index} = {MEASURE_PERIODS}/(t2-t1)",
                  f"print point{index}"]
        if probe:
            for bit in range(5):
                lines += [f"meas tran sb avg v(xvco.x1.xbp.s{bit}) from={0.75 * stop:.4g} to={stop:.4g}",
                          f"echo \"bank{bit} = $&sb\""]
            lines += [f"meas tran idd avg i(vdd) from={0.75 * stop:.4g} to={stop:.4g}",
                      f"let pw = -idd*{vdd:.5f}*1e6", "echo \"power_uw = $&pw\""]
        lines.append("destroy all")
    lines += ["echo bench_end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_points(folder, header_path, netlist_path, points, guesses=None, name="points", bank_v=None,
                   nodeset=None, stop_guesses=None, settle_s=SETTLE_S, stop_periods=STOP_PERIODS, solved_drop=None,
                   runner=None):
    """Settled frequencies in Hz of the ring with its bias and real loads at (band, vctrl_v, vdd_v) points.

    folder: run folder (one a worker); header_path: the corner's header (models, .temp, params rscale, cscale,
    cwire); netlist_path: the leaf cells vco_cell, bias, div2 and c2c (spice/vco.sp is included from the tree).
    guesses: optional frequencies in Hz at or below the real ones (they size the time step and the stop time;
    default 2 GHz). bank_v: the floating bank nodes' settled levels from bank_levels(); when None, one
    calibration run at the first point's supply finds them (about a minute). The frequency is the mean of
    MEASURE_PERIODS periods of v(outp)-v(outn) after SETTLE_S. A point whose transient stops (too small a step, or
    no operating point) is run again with the ring held at its balanced level for the operating point, and if it
    stops again, also with a step of 2 ps or less (which reads up to about 0.1% apart from the planned step); the
    first rerun, where solved_drop is given, hints the tails at that level below VDD (a solved operating point's;
    a hint moves no solution, only Newton's path to it) before the ring is held.
    Raises spicerun.RunError when a point does not oscillate or the last rerun fails. nodeset (solved_nodes) and
    stop_guesses (frequencies at or below the real ones, sizing only the stop time), settle_s and stop_periods:
    see deck(). runner(text, name): runs a deck in `folder` and returns its log (a Staircase's runner, in parts);
    default one ngspice run.
    """
    points = [(int(band), float(vctrl), float(vdd)) for band, vctrl, vdd in points]
    guesses = [2e9] * len(points) if guesses is None else [float(g) for g in guesses]
    stops = None if stop_guesses is None else [float(g) for g in stop_guesses]
    if points and bank_v is None:
        bank_v = bank_levels(folder, header_path, netlist_path, points[0][2], name=f"{name}_bank")
    return _run(Path(folder), header_path, netlist_path, points, guesses, 0, name, bank_v, nodeset, stops, settle_s,
                stop_periods, solved_drop, runner=runner)


def bank_levels(folder, header_path, netlist_path, vdd, name="bank", figures=None):
    """Where the off bank switches' nodes settle (volts, bit 0 to 4): band 0 at VMID for CALIBRATE_S.

    Each node hangs from its output through Rs and leaks through its off switch, so it settles near the
    oscillation's mean less the leak's drop (0.43 V at ss 125 C, 0.51 V at ss -40 C) through Rs with its Cb, some
    17 ns; the run starts it at its operating point (the balanced ring's output, within a few mV of the settled
    level: 24 and 60 ns read alike, where a start at 50 mV was still 50 mV low after 24 ns). Started there, a point
    reads its settled frequency after SETTLE_S. figures, when a dict, receives power_uw: the deck's supply power
    (ring, bias block, divider and converter) in that run.
    """
    text = deck(header_path, netlist_path, [(0, vdd / 2, vdd)], [3e9], probe=True)
    log = spicerun.run(text, Path(folder), name)
    values = spicerun.figures(log)
    levels = [values.get(f"bank{bit}") for bit in range(5)]
    if any(level is None or not -0.2 < level < vdd for level in levels) or "power_uw" not in values:
        raise spicerun.RunError(f"{folder}/{name}.log: bank node levels or supply power not measured")
    if figures is not None:
        figures["power_uw"] = values["power_uw"]
    return levels


def solved_nodes(folder, header_path, netlist_path, vdd, bank_v, name="op", every=None):
    """Every node's level at the balanced operating point of band 0 at VMID (volts by node), but the sources, the
    nodes that a deck hints or starts itself (ring, tails, bank nodes, divider outputs) and the devices' internal
    nodes. As a deck's .nodeset they let Newton converge directly (10 to 25 iterations) where the hints alone
    need dynamic gmin stepping (about 2300 iterations, 1.7 s a point at ss -40 C); a point reads within 1.3e-6 of
    its value without them where both converge (eight points at ss -40 C, the oscillator notes). every, when a
    dict, receives every node of the operating point, the skipped ones too (the balanced ring for other decks)."""
    text = deck(header_path, netlist_path, [(0, vdd / 2, vdd)], [3e9], bank_v=bank_v, dump=True)
    log = spicerun.run(text, Path(folder), name)
    ring = {"outp", "outn"} | {f"xvco.{half}{stage}" for half in "pn" for stage in (1, 2, 3)}
    skip = ring | {f"xvco.x{stage}.tail" for stage in range(1, 5)} | {"vdd", "vctrl", "d2p", "d2n"} \
        | {f"b{k}" for k in range(5)} | {node for node in BANK_NODES}
    nodes = {name: float(value) for name, value in re.findall(r"^([a-z][\w.]*) = ([-+0-9.e]+)$", log, re.M)}
    if every is not None:
        every.update(nodes)
    nodes = {node: value for node, value in nodes.items() if node not in skip}
    if len(nodes) < 40:
        raise spicerun.RunError(f"{folder}/{name}.log: the operating point's nodes not printed")
    return nodes


def _run(folder, header_path, netlist_path, points, guesses, level, name, bank_v, nodeset=None, stops=None,
         settle_s=SETTLE_S, stop_periods=STOP_PERIODS, solved_drop=None, tail_drop=TAIL_DROP, runner=None):
    """level 0: as planned, the tails hinted tail_drop below VDD; 1: the ring held for the operating point; 2: that
    and a step of 2 ps or less. A level-0 point that stops is first run again at level 0 with the tails hinted
    solved_drop below VDD, where that is given and differs."""
    if not points:
        return []
    run_name = f"{name}_retry{level}" if level else name
    text = deck(header_path, netlist_path, points, guesses, level == 2, bank_v, hold=level > 0, nodeset=nodeset,
                stop_guesses=stops if level == 0 else None, settle_s=settle_s, stop_periods=stop_periods,
                tail_drop=tail_drop)
    try:
        log = runner(text, run_name) if runner else spicerun.run(text, folder, run_name)
    except spicerun.RunError:
        log = (folder / f"{run_name}.log").read_text()
        # a point that stopped (too small a step, or no operating point) is run again below
        if level == 2 or not re.search(r"^bench_end\s*$", log, re.M):
            raise
    values = spicerun.figures(log)
    result = [values.get(f"point{index}") for index in range(len(points))]
    failed = [index for index, value in enumerate(result) if value is None or not 1e8 < value < 5e10]
    if failed:
        retried(f"{run_name}: {len(failed)} of {len(points)} points run again")
    if failed and stops is not None:
        # a stop guess above the frequency ends the run before its periods: the same start, sized by the guess
        again = _run(folder, header_path, netlist_path, [points[k] for k in failed], [guesses[k] for k in failed],
                     level, f"{name}_long", bank_v, nodeset, settle_s=settle_s, solved_drop=solved_drop, runner=runner)
        for index, value in zip(failed, again):
            result[index] = value
        failed = []
    if failed and level == 0 and solved_drop is not None and f"{solved_drop:.4g}" != f"{tail_drop:.4g}":
        # a hint moves no solution, only Newton's path to it: a point that fails hinted at TAIL_DROP may solve
        # hinted at the ring's own balanced level, and then reads as a first try would (failure notes)
        again = _run(folder, header_path, netlist_path, [points[k] for k in failed], [guesses[k] for k in failed],
                     0, f"{name}_hint", bank_v, nodeset, settle_s=settle_s, tail_drop=solved_drop, runner=runner)
        for index, value in zip(failed, again):
            result[index] = value
        failed = []
    if failed and level < 2:
        again = _run(folder, header_path, netlist_path, [points[k] for k in failed], [guesses[k] for k in failed],
                     level + 1, name, bank_v, nodeset, settle_s=settle_s, solved_drop=solved_drop, runner=runner)
        for index, value in zip(failed, again):
            result[index] = value
        failed = []
    for index in failed:
        band, vctrl, vdd = points[index]
        raise spicerun.RunError(f"{folder}/{run_name}.log: no oscillation measured at band {band}, "
                                f"vctrl {vctrl:.3f} V, vdd {vdd:.3f} V")
    return result


def note(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def retried(what):
    """A run made again after its first try failed: kept in RETRIES and logged as RETRY."""
    RETRIES.append(what)
    note(f"RETRY: {what}")


PART_JOBS = 3  # parts of a deck of several transients run at once, one ngspice thread each


def transient_lengths(deck):
    """The simulated length (seconds) of each `reset` ... `destroy all` group of a deck's control block, or None
    when a group runs no transient (an operating point's dump)."""
    body = deck.partition("set numdgt=12\n")[2].rpartition("echo bench_end\n")[0]
    lengths = []
    for group in body.split("destroy all\n")[:-1]:
        found = re.search(r"^tran \S+ (\S+)", group, re.M)
        if not found:
            return None
        lengths.append(float(found[1]))
    return lengths


def run_parts(deck, name, folder, run, jobs=PART_JOBS):
    """A deck of several bands or points run as up to `jobs` decks side by side, each in its own folder
    (NAME_partK/ of `folder`) with a share of them, the longest first; the parts' logs joined into NAME.log, as one
    deck's. Each band's or point's transient follows a `reset`, which starts it from the deck afresh, so it reads
    the same to the last digit alone or among others (tt 25 C, band 18: 2.813952703083 GHz both). run(text,
    part_folder, simulated) runs one deck and returns its log; part_folder None is `folder` itself, for a deck run
    whole (one group, or a group without a transient). A part that stops raises once every part has ended, with
    the joined log written; it holds bench_end only when every part reached its end."""
    head, _, rest = deck.partition("set numdgt=12\n")
    body, end, tail = rest.rpartition("echo bench_end\n")
    groups = [group + "destroy all\n" for group in body.split("destroy all\n")[:-1]]
    lengths = transient_lengths(deck)
    if not end or lengths is None or len(groups) < 2 or jobs < 2:
        return run(deck, None, sum(lengths or [0.0]))
    length = dict(zip(groups, lengths))
    parts = [[] for _ in range(min(jobs, len(groups)))]
    for group in sorted(groups, key=length.get, reverse=True):
        min(parts, key=lambda part: sum(map(length.get, part))).append(group)
    order = {group: k for k, group in enumerate(groups)}
    texts = [head + "set numdgt=12\n" + "".join(sorted(part, key=order.get)) + end + tail for part in parts]
    from concurrent.futures import ThreadPoolExecutor
    folder = Path(folder)

    def one(k):
        part = folder / f"{name}_part{k}"
        try:
            return run(texts[k], part, sum(map(length.get, parts[k]))), None
        except spicerun.RunError as error:
            return (part / f"{name}.log").read_text(), error

    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        done = list(pool.map(one, range(len(parts))))
    logs = [log for log, _ in done]
    ended = all(re.search(r"^bench_end\s*$", log, re.M) for log in logs)
    joined = "".join(re.sub(r"^bench_end\s*$", "", log, flags=re.M) for log in logs) + ("bench_end\n" if ended else "")
    (folder / f"{name}.sp").write_text(deck)
    (folder / f"{name}.log").write_text(joined)
    errors = [error for _, error in done if error]
    if errors:
        raise errors[0]
    return joined


def equal_steps(low, high, step):
    """Rising voltages from low to high in equal steps near `step`, an even count of them, so that the middle
    (VMID when low and high lie symmetric about it) is a row."""
    count = max(2, 2 * round((high - low) / step / 2))
    return [round(low + (high - low) * k / count, 5) for k in range(count + 1)]


class Staircase:
    """The ring with its bias and real loads at one supply: one transient a band, holding one VCTRL step after
    another, a monotonic staircase of equal steps.

    Each band starts as measure_points starts its points (the off bank switches' floating nodes at their settled
    levels, a differential kick) one step below its first row, read after SETTLE_S and dropped (or, with
    measure's lead False, at its first row, read as a one-row group is); each row is then read after an equal
    step and `hold`, READ_PERIODS periods. A one-row group is read after SETTLE_S, which
    reads about 0.14% low (the oscillator notes): such rows only order and pick bands. The slowest node after a
    step is the coupled varactor gate (20 kOhm with its series capacitor and slice, 0.8 ns at tt); at tt 25 C,
    band 12, a 50 mV step reads within 0.015% of its settled frequency 1.5 ns after it and within 0.002% after
    2.5 ns. The band's rows are that one staircase: a band measured again loses its earlier rows.
    """

    HOLD_S = 2.0e-9
    WINDOW_PERIODS = 3.2
    READ_PERIODS = 2
    RAMP_S = 50e-12

    def __init__(self, folder, header_path, netlist_path, vdd, runner=None, bank_v=None, solve=False):
        self.folder, self.header_path, self.netlist_path, self.vdd = Path(folder), header_path, netlist_path, vdd
        self.folder.mkdir(parents=True, exist_ok=True)
        # runner(text, name, simulated) runs a deck and returns its log; by default in parts side by side
        self.runner = runner or (lambda text, name, simulated: run_parts(
            text, name, self.folder, lambda part, folder, _: spicerun.run(part, folder or self.folder, name)))
        self.table, self.runs, self.bank_v, self.power = {}, 0, bank_v, {}
        self.solve, self.nodeset = solve, None  # solve: every run's .nodeset from one solved operating point
        self.every = {}  # that operating point's every node, the balanced ring's too

    def solved(self):
        if self.solve and self.nodeset is None:
            begun = time.time()
            self.nodeset = solved_nodes(self.folder, self.header_path, self.netlist_path, self.vdd, self.bank(),
                                        every=self.every)
            note(f"oscillator: operating point of band 0 at VMID, {len(self.nodeset)} nodes, "
                 f"{time.time() - begun:.0f} s")
        return self.nodeset

    def tail_drop(self):
        """The ring's tails below VDD at the solved balanced operating point (volts), or None unsolved."""
        tails = [self.every.get(f"xvco.x{stage}.tail") for stage in range(1, 5)]
        if not self.solved() or any(tail is None for tail in tails):
            return None
        return self.vdd - sum(tails) / 4

    def bank(self):
        if self.bank_v is None:
            begun = time.time()
            note(f"oscillator: bank node levels ({CALIBRATE_S * 1e9:.0f} ns of band 0)")
            self.bank_v = bank_levels(self.folder, self.header_path, self.netlist_path, self.vdd, figures=self.power)
            note(f"oscillator: bank node levels {' '.join(f'{v:.4f}' for v in self.bank_v)} V, "
                 f"{time.time() - begun:.0f} s")
        return self.bank_v

    def window(self, guess, windows, k):
        """Row k's read window: WINDOW_PERIODS periods of the guess, or of windows[k] where that is higher."""
        return self.WINDOW_PERIODS / (guess if windows is None else max(guess, windows[k]))

    def times(self, count, guess, hold, windows=None):
        ends, t = [], 0.0
        for k in range(count):
            t += (SETTLE_S if k == 0 else hold) + self.window(guess, windows, k)
            ends.append(t)
        return ends

    def deck(self, groups, max_step, hold, windows=None, ramp=None):
        """One transient a (band, volts, guess_hz) group; `max_step` None takes a period/80 of the guess;
        windows: None, or for each group None or its rows' window frequencies (see measure); `ramp` (seconds)
        each step's ramp instead of RAMP_S."""
        windows = windows or [None] * len(groups)
        width = max(len(volts) for _, volts, _ in groups)
        levels = [f"{{v{k}}}" for k in range(width)]
        points = [f"0 {levels[0]}"]
        for k in range(1, width):
            points += [f"{{t{k}}} {levels[k - 1]}", f"{{t{k} + {ramp or self.RAMP_S:g}}} {levels[k]}"]
        defaults = " ".join([f"b{k}=0" for k in range(5)] + [f"v{k}=0" for k in range(width)] +
                            [f"t{k}={k}" for k in range(1, width)])
        bank = " ".join(f"v({node})={self.bank()[int(node[-1])]:.5f}" for node in BANK_NODES)
        lines = ["oscillator staircases", f".include {self.header_path}", f".include {self.netlist_path}",
                 f".include {ROOT / 'spice' / 'vco.sp'}", ".options method=trap rshunt=1e12",
                 f".param vs={self.vdd:g} {defaults}",
                 "vdd vdd 0 {vs}", "vctrl vctrl 0 pwl(" + " ".join(points) + ")"]
        # each bank bit through 2 kOhm, as a flop's output stage drives the switches' gates: with an ideal source on
        # the gates a staircase stopped on a too-small step (trouble with node vbK#branch; failure notes)
        lines += [f"vb{k} b{k}s 0 {{b{k}*vs}}" for k in range(5)] + [f"rb{k} b{k}s b{k} 2k" for k in range(5)]
        # measure_points' operating-point hints, without which the cold corners' op fails
        ring = ["outp", "outn"] + [f"xvco.{half}{stage}" for half in "pn" for stage in (1, 2, 3)]
        hints = [f"v({node})={{vs-0.14}}" for node in ring] + [f"v(xvco.x{k}.tail)={{vs-{TAIL_DROP:g}}}" for k in range(1, 5)]
        lines += ["Xvco vctrl vbn b0 b1 b2 b3 b4 outp outn vdd 0 vco", LOADS, ".nodeset " + " ".join(hints)]
        if self.solved():
            solved = sorted(self.nodeset.items())
            lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in solved))
        lines += [f".ic {bank}", ".control", "set numdgt=12"]
        for g, (band, volts, guess) in enumerate(groups):
            ends = self.times(len(volts), guess, hold, windows[g])
            padded = list(volts) + [volts[-1]] * (width - len(volts))
            switch = ends[:-1] + [ends[-1] + k * 1e-9 for k in range(1, width - len(volts) + 1)]
            step = max_step or time_step(guess)
            lines += [f"alterparam b{k}={(band >> k) & 1}" for k in range(5)]
            lines += [f"alterparam v{k}={v:.5f}" for k, v in enumerate(padded)]
            lines += [f"alterparam t{k + 1}={t:.5e}" for k, t in enumerate(switch[:width - 1])]
            lines += ["reset", f"tran {step:.3g} {ends[-1]:.5e} 0 {step:.3g}", "let vdiff = v(outp) - v(outn)"]
            for k, end in enumerate(ends):
                read = end - self.window(guess, windows[g], k)
                lines += [f"let a{g}x{k} = -1", f"let b{g}x{k} = -2",
                          f"meas tran a{g}x{k} when vdiff=0 rise=1 td={read:.5e}",
                          f"meas tran b{g}x{k} when vdiff=0 rise={self.READ_PERIODS + 1} td={read:.5e}",
                          f"let step{g}x{k} = {self.READ_PERIODS}/(b{g}x{k} - a{g}x{k})",
                          f"print step{g}x{k}"]
            lines.append("destroy all")
        lines += ["echo bench_end", ".endc", ".end"]
        return "\n".join(lines) + "\n", sum(self.times(len(volts), guess, hold, w)[-1]
                                             for (_, volts, guess), w in zip(groups, windows))

    def measure(self, groups, label, max_step=None, hold=None, replace=True, lead=True, windows=None,
                retry_ramp=None, ramp=None):
        """Frequencies (Hz) of (band, volts, guess_hz) groups into the table; a guess must not exceed the
        frequency, and each group's volts rise in equal steps. `replace` drops a band's earlier rows. A band
        whose transient stops on a too-small step runs again at half the step. `lead` False starts each
        staircase at its first row, read after SETTLE_S, for rows that are not differentiated. windows: by band,
        frequencies of its rows (one a row of volts) that size only the read windows (the step stays the
        guess's; a row's window never shrinks below the guess's periods); without retry_ramp, a band whose read
        fails with them runs again with the guess's windows before it runs at half the step. `retry_ramp`
        (seconds): a band whose read fails runs again at its own step (and its windows) with each step's ramp this
        long (`ramp`; the stops seen were at a ramp's end), and only if it fails again at half the step (with its
        windows); default None."""
        hold = self.HOLD_S if hold is None else hold
        groups = [(band, list(volts), guess) for band, volts, guess in groups if volts]
        for band, volts, _ in groups:
            steps = [b - a for a, b in zip(volts, volts[1:])]
            if any(step <= 0 or abs(step - steps[0]) > 3e-5 for step in steps):  # rows rounded to 10 uV
                raise ValueError(f"band {band}: a staircase rises in equal steps, not {volts}")
        if not groups:
            return
        # a staircase starts one step below its first row, so that every row is read after an equal step
        # (lead False: rows not differentiated, the first one read after SETTLE_S)
        led = {band: lead and len(volts) >= 2 for band, volts, _ in groups}
        simulated = [(band, [round(2 * volts[0] - volts[1], 5)] + volts if led[band] else volts, guess)
                     for band, volts, guess in groups]
        self.runs += 1
        name = f"osc{self.runs}"
        sized = None
        if windows:
            sized = [None if band not in windows else
                     ([windows[band][0]] if led[band] else []) + list(windows[band]) for band, _, _ in groups]
            for (band, volts, _), w in zip(simulated, sized):
                if w is not None and len(w) != len(volts):
                    raise ValueError(f"band {band}: {len(w)} window frequencies for {len(volts)} rows")
        text, stop = self.deck(simulated, max_step, hold, sized, ramp)
        count = sum(len(volts) for _, volts, _ in groups)
        note(f"{name}, {label}: {count} points in {len(groups)} bands, {stop * 1e9:.0f} ns")
        begun = time.time()
        try:
            log = self.runner(text, name, stop)
        except spicerun.RunError:
            log = (self.folder / f"{name}.log").read_text()
            if "Timestep too small" not in log or not re.search(r"^bench_end\s*$", log, re.M):
                raise
            note(f"{name}: a transient stopped on a too-small step")
        note(f"{name}: {time.time() - begun:.0f} s")
        found = spicerun.figures(log)
        again, plain = [], []
        for g, (band, volts, guess) in enumerate(groups):
            values = [found.get(f"step{g}x{k + led[band]}") for k in range(len(volts))]
            if all(value is not None and 1e8 < value < 5e10 for value in values):
                if replace:
                    for key in [key for key in self.table if key[0] == band]:
                        del self.table[key]
                for vctrl, f in zip(volts, values):
                    self.table[band, round(vctrl, 5)] = f
            elif windows and band in windows and not retry_ramp:
                plain.append((band, volts, guess))
            else:
                again.append((band, volts, guess))
        if plain or again:
            retried(f"{name}: bands {' '.join(str(band) for band, _, _ in plain + again)} run again")
        if plain:
            # a window frequency above the row's: the same run with the guess's windows
            self.measure(plain, "again with the guess's windows", max_step, hold, replace, lead)
        if again and retry_ramp and not ramp:
            self.measure(again, f"again at the same step, {retry_ramp * 1e12:.0f} ps ramps", max_step, hold, replace,
                         lead, windows, retry_ramp, ramp=retry_ramp)
        elif again:
            step = (max_step or 3.5e-12) / 2
            if step < 0.5e-12:
                raise spicerun.RunError(f"{self.folder}/{name}.log: band {again[0][0]} has no oscillation")
            self.measure(again, f"again at {step * 1e12:.2g} ps", step, hold, replace, lead,
                         windows if retry_ramp else None)

    def settled(self, points, label, stop_guesses=None, settle_s=SETTLE_S, stop_periods=STOP_PERIODS):
        """Separate settled runs (measure_points) at (band, vctrl, vdd, guess_hz) points, in Hz; stop_guesses,
        settle_s and stop_periods: see deck()."""
        note(f"oscillator, {label}: {len(points)} settled points")
        begun = time.time()
        values = measure_points(self.folder, self.header_path, self.netlist_path, [point[:3] for point in points],
                                [point[3] for point in points], name=label.split()[0], bank_v=self.bank(),
                                nodeset=self.solved(), stop_guesses=stop_guesses, settle_s=settle_s,
                                stop_periods=stop_periods, solved_drop=self.tail_drop(),
                                runner=lambda text, name: self.runner(text, name, sum(transient_lengths(text))))
        note(f"oscillator, {label}: {time.time() - begun:.0f} s")
        return values

    def at(self, band, vctrl):
        return self.table[band, round(vctrl, 5)]

    def rows(self, band):
        return sorted((v, f) for (b, v), f in self.table.items() if b == band)


def push_points(band, vlock, vdd, guess):
    """Pushing points of one band (band, vctrl, vdd, guess_hz): VDD at +-5 and +-10 mV and at the supply range's
    ends (and at the corner's own VDD where that is an end), VCTRL moved with VDD from the lock voltage."""
    vlock = round(vlock, 5)
    supplies = sorted({round(vdd + dv, 5) for dv in (-0.010, -0.005, 0.005, 0.010)} | {SUPPLY_LOW, SUPPLY_HIGH}
                      | ({round(vdd, 5)} if min(abs(vdd - SUPPLY_LOW), abs(vdd - SUPPLY_HIGH)) < 1e-6 else set()))
    return [(band, round(vlock + s - vdd, 5), s, 0.85 * guess) for s in supplies]


SUPPLY_LOW, SUPPLY_HIGH = 0.665, 0.735  # the supply range (measure library: supply_low, supply_high)



# the supply's path at the ripple's rate: the ring with its bias block, the dividers as the top level wires them
# (÷2, its converter and the TSPC divider to FB, the detector's FB input stages as FB's load, fb_load) and the
# output converter into CLKOUT's 10 fF, every block on the rippled supply
CHAIN = """Xbias vdd 0 vbn vbn_div vbn_c2c iref vmid vdd 0 bias
Riref vdd iref 30k
xdiv2 outp outn d2p d2n vbn_div vdd 0 div2
xc2cdiv d2p d2n vdd ck ckb vbn_c2c vdd 0 c2c
Cd_ckb ckb 0 {1f*cscale}
xtspc ck m0 m1 rstb fb vdd 0 tspc_div
xpfd fb vdd 0 pfd_fb
xc2c outp outn vdd co cob vbn_c2c vdd 0 c2c
Cco co 0 {10f*cscale}
Ccob cob 0 {1f*cscale}
ikick outn outp pulse(0 1m 10p 10p 10p 30p 1)
.ic v(d2p)={vs} v(d2n)={vs-0.36}
* the TSPC divider in its reset state, q0..q3 = 1000 (loop deck)
.ic v(xtspc.o0)={vs} v(xtspc.o1)={vs} v(xtspc.o2)=0 v(xtspc.o3)={vs} v(xtspc.q3)=0 v(xtspc.rst)=0
.ic v(xtspc.f0n2)=0 v(xtspc.xf1.n2)=0 v(xtspc.xf2.n2)={vs} v(xtspc.xf3.n2)=0
.ic v(xtspc.fbb)=0 v(fb)={vs} v(xtspc.a)={vs} v(xtspc.bb)=0 v(xtspc.b)={vs}
"""
SUPPLY_COLUMNS = "vdd,osc,fb,clkout"

# the paths by which the supply reaches the ring, each of which a supply deck can hold at its DC level (the
# breakdown of the ring's answer, oscillator notes): the band and mode bits on a clean supply; the tails' gate
# VBN_VCO held at its operating point through a 1 ms low-pass copy; the coupled varactors' gate resistors on a clean
# supply; the bank switches' nodes held at their settled level through L and R (a short at the ripple's rate, open
# at the ring's); VCTRL ground-referred; the load resistors on a clean supply; the dividers, detector and output
# converter on a clean supply; the bias block on a clean supply
HOLDS = ("bits", "tails", "gates", "switches", "vctrl", "loads", "chain", "bias")
HOLD_RING = {"loads": ("vco_cell", ("R1", "R2"), "vdd_load"), "gates": ("vco_cell_tune", ("Rg1", "Rg2"), "vdd_gate")}
SWITCH_HOLD_HZ = 300e6  # the switch node's hold resonates here with the bank capacitor, damped to Q = 1
UNIT_CB = 2.1e-15  # the bank's unit capacitor (vco_cell_bank), before the corner's cscale


def held_ring(netlist_text, hold):
    """The ring's subcircuits again, renamed (suffix _h), with the paths of `hold` cut inside them: the load
    resistors' and the gate resistors' supply pins on global nodes vdd_load and vdd_gate, and each bank switch node
    S<k> tied through L and R to global node vs_hold<k>. Raises ValueError when a subcircuit or a device that a
    hold names is not in the netlist."""
    import math
    names = ("vco_cell", "vco_cell_tune", "vco_cell_bank")
    blocks = {}
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends\b[^\n]*$", netlist_text, re.M | re.S | re.I)
        if not match:
            raise ValueError(f"held ring: no subcircuit {name} in the cell netlist")
        blocks[name] = match.group(0).splitlines()
    for path, (block, devices, node) in HOLD_RING.items():
        if path not in hold:
            continue
        for device in devices:
            rows = [k for k, line in enumerate(blocks[block]) if line.split()[:1] == [device]]
            fields = blocks[block][rows[0]].split() if len(rows) == 1 else []
            if len(rows) != 1 or "VDD" not in fields[1:3]:
                raise ValueError(f"held ring: no single {device} on VDD in {block}")
            fields[fields.index("VDD", 1)] = node
            blocks[block][rows[0]] = " ".join(fields)
    if "switches" in hold:
        for k in range(5):
            if not any(line.split()[:1] == [f"Cb{k}"] for line in blocks["vco_cell_bank"]):
                raise ValueError(f"held ring: no Cb{k} in vco_cell_bank")
            cap = UNIT_CB * 2 ** k
            w = 2 * math.pi * SWITCH_HOLD_HZ
            blocks["vco_cell_bank"][-1:-1] = [f"Lhold{k} S{k} SH{k} {1 / (w * w * cap):.4g}",
                                              f"Rhold{k} SH{k} vs_hold{k} {1 / (w * cap):.4g}"]
    text = "\n".join("\n".join(blocks[name]) for name in names) + "\n"
    text += (ROOT / "spice" / "vco.sp").read_text()
    for name in ("vco_cell_tune", "vco_cell_bank", "vco_cell"):
        text = re.sub(rf"(?<![\w.]){name}(?![\w.])", f"{name}_h", text, flags=re.I)
    text = re.sub(r"^(\.subckt|\.ends)\s+vco(?=\s|$)", r"\1 vco_h", text, flags=re.M | re.I)
    if not re.search(r"^\.subckt vco_h ", text, re.M):
        raise ValueError("held ring: no subcircuit vco in spice/vco.sp")
    return text


# Nodes that only leakage reaches in a deck's start state: series nodes between two devices that are off, and the
# converter's enable flop at the mid-rail clock of an operating point (its self-biased inverters sit at their trip
# point whatever the input). At -40 C each carries a few pA against 1e-12 S of shunt, so Newton cannot settle them:
# an operating point with them free failed at ss -40 C (supply decks, the loop start with the ring, VCTRL's
# capacitance) and, with a full .nodeset of a solution, still failed; held, the rest converges (failure notes). Their
# level is arbitrary, as a dynamic node's is, so they start at mid-rail: the first clock edges set the converters'
# and the TSPC divider's, and the detector's (HOLD on) drive nothing that a deck reads. Found by solving each deck
# with 10 and 100 GOhm from every node: every other node moved by under 2 mV (the bias block's 16 MOhm node), these
# by 5 to 250 mV.
C2C_DYNAMIC = ("m1", "s2")  # the enable flop with EN high: c2mos master and slave series nodes
PFD_HELD = ("and1", "db1", "npe", "nrst", "ua1", "xup.xa", "xup.ya", "xdn.xa", "xdn.ya")  # HOLD high, REF low
TSPC_RESET = ("f0n1", "f0c", "xf1.s", "xf1.c", "xf2.s", "xf3.n1", "xf3.c")  # the reset state, CK high at the op


def fb_load(netlist_text):
    """Subcircuit `pfd_fb FB VDD VSS`: the detector's FB input stages as the pfd subcircuit draws them, every
    device whose gate is FB, every device whose gate one of those drives, and the wires on their nodes. In an open
    loop deck REF is low and HOLD on, so the rest of the detector switches nothing, while it costs each time step
    as much as its transistors' share (148 of the supply deck's 444); left out with it is the DN flop's clock input
    on the second stage's output. Raises ValueError when the pfd subcircuit, its FB input or a stage's supply is
    not as expected."""
    match = re.search(r"^\.subckt\s+pfd\s+([^\n]*)\n(.*?)^\.ends\b", netlist_text, re.M | re.S | re.I)
    if not match:
        raise ValueError("FB load: no subcircuit pfd in the cell netlist")
    ports = [port.lower() for port in match[1].split()]
    if len(ports) != 10 or ports[1] != "fb":
        raise ValueError(f"FB load: pfd's ports {ports}, FB second of ten expected")
    supplies = {ports[-2], ports[-1]}
    devices, wires = [], []
    for line in match[2].splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "Nn":
            devices.append(words)
        elif words and words[0][0] in "Cc":
            wires.append(words)
    kept, driven, nodes = [], {"fb"}, {"fb"}
    for stage in (1, 2):
        found = [words for words in devices if words[2].lower() in driven]
        if not found:
            raise ValueError(f"FB load: no device of stage {stage} of pfd's FB input")
        for words in found:
            if words[3].lower() not in supplies or words[4].lower() not in supplies:
                raise ValueError(f"FB load: {words[0]} of pfd's FB input is not an inverter's device")
        kept += found
        driven = {words[1].lower() for words in found}
        nodes |= driven
    kept += [words for words in wires if {words[1].lower(), words[2].lower()} <= nodes | supplies]
    return "\n".join([".subckt pfd_fb FB VDD VSS"] + [" ".join(words) for words in kept] + [".ends pfd_fb"]) + "\n"


def dynamic_nodes(c2c=(), pfd=None, tspc=None):
    """The leakage-only nodes of the converters `c2c`, the detector `pfd` with HOLD on and the TSPC divider `tspc`
    in its reset state, by instance name."""
    nodes = [f"{x}.{node}" for x in c2c for node in C2C_DYNAMIC]
    nodes += [f"{pfd}.{node}" for node in PFD_HELD] if pfd else []
    nodes += [f"{tspc}.{node}" for node in TSPC_RESET] if tspc else []
    return nodes


def initial_solution(log):
    """Every node's level (volts by node) from the 'Initial Transient Solution' that ngspice prints in batch mode;
    devices' internal nodes and branch currents left out."""
    at = log.find("Initial Transient Solution")
    if at < 0:
        raise spicerun.RunError("no initial transient solution in the log")
    nodes = {}
    for line in log[at:].splitlines()[1:]:
        match = re.match(r"^([a-z][\w.]*)\s+([-+0-9.e]+)\s*$", line)
        if match:
            nodes[match[1]] = float(match[2])
        elif nodes and line.strip() and "#" not in line.split()[0]:
            break
    if len(nodes) < 40:
        raise spicerun.RunError("the initial transient solution lists too few nodes")
    return nodes


def supply_deck(header_path, netlist_path, vdd, band, vctrl, mode, bank_v, nodeset, ripple_v, ripple_hz, ripple_at,
                stop, step, release=0.5e-9, wave="supply.txt", hold=(), start=None, op_only=False):
    """One open-loop run with `ripple_v` peak at `ripple_hz` on VDD from `ripple_at`, switched on at a zero
    crossing (an open-loop ring has no phase mean to keep, so one full-amplitude source), VCTRL held `vdd - vctrl`
    below VDD (the filter holds it so above its zero), the band and mode bits driven from VDD as the logic's flops
    drive them (a bit at 1 is VDD, ripple included), the TSPC divider at `mode` (m0, m1) released at `release`;
    writes `wave` (SUPPLY_COLUMNS) and ngspice's own run-time account (rusage) into its log. `hold`: paths of HOLDS
    held at their DC level (the breakdown of the ring's answer; the model bench holds none). The start: the ÷2's
    master held as the loop start holds it, the leakage-only nodes at mid-rail (dynamic_nodes), every other node
    hinted by `start` (a solved operating point of this deck, initial_solution) where given; op_only: two time
    steps, for that solution."""
    unknown = set(hold) - set(HOLDS)
    if unknown:
        raise ValueError(f"supply deck: unknown hold {sorted(unknown)}")
    lines = ["supply answer",
             f".include {header_path}",
             f".include {netlist_path}",
             f".include {ROOT / 'spice' / 'vco.sp'}",
             ".options method=trap rshunt=1e12",
             f".param vs={vdd:.5f} vc={vctrl:.5f} vr={ripple_v:g} fr={ripple_hz:g} tr={ripple_at:.5e}",
             "vdd vdd vr {vs}",
             "vrip vr 0 sin(0 {vr} {fr} {tr} 0 0)",
             "vctrl vctrl 0 {vc}" if "vctrl" in hold else "vctrl vdd vctrl {vs-vc}"]
    if hold:
        lines.append("vclean vdd_clean 0 {vs}")
    # a bit at 1 on the flop's supply: the rippled VDD, or the clean one when the bits are held
    high = "vdd_clean" if "bits" in hold else "vdd"
    lines += [f"vb{k} b{k} {high if band >> k & 1 else 0} 0" for k in range(5)]
    lines += [f"vm{k} m{k} {high if mode[k] else 0} 0" for k in range(2)]
    lines += [f"vrstb rstbsrc 0 pwl(0 0 {release:.4e} 0 {release + 20e-12:.4e} {vdd:.5f})", "rrstb rstbsrc rstb 1k"]
    ring = ["outp", "outn"] + [f"xvco.{half}{stage}" for half in "pn" for stage in (1, 2, 3)]
    hints = [f"v({node})={{vs-0.14}}" for node in ring] + [f"v(xvco.x{k}.tail)={{vs-{TAIL_DROP:g}}}" for k in range(1, 5)]
    chain = CHAIN
    inside = {"loads", "gates", "switches"} & set(hold)
    if inside:
        lines += [".global vdd_load vdd_gate " + " ".join(f"vs_hold{k}" for k in range(5)),
                  held_ring(Path(netlist_path).read_text(), hold)]
        lines += [f"vtie_{path} vdd_{path[:-1]} {'vdd_clean' if path in hold else 'vdd'} 0"
                  for path in ("loads", "gates")]
        # a switch node's settled level: an off switch's node at its calibrated level, an on switch's drain at VSS
        lines += [f"vsh{k} vs_hold{k} 0 {0.0 if band >> k & 1 else bank_v[k]:.5f}" for k in range(5)]
    if "tails" in hold:
        lines += ["* the tails' gate held at VBN_VCO's operating point: a 1 ms low-pass copy",
                  "ehold_vbn vbn_copy 0 vbn 0 1", "rhold_vbn vbn_copy vbn_slow 1meg", "chold_vbn vbn_slow 0 1n",
                  "ehold_vbnh vbnh 0 vbn_slow 0 1"]
    if "chain" in hold:
        chain = "\n".join(re.sub(r"(?<=\s)vdd(?=\s)", "vdd_clean", line) if line.split()[0].lower() in
                          ("xdiv2", "xc2cdiv", "xtspc", "xpfd", "xc2c") else line for line in chain.splitlines()) + "\n"
    if "bias" in hold:
        chain = "\n".join(re.sub(r"(?<=\s)vdd(?=\s)", "vdd_clean", line) if line.split()[0].lower() in
                          ("xbias", "riref") else line for line in chain.splitlines()) + "\n"
    vbn = "vbnh" if "tails" in hold else "vbn"
    lines += [fb_load(Path(netlist_path).read_text()),
              f"Xvco vctrl {vbn} b0 b1 b2 b3 b4 outp outn vdd 0 {'vco_h' if inside else 'vco'}", chain,
              ".nodeset " + " ".join(hints)]
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(nodeset.items())))
    lines.append(".ic " + " ".join(f"v({node})={bank_v[int(node[-1])]:.5f}" for node in BANK_NODES))
    # the ÷2's master at a balanced clock sits at its latches' metastable point (0.2 V apart between 10 and
    # 100 GOhm shunts at ff -40 C): held in the state the loop start holds it, slave out high, master tracking low
    held = dynamic_nodes(("xc2c", "xc2cdiv"), tspc="xtspc")
    lines.append(".ic v(xdiv2.mq)={vs-0.36} v(xdiv2.mqb)={vs}")
    lines.append(".ic " + " ".join(f"v({node})={{vs/2}}" for node in held))
    if start:
        started = set(re.findall(r"v\(([\w.]+)\)", "".join(line for line in CHAIN.splitlines(True)
                                                          if line.startswith(".ic"))))
        # the select stack's bbp is set by the mode (at ratio 14 a PMOS passes it low), which another band's
        # run may differ in
        fixed = set(held) | set(BANK_NODES) | started | {"xdiv2.mq", "xdiv2.mqb", "vdd", "vr", "vctrl", "rstbsrc",
                                                          "m0", "m1", "xtspc.bbp"} | {f"b{k}" for k in range(5)}
        lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(start.items())
                                             if node not in fixed))
    if op_only:
        lines += [f".tran {step:.3g} {2 * step:.3g} 0 {step:.3g}", ".control", "run", "echo bench_end", ".endc",
                  ".end"]
        return "\n".join(lines) + "\n"
    lines += [f".tran {step:.3g} {stop:.5e} 0 {step:.3g}", ".control", "save v(vdd) v(outp) v(outn) v(fb) v(co)", "run",
              f"wrdata {wave} v(vdd) v(outp)-v(outn) v(fb) v(co)", "rusage all", "echo bench_end", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"
