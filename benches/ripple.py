#!/usr/bin/env python3
# supply ripple on the transistor loop (review X7), beside the model's figure; `make ripple`, not a signoff bench
import argparse
import math
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import loop  # noqa: E402
from loop import FREF, STEP_RATIO, BenchError, call, figures_of, note, show, spicerun, tool  # noqa: E402

RIPPLE_V = 10e-3  # the model's ripple (pllmodel ripple)
RIPPLE_HZ = 20e6
# REF (250 MHz) and the ripple repeat together every 25 REF cycles: the windows are whole multiples of it
WINDOW_CYCLES = 25
OFF_WINDOWS = 1
ON_WINDOWS = 2
LEAD_PERIODS = 1
HARMONICS = 3
ZERO_LIMIT = 0.3e-12  # a run without ripple reads under this at the ring and CLKOUT (design review, finding Z3)
TOLERANCE = 0.2  # the model within 20% of the transistors at CLKOUT
# the first phase error came within 11 ps of its plan at tt and ss (89.7 and 89.8 ps for 100): the settled
# stretch is the model's settling from 12 ps to within 1 ps
START_RESIDUAL = 12e-12
SETTLE_TO = 1e-12
# at ss -40 C the model settles in 15 cycles while the transistor loop still overshoots by 5 ps at cycle 25, so the
# window without ripple starts no earlier than the other corners' stretches (30 to 33 cycles)
MIN_SETTLE_CYCLES = 30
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
    # the band, trim and mode bits come from the logic's flops, so a bit at 1 is VDD with its ripple (design
    # review P5): each bit's source follows node vdd
    bits = {f"v{kind[0]}{k} {kind[0]}{k} 0 {{vdd*{kind}{k}}}\n": f"e{kind[0]}{k} {kind[0]}{k} 0 vdd 0 {{{kind}{k}}}\n"
            for kind, width in (("band", 5), ("trim", 5), ("mode", 2)) for k in range(width)}
    for old in (source, wrdata, save, *bits):
        if deck.count(old) != 1:
            raise BenchError(f"benches/loop_tran.sp: no single line {old.strip()!r} to put the ripple on")
    for old, new in bits.items():
        deck = deck.replace(old, new)
    return (deck.replace(source, ripple).replace(save, save.rstrip("\n") + " v(vdd)\n")
            .replace(wrdata, wrdata.replace("loop.txt", "ripple.txt").rstrip("\n") + " v(vdd)\n"))


def model_ripple(corner, params, band, trim, vctrl):
    text = call([tool("pllmodel"), "ripple", "--params", params, "--netlist", corner.netlist, "--ratio", STEP_RATIO,
                 "--band", band, "--trim", trim, "--vctrl", f"{vctrl:.5f}",
                 "--trace", corner.folder / "model_ripple.csv"], "pllmodel ripple")
    return figures_of(text, "pllmodel ripple", ["sij_pp_ps", "sij_preset_pp_ps"])


