#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "bands.hpp"
#include "bank.hpp"
#include "bias.hpp"
#include "io.hpp"
#include "isf.hpp"
#include "loop_figures.hpp"
#include "measure.hpp"
#include "pump.hpp"
#include "ripple.hpp"

using namespace measure;

namespace {

const char* usage = R"(usage: measure COMMAND ...   (figures print as `name = number`; any error exits 1 with a message)

measure loop WAVE --vdd V --fref HZ --ratio N --c1 F --c2 F --c-device F --pump-slope A [--lock-cycles 20]
             [--count-cycles 10] [--zero-window 15e-12] [--zero-least 10] [--slope-tol 0.2]
             [--judge-margin 3e-12] [--least-judged 5] [--lock-limit 20e-12]
             [--settle-from T] [--phase-out FILE] [--columns ref,fb,clkout,osc,vctrl,c1node,idd]
    the loop deck's wrdata file; REF and FB at VDD/2, the oscillator (outp - outn) at 0.
    prints lock_pe_ps (last lock-cycles REF edges), count_err (last count-cycles REF cycles), spur_dbc,
    power_mw and vctrl_lock_v (the last lock-cycles whole REF cycles); over the settling run (REF edges after
    --settle-from) settle_cycles (up to the last outside --lock-limit), and over its cycles with a whole window,
    with net charge (C2 + C_device) dV(vctrl) + C1 dV(c1node): static_offset_ps, the zero-charge point (zero of
    a least-squares line of charge against phase error over the cycles within --zero-window of that zero, from a
    fit over all of them until the set stops changing; at least --zero-least cycles), the line's zero_slope_ua,
    zero_slope_ratio (against --pump-slope, the pump's slope at the loop's trim) and zero_cycles; then over the
    cycles more than --judge-margin from that point sign_judged_pos, sign_judged_neg and sign_err (charge of the
    wrong sign for the error from that point). Exits 1 after the figures when fewer than --least-judged cycles
    of either sign were judged, or when the line's slope lacks the pump's sign or lies more than --slope-tol
    (a share) from --pump-slope; without figures when the power is not positive or the zero-charge fit fails.
    C1, C2 and the device capacitance with the corner's scale.
    --phase-out writes ref_edge_s,fb_minus_ref_s for every REF edge.

measure vctrl-cap AC --vctrl V1,V2,... --r1 OHM --c1 F --c2 F [--vac 1]
    AC: ngspice wrdata rows of frequency, real and imaginary current of the ac source on VCTRL, one row a
    control voltage in the order given; prints a row `vctrl_cap V F` for each: the capacitance of
    Y = -I/vac less the filter's own R1-C1 branch and C2 (values with the corner's scale).

measure phase WAVE --vdd V [--columns ref,fb] [--ref ref] [--fb fb] [--from T] [--out FILE]
    phase error (nearest FB edge - REF edge) at each REF edge after T; prints edges and
    phase_error_last_ps; --out writes ref_edge_s,fb_minus_ref_s.

measure agree MODEL TRANSISTOR --step S --edges K [--model-first I] [--transistor-first J]
    phase-error files (comma or blank separated; the column phase_error_s or fb_minus_ref_s by header,
    else the last column); compares rows I.. and J.. by index over K edges; prints agree_pct =
    100 * max |model - transistor| / |S|.

measure pump WAVE --vdd V --fref HZ [--columns ref,fb,iout] [--current iout] [--negate]
             [--skip-cycles 0] [--zero-skew 0.5e-12] [--idc A] [--pairs-out FILE]
measure pump --table FILE [--zero-skew 0] [--idc A]
    charge per REF cycle (integral of the pump's output current over one period centred on each REF
    edge; --negate flips the current's sign) against skew (FB - REF); or a table with columns
    skew_s,charge_c. prints up_slope_a, dn_slope_a, offset_c, points; with --idc also up_err_pct,
    dn_err_pct and slope_err_pct (the larger in magnitude, signed).

measure pump-transfer WAVE --vdd V --fref HZ --from T --netlist CELLS --cscale X --cwire F --iup-dc A
             --idn-dc A [--columns ref,fb,vctrl,c1node,iout,upb,dn] [--lead 1.2e-9] [--zero-skew 0.5e-12]
             [--fit-from 50e-12] [--deadzone-at S] [--deadzone-tol 1e-12] [--pairs-out FILE]
    the pump transfer run's wrdata file, REF and FB at VDD/2. Each REF edge after T is a cycle at its skew
    (FB - REF at the pins). Charge per cycle: the filter's capacitance (read from `.subckt lpf` of CELLS with
    cscale and cwire) times the change of VCTRL and of the C1 node from `lead` before the cycle's REF edge to
    `lead` before the next; second method: the pump's output current over one period centred on the edge.
    Slopes through the mean charge at zero skew over the skews of at least --fit-from; Icp the mean of the
    DC currents. prints up_slope_a, dn_slope_a, offset_c, offset_fc (magnitude), zero_skew_ps (the skew where
    that transfer's charge crosses zero, on the side of the offset's opposite sign), offset_ps (|offset| / Icp),
    icp_dc_a, up_err_pct,
    dn_err_pct, slope_err_pct (the larger magnitude), with --deadzone-at deadzone_pct (worst
    |1 - charge / (slope x skew)| at +-S, the charge from the zero-skew mean), reset_ps (least overlap of the two switches to VCTRL
    at zero skew), points, c_vctrl_f, c_c1node_f, and the second method's up_slope_i_a, dn_slope_i_a,
    offset_i_c, points_i and with --deadzone-at deadzone_i_pct.

measure pump-settle WAVE --window S [--mismatch-pct 2] [--dump-mv 5] [--columns npv,npf,nsn,dump,vctrl]
             [--start-only]
    the pump settling run's wrdata file: Iup = -(npv + npf) (drain currents of the UP source), Idn = nsn;
    error max(|Iup - Idn| / Idn / mismatch, |dump - VCTRL| / dump band); settled at its last fall through 1.
    Power-up at 0, trim steps at S and 2S, each over one window S: prints settle_ns, trim_settle_to_ns,
    trim_settle_back_ns and trim_settle_ns (the worse step). A window whose error never leaves its band, or
    is still out of it at the window's end, fails. --start-only: one window from 0, prints ic_settle_ns,
    which may read 0 (a start already settled).

measure vco TABLE --vdd V --push PUSH --drift DRIFT
    the oscillator bench's figures. TABLE: band,vctrl,f_ghz with every band at 0.20 V, VDD/2 and
    VDD - 0.20 V, the bands picked for 3.0, 3.5 and 4.0 GHz on four or more rows; PUSH: band,vctrl,vdd,f_ghz,
    in each picked band points within 10 mV of VDD on both sides and at 0.665 and 0.735 V, VDD - VCTRL held;
    DRIFT: band,vctrl,vdd,f_ghz, the points that drift-next asked for. prints fmin_ghz, fmax_ghz,
    overlap_min_pct, kvco_ghz_v, kvco_spread_pct, kvco_ratio_max, reach_steps, kvdd_mhz_v (the picked bands'
    largest pushing, signed), pushing_mhz_v (its magnitude), pushing_bB_mhz_v, curvature_bB_mhz_v2 and
    drift_bB_mhz of each picked band B, alternation_pct, band_n14, drift_margin_mv.

