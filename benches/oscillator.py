"""Settled frequency of the ring with its bias block and its real loads, at a list of oscillator points.

The one oscillator deck writer of the project: benches/vco.py and the model/loop bench both call
measure_points(). A point is (band, vctrl_v, vdd_v); the result is the settled frequency in Hz.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spicerun  # noqa: E402

CELLS = ["vco_cell", "bias", "div2", "c2c"]

# the ring's supply-independent tails, the divider and the converter with the 10 fF of its specification;
# without that load the converter's edges stop the transient
LOADS = """Xbias vdd vbn vbn_div vbn_c2c iref vmid vdd 0 bias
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
MAX_STEP_S = 4e-12   # slow bands stopped on a too-small step at 9.6 ps


BANK_NODES = [f"xvco.x{stage}.xb{side}.s{bit}" for stage in range(1, 5) for side in "pn" for bit in range(5)]
CALIBRATE_S = 80e-9  # band 0 (every bank switch off) run this long to find where the floating bank nodes settle


def deck(header_path, netlist_path, points, guesses, fine=False, bank_v=None, probe=False, hold=False):
    """One ngspice run; each point reports `pointK = f_hz` from MEASURE_PERIODS periods after SETTLE_S.

    bank_v: the settled level of the off bank switches' floating nodes (volts, bit k at index k), set as their
    initial condition; probe: the run instead reports those levels averaged over its last quarter; hold: the ring's
    nodes held at the balanced level for the operating point; fine: a step of 2 ps or less.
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
                 + " ".join(f"v(xvco.x{stage}.tail)={{vs-0.42}}" for stage in range(1, 5)))
    if bank_v is not None:
        lines.append(".ic " + " ".join(f"v({node})={bank_v[int(node[-1])]:.5f}" for node in BANK_NODES))
    lines.append(".control")
    for index, ((band, vctrl, vdd), guess) in enumerate(zip(points, guesses)):
        period = 1.0 / guess
        stop = CALIBRATE_S if probe else SETTLE_S + (MEASURE_PERIODS + 2.5) * period
        step = min(2e-12, period / 150) if fine else min(MAX_STEP_S, period / STEP_DIV)
        lines += [f"alterparam vs={vdd:.5f}", f"alterparam vc={vctrl:.5f}"]
        lines += [f"alterparam b{k}={(band >> k) & 1}" for k in range(5)]
        lines += ["reset", f"tran {step:.3g} {stop:.4g} 0 {step:.3g}",
                  "let vdiff = v(outp)-v(outn)",
                  "let t1 = -1", "let t2 = -2",
                  f"meas tran t1 when vdiff=0 rise=1 td={SETTLE_S:.4g}",
                  f"meas tran t2 when vdiff=0 rise={MEASURE_PERIODS + 1} td={SETTLE_S:.4g}",
                  f"let fpt = {MEASURE_PERIODS}/(t2-t1)",
                  f"echo \"point{index} = $&fpt\""]
        if probe:
            for bit in range(5):
                lines += [f"meas tran sb avg v(xvco.x1.xbp.s{bit}) from={0.75 * stop:.4g} to={stop:.4g}",
                          f"echo \"bank{bit} = $&sb\""]
            lines += [f"meas tran idd avg i(vdd) from={0.75 * stop:.4g} to={stop:.4g}",
                      f"let pw = -idd*{vdd:.5f}*1e6", "echo \"power_uw = $&pw\""]
        lines.append("destroy all")
    lines += ["echo bench_end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_points(folder, header_path, netlist_path, points, guesses=None, name="points", bank_v=None):
    """Settled frequencies in Hz of the ring with its bias and real loads at (band, vctrl_v, vdd_v) points.

    folder: run folder (one a worker); header_path: the corner's header (models, .temp, params rscale, cscale,
    cwire); netlist_path: the leaf cells vco_cell, bias, div2 and c2c (spice/vco.sp is included from the tree).
    guesses: optional frequencies in Hz at or below the real ones (they size the time step and the stop time;
    default 2 GHz). bank_v: the floating bank nodes' settled levels from bank_levels(); when None, one
    calibration run at the first point's supply finds them (about a minute). The frequency is the mean of
    MEASURE_PERIODS periods of v(outp)-v(outn) after SETTLE_S. A point whose transient stops (too small a step, or
    no operating point) is run again with the ring held at its balanced level for the operating point, and if it
    stops again, also with a step of 2 ps or less (which reads up to about 0.1% apart from the planned step).
    Raises spicerun.RunError when a point does not oscillate or the last rerun fails.
    """
    points = [(int(band), float(vctrl), float(vdd)) for band, vctrl, vdd in points]
    guesses = [2e9] * len(points) if guesses is None else [float(g) for g in guesses]
    if points and bank_v is None:
        bank_v = bank_levels(folder, header_path, netlist_path, points[0][2], name=f"{name}_bank")
    return _run(Path(folder), header_path, netlist_path, points, guesses, 0, name, bank_v)


def bank_levels(folder, header_path, netlist_path, vdd, name="bank", figures=None):
    """Where the off bank switches' floating nodes settle (volts, bit 0 to 4): band 0 at VMID for CALIBRATE_S.

    They charge through the off switch on each negative swing and settle over tens of nanoseconds (at ss 125 C
    from 0 to about 55 mV); started there, a point reads its settled frequency after SETTLE_S. figures, when a
    dict, receives power_uw: the deck's supply power (ring, bias block, divider and converter) in that run.
    """
    text = deck(header_path, netlist_path, [(0, vdd / 2, vdd)], [3e9], bank_v=[0.03] * 5, probe=True)
    log = spicerun.run(text, Path(folder), name)
    values = spicerun.figures(log)
    levels = [values.get(f"bank{bit}") for bit in range(5)]
    if any(level is None or not -0.2 < level < vdd for level in levels) or "power_uw" not in values:
        raise spicerun.RunError(f"{folder}/{name}.log: bank node levels or supply power not measured")
    if figures is not None:
        figures["power_uw"] = values["power_uw"]
    return levels


def _run(folder, header_path, netlist_path, points, guesses, level, name, bank_v):
    """level 0: as planned; 1: the ring held for the operating point; 2: that and a step of 2 ps or less."""
    if not points:
        return []
    run_name = f"{name}_retry{level}" if level else name
    text = deck(header_path, netlist_path, points, guesses, level == 2, bank_v, hold=level > 0)
    try:
        log = spicerun.run(text, folder, run_name)
    except spicerun.RunError:
        log = (folder / f"{run_name}.log").read_text()
        # a point that stopped (too small a step, or no operating point) is run again below
        if level == 2 or not re.search(r"^bench_end\s*$", log, re.M):
            raise
    values = spicerun.figures(log)
    result = [values.get(f"point{index}") for index in range(len(points))]
    failed = [index for index, value in enumerate(result) if value is None or not 1e8 < value < 5e10]
    if failed and level < 2:
        again = _run(folder, header_path, netlist_path, [points[k] for k in failed], [guesses[k] for k in failed],
                     level + 1, name, bank_v)
        for index, value in zip(failed, again):
            result[index] = value
        failed = []
    for index in failed:
        band, vctrl, vdd = points[index]
        raise spicerun.RunError(f"{folder}/{run_name}.log: no oscillation measured at band {band}, "
                                f"vctrl {vctrl:.3f} V, vdd {vdd:.3f} V")
    return result
