#!/usr/bin/env python3
# supply ripple on the transistor loop (review X7), beside the model's figure; `make ripple`, not a signoff bench
import argparse
import math
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import loop  # noqa: E402
from loop import FREF, STEP_RATIO, BenchError, call, figures_of, note, show, spicerun, tool  # noqa: E402

RIPPLE_V = 10e-3
RIPPLE_HZ = 20e6
RIPPLE_PERIODS = 3
LEAD_PERIODS = 1
# the first phase error came within 11 ps of its plan at tt and ss (89.7 and 89.8 ps for 100): the settled
# stretch is the model's settling from 12 ps to within 1 ps
START_RESIDUAL = 12e-12
SETTLE_TO = 1e-12
COLUMNS = loop.WAVE_COLUMNS + ",vdd"


def ripple_deck():
    """The loop deck with the ripple in series with VDD: half amplitude for its first half period, full after
    it, so that the phase it pushes into the ring swings about its old mean from the start."""
    deck = (HERE / "loop_tran.sp").read_text()
    source = "vdd vdd 0 {vdd}\n"
    ripple = ("vdd vdd vr2 {vdd}\n"
              "vrip1 vr2 vr1 sin(0 {vripple/2} {fripple} {tripple} 0 0)\n"
              "vrip2 vr1 0 sin(0 {vripple/2} {fripple} {tripple+0.5/fripple} 0 180)\n")
    wrdata = "wrdata loop.txt v(ref) v(fb) v(clkout) v(xpll.outp)-v(xpll.outn) v(xpll.vctrl) v(xpll.xlpf.c1n) vdd#branch\n"
    save = "save v(ref) v(fb) v(clkout) v(xpll.outp) v(xpll.outn) v(xpll.vctrl) v(xpll.xlpf.c1n) vdd#branch\n"
    for old in (source, wrdata, save):
        if deck.count(old) != 1:
            raise BenchError(f"benches/loop_tran.sp: no single line {old.strip()!r} to put the ripple on")
    return (deck.replace(source, ripple).replace(save, save.rstrip("\n") + " v(vdd)\n")
            .replace(wrdata, wrdata.replace("loop.txt", "ripple.txt").rstrip("\n") + " v(vdd)\n"))


def model_ripple(corner, params, band, trim, vctrl):
    text = call([tool("pllmodel"), "ripple", "--params", params, "--netlist", corner.netlist, "--ratio", STEP_RATIO,
                 "--band", band, "--trim", trim, "--vctrl", f"{vctrl:.5f}"], "pllmodel ripple")
    return figures_of(text, "pllmodel ripple", ["sij_pp_ps", "sij_preset_pp_ps"])


