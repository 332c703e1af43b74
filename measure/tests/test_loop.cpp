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
    EXPECT_NEAR(f.lock_pe, 8.2e-12, 1e-15);  // the last 8 edges, on the slow tail; the first 8 hold 100 ps
    EXPECT_EQ(f.count_err, 2);               // a cycle of 6 edges, then a later one of 5, then 4 to the end
    EXPECT_EQ(f.signs.wrong, 2);
    EXPECT_EQ(f.signs.positive, 18);
    EXPECT_EQ(f.signs.negative, 6);
    EXPECT_NEAR(f.spur_dbc, -40.0, 0.3);     // AM index 0.02
    EXPECT_NEAR(f.power, 1.75e-3, 1e-9);     // 2.5 mA at 0.7 V in the lock window, 4 mA before it
    EXPECT_EQ(f.settle_cycles, 4);
    EXPECT_NEAR(f.vctrl_lock, 0.3599708014, 1e-9);  // the tail's steps in the lock window
    ASSERT_EQ(f.errors.size(), 26u);
    EXPECT_NEAR(f.errors.front(), 100e-12, 1e-15);
}

TEST(LoopKnown, ZeroChargePointNotTheTail) {
    // the slow tail's last ten cycles average 7.2 ps; the charge crosses zero at 1.0 ps on a 20 uA line
    LoopFigures f = loop_figures(known(), known_settings());
    EXPECT_NEAR(f.static_offset, 1.0e-12, 1e-15);
    EXPECT_NEAR(f.zero.zero, 1.0e-12, 1e-15);
    EXPECT_NEAR(f.zero.slope, 20e-6, 1e-10);
    EXPECT_EQ(f.zero.cycles, 19);  // cycles 4 to 24 but the planted 8 and 9
    EXPECT_EQ(f.zero.fits, 2);
    EXPECT_NO_THROW(check_zero_slope(f.zero.slope, 20e-6, 0.2));
    // the first three cycles pump 1.3 times the slope: a line over every cycle crosses zero at 0.20 ps
    LoopSettings wide = known_settings();
    wide.zero_window = 1e-9;
    LoopFigures all = loop_figures(known(), wide);
    EXPECT_EQ(all.zero.cycles, 25);
    EXPECT_NEAR(all.zero.zero, 0.2011e-12, 0.001e-12);
}

TEST(LoopKnown, DeviceCapacitanceInTheCharge) {
    // cycle 8 is wrong only with C_device, cycle 9 only with twice it; both lie outside the zero's window, so
    // the zero stays and the slope follows the capacitance
    LoopSettings s = known_settings();
    s.c_device = 0;
    LoopFigures none = loop_figures(known(), s);
    EXPECT_EQ(none.signs.wrong, 1);
    EXPECT_NEAR(none.static_offset, 1.0e-12, 1e-15);
    EXPECT_NEAR(none.zero.slope, 20e-6 * 13.65 / 13.85, 1e-10);
    s.c_device = 0.4e-12;
    EXPECT_EQ(loop_figures(known(), s).signs.wrong, 3);
    s.c_device = NAN;
    EXPECT_ERROR_WITH(loop_figures(known(), s), "device capacitance");
}

TEST(LoopKnown, SwappedPumpCountsTheJudgedCycles) {
    // the pump's sign swapped: every charge negated, so every judged cycle but the two planted ones counts; the
    // zero stays, the slope turns negative and its check fails
    Wave w = known();
    for (double& v : column(w, "vctrl")) v = 0.72 - v;
    for (double& v : column(w, "c1node")) v = 0.7 - v;
    LoopFigures f = loop_figures(w, known_settings());
    EXPECT_EQ(f.signs.wrong, 22);
    EXPECT_EQ(f.signs.positive + f.signs.negative, 24);
    EXPECT_NEAR(f.static_offset, 1.0e-12, 1e-15);
    EXPECT_NEAR(f.zero.slope, -20e-6, 1e-10);
    EXPECT_ERROR_WITH(check_zero_slope(f.zero.slope, 20e-6, 0.2), "wrong sign");
}

