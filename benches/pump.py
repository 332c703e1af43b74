#!/usr/bin/env python3
# Under signoff (command bench `pump`) the header and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST;
# outside, `python3 benches/pump.py --corner ss --temp -40` builds both. `--model-rows --trims 3,7,15` prints the
# loop model's `pump` and `pump_dc` records instead, with each trim's zero-charge skew and offset in ps as figures;
# `--model-rows --trims 11 --seeds` prints the ten mismatch seeds' `pump_seed` records at that trim.
# Figures come from `measure pump-transfer` and `pump-settle`.

import argparse
import math
import os
import random
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
CELLS = ["pfd", "cp", "lpf", "bias"]
TREF = 4e-9
TRIM = 15
TRIM_STEP = 7
# FB falls 0.5 ns before REF: falling edges a few ps apart stopped the run (time step too small)
FB_HIGH = TREF / 2 - 0.5e-9
# HOLD and PRESET released in REF's low phase, 1.5 ns before the first REF edge; that edge's cycle is not
# counted: the first pulses after the release read 0.017 fC off the next zero-skew cycle at ff -40 C
RELEASE = 0.5e-9
COUNT_FROM = RELEASE + 1.5e-9 + TREF / 2
# FB skew (FB - REF, ps) of each REF cycle, one cycle a skew: zero, the dead zone's skews, then the slope's;
# signs alternate so VCTRL stays near VMID. No zero follows a long pulse: the cycle after -300 ps read 0.02 fC
# off the zeros before it
SEQUENCE = [0, 0, 2, -2, 5, -5, 10, -10, 20, -20, 100, -100, 300, -300]
# the loop model's records need the slopes and the offset only
MODEL_SEQUENCE = [0, 0, 100, -100, 300, -300]
# mismatch (architecture, section Corners, spread, mismatch): each device of the detector and the pump gets a
# threshold offset `delvtrand` from N(0, sigma), sigma = 1.0 mV um / sqrt(NFIN * 0.0705 um * L), over ten fixed
# seeds; each seed's transfer gives the slopes and the offset only, at the loop's trim. On this kit's BSIM-CMG a
# positive delvtrand acts as |VGS| raised by as much, for either type (both read so at an operating point and
# against a gate moved by the same amount; pump notes)
SEEDS = range(1, 11)
SEED_SEQUENCE = [0, 0, 100, -100]
SEED_JOBS = 2
SIGMA_V_UM = 1.0e-3
FIN_UM = 0.0705
# breakpoints every STEP_PS from 10 ps before a cycle's first rising edge to SWITCH_PS after its later one, then
# every TAIL_STEP_PS to TAIL_PS after it and through the falling edges and the release. The dead-zone figure
# follows the step through the switching (4.5% at 2 ps against 7.6% at 5 ps, tt), and steps of up to 10 ps without
# breakpoints stopped a trim 3 run 236 ps after a cycle's later edge. After each breakpoint ngspice starts at a
# tenth of the gap, so breakpoints 10 ps apart still hold the steps there to about 5 ps (tt: 1.7 ps median)
STEP_PS = 2
SWITCH_PS = 200
TAIL_STEP_PS = 10
TAIL_PS = 400
# after REF falls the error flag's delayed sample clock falls too, 150 to 350 ps later: long steps there stopped
# runs at ff -40 C (10 ps, 151 ps after the edge) and ss 125 C (20 ps, 350 ps after)
REF_FALL_PS = 500
# the dead zone's figure: the charge at +-5 ps against the slope's
DEADZONE_PS = 5
SETTLE_WINDOW = 200e-9
MISMATCH_PCT = 2.0
DUMP_MV = 5.0
# a loop deck's start: every node of the bias and the pump from their operating point
IC_NODES = re.compile(r"^(x(?:cp|bias)\.\w+) = (\S+)\s*$", re.M)

