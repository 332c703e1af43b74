#include <gtest/gtest.h>

#include <cmath>

#include "common.hpp"
#include "io.hpp"
#include "loop_figures.hpp"

using namespace measure;

namespace {

const char* columns[] = {"ref", "fb", "clkout", "osc", "vctrl", "c1node", "idd"};

Wave known() { return read_wrdata(case_file("loop_known.txt"), {std::begin(columns), std::end(columns)}); }

// the settings that the known waveform's header states
LoopSettings known_settings() {
    LoopSettings s;
    s.vdd = 0.7, s.fref = 250e6, s.ratio = 4, s.c1 = 13e-12, s.c2 = 0.65e-12, s.c_device = 0.2e-12;
    s.lock_cycles = 8, s.count_cycles = 10;
    return s;
}

Vec& column(Wave& w, const std::string& name) {
    for (std::size_t k = 0; k < w.names.size(); ++k)
        if (w.names[k] == name) return w.columns[k];
    throw Error("no column " + name);
}

}  // namespace

// measure loop's figures on a waveform with known answers (tests/cases/loop_known.py)

TEST(LoopKnown, EveryFigure) {
    LoopFigures f = loop_figures(known(), known_settings());
    EXPECT_NEAR(f.lock_pe, 3e-12, 1e-15);  // the last 8 edges; the first 8 hold 100 ps
    EXPECT_EQ(f.count_err, 2);             // a cycle of 6 edges, then a later one of 5, then 4 to the end
    EXPECT_EQ(f.signs.wrong, 2);
    EXPECT_EQ(f.signs.positive, 6);
    EXPECT_EQ(f.signs.negative, 6);
    EXPECT_NEAR(f.static_offset, 2e-12, 1e-15);
    EXPECT_NEAR(f.spur_dbc, -40.0, 0.3);   // AM index 0.02
    EXPECT_NEAR(f.power, 1.75e-3, 1e-9);   // 2.5 mA at 0.7 V in the lock window, 4 mA before it
    EXPECT_EQ(f.settle_cycles, 4);
    EXPECT_NEAR(f.vctrl_lock, 0.36, 1e-9);
    ASSERT_EQ(f.errors.size(), 26u);
    EXPECT_NEAR(f.errors.front(), 100e-12, 1e-15);
}

TEST(LoopKnown, DeviceCapacitanceInTheCharge) {
    // cycle 9 is wrong only with C_device, cycle 8 only with twice it
    LoopSettings s = known_settings();
    s.c_device = 0;
    EXPECT_EQ(loop_figures(known(), s).signs.wrong, 1);
    s.c_device = 0.4e-12;
    EXPECT_EQ(loop_figures(known(), s).signs.wrong, 3);
    s.c_device = NAN;
    EXPECT_ERROR_WITH(loop_figures(known(), s), "device capacitance");
}

TEST(LoopKnown, SwappedPumpCountsTheJudgedCycles) {
    // the pump's sign swapped: every charge negated, so every judged cycle but the two planted ones counts
    Wave w = known();
    for (double& v : column(w, "vctrl")) v = 0.72 - v;
    for (double& v : column(w, "c1node")) v = 0.7 - v;
    LoopFigures f = loop_figures(w, known_settings());
    EXPECT_EQ(f.signs.wrong, 10);
    EXPECT_EQ(f.signs.positive + f.signs.negative, 12);
}

TEST(LoopKnown, SettlingRunFromItsStart) {
    // from the fifth edge on the 100, 70, 45 and 25 ps cycles are not part of the run
    LoopSettings s = known_settings();
    s.settle_from = 2e-9 + 3.5 * 4e-9;
    LoopFigures f = loop_figures(known(), s);
    EXPECT_EQ(f.settle_cycles, 0);
    EXPECT_EQ(f.signs.positive, 2);
    EXPECT_EQ(f.signs.wrong, 1);
    s.settle_from = 1e-6;
    EXPECT_ERROR_WITH(loop_figures(known(), s), "no REF edge after");
}

TEST(LoopKnown, PowerNotPositiveFails) {
    Wave w = known();
    for (double& i : column(w, "idd")) i = -i;
    EXPECT_ERROR_WITH(loop_figures(w, known_settings()), "not positive");
}

