#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "common.hpp"
#include "tuning.hpp"

using namespace measure;

namespace {

const double nan_value = std::numeric_limits<double>::quiet_NaN();

Vec parabola(const Vec& v, double a, double b, double c, double at = 0.35) {
    Vec f;
    for (double x : v) f.push_back(a + b * (x - at) + c * (x - at) * (x - at));
    return f;
}

// the review's band 21: 50 mV segment slopes 1.11, 1.18, 0.98, 0.96, 0.92, 1.10, 0.84, 1.20 GHz/V
Vec zigzag_volts() { return linspace(0.15, 0.55, 9); }
Vec zigzag_freqs() {
    Vec f{3.3};
    for (double s : {1.11, 1.18, 0.98, 0.96, 0.92, 1.10, 0.84, 1.20}) f.push_back(f.back() + s * 0.05);
    return f;
}

}  // namespace

TEST(LocalSlope, ParabolaAnywhere) {
    Vec v = linspace(0.15, 0.55, 9), f = parabola(v, 3.5, 1.2, -2.0);
    EXPECT_NEAR(local_slope(v, f, 0.35), 1.2, 1e-9);
    EXPECT_NEAR(local_slope(v, f, 0.473), 1.2 - 4.0 * (0.473 - 0.35), 1e-9);
    EXPECT_NEAR(local_slope(v, f, 0.16), 1.2 - 4.0 * (0.16 - 0.35), 1e-9);
}

TEST(LocalSlope, FallingCurveKeepsItsSign) {
    Vec v = linspace(0.15, 0.55, 9), f = parabola(v, 3.5, -0.8, 0.0);
    EXPECT_NEAR(local_slope(v, f, 0.3), -0.8, 1e-9);
}

TEST(LocalSlope, SmoothsTheZigzagWhereADifferenceDoesNot) {
    // the review's case: 0.473 V lies on the 0.84 GHz/V segment; a fit over the five nearest rows reads
    // near the band's mean slope
    Vec v = zigzag_volts(), f = zigzag_freqs();
    double k = local_slope(v, f, 0.473);
    EXPECT_GT(k, 0.95);
    EXPECT_LT(k, 1.10);
}

TEST(LocalSlope, UsesOnlyTheNearestRows) {
    // a kink far away leaves the slope near `at` alone
    Vec v = linspace(0.10, 0.60, 11), f = parabola(v, 3.5, 1.0, 0.0);
    f.back() += 0.5;
    EXPECT_NEAR(local_slope(v, f, 0.25), 1.0, 1e-9);
    EXPECT_GT(std::abs(local_slope(v, f, 0.25, 11) - 1.0), 0.1);
}

TEST(LocalSlope, ThreeRowsAreEnough) {
    Vec v{0.2, 0.3, 0.4}, f = parabola(v, 3.0, 1.5, 1.0, 0.3);
    EXPECT_NEAR(local_slope(v, f, 0.3), 1.5, 1e-9);
}

TEST(LocalSlope, RefusesGarbledCurves) {
    EXPECT_ERROR_WITH(local_slope({0.2, 0.3}, {3.0, 3.1}, 0.25), "3 or more");
    EXPECT_ERROR_WITH(local_slope({}, {}, 0.25), "0 points");
    EXPECT_ERROR_WITH(local_slope({0.2, 0.3, 0.4}, {3.0, nan_value, 3.2}, 0.3), "not finite");
    EXPECT_ERROR_WITH(local_slope({0.2, 0.3, 0.3}, {3.0, 3.1, 3.2}, 0.3), "must rise");
    EXPECT_ERROR_WITH(local_slope({0.2, 0.3, 0.4}, {3.0, 3.1}, 0.3), "3 voltages and 2 frequencies");
    EXPECT_ERROR_WITH(local_slope({0.2, 0.3, 0.4}, {3.0, 3.1, 3.2}, nan_value), "not finite");
}

TEST(Alternation, SmoothCurveDoesNotAlternate) {
    Vec v = linspace(0.15, 0.55, 9);
    EXPECT_EQ(alternation(v, parabola(v, 3.5, 1.2, -2.0)).pct, 0.0);
    EXPECT_EQ(alternation(v, parabola(v, 3.5, 1.2, 3.0)).pct, 0.0);
}

TEST(Alternation, TheReviewsBand) {
    // turns at 0.92 -> 1.10 -> 0.84 (0.18 and 0.26 against 1.10) and 1.10 -> 0.84 -> 1.20 (0.26 and 0.36
    // against 0.84): the larger is 0.26 / 0.84
    Alternation a = alternation(zigzag_volts(), zigzag_freqs());
    EXPECT_NEAR(a.pct, 0.26 / 0.84 * 100, 1e-6);
    EXPECT_NEAR(a.at_v, 0.475, 1e-9);
}

