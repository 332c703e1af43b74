#!/usr/bin/env python3
# Under signoff (command bench `bias`) the header and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST;
# outside, `python3 benches/bias.py --corner ss --temp -40` builds both. Three decks: the block's start from EN with
# FAST high through the BIAS state, the ring tails' answer to VDD (a sweep and two ac points, the balanced ring on
# VBN_VCO), and VBN_VCO's noise with the ring's four tails on it. Every figure comes from `measure bias-start`,
# `bias-supply` and `bias-noise`; the names below only prefix them.

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
CELLS = ["bias", "vco_cell"]
# the logic raises EN and FAST together; FAST falls after the BIAS state, 32 REF cycles of 4 ns
EN_NS = 10
BIAS_NS = 128
STOP_NS = 240
# the start's figures: each output within 1% of its operating point; the tail's means over 50 ns before FAST falls
# and over 50 ns from 20 ns after it
BAND = 0.01
DELAY_NS = 20
WINDOW_NS = 50
# the supply answer: 10 mV either side in 5 mV steps, ac at 1 kHz (settled) and 20 MHz (the ripple's rate)
SWEEP_MV = (-10, -5, 0, 5, 10)
SETTLED_HZ = 1e3
RIPPLE_HZ = 20e6
NOISE_HZ = 1e6
NOISE_ALSO = (10e3, 100e3, 10e6, 100e6)

# loads of the start and noise decks: the pump's input as a diode on its own supply, a full ring tail with its drain
# 0.29 V below VDD as the running ring's tail node (its mean 0.25 to 0.32 V below at the six points), and (start)
# the other three tails' gates, 40.3 fF each
LOADS = """Npd pd pd vddcp vddcp pmos_lvt l=40n nfin=8
vim pd iref 0
Btd td 0 v = v(vdd) - 0.29
vtm td tdm 0
Ntail tdm vbn_vco 0 0 nmos_lvt l=160n nfin=200
"""


def steps(*edges_ns):
    """A source whose corners are breakpoints every 10 ps for 3 ns from each edge: ASAP7's devices stopped the
    start at -40 C (time step too small) when the step grew to 100 ps right after EN rose."""
    marks = sorted({round(e * 1000) + 10 * k for e in edges_ns for k in range(301)})
    return "vsteps steps 0 pwl(0 0 " + " ".join(f"{m}p {(k % 2) * 1e-3:g}" for k, m in enumerate(marks)) + \
        ")\nrsteps steps 0 1k\n"


def start_deck():
    en, off = EN_NS, EN_NS + BIAS_NS
    return f"""bias start from EN with FAST high for the BIAS state
.include header.spice
.include cells.spice
.options method=trap
vdd vdd 0 {{vdd}}
vcp vddcp 0 {{vdd}}
* EN and FAST from the logic; their DC values are the block's state after BIAS (EN high, FAST low), the operating
* point that each output is judged against; the run starts with both low
ven en 0 dc {{vdd}} pwl(0 0 {en}n 0 {en}.02n {{vdd}})
vfast fast 0 dc 0 pwl(0 0 {en}n 0 {en}.02n {{vdd}} {off}n {{vdd}} {off}.02n 0)
xbias en fast vbn_vco vbn_div vbn_c2c iref vmid vdd 0 bias
{LOADS}Cl1 vbn_vco 0 121f
* the divider's and the converter's tails: copies of their 20 uA diodes at 0.35 V
vdt dt 0 0.35
vdv dt dtv 0
Ndv dtv vbn_div 0 0 nmos_lvt l=40n nfin=2
vcv dt dtc 0
Ncv dtc vbn_c2c 0 0 nmos_lvt l=40n nfin=2
{steps(en, off)}.control
set wr_vecnames
set wr_singlescale
op
wrdata solved.txt i(vtm) i(vdv) i(vcv) i(vim) v(vmid) i(vdd)
unset wr_vecnames
unset wr_singlescale
tran 10p {STOP_NS}n 0 100p
wrdata start.txt i(vtm) i(vdv) i(vcv) i(vim) v(vmid)
echo bench_end
.endc
.end
"""


