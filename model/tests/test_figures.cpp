// pllmodel's figures are the worst of what it prints for each pair, cold start and ratio; the cases put the worst
// first, inside and last, so a figure taken from the first or the last item differs from the worst
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

namespace {

const std::string root = PLL_SOURCE_DIR;
const std::string out = FIGURES_OUT;

std::string text_of(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

struct ModelRun {
    int status = -1;
    std::map<std::string, double> figures;
    std::vector<double> bandwidth_mhz, margin_deg, lock_us, ripple_ps, jitter_ps;
};

std::vector<double> numbers(const std::string& text, const std::string& pattern)
{
    std::vector<double> values;
    std::regex line(pattern);
    for (auto it = std::sregex_iterator(text.begin(), text.end(), line); it != std::sregex_iterator(); ++it)
        values.push_back(std::stod((*it)[1]));
    return values;
}

ModelRun run_figures(const std::string& name, const std::string& params, const std::string& netlist)
{
    std::string stdout_path = out + "/" + name + ".out", stderr_path = out + "/" + name + ".err";
    std::string command = std::string(PLLMODEL) + " figures --params " + params + " --netlist " + netlist + " >" +
                          stdout_path + " 2>" + stderr_path;
    ModelRun run;
    run.status = std::system(command.c_str());
    std::string text = text_of(stdout_path), log = text_of(stderr_path);
    std::regex figure(R"(^(\w+) = (\S+)$)", std::regex::multiline);
    for (auto it = std::sregex_iterator(text.begin(), text.end(), figure); it != std::sregex_iterator(); ++it)
        run.figures[(*it)[1]] = std::stod((*it)[2]);
    run.bandwidth_mhz = numbers(log, R"(ratio \d+ band +\d+: lock .* bandwidth ([0-9.]+) MHz)");
    run.margin_deg = numbers(log, R"(ratio \d+ band +\d+: lock .* margin ([0-9.]+) deg)");
    run.lock_us = numbers(log, R"(cold start ratio \d+ phase \d+: .* lock time ([0-9.]+) us)");
    run.ripple_ps = numbers(log, R"(supply ripple ratio \d+: ([0-9.]+) ps peak to peak)");
    run.jitter_ps = numbers(log, R"(random jitter ratio \d+: ([0-9.]+) ps)");
    return run;
}

double least(const std::vector<double>& v) { return *std::min_element(v.begin(), v.end()); }
double most(const std::vector<double>& v) { return *std::max_element(v.begin(), v.end()); }

std::string project_filter_returned_to_vss()
{
    std::string text = text_of(root + "/spice/lpf.sp");
    text.replace(text.find("C1 C1N VDD"), 10, "C1 C1N VSS");
    text.replace(text.find("C2 VCTRL VDD"), 12, "C2 VCTRL VSS");
    std::string path = out + "/lpf_vss.sp";
    std::ofstream(path) << text;
    return path;
}

}

TEST(ModelFigures, EachFigureIsTheWorstItemNotTheFirstOrTheLast)
{
    // the logic bench's parameters at tt 25 C: 17 (ratio, band) pairs, 24 cold starts, 3 ripple runs
    ModelRun run = run_figures("tt_vdd", root + "/tests/cases/model_tt_bench.txt", root + "/spice/lpf.sp");
    ASSERT_EQ(run.status, 0);
    ASSERT_EQ(run.bandwidth_mhz.size(), 17u);
    ASSERT_EQ(run.margin_deg.size(), 17u);
    ASSERT_EQ(run.lock_us.size(), 24u);
    ASSERT_EQ(run.ripple_ps.size(), 3u);
    // the items print to 0.01 MHz, 0.1 deg, 0.001 us and 0.01 ps
    EXPECT_NEAR(run.figures.at("bw_min_mhz"), least(run.bandwidth_mhz), 0.0051);
    EXPECT_NEAR(run.figures.at("bw_max_mhz"), most(run.bandwidth_mhz), 0.0051);
    EXPECT_NEAR(run.figures.at("pm_min_deg"), least(run.margin_deg), 0.051);
    EXPECT_NEAR(run.figures.at("lock_us"), most(run.lock_us), 0.00051);
    EXPECT_NEAR(run.figures.at("sij_pp_ps"), most(run.ripple_ps), 0.0051);
    // the case can tell: each worst lies clear of the first and the last item, the ripple's is the first
    for (const auto* items : {&run.bandwidth_mhz, &run.lock_us})
        EXPECT_GT(most(*items) - std::max(items->front(), items->back()), 0.0);
    EXPECT_GT(run.ripple_ps.front() - std::max(run.ripple_ps[1], run.ripple_ps.back()), 0.1);
    // random jitter: the worst ratio, which lies clear of the first and the last (items to 0.0001 ps)
    ASSERT_EQ(run.jitter_ps.size(), 3u);
    EXPECT_NEAR(run.figures.at("rj_ps"), most(run.jitter_ps), 0.00051);
    EXPECT_GT(most(run.jitter_ps) - std::max(run.jitter_ps.front(), run.jitter_ps.back()), 0.0);

    // the least margin and least bandwidth: with the pump trims of the product's trim table (make trim-table,
    // cells of commit 05e269e) the oscillator-table file's least margin lies inside, and its least bandwidth is
    // its first pair where the bench file's is its last, so a figure that took the first or the last item fails
    // one of the two files
    ModelRun table = run_figures("tt_table", root + "/tests/cases/model_tt.txt", root + "/spice/lpf.sp");
    ASSERT_EQ(table.status, 0);
    ASSERT_GE(table.margin_deg.size(), 3u);
    EXPECT_NEAR(table.figures.at("pm_min_deg"), least(table.margin_deg), 0.051);
    EXPECT_GT(std::min(table.margin_deg.front(), table.margin_deg.back()) - least(table.margin_deg), 0.0);
    EXPECT_NEAR(table.figures.at("bw_min_mhz"), least(table.bandwidth_mhz), 0.0051);
    EXPECT_GT(table.bandwidth_mhz.back() - least(table.bandwidth_mhz), 0.0);
    EXPECT_GT(run.bandwidth_mhz.front() - least(run.bandwidth_mhz), 0.0);
    // and its worst random jitter is the last ratio's
    ASSERT_EQ(table.jitter_ps.size(), 3u);
    EXPECT_NEAR(table.figures.at("rj_ps"), most(table.jitter_ps), 0.00051);
    EXPECT_GT(table.jitter_ps.back() - std::max(table.jitter_ps.front(), table.jitter_ps[1]), 0.1);
}

TEST(ModelFigures, SupplyJitterIsTheWorstRatioWhenItIsTheLast)
{
    // the filter returned to VSS (the planted fault filter_return): the ripple grows with the ratio, the worst last
    ModelRun run = run_figures("tt_vss", root + "/tests/cases/model_tt_bench.txt", project_filter_returned_to_vss());
    ASSERT_EQ(run.status, 0);
    ASSERT_EQ(run.ripple_ps.size(), 3u);
    EXPECT_GT(run.ripple_ps.back() - std::max(run.ripple_ps.front(), run.ripple_ps[1]), 1.0);
    EXPECT_NEAR(run.figures.at("sij_pp_ps"), most(run.ripple_ps), 0.0051);
    // and it fails the specification's 15 ps, where the filter returned to VDD passes it
    EXPECT_GT(run.figures.at("sij_pp_ps"), 15.0);
}

TEST(ModelFigures, MismatchSpurIsTheWorstSeedInEitherOrder)
{
    // three seeds at ratio 14's cold-start trim: the largest offset (B, +0.30 fC) gives the worst spur and the
    // largest static phase error; it stands in the middle, then last
    ModelRun base = run_figures("tt_seedless", root + "/tests/cases/model_tt_bench.txt", root + "/spice/lpf.sp");
    ASSERT_EQ(base.status, 0);
    EXPECT_EQ(base.figures.count("spur_mm_dbc"), 0u);
    std::string trim = std::to_string(int(base.figures.at("trim_n14")));
    std::string a = "pump_seed 11 " + trim + " 2.8e-05 2.9e-05 -0.02e-15\n";
    std::string b = "pump_seed 12 " + trim + " 2.8e-05 2.9e-05 0.30e-15\n";
    std::string c = "pump_seed 13 " + trim + " 2.8e-05 2.9e-05 -0.25e-15\n";
    std::string text = text_of(root + "/tests/cases/model_tt_bench.txt");
    for (const auto& [name, rows] : {std::pair<std::string, std::string>{"tt_seeds_abc", a + b + c},
                                     std::pair<std::string, std::string>{"tt_seeds_cab", c + a + b}}) {
        std::string path = out + "/" + name + ".txt";
        std::ofstream(path) << text << rows;
        ModelRun run = run_figures(name, path, root + "/spice/lpf.sp");
        ASSERT_EQ(run.status, 0) << name;
        std::vector<double> spurs = numbers(text_of(out + "/" + name + ".err"),
                                            R"(mismatch seed +\d+: .* spur (-[0-9.]+) dBc)");
        std::vector<double> errors = numbers(text_of(out + "/" + name + ".err"),
                                             R"(mismatch seed +\d+: .* static phase error ([-+][0-9.]+) ps)");
        ASSERT_EQ(spurs.size(), 3u) << name;
        ASSERT_EQ(errors.size(), 3u) << name;
        EXPECT_NEAR(run.figures.at("spur_mm_dbc"), most(spurs), 0.051) << name;
        EXPECT_EQ(run.figures.at("spur_mm_seed"), 12) << name;
        EXPECT_NEAR(run.figures.at("spe_mm_ps"), least(errors), 0.0011) << name;
        EXPECT_LT(run.figures.at("spe_mm_ps"), -5) << name;
        EXPECT_EQ(run.figures.at("spe_mm_seed"), 12) << name;
        EXPECT_EQ(run.figures.at("spur_mm_seeds"), 3) << name;
        // the case can tell: the worst lies clear of the others (in the middle of abc, last of cab)
        std::vector<double> others = spurs;
        others.erase(std::max_element(others.begin(), others.end()));
        EXPECT_GT(most(spurs) - most(others), 1.0) << name;
    }
    // a seed run at another trim is a failure, and no spur is printed
    std::string other = std::to_string(int(base.figures.at("trim_n14")) + 1);
    std::string path = out + "/tt_seed_trim.txt";
    std::ofstream(path) << text << a << "pump_seed 14 " + other + " 2.8e-05 2.9e-05 0\n";
    ModelRun wrong = run_figures("tt_seed_trim", path, root + "/spice/lpf.sp");
    EXPECT_NE(wrong.status, 0);
    EXPECT_EQ(wrong.figures.count("spur_mm_dbc"), 0u);
}

namespace {

struct RippleCall {
    int status = -1;
    std::map<std::string, double> figures;
    std::string log;
};

RippleCall run_ripple(const std::string& name, const std::string& trace)
{
    std::string stdout_path = out + "/" + name + ".out", stderr_path = out + "/" + name + ".err";
    std::string command = std::string(PLLMODEL) + " ripple --params " + root + "/tests/cases/model_tt.txt" +
                          " --netlist " + root + "/spice/lpf.sp --ratio 14 --band 13 --trim 21 --vctrl 0.374245" +
                          " --trace " + trace + " >" + stdout_path + " 2>" + stderr_path;
    RippleCall call;
    call.status = std::system(command.c_str());
    std::string text = text_of(stdout_path);
    call.log = text_of(stderr_path);
    std::regex figure(R"(^(\w+) = (\S+)$)", std::regex::multiline);
    for (auto it = std::sregex_iterator(text.begin(), text.end(), figure); it != std::sregex_iterator(); ++it)
        call.figures[(*it)[1]] = std::stod((*it)[2]);
    return call;
}

}

TEST(ModelFigures, RippleTraceIsThePresetRunItsFigureTakes)
{
    // the tt 25 C table at ratio 14's lock (as the known-answer check `ripple`): the trace's max - min is the
    // printed sij_preset_pp_ps (6.72295 ps), over ten 100 ns windows of CLKOUT edges (3500 at 3.5 GHz) from 1 us
    // after the ripple's start at 1 us; its 20 MHz part against the ripple's sine reads 3.00 ps in phase and 1.48 ps
    // in quadrature (within 2%): a swapped sign, a factor of 2 or a shifted time axis fails
    std::string path = out + "/ripple_trace.csv";
    std::remove(path.c_str());
    RippleCall call = run_ripple("ripple_trace", path);
    ASSERT_EQ(call.status, 0) << call.log;
    ASSERT_EQ(call.figures.count("sij_preset_pp_ps"), 1u);
    EXPECT_NEAR(call.figures.at("sij_preset_pp_ps"), 6.72295, 1e-5);
    EXPECT_NEAR(call.figures.at("sij_pp_ps"), 6.80184, 1e-5);  // the cold start at the product table's trim (23)

    std::ifstream file(path);
    std::string line;
    ASSERT_TRUE(std::getline(file, line));
    EXPECT_EQ(line, "t_s,error_s,ripple_start_s");
    std::vector<double> t, error;
    double start = -1;
    while (std::getline(file, line)) {
        double a = 0, b = 0, c = 0;
        char tail = 0;
        ASSERT_EQ(std::sscanf(line.c_str(), "%lf,%lf,%lf%c", &a, &b, &c, &tail), 3) << line;
        t.push_back(a);
        error.push_back(b);
        if (start < 0)
            start = c;
        ASSERT_EQ(c, start) << line;
    }
    ASSERT_EQ(t.size(), 3500u);
    EXPECT_NEAR(start, 1e-6, 1e-15);
    EXPECT_NEAR(t.front(), 2e-6, 1e-15);
    for (size_t k = 1; k < t.size(); ++k)
        ASSERT_NEAR(t[k] - t[k - 1], 1 / 3.5e9, 1e-16) << k;

    double low = *std::min_element(error.begin(), error.end()), high = *std::max_element(error.begin(), error.end());
    EXPECT_NEAR((high - low) * 1e12, call.figures.at("sij_preset_pp_ps"), 2e-5);

    // whole periods: the projection on the ripple's sine and cosine is the fundamental's part
    const double w = 2 * std::acos(-1.0) * 20e6;
    double in_phase = 0, quadrature = 0;
    for (size_t k = 0; k < t.size(); ++k) {
        in_phase += 2 * error[k] * std::sin(w * (t[k] - start)) / t.size();
        quadrature += 2 * error[k] * std::cos(w * (t[k] - start)) / t.size();
    }
    EXPECT_NEAR(in_phase * 1e12, 3.00, 0.06);
    EXPECT_NEAR(quadrature * 1e12, 1.48, 0.03);
}

TEST(ModelFigures, RippleTraceToABadPathFailsWithoutAFigure)
{
    RippleCall call = run_ripple("ripple_bad_trace", out + "/no_such_folder/ripple_trace.csv");
    EXPECT_NE(call.status, 0);
    EXPECT_TRUE(call.figures.empty());
    EXPECT_NE(call.log.find("cannot write"), std::string::npos) << call.log;
}

namespace {

struct NoiseBand {
    int status = -1;
    std::map<std::string, double> figures;
    std::vector<double> freq, total;  // Hz, S_phi (rad^2/Hz) of the worst ratio
};

NoiseBand run_noise_band(const std::string& name, const std::string& params)
{
    NoiseBand run;
    const std::string csv = out + "/" + name + ".csv", log = out + "/" + name;
    std::remove(csv.c_str());
    std::string command = std::string(PLLMODEL) + " figures --params " + params + " --netlist " + root +
                          "/spice/lpf.sp --noise-csv " + csv + " >" + log + ".out 2>" + log + ".err";
    run.status = std::system(command.c_str());
    std::string text = text_of(log + ".out");
    std::regex figure(R"(^(\w+) = (\S+)$)", std::regex::multiline);
    for (auto it = std::sregex_iterator(text.begin(), text.end(), figure); it != std::sregex_iterator(); ++it)
        run.figures[(*it)[1]] = std::stod((*it)[2]);
    std::ifstream table(csv);
    std::string line;
    if (!std::getline(table, line) || line != "f_hz,vco,r,cp,ref,div,total,free_ring")
        return run;
    while (std::getline(table, line)) {
        std::vector<double> row;
        std::stringstream fields(line);
        for (std::string field; std::getline(fields, field, ',');)
            row.push_back(std::stod(field));
        if (row.size() != 8)
            return run;
        run.freq.push_back(row[0]);
        run.total.push_back(2 * std::pow(10.0, row[6] / 10));  // S_phi = 2 L
    }
    return run;
}

// trapezoids in ln f over the table's rows, as rms time at the worst ratio's output frequency, ps
double table_jitter_ps(const NoiseBand& run)
{
    double variance = 0;
    for (size_t k = 1; k < run.freq.size(); ++k)
        variance += 0.5 * (run.total[k - 1] * run.freq[k - 1] + run.total[k] * run.freq[k]) *
                    std::log(run.freq[k] / run.freq[k - 1]);
    double f_out = run.figures.at("rj_ratio") * 250e6;  // the case's fref_hz
    return std::sqrt(variance) / (2 * std::acos(-1.0) * f_out) * 1e12;
}

}

TEST(ModelFigures, RandomJitterIsTheNoiseTableIntegratedOver100kHzTo125MHz)
{
    // the worst ratio's output phase noise by source (--noise-csv) spans exactly 100 kHz to 125 MHz, and rj_ps is
    // its total integrated there (trapezoids in ln f on its 10 rows a decade) at that ratio's output frequency.
    // On the bench file a band that pllmodel integrates from 1 MHz reads 1.3% low; on the same file with a ring
    // whose bias noise rises as f^2 (a flat S_phi above the loop, the band's top holding the variance) a band that
    // ends at 100 MHz reads 10% low
    std::string text = text_of(root + "/tests/cases/model_tt_bench.txt"), rising;
    std::stringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("ring_noise ", 0) == 0) {
            // the stage's five densities kept; the bias's 100 MHz density times 400, falling as f^2 below it
            std::stringstream fields(line);
            std::vector<std::string> field;
            for (std::string f; fields >> f;)
                field.push_back(f);
            ASSERT_EQ(field.size(), 12u) << line;
            double top = 400 * std::stod(field[11]);
            line = field[0];
            for (size_t k = 1; k < 7; ++k)
                line += " " + field[k];
            for (double f : {1e4, 1e5, 1e6, 1e7, 1e8}) {
                char value[32];
                std::snprintf(value, sizeof value, " %.6e", top * f * f / 1e16);
                line += value;
            }
        }
        rising += line + "\n";
    }
    const std::string rising_path = out + "/noise_band_rising.txt";
    std::ofstream(rising_path) << rising;
    for (const auto& [name, params] :
         {std::pair<std::string, std::string>{"noise_band_bench", root + "/tests/cases/model_tt_bench.txt"},
          std::pair<std::string, std::string>{"noise_band_rising", rising_path}}) {
        NoiseBand run = run_noise_band(name, params);
        ASSERT_EQ(run.status, 0) << name;
        ASSERT_TRUE(run.figures.count("rj_ps") && run.figures.count("rj_ratio")) << name;
        ASSERT_GE(run.freq.size(), 30u) << name;
        EXPECT_NEAR(run.freq.front(), 100e3, 1e-6 * 100e3) << name;
        EXPECT_NEAR(run.freq.back(), 125e6, 1e-6 * 125e6) << name;
        EXPECT_NEAR(run.figures.at("rj_ps"), table_jitter_ps(run), 0.004 * run.figures.at("rj_ps")) << name;
    }
}