TEST(Alternation, KnownSizeIsTheSmallerTurnOverTheMiddleSlope) {
    // slopes 1.0, 1.1, 1.0: turns of 0.1 both ways against 1.1
    Vec v{0.2, 0.25, 0.3, 0.35}, f{3.0, 3.05, 3.105, 3.155};
    EXPECT_NEAR(alternation(v, f).pct, 0.1 / 1.1 * 100, 1e-6);
    // slopes 1.0, 1.2, 1.1: turns 0.2 and 0.1, the smaller counts
    Vec g{3.0, 3.05, 3.11, 3.165};
    EXPECT_NEAR(alternation(v, g).pct, 0.1 / 1.2 * 100, 1e-6);
}

TEST(Alternation, LargestInEitherOrder) {
    // a 5% zig at the low end and a 20% one at the high end, and the curve mirrored
    Vec slopes{1.0, 1.05, 1.0, 1.0, 1.0, 1.2, 1.0};
    Vec v = linspace(0.15, 0.50, 8), f{3.0}, g{3.0};
    for (double s : slopes) f.push_back(f.back() + s * 0.05);
    for (auto s = slopes.rbegin(); s != slopes.rend(); ++s) g.push_back(g.back() + *s * 0.05);
    EXPECT_NEAR(alternation(v, f).pct, 0.2 / 1.2 * 100, 1e-6);
    EXPECT_NEAR(alternation(v, g).pct, 0.2 / 1.2 * 100, 1e-6);
    EXPECT_NEAR(alternation(v, f).at_v, 0.425, 1e-9);
    EXPECT_NEAR(alternation(v, g).at_v, 0.225, 1e-9);
}

TEST(Alternation, ScalesWithTheLocalSlopeNotItsSign) {
    Vec v{0.2, 0.25, 0.3, 0.35}, f{3.0, 3.05, 3.105, 3.155}, g;
    for (double x : f) g.push_back(-2 * x);
    EXPECT_NEAR(alternation(v, g).pct, alternation(v, f).pct, 1e-9);
}

TEST(Alternation, TooShortToTurnIsZero) { EXPECT_EQ(alternation({0.2, 0.3, 0.4}, {3.0, 3.2, 3.3}).pct, 0.0); }

TEST(Alternation, RefusesGarbledCurves) {
    EXPECT_ERROR_WITH(alternation({0.2}, {3.0}), "1 points");
    EXPECT_ERROR_WITH(alternation({0.2, 0.3, 0.4, 0.5}, {3.0, 3.1, nan_value, 3.3}), "not finite");
    EXPECT_ERROR_WITH(alternation({0.2, 0.4, 0.3, 0.5}, {3.0, 3.1, 3.2, 3.3}), "must rise");
    EXPECT_ERROR_WITH(alternation({0.2, 0.3, 0.4, 0.5}, {3.0, 3.1, 3.1, 3.3}), "flat segment");
}

namespace {

// f = 3.5 + 0.05 (v - 0.7) - 20 (v - 0.7)^2 GHz: 50 MHz/V and a maximum 1.25 mV above 0.70 V
struct Supply {
    Vec vdd{0.665, 0.690, 0.695, 0.700, 0.705, 0.710, 0.735};
    Vec f() const {
        Vec out;
        for (double v : vdd) out.push_back(3.5 + 0.05 * (v - 0.7) - 20 * (v - 0.7) * (v - 0.7));
        return out;
    }
};

}  // namespace

TEST(PushingFit, SlopeOfTheNearPointsCurvatureAndDrift) {
    Supply s;
    Pushing p = pushing_fit(s.vdd, s.f(), 0.70, 0.010, 0.665, 0.735);
    EXPECT_NEAR(p.slope, 0.05, 1e-9);       // symmetric points: the parabola's slope at 0.70 V
    EXPECT_NEAR(p.curvature, -40.0, 1e-6);  // d2f/dv2
    EXPECT_NEAR(p.drift, 0.05 * 0.07, 1e-9);  // f(0.735) - f(0.665): the square terms cancel
}

