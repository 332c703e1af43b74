#include "runs.h"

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
  pllmodel needs   --params P --netlist N
  pllmodel figures --params P --netlist N
  pllmodel step    --params P --netlist N --ratio R --band B --trim T --vctrl V --phase-error E --cycles K --out FILE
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
                         "ratio %d band %2d: lock %.3f V, Kvco %.3f GHz/V, trim %2d, Icp %.2f uA: crossover %.2f MHz, "
                         "bandwidth %.2f MHz, margin %.1f deg\n",
                         pair.ratio, pair.band, pair.vctrl, pair.kvco * 1e-9, trim, loop.icp * 1e6,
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

    // supply ripple, worst ratio
    double sij = 0;
    bool sij_all = true;
    for (int ratio : ratios) {
        try {
            SupplyJitter jitter = supply_jitter(design, ratio);
            std::fprintf(stderr, "supply ripple ratio %d: %.2f ps peak to peak%s%s\n", ratio, jitter.pp * 1e12,
                         jitter.failure.empty() ? "" : ": ", jitter.failure.c_str());
            if (!jitter.failure.empty()) {
                sij_all = false;
                failures.push_back("supply ripple ratio " + std::to_string(ratio) + ": " + jitter.failure);
            }
            sij = std::max(sij, jitter.pp);
        } catch (const std::exception& error) {
            sij_all = false;
            failures.push_back("supply ripple ratio " + std::to_string(ratio) + ": " + error.what());
        }
    }
    if (sij_all)
        figure("sij_pp_ps", sij * 1e12);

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
    StepResult result = step_run(design, ratio, band, trim, number_of(options, "vctrl"),
                                 number_of(options, "phase-error"), cycles);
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
        std::cerr << "pllmodel: the phase error is outside 20 ps at the last cycle\n";
        return 1;
    }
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
        if (command == "step")
            return step(options);
        std::cerr << "pllmodel: unknown command '" << command << "'\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "pllmodel: " << error.what() << "\n";
        return 1;
    }
}
