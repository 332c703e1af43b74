#!/usr/bin/env python3
"""Pump bench: PFD and pump transfer in pulses, DC pump current, settling from power-up and after a trim step.

Under signoff (command bench `pump`) the header and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST;
outside, `python3 benches/pump.py --corner ss --temp -40` builds both itself. `--model-rows --trims 3,7,15`
prints the loop model's `pump` and `pump_dc` records instead of the figures. The charge per cycle is taken
in ngspice from the filter's capacitor voltages; the slopes and the offset come from `measure pump`, and
again from the pump's output current as a second method.
"""

import argparse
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
CELLS = ["pfd", "cp", "lpf", "bias"]
TREF = 4e-9
TRIM = 15
TRIM_STEP = 7
# FB skew (FB - REF, ps) of each group of cycles; signs alternate so VCTRL stays near VMID
SKEWS = [0, 300, -300, 200, -200, 100, -100, 0]
CYCLES = 3
SETTLE_WINDOW = 200e-9
MISMATCH_PCT = 2.0
DUMP_MV = 5.0
# a loop deck's start: every node of the bias and the pump from their operating point
IC_NODES = re.compile(r"^(x(?:cp|bias)\.\w+) = (\S+)\s*$", re.M)

BLOCKS = """vdd vdd 0 {vdd}
xbias ven vbn_vco vbn_div vbn_c2c iref vmid_bias vdd 0 bias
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


def transfer_deck(trim, tmax):
    """REF and FB through 1 kOhm with 20 ps edges; HOLD and PRESET released together on REF's falling edge.

    The run starts from the operating point with HOLD and PRESET on, which is the pump's settled state.
    """
    first = 1e-9
    release = first + TREF / 2
    skews = [s * 1e-12 for s in SKEWS for _ in range(CYCLES)]
    points = ["0 0"]
    for k in range(len(skews) + 2):
        s = skews[min(max(k - 1, 0), len(skews) - 1)]
        rise = first + k * TREF + s
        points += [f"{rise:.5e} 0", f"{rise + 20e-12:.5e} {{vdd}}",
                   f"{rise + TREF / 2:.5e} {{vdd}}", f"{rise + TREF / 2 + 20e-12:.5e} 0"]
    fb = "vfbs fbs 0 pwl(" + " ".join(points) + ")"
    # charge of cycle k: capacitor voltages at 1.2 ns before its REF edge and before the next one
    marks = [first + k * TREF - 1.2e-9 for k in range(1, len(skews) + 2)]
    stop = marks[-1] + 0.1e-9
    quiet = "\n".join(f"meas tran vq{k} find v(vctrl) at={m:.5e}\nlet dq = 1e3*abs(vq{k} - v(vmid)[0])\n"
                      f"let vc_quiet = 0.5*(vc_quiet + dq + abs(vc_quiet - dq))" for k, m in enumerate(marks))
    lines = []
    for k, s in enumerate(skews):
        a, b = marks[k], marks[k + 1]
        lines.append(f"meas tran qa{k} find v(qfc) at={a:.5e}\nmeas tran qb{k} find v(qfc) at={b:.5e}\n"
                     f"let q = (qb{k} - qa{k})*1e-15\necho \"cycle {k} {s:.4e} $&q\"")
    return f"""pump transfer, trim {trim}
