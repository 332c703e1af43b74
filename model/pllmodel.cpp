#include "move.h"
#include "noise.h"
#include "runs.h"
#include "measure.hpp"

#include "io.hpp"
#include "loop_figures.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <iostream>
#include <map>
#include <set>

using namespace pll;

namespace {

const char* usage = R"(usage:
  pllmodel needs   --params P --netlist N [--ratio R]
  pllmodel figures --params P --netlist N [--noise-csv FILE]
  pllmodel start   --params P --netlist N --ratio R [--trace FILE]
  pllmodel step    --params P --netlist N --ratio R --band B --trim T --vctrl V --phase-error E --cycles K --out FILE
                   [--gain-scale G] [--lock-limit 20e-12]
  pllmodel gain    --params P --netlist N --ratio R --band B --trim T --vctrl V --phase-error E
                   --transistor FILE --edges K [--low 0.5] [--high 2.0]
      the loop gain, as a multiple of the model's, whose step from the same start fits the transistors' phase
      errors (FILE: measure phase's ref_edge_s,fb_minus_ref_s) at their first K REF edges by least squares;
      prints gain_ratio, gain_fit_rms_ps and vctrl_cap_ff (the devices' capacitance on VCTRL at V)
  pllmodel pump    --params P --trim T
      the pump as the model takes it at trim T (its 'pump' rows, linear in trim between them): pump_up_a and
      pump_dn_a (charge per second of skew, FB lagging and leading) and pump_slope_a, their mean
  pllmodel ripple  --params P --netlist N --ratio R --band B --trim T --vctrl V [--trace FILE]
      one ratio's share of sij_pp_ps: CLKOUT's peak-to-peak time error with 10 mV peak at 20 MHz on VDD, the
      difference of two runs from the cold start's lock with and without the ripple, over ten 100 ns windows
      after 1 us (sij_pp_ps, as figures takes it), and the same from a preset lock at B, T and V without the
      logic, the ripple from 1 us (sij_preset_pp_ps)
  pllmodel held    --params P --netlist N
      the pairs the temperature move holds: 'held RATIO BAND TRIM' for every band the search may end on at P's
      temperature (measure's lock_bands on the VMID rows) and each ratio's cold-start band, with the table's trim
  pllmodel move    --params P --far F --netlist N
      a die calibrated at P's temperature (-40 or 125 C) moved to the other end, F (its 'osc' rows of every held
      band over the window, 'pump' rows at every held trim, 'vctrl_cap' rows; no delays needed), band and trim
      held: each held pair's lock at F's temperature, its bandwidth and margin, and its reach after a full supply
      drift (tmove_bw_min_mhz, tmove_bw_max_mhz, tmove_pm_min_deg, tmove_reach_mv, tmove_lost, tmove_pairs)
figures --noise-csv: the worst ratio's output phase noise by source, L(f) in dBc/Hz from 100 kHz to 125 MHz.
needs with --ratio: the trims of that ratio's pairs alone.
start: one ratio's cold start from start phase 0 (the codes that figures prints for it) and the settling of a
100 ps step from them, for a table that holds only the bands that cold start visits.
start --trace: the loop at each REF rising edge of that cold start (VCTRL, the codes, FB - REF from HOLD's release).
ripple --trace: the preset run's time error at each ideal CLKOUT edge of its windows (t_s, error_s, as
sij_preset_pp_ps takes them) and the ripple's start (ripple_start_s).
step: settle_cycles counts the REF edges up to the last one outside --lock-limit.
)";

std::map<std::string, std::string> options_of(int argc, char** argv)
{
    std::map<std::string, std::string> options;
    for (int k = 2; k < argc; k += 2) {
        std::string key = argv[k];
        if (key.rfind("--", 0) != 0 || k + 1 >= argc)
            throw InputError(std::string("bad argument '") + argv[k] + "'\n" + usage);
        if (options.count(key.substr(2)))
            throw InputError("option " + key + " given twice");
        options[key.substr(2)] = argv[k + 1];
    }
    return options;
}

std::string need(const std::map<std::string, std::string>& options, const std::string& key)
{
    auto found = options.find(key);
    if (found == options.end())
        throw InputError("option --" + key + " missing\n" + usage);
    return found->second;
}

double number_of(const std::map<std::string, std::string>& options, const std::string& key)
{
    std::string text = need(options, key);
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size() || !std::isfinite(value))
        throw InputError("option --" + key + ": '" + text + "' is not a number");
    return value;
}

int integer_of(const std::map<std::string, std::string>& options, const std::string& key)
{
    double value = number_of(options, key);
    if (value != std::floor(value))
        throw InputError("option --" + key + " must be a whole number");
    return int(value);
}

Design design_of(const std::map<std::string, std::string>& options, bool need_pump)
{
    std::string netlist;
    if (options.count("netlist"))
        netlist = options.at("netlist");
    else if (const char* signoff = std::getenv("SIGNOFF_NETLIST"))
        netlist = signoff;
    else
        throw InputError("option --netlist missing (and no $SIGNOFF_NETLIST)\n" + std::string(usage));
    Params params = read_params(need(options, "params"), need_pump);
    FilterValues filter = read_filter(netlist, params.rscale, params.cscale);
    std::cerr << "filter from " << netlist << ": R1 " << filter.r1 << " ohm, C1 " << filter.c1 << " F, C2 "
              << filter.c2 << " F, returned to " << return_name(filter.ret) << "\n";
    return {params, filter};
}

void figure(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

std::map<std::pair<int, int>, int> trims_of(const Design& design, const std::vector<Pair>& pairs)
{
    std::map<std::pair<int, int>, int> trims;
    for (const auto& pair : pairs)
        trims[{pair.ratio, pair.band}] = table_trim(design, pair.ratio, pair.band);
    return trims;
}

int needs(const std::map<std::string, std::string>& options)
{
    Design design = design_of(options, false);
    auto pairs = pairs_in_window(design.params);
    if (options.count("ratio")) {
        int ratio = integer_of(options, "ratio");
        pairs.erase(std::remove_if(pairs.begin(), pairs.end(), [&](const Pair& pair) { return pair.ratio != ratio; }),
                    pairs.end());
        if (pairs.empty())
            throw InputError("no band holds ratio " + std::to_string(ratio) + "'s target inside the window");
    }
    if (pairs.empty())
        throw InputError("no band holds a ratio's target inside the window at this corner");
    auto trims = trims_of(design, pairs);
    std::set<int> distinct;
    for (const auto& pair : pairs) {
        int trim = trims[{pair.ratio, pair.band}];
        std::fprintf(stderr, "ratio %d band %2d: lock at %.3f V, Kvco %.3f GHz/V, table trim %d\n", pair.ratio,
                     pair.band, pair.vctrl, pair.kvco * 1e-9, trim);
        distinct.insert(trim);
    }
    for (int trim : distinct)
        std::printf("needs_trim = %d\n", trim);
    return 0;
}

// random jitter from 100 kHz to 125 MHz at each ratio's cold-start lock, worst ratio, with each source's share
void random_jitter(const Design& design, const std::map<int, ColdStart>& first,
                   const std::map<std::string, std::string>& options, std::vector<std::string>& failures)
{
    try {
        const NoiseRecords& records = design.params.noise;
        if (!records.present())
            throw InputError(design.params.source + ": no noise records ('ring_point', 'isf', 'ring_noise', "
                                                    "'cp_noise')");
        RingPhaseNoise ring = ring_phase_noise(records, 1e6);
        std::fprintf(stderr,
                     "free ring at band %d, %.4f V, %.4f GHz: L(1 MHz) %.2f dBc/Hz (white %.2f, flicker %.2f, bias "
                     "%.2f)\n",
                     records.band, records.vctrl, records.f0 * 1e-9, dbc_hz(ring.total()), dbc_hz(ring.white),
                     dbc_hz(ring.flicker), dbc_hz(ring.bias));
        double worst = -1;
        int worst_ratio = 0;
        Jitter worst_jitter;
        for (int ratio : ratios) {
            auto found = first.find(ratio);
            if (found == first.end())
                throw InputError("no cold-start lock at ratio " + std::to_string(ratio));
            const ColdStart& lock = found->second;
            Jitter jitter = jitter_budget(noise_setup(design, ratio, lock.band, lock.trim, lock.vctrl));
            std::fprintf(stderr, "random jitter ratio %d: %.4f ps (", ratio, jitter.total * 1e12);
            for (int source = 0; source < source_count; ++source)
                std::fprintf(stderr, "%s%s %.4f", source ? ", " : "", source_names[source],
                             jitter.share[source] * 1e12);
            std::fprintf(stderr, " ps)\n");
            if (jitter.total > worst)
                worst = jitter.total, worst_ratio = ratio, worst_jitter = jitter;
        }
        figure("rj_ps", worst * 1e12);
        for (int source = 0; source < source_count; ++source)
            figure(std::string("rj_") + source_names[source] + "_ps", worst_jitter.share[source] * 1e12);
        figure("rj_ratio", worst_ratio);
        figure("l1mhz_dbc_hz", dbc_hz(ring.total()));
        if (options.count("noise-csv")) {
            const ColdStart& lock = first.at(worst_ratio);
            write_noise_csv(noise_setup(design, worst_ratio, lock.band, lock.trim, lock.vctrl),
                            options.at("noise-csv"));
        }
    } catch (const std::exception& error) {
        failures.push_back(std::string("random jitter: ") + error.what());
    }
}

// the reference spur with each seed's pump (its 'pump_seed' record) at ratio 14's cold-start codes, and the
// static phase error with it: the worst seed's spur, the largest static error, and the nominal pump's beside them
void mismatch_spur(const Design& design, const std::map<int, ColdStart>& first, std::vector<std::string>& failures)
{
    if (design.params.pump_seed.empty())
        return;
    auto lock = first.find(14);
    if (lock == first.end()) {
        failures.push_back("mismatch spur: no ratio 14 lock to run the seeds at");
        return;
    }
    const ColdStart& at = lock->second;
    try {
        SpurRun nominal = spur_run(design, 14, at.band, at.trim, at.vctrl);
        std::fprintf(stderr, "spur, measured pump at trim %d: %.1f dBc, static phase error %+.3f ps\n", at.trim,
                     nominal.spur_dbc, nominal.static_error * 1e12);
        figure("spur_nominal_dbc", nominal.spur_dbc);
        figure("spe_nominal_ps", nominal.static_error * 1e12);
    } catch (const std::exception& error) {
        failures.push_back(std::string("spur with the measured pump: ") + error.what());
    }
    double worst_spur = -never, worst_error = 0;
    int spur_seed = -1, error_seed = -1;
    bool all = true;
    for (const auto& seed : design.params.pump_seed) {
        try {
            SpurRun run = seed_spur_run(design, seed, 14, at.band, at.trim, at.vctrl);
            std::fprintf(stderr,
                         "mismatch seed %2d: up %.3f uA, dn %.3f uA, offset %+.4f fC a cycle: spur %.1f dBc, static "
                         "phase error %+.3f ps\n",
                         seed.seed, seed.pump.up_slope * 1e6, seed.pump.dn_slope * 1e6, seed.pump.offset * 1e15,
                         run.spur_dbc, run.static_error * 1e12);
            if (run.spur_dbc > worst_spur) {
                worst_spur = run.spur_dbc;
                spur_seed = seed.seed;
            }
            if (std::abs(run.static_error) > std::abs(worst_error) || error_seed < 0) {
                worst_error = run.static_error;
                error_seed = seed.seed;
            }
        } catch (const std::exception& error) {
            all = false;
            failures.push_back("mismatch seed " + std::to_string(seed.seed) + ": " + error.what());
        }
    }
    if (!all)
        return;
    figure("spur_mm_dbc", worst_spur);
    figure("spur_mm_seed", spur_seed);
    figure("spe_mm_ps", worst_error * 1e12);
    figure("spe_mm_seed", error_seed);
    figure("spur_mm_seeds", double(design.params.pump_seed.size()));
}

int figures(const std::map<std::string, std::string>& options)
{
    auto wall = std::chrono::steady_clock::now();
    Design design = design_of(options, true);
    std::vector<std::string> failures;

    for (const auto& row : design.params.pump) {
        auto dc = design.params.pump_dc.find(row.trim);
        std::fprintf(stderr, "pump trim %2d: up %.3f uA, dn %.3f uA, offset %.4f fC a cycle, DC %s\n", row.trim,
                     row.up_slope * 1e6, row.dn_slope * 1e6, row.offset * 1e15,
                     dc == design.params.pump_dc.end() ? "not given" : std::to_string(dc->second * 1e6).c_str());
    }

    // linear loop over every pair that holds a target
    auto pairs = pairs_in_window(design.params);
    for (int ratio : ratios) {
        bool any = false;
        for (const auto& pair : pairs)
            any = any || pair.ratio == ratio;
        if (!any)
            failures.push_back("no band holds ratio " + std::to_string(ratio) + "'s target inside the window");
    }
    double bw_min = never, bw_max = -never, pm_min = never;
    auto trims = trims_of(design, pairs);
    for (const auto& pair : pairs) {
        int trim = trims[{pair.ratio, pair.band}];
        try {
            LinearLoop loop = linear_loop(design, pair.ratio, pair, trim);
            double bw = loop.bandwidth_hz(), pm = loop.phase_margin_deg();
            std::fprintf(stderr,
                         "ratio %d band %2d: lock %.3f V, Kvco %.3f GHz/V, trim %2d, Icp %.2f uA, C2 + C_device "
                         "%.1f fF: crossover %.2f MHz, bandwidth %.2f MHz, margin %.1f deg\n",
                         pair.ratio, pair.band, pair.vctrl, pair.kvco * 1e-9, trim, loop.icp * 1e6, loop.c2 * 1e15,
                         loop.crossover_hz() * 1e-6, bw * 1e-6, pm);
            bw_min = std::min(bw_min, bw);
            bw_max = std::max(bw_max, bw);
            pm_min = std::min(pm_min, pm);
        } catch (const std::exception& error) {
            failures.push_back("ratio " + std::to_string(pair.ratio) + " band " + std::to_string(pair.band) + ": " +
                               error.what());
        }
    }
    if (!pairs.empty() && bw_min < never) {
        figure("bw_min_mhz", bw_min * 1e-6);
        figure("bw_max_mhz", bw_max * 1e-6);
        figure("pm_min_deg", pm_min);
    }

    // cold starts over the ratios and eight start phases
    double lock_worst = 0;
    bool lock_all = true;
    std::map<int, ColdStart> first;
    for (int ratio : ratios)
        for (int phase = 0; phase < 8; ++phase) {
            ColdStartOptions start;
            start.ratio = ratio;
            start.start_phase = phase;
            ColdStart result;
            try {
                auto cpu = std::clock();
                result = cold_start(design, start);
                std::fprintf(stderr,
                             "cold start ratio %d phase %d: band %d trim %d vctrl %.4f V, LOCK %.3f us, within 20 ps "
                             "%.3f us, lock time %.3f us (%.3f s CPU)%s%s\n",
                             ratio, phase, result.band, result.trim, result.vctrl, (result.lock_rise - result.start) * 1e6,
                             (result.settled - result.start) * 1e6, result.lock_us(), double(std::clock() - cpu) / CLOCKS_PER_SEC,
                             result.locked ? "" : ": ", result.failure.c_str());
            } catch (const std::exception& error) {
                result.failure = error.what();
            }
            if (!result.locked) {
                lock_all = false;
                failures.push_back("cold start ratio " + std::to_string(ratio) + " phase " + std::to_string(phase) +
                                   ": " + result.failure);
                continue;
            }
            lock_worst = std::max(lock_worst, result.lock_us());
            if (phase == 0)
                first[ratio] = result;
        }
    if (lock_all)
        figure("lock_us", lock_worst);

    // supply ripple, worst ratio: every path, and each path alone
    double sij = 0, sij_ring = 0, sij_div = 0, sij_out = 0;
    bool sij_all = true;
    for (int ratio : ratios) {
        try {
            SupplyJitter jitter = supply_jitter(design, ratio);
            std::fprintf(stderr,
                         "supply ripple ratio %d: %.2f ps peak to peak (ring alone %.2f, dividers alone %.2f, "
                         "converter alone %.2f)%s%s\n",
                         ratio, jitter.pp * 1e12, jitter.ring_pp * 1e12, jitter.div_pp * 1e12, jitter.out_pp * 1e12,
                         jitter.failure.empty() ? "" : ": ", jitter.failure.c_str());
            if (!jitter.failure.empty()) {
                sij_all = false;
                failures.push_back("supply ripple ratio " + std::to_string(ratio) + ": " + jitter.failure);
            }
            sij = std::max(sij, jitter.pp);
            sij_ring = std::max(sij_ring, jitter.ring_pp);
            sij_div = std::max(sij_div, jitter.div_pp);
            sij_out = std::max(sij_out, jitter.out_pp);
        } catch (const std::exception& error) {
            sij_all = false;
            failures.push_back("supply ripple ratio " + std::to_string(ratio) + ": " + error.what());
        }
    }
    if (sij_all) {
        figure("sij_pp_ps", sij * 1e12);
        figure("sij_ring_pp_ps", sij_ring * 1e12);
        figure("sij_div_pp_ps", sij_div * 1e12);
        figure("sij_out_pp_ps", sij_out * 1e12);
    }
    // the ring's |Kp| at the ripple's rate in every band with a supply answer, and the worst
    if (!design.params.supply_ring.empty()) {
        double worst = 0;
        for (const auto& [band, answer] : design.params.supply_ring) {
            double kp = std::hypot(answer.in_phase, answer.quadrature);
            figure("kp20_b" + std::to_string(band) + "_mhz_v", kp * 1e-6);
            worst = std::max(worst, kp);
        }
        figure("kp20_max_mhz_v", worst * 1e-6);
    }

    // the cold start's codes and the settling of a 100 ps step from them
    for (auto& [ratio, result] : first) {
        std::string n = std::to_string(ratio);
        figure("band_n" + n, result.band);
        figure("trim_n" + n, result.trim);
        figure("vctrl_n" + n, result.vctrl);
        try {
            // the pushing that the supply ripple used in this band (Hz/V, the band's push rows)
            figure("kvdd_n" + n + "_mhz_v", kvdd_of(design.params, result.band) * 1e-6);
        } catch (const std::exception& error) {
            failures.push_back("pushing ratio " + n + ": " + error.what());
        }
        try {
            StepResult step = step_run(design, ratio, result.band, result.trim, result.vctrl, 100e-12, 200);
            figure("settle_cycles_n" + n, step.settle_cycles);
        } catch (const std::exception& error) {
            failures.push_back("step ratio " + n + ": " + error.what());
        }
    }

    mismatch_spur(design, first, failures);
    random_jitter(design, first, options, failures);

    // speed: a 3 us cold start alone
    {
        auto cpu = std::clock();
        ColdStartOptions start;
        Session session = start_session(design, start);
        session.loop->run_until(session.start + 3e-6);
        std::fprintf(stderr, "a 3 us cold start (ratio 14) took %.3f s of CPU\n",
                     double(std::clock() - cpu) / CLOCKS_PER_SEC);
    }

    figure("model_run_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - wall).count());
    for (const auto& failure : failures)
        std::cerr << "pllmodel: " << failure << "\n";
    return failures.empty() ? 0 : 1;
}

void write_trace(const std::string& out, const ColdStartTrace& trace)
{
    std::ofstream file(out);
    if (!file)
        throw InputError(out + ": cannot write");
    file << "ref_edge_s,vctrl_v,band,trim,hold,outen,lock,fb_minus_ref_s\n";
    char line[160];
    for (const auto& row : trace.rows) {
        std::snprintf(line, sizeof line, "%.12e,%.6f,%d,%d,%d,%d,%d,%.6e\n", row.ref_edge, row.vctrl,
                      row.codes.band, row.codes.trim, int(row.codes.hold), int(row.codes.outen), int(row.codes.lock),
                      row.phase_error);
        file << line;
    }
    if (!file)
        throw InputError(out + ": write failed");
}

int start(const std::map<std::string, std::string>& options)
{
    Design design = design_of(options, true);
    int ratio = integer_of(options, "ratio");
    if (std::find(std::begin(ratios), std::end(ratios), ratio) == std::end(ratios))
        throw InputError("option --ratio: " + std::to_string(ratio) + " is not one of 12, 14, 16");
    ColdStartOptions cold;
    cold.ratio = ratio;
    ColdStartTrace trace = cold_start_trace(design, cold);
    ColdStart result = trace.result;
    if (options.count("trace"))
        write_trace(options.at("trace"), trace);
    std::fprintf(stderr, "cold start ratio %d phase 0: band %d trim %d vctrl %.4f V, lock time %.3f us%s%s\n", ratio,
                 result.band, result.trim, result.vctrl, result.lock_us(), result.locked ? "" : ": ",
                 result.failure.c_str());
    if (!result.locked)
        throw InputError("cold start ratio " + std::to_string(ratio) + ": " + result.failure);
    std::string n = std::to_string(ratio);
    figure("band_n" + n, result.band);
    figure("trim_n" + n, result.trim);
    figure("vctrl_n" + n, result.vctrl);
    StepResult step = step_run(design, ratio, result.band, result.trim, result.vctrl, 100e-12, 200);
    figure("settle_cycles_n" + n, step.settle_cycles);
    return 0;
}

int step(const std::map<std::string, std::string>& options)
{
    auto wall = std::chrono::steady_clock::now();
    Design design = design_of(options, true);
    int ratio = integer_of(options, "ratio");
    int band = integer_of(options, "band");
    int trim = integer_of(options, "trim");
    int cycles = integer_of(options, "cycles");
    if (band < 0 || band > 31 || trim < 0 || trim > 31 || cycles < 2)
        throw InputError("band and trim must be 5-bit codes, cycles at least 2");
    double gain_scale = options.count("gain-scale") ? number_of(options, "gain-scale") : 1.0;
    double limit = options.count("lock-limit") ? number_of(options, "lock-limit") : lock_limit;
    if (!(limit > 0))
        throw InputError("option --lock-limit must be positive");
    StepResult result = step_run(design, ratio, band, trim, number_of(options, "vctrl"),
                                 number_of(options, "phase-error"), cycles, gain_scale);
    result.settle_cycles = measure::settle_cycles(result.phases.errors, limit);
    std::string out = need(options, "out");
    std::ofstream file(out);
    if (!file)
        throw InputError(out + ": cannot write");
    file << "# k ref_edge_s phase_error_s\n";
    char line[128];
    for (size_t k = 0; k < result.phases.errors.size(); ++k) {
        std::snprintf(line, sizeof line, "%zu %.12e %.6e\n", k, result.phases.ref[k], result.phases.errors[k]);
        file << line;
    }
    if (!file)
        throw InputError(out + ": write failed");
    figure("settle_cycles", result.settle_cycles);
    figure("model_run_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - wall).count());
    if (result.settle_cycles >= int(result.phases.errors.size())) {
        std::cerr << "pllmodel: the phase error is outside " << limit * 1e12 << " ps at the last cycle\n";
        return 1;
    }
    return 0;
}

int gain(const std::map<std::string, std::string>& options)
{
    Design design = design_of(options, true);
    int ratio = integer_of(options, "ratio");
    int band = integer_of(options, "band");
    int trim = integer_of(options, "trim");
    int edges = integer_of(options, "edges");
    double vctrl = number_of(options, "vctrl"), start = number_of(options, "phase-error");
    double low = options.count("low") ? number_of(options, "low") : 0.5;
    double high = options.count("high") ? number_of(options, "high") : 2.0;
    if (band < 0 || band > 31 || trim < 0 || trim > 31 || edges < 5)
        throw InputError("band and trim must be 5-bit codes, edges at least 5");
    measure::Table table = measure::read_table(need(options, "transistor"), {"fb_minus_ref_s"});
    const auto& errors = table["fb_minus_ref_s"];
    if (errors.size() < size_t(edges))
        throw InputError(table.path + ": " + std::to_string(errors.size()) + " edges, " + std::to_string(edges) +
                         " needed");
    std::vector<double> measured(errors.begin(), errors.begin() + edges);
    // the model's step writes one row fewer than the cycles it runs
    auto model = [&](double scale) {
        return step_run(design, ratio, band, trim, vctrl, start, edges + 1, scale).phases.errors;
    };
    measure::GainFit fit = measure::fit_gain(model, measured, low, high);
    std::vector<double> own = model(1.0);
    double own_squares = 0;
    for (int k = 0; k < edges; ++k)
        own_squares += (own[k] - measured[k]) * (own[k] - measured[k]);
    std::fprintf(stderr, "gain fit over %d edges: rms %.3f ps at x%.4f, %.3f ps at x1\n", edges, fit.rms * 1e12,
                 fit.scale, std::sqrt(own_squares / edges) * 1e12);
    figure("gain_ratio", fit.scale);
    figure("gain_fit_rms_ps", fit.rms * 1e12);
    figure("vctrl_cap_ff", device_cap(design.params, vctrl) * 1e15);
    return 0;
}

int pump_slopes(const std::map<std::string, std::string>& options)
{
    Params params = read_params(need(options, "params"), true);
    for (const auto& [key, value] : options)
        if (key != "params" && key != "trim")
            throw InputError("option --" + key + " not known to pllmodel pump");
    int trim = integer_of(options, "trim");
    if (trim < 0 || trim > 31)
        throw InputError("option --trim: " + std::to_string(trim) + " is not a 5-bit code");
    PumpGain gain = pump_at(params, trim);
    figure("pump_up_a", gain.up_slope);
    figure("pump_dn_a", gain.dn_slope);
    figure("pump_slope_a", gain.icp());
    return 0;
}

std::string volts(const std::optional<double>& vctrl)
{
    char text[32];
    if (!vctrl)
        return "none in the rows";
    std::snprintf(text, sizeof text, "%.4f V", *vctrl);
    return text;
}

int held(const std::map<std::string, std::string>& options)
{
    for (const auto& [key, value] : options)
        if (key != "params" && key != "netlist")
            throw InputError("option --" + key + " not known to pllmodel held");
    Design near = design_of(options, true);
    other_end(near.params.temp_c);
    auto pairs = held_pairs(near);
    for (const auto& pair : pairs)
        std::printf("held %d %d %d\n", pair.ratio, pair.band, pair.trim);
    figure("held_pairs", double(pairs.size()));
    return 0;
}

// the temperature move: the held pairs of P at the other end of the range, F
int temperature_move(const std::map<std::string, std::string>& options)
{
    for (const auto& [key, value] : options)
        if (key != "params" && key != "far" && key != "netlist")
            throw InputError("option --" + key + " not known to pllmodel move");
    Design near = design_of(options, true);
    Design far{read_params(need(options, "far"), true, false), near.filter};
    check_far(near.params, far.params);
    auto pairs = held_pairs(near);
    std::vector<MovedPair> moved;
    for (const auto& pair : pairs)
        moved.push_back(move_pair(near, far, pair));
    for (const auto& pair : moved) {
        std::fprintf(stderr, "move ratio %d band %2d trim %2d: lock at %g C %s, at %g C %.4f V%s, Kvco %.3f GHz/V, "
                             "Kvdd at %g C %+.1f MHz/V, Icp %.2f uA, ",
                     pair.held.ratio, pair.held.band, pair.held.trim, near.params.temp_c, volts(pair.lock_near).c_str(),
                     far.params.temp_c, pair.lock.vctrl, pair.lock.inside ? "" : " (beyond the rows, end segment)",
                     pair.lock.kvco * 1e-9, near.params.temp_c, pair.kvdd * 1e-6, pair.icp * 1e6);
        if (pair.bandwidth)
            std::fprintf(stderr, "bandwidth %.3f MHz, margin %.2f deg, ", *pair.bandwidth * 1e-6, *pair.margin);
        else
            std::fprintf(stderr, "no bandwidth, ");
        std::fprintf(stderr, "reach %.2f mV%s\n", pair.reach * 1e3, pair.lost() ? ", lost" : "");
    }
    MoveFigures figures = move_figures(moved);
    if (figures.bw_min) {
        figure("tmove_bw_min_mhz", *figures.bw_min * 1e-6);
        figure("tmove_bw_max_mhz", *figures.bw_max * 1e-6);
        figure("tmove_pm_min_deg", *figures.pm_min);
    } else {
        std::fprintf(stderr, "pllmodel move: no held pair locks within its rows at %g C: no bandwidth\n",
                     far.params.temp_c);
    }
    figure("tmove_reach_mv", figures.reach_min * 1e3);
    figure("tmove_lost", figures.lost);
    figure("tmove_pairs", figures.pairs);
    return 0;
}

// the preset run's ripple start (supply_jitter_preset's)
const double ripple_start = 1e-6;

void write_ripple_trace(std::ofstream& file, const std::string& out, const RippleRun& run, double start)
{
    file << "t_s,error_s,ripple_start_s\n";
    char line[120];
    for (size_t k = 0; k < run.t.size(); ++k) {
        std::snprintf(line, sizeof line, "%.12e,%.9e,%.12e\n", run.t[k], run.error[k], start);
        file << line;
    }
    file.close();
    if (!file)
        throw InputError(out + ": write failed");
}

int ripple(const std::map<std::string, std::string>& options)
{
    Design design = design_of(options, true);
    int ratio = integer_of(options, "ratio");
    int band = integer_of(options, "band");
    int trim = integer_of(options, "trim");
    if (std::find(std::begin(ratios), std::end(ratios), ratio) == std::end(ratios))
        throw InputError("option --ratio: " + std::to_string(ratio) + " is not one of 12, 14, 16");
    if (band < 0 || band > 31 || trim < 0 || trim > 31)
        throw InputError("band and trim must be 5-bit codes");
    // opened before the runs, so that a bad path fails at once
    std::ofstream trace;
    if (options.count("trace")) {
        trace.open(options.at("trace"));
        if (!trace)
            throw InputError(options.at("trace") + ": cannot write");
    }
    SupplyJitter jitter = supply_jitter(design, ratio);
    if (!jitter.failure.empty())
        throw InputError("supply ripple ratio " + std::to_string(ratio) + ": " + jitter.failure);
    RippleRun preset = ripple_run_preset(design, ratio, band, trim, number_of(options, "vctrl"), RippleOptions{},
                                         ripple_start);
    if (trace.is_open())
        write_ripple_trace(trace, options.at("trace"), preset, ripple_start);
    figure("sij_pp_ps", jitter.pp * 1e12);
    figure("sij_preset_pp_ps", preset.pp * 1e12);
    return 0;
}

}

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    std::string command = argv[1];
    try {
        auto options = options_of(argc, argv);
        if (command == "needs")
            return needs(options);
        if (command == "figures")
            return figures(options);
        if (command == "start")
            return start(options);
        if (command == "step")
            return step(options);
        if (command == "gain")
            return gain(options);
        if (command == "pump")
            return pump_slopes(options);
        if (command == "ripple")
            return ripple(options);
        if (command == "held")
            return held(options);
        if (command == "move")
            return temperature_move(options);
        std::cerr << "pllmodel: unknown command '" << command << "'\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "pllmodel: " << error.what() << "\n";
        return 1;
    }
}