BLOCKS = """vdd vdd 0 {vdd}
xbias ven fast vbn_vco vbn_div vbn_c2c iref vmid_bias vdd 0 bias
xpfd ref fb hold up upb dn dnb perr vdd 0 pfd
Cperr perr 0 0.5f
xcp up upb dn dnb vcp iref t0 t1 t2 t3 t4 vdd 0 cp
vam vcp vctrl 0
xlpf vctrl vmid pre preb vdd 0 lpf
vmid vmid 0 {vdd/2}
"""


def bits(code):
    return [(code >> k) & 1 for k in range(5)]


def trim_sources(code):
    return "".join(f"vt{k} t{k} 0 {{{b}*vdd}}\n" for k, b in enumerate(bits(code)))


def ps(n):
    """A time given in whole picoseconds, written alike wherever it appears."""
    return f"{n * 1e-12:.6e}"


def transfer_deck(trim, tmax, skews=None, alters=""):
    """REF and FB through 1 kOhm with 20 ps edges; HOLD and PRESET released together in REF's low phase, 1.5 ns
    before the first REF edge.

    The run starts from the operating point with HOLD and PRESET on, which is the pump's settled state. A first
    cycle at zero skew is not counted; then one REF cycle a skew; a last REF edge closes the last cycle. Around
    each edge and through the detector's and the pump's switching a breakpoint every STEP_PS keeps the steps
    short; between them the step may grow to tmax. The wave goes to `measure pump-transfer`.
    """
    period, release = round(TREF * 1e12), round(RELEASE * 1e12)
    first, fb_high = release + 1500, round(FB_HIGH * 1e12)
    skews = [0] + list(SEQUENCE if skews is None else skews) + [0]
    ref, fb, windows = ["0 0"], ["0 0"], [(release - 10, release + 100, TAIL_STEP_PS)]
    for k, s in enumerate(skews):
        e = first + k * period
        for points, rise, high, after in ((ref, e, period // 2, REF_FALL_PS), (fb, e + s, fb_high, 60)):
            points += [f"{ps(rise)} 0", f"{ps(rise + 20)} {{vdd}}", f"{ps(rise + high)} {{vdd}}",
                       f"{ps(rise + high + 20)} 0"]
            windows.append((rise + high - 10, rise + high + after, TAIL_STEP_PS))
        later = e + max(0, s)
        windows += [(e + min(0, s) - 10, later + SWITCH_PS, STEP_PS), (later + SWITCH_PS, later + TAIL_PS, TAIL_STEP_PS)]
    # the run ends between edges: an edge at its end stopped it (time step too small)
    stop = first + (len(skews) - 1) * period + 200
    marks = sorted({t for a, b, step in windows for t in range(a, b + 1, step) if 0 < t < stop})
    steps = " ".join(f"{ps(t)} {(k % 2) * 1e-3:g}" for k, t in enumerate(marks))
    return f"""pump transfer, trim {trim}
.include header.spice
.include cells.spice
.options method=trap rshunt=1e9
ven ven 0 {{vdd}}
{BLOCKS}vfast fast 0 0
{trim_sources(trim)}
vrefs refs 0 pwl({" ".join(ref)})
rref refs ref 1k
vfbs fbs 0 pwl({" ".join(fb)})
rfb fbs fb 1k
vhold hold 0 pwl(0 {{vdd}} {ps(release)} {{vdd}} {ps(release + 20)} 0)
vpre pre 0 pwl(0 {{vdd}} {ps(release)} {{vdd}} {ps(release + 20)} 0)
vpreb preb 0 pwl(0 0 {ps(release)} 0 {ps(release + 20)} {{vdd}})
* breakpoints through the switching
vsteps steps 0 pwl(0 0 {steps})
rsteps steps 0 1k
.control
{alters}save v(ref) v(fb) v(vctrl) v(xlpf.c1n) i(vam) v(upb) v(dn)
tran 1p {ps(stop)} 0 {tmax:.3e}
wrdata transfer.txt v(ref) v(fb) v(vctrl) v(xlpf.c1n) i(vam) v(upb) v(dn)
echo bench_end
.endc
.end
"""


def dc_deck(trim, alters=""):
    """Icp at VMID: UP steered to VCTRL, then DN, VCTRL at a source."""
    return f"""pump dc current, trim {trim}
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
ven ven 0 {{vdd}}
xbias ven fast vbn_vco vbn_div vbn_c2c iref vmid_bias vdd 0 bias
vfast fast 0 0
xcp up upb dn dnb vctrl iref t0 t1 t2 t3 t4 vdd 0 cp
{trim_sources(trim)}vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vct vctrl 0 {{vdd/2}}
.control
{alters}op
let iup = i(vct)
set iups = "$&iup"
let vv = v(vdd)
alter vup dc=0
alter vupb dc=$&vv
alter vdn dc=$&vv
alter vdnb dc=0
op
let idn = -i(vct)
echo "iup_dc_a = $iups"
echo "idn_dc_a = $&idn"
echo bench_end
.endc
.end
"""


def settle_deck(ics=None):
    """Bias and pump from zero (every node at 0 V, VDD and EN up), HOLD and PRESET on; then trim steps.

    The wave goes to `measure pump-settle`. With `ics` (node: volts) those nodes start there instead, and only
    the start is run.
    """
    w = SETTLE_WINDOW
    up, down = bits(TRIM), bits(TRIM_STEP)
    sources = ""
    for k in range(5):
        if up[k] == down[k] or ics:
            sources += f"vt{k} t{k} 0 {{{up[k]}*vdd}}\n"
        else:
            a, b = up[k], down[k]
            sources += (f"vt{k} t{k} 0 pwl(0 {{{a}*vdd}} {w:.4e} {{{a}*vdd}} {w + 20e-12:.4e} {{{b}*vdd}} "
                        f"{2 * w:.4e} {{{b}*vdd}} {2 * w + 20e-12:.4e} {{{a}*vdd}})\n")
    node_ics = " ".join(f"v(t{k})={{{up[k]}*vdd}}" for k in range(5))
    node_ics += "".join(f" v({node})={value:.6f}" for node, value in (ics or {}).items())
    steps = " ".join(f"{k * 10}p {(k % 2) * 1e-3:g}" for k in range(201))
    length = w if ics else 3 * w
    # the logic's bias state: 32 REF cycles with the bias block's filter bypassed
    fast = "vfast fast 0 0\n" if ics else "vfast fast 0 pwl(0 {vdd} 128n {vdd} 128.02n 0)\n"
    title = "start from initial conditions" if ics else f"power-up from zero, trim {TRIM} -> {TRIM_STEP} -> {TRIM}"
    return f"""pump settling: {title}
.include header.spice
.include cells.spice
.options method=trap rshunt=1e9
ven ven 0 {{vdd}}
{BLOCKS}{fast}{sources}vref ref 0 0
vfb fb 0 0
vhold hold 0 {{vdd}}
vpre pre 0 {{vdd}}
vpreb preb 0 0
* small steps through the first 2 ns of a start from zero
vsteps steps 0 pwl({steps})
rsteps steps 0 1k
.ic v(vdd)={{vdd}} v(ven)={{vdd}} v(hold)={{vdd}} v(pre)={{vdd}} v(vmid)={{vdd/2}} {node_ics}
.control
save @n.xcp.npv[ids] @n.xcp.npf[ids] @n.xcp.nsn[ids] v(xcp.dump) v(vctrl)
tran 1p {length:.4e} 0 200p uic
wrdata settle.txt @n.xcp.npv[ids] @n.xcp.npf[ids] @n.xcp.nsn[ids] v(xcp.dump) v(vctrl)
echo bench_end
.endc
.end
"""


def op_deck():
    """The pump's operating point with HOLD and PRESET on: the values a loop deck gives its start."""
    return f"""pump operating point, trim {TRIM}
.include header.spice
.include cells.spice
ven ven 0 {{vdd}}
{BLOCKS}vfast fast 0 0
{trim_sources(TRIM)}vref ref 0 0
vfb fb 0 0
vhold hold 0 {{vdd}}
vpre pre 0 {{vdd}}
vpreb preb 0 0
.control
op
print all
echo bench_end
.endc
.end
"""


def subcircuits(cells):
    """Each subcircuit's devices (name, nfin, l in metres) and instances (name, subcircuit), in netlist order."""
    found, current = {}, None
    for raw in cells.splitlines():
        words = raw.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = found.setdefault(words[1].lower(), {"devices": [], "instances": []})
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("n"):
            sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if "nfin" not in sizes or "l" not in sizes:
                raise spicerun.RunError(f"mismatch: device {words[0]} has no nfin or l")
            length = sizes["l"]
            scale = {"n": 1e-9, "u": 1e-6}.get(length[-1], 1.0)
            current["devices"].append((key, int(sizes["nfin"]), float(length.rstrip("nu")) * scale))
        elif current is not None and key.startswith("x"):
            current["instances"].append((key, [w for w in words[1:] if "=" not in w][-1].lower()))
    return found


def mismatch(cells, seed):
    """One seed's delvtrand for every device of the detector (xpfd) and the pump (xcp), in netlist order, drawn
    for both even where a deck holds one: {ngspice path: (nfin, l, sigma, value)}."""
    found = subcircuits(cells)
    draw = random.Random(seed)
    offsets = {}

    def walk(subckt, path):
        if subckt not in found:
            raise spicerun.RunError(f"mismatch: no subcircuit {subckt} in the netlist")
        for name, nfin, length in found[subckt]["devices"]:
            sigma = SIGMA_V_UM / math.sqrt(nfin * FIN_UM * length * 1e6)
            offsets[f"n.{path}.{name}"] = (nfin, length, sigma, draw.gauss(0.0, sigma))
        for name, inner in found[subckt]["instances"]:
            walk(inner, f"{path}.{name}")

    walk("pfd", "xpfd")
    walk("cp", "xcp")
    return offsets


def alter_lines(offsets, instances):
    lines = [f"alter @{path}[delvtrand]={value:.6e}" for path, (_, _, _, value) in offsets.items()
             if path.split(".")[1] in instances]
    if not lines:
        raise spicerun.RunError(f"mismatch: no device under {', '.join(instances)}")
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self, folder, header_path, netlist_path, tmax, cscale, cwire):
        self.folder = Path(folder)
        self.header = Path(header_path).read_text()
        self.cells = Path(netlist_path).read_text()
        self.netlist = Path(netlist_path)
        self.tmax = tmax
        self.cscale, self.cwire = cscale, cwire
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, name, deck):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(self.header)
        (folder / "cells.spice").write_text(self.cells)
        return folder, spicerun.run(deck, folder, name)


