#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <utility>

#include "common.hpp"
#include "measure.hpp"
#include "ripple.hpp"

using namespace measure;

namespace {

const double pi = std::acos(-1.0);
const double T = 1 / 3.5e9;  // N = 14 at 250 MHz
const double fm = 20e6;

// t_k = 1 ns + k T - a sin(2 pi fm k T): the edge early by a sin(...)
Vec modulated_edges(double a, int count) {
    Vec e;
    for (int k = 0; k < count; ++k) e.push_back(1e-9 + k * T - a * std::sin(2 * pi * fm * k * T));
    return e;
}

}  // namespace

// time error against an ideal clock

TEST(ClockTimeErrors, KnownSinusoidPeakToPeak) {
    // 3 ps peak, three ripple periods of 175 cycles: pp 6 ps, the peaks a quarter and three quarters in
    Vec x = clock_time_errors(modulated_edges(3e-12, 526), T, 0, 1);
    ASSERT_EQ(x.size(), 526u);
    Spread s = peak_to_peak(x);
    EXPECT_NEAR(s.pp, 6e-12, 0.002e-12);
    EXPECT_NEAR(s.high, 3e-12, 0.002e-12);
    EXPECT_NEAR(s.low, -3e-12, 0.002e-12);
    EXPECT_NEAR(static_cast<double>(s.high_at % 175), 43.75, 0.5);
    EXPECT_NEAR(static_cast<double>(s.low_at % 175), 131.25, 0.5);
}

TEST(ClockTimeErrors, EarlyEdgeIsPositive) {
    // an ideal train with its fourth edge 2 ps late and its sixth 1 ps early
    Vec e;
    for (int k = 0; k < 8; ++k) e.push_back(2e-9 + k * T);
    e[3] += 2e-12;
    e[5] -= 1e-12;
    Vec x = clock_time_errors(e, T, 0, 1);
    EXPECT_NEAR(x[0], 0, 1e-18);
    EXPECT_NEAR(x[3], -2e-12, 1e-18);
    EXPECT_NEAR(x[5], 1e-12, 1e-18);
    Spread s = peak_to_peak(x);
    EXPECT_NEAR(s.pp, 3e-12, 1e-18);
    EXPECT_EQ(s.low_at, 3u);
    EXPECT_EQ(s.high_at, 5u);
}

TEST(ClockTimeErrors, OnlyTheWindowsEdges) {
    // a 20 ps step after 5 ns stays out of a window that ends before it
    Vec e;
    for (int k = 0; k < 40; ++k) e.push_back(1e-9 + k * T + (1e-9 + k * T > 5e-9 ? 20e-12 : 0));
    EXPECT_NEAR(peak_to_peak(clock_time_errors(e, T, 1e-9, 4.9e-9)).pp, 0, 1e-18);
    EXPECT_NEAR(peak_to_peak(clock_time_errors(e, T, 1e-9, 8e-9)).pp, 20e-12, 1e-18);
    // the clock runs through the window's first edge, not the train's
    EXPECT_NEAR(clock_time_errors(e, T, 5.1e-9, 8e-9).front(), 0, 1e-18);
}

TEST(ClockTimeErrors, FromACrossedWaveform) {
    // v = sin(2 pi (t + a sin(2 pi fm t)) / T), 0.25 ps samples over one ripple period: rising crossings at
    // t + a sin(2 pi fm t) = k T, so the edges come early by a sin(...), pp 2a
    const double a = 2.5e-12;
    Vec t = linspace(0, 50e-9, 200001), v;
    for (double s : t) v.push_back(std::sin(2 * pi * (s + a * std::sin(2 * pi * fm * s)) / T));
    Vec edges = crossings(t, v, 0.0);
    Spread s = peak_to_peak(clock_time_errors(edges, T, 0, 50e-9));
    EXPECT_NEAR(s.pp, 5e-12, 0.02e-12);
    // earliest a quarter ripple period in, latest three quarters
    EXPECT_NEAR(edges.at(s.high_at), 12.5e-9, 0.3e-9);
    EXPECT_NEAR(edges.at(s.low_at), 37.5e-9, 0.3e-9);
}