TEST(LoopKnown, TooFewEdgesFail) {
    LoopSettings s = known_settings();
    s.lock_cycles = 30;
    EXPECT_ERROR_WITH(loop_figures(known(), s), "26 REF edges, 31 needed");
    s = known_settings();
    s.rest_cycles = 27;
    EXPECT_ERROR_WITH(loop_figures(known(), s), "26 compared edges, 27 needed");
}

// resting point and sign judgement

TEST(RestingPoint, MeanOfTheLastCycles) {
    EXPECT_NEAR(resting_point({10e-12, 0, 1e-12, 3e-12}, 2), 2e-12, 1e-18);
    EXPECT_NEAR(resting_point({1e-12, 3e-12, 0, 10e-12}, 2), 5e-12, 1e-18);
    EXPECT_ERROR_WITH(resting_point({1e-12}, 2), "1 compared edges, 2 needed");
    EXPECT_ERROR_WITH(resting_point({}, 0), "needed");
}

TEST(JudgeSigns, AgainstTheRestingPoint) {
    // resting at +2 ps: +1 ps lies below it and wants negative charge, +6 ps above it positive
    Vec errors{6e-12, 1e-12 - 3.5e-12, 1e-12, 20e-12, -10e-12};
    Vec charges{1e-15, -1e-15, -1e-15, 2e-15, -2e-15};
    SignJudgement j = judge_signs(errors, charges, 2e-12, 3e-12);
    EXPECT_EQ(j.positive, 2);
    EXPECT_EQ(j.negative, 2);
    EXPECT_EQ(j.wrong, 0);
    // from zero, -2.5 ps is no longer judged and +1 ps's negative charge would be no verdict either
    SignJudgement zero = judge_signs(errors, charges, 0, 3e-12);
    EXPECT_EQ(zero.negative, 1);
    EXPECT_EQ(zero.positive, 2);
    // a charge on the wrong side of the resting point counts even where it agrees with the raw error's sign
    Vec shifted{6e-12, 4e-12, -3e-12, 7e-12, -10e-12};
    SignJudgement below = judge_signs(shifted, {1e-15, 1e-15, -1e-15, 1e-15, -1e-15}, 8e-12, 3e-12);
    EXPECT_EQ(below.negative, 3);  // -4, -11 and -18 ps from it
    EXPECT_EQ(below.positive, 0);
    EXPECT_EQ(below.wrong, 1);     // +4 ps with positive charge: right by its own sign, wrong from the resting point
}

TEST(JudgeSigns, SwappedPumpCountsEveryJudgedCycle) {
    Vec errors, charges, swapped;
    for (int k = 0; k < 20; ++k) {
        double e = 2e-12 + 40e-12 * std::cos(0.7 * k) * std::exp(-0.1 * k);
        errors.push_back(e);
        charges.push_back(20e-6 * (e - 2e-12));
        swapped.push_back(-charges.back());
    }
    SignJudgement right = judge_signs(errors, charges, 2e-12, 3e-12);
    SignJudgement wrong = judge_signs(errors, swapped, 2e-12, 3e-12);
    EXPECT_EQ(right.wrong, 0);
    EXPECT_GE(right.positive, 5);
    EXPECT_GE(right.negative, 5);
    EXPECT_EQ(wrong.wrong, wrong.positive + wrong.negative);
}

TEST(JudgeSigns, UnequalOrEmptyFail) {
    EXPECT_ERROR_WITH(judge_signs({1e-12}, {1e-15, 2e-15}, 0, 3e-12), "equal");
    EXPECT_ERROR_WITH(judge_signs({}, {}, 0, 3e-12), "non-empty");
    EXPECT_ERROR_WITH(judge_signs({1e-12}, {1e-15}, 0, 0), "positive");
}

TEST(CountError, WorstNotLastInEitherOrder) {
    // REF cycles of 14, 16, 15 and 14 oscillator cycles, then reversed
    auto count = [](std::vector<int> cycles) {
        Vec ref{1e-9}, osc;
        for (int n : cycles) {
            for (int j = 0; j < n; ++j) osc.push_back(ref.back() + (j + 0.5) * 4e-9 / n);
            ref.push_back(ref.back() + 4e-9);
        }
        osc.insert(osc.begin(), 1e-9 - 0.5 * 4e-9 / 14);
        osc.push_back(ref.back() + 0.5 * 4e-9 / 14);
        return count_error(ref, osc, 14);
    };
    EXPECT_EQ(count({14, 16, 15, 14}), 2);
    EXPECT_EQ(count({14, 15, 16, 14}), 2);
    EXPECT_EQ(count({14, 12, 13, 14}), 2);
}

