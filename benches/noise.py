import re
import subprocess
import sys
import time
from pathlib import Path

import oscillator
import spicerun

ROOT = spicerun.ROOT

KICKS = 16           # kicks of the small charge, at phases k * 7 / 16 of a cycle
BIG_EVERY = 4        # every fourth phase kicked again with twice the charge, for the linearity check
KICK_SPACING = 7     # periods from kick to kick: 3 to settle (2 moved the dc value by 5% of the rms), 3.5 read
LEAD, SETTLE = 3.5, 3  # periods read before a kick, and skipped after it
KICK_CHARGE = 0.5e-15  # shifts of 0.1 to 1 ps; twice it reads within 3% (isf_linear_pct, seven points)
KICK_EDGE = 3e-12
KICK_FLAT = 4e-12    # a 10 ps pulse, 3% of a period at 3.5 GHz
FIRST_KICK = 9e-9    # its read from 8 ns: the start's period rings for 8 ns (0.06 ps at 5 ns, 0.008 ps at 9 ns)
STEPS_A_PERIOD = 100
LEVELS = 8           # stage bias points for .noise, equally spaced over a cycle
NOISE_POINTS = "dec 1 1e4 1e8 1"  # 10 kHz .. 100 MHz, the decades the model joins; the last 1: every device's share
STAGE = "xst"
ISF_COLUMNS = "vdiff,inp,inn,outp,outn"