TEST(ClockTimeErrors, LostOrExtraEdgeFails) {
    Vec e;
    for (int k = 0; k < 10; ++k) e.push_back(1e-9 + k * T);
    Vec lost = e;
    lost.erase(lost.begin() + 4);
    EXPECT_ERROR_WITH(clock_time_errors(lost, T, 0, 1), "lost or extra edge");
    Vec extra = e;
    extra.insert(extra.begin() + 5, e[4] + 0.3 * T);
    EXPECT_ERROR_WITH(clock_time_errors(extra, T, 0, 1), "lost or extra edge");
}

TEST(ClockTimeErrors, EmptyOrBadInputsFail) {
    Vec e{1e-9, 1e-9 + T, 1e-9 + 2 * T, 1e-9 + 3 * T};
    EXPECT_ERROR_WITH(clock_time_errors({}, T, 0, 1), "0 edges in the window");
    EXPECT_ERROR_WITH(clock_time_errors(e, T, 2e-9, 3e-9), "0 edges in the window");
    EXPECT_ERROR_WITH(clock_time_errors(e, 0, 0, 1), "period must be positive");
    EXPECT_ERROR_WITH(clock_time_errors(e, -T, 0, 1), "period must be positive");
    EXPECT_ERROR_WITH(clock_time_errors(e, T, 1, 0), "end must lie after");
}

// peak to peak

TEST(PeakToPeak, UnequalValuesInBothOrders) {
    Vec x{1e-12, -3e-12, 2e-12, 5e-12, -1e-12};
    Spread s = peak_to_peak(x);
    EXPECT_DOUBLE_EQ(s.pp, 8e-12);
    EXPECT_EQ(s.high_at, 3u);
    EXPECT_EQ(s.low_at, 1u);
    Vec r(x.rbegin(), x.rend());
    s = peak_to_peak(r);
    EXPECT_DOUBLE_EQ(s.pp, 8e-12);
    EXPECT_EQ(s.high_at, 1u);
    EXPECT_EQ(s.low_at, 3u);
    // neither extreme at an end
    EXPECT_DOUBLE_EQ(peak_to_peak({0, 4e-12, -2e-12, 1e-12}).pp, 6e-12);
}

TEST(PeakToPeak, EmptyFails) { EXPECT_ERROR_WITH(peak_to_peak({}), "no values"); }

// sine, cosine, offset and slope by least squares

namespace {

// y = 2e-3 + 5e3 (t - mid) + 3e-3 sin(w (t - t0)) - 1e-3 cos(w (t - t0)) + 0.5e-3 sin(2 w (t - t0)), one
// lead-in of 7 ns before t0, two ripple periods sampled every 0.4 ns
struct Known {
    Vec t, y;
    double t0 = 13e-9, mid = 0;
};
Known known_ripple(double in_phase, double quadrature, double second = 0.5e-3) {
    Known k;
    double w = 2 * pi * fm;
    for (int i = 0; i <= 250; ++i) k.t.push_back(6e-9 + 0.4e-9 * i);
    k.mid = 0.5 * (k.t.front() + k.t.back());
    for (double t : k.t)
        k.y.push_back(2e-3 + 5e3 * (t - k.mid) + in_phase * std::sin(w * (t - k.t0)) +
                      quadrature * std::cos(w * (t - k.t0)) + second * std::sin(2 * w * (t - k.t0)));
    return k;
}

}  // namespace

TEST(HarmonicFit, KnownPhaseQuadratureOffsetAndSlope) {
    Known k = known_ripple(3e-3, -1e-3);
    HarmonicFit f = fit_harmonics(k.t, k.y, fm, k.t0, 2);
    EXPECT_NEAR(f.offset, 2e-3, 1e-9);
    EXPECT_NEAR(f.slope, 5e3, 1e-3);
    ASSERT_EQ(f.in_phase.size(), 2u);
    EXPECT_NEAR(f.in_phase[0], 3e-3, 1e-9);
    EXPECT_NEAR(f.quadrature[0], -1e-3, 1e-9);
    EXPECT_NEAR(f.in_phase[1], 0.5e-3, 1e-9);
    EXPECT_NEAR(f.quadrature[1], 0, 1e-9);
    EXPECT_NEAR(f.amplitude(1), std::sqrt(10.0) * 1e-3, 1e-9);
    EXPECT_LT(f.residual, 1e-12);
}