def ripple_stage(corner, start, state, model, amplitude, step):
    oscillator, params = state["oscillator"], state["params"]
    band = int(start[f"band_n{STEP_RATIO}"])
    trim = int(start[f"trim_n{STEP_RATIO}"])
    vpre = start[f"vctrl_n{STEP_RATIO}"]

    # REF cycles from the first compared edge: the settled stretch, the window without ripple, the ripple's
    # lead-in, the windows with it
    settle = loop.model_step(corner, params, band, trim, vpre, START_RESIDUAL, loop.MODEL_CYCLES,
                             corner.folder / "model_step_residual.txt", limit=SETTLE_TO)
    per_ripple = FREF / RIPPLE_HZ
    settle = max(settle, MIN_SETTLE_CYCLES)
    off_from = settle
    ripple_from = off_from + OFF_WINDOWS * WINDOW_CYCLES
    on_from = ripple_from + LEAD_PERIODS * per_ripple
    on_to = on_from + ON_WINDOWS * WINDOW_CYCLES
    cycles = on_to + 0.5
    note(f"ripple run ({amplitude * 1e3:g} mV): band {band}, trim {trim}, VCTRL {vpre:.4f} V; {cycles:g} REF cycles: "
         f"settled after {settle}, without ripple to {ripple_from:g}, ripple from there, measured from {on_from:g}")

    bank_v = oscillator.bank()
    kvco = loop.table_kvco(oscillator, band, vpre)
    target = STEP_RATIO * FREF
    deck = (HERE / "loop_tran.sp").read_text()

    def run_at(tmax, suffix):
        # the pre-run at the run's own step (a larger step reads the ring slower), the preset corrected by it, the
        # ripple run from the same start
        fb_edge, f_ring = loop.prerun(corner, deck, band, trim, vpre, bank_v, "prerun" + suffix, tmax)
        vloop = vpre + (target - f_ring) / kvco
        first = fb_edge * f_ring / target
        loop.start_state(corner, band, trim, vloop, bank_v)
        tref = first - math.floor(first * FREF) / FREF
        at = lambda k: first + k / FREF
        (corner.folder / "preset.spice").write_text(
            loop.preset_text(band, trim, vloop, tref, first - 0.5 / FREF, at(cycles), tmax) +
            f".param vripple={amplitude:g} fripple={RIPPLE_HZ:g} tripple={at(ripple_from):.6e}\n")
        begun = time.time()
        loop.run_watched(corner, ripple_deck(), "ripple" + suffix, at(cycles))
        return vloop, first, time.time() - begun

    # a run that stops on a too-small step runs again, pre-run and all, at the loop bench's fallback step: at
    # ff -40 C the 3 ps step stopped 36 ps after a REF edge (the detector's dummy inverters, failure notes)
    tmax = step
    try:
        vloop, first, run_seconds = run_at(tmax, "")
    except spicerun.RunError as error:
        if "Timestep too small" not in str(error) or tmax <= loop.TMAX_FALLBACK:
            raise
        import oscillator as module
        module.retried(f"{error}; pre-run and ripple run again at {loop.TMAX_FALLBACK * 1e12:g} ps")
        tmax = loop.TMAX_FALLBACK
        vloop, first, run_seconds = run_at(tmax, "_fine")
    at = lambda k: first + k / FREF
    thold = first - 0.5 / FREF
    wave = corner.folder / "ripple.txt"

    result = {"ripple_band": band, "ripple_trim": trim, "ripple_vpre_v": vloop, "settle_cycles_before": settle,
              "ripple_cycles": cycles, "ripple_mv": amplitude * 1e3}
    figures, failed = ripple_figures(wave, corner.vdd, amplitude, model, thold,
                                     [at(k) for k in (off_from, ripple_from, on_from, on_to)])
    result |= figures
    result["ripple_step_ps"] = tmax * 1e12
    result["ripple_run_s"] = run_seconds
    return result, failed


def ripple_figures(wave, vdd, amplitude, model, thold, times):
    """The tools' figures of the run's wave: the phase error at its last REF edge, and at the ring and CLKOUT the
    fit of each window; `times`: the window without ripple's start, the ripple's start (the off window's end and
    the fit's phase origin), the on window's start and end."""
    off_from, ripple_from, on_from, on_to = times
    folder = wave.parent
    measure = tool("measure")
    text = call([measure, "phase", wave, "--vdd", f"{vdd:g}", "--columns", COLUMNS, "--from", f"{thold:.5e}",
                 "--out", folder / "ripple_phase.csv"], "measure phase")
    result = {"phase_error_last_ps": figures_of(text, "measure phase", ["edges", "phase_error_last_ps"])[
        "phase_error_last_ps"]}
    names = ["edges_on", "fit_pp_ps", "fit_residual_ps", "fit_in_phase_ps", "fit_quadrature_ps", "fit_slope_ps_us",
             "tie_on_pp_ps", "edges_off", "off_fit_pp_ps", "off_fit_residual_ps", "tie_off_pp_ps"]
    failed = []
    for signal, level in (("osc", 0.0), ("clkout", vdd / 2)):
        command = [measure, "ripple", wave, "--columns", COLUMNS, "--signal", signal, "--level", f"{level:g}",
                   "--fref", f"{FREF:g}", "--ratio", STEP_RATIO, "--ripple-hz", f"{RIPPLE_HZ:g}",
                   "--t0", f"{ripple_from:.6e}", "--harmonics", HARMONICS,
                   "--on-from", f"{on_from:.6e}", "--on-to", f"{on_to:.6e}",
                   "--off-from", f"{off_from:.6e}", "--off-to", f"{ripple_from:.6e}",
                   "--out", folder / f"tie_{signal}.csv"]
        required = list(names)
        if amplitude == 0:
            # the zero check: the tool exits 1 after its figures when a window reads ZERO_LIMIT or more
            command += ["--at-most", f"{ZERO_LIMIT:g}"]
            required += ["at_most_ps", "under_limit"]
        elif amplitude == RIPPLE_V:
            command += ["--model-pp", f"{model['sij_pp_ps'] * 1e-12:.6e}", "--tolerance", f"{TOLERANCE:g}"]
            required += ["model_pp_ps", "model_over_fit", "model_within_pct", "model_within"]
        text, status = run_tool(command, f"measure ripple {signal}", allowed=(0, 1) if amplitude == 0 else (0,))
        figures = figures_of(text, f"measure ripple {signal}", required)
        result |= {f"{signal}_{name}": value for name, value in figures.items()}
        if status:
            failed.append(signal)
    return result, failed