def note(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def kick_plan(f0):
    """(start, stop, charge) of every kick: phase k * 7 / KICKS of the guess's period, every BIG_EVERY-th phase once
    more with twice the charge KICK_SPACING periods later (the same phase within the guess's error)."""
    period = 1 / f0
    kicks, slot = [], 0
    for k in range(KICKS):
        phase = (7 * k % KICKS) / KICKS
        for charge in (KICK_CHARGE, 2 * KICK_CHARGE) if k % BIG_EVERY == 0 else (KICK_CHARGE,):
            start = FIRST_KICK + (slot * KICK_SPACING + phase) * period
            kicks.append((start, start + 2 * KICK_EDGE + KICK_FLAT, charge))
            slot += 1
    return kicks


def isf_deck(header, netlist, band, vctrl, vdd, f0, bank_v, nodeset, kicks, wave):
    """The oscillator deck of benches/oscillator.py (its LOADS, hints, solved nodes and bank levels) at one
    point, with a pulsed current source into OUTP carrying the kicks."""
    period = 1 / f0
    stop = kicks[-1][1] + (KICK_SPACING - 0.5) * period
    step = period / STEPS_A_PERIOD
    points = ["0 0"]
    for start, end, charge in kicks:
        current = charge / (KICK_EDGE + KICK_FLAT)
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                   f"{end - KICK_EDGE:.6e} {current:.6e}", f"{end:.6e} 0"]
    ring = ["outp", "outn"] + [f"xvco.{half}{stage}" for half in "pn" for stage in (1, 2, 3)]
    hints = [f"v({node})={{vs-0.14}}" for node in ring] + [f"v(xvco.x{k}.tail)={{vs-0.29}}" for k in range(1, 5)]
    lines = ["ring impulse sensitivity", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'vco.sp'}", ".options method=trap rshunt=1e12",
             f".param vs={vdd:.5f}", "vdd vdd 0 {vs}", f"vctrl vctrl 0 {vctrl:.5f}"]
    lines += [f"vb{k} b{k} 0 {'{vs}' if (band >> k) & 1 else 0}" for k in range(5)]
    lines += ["Xvco vctrl vbn b0 b1 b2 b3 b4 outp outn vdd 0 vco", oscillator.LOADS,
              ".nodeset " + " ".join(hints)]
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(nodeset.items())))
    lines.append(".ic " + " ".join(f"v({node})={bank_v[int(node[-1])]:.5f}" for node in oscillator.BANK_NODES))
    # kicks: current into outp
    lines.append("iisf 0 outp pwl(" + points[0])
    lines += ["+ " + " ".join(points[k:k + 4]) for k in range(1, len(points), 4)]
    lines[-1] += ")"
    lines += [".control", "set numdgt=12", f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
              "let vdiff = v(outp) - v(outn)",
              f"wrdata {wave} vdiff v(xvco.p3) v(xvco.n3) v(outp) v(outn)",
              "echo bench_end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tool_output(command, what):
    done = subprocess.run([str(part) for part in command], stdout=subprocess.PIPE, text=True, cwd=ROOT)
    if done.returncode:
        raise spicerun.RunError(f"{what} failed (exit {done.returncode})")
    return done.stdout


def ring_isf(measure, folder, header, netlist, band, vctrl, vdd, f0, bank_v, nodeset):
    """isf rows, level rows and the figures of `measure isf` from one kicked transient at (band, vctrl, vdd); f0
    the ring's frequency there (the lock target)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kicks = kick_plan(f0)
    table = folder / "isf_kicks.csv"
    table.write_text("start_s,stop_s,charge_c\n" + "".join(f"{a:.6e},{b:.6e},{q:.6e}\n" for a, b, q in kicks))
    wave = folder / "isf_wave.txt"
    wave.unlink(missing_ok=True)
    begun = time.time()
    spicerun.run(isf_deck(header, netlist, band, vctrl, vdd, f0, bank_v, nodeset, kicks, wave.name), folder, "isf")
    seconds = time.time() - begun
    note(f"isf: {len(kicks)} kicks, {seconds:.0f} s")
    text = tool_output([measure, "isf", wave, "--columns", ISF_COLUMNS, "--kicks", table,
                        "--levels", LEVELS, "--lead", LEAD, "--settle", SETTLE], "measure isf")
    rows = [line for line in text.splitlines() if line.split()[:1] in (["isf"], ["level"])]
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            figures[match[1]] = float(match[2])
        elif line.strip() and line.split()[0] not in ("isf", "level"):
            raise spicerun.RunError(f"measure isf: unparsed line {line!r}")
    figures["isf_run_s"] = seconds
    return rows, figures


def noise_deck(header, netlist, band, vctrl, vdd, levels, trim, stem, nodeset=None):
    """.noise of one ring stage (instance xst) with its inputs and outputs held at the oscillation's levels at
    each phase, VBN from the bias block loaded by four tails, the sense current of OUTP through a 1 V/A
    transresistance; then of the
    pump with both switches on, VCTRL held at the lock voltage, its IREF from the bias block."""
    lines = ["ring stage and pump noise", f".include {header}", f".include {netlist}",
             # 1 TOhm from every node, as the ISF deck has: without it a level's operating point failed at tt -40 C
             # (failure notes); its current noise lies some 48 dB under the filter resistor's on the 16 MOhm node
             ".options method=trap rshunt=1e12",
             f".param vs={vdd:.5f} vip={vdd:.4f} vin={vdd:.4f} vop={vdd:.4f} von={vdd:.4f}",
             "vdd vdd 0 {vs}", f"vctrl vctrl 0 {vctrl:.5f}",
             "Xbias vdd 0 vbn vbn_div vbn_c2c iref vmid vdd 0 bias"]
    lines += [f"vb{k} b{k} 0 {vdd if (band >> k) & 1 else 0}" for k in range(5)]
    lines += ["vinp inp 0 dc {vip} ac 1", "vinn inn 0 {vin}",
              f"{STAGE} inp inn sp sn vctrl vbn b0 b1 b2 b3 b4 vdd 0 vco_cell",
              "vsp sp fp 0", "vfp fp 0 {vop}", "vsn sn fn 0", "vfn fn 0 {von}", "hsense sense 0 vsp 1"]
    # the other three tails on VBN, so that its noise sees the ring's gate load
    lines += [f"xload{k} inp inn fp fn vctrl vbn b0 b1 b2 b3 b4 vdd 0 vco_cell" for k in range(1, 4)]
    # pump on: both switches closed, its output held at the lock voltage
    lines += ["vup up 0 dc {vs} ac 1", "vupb upb 0 0", "vdn dn 0 {vs}", "vdnb dnb 0 0"]
    lines += [f"vt{k} trim{k} 0 {vdd if (trim >> k) & 1 else 0}" for k in range(5)]
    lines += ["xcp up upb dn dnb cpo iref trim0 trim1 trim2 trim3 trim4 vdd 0 cp",
              "vcpo cpo cph 0", f"vcph cph 0 {vctrl:.5f}", "hcp cpsense 0 vcpo 1"]
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({node})={value:.8g}" for node, value in sorted(nodeset.items())))
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "set numdgt=10"]
    plot = 0
    for k, (phase, vip, vin, vop, von) in enumerate(levels):
        lines += [f"alterparam vip={vip:.6f}", f"alterparam vin={vin:.6f}", f"alterparam vop={vop:.6f}",
                  f"alterparam von={von:.6f}", "reset", f"noise v(sense) vinp {NOISE_POINTS}",
                  f"setplot noise{plot + 1}", f"wrdata {stem}{k}.txt all"]
        plot += 2
    lines += ["noise v(cpsense) vup " + NOISE_POINTS, f"setplot noise{plot + 1}", f"wrdata {stem}_cp.txt all",
              "echo bench_end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


BIAS_NODES = ("vbn", "vbn_div", "vbn_c2c", "iref", "vmid")


def device_noise(measure, folder, header, netlist, band, vctrl, vdd, level_rows, trim, solved_bias=None):
    """ring_noise rows (a phase each) and the cp_noise row, from one ngspice run of .noise analyses. solved_bias:
    a solved operating point of the same bias block (volts by node, oscillator.solved_nodes), whose bias nodes
    hint the deck's own operating point."""
    folder = Path(folder)
    levels = []
    for row in level_rows:
        fields = row.split()
        if fields[0] != "level" or len(fields) != 6:
            raise spicerun.RunError(f"measure isf: garbled level row {row!r}")
        levels.append(tuple(float(x) for x in fields[1:]))
    if len(levels) != LEVELS:
        raise spicerun.RunError(f"measure isf: {len(levels)} level rows, {LEVELS} expected")
    stem = "noise_phase"
    for path in folder.glob(f"{stem}*.txt"):
        path.unlink()
    begun = time.time()
    # two steps. First the deck's own operating point, hinted by the bias block's levels in the oscillator's solved
    # one (free, it failed at tt -40 C: gmin and source stepping, then a too-small step at xbias.enb). Then every
    # level's operating point hinted by that solution's bias and pump nodes, which the stage's levels do not move
    # (free, the eighth level's failed at ss -40 C, and the others with the wire loads doubled at tt -40 C); failure
    # notes
    hint = {node: value for node, value in (solved_bias or {}).items()
            if node.startswith("xbias.") or node in BIAS_NODES}
    deck = noise_deck(header, netlist, band, vctrl, vdd, levels, trim, stem, hint or None)
    spicerun.run(deck[:deck.index(".control")] + ".control\nop\nprint all\necho bench_end\n.endc\n.end\n", folder,
                 "noise_op")
    solved = {name: float(value) for name, value in
              re.findall(r"^([a-z][\w.]*) = ([-+0-9.e]+)$", (folder / "noise_op.log").read_text(), re.M)
              if name.startswith(("xbias.", "xcp.")) or name in BIAS_NODES}
    if len(solved) < 20:
        raise spicerun.RunError(f"{folder}/noise_op.log: the operating point's nodes not printed")
    deck = noise_deck(header, netlist, band, vctrl, vdd, levels, trim, stem, solved)
    try:
        spicerun.run(deck, folder, "noise")
    except spicerun.RunError as error:
        # safety net: 100 GOhm from every node
        oscillator.retried(f"noise: {error}; again with rshunt=1e11")
        if deck.count(".options method=trap rshunt=1e12\n") != 1:
            raise
        for path in folder.glob(f"{stem}*.txt"):
            path.unlink()
        spicerun.run(deck.replace(".options method=trap rshunt=1e12\n", ".options method=trap rshunt=1e11\n", 1),
                     folder, "noise")
    seconds = time.time() - begun
    note(f"noise: {len(levels)} stage points and the pump, {seconds:.0f} s")
    text = tool_output([measure, "ring-noise", *[folder / f"{stem}{k}.txt" for k in range(len(levels))],
                        "--phases", ",".join(f"{level[0]:.6f}" for level in levels), "--stage", STAGE],
                       "measure ring-noise")
    text += tool_output([measure, "on-noise", folder / f"{stem}_cp.txt", "--trim", trim], "measure on-noise")
    rows = [line.strip() for line in text.splitlines() if line.strip()]
    if any(row.split()[0] not in ("ring_noise", "cp_noise") for row in rows):
        raise spicerun.RunError("measure ring-noise: unparsed output")
    if sum(row.startswith("ring_noise ") for row in rows) != len(levels) or \
            sum(row.startswith("cp_noise ") for row in rows) != 1:
        raise spicerun.RunError(f"measure ring-noise and on-noise: {len(rows)} rows, {len(levels)} + 1 expected")
    return rows, {"noise_run_s": seconds}