TEST(HarmonicFit, PhaseAndQuadratureNotSwapped) {
    // unequal in both orders: a swap of sine and cosine, or of their signs, moves every coefficient
    for (auto [a, b] : {std::pair{4e-3, 1e-3}, std::pair{1e-3, 4e-3}, std::pair{-2e-3, 3e-3}}) {
        Known k = known_ripple(a, b, 0);
        HarmonicFit f = fit_harmonics(k.t, k.y, fm, k.t0, 1);
        EXPECT_NEAR(f.in_phase[0], a, 1e-9);
        EXPECT_NEAR(f.quadrature[0], b, 1e-9);
    }
}

TEST(HarmonicFit, OriginSetsThePhase) {
    // an origin a quarter period later turns the part in phase into quadrature
    Known k = known_ripple(3e-3, 0, 0);
    HarmonicFit f = fit_harmonics(k.t, k.y, fm, k.t0 + 0.25 / fm, 1);
    EXPECT_NEAR(f.in_phase[0], 0, 1e-9);
    EXPECT_NEAR(f.quadrature[0], 3e-3, 1e-9);
}

TEST(HarmonicFit, ResidualOfAnUnfittedHarmonic) {
    // a second harmonic of 0.5e-3 left out of a one-harmonic fit leaves an rms of 0.5e-3 / sqrt 2
    Known k = known_ripple(3e-3, -1e-3);
    HarmonicFit f = fit_harmonics(k.t, k.y, fm, k.t0, 1);
    EXPECT_NEAR(f.residual, 0.5e-3 / std::sqrt(2.0), 0.02e-3);
    EXPECT_NEAR(f.in_phase[0], 3e-3, 0.02e-3);
}

TEST(HarmonicFit, OnePeriodOfDividerEdges) {
    // FB's rising edges (250 MHz) over one 50 ns ripple period and two FB periods, 14 of them, and 12 samples
    // spanning a period, 3 a coefficient, fit offset, slope, sine and cosine exactly; 11 samples fail
    const double w = 2 * pi * fm, t0 = 1e-9;
    auto samples = [&](int count, double spacing) {
        Known k;
        for (int i = 0; i < count; ++i) k.t.push_back(14.3e-9 + spacing * i + 0.11e-9 * std::sin(0.7 * i));
        for (double s : k.t)
            k.y.push_back(200e-12 + 2e-3 * (s - 40e-9) - 0.68e-12 * std::sin(w * (s - t0)) -
                          0.17e-12 * std::cos(w * (s - t0)));
        return k;
    };
    for (auto [count, spacing] : {std::pair{14, 4e-9}, std::pair{12, 4.6e-9}}) {
        Known k = samples(count, spacing);
        HarmonicFit f = fit_harmonics(k.t, k.y, fm, t0);
        EXPECT_NEAR(f.in_phase[0], -0.68e-12, 1e-17);
        EXPECT_NEAR(f.quadrature[0], -0.17e-12, 1e-17);
        EXPECT_NEAR(f.slope, 2e-3, 1e-8);
    }
    Known few = samples(11, 5.1e-9);
    EXPECT_ERROR_WITH(fit_harmonics(few.t, few.y, fm, t0), "11 samples for 4 coefficients");
}

TEST(HarmonicFit, GarbledInputsFail) {
    Known k = known_ripple(3e-3, -1e-3);
    EXPECT_THROW(fit_harmonics(k.t, Vec(k.y.begin(), k.y.end() - 1), fm, k.t0), Error);
    EXPECT_THROW(fit_harmonics(Vec(k.t.begin(), k.t.begin() + 10), Vec(k.y.begin(), k.y.begin() + 10), fm, k.t0),
                 Error);
    EXPECT_THROW(fit_harmonics(k.t, k.y, 0, k.t0), Error);
    EXPECT_THROW(fit_harmonics(k.t, k.y, fm, k.t0, 0), Error);
    EXPECT_THROW(fit_harmonics(k.t, k.y, fm / 10, k.t0), Error);  // less than one period
    Vec bad = k.y;
    bad[40] = std::nan("");
    EXPECT_THROW(fit_harmonics(k.t, bad, fm, k.t0), Error);
    EXPECT_THROW(fit_harmonics(Vec(k.t.size(), 1e-9), k.y, fm, k.t0), Error);
    EXPECT_THROW(HarmonicFit{}.amplitude(1), Error);
}

// instantaneous frequency and paired delays