def run_tool(command, what, allowed):
    """A tool's stdout and exit status, for a tool that prints its figures before it fails."""
    begun = time.time()
    done = subprocess.run([str(part) for part in command], stdout=subprocess.PIPE, text=True, cwd=loop.ROOT)
    if done.returncode not in allowed:
        raise BenchError(f"{what} failed (exit {done.returncode})")
    note(f"{what}: {time.time() - begun:.0f} s")
    return done.stdout, done.returncode


TABLE = ["ripple_mv", "ripple_band", "ripple_trim", "osc_fit_pp_ps", "osc_fit_residual_ps", "osc_fit_in_phase_ps",
         "osc_fit_quadrature_ps", "clkout_fit_pp_ps", "clkout_fit_residual_ps", "clkout_fit_in_phase_ps",
         "clkout_fit_quadrature_ps", "osc_off_fit_pp_ps", "clkout_off_fit_pp_ps", "model_sij_pp_ps",
         "clkout_model_over_fit", "clkout_model_within", "osc_under_limit", "clkout_under_limit", "ripple_step_ps", "ripple_run_s",
         "run_s"]


def table(out, folders):
    """One row a run folder from its figures (figures.txt, the bench's stdout) and status (its exit code), the
    figures as the tools printed them; a run without both, or one that failed, is a failed row."""
    rows, bad = [], 0
    for folder in map(Path, folders):
        try:
            status = (folder / "status").read_text().strip()
            figures = {}
            for line in (folder / "figures.txt").read_text().splitlines():
                name, equal, value = line.partition("=")
                if not equal:
                    raise BenchError(f"{folder}/figures.txt: unparsed line {line.strip()!r}")
                figures[name.strip()] = value.strip()
        except (OSError, BenchError) as error:
            status, figures = "missing", {"error": str(error)}
        if status != "0":
            bad += 1
        rows.append([folder.name, status] + [figures.get(name, "-") for name in TABLE])
    # one column a run, one row a figure
    columns = [["run", "status"] + TABLE] + rows
    widths = [max(len(str(cell)) for cell in column) for column in columns]
    lines = ["  ".join(str(column[k]).ljust(width) if j == 0 else str(column[k]).rjust(width)
                       for j, (column, width) in enumerate(zip(columns, widths))).rstrip()
             for k in range(len(columns[0]))]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if bad:
        print(f"ripple.py table: {bad} of {len(rows)} runs failed or are missing (status column)", file=sys.stderr)
    return 1 if bad else 0


def main():
    if sys.argv[1:2] == ["table"]:
        parser = argparse.ArgumentParser(description="one table of the runs' figures")
        parser.add_argument("table")
        parser.add_argument("--out", required=True)
        parser.add_argument("folders", nargs="+")
        args = parser.parse_args()
        return table(args.out, args.folders)
    parser = argparse.ArgumentParser(description="the transistor loop locked with 10 mV at 20 MHz on VDD")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--amplitude", type=float, default=RIPPLE_V,
                        help="the ripple's amplitude in volts (default 0.01; 0 runs the zero check)")
    parser.add_argument("--step", type=float, default=loop.TMAX,
                        help="the runs' largest time step in seconds (default the loop bench's 3e-12)")
    parser.add_argument("--out", help="run folder (default build/runs/loop/ripple_CORNER_TEMP)")
    args = parser.parse_args()
    if not 0.5e-12 <= args.step <= loop.TMAX:
        print(f"ripple.py: FAILED: --step must lie in 0.5e-12 .. {loop.TMAX:g} s", file=sys.stderr)
        return 1
    if not 0 <= args.amplitude <= 0.05:
        print("ripple.py: FAILED: --amplitude must lie in 0 .. 0.05 V", file=sys.stderr)
        return 1
    begun = time.time()
    try:
        tool("pllmodel")
        tool("measure")
        corner = loop.Corner(args, "ripple" if args.amplitude else "ripple_zero")
        note(f"ripple run at {corner.name} {corner.temp:g} C, {corner.vdd:g} V, in {corner.folder}")
        start, record, state = loop.start_stage(corner, supply=True)
        show(start)
        show(record)
        band, trim = int(start[f"band_n{STEP_RATIO}"]), int(start[f"trim_n{STEP_RATIO}"])
        model = model_ripple(corner, state["params"], band, trim, start[f"vctrl_n{STEP_RATIO}"])
        show({f"model_{name}": value for name, value in model.items()})
        result, failed = ripple_stage(corner, start, state, model, args.amplitude, args.step)
        show(result)
        if failed:
            raise BenchError(f"without ripple, the fit reads {ZERO_LIMIT * 1e12:g} ps or more at "
                             f"{' and '.join(failed)} (under_limit 0)")
    except (BenchError, spicerun.RunError, OSError, KeyError, ImportError) as error:
        print(f"ripple.py: FAILED: {error}", file=sys.stderr)
        return 1
    show({"run_s": time.time() - begun})
    return 0


if __name__ == "__main__":
    sys.exit(main())