def tool(name):
    path = Path(os.environ.get("PLL_BIN", ROOT / "build" / "cmake" / "bin")) / name
    if not path.is_file():
        raise SystemExit(f"pump: {path} not found (build the C++ tools first)")
    return path


def figures_of(text, needed):
    found = spicerun.figures(text)
    missing = [name for name in needed if name not in found]
    if missing:
        raise spicerun.RunError(f"no {', '.join(missing)} in the output")
    return found


def measure(command, arguments, needed):
    done = subprocess.run([str(tool("measure")), command, *arguments],
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if done.returncode != 0:
        raise spicerun.RunError(f"measure {command}: {done.stderr.strip()}")
    return figures_of(done.stdout, needed)


TRANSFER = ["up_slope_a", "dn_slope_a", "offset_c", "offset_fc", "zero_skew_ps", "offset_ps", "icp_dc_a",
            "up_err_pct", "dn_err_pct", "slope_err_pct", "reset_ps", "points", "c_vctrl_f", "c_c1node_f",
            "up_slope_i_a", "dn_slope_i_a", "offset_i_c", "points_i"]


def transfer(bench, trim, vdd, sequence, seed=None):
    """One transient at the trim, the DC currents, then every figure from `measure pump-transfer`; with a seed,
    each device of the detector and the pump carries that seed's threshold offset."""
    suffix, transfer_alters, dc_alters = "", "", ""
    if seed is not None:
        suffix = f"_s{seed}"
        offsets = mismatch(bench.cells, seed)
        (bench.folder / f"delvtrand_s{seed}.csv").write_text(
            "device,nfin,l_m,sigma_v,delvtrand_v\n" + "".join(f"{path},{nfin},{l!r},{sigma!r},{value!r}\n"
                                                        for path, (nfin, l, sigma, value) in offsets.items()))
        transfer_alters = alter_lines(offsets, ("xpfd", "xcp"))
        dc_alters = alter_lines(offsets, ("xcp",))
    folder, _ = bench.run(f"transfer_t{trim}{suffix}", transfer_deck(trim, bench.tmax, sequence, transfer_alters))
    _, log_dc = bench.run(f"dc_t{trim}{suffix}", dc_deck(trim, dc_alters))
    dc = figures_of(log_dc, ["iup_dc_a", "idn_dc_a"])
    arguments = [str(folder / "transfer.txt"), "--vdd", repr(vdd), "--fref", repr(1 / TREF),
                 "--from", repr(COUNT_FROM), "--netlist", str(bench.netlist), "--cscale", repr(bench.cscale),
                 "--cwire", repr(bench.cwire), "--iup-dc", repr(dc["iup_dc_a"]), "--idn-dc", repr(dc["idn_dc_a"]),
                 "--pairs-out", str(folder / "charges.csv")]
    needed = list(TRANSFER)
    if any(abs(s) == DEADZONE_PS for s in sequence):
        arguments += ["--deadzone-at", repr(DEADZONE_PS * 1e-12)]
        needed += ["deadzone_pct", "deadzone_i_pct"]
    result = measure("pump-transfer", arguments, needed)
    if result["points"] != len(sequence) or result["points_i"] != len(sequence):
        raise spicerun.RunError(f"measure pump-transfer: {result['points']:g} and {result['points_i']:g} cycles, "
                                f"{len(sequence)} run")
    return result | dc


def main():
    global TRIM, TRIM_STEP, STEP_PS, TAIL_STEP_PS
    parser = argparse.ArgumentParser(description="pump bench: PFD and pump transfer in pulses, DC current, settling")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--model-rows", action="store_true", help="print the model's pump records only")
    parser.add_argument("--trims", default="3,7,15", help="trims of the model rows")
    parser.add_argument("--seeds", action="store_true",
                        help="with --model-rows and one trim: the 'pump_seed' records of the ten mismatch seeds")
    parser.add_argument("--tmax", type=float, default=10e-12, help="largest time step of the transfer run (s)")
    parser.add_argument("--step-ps", type=int, default=STEP_PS, help="breakpoint spacing through the switching (ps)")
    parser.add_argument("--tail-step-ps", type=int, default=TAIL_STEP_PS,
                        help="breakpoint spacing after the switching and through the falling edges (ps)")
    parser.add_argument("--trim", type=int, default=TRIM, help="trim of the figures and of the start")
    parser.add_argument("--trim-step", type=int, default=TRIM_STEP, help="trim stepped to and back")
    parser.add_argument("--settle-only", action="store_true", help="only the settling runs")
    parser.add_argument("--ic-start", action="store_true", help="also the start from the operating point")
    args = parser.parse_args()
    start = time.time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    TRIM, TRIM_STEP, STEP_PS, TAIL_STEP_PS = args.trim, args.trim_step, args.step_ps, args.tail_step_ps
    if not 0 <= TRIM <= 31 or not 0 <= TRIM_STEP <= 31 or TRIM == TRIM_STEP:
        raise SystemExit("pump: trims must differ and lie in 0..31")

    signoff = spicerun.corner_from_env()
    if signoff:
        corner, temp, vdd = signoff
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        if not header_path.read_text().strip() or not netlist_path.read_text().strip():
            raise SystemExit("pump: empty header or netlist")
        if "SIGNOFF_CSCALE" not in os.environ or "SIGNOFF_CWIRE" not in os.environ:
            raise SystemExit("pump: SIGNOFF_CSCALE or SIGNOFF_CWIRE not set")
        cscale, cwire = float(os.environ["SIGNOFF_CSCALE"]), float(os.environ["SIGNOFF_CWIRE"])
    else:
        entry = spicerun.corners()[args.corner]
        corner = args.corner
        temp = entry["temp"] if args.temp is None else args.temp
        vdd = entry["vdd"] if args.vdd is None else args.vdd
        cscale, cwire = entry["params"]["cscale"], entry["params"]["cwire"]
        folder = ROOT / "build" / "runs" / "cp" / ("model" if args.model_rows else "pump") / f"{corner}_{temp:g}"
        folder.mkdir(parents=True, exist_ok=True)
        header_path = folder / "header.spice"
        header_path.write_text(spicerun.header(corner, temp, vdd))
        netlist_path = folder / "cells.sp"
        netlist_path.write_text(spicerun.cells_netlist(CELLS))
    bench = Bench(folder, header_path, netlist_path, args.tmax, cscale, cwire)

    out = {}
    try:
        if args.model_rows:
            trims = [int(t) for t in args.trims.split(",")]
            if not trims or any(not 0 <= t <= 31 for t in trims):
                raise SystemExit("pump: trims must be 0..31")
            if args.seeds:
                if len(trims) != 1:
                    raise SystemExit("pump: --seeds runs at one trim")
                from concurrent.futures import ThreadPoolExecutor

                def one(seed):
                    begun = time.time()
                    result = transfer(bench, trims[0], vdd, SEED_SEQUENCE, seed)
                    print(f"pump seed {seed} trim {trims[0]}: {time.time() - begun:.1f} s", file=sys.stderr)
                    return result

                with ThreadPoolExecutor(max_workers=SEED_JOBS) as pool:
                    runs = {seed: pool.submit(one, seed) for seed in SEEDS}
                    results = {seed: run.result() for seed, run in runs.items()}
                for seed, result in results.items():
                    print(f"pump_seed {seed} {trims[0]} {result['up_slope_a']:.6e} {result['dn_slope_a']:.6e} "
                          f"{result['offset_c']:.6e}")
                return 0
            for trim in trims:
                begun = time.time()
                result = transfer(bench, trim, vdd, MODEL_SEQUENCE)
                print(f"pump {trim} {result['up_slope_a']:.6e} {result['dn_slope_a']:.6e} {result['offset_c']:.6e}")
                print(f"pump_dc {trim} {result['icp_dc_a']:.6e}")
                print(f"zero_skew_ps_t{trim} = {result['zero_skew_ps']:.6g}")
                print(f"offset_ps_t{trim} = {result['offset_ps']:.6g}")
                print(f"pump trim {trim}: {time.time() - begun:.1f} s", file=sys.stderr)
            return 0
        if not args.settle_only:
            out |= transfer(bench, TRIM, vdd, SEQUENCE)
        folder_settle, _ = bench.run("settle", settle_deck())
        out |= measure("pump-settle", [str(folder_settle / "settle.txt"), "--window", repr(SETTLE_WINDOW),
                                       "--mismatch-pct", repr(MISMATCH_PCT), "--dump-mv", repr(DUMP_MV)],
                       ["settle_ns", "trim_settle_ns", "trim_settle_to_ns", "trim_settle_back_ns"])
        if args.ic_start:
            _, log_op = bench.run("op", op_deck())
            ics = {node: float(value) for node, value in IC_NODES.findall(log_op)}
            if not any(node.startswith("xcp.") for node in ics) or not any(node.startswith("xbias.") for node in ics):
                raise spicerun.RunError("op: no node voltages of the pump and the bias")
            ics |= {"vctrl": vdd / 2, "xlpf.c1n": vdd / 2}
            folder_ic, _ = bench.run("ic_start", settle_deck(ics))
            out |= measure("pump-settle", [str(folder_ic / "settle.txt"), "--window", repr(SETTLE_WINDOW),
                                           "--mismatch-pct", repr(MISMATCH_PCT), "--dump-mv", repr(DUMP_MV),
                                           "--start-only"], ["ic_settle_ns"])
    except spicerun.RunError as error:
        print(f"pump {corner} {temp:g}: FAILED: {error}", file=sys.stderr)
        return 1
    out["run_s"] = time.time() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    out["cpu_s"] = used.ru_utime + used.ru_stime - children.ru_utime - children.ru_stime
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