namespace {

// rising edges of a clock whose frequency is f0 + a sin(w (t - t0)) + b cos(w (t - t0)) from t0 on: phi(t_k) = k
Vec fm_edges(double f0, double a, double b, double t0, double stop) {
    const double w = 2 * pi * fm;
    auto phi = [&](double t) {
        double u = t - t0;
        return f0 * u + a * (1 - std::cos(w * u)) / w + b * std::sin(w * u) / w;
    };
    auto rate = [&](double t) { return f0 + a * std::sin(w * (t - t0)) + b * std::cos(w * (t - t0)); };
    Vec e;
    double t = t0;
    for (int k = 1; t < stop; ++k) {
        t += 1 / f0;
        for (int i = 0; i < 30; ++i) t -= (phi(t) - k) / rate(t);
        e.push_back(t);
    }
    return e;
}

}  // namespace

TEST(InstantaneousFrequency, InPhaseAndQuadratureFitBack) {
    // 1 MHz in phase, then in quadrature, on 3.5 GHz over one ripple period: the fit returns each within 0.3%
    // and the other near zero (a sample placed at its period's start instead of its middle moves 1.8% across)
    const double t0 = 1e-9;
    for (int swap = 0; swap < 2; ++swap) {
        double a = swap ? 0 : 1e6, b = swap ? 1e6 : 0;
        Vec e = fm_edges(3.5e9, a, b, t0, t0 + 60e-9);
        Samples s = instantaneous_frequency(e, t0 + 5e-9, t0 + 56e-9);
        HarmonicFit fit = fit_harmonics(s.t, s.y, fm, t0);
        EXPECT_NEAR(fit.in_phase[0], a, 3e3) << "swap " << swap;
        EXPECT_NEAR(fit.quadrature[0], b, 3e3) << "swap " << swap;
        EXPECT_NEAR(fit.offset, 3.5e9, 5e3);
    }
}

TEST(InstantaneousFrequency, KnownSamples) {
    // periods 300, 280 and 320 ps: 1 / T at the middles
    Vec e{1e-9, 1.3e-9, 1.58e-9, 1.9e-9};
    Samples s = instantaneous_frequency(e, 0, 1);
    ASSERT_EQ(s.t.size(), 3u);
    EXPECT_NEAR(s.t[0], 1.15e-9, 1e-18);
    EXPECT_NEAR(s.y[0], 1 / 300e-12, 1);
    EXPECT_NEAR(s.t[1], 1.44e-9, 1e-18);
    EXPECT_NEAR(s.y[1], 1 / 280e-12, 1);
    EXPECT_NEAR(s.y[2], 1 / 320e-12, 1);
}

TEST(InstantaneousFrequency, LostExtraOrTooFewEdgesFail) {
    Vec e;
    for (int k = 0; k < 40; ++k) e.push_back(1e-9 + k * T);
    Vec lost = e;
    lost.erase(lost.begin() + 20);
    EXPECT_ERROR_WITH(instantaneous_frequency(lost, 0, 1), "lost or extra edge");
    Vec extra = e;
    extra.insert(extra.begin() + 20, e[19] + 0.3 * T);
    EXPECT_ERROR_WITH(instantaneous_frequency(extra, 0, 1), "lost or extra edge");
    EXPECT_ERROR_WITH(instantaneous_frequency(Vec{1e-9, 1.3e-9}, 0, 1), "at least 3");
    EXPECT_ERROR_WITH(instantaneous_frequency(e, 1, 0), "window");
}

TEST(PairedDelays, KnownDelaysAtTheStartingEdge) {
    // every 14th ring edge starts a divider edge 200 ps + 1 ps sin(w t) later
    const double w = 2 * pi * fm;
    Vec ring, fb;
    for (int k = 0; k < 400; ++k) ring.push_back(1e-9 + k * T);
    for (int k = 3; k < 400; k += 14) fb.push_back(ring[k] + 200e-12 + 1e-12 * std::sin(w * ring[k]));
    Samples s = paired_delays(ring, fb, 14, 0, 1);
    ASSERT_EQ(s.t.size(), fb.size());
    for (std::size_t k = 0; k < s.t.size(); ++k) {
        EXPECT_NEAR(s.t[k], ring[3 + 14 * k], 1e-18);
        EXPECT_NEAR(s.y[k], 200e-12 + 1e-12 * std::sin(w * s.t[k]), 1e-18);
    }
    // one a ring edge: the converter
    Vec out;
    for (double r : ring) out.push_back(r + 40e-12);
    Samples c = paired_delays(ring, out, 1, 5e-9, 20e-9);
    EXPECT_NEAR(c.y.front(), 40e-12, 1e-18);
    EXPECT_GE(c.t.front(), 5e-9 - 40e-12);
}