TEST(LoopKnown, SettlingRunFromItsStart) {
    // from the eleventh edge on, the step's cycles and the planted ones are not part of the run
    LoopSettings s = known_settings();
    s.settle_from = 2e-9 + 9.5 * 4e-9;
    LoopFigures f = loop_figures(known(), s);
    EXPECT_EQ(f.settle_cycles, 0);
    EXPECT_EQ(f.zero.cycles, 15);
    EXPECT_NEAR(f.static_offset, 1.0e-12, 1e-15);
    EXPECT_EQ(f.signs.positive, 12);
    EXPECT_EQ(f.signs.negative, 2);
    EXPECT_EQ(f.signs.wrong, 0);
    // from the sixth, the first fit leans on the planted cycles near zero charge and the set settles around
    // them: a line of half the pump's slope, which its check catches
    s.settle_from = 2e-9 + 4.5 * 4e-9;
    LoopFigures leaning = loop_figures(known(), s);
    EXPECT_NEAR(leaning.zero.slope, 10.1e-6, 0.1e-6);
    EXPECT_ERROR_WITH(check_zero_slope(leaning.zero.slope, 20e-6, 0.2), "outside 20");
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
    s.zero_least = 20;
    EXPECT_ERROR_WITH(loop_figures(known(), s), "19 cycles within 15.000000 ps of 0.201088 ps, at least 20 needed");
    s = known_settings();
    s.settle_from = 2e-9 + 17.5 * 4e-9;
    EXPECT_ERROR_WITH(loop_figures(known(), s), "7 compared cycles, at least 10 needed");
}

// the zero-charge point

namespace {

// charge q = k (e - z) inside `near` of z, and k_far (e - z) + offset beyond it
void line(Vec& errors, Vec& charges, const Vec& at, double z, double k, double near, double k_far, double offset) {
    for (double e : at) {
        errors.push_back(e);
        charges.push_back(std::abs(e - z) <= near ? k * (e - z) : k_far * (e - z) + offset);
    }
}

}  // namespace

TEST(ZeroCharge, KnownLineEitherSign) {
    // 21 cycles from -10 to +10 ps on 30 uA through -2.5 ps; and the same with the pump swapped
    Vec errors, charges;
    line(errors, charges, linspace(-10e-12, 10e-12, 21), -2.5e-12, 30e-6, 1, 30e-6, 0);
    ZeroCharge z = zero_charge_point(errors, charges, 15e-12, 10);
    EXPECT_NEAR(z.zero, -2.5e-12, 1e-18);
    EXPECT_NEAR(z.slope, 30e-6, 1e-12);
    EXPECT_EQ(z.cycles, 21);
    EXPECT_EQ(z.fits, 1);
    for (double& q : charges) q = -q;
    ZeroCharge swapped = zero_charge_point(errors, charges, 15e-12, 10);
    EXPECT_NEAR(swapped.zero, -2.5e-12, 1e-18);
    EXPECT_NEAR(swapped.slope, -30e-6, 1e-12);
}

TEST(ZeroCharge, WindowKeepsFarCyclesOut) {
    // within 15 ps of +2 ps the pump pulls 20 uA; beyond, 26 uA with 0.1 fC less, as a pump whose slopes part at
    // large skews. A line over all cycles crosses zero near 3.2 ps, the window's at 2 ps; cycles on either side
    Vec errors, charges;
    line(errors, charges, {-60e-12, -40e-12, -25e-12, 30e-12, 50e-12, 80e-12}, 2e-12, 20e-6, 15e-12, 26e-6, -0.1e-15);
    line(errors, charges, linspace(-11e-12, 15e-12, 14), 2e-12, 20e-6, 15e-12, 26e-6, -0.1e-15);
    ZeroCharge z = zero_charge_point(errors, charges, 15e-12, 10);
    EXPECT_NEAR(z.zero, 2e-12, 1e-18);
    EXPECT_NEAR(z.slope, 20e-6, 1e-12);
    EXPECT_EQ(z.cycles, 14);
    EXPECT_GE(z.fits, 2);
    ZeroCharge all = zero_charge_point(errors, charges, 1e-9, 10);
    EXPECT_EQ(all.cycles, 20);
    EXPECT_GT(std::abs(all.zero - 2e-12), 1e-12);
    // the far cycles in the other order: the same set and zero
    Vec e2(errors.rbegin(), errors.rend()), q2(charges.rbegin(), charges.rend());
    EXPECT_NEAR(zero_charge_point(e2, q2, 15e-12, 10).zero, 2e-12, 1e-18);
}