// device capacitance from an ac source on VCTRL

TEST(DeviceCapacitance, FromTheSourceCurrent) {
    // 10 kOhm and 13 pF at 10 MHz: w R1 C1 = 8.168, the branch looks like 13 pF / (1 + 8.168^2) = 192.0 fF;
    // with C2 0.65 pF and 0.1 pF of devices ngspice's source carries Im(I) = -w (0.65 + 0.1 + 0.1920) pF
    const double pi = std::acos(-1.0), w = 2 * pi * 1e7, x = w * 10e3 * 13e-12;
    const double branch = 13e-12 / (1 + x * x);
    EXPECT_NEAR(branch, 192.0e-15, 0.1e-15);
    EXPECT_NEAR(device_capacitance(1e7, -w * (0.75e-12 + branch), 1.0, 10e3, 13e-12, 0.65e-12), 0.1e-12, 1e-18);
    EXPECT_NEAR(device_capacitance(1e7, -w * (0.75e-12 + branch) * 0.5, 0.5, 10e3, 13e-12, 0.65e-12), 0.1e-12, 1e-18);
    // at 1 GHz the branch is 0.02 fF
    EXPECT_NEAR(device_capacitance(1e9, -2 * pi * 1e9 * 1e-12, 1.0, 10e3, 13e-12, 0.65e-12), 0.35e-12, 0.03e-15);
    EXPECT_ERROR_WITH(device_capacitance(1e7, w * (0.75e-12 + branch), 1.0, 10e3, 13e-12, 0.65e-12), "not positive");
    EXPECT_ERROR_WITH(device_capacitance(1e7, -w * 0.75e-12, 1.0, 10e3, 13e-12, 0.65e-12), "not positive");
    EXPECT_ERROR_WITH(device_capacitance(0, -1e-3, 1.0, 10e3, 13e-12, 0.65e-12), "out of range");
}

// loop-gain fit

namespace {

// a second-order loop's step sampled at REF edges: e_k = e0 r^k cos(w k) with r and w set by the gain
Vec step_of(double gain, std::size_t edges) {
    Vec e;
    double r = 1 - 0.12 * gain, w = 0.35 * std::sqrt(gain);
    for (std::size_t k = 0; k < edges; ++k) e.push_back(100e-12 * std::pow(r, k) * std::cos(w * k));
    return e;
}

}  // namespace

TEST(FitGain, KnownRatioEitherSideOfOne) {
    for (double truth : {1.23, 0.81}) {
        GainFit fit = fit_gain([](double g) { return step_of(g, 40); }, step_of(truth, 30), 0.5, 2.0);
        EXPECT_NEAR(fit.scale, truth, 1e-3);
        EXPECT_LT(fit.rms, 1e-15);
    }
}

TEST(FitGain, NoisyMeasurement) {
    Vec measured = step_of(1.1, 30);
    for (std::size_t k = 0; k < measured.size(); ++k) measured[k] += (k % 2 ? 0.5e-12 : -0.5e-12);
    GainFit fit = fit_gain([](double g) { return step_of(g, 30); }, measured, 0.5, 2.0);
    EXPECT_NEAR(fit.scale, 1.1, 0.01);
    EXPECT_NEAR(fit.rms, 0.5e-12, 0.1e-12);
}

TEST(FitGain, BestAtTheEndOrShortModelFails) {
    EXPECT_ERROR_WITH(fit_gain([](double g) { return step_of(g, 30); }, step_of(1.9, 30), 0.5, 1.5), "end of the range");
    EXPECT_ERROR_WITH(fit_gain([](double g) { return step_of(g, 10); }, step_of(1.0, 30), 0.5, 1.5), "10 edges, 30 needed");
    EXPECT_ERROR_WITH(fit_gain([](double g) { return step_of(g, 10); }, {}, 0.5, 1.5), "no measured");
    EXPECT_ERROR_WITH(fit_gain([](double g) { return step_of(g, 10); }, step_of(1.0, 5), 1.5, 0.5), "range");
}