def ripple_stage(corner, start, state, model):
    oscillator, params = state["oscillator"], state["params"]
    band = int(start[f"band_n{STEP_RATIO}"])
    trim = int(start[f"trim_n{STEP_RATIO}"])
    vpre = start[f"vctrl_n{STEP_RATIO}"]

    # REF cycles from the first compared edge: the settled stretch, the window without ripple, the ripple's
    # lead-in, the window with it
    settle = loop.model_step(corner, params, band, trim, vpre, START_RESIDUAL, loop.MODEL_CYCLES,
                             corner.folder / "model_step_residual.txt", limit=SETTLE_TO)
    per_ripple = FREF / RIPPLE_HZ
    off_from = settle
    ripple_from = off_from + RIPPLE_PERIODS * per_ripple
    on_from = ripple_from + LEAD_PERIODS * per_ripple
    on_to = on_from + RIPPLE_PERIODS * per_ripple
    cycles = on_to + 0.5
    note(f"ripple run: band {band}, trim {trim}, VCTRL {vpre:.4f} V; {cycles:g} REF cycles: settled after {settle}, "
         f"without ripple to {ripple_from:g}, ripple from there, measured from {on_from:g}")

    bank_v = oscillator.bank()
    kvco = loop.table_kvco(oscillator, band, vpre)
    target = STEP_RATIO * FREF
    deck = (HERE / "loop_tran.sp").read_text()
    tmax = loop.TMAX
    try:
        fb_edge, f_ring = loop.prerun(corner, deck, band, trim, vpre, bank_v, "prerun", tmax)
    except spicerun.RunError as error:
        if "Timestep too small" not in str(error):
            raise
        tmax = loop.TMAX_FALLBACK
        note(f"pre-run stopped on a too-small step; pre-run and ripple run again at {tmax * 1e12:g} ps")
        fb_edge, f_ring = loop.prerun(corner, deck, band, trim, vpre, bank_v, "prerun_fine", tmax)
    vloop = vpre + (target - f_ring) / kvco
    first = fb_edge * f_ring / target
    loop.start_state(corner, band, trim, vloop, bank_v)
    tref = first - math.floor(first * FREF) / FREF
    thold = first - 0.5 / FREF
    at = lambda k: first + k / FREF
    (corner.folder / "preset.spice").write_text(
        loop.preset_text(band, trim, vloop, tref, thold, at(cycles), tmax) +
        f".param vripple={RIPPLE_V:g} fripple={RIPPLE_HZ:g} tripple={at(ripple_from):.6e}\n")
    begun = time.time()
    loop.run_watched(corner, ripple_deck(), "ripple", at(cycles))
    run_seconds = time.time() - begun

    wave = corner.folder / "ripple.txt"
    measure = tool("measure")
    text = call([measure, "phase", wave, "--vdd", f"{corner.vdd:g}", "--columns", COLUMNS, "--from", f"{thold:.5e}",
                 "--out", corner.folder / "ripple_phase.csv"], "measure phase")
    phase = figures_of(text, "measure phase", ["edges", "phase_error_last_ps"])
    result = {"ripple_band": band, "ripple_trim": trim, "ripple_vpre_v": vloop, "settle_cycles_before": settle,
              "ripple_cycles": cycles, "phase_error_last_ps": phase["phase_error_last_ps"]}
    for signal, level in (("osc", 0.0), ("clkout", corner.vdd / 2)):
        text = call([measure, "ripple", wave, "--columns", COLUMNS, "--signal", signal, "--level", f"{level:g}",
                     "--fref", f"{FREF:g}", "--ratio", STEP_RATIO, "--on-from", f"{at(on_from):.6e}",
                     "--on-to", f"{at(on_to):.6e}", "--off-from", f"{at(off_from):.6e}",
                     "--off-to", f"{at(ripple_from):.6e}", "--model-pp", f"{model['sij_pp_ps'] * 1e-12:.6e}",
                     "--out", corner.folder / f"tie_{signal}.csv"], f"measure ripple {signal}")
        figures = figures_of(text, f"measure ripple {signal}",
                             ["edges_on", "tie_on_pp_ps", "edges_off", "tie_off_pp_ps", "on_over_model"])
        result |= {f"{signal}_{name}": value for name, value in figures.items()}
    result["ripple_step_ps"] = tmax * 1e12
    result["ripple_run_s"] = run_seconds
    return result


def main():
    parser = argparse.ArgumentParser(description="the transistor loop locked with 10 mV at 20 MHz on VDD")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", help="run folder (default build/runs/loop/ripple_CORNER_TEMP)")
    args = parser.parse_args()
    begun = time.time()
    try:
        tool("pllmodel")
        tool("measure")
        corner = loop.Corner(args, "ripple")
        note(f"ripple run at {corner.name} {corner.temp:g} C, {corner.vdd:g} V, in {corner.folder}")
        start, record, state = loop.start_stage(corner, supply=True)
        show(start)
        show(record)
        band, trim = int(start[f"band_n{STEP_RATIO}"]), int(start[f"trim_n{STEP_RATIO}"])
        model = model_ripple(corner, state["params"], band, trim, start[f"vctrl_n{STEP_RATIO}"])
        show({f"model_{name}": value for name, value in model.items()})
        show(ripple_stage(corner, start, state, model))
    except (BenchError, spicerun.RunError, OSError, KeyError, ImportError) as error:
        print(f"ripple.py: FAILED: {error}", file=sys.stderr)
        return 1
    show({"run_s": time.time() - begun})
    return 0


if __name__ == "__main__":
    sys.exit(main())