TEST(PairedDelays, LostOrExtraEdgeFails) {
    Vec ring, fb;
    for (int k = 0; k < 200; ++k) ring.push_back(1e-9 + k * T);
    for (int k = 3; k < 200; k += 14) fb.push_back(ring[k] + 200e-12);
    Vec lost_ring = ring;
    lost_ring.erase(lost_ring.begin() + 50);
    EXPECT_ERROR_WITH(paired_delays(lost_ring, fb, 14, 0, 1), "13 edges apart, not 14");
    Vec lost_fb = fb;
    lost_fb.erase(lost_fb.begin() + 4);
    EXPECT_ERROR_WITH(paired_delays(ring, lost_fb, 14, 0, 1), "28 edges apart");
    Vec extra_fb = fb;
    extra_fb.insert(extra_fb.begin() + 4, fb[3] + 10e-12);
    EXPECT_ERROR_WITH(paired_delays(ring, extra_fb, 14, 0, 1), "0 edges apart");
    EXPECT_ERROR_WITH(paired_delays(ring, Vec{0.5e-9, 2e-9, 3e-9, 4e-9}, 1, 0, 1), "no starting edge");
    EXPECT_ERROR_WITH(paired_delays(ring, fb, 14, 0, 2e-9), "at least 3");
}

// the fitted periodic part's peak to peak

namespace {

HarmonicFit coefficients(Vec a, Vec b) {
    HarmonicFit f;
    f.in_phase = std::move(a);
    f.quadrature = std::move(b);
    return f;
}

}  // namespace

TEST(PeriodicSpread, PureSineReadsTwiceItsAmplitude) {
    // 1.5 ps in phase: pp 3 ps, the peak a quarter period in; the same amplitude in quadrature or split reads the same
    PeriodicSpread s = periodic_spread(coefficients({1.5e-12}, {0}));
    EXPECT_NEAR(s.pp, 3e-12, 1e-18);
    EXPECT_NEAR(s.high, 1.5e-12, 1e-18);
    EXPECT_NEAR(s.low, -1.5e-12, 1e-18);
    EXPECT_NEAR(s.high_at, pi / 2, 1e-6);
    EXPECT_NEAR(s.low_at, 3 * pi / 2, 1e-6);
    EXPECT_NEAR(periodic_spread(coefficients({0}, {-1.5e-12})).pp, 3e-12, 1e-18);
    EXPECT_NEAR(periodic_spread(coefficients({0.9e-12}, {1.2e-12})).pp, 3e-12, 1e-18);
    // the third harmonic alone
    EXPECT_NEAR(periodic_spread(coefficients({0, 0, 0.4e-12}, {0, 0, 0})).pp, 0.8e-12, 1e-18);
    EXPECT_NEAR(periodic_spread(coefficients({0, 0}, {0, 0})).pp, 0, 1e-30);
}

TEST(PeriodicSpread, HarmonicsGiveTheTrueSwingNotTheSumOfAmplitudes) {
    // sin u + 0.5 sin 2u peaks at u = pi/3 with 3 sqrt(3)/4: pp 3 sqrt(3)/2 = 2.598, not 2 (1 + 0.5) = 3
    PeriodicSpread s = periodic_spread(coefficients({1, 0.5}, {0, 0}));
    EXPECT_NEAR(s.pp, 1.5 * std::sqrt(3.0), 1e-12);
    EXPECT_NEAR(s.high, 0.75 * std::sqrt(3.0), 1e-12);
    EXPECT_NEAR(s.high_at, pi / 3, 1e-6);
    EXPECT_NEAR(s.low_at, 5 * pi / 3, 1e-6);
    // sin u + 0.5 cos 2u: high 0.75 at pi/6 and 5 pi/6, low -1.5 at 3 pi/2: pp 2.25, the extremes unequal
    s = periodic_spread(coefficients({1, 0}, {0, 0.5}));
    EXPECT_NEAR(s.pp, 2.25, 1e-12);
    EXPECT_NEAR(s.high, 0.75, 1e-12);
    EXPECT_NEAR(s.low, -1.5, 1e-12);
    EXPECT_NEAR(s.low_at, 3 * pi / 2, 1e-6);
    // its negative swaps the extremes' sizes, not the swing
    s = periodic_spread(coefficients({-1, 0}, {0, -0.5}));
    EXPECT_NEAR(s.pp, 2.25, 1e-12);
    EXPECT_NEAR(s.high, 1.5, 1e-12);
    EXPECT_NEAR(s.low, -0.75, 1e-12);
}