def supply_deck(vdd):
    sweep = [vdd + mv * 1e-3 for mv in SWEEP_MV]
    step = (SWEEP_MV[1] - SWEEP_MV[0]) * 1e-3
    return f"""ring tails' answer to vdd: the bias block and the balanced ring (band 4, not oscillating)
.include header.spice
.include cells.spice
.include {ROOT / 'spice' / 'vco.sp'}
.options method=trap
vdd vdd 0 dc {{vdd}} ac 1
* vctrl at vdd/2, referred to vdd as the filter holds it; the band bits ride vdd or vss
vvc vdd vctrl dc {{vdd/2}}
vcp vddcp 0 dc {{vdd}}
vlo blo 0 0
xbias vdd 0 vbn_vco vbn_div vbn_c2c iref vmid vdd 0 bias
Npd pd pd vddcp vddcp pmos_lvt l=40n nfin=8
vim pd iref 0
Cl2 vbn_div 0 20f
Cl3 vbn_c2c 0 20f
* band 4: b2 high
xvco vctrl vbn_vco blo blo vdd blo blo outp outn vdd 0 vco
.nodeset v(outp)={{vdd-0.14}} v(outn)={{vdd-0.14}} v(xvco.p1)={{vdd-0.14}} v(xvco.n1)={{vdd-0.14}} v(xvco.p2)={{vdd-0.14}}
+ v(xvco.n2)={{vdd-0.14}} v(xvco.p3)={{vdd-0.14}} v(xvco.n3)={{vdd-0.14}} v(xvco.x1.tail)={{vdd-0.29}}
+ v(xvco.x2.tail)={{vdd-0.29}} v(xvco.x3.tail)={{vdd-0.29}} v(xvco.x4.tail)={{vdd-0.29}}
* the judged probe: 1/25 of a tail with its drain on stage 1's tail node, where the ring puts it
Etp tp 0 xvco.x1.tail 0 1
vtp tp tpm 0
Ntp tpm vbn_vco 0 0 nmos_lvt l=160n nfin=8
* a record: the same probe with its drain 0.4 V below vdd, as the block bench had it
Btq tq 0 v = v(vdd) - 0.4
vtq tq tqm 0
Ntq tqm vbn_vco 0 0 nmos_lvt l=160n nfin=8
.control
set wr_vecnames
set wr_singlescale
dc vdd {sweep[0]:.6f} {sweep[-1]:.6f} {step:.6f}
wrdata sweep.txt i(vtp) i(vtq)
ac lin 1 {SETTLED_HZ:g} {SETTLED_HZ:g}
wrdata ac.txt i(vtp)
set appendwrite
ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}
wrdata ac.txt i(vtp)
echo bench_end
.endc
.end
"""


def noise_deck():
    return f"""noise on vbn_vco with the ring's four tails on it (drains 0.29 V below vdd)
.include header.spice
.include cells.spice
.options method=trap
vdd vdd 0 dc {{vdd}} ac 1
vcp vddcp 0 dc {{vdd}}
xbias vdd 0 vbn_vco vbn_div vbn_c2c iref vmid vdd 0 bias
{LOADS}Nt2 tdm vbn_vco 0 0 nmos_lvt l=160n nfin=200
Nt3 tdm vbn_vco 0 0 nmos_lvt l=160n nfin=200
Nt4 tdm vbn_vco 0 0 nmos_lvt l=160n nfin=200
Cl2 vbn_div 0 20f
Cl3 vbn_c2c 0 20f
.control
set wr_vecnames
set wr_singlescale
noise v(vbn_vco) vdd dec 10 10k 100meg 1
setplot noise1
wrdata noise.txt all
echo bench_end
.endc
.end
"""


def tool(name):
    path = Path(os.environ.get("PLL_BIN", ROOT / "build" / "cmake" / "bin")) / name
    if not path.is_file():
        raise SystemExit(f"bias: {path} not found (build the C++ tools first)")
    return path