.include header.spice
.include cells.spice
.options method=trap rshunt=1e9
ven ven 0 {{vdd}}
{BLOCKS}{trim_sources(trim)}
vrefs refs 0 pulse(0 {{vdd}} {first:.5e} 20p 20p {TREF / 2 - 20e-12:.5e} {TREF:.5e})
rref refs ref 1k
{fb}
rfb fbs fb 1k
vhold hold 0 pwl(0 {{vdd}} {release:.5e} {{vdd}} {release + 20e-12:.5e} 0)
vpre pre 0 pwl(0 {{vdd}} {release:.5e} {{vdd}} {release + 20e-12:.5e} 0)
vpreb preb 0 pwl(0 0 {release:.5e} 0 {release + 20e-12:.5e} {{vdd}})
* charge on the filter's capacitors, in fC from their charge at VMID
bq qfc 0 v={{0.65p*cscale*1e15}}*(v(vctrl) - {{vdd/2}}) + {{13p*cscale*1e15}}*(v(xlpf.c1n) - {{vdd/2}})
rq qfc 0 1meg
.control
save v(vctrl) v(xlpf.c1n) v(qfc) v(vmid) v(ref) v(fb) i(vam)
tran 1p {stop:.5e} 0 {tmax:.3e}
{chr(10).join(lines)}
meas tran vc_max max v(vctrl) from={release:.5e} to={stop:.5e}
meas tran vc_min min v(vctrl) from={release:.5e} to={stop:.5e}
let dev_hi = abs(vc_max - v(vmid)[0])
let dev_lo = abs(vc_min - v(vmid)[0])
let vc_peak = 500*(dev_hi + dev_lo + abs(dev_hi - dev_lo))
echo "vctrl_peak_mv = $&vc_peak"
let vc_quiet = 0
{quiet}
echo "vctrl_dev_mv = $&vc_quiet"
* second method: the pump's output current over each period
wrdata transfer.txt v(ref) v(fb) i(vam)
echo bench_end
.endc
.end
"""


def dc_deck(trim):
    """Icp at VMID: UP steered to VCTRL, then DN, VCTRL at a source."""
    return f"""pump dc current, trim {trim}
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
ven ven 0 {{vdd}}
xbias ven vbn_vco vbn_div vbn_c2c iref vmid_bias vdd 0 bias
xcp up upb dn dnb vctrl iref t0 t1 t2 t3 t4 vdd 0 cp
{trim_sources(trim)}vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vct vctrl 0 {{vdd/2}}
.control
op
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

    Settled: the UP source's current within 2% of the DN source's and the dump node within 5 mV of VCTRL.
    With `ics` (node: volts) those nodes start there instead, and only the start is run.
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
    phases = (("ic_settle", 0.0),) if ics else (("settle", 0.0), ("trim_to", w), ("trim_back", 2 * w))
    cases = []
    for name, start in phases:
        stop = start + w
        cases.append(f"""meas tran {name}_max max err from={start + 0.05e-9:.4e} to={stop:.4e}
meas tran {name}_end find err at={stop:.4e}
if {name}_max < 1
  let {name}_ns = 0
else
  meas tran {name}_t when err=1 cross=LAST from={start + 0.05e-9:.4e} to={stop:.4e}
  let {name}_ns = ({name}_t - {start:.4e})*1e9
end
if {name}_end >= 1
  let {name}_ns = {w * 1e9:g}
  echo "{name}: not settled within {w * 1e9:g} ns"
end
echo "{name}_ns = $&{name}_ns"
""")
    title = "start from initial conditions" if ics else f"power-up from zero, trim {TRIM} -> {TRIM_STEP} -> {TRIM}"
    return f"""pump settling: {title}
.include header.spice
.include cells.spice
.options method=trap rshunt=1e9
ven ven 0 {{vdd}}
{BLOCKS}{sources}vref ref 0 0
vfb fb 0 0
vhold hold 0 {{vdd}}
vpre pre 0 {{vdd}}
vpreb preb 0 0
* small steps through the first 2 ns of a start from zero
vsteps steps 0 pwl({steps})
rsteps steps 0 1k
.ic v(vdd)={{vdd}} v(ven)={{vdd}} v(hold)={{vdd}} v(pre)={{vdd}} v(vmid)={{vdd/2}} {node_ics}
.control
save v(vctrl) v(xcp.dump) @n.xcp.npv[ids] @n.xcp.npf[ids] @n.xcp.nsn[ids]
tran 1p {len(phases) * w:.4e} 0 200p uic
let iup = -(@n.xcp.npv[ids] + @n.xcp.npf[ids])
let idn = @n.xcp.nsn[ids]
let e1 = abs(iup - idn)/idn*100/{MISMATCH_PCT}
let e2 = abs(v(xcp.dump) - v(vctrl))*1e3/{DUMP_MV}
let err = 0.5*(e1 + e2 + abs(e1 - e2))
{"".join(cases)}echo bench_end
.endc
.end
"""