measure drift-next TABLE --vdd V --known KNOWN --out NEXT
    the drift search's next batch from the points measured so far (KNOWN: band,vctrl,vdd,f_ghz, may hold
    no rows); writes band,vctrl,vdd,guess_ghz to NEXT and prints points (0 when done) and, when done,
    drift_margin_mv.

measure bank-steps TABLE [--bits 5]
    the bank bench's table (band,f_ghz: band 0 and each single-bit band 1, 2, 4, ... once, no other band). Bit k's
    period step dT_k = T(2^k) - T(0), the least-squares unit u over the bits (dT_k = 2^k u through zero) and
    its share dT_k / (2^k u). prints bit_err_pct (largest |share - 1| in %), worst_bit, unit_ps, and step_bK_ps
    and share_bK of each bit K. Fails when u is not positive.

measure lock-bands TABLE --target GHZ [--vctrl V]
    the bands the logic's search may end on (search-band at 98.0% and 98.6% of the target); prints bands
    (their count) and band_1, band_2, ... in rising order.

measure search-band TABLE --target GHZ [--vctrl V]
    the slowest band whose frequency reaches the target (the fastest if none); TABLE: band,f_ghz, with
    --vctrl only its rows at that voltage. prints band.

measure search-paths TABLE --target GHZ [--count-low 0.975] [--count-high 1.01]
    the logic's band search at VMID (TABLE: band,f_ghz, every code 0 .. 2^k - 1 once, any order): k steps of
    successive approximation from the middle code, then the found band and its slower neighbour counted for the
    trim; a band with count-low <= f / target < count-high may count either way and both ways are followed.
    prints bands_counted, bands_ending, band_reach (the slowest counted band reaching the target, the fastest
    if none), then a row `counted B` for each band the search may count and `end B` for each it may end on.