def measure(command, arguments, needed):
    done = subprocess.run([str(tool("measure")), command, *map(str, arguments)],
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if done.returncode != 0:
        raise spicerun.RunError(f"measure {command}: {done.stderr.strip()}")
    found = spicerun.figures(done.stdout)
    missing = [name for name in needed if name not in found]
    if missing:
        raise spicerun.RunError(f"measure {command}: no {', '.join(missing)} in its output")
    return found


def run(folder, name, deck, header, cells):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    for old in folder.glob("*.txt"):
        old.unlink()
    log = spicerun.run(deck, folder, name)
    # an operating point that needed ngspice's last fallback is not taken: in the preset bench at ss -40 C its
    # transient op reported success with VDD at 0
    if "Transient op started" in log or "source stepping failed" in log:
        raise spicerun.RunError(f"{folder}/{name}.log: the operating point needed the transient op")
    return folder


def main():
    parser = argparse.ArgumentParser(description="bias bench: start within BIAS, the tails' answer to VDD, noise")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args()
    start = time.time()
    signoff = spicerun.corner_from_env()
    if signoff:
        corner, temp, vdd = signoff
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        if not header.strip() or not cells.strip():
            raise SystemExit("bias: empty header or netlist")
    else:
        entry = spicerun.corners()[args.corner]
        corner = args.corner
        temp = entry["temp"] if args.temp is None else args.temp
        vdd = entry["vdd"] if args.vdd is None else args.vdd
        folder = ROOT / "build" / "runs" / "bias" / f"{corner}_{temp:g}"
        header = spicerun.header(corner, temp, vdd)
        cells = spicerun.cells_netlist(CELLS)
    out = {}
    try:
        f = run(folder, "start", start_deck(), header, cells)
        got = measure("bias-start", [f / "start.txt", "--columns", "i(vtm),i(vdv),i(vcv),i(vim),v(vmid)",
                                     "--solved", f / "solved.txt", "--tail", "i(vtm)", "--en", f"{EN_NS}e-9",
                                     "--fast-off", f"{EN_NS + BIAS_NS}e-9", "--band", BAND,
                                     "--delay", f"{DELAY_NS}e-9", "--window", f"{WINDOW_NS}e-9", "--vdd", vdd,
                                     "--supply", "i(vdd)", "--vmid", "v(vmid)"],
                      ["up_ns", "up_last", "settled_pct", "after_pct", "step_pct", "itail_ua", "power_uw",
                       "vmid_err_mv"])
        out |= {"up_ns": got["up_ns"], "up_last": got["up_last"], "fast_settled_pct": got["settled_pct"],
                "fast_after_pct": got["after_pct"], "fast_step_pct": got["step_pct"], "itail_ua": got["itail_ua"],
                "power_uw": got["power_uw"], "vmid_err_mv": got["vmid_err_mv"]}
        f = run(folder, "supply", supply_deck(vdd), header, cells)
        got = measure("bias-supply", [f / "sweep.txt", f / "ac.txt", "--vdd", vdd, "--current", "i(vtp)",
                                      "--record", "i(vtq)", "--settled-at", SETTLED_HZ, "--ripple-at", RIPPLE_HZ],
                      ["sweep_pct", "ac_settled_pct", "settled_pct", "ripple_pct", "ripple_deg", "record_sweep_pct"])
        out |= {"itail_sweep_pct": got["sweep_pct"], "itail_ac_pct": got["ac_settled_pct"],
                "itail_settled_pct": got["settled_pct"], "itail_20mhz_pct": got["ripple_pct"],
                "itail_20mhz_deg": got["ripple_deg"], "itail_fixed_drain_pct": got["record_sweep_pct"]}
        f = run(folder, "noise", noise_deck(), header, cells)
        also = [f"vbn_noise_nv_f{hz:.0f}" for hz in NOISE_ALSO]
        out |= measure("bias-noise", [f / "noise.txt", "--at", NOISE_HZ, "--also",
                                      ",".join(f"{hz:.0f}" for hz in NOISE_ALSO), "--shares-out",
                                      f / "shares.csv"], ["vbn_noise_nv", *also])
    except spicerun.RunError as error:
        print(f"bias {corner} {temp:g}: FAILED: {error}", file=sys.stderr)
        return 1
    out["run_s"] = time.time() - start
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