def op_deck():
    """The pump's operating point with HOLD and PRESET on: the values a loop deck gives its start."""
    return f"""pump operating point, trim {TRIM}
.include header.spice
.include cells.spice
ven ven 0 {{vdd}}
{BLOCKS}{trim_sources(TRIM)}vref ref 0 0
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


class Bench:
    def __init__(self, folder, header_path, netlist_path, tmax):
        self.folder = Path(folder)
        self.header = Path(header_path).read_text()
        self.cells = Path(netlist_path).read_text()
        self.tmax = tmax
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


def measure_pump(arguments, needed):
    done = subprocess.run([str(tool("measure")), "pump", *arguments],
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if done.returncode != 0:
        raise spicerun.RunError(f"measure pump: {done.stderr.strip()}")
    return figures_of(done.stdout, needed)


def transfer(bench, trim, vdd):
    """Charges per cycle from the transfer run, then slopes and offset from `measure pump`, and the DC Icp."""
    folder, log = bench.run(f"transfer_t{trim}", transfer_deck(trim, bench.tmax))
    rows = re.findall(r"^cycle (\d+) (\S+) (\S+)\s*$", log, re.M)
    if len(rows) != len(SKEWS) * CYCLES:
        raise spicerun.RunError(f"{folder}: {len(rows)} cycles read, {len(SKEWS) * CYCLES} expected")
    table = folder / "charges.csv"
    table.write_text("skew_s,charge_c\n" + "".join(f"{s},{q}\n" for _, s, q in rows))
    _, log_dc = bench.run(f"dc_t{trim}", dc_deck(trim))
    dc = figures_of(log_dc, ["iup_dc_a", "idn_dc_a"])
    icp = 0.5 * (dc["iup_dc_a"] + dc["idn_dc_a"])
    needed = ["up_slope_a", "dn_slope_a", "offset_c", "up_err_pct", "dn_err_pct", "points"]
    result = measure_pump(["--table", str(table), "--idc", repr(icp)], needed)
    current = measure_pump([str(folder / "transfer.txt"), "--vdd", repr(vdd), "--fref", repr(1 / TREF),
                            "--columns", "ref,fb,iout", "--idc", repr(icp)], needed)
    if result["points"] != len(rows) or current["points"] != len(rows):
        raise spicerun.RunError(f"measure pump: {result['points']:g} and {current['points']:g} cycles, {len(rows)} run")
    result |= {f"{name}_i": value for name, value in current.items()}
    result |= figures_of(log, ["vctrl_dev_mv", "vctrl_peak_mv"])
    return result, dc, icp


def main():
    global TRIM, TRIM_STEP
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--model-rows", action="store_true", help="print the model's pump records only")
    parser.add_argument("--trims", default="3,7,15", help="trims of the model rows")
    parser.add_argument("--tmax", type=float, default=2e-12, help="largest time step of the transfer run (s)")
    parser.add_argument("--trim", type=int, default=TRIM, help="trim of the figures and of the start")
    parser.add_argument("--trim-step", type=int, default=TRIM_STEP, help="trim stepped to and back")
    parser.add_argument("--settle-only", action="store_true", help="only the settling runs")
    args = parser.parse_args()
    start = time.time()
    TRIM, TRIM_STEP = args.trim, args.trim_step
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
    else:
        entry = spicerun.corners()[args.corner]
        corner = args.corner
        temp = entry["temp"] if args.temp is None else args.temp
        vdd = entry["vdd"] if args.vdd is None else args.vdd
        folder = ROOT / "build" / "runs" / "cp" / ("model" if args.model_rows else "pump") / f"{corner}_{temp:g}"
        folder.mkdir(parents=True, exist_ok=True)
        header_path = folder / "header.spice"
        header_path.write_text(spicerun.header(corner, temp, vdd))
        netlist_path = folder / "cells.sp"
        netlist_path.write_text(spicerun.cells_netlist(CELLS))
    bench = Bench(folder, header_path, netlist_path, args.tmax)

    try:
        if args.model_rows:
            trims = [int(t) for t in args.trims.split(",")]
            if not trims or any(not 0 <= t <= 31 for t in trims):
                raise SystemExit("pump: trims must be 0..31")
            for trim in trims:
                begun = time.time()
                result, _, icp = transfer(bench, trim, vdd)
                print(f"pump {trim} {result['up_slope_a']:.6e} {result['dn_slope_a']:.6e} {result['offset_c']:.6e}")
                print(f"pump_dc {trim} {icp:.6e}")
                print(f"pump trim {trim}: {time.time() - begun:.1f} s", file=sys.stderr)
            return 0
        if not args.settle_only:
            result, dc, icp = transfer(bench, TRIM, vdd)
        _, log = bench.run("settle", settle_deck())
        settle = figures_of(log, ["settle_ns", "trim_to_ns", "trim_back_ns"])
        _, log_op = bench.run("op", op_deck())
        ics = {node: float(value) for node, value in IC_NODES.findall(log_op)}
        if not any(node.startswith("xcp.") for node in ics) or not any(node.startswith("xbias.") for node in ics):
            raise spicerun.RunError("op: no node voltages of the pump and the bias")
        ics |= {"vctrl": vdd / 2, "xlpf.c1n": vdd / 2}
        _, log_ic = bench.run("ic_start", settle_deck(ics))
        settle.update(figures_of(log_ic, ["ic_settle_ns"]))
        log += log_ic
    except spicerun.RunError as error:
        print(f"pump {corner} {temp:g}: FAILED: {error}", file=sys.stderr)
        return 1
    for line in re.findall(r"^\w+: not settled within .*$", log, re.M):
        print(f"pump: {line}", file=sys.stderr)
    out = {}
    if not args.settle_only:
        up, dn = abs(result["up_err_pct"]), abs(result["dn_err_pct"])
        out |= {"slope_up_err_pct": up, "slope_dn_err_pct": dn, "slope_err_pct": max(up, dn),
                "offset_fc": abs(result["offset_c"]) * 1e15, "vctrl_dev_mv": result["vctrl_dev_mv"],
                "vctrl_peak_mv": result["vctrl_peak_mv"]}
    out |= {"settle_ns": settle["settle_ns"],
            "trim_settle_ns": max(settle["trim_to_ns"], settle["trim_back_ns"]),
            "trim_settle_to_ns": settle["trim_to_ns"],
            "trim_settle_back_ns": settle["trim_back_ns"],
            "ic_settle_ns": settle["ic_settle_ns"]}
    if not args.settle_only:
        out |= {"up_slope_ua": result["up_slope_a"] * 1e6, "dn_slope_ua": result["dn_slope_a"] * 1e6,
                "offset_signed_fc": result["offset_c"] * 1e15,
                "up_slope_i_ua": result["up_slope_a_i"] * 1e6, "dn_slope_i_ua": result["dn_slope_a_i"] * 1e6,
                "offset_i_fc": result["offset_c_i"] * 1e15, "icp_dc_ua": icp * 1e6,
                "iup_dc_ua": dc["iup_dc_a"] * 1e6, "idn_dc_ua": dc["idn_dc_a"] * 1e6}
    out["run_s"] = time.time() - start
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