TEST(PeriodicSpread, FromAFitOfARippleWithItsSecondHarmonic) {
    // 3e-3 in phase, -1e-3 in quadrature and 0.5e-3 of second harmonic, with offset and slope, fitted with three
    // harmonics: the spread of the fitted part equals the spread of that waveform, not of its offset or slope
    Known k = known_ripple(3e-3, -1e-3);
    HarmonicFit f = fit_harmonics(k.t, k.y, fm, k.t0, 3);
    double high = -1, low = 1;
    for (int i = 0; i < 100000; ++i) {
        double u = 2 * pi * i / 100000.0;
        double v = 3e-3 * std::sin(u) - 1e-3 * std::cos(u) + 0.5e-3 * std::sin(2 * u);
        high = std::max(high, v), low = std::min(low, v);
    }
    EXPECT_NEAR(periodic_spread(f).pp, high - low, 1e-9);
    EXPECT_LT(periodic_spread(f).pp, 2 * (std::sqrt(10.0) * 1e-3 + 0.5e-3) - 0.1e-3);
}

TEST(PeriodicSpread, EmptyOrGarbledFitFails) {
    EXPECT_ERROR_WITH(periodic_spread(HarmonicFit{}), "without harmonics");
    EXPECT_ERROR_WITH(periodic_spread(coefficients({1, 2}, {1})), "without harmonics");
    EXPECT_ERROR_WITH(periodic_spread(coefficients({1, std::nan("")}, {0, 0})), "not a number");
}

// whole windows of REF and the ripple

TEST(WholeWindows, HundredNanosecondsHoldRefAndRipple) {
    EXPECT_EQ(whole_windows(100e-9, {250e6, 20e6}), 2);
    EXPECT_EQ(whole_windows(200e-9, {20e6, 250e6}), 4);
    EXPECT_ERROR_WITH(whole_windows(150e-9, {250e6, 20e6}), "not a whole number");  // 37.5 REF cycles
    EXPECT_ERROR_WITH(whole_windows(50e-9, {250e6, 20e6}), "not a whole number");   // 12.5 REF cycles
    EXPECT_ERROR_WITH(whole_windows(104e-9, {250e6, 20e6}), "not a whole number");  // 26 REF, 2.08 ripple
    EXPECT_ERROR_WITH(whole_windows(10e-9, {20e6}), "not a whole number");          // under one period
    EXPECT_ERROR_WITH(whole_windows(0, {20e6}), "must be positive");
    EXPECT_ERROR_WITH(whole_windows(100e-9, {}), "no frequency");
    EXPECT_ERROR_WITH(whole_windows(100e-9, {20e6, -250e6}), "not positive");
}

// a model's figure against the transistors'

TEST(Agreement, RatioIsModelOverMeasuredInBothOrders) {
    Agreement a = agreement(5.6e-12, 7e-12, 0.2);
    EXPECT_NEAR(a.ratio, 0.8, 1e-12);
    EXPECT_TRUE(a.within);
    a = agreement(7e-12, 5.6e-12, 0.2);
    EXPECT_NEAR(a.ratio, 1.25, 1e-12);
    EXPECT_FALSE(a.within);
    a = agreement(1.443e-12, 6.67e-12, 0.2);
    EXPECT_NEAR(a.ratio, 0.21634, 1e-5);
    EXPECT_FALSE(a.within);
    EXPECT_FALSE(agreement(5.5e-12, 7e-12, 0.2).within);
    EXPECT_TRUE(agreement(8.3e-12, 7e-12, 0.2).within);
    EXPECT_FALSE(agreement(8.5e-12, 7e-12, 0.2).within);
}

TEST(Agreement, BadFiguresFail) {
    EXPECT_ERROR_WITH(agreement(1e-12, 0, 0.2), "must be positive");
    EXPECT_ERROR_WITH(agreement(1e-12, -1e-12, 0.2), "must be positive");
    EXPECT_ERROR_WITH(agreement(-1e-12, 1e-12, 0.2), "negative");
    EXPECT_ERROR_WITH(agreement(std::nan(""), 1e-12, 0.2), "not a number");
    EXPECT_ERROR_WITH(agreement(1e-12, 1e-12, -0.1), "tolerance is negative");
}