measure vctrl-for CURVE --target GHZ [--band B]
    the control voltage for the target on CURVE (vctrl,f_ghz; with --band only that band's rows),
    linear beyond its ends. prints vctrl_v.

measure edges WAVE --columns NAMES --signal NAME --level V [--falling] [--after T]
    prints edges (count after T) and first_edge_s (to 17 digits).

measure period WAVE --columns NAMES --signal NAME --level V --cycles C [--skip 0] [--falling]
    prints period_s and f_hz (to 17 digits) over C cycles after the first `skip` crossings.

measure ripple WAVE --columns NAMES --signal NAME --level V --fref HZ --ratio N --ripple-hz HZ --t0 T
               --on-from T --on-to T [--off-from T --off-to T] [--harmonics 3] [--model-pp S] [--tolerance 0.2]
               [--at-most S] [--out FILE]
    time error of the signal's rising edges against an ideal clock of period 1 / (N fref) through the window's
    first edge (positive when an edge comes early), over the ripple's window (on) and, if given, a window
    without it (off); each window holds whole periods of REF and the ripple. Each is fitted by least squares
    with the ripple's frequency and its next harmonics (--harmonics in all), an offset and a slope, the phase
    origin at --t0 (where the ripple's sine starts). prints edges_on, fit_pp_ps (the fitted periodic part's
    peak to peak over one ripple period), fit_residual_ps (rms of the time error less the fit),
    fit_in_phase_ps and fit_quadrature_ps (the fundamental's parts in phase with the supply's sine and leading it
    by 90 deg), fit_slope_ps_us, tie_on_pp_ps (the raw peak to peak, a record); with the off window edges_off,
    off_fit_pp_ps, off_fit_residual_ps, tie_off_pp_ps; with --model-pp (the model's figure, seconds) model_pp_ps,
    model_over_fit, model_within_pct and model_within (1 when the model lies within --tolerance of fit_pp_ps);
    with --at-most (seconds) at_most_ps and under_limit, and exits 1 after the figures when fit_pp_ps or
    off_fit_pp_ps is not under it. --out writes edge_s,time_error_s,fit_s of the on window.

measure isf WAVE --columns vdiff,inp,inn,outp,outn --kicks KICKS [--lead 4] [--settle 3] [--levels 8]
            [--linear-limit 10]
    the ring's impulse sensitivity from one transient with charge kicks (KICKS: start_s,stop_s,charge_c) into
    one output node: each kick's shift of the zero crossings of vdiff, read from `lead` periods before it and
    from `settle` periods after it; prints a row `isf PHASE RAD_PER_C` for each kick of the smallest charge
    (phase in cycles after a rising crossing), a row `level PHASE INP INN OUTP OUTN` of the stage's node
    voltages at each of `levels` phases of the last whole period before the first kick, and isf_kicks,
    isf_f0_hz, isf_rms_rad_per_fc, isf_dc_rad_per_fc, isf_linear_pct (each larger kick against the small kicks'
    curve at its phase, rms over rms). A linearity over the limit fails after the figures.

measure ring-noise FILE... --phases X1,X2,... --stage NAME
    one .noise table a phase (wr_vecnames: frequency, onoise_spectrum, each device's density in A/sqrt(Hz)):
    prints `ring_noise PHASE S1 S2 S3 S4 S5 B1 B2 B3 B4 B5` for each, the squared densities (A^2/Hz) of the
    devices of instance NAME (S) and of every other device (B) at 10 kHz, 100 kHz, 1 MHz, 10 MHz and 100 MHz.
    A missing decade, a repeated or out-of-order frequency, a negative or non-finite density fails.

measure on-noise FILE --trim T
    the pump's output noise with both switches on: prints `cp_noise T S1 S2 S3 S4 S5`, onoise_spectrum squared
    (A^2/Hz) at the same five decades.

measure supply-answer WAVE --columns NAMES --ripple-v A --ripple-hz F --ripple-at T0 --from T --to T --level V
               --ratio N [--vdd vdd] [--ring osc] [--fb fb] [--out clkout]
    the open-loop supply run (oscillator module's supply_deck): A peak at F on VDD from T0, VDD = v0 + A sin(w (t - T0))
    at full amplitude. Over the window [T, T']: the ring's instantaneous frequency (rising crossings of --ring at 0,
    at mid-period times), the dividers' delay (each rising FB crossing at V from the ring's rising crossing before
    it, N ring edges a pair) and the output converter's (each rising CLKOUT crossing at V from the ring's before it),
    each fitted as offset + slope + a sin(w (t - T0)) + b cos(w (t - T0)) (the delays at the ring edge that starts
    them); in phase a / A, in quadrature b / A. prints ring_edges, kp_i_hz_v, kp_q_hz_v, kp_residual_hz, f_mean_hz,
    div_pairs, div_i_s_v, div_q_s_v, div_residual_s, div_mean_s, out_pairs, out_i_s_v, out_q_s_v, out_residual_s,
    out_mean_s, and the supply's own fit vdd_i_v, vdd_q_v, which must lie within 2% of A and 0 (else it fails).
)";

struct Options {
    std::vector<std::string> positional;
    std::map<std::string, std::string> values;
    std::set<std::string> flags;

    Options(int argc, char** argv, const std::set<std::string>& valued, const std::set<std::string>& boolean) {
        for (int i = 2; i < argc; ++i) {
            std::string a = argv[i];
            if (a.rfind("--", 0) != 0) {
                positional.push_back(a);
            } else if (boolean.count(a)) {
                flags.insert(a);
            } else if (valued.count(a)) {
                if (i + 1 >= argc) throw Error(a + ": needs a value");
                if (values.count(a)) throw Error(a + ": given twice");
                values[a] = argv[++i];
            } else {
                throw Error("unknown option " + a + " (see measure --help)");
            }
        }
    }
    std::string file(std::size_t k, const char* what) const {
        if (positional.size() <= k) throw Error(std::string("missing ") + what);
        return positional[k];
    }
    void files(std::size_t count) const {
        if (positional.size() > count) throw Error("unexpected argument " + positional[count]);
    }
    bool has(const std::string& name) const { return values.count(name) > 0; }
    std::string text(const std::string& name, const std::string& fallback = "") const {
        auto it = values.find(name);
        if (it != values.end()) return it->second;
        if (fallback.empty()) throw Error(name + ": required");
        return fallback;
    }
    double number(const std::string& name) const {
        const std::string& s = text(name);
        errno = 0;
        char* end = nullptr;
        double v = std::strtod(s.c_str(), &end);
        if (s.empty() || end != s.c_str() + s.size() || errno == ERANGE || !std::isfinite(v))
            throw Error(name + ": not a number: '" + s + "'");
        return v;
    }
    double number(const std::string& name, double fallback) const { return has(name) ? number(name) : fallback; }
    int count(const std::string& name, int fallback, int least = 0) const {
        if (!has(name)) return fallback;
        double v = number(name);
        if (v != std::floor(v) || v < least || v > 1e9)
            throw Error(name + ": not a whole number of at least " + std::to_string(least));
        return static_cast<int>(v);
    }
    int count(const std::string& name) const {
        if (!has(name)) throw Error(name + ": required");
        return count(name, 0, 1);
    }
};

std::vector<std::string> split(const std::string& text) {
    std::vector<std::string> out;
    std::stringstream in(text);
    for (std::string item; std::getline(in, item, ',');) {
        if (item.empty()) throw Error("empty name in '" + text + "'");
        out.push_back(item);
    }
    return out;
}

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }
void print(const char* name, int value) { std::printf("%s = %d\n", name, value); }
void print_exact(const char* name, double value) { std::printf("%s = %.17g\n", name, value); }

std::vector<Measured> measured(const std::string& path, bool with_vdd, double vdd = 0) {
    std::vector<std::string> need{"band", "vctrl", "f_ghz"};
    if (with_vdd) need.push_back("vdd");
    Table t = read_table(path, need);
    std::vector<Measured> rows;
    for (std::size_t r = 0; r < t.rows(); ++r) {
        double band = t["band"][r];
        if (band != std::floor(band) || band < 0)
            throw Error(path + ": row " + std::to_string(r + 1) + ": band is not a whole number");
        rows.push_back({static_cast<int>(band), t["vctrl"][r], with_vdd ? t["vdd"][r] : vdd, t["f_ghz"][r]});
    }
    return rows;
}

// a file with a header and no rows stands for no points
std::vector<Measured> known_points(const std::string& path) {
    try {
        return measured(path, true);
    } catch (const Error& e) {
        if (std::string(e.what()).find("empty: no data rows") != std::string::npos) return {};
        throw;
    }
}

int loop(int argc, char** argv) {
    Options o(argc, argv,
              {"--vdd", "--fref", "--ratio", "--c1", "--c2", "--c-device", "--pump-slope", "--lock-cycles",
               "--count-cycles", "--zero-window", "--zero-least", "--slope-tol", "--judge-margin", "--least-judged",
               "--lock-limit", "--settle-from", "--phase-out", "--columns"},
              {});
    std::string path = o.file(0, "WAVE");
    o.files(1);
    LoopSettings s;
    s.vdd = o.number("--vdd"), s.fref = o.number("--fref"), s.c1 = o.number("--c1"), s.c2 = o.number("--c2");
    s.c_device = o.number("--c-device");
    s.ratio = o.count("--ratio");
    s.lock_cycles = o.count("--lock-cycles", 20, 1), s.count_cycles = o.count("--count-cycles", 10, 1);
    s.zero_window = o.number("--zero-window", 15e-12), s.zero_least = o.count("--zero-least", 10, 2);
    const double pump_slope = o.number("--pump-slope"), slope_tol = o.number("--slope-tol", 0.2);
    if (!(pump_slope > 0)) throw Error("--pump-slope: the pump's slope must be positive (amperes)");
    if (!(slope_tol > 0 && slope_tol < 1)) throw Error("--slope-tol: a share between 0 and 1");
    s.judge_margin = o.number("--judge-margin", 3e-12), s.lock_limit = o.number("--lock-limit", 20e-12);
    s.settle_from = o.number("--settle-from", -INFINITY);
    const int least = o.count("--least-judged", 5, 0);
    Wave w = read_wrdata(path, split(o.text("--columns", "ref,fb,clkout,osc,vctrl,c1node,idd")));
    LoopFigures f = loop_figures(w, s);
    if (o.has("--phase-out")) write_csv(o.text("--phase-out"), {"ref_edge_s", "fb_minus_ref_s"}, {f.ref, f.errors});
    print("lock_pe_ps", f.lock_pe * 1e12);
    print("count_err", f.count_err);
    print("sign_err", f.signs.wrong);
    print("sign_judged_pos", f.signs.positive);
    print("sign_judged_neg", f.signs.negative);
    print("static_offset_ps", f.static_offset * 1e12);
    print("zero_slope_ua", f.zero.slope * 1e6);
    print("zero_slope_ratio", f.zero.slope / pump_slope);
    print("zero_cycles", f.zero.cycles);
    print("spur_dbc", f.spur_dbc);
    print("power_mw", f.power * 1e3);
    print("settle_cycles", f.settle_cycles);
    print("vctrl_lock_v", f.vctrl_lock);
    int status = 0;
    if (f.signs.positive < least || f.signs.negative < least) {
        std::cerr << "measure loop: " << path << ": " << f.signs.positive << " cycles above and " << f.signs.negative
                  << " below the zero-charge point judged, at least " << least << " of each needed\n";
        status = 1;
    }
    try {
        check_zero_slope(f.zero.slope, pump_slope, slope_tol);
    } catch (const Error& e) {
        std::cerr << "measure loop: " << path << ": " << e.what() << "\n";
        status = 1;
    }
    return status;
}

int vctrl_cap(int argc, char** argv) {
    Options o(argc, argv, {"--vctrl", "--r1", "--c1", "--c2", "--vac"}, {});
    std::string path = o.file(0, "AC");
    o.files(1);
    Vec volts;
    for (const std::string& item : split(o.text("--vctrl"))) {
        char* end = nullptr;
        double v = std::strtod(item.c_str(), &end);
        if (end != item.c_str() + item.size() || !std::isfinite(v)) throw Error("--vctrl: not a number: '" + item + "'");
        volts.push_back(v);
    }
    Table t = read_table(path, {}, true);
    if (t.names.size() != 3 || t.names.front() != "c0")
        throw Error(path + ": expected wrdata rows of frequency, real and imaginary source current");
    if (t.rows() != volts.size())
        throw Error(path + ": " + std::to_string(t.rows()) + " rows for " + std::to_string(volts.size()) +
                    " control voltages");
    const double r1 = o.number("--r1"), c1 = o.number("--c1"), c2 = o.number("--c2"), vac = o.number("--vac", 1.0);
    for (std::size_t r = 0; r < t.rows(); ++r)
        std::printf("vctrl_cap %.4f %.6e\n", volts[r],
                    device_capacitance(t.columns[0][r], t.columns[2][r], vac, r1, c1, c2));
    return 0;
}

int phase(int argc, char** argv) {
    Options o(argc, argv, {"--vdd", "--columns", "--ref", "--fb", "--from", "--out"}, {});
    std::string path = o.file(0, "WAVE");
    o.files(1);
    const double vdd = o.number("--vdd");
    Wave w = read_wrdata(path, split(o.text("--columns", "ref,fb")));
    Vec ref = crossings(w.time, w[o.text("--ref", "ref")], vdd / 2);
    Vec fb = crossings(w.time, w[o.text("--fb", "fb")], vdd / 2);
    const double from = o.number("--from", -INFINITY);
    Vec edges;
    for (double r : ref)
        if (r > from) edges.push_back(r);
    if (edges.empty()) throw Error(path + ": no REF edge after --from");
    Vec errors = phase_errors(edges, fb);
    if (o.has("--out")) write_csv(o.text("--out"), {"ref_edge_s", "fb_minus_ref_s"}, {edges, errors});
    print("edges", static_cast<int>(edges.size()));
    print("phase_error_last_ps", errors.back() * 1e12);
    return 0;
}

const Vec& phase_column(const Table& t) {
    for (const char* name : {"phase_error_s", "fb_minus_ref_s"})
        if (t.has(name)) return t[name];
    if (t.names.front() == "c0") return t.columns.back();
    throw Error(t.path + ": no column phase_error_s or fb_minus_ref_s");
}

int agree(int argc, char** argv) {
    Options o(argc, argv, {"--step", "--edges", "--model-first", "--transistor-first"}, {});
    std::string model_path = o.file(0, "MODEL file"), transistor_path = o.file(1, "TRANSISTOR file");
    o.files(2);
    const double step = o.number("--step");
    if (step == 0) throw Error("--step: must not be zero");
    const std::size_t edges = o.count("--edges");
    const std::size_t first_m = o.count("--model-first", 0), first_t = o.count("--transistor-first", 0);
    Table m = read_table(model_path, {}, true), t = read_table(transistor_path, {}, true);
    const Vec& em = phase_column(m);
    const Vec& et = phase_column(t);
    if (em.size() < first_m + edges)
        throw Error(model_path + ": " + std::to_string(em.size()) + " edges, " + std::to_string(first_m + edges) + " needed");
    if (et.size() < first_t + edges)
        throw Error(transistor_path + ": " + std::to_string(et.size()) + " edges, " + std::to_string(first_t + edges) +
                    " needed");
    double worst = 0;
    for (std::size_t k = 0; k < edges; ++k) worst = std::max(worst, std::abs(em[first_m + k] - et[first_t + k]));
    print("agree_pct", 100 * worst / std::abs(step));
    return 0;
}

int pump(int argc, char** argv) {
    Options o(argc, argv,
              {"--vdd", "--fref", "--columns", "--current", "--skip-cycles", "--zero-skew", "--idc", "--pairs-out",
               "--table"},
              {"--negate"});
    Vec skew, charge;
    double zero;
    if (o.has("--table")) {
        o.files(0);
        for (const char* wave_only : {"--vdd", "--fref", "--columns", "--current", "--skip-cycles", "--pairs-out"})
            if (o.has(wave_only)) throw Error(std::string(wave_only) + ": only with a WAVE");
        if (o.flags.count("--negate")) throw Error("--negate: only with a WAVE");
        Table t = read_table(o.text("--table"), {"skew_s", "charge_c"});
        skew = t["skew_s"];
        charge = t["charge_c"];
        zero = o.number("--zero-skew", 0.0);
    } else {
        std::string path = o.file(0, "WAVE or --table");
        o.files(1);
        const double vdd = o.number("--vdd"), fref = o.number("--fref");
        Wave w = read_wrdata(path, split(o.text("--columns", "ref,fb,iout")));
        Vec ref = crossings(w.time, w["ref"], vdd / 2), fb = crossings(w.time, w["fb"], vdd / 2);
        const std::size_t skip = o.count("--skip-cycles", 0);
        const double sign = o.flags.count("--negate") ? -1.0 : 1.0;
        const Vec& current = w[o.text("--current", "iout")];
        for (std::size_t k = skip; k < ref.size(); ++k) {
            Window win{ref[k] - 0.5 / fref, ref[k] + 0.5 / fref};
            if (win.start < w.time.front() || win.stop > w.time.back()) continue;
            skew.push_back(phase_errors({ref[k]}, fb).front());
            charge.push_back(sign * mean_value(w.time, current, win.start, win.stop) / fref);
        }
        if (skew.empty()) throw Error(path + ": no whole REF cycle after " + std::to_string(skip) + " skipped");
        if (o.has("--pairs-out")) write_csv(o.text("--pairs-out"), {"skew_s", "charge_c"}, {skew, charge});
        zero = o.number("--zero-skew", 0.5e-12);
    }
    PumpTransfer p = pump_transfer(skew, charge, zero);
    double up = 0, dn = 0;
    if (o.has("--idc")) up = slope_error_pct(p.up_slope, o.number("--idc")), dn = slope_error_pct(p.dn_slope, o.number("--idc"));
    print("up_slope_a", p.up_slope);
    print("dn_slope_a", p.dn_slope);
    print("offset_c", p.offset);
    print("points", static_cast<int>(skew.size()));
    if (o.has("--idc")) {
        print("up_err_pct", up);
        print("dn_err_pct", dn);
        print("slope_err_pct", std::abs(up) >= std::abs(dn) ? up : dn);
    }
    return 0;
}

int pump_transfer_of(int argc, char** argv) {
    Options o(argc, argv,
              {"--vdd", "--fref", "--from", "--netlist", "--cscale", "--cwire", "--iup-dc", "--idn-dc", "--columns",
               "--lead", "--zero-skew", "--fit-from", "--deadzone-at", "--deadzone-tol", "--pairs-out"},
              {});
    std::string path = o.file(0, "WAVE");
    o.files(1);
    const double vdd = o.number("--vdd"), fref = o.number("--fref"), from = o.number("--from");
    if (!(fref > 0) || !(vdd > 0)) throw Error("--vdd and --fref must be positive");
    const double lead = o.number("--lead", 1.2e-9), zero = o.number("--zero-skew", 0.5e-12);
    const double fit_from = o.number("--fit-from", 50e-12);
    FilterCaps caps = read_filter_caps(o.text("--netlist"), o.number("--cscale"), o.number("--cwire"));
    const double icp = dc_current(o.number("--iup-dc"), o.number("--idn-dc"));
    Wave w = read_wrdata(path, split(o.text("--columns", "ref,fb,vctrl,c1node,iout,upb,dn")));
    const Vec& t = w.time;
    Vec ref_all = crossings(t, w["ref"], vdd / 2), fb = crossings(t, w["fb"], vdd / 2);
    Vec ref;
    for (double e : ref_all)
        if (e > from) ref.push_back(e);
    if (ref.size() < 2) throw Error(path + ": fewer than two REF edges after --from");

    // charge from the filter's capacitors: every edge but the last has a window to the next
    Vec skew = phase_errors(ref, fb);
    std::vector<Window> windows = lead_windows(ref, lead);
    if (windows.front().start < t.front()) throw Error(path + ": the first cycle starts before the run");
    Vec charge = net_charge(t, w["vctrl"], w["c1node"], caps.vctrl, caps.c1node, windows);
    Vec skew_c(skew.begin(), skew.end() - 1), edges_c(ref.begin(), ref.end() - 1);
    if (o.has("--pairs-out")) write_csv(o.text("--pairs-out"), {"skew_s", "charge_c"}, {skew_c, charge});
    PumpTransfer p = pump_transfer(skew_c, charge, zero, fit_from);

    // second method: the output current over one period centred on each edge
    Vec skew_i, charge_i;
    for (std::size_t k = 0; k < ref.size(); ++k) {
        Window win{ref[k] - 0.5 / fref, ref[k] + 0.5 / fref};
        if (win.start < t.front() || win.stop > t.back()) continue;
        skew_i.push_back(skew[k]);
        charge_i.push_back(mean_value(t, w["iout"], win.start, win.stop) / fref);
    }
    PumpTransfer pi = pump_transfer(skew_i, charge_i, zero, fit_from);

    const bool deadzone = o.has("--deadzone-at");
    const double at = deadzone ? o.number("--deadzone-at") : 0, tol = o.number("--deadzone-tol", 1e-12);
    const double up = slope_error_pct(p.up_slope, icp), dn = slope_error_pct(p.dn_slope, icp);
    print("up_slope_a", p.up_slope);
    print("dn_slope_a", p.dn_slope);
    print("offset_c", p.offset);
    print("offset_fc", std::abs(p.offset) * 1e15);
    print("zero_skew_ps", zero_charge_skew(p) * 1e12);
    print("offset_ps", offset_skew(p, icp) * 1e12);
    print("icp_dc_a", icp);
    print("up_err_pct", up);
    print("dn_err_pct", dn);
    print("slope_err_pct", worst_slope_error_pct(up, dn));
    if (deadzone) print("deadzone_pct", deadzone_pct(skew_c, charge, p, at, tol));
    print("reset_ps", 1e12 * least_reset_pulse(t, w["upb"], w["dn"], vdd, edges_c, skew_c, zero, 1 / fref));
    print("points", static_cast<int>(charge.size()));
    print("c_vctrl_f", caps.vctrl);
    print("c_c1node_f", caps.c1node);
    print("up_slope_i_a", pi.up_slope);
    print("dn_slope_i_a", pi.dn_slope);
    print("offset_i_c", pi.offset);
    if (deadzone) print("deadzone_i_pct", deadzone_pct(skew_i, charge_i, pi, at, tol));
    print("points_i", static_cast<int>(charge_i.size()));
    return 0;
}

int pump_settle(int argc, char** argv) {
    Options o(argc, argv, {"--window", "--mismatch-pct", "--dump-mv", "--columns"}, {"--start-only"});
    std::string path = o.file(0, "WAVE");
    o.files(1);
    const double window = o.number("--window");
    Wave w = read_wrdata(path, split(o.text("--columns", "npv,npf,nsn,dump,vctrl")));
    Vec iup;
    for (std::size_t i = 0; i < w.time.size(); ++i) iup.push_back(-(w["npv"][i] + w["npf"][i]));
    Vec e = pump_settle_error(iup, w["nsn"], w["dump"], w["vctrl"], o.number("--mismatch-pct", 2.0) / 100,
                              o.number("--dump-mv", 5.0) / 1000);
    if (o.flags.count("--start-only")) {
        print("ic_settle_ns", 1e9 * settle_time(w.time, e, 0.0, window, true));
        return 0;
    }
    PumpSettling s = pump_settling(w.time, e, window);
    print("settle_ns", s.power_up * 1e9);
    print("trim_settle_to_ns", s.trim_to * 1e9);
    print("trim_settle_back_ns", s.trim_back * 1e9);
    print("trim_settle_ns", s.trim * 1e9);
    return 0;
}

int vco(int argc, char** argv) {
    Options o(argc, argv, {"--vdd", "--push", "--drift"}, {});
    std::string path = o.file(0, "TABLE");
    o.files(1);
    const double vdd = o.number("--vdd");
    VcoFigures f = vco_figures(measured(path, false, vdd), vdd, measured(o.text("--push"), true),
                               known_points(o.text("--drift")));
    print("fmin_ghz", f.fmin_ghz);
    print("fmax_ghz", f.fmax_ghz);
    print("overlap_min_pct", f.overlap_min_pct);
    print("kvco_ghz_v", f.kvco_ghz_v);
    print("kvco_spread_pct", f.kvco_spread_pct);
    print("kvco_ratio_max", f.kvco_ratio_max);
    print("reach_steps", f.reach_steps);
    print("kvdd_mhz_v", f.kvdd_mhz_v);
    print("pushing_mhz_v", f.pushing_mhz_v);
    for (const BandPush& b : f.bands) {
        std::string n = std::to_string(b.band);
        print(("pushing_b" + n + "_mhz_v").c_str(), b.slope_mhz_v);
        print(("curvature_b" + n + "_mhz_v2").c_str(), b.curvature_mhz_v2);
        print(("drift_b" + n + "_mhz").c_str(), b.drift_mhz);
    }
    print("alternation_pct", f.alternation_pct);
    print("band_n14", f.band_n14);
    print("drift_margin_mv", f.drift_margin_mv);
    return 0;
}

int drift_next(int argc, char** argv) {
    Options o(argc, argv, {"--vdd", "--known", "--out"}, {});
    std::string path = o.file(0, "TABLE");
    o.files(1);
    const double vdd = o.number("--vdd");
    BandTable bt = band_table(measured(path, false, vdd), vdd);
    DriftPlan plan = drift_plan(bt.mid, vdd, known_points(o.text("--known")));
    Vec band, vctrl, supply, guess;
    for (const Point& p : plan.next) band.push_back(p.band), vctrl.push_back(p.vctrl), supply.push_back(p.vdd), guess.push_back(p.guess);
    write_csv(o.text("--out"), {"band", "vctrl", "vdd", "guess_ghz"}, {band, vctrl, supply, guess});
    print("points", static_cast<int>(plan.next.size()));
    if (plan.done()) print("drift_margin_mv", plan.margin_mv);
    return 0;
}

int bank_steps_of(int argc, char** argv) {
    Options o(argc, argv, {"--bits"}, {});
    std::string path = o.file(0, "TABLE");
    o.files(1);
    const int bits = o.count("--bits", 5, 2);
    Table t = read_table(path, {"band", "f_ghz"});
    BankSteps b;
    try {
        b = bank_steps(bank_periods(t["band"], t["f_ghz"], bits));
    } catch (const Error& e) {
        throw Error(path + ": " + e.what());
    }
    print("bit_err_pct", b.err_pct);
    print("worst_bit", b.worst_bit);
    print("unit_ps", b.unit * 1e3);  // periods in ns from GHz
    for (std::size_t k = 0; k < b.steps.size(); ++k) {
        const std::string step = "step_b" + std::to_string(k) + "_ps", share = "share_b" + std::to_string(k);
        print(step.c_str(), b.steps[k] * 1e3);
        print(share.c_str(), b.shares[k]);
    }
    return 0;
}

int search(int argc, char** argv) {
    Options o(argc, argv, {"--target", "--vctrl"}, {});
    std::string path = o.file(0, "TABLE");
    o.files(1);
    Table t = read_table(path, o.has("--vctrl") ? std::vector<std::string>{"band", "vctrl", "f_ghz"}
                                                : std::vector<std::string>{"band", "f_ghz"});
    Vec f, band;
    for (std::size_t r = 0; r < t.rows(); ++r)
        if (!o.has("--vctrl") || std::abs(t["vctrl"][r] - o.number("--vctrl")) < 5e-5)
            f.push_back(t["f_ghz"][r]), band.push_back(t["band"][r]);
    if (f.empty()) throw Error(path + ": no row at vctrl " + o.text("--vctrl"));
    if (std::string(argv[1]) == "lock-bands") {
        std::set<int> found;
        for (std::size_t k : lock_bands(f, o.number("--target"))) found.insert(static_cast<int>(band[k]));
        print("bands", static_cast<int>(found.size()));
        int k = 0;
        for (int b : found) print(("band_" + std::to_string(++k)).c_str(), b);
        return 0;
    }
    print("band", static_cast<int>(band[search_band(f, o.number("--target"))]));
    return 0;
}

int search_paths_of(int argc, char** argv) {
    Options o(argc, argv, {"--target", "--count-low", "--count-high"}, {});
    std::string path = o.file(0, "TABLE");
    o.files(1);
    Table t = read_table(path, {"band", "f_ghz"});
    const double target = o.number("--target"), low = o.number("--count-low", count_low),
                 high = o.number("--count-high", count_high);
    SearchPaths s;
    try {
        s = search_paths(by_band(t["band"], t["f_ghz"]), target, low, high);
    } catch (const Error& e) {
        throw Error(path + ": " + e.what());
    }
    print("bands_counted", static_cast<int>(s.counted.size()));
    print("bands_ending", static_cast<int>(s.ends.size()));
    print("band_reach", s.reach);
    for (int band : s.counted) std::printf("counted %d\n", band);
    for (int band : s.ends) std::printf("end %d\n", band);
    return 0;
}

int vctrl(int argc, char** argv) {
    Options o(argc, argv, {"--target", "--band"}, {});
    std::string path = o.file(0, "CURVE");
    o.files(1);
    Table t = read_table(path, o.has("--band") ? std::vector<std::string>{"band", "vctrl", "f_ghz"}
                                               : std::vector<std::string>{"vctrl", "f_ghz"});
    Vec v, f;
    for (std::size_t r = 0; r < t.rows(); ++r)
        if (!o.has("--band") || t["band"][r] == o.number("--band")) v.push_back(t["vctrl"][r]), f.push_back(t["f_ghz"][r]);
    if (v.empty()) throw Error(path + ": no row of band " + o.text("--band"));
    print("vctrl_v", vctrl_for(v, f, o.number("--target")));
    return 0;
}

Vec signal_edges(const Options& o, std::string& path) {
    path = o.file(0, "WAVE");
    o.files(1);
    Wave w = read_wrdata(path, split(o.text("--columns")));
    return crossings(w.time, w[o.text("--signal")], o.number("--level"),
                     o.flags.count("--falling") ? Edge::falling : Edge::rising);
}

int edges(int argc, char** argv) {
    Options o(argc, argv, {"--columns", "--signal", "--level", "--after"}, {"--falling"});
    std::string path;
    Vec all = signal_edges(o, path);
    const double after = o.number("--after", -INFINITY);
    Vec late;
    for (double e : all)
        if (e > after) late.push_back(e);
    if (late.empty()) throw Error(path + ": no " + o.text("--signal") + " edge after " + o.text("--after", "the start"));
    print("edges", static_cast<int>(late.size()));
    print_exact("first_edge_s", late.front());
    return 0;
}

int period_of(int argc, char** argv) {
    Options o(argc, argv, {"--columns", "--signal", "--level", "--cycles", "--skip"}, {"--falling"});
    std::string path;
    Vec all = signal_edges(o, path);
    double p = period(all, o.count("--skip", 0), o.count("--cycles"));
    print_exact("period_s", p);
    print_exact("f_hz", 1 / p);
    return 0;
}

struct RippleWindow {
    Vec times, errors;
    HarmonicFit fit;
    PeriodicSpread spread;
    Spread raw;
};

RippleWindow ripple_window(const Vec& edges, double period, double from, double to, double fref, double fripple,
                           double t0, std::size_t harmonics, const char* which) {
    try {
        whole_windows(to - from, {fref, fripple});
    } catch (const Error& e) {
        throw Error(std::string(which) + " window: " + e.what());
    }
    RippleWindow w;
    w.errors = clock_time_errors(edges, period, from, to);
    for (double e : edges)
        if (e >= from && e <= to) w.times.push_back(e);
    w.fit = fit_harmonics(w.times, w.errors, fripple, t0, harmonics);
    w.spread = periodic_spread(w.fit);
    w.raw = peak_to_peak(w.errors);
    return w;
}

int ripple(int argc, char** argv) {
    Options o(argc, argv,
              {"--columns", "--signal", "--level", "--fref", "--ratio", "--ripple-hz", "--t0", "--on-from", "--on-to",
               "--off-from", "--off-to", "--harmonics", "--model-pp", "--tolerance", "--at-most", "--out"},
              {});
    std::string path;
    Vec all = signal_edges(o, path);
    const double fref = o.number("--fref"), fripple = o.number("--ripple-hz"), t0 = o.number("--t0");
    const int ratio = o.count("--ratio");
    const int harmonics = o.count("--harmonics", 3);
    if (!(fref > 0)) throw Error("--fref: must be positive");
    if (harmonics < 1) throw Error("--harmonics: at least 1");
    const double period = 1 / (ratio * fref);
    const bool off = o.has("--off-from") || o.has("--off-to");
    RippleWindow on = ripple_window(all, period, o.number("--on-from"), o.number("--on-to"), fref, fripple, t0,
                                    harmonics, "on");
    if (o.has("--out")) {
        // the fit at each edge
        Vec fitted(on.times.size());
        const double pi = std::acos(-1.0), w = 2 * pi * fripple;
        const double mid = 0.5 * (on.times.front() + on.times.back());
        for (std::size_t i = 0; i < on.times.size(); ++i) {
            double t = on.times[i], v = on.fit.offset + on.fit.slope * (t - mid);
            for (int h = 1; h <= harmonics; ++h)
                v += on.fit.in_phase[h - 1] * std::sin(h * w * (t - t0)) +
                     on.fit.quadrature[h - 1] * std::cos(h * w * (t - t0));
            fitted[i] = v;
        }
        write_csv(o.text("--out"), {"edge_s", "time_error_s", "fit_s"}, {on.times, on.errors, fitted});
    }
    print("edges_on", static_cast<int>(on.errors.size()));
    print("fit_pp_ps", on.spread.pp * 1e12);
    print("fit_residual_ps", on.fit.residual * 1e12);
    print("fit_in_phase_ps", on.fit.in_phase[0] * 1e12);
    print("fit_quadrature_ps", on.fit.quadrature[0] * 1e12);
    print("fit_slope_ps_us", on.fit.slope * 1e6);  // s/s as ps/us
    print("tie_on_pp_ps", on.raw.pp * 1e12);
    double worst = on.spread.pp;
    if (off) {
        RippleWindow w = ripple_window(all, period, o.number("--off-from"), o.number("--off-to"), fref, fripple, t0,
                                       harmonics, "off");
        print("edges_off", static_cast<int>(w.errors.size()));
        print("off_fit_pp_ps", w.spread.pp * 1e12);
        print("off_fit_residual_ps", w.fit.residual * 1e12);
        print("tie_off_pp_ps", w.raw.pp * 1e12);
        worst = std::max(worst, w.spread.pp);
    }
    if (o.has("--model-pp")) {
        const double model = o.number("--model-pp");
        if (!(model > 0)) throw Error("--model-pp: must be positive");
        const double tolerance = o.number("--tolerance", 0.2);
        Agreement a = agreement(model, on.spread.pp, tolerance);
        print("model_pp_ps", model * 1e12);
        print("model_over_fit", a.ratio);
        print("model_within_pct", tolerance * 100);
        print("model_within", a.within ? 1 : 0);
    }
    if (o.has("--at-most")) {
        const double limit = o.number("--at-most");
        if (!(limit > 0)) throw Error("--at-most: must be positive");
        const bool under = worst < limit;
        print("at_most_ps", limit * 1e12);
        print("under_limit", under ? 1 : 0);
        if (!under) {
            std::fflush(stdout);
            std::cerr << "measure ripple: a fitted peak to peak of " << worst * 1e12 << " ps is not under "
                      << limit * 1e12 << " ps\n";
            return 1;
        }
    }
    return 0;
}

int isf(int argc, char** argv) {
    Options o(argc, argv, {"--columns", "--kicks", "--lead", "--settle", "--levels", "--linear-limit"}, {});
    std::string path = o.file(0, "WAVE");
    o.files(1);
    std::vector<std::string> names = split(o.text("--columns"));
    if (names.size() != 5) throw Error("--columns: five names (vdiff, inp, inn, outp, outn)");
    Wave w = read_wrdata(path, names);
    std::vector<Kick> kicks = read_kicks(o.text("--kicks"));
    std::vector<KickAnswer> answers =
        kick_answers(w.time, w[names[0]], kicks, o.number("--lead", 4), o.number("--settle", 3));
    for (const auto& a : answers)
        std::fprintf(stderr, "kick %.3f fC at phase %.4f: shift %.4f ps, %.5f rad/fC\n", a.charge * 1e15, a.phase,
                     a.shift * 1e12, a.sensitivity * 1e-15);
    Isf result = isf_of(answers);
    for (std::size_t k = 0; k < result.phase.size(); ++k)
        std::printf("isf %.6f %.6e\n", result.phase[k], result.sensitivity[k]);
    // the stage's levels over the last whole period before the first kick
    double first = kicks.front().start;
    for (const auto& kick : kicks) first = std::min(first, kick.start);
    Vec rising = crossings(w.time, w[names[0]], 0.0, Edge::rising);
    double origin = -1;
    for (double c : rising)
        if (c + result.period < first) origin = c;
    if (origin < 0) throw Error(path + ": no whole period before the first kick");
    int levels = o.count("--levels", 8, 1);
    for (int k = 0; k < levels; ++k) {
        double x = static_cast<double>(k) / levels, at = origin + x * result.period;
        std::printf("level %.6f", x);
        for (std::size_t c = 1; c < names.size(); ++c) std::printf(" %.6f", interp(at, w.time, w[names[c]]));
        std::printf("\n");
    }
    print("isf_kicks", static_cast<int>(answers.size()));
    print("isf_f0_hz", 1 / result.period);
    print("isf_rms_rad_per_fc", result.rms * 1e-15);
    print("isf_dc_rad_per_fc", result.dc * 1e-15);
    print("isf_linear_pct", result.linear_pct);
    double limit = o.number("--linear-limit", 10);
    if (result.linear_pct > limit) {
        std::fprintf(stderr, "measure isf: the larger kicks differ by %.2f%% (limit %.2f%%): not linear\n",
                     result.linear_pct, limit);
        return 1;
    }
    return 0;
}

int ring_noise(int argc, char** argv) {
    Options o(argc, argv, {"--phases", "--stage"}, {});
    std::vector<std::string> phases = split(o.text("--phases"));
    if (o.positional.size() != phases.size())
        throw Error(std::to_string(o.positional.size()) + " noise files for " + std::to_string(phases.size()) +
                    " phases");
    for (std::size_t k = 0; k < phases.size(); ++k) {
        char* end = nullptr;
        double x = std::strtod(phases[k].c_str(), &end);
        if (end != phases[k].c_str() + phases[k].size() || !(x >= 0 && x < 1))
            throw Error("--phases: '" + phases[k] + "' is not a phase in cycles (0 <= x < 1)");
        const std::string& path = o.positional[k];
        NoiseGroups g = noise_groups(read_table(path), o.text("--stage"));
        DecadeDensity stage = decade_density(g.frequency, g.stage, path + ": the stage's devices");
        DecadeDensity others = decade_density(g.frequency, g.others, path + ": the other devices");
        std::printf("ring_noise %.6f", x);
        for (double s : stage) std::printf(" %.6e", s);
        for (double s : others) std::printf(" %.6e", s);
        std::printf("\n");
    }
    return 0;
}

int on_noise(int argc, char** argv) {
    Options o(argc, argv, {"--trim"}, {});
    std::string path = o.file(0, "FILE");
    o.files(1);
    int trim = o.count("--trim", 0, 0);
    if (!o.has("--trim") || trim > 31) throw Error("--trim: a 5-bit code is required");
    Table t = read_table(path, {"frequency", "onoise_spectrum"});
    Vec squares;
    for (double d : t["onoise_spectrum"]) {
        if (d < 0) throw Error(path + ": onoise_spectrum is negative, not a density");
        squares.push_back(d * d);
    }
    DecadeDensity pump = decade_density(t["frequency"], squares, path + ": the pump");
    std::printf("cp_noise %d", trim);
    for (double s : pump) std::printf(" %.6e", s);
    std::printf("\n");
    return 0;
}

int supply_answer(int argc, char** argv) {
    Options o(argc, argv,
              {"--columns", "--ripple-v", "--ripple-hz", "--ripple-at", "--from", "--to", "--level", "--ratio", "--vdd",
               "--ring", "--fb", "--out"},
              {});
    const std::string path = o.file(0, "WAVE");
    o.files(1);
    const std::string vdd = o.text("--vdd", "vdd"), ring = o.text("--ring", "osc"), fb = o.text("--fb", "fb"),
                      out = o.text("--out", "clkout");
    Wave w = read_wrdata(path, split(o.text("--columns")));
    const double amplitude = o.number("--ripple-v"), hz = o.number("--ripple-hz"), t0 = o.number("--ripple-at");
    const double from = o.number("--from"), to = o.number("--to"), level = o.number("--level");
    const int ratio = o.count("--ratio");
    if (!(amplitude > 0) || !(hz > 0)) throw Error("--ripple-v and --ripple-hz: must be positive");

    // the supply over the window: its fit must give A in phase
    Vec ts, vs;
    for (std::size_t i = 0; i < w.time.size(); ++i)
        if (w.time[i] >= from && w.time[i] <= to) ts.push_back(w.time[i]), vs.push_back(w[vdd][i]);
    HarmonicFit supply = fit_harmonics(ts, vs, hz, t0);
    if (std::abs(supply.in_phase[0] - amplitude) > 0.02 * amplitude || std::abs(supply.quadrature[0]) > 0.02 * amplitude)
        throw Error(path + ": the supply's ripple fits " + std::to_string(supply.in_phase[0]) + " V in phase and " +
                    std::to_string(supply.quadrature[0]) + " V in quadrature, not " + std::to_string(amplitude) +
                    " V and 0 (origin or amplitude wrong)");

    Vec edges = crossings(w.time, w[ring], 0.0);
    Samples f = instantaneous_frequency(edges, from, to);
    HarmonicFit kp = fit_harmonics(f.t, f.y, hz, t0);
    Samples div = paired_delays(edges, crossings(w.time, w[fb], level), static_cast<std::size_t>(ratio), from, to);
    HarmonicFit dd = fit_harmonics(div.t, div.y, hz, t0);
    Samples conv = paired_delays(edges, crossings(w.time, w[out], level), 1, from, to);
    HarmonicFit dc = fit_harmonics(conv.t, conv.y, hz, t0);

    print("ring_edges", static_cast<int>(f.t.size() + 1));
    print("kp_i_hz_v", kp.in_phase[0] / amplitude);
    print("kp_q_hz_v", kp.quadrature[0] / amplitude);
    print("kp_residual_hz", kp.residual);
    print("f_mean_hz", kp.offset);
    print("div_pairs", static_cast<int>(div.t.size()));
    print("div_i_s_v", dd.in_phase[0] / amplitude);
    print("div_q_s_v", dd.quadrature[0] / amplitude);
    print("div_residual_s", dd.residual);
    print("div_mean_s", dd.offset);
    print("out_pairs", static_cast<int>(conv.t.size()));
    print("out_i_s_v", dc.in_phase[0] / amplitude);
    print("out_q_s_v", dc.quadrature[0] / amplitude);
    print("out_residual_s", dc.residual);
    print("out_mean_s", dc.offset);
    print("vdd_i_v", supply.in_phase[0]);
    print("vdd_q_v", supply.quadrature[0]);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::cerr << usage << bias_usage;
        return 1;
    }
    const std::string command = argv[1];
    if (command == "--help" || command == "-h" || command == "help") {
        std::cout << usage << bias_usage;
        return 0;
    }
    const std::map<std::string, int (*)(int, char**)> commands{
        {"loop", loop},         {"phase", phase},     {"agree", agree},         {"pump", pump},
        {"pump-transfer", pump_transfer_of}, {"pump-settle", pump_settle},
        {"vco", vco},           {"drift-next", drift_next}, {"search-band", search}, {"lock-bands", search},
        {"search-paths", search_paths_of}, {"bank-steps", bank_steps_of}, {"vctrl-for", vctrl},
        {"edges", edges},       {"period", period_of}, {"vctrl-cap", vctrl_cap}, {"ripple", ripple},
        {"isf", isf},           {"ring-noise", ring_noise}, {"on-noise", on_noise},
        {"supply-answer", supply_answer},
        {"bias-start", bias_start_command}, {"bias-supply", bias_supply_command}, {"bias-noise", bias_noise_command}};
    for (int i = 2; i < argc; ++i)
        if (std::string(argv[i]) == "--help") {
            std::cout << usage << bias_usage;
            return 0;
        }
    auto it = commands.find(command);
    if (it == commands.end()) {
        std::cerr << "measure: unknown command '" << command << "' (see measure --help)\n";
        return 1;
    }
    try {
        return it->second(argc, argv);
    } catch (const std::exception& e) {
        std::cerr << "measure " << command << ": " << e.what() << "\n";
        return 1;
    }
}