TEST(PushingFit, AWideStepReadsTheHigherOrders) {
    // the review's case: f has a cubic term, so +-50 mV reads a slope that the +-10 mV fit does not
    // (5 MHz/V and 30 GHz/V^3: a line over 0, +-5, +-10 mV reads 5 + 30 * 8.5e-5 GHz/V = 7.55 MHz/V)
    Vec vdd{0.65, 0.665, 0.69, 0.695, 0.70, 0.705, 0.71, 0.735, 0.75};
    Vec f;
    for (double v : vdd) f.push_back(3.5 + 0.005 * (v - 0.7) + 30 * std::pow(v - 0.7, 3));
    EXPECT_NEAR(pushing_fit(vdd, f, 0.70, 0.010, 0.665, 0.735).slope, 0.00755, 1e-9);
    EXPECT_GT(pushing_fit(vdd, f, 0.70, 0.050, 0.665, 0.735).slope, 0.040);
    Vec one_sided{0.70, 0.705, 0.71, 0.665, 0.735};
    EXPECT_ERROR_WITH(pushing_fit(one_sided, Vec(5, 3.5), 0.70, 0.010, 0.665, 0.735), "both sides");
}

TEST(PushingFit, SignFollowsTheSupply) {
    Supply s;
    Vec f = s.f(), g;
    for (std::size_t k = 0; k < f.size(); ++k) g.push_back(7.0 - f[k]);
    Pushing p = pushing_fit(s.vdd, g, 0.70, 0.010, 0.665, 0.735);
    EXPECT_NEAR(p.slope, -0.05, 1e-9);
    EXPECT_NEAR(p.curvature, 40.0, 1e-6);
    EXPECT_NEAR(p.drift, -0.05 * 0.07, 1e-9);
}

TEST(PushingFit, SupplyAtARangeEnd) {
    // ss: the corner's supply is the range's low end, and the fit reaches 10 mV below it
    Vec vdd{0.655, 0.660, 0.665, 0.670, 0.675, 0.735};
    Vec f;
    for (double v : vdd) f.push_back(3.5 + 0.1 * (v - 0.665));
    Pushing p = pushing_fit(vdd, f, 0.665, 0.010, 0.665, 0.735);
    EXPECT_NEAR(p.slope, 0.1, 1e-9);
    EXPECT_NEAR(p.curvature, 0.0, 1e-6);
    EXPECT_NEAR(p.drift, 0.007, 1e-9);
}

TEST(PushingFit, RefusesGarbledPoints) {
    Supply s;
    Vec f = s.f();
    EXPECT_ERROR_WITH(pushing_fit({0.69, 0.71}, {3.5, 3.5}, 0.70, 0.010, 0.665, 0.735), "3 or more");
    EXPECT_ERROR_WITH(pushing_fit(s.vdd, Vec(f.begin(), f.end() - 1), 0.70, 0.010, 0.665, 0.735), "7 voltages");
    Vec bad = f;
    bad[3] = nan_value;
    EXPECT_ERROR_WITH(pushing_fit(s.vdd, bad, 0.70, 0.010, 0.665, 0.735), "not finite");
    Vec no_end(s.vdd.begin(), s.vdd.end() - 1);
    EXPECT_ERROR_WITH(pushing_fit(no_end, Vec(f.begin(), f.end() - 1), 0.70, 0.010, 0.665, 0.735), "end of the supply");
    Vec twice = s.vdd;
    twice[2] = 0.690;
    EXPECT_ERROR_WITH(pushing_fit(twice, f, 0.70, 0.010, 0.665, 0.735), "two points");
    Vec sparse{0.665, 0.69, 0.71, 0.735};
    EXPECT_ERROR_WITH(pushing_fit(sparse, Vec(4, 3.5), 0.70, 0.010, 0.665, 0.735), "three or more points");
}

TEST(WorstPushing, LargestMagnitudeWithItsSignInEitherOrder) {
    std::vector<Pushing> bands{{-0.030, 0, 0}, {0.020, 0, 0}, {-0.070, 0, 0}, {0.050, 0, 0}};
    EXPECT_DOUBLE_EQ(worst_pushing(bands), -0.070);
    std::vector<Pushing> back(bands.rbegin(), bands.rend());
    EXPECT_DOUBLE_EQ(worst_pushing(back), -0.070);
    EXPECT_DOUBLE_EQ(worst_pushing({{0.01, 0, 0}, {0.09, 0, 0}, {-0.02, 0, 0}}), 0.09);
}

TEST(WorstPushing, RefusesNoBandOrNan) {
    EXPECT_ERROR_WITH(worst_pushing({}), "no band");
    EXPECT_ERROR_WITH(worst_pushing({{0.01, 0, 0}, {nan_value, 0, 0}}), "not finite");
}