TEST(ZeroCharge, TooFewGarbledOrFlatFail) {
    Vec errors, charges;
    line(errors, charges, linspace(-10e-12, 10e-12, 9), 0, 20e-6, 1, 20e-6, 0);
    EXPECT_ERROR_WITH(zero_charge_point(errors, charges, 15e-12, 10), "9 compared cycles, at least 10 needed");
    // nine of twelve within 15 ps
    line(errors, charges, {40e-12, 60e-12, -50e-12}, 0, 20e-6, 1, 20e-6, 0);
    EXPECT_ERROR_WITH(zero_charge_point(errors, charges, 15e-12, 10), "9 cycles within 15.000000 ps");
    EXPECT_NO_THROW(zero_charge_point(errors, charges, 15e-12, 9));
    EXPECT_ERROR_WITH(zero_charge_point({1e-12, 2e-12}, {1e-15}, 15e-12, 2), "equal");
    EXPECT_ERROR_WITH(zero_charge_point({}, {}, 15e-12, 2), "non-empty");
    EXPECT_ERROR_WITH(zero_charge_point({1e-12, NAN, 3e-12}, {1e-15, 2e-15, 3e-15}, 15e-12, 2), "not finite");
    EXPECT_ERROR_WITH(zero_charge_point({1e-12, 2e-12, 3e-12}, {1e-15, 1e-15, 1e-15}, 15e-12, 2), "no slope");
    EXPECT_ERROR_WITH(zero_charge_point({1e-12, 1e-12, 1e-12}, {1e-15, 2e-15, 3e-15}, 15e-12, 2), "no slope");
    EXPECT_ERROR_WITH(zero_charge_point({1e-12, 2e-12}, {1e-15, 2e-15}, 0, 2), "window");
    EXPECT_ERROR_WITH(zero_charge_point({1e-12, 2e-12}, {1e-15, 2e-15}, 15e-12, 1), "least");
}

TEST(ZeroCharge, SetThatKeepsChangingFails) {
    // a bounded count of fits: one fit is not enough where the window drops a far cycle
    Vec errors, charges;
    line(errors, charges, {-60e-12, -40e-12, -25e-12, 30e-12, 50e-12, 80e-12}, 2e-12, 20e-6, 15e-12, 26e-6, -0.1e-15);
    line(errors, charges, linspace(-11e-12, 15e-12, 14), 2e-12, 20e-6, 15e-12, 26e-6, -0.1e-15);
    EXPECT_ERROR_WITH(zero_charge_point(errors, charges, 15e-12, 10, 1), "still change after 1 fits");
}

TEST(ZeroSlope, PumpSignAndShare) {
    EXPECT_NO_THROW(check_zero_slope(20e-6, 20e-6, 0.2));
    EXPECT_NO_THROW(check_zero_slope(23.9e-6, 20e-6, 0.2));
    EXPECT_NO_THROW(check_zero_slope(16.1e-6, 20e-6, 0.2));
    EXPECT_ERROR_WITH(check_zero_slope(24.1e-6, 20e-6, 0.2), "outside 20");
    EXPECT_ERROR_WITH(check_zero_slope(15.9e-6, 20e-6, 0.2), "outside 20");
    EXPECT_ERROR_WITH(check_zero_slope(10e-6, 20e-6, 0.2), "outside 20");   // half
    EXPECT_ERROR_WITH(check_zero_slope(40e-6, 20e-6, 0.2), "outside 20");   // twice
    EXPECT_ERROR_WITH(check_zero_slope(-20e-6, 20e-6, 0.2), "wrong sign");  // swapped
    EXPECT_ERROR_WITH(check_zero_slope(20e-6, -20e-6, 0.2), "must be positive");
    EXPECT_ERROR_WITH(check_zero_slope(20e-6, 20e-6, 0), "tolerance");
}

// sign judgement

TEST(JudgeSigns, AgainstTheZeroChargePoint) {
    // zero charge at +2 ps: +1 ps lies below it and wants negative charge, +6 ps above it positive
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
    // a charge on the wrong side of the zero-charge point counts even where it agrees with the raw error's sign
    Vec shifted{6e-12, 4e-12, -3e-12, 7e-12, -10e-12};
    SignJudgement below = judge_signs(shifted, {1e-15, 1e-15, -1e-15, 1e-15, -1e-15}, 8e-12, 3e-12);
    EXPECT_EQ(below.negative, 3);  // -4, -11 and -18 ps from it
    EXPECT_EQ(below.positive, 0);
    EXPECT_EQ(below.wrong, 1);     // +4 ps with positive charge: right by its own sign, wrong from that point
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
