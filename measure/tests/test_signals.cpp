#include <gtest/gtest.h>

#include <cmath>

#include "common.hpp"
#include "measure.hpp"

using namespace measure;

namespace {

const double fref = 250e6;
const double pi = std::acos(-1.0);

Vec sine(const Vec& t, double f) {
    Vec v;
    for (double s : t) v.push_back(std::sin(2 * pi * f * s));
    return v;
}

}  // namespace

// crossings

TEST(Crossings, SineZerosRisingAndFalling) {
    Vec t = linspace(0, 10e-9, 100001);
    Vec v = sine(t, 1e9);
    Vec rising = crossings(t, v, 0.0), falling = crossings(t, v, 0.0, Edge::falling);
    ASSERT_GE(rising.size(), 3u);
    ASSERT_GE(falling.size(), 3u);
    for (int k = 0; k < 3; ++k) {
        EXPECT_NEAR(rising[k], (k + 1) * 1e-9, 1e-14);
        EXPECT_NEAR(falling[k], (k + 0.5) * 1e-9, 1e-14);
    }
}

TEST(Crossings, InterpolatedBetweenSamples) {
    // 0 -> 1 V over 1 ns: 0.25 V at 0.25 ns, not at a sample
    Vec t{0, 1e-9, 2e-9}, v{0, 1, 0};
    EXPECT_NEAR(crossings(t, v, 0.25).at(0), 0.25e-9, 1e-21);
    EXPECT_NEAR(crossings(t, v, 0.25, Edge::falling).at(0), 1.75e-9, 1e-21);
}

TEST(Crossings, UnequalOrShortArraysFail) {
    EXPECT_ERROR_WITH(crossings({0, 1}, {0}, 0.5), "equal arrays");
    EXPECT_ERROR_WITH(crossings({0}, {0}, 0.5), "two or more");
}

// period and frequency

TEST(Period, OfA3p5GHzEdgeTrain) {
    Vec edges;
    for (int k = 0; k < 40; ++k) edges.push_back(1e-9 + k / 3.5e9);
    EXPECT_NEAR(period(edges, 5, 30), 1 / 3.5e9, 1e-21);
    EXPECT_NEAR(frequency(edges, 0, 39), 3.5e9, 1.0);
}

TEST(Period, TooFewEdgesFail) {
    EXPECT_ERROR_WITH(period({0, 1, 2}, 1, 2), "4 needed");
    EXPECT_ERROR_WITH(period({0, 1, 2}, 0, 0), "zero cycles");
}

// phase error

TEST(PhaseErrors, SignIsFbMinusRef) {
    Vec t = linspace(0, 40e-9, 400001);
    Vec ref = crossings(t, square(t, fref), 0.35);
    Vec lag = crossings(t, square(t, fref, 50e-12), 0.35);
    Vec lead = crossings(t, square(t, fref, -50e-12), 0.35);
    ref.erase(ref.begin());
    ASSERT_FALSE(ref.empty());
    for (double e : phase_errors(ref, lag)) EXPECT_NEAR(e, 50e-12, 0.2e-12);
    for (double e : phase_errors(ref, lead)) EXPECT_NEAR(e, -50e-12, 0.2e-12);
}

TEST(PhaseErrors, NearestEdgeEitherSide) {
    // FB edges 0.9 and 2.05 ns: for 1 ns the earlier, for 2 ns the later
    Vec e = phase_errors({1e-9, 2e-9}, {0.9e-9, 2.05e-9});
    EXPECT_NEAR(e[0], -0.1e-9, 1e-21);
    EXPECT_NEAR(e[1], 0.05e-9, 1e-21);
}

TEST(PhaseErrors, NoEdgesFail) {
    EXPECT_ERROR_WITH(phase_errors({}, {1.0}), "no REF or no FB");
    EXPECT_ERROR_WITH(phase_errors({1.0}, {}), "no REF or no FB");
}

TEST(LockPe, LargestInEitherOrder) {
    Vec ref;
    for (int k = 0; k < 30; ++k) ref.push_back(k * 4e-9);
    Vec first = ref, second = ref;
    first[25] += 10e-12;
    first[27] -= 30e-12;
    second[25] -= 30e-12;
    second[27] += 10e-12;
    EXPECT_NEAR(lock_pe(ref, first, 20), 30e-12, 1e-18);
    EXPECT_NEAR(lock_pe(ref, second, 20), 30e-12, 1e-18);
    Vec early = ref;
    early[2] += 500e-12;
    EXPECT_NEAR(lock_pe(ref, early, 20), 0.0, 1e-18);
}

TEST(LockPe, TooFewEdgesFail) { EXPECT_ERROR_WITH(lock_pe({0, 4e-9}, {0}, 3), "only 2 REF edges, 3 needed"); }

TEST(Settle, LastCycleOutsideTheLimit) {
    Vec errors{200e-12, 120e-12, -30e-12, 15e-12, -21e-12, 5e-12, 1e-12};
    EXPECT_EQ(settle_cycles(errors, 20e-12), 5);
    Vec reversed(errors.rbegin(), errors.rend());
    EXPECT_EQ(settle_cycles(reversed, 20e-12), 7);
    EXPECT_EQ(settle_cycles({1e-12, -2e-12}, 20e-12), 0);
    EXPECT_ERROR_WITH(settle_cycles(errors, 0), "positive");
}

// cycle count

TEST(CountError, OneExtraCycleEitherWay) {
    Vec ref;
    for (int k = 0; k < 12; ++k) ref.push_back(k * 4e-9 + 1e-9);
    Vec osc, fast;
    for (double s = 0; s < 60e-9; s += 1 / 3.5e9) osc.push_back(s);
    for (double s = 0; s < 60e-9; s += 1 / 3.75e9) fast.push_back(s);
    EXPECT_EQ(count_error(ref, osc, 14), 0);
    EXPECT_EQ(count_error(ref, osc, 7), 7);
    EXPECT_EQ(count_error(ref, fast, 14), 1);
    EXPECT_EQ(count_error(ref, fast, 16), 1);
}

TEST(CycleCounts, FractionalCount) {
    // 3.5 GHz over one 4 ns cycle is 14 cycles; over 1 ns, 3.5
    Vec osc;
    for (int k = 0; k < 40; ++k) osc.push_back(k / 3.5e9);
    Vec n = cycle_counts({1e-9, 2e-9, 6e-9}, osc);
    EXPECT_NEAR(n[0], 3.5, 1e-9);
    EXPECT_NEAR(n[1], 14.0, 1e-9);
}

TEST(CycleCounts, OscillatorNotSpanningFails) {
    EXPECT_ERROR_WITH(cycle_counts({1e-9, 5e-9}, {0, 1e-9, 2e-9}), "do not span");
    EXPECT_ERROR_WITH(cycle_counts({1e-9}, {0, 2e-9}), "fewer than two REF edges");
}

// pump sign

TEST(SignErrors, OpposedCyclesOnly) {
    Vec errors{5e-12, -5e-12, 5e-12, 0.5e-12, -8e-12};
    Vec charges{1e-15, -1e-15, -1e-15, -1e-15, 2e-15};
    EXPECT_EQ(sign_errors(errors, charges, 1e-12), 2);
    Vec e2(errors.rbegin(), errors.rend()), c2(charges.rbegin(), charges.rend());
    EXPECT_EQ(sign_errors(e2, c2, 1e-12), 2);
    Vec negated;
    for (double q : charges) negated.push_back(-q);
    EXPECT_EQ(sign_errors(errors, negated, 1e-12), 2);
}

TEST(SignErrors, UnequalOrEmptyFail) {
    EXPECT_ERROR_WITH(sign_errors({1e-12}, {1e-15, 2e-15}, 1e-12), "equal");
    EXPECT_ERROR_WITH(sign_errors({}, {}, 1e-12), "non-empty");
}

TEST(NetCharge, FromFilterVoltages) {
    Vec t = linspace(0, 8e-9, 801), vctrl, node;
    for (double s : t) {
        vctrl.push_back(0.35 + (s > 2e-9 ? 0.01 : 0.0));
        node.push_back(0.35 + (s > 6e-9 ? 0.001 : 0.0));
    }
    Vec q = net_charge(t, vctrl, node, 1e-12, 10e-12, {{0, 4e-9}, {4e-9, 8e-9}});
    EXPECT_NEAR(q[0], 1e-14, 1e-20);
    EXPECT_NEAR(q[1], 1e-14, 1e-20);
    // capacitors swapped: 10 pF on vctrl, 1 pF on the node
    Vec swapped = net_charge(t, vctrl, node, 10e-12, 1e-12, {{0, 4e-9}, {4e-9, 8e-9}});
    EXPECT_NEAR(swapped[0], 1e-13, 1e-19);
    EXPECT_NEAR(swapped[1], 1e-15, 1e-21);
}

TEST(NetCharge, WindowOutsideFails) {
    Vec t = linspace(0, 8e-9, 9), v(9, 0.35);
    EXPECT_ERROR_WITH(net_charge(t, v, v, 1e-12, 1e-12, {{-1e-9, 2e-9}}), "outside");
}

TEST(NetCharge, CentredWindows) {
    auto w = centred_windows({4e-9, 8e-9}, 4e-9);
    EXPECT_DOUBLE_EQ(w[0].start, 2e-9);
    EXPECT_DOUBLE_EQ(w[1].stop, 10e-9);
}

// spectrum, spur and power

TEST(Spectrum, HannAndOneBin) {
    Vec w = hann(5);
    EXPECT_NEAR(w[0], 0, 1e-15);
    EXPECT_NEAR(w[1], 0.5, 1e-15);
    EXPECT_NEAR(w[2], 1, 1e-15);
    EXPECT_NEAR(w[4], 0, 1e-15);
    // a cosine of amplitude 2 at bin 3 of 64 points: |X_3| = 64, |X_4| = 0
    Vec x;
    for (int i = 0; i < 64; ++i) x.push_back(2 * std::cos(2 * pi * 3 * i / 64.0));
    EXPECT_NEAR(dft_magnitude(x, 3), 64, 1e-9);
    EXPECT_NEAR(dft_magnitude(x, 4), 0, 1e-9);
    EXPECT_ERROR_WITH(dft_magnitude(x, 40), "outside");
}

TEST(Spur, KnownPhaseModulation) {
    // phase modulation at fref with index beta gives sidebands of beta/2: -40 dBc at beta 0.02
    const double beta = 0.02;
    const int ratio = 14, cycles = 20;
    const double step = 1 / (ratio * fref * 200);
    const std::size_t n = static_cast<std::size_t>(std::llround(cycles / fref / step)) + 1;
    Vec t, v1, v2;
    for (std::size_t i = 0; i < n; ++i) {
        double s = i * step;
        t.push_back(s);
        v1.push_back(std::sin(2 * pi * ratio * fref * s + beta * std::sin(2 * pi * fref * s)));
        v2.push_back(std::sin(2 * pi * ratio * fref * s + 2 * beta * std::sin(2 * pi * fref * s)));
    }
    EXPECT_NEAR(spur_dbc(t, v1, 0.0, fref, ratio, cycles), -40.0, 0.3);
    EXPECT_NEAR(spur_dbc(t, v2, 0.0, fref, ratio, cycles), -34.0, 0.3);
}

TEST(Spur, LargerSidebandInEitherOrder) {
    // tones at (N-1), (N+1) and (N+2) fref beside the carrier; only N +- 1 count
    const int ratio = 14, cycles = 20;
    auto spur = [&](double lower, double upper, double far) {
        Vec t, v;
        for (int i = 0; i <= cycles * ratio * 100; ++i) {
            double s = i / (ratio * fref * 100);
            t.push_back(s);
            v.push_back(std::sin(2 * pi * ratio * fref * s) + lower * std::sin(2 * pi * (ratio - 1) * fref * s) +
                        upper * std::sin(2 * pi * (ratio + 1) * fref * s) + far * std::sin(2 * pi * (ratio + 2) * fref * s));
        }
        return spur_dbc(t, v, 0.0, fref, ratio, cycles);
    };
    EXPECT_NEAR(spur(0.01, 0.001, 0), -40.0, 0.1);
    EXPECT_NEAR(spur(0.001, 0.01, 0), -40.0, 0.1);
    EXPECT_NEAR(spur(0.001, 0.001, 0.1), -60.0, 0.1);
}

TEST(Spur, WindowOutsideFails) {
    Vec t = linspace(0, 10e-9, 1001), v;
    for (double s : t) v.push_back(std::sin(s));
    EXPECT_ERROR_WITH(spur_dbc(t, v, 0.0, fref, 14, 20), "outside");
}

// the phase of a 3.5 GHz carrier, in cycles, sampled at uneven steps of 3 to 17 ps, with a tone of `amplitude`
// cycles at fm and phase theta, another at 2 fm and a slow drift
Vec modulated_phase(const Vec& t, double amplitude, double theta, double second = 0, double drift = 0) {
    Vec phase;
    for (double s : t)
        phase.push_back(3.5e9 * s + amplitude * std::sin(2 * pi * fref * s + theta) +
                        second * std::cos(4 * pi * fref * s) + drift * s * s * 1e12);
    return phase;
}

Vec uneven_times(double stop) {
    Vec t{0};
    for (int k = 0; t.back() < stop; ++k) t.push_back(t.back() + (3 + (k * 7) % 15) * 1e-12);
    return t;
}

TEST(PhaseSpur, KnownToneGivesPiTimesItsAmplitude) {
    // a tone of a cycles is beta = 2 pi a radians, sidebands of beta / 2: 20 log10(pi a)
    Vec t = uneven_times(90e-9);
    for (double a : {1e-4, 2e-4, 1e-6})
        for (double theta : {0.0, 1.0, -2.5})
            EXPECT_NEAR(phase_spur_dbc(t, modulated_phase(t, a, theta), fref, 4e-9, 84e-9), 20 * std::log10(pi * a), 0.01)
                << a << " " << theta;
    // 1e-4 cycles: -70.06 dBc; twice the tone reads 6.02 dB more
    EXPECT_NEAR(phase_spur_dbc(t, modulated_phase(t, 1e-4, 0), fref, 4e-9, 84e-9), -70.06, 0.01);
    EXPECT_NEAR(phase_spur_dbc(t, modulated_phase(t, 2e-4, 0), fref, 4e-9, 84e-9), -64.04, 0.01);
}

TEST(PhaseSpur, SecondHarmonicAndDriftStayOut) {
    // the line is fitted with the tone; a tone at 2 fm ten times larger and a slow quadratic drift move it little
    Vec t = uneven_times(170e-9);
    double alone = phase_spur_dbc(t, modulated_phase(t, 1e-5, 0.4), fref, 4e-9, 164e-9);
    EXPECT_NEAR(phase_spur_dbc(t, modulated_phase(t, 1e-5, 0.4, 1e-4), fref, 4e-9, 164e-9), alone, 0.3);
    EXPECT_NEAR(phase_spur_dbc(t, modulated_phase(t, 1e-5, 0.4, 0, 1e-9), fref, 4e-9, 164e-9), alone, 0.3);
    // a carrier without a tone reads far below
    EXPECT_LT(phase_spur_dbc(t, modulated_phase(t, 0, 0), fref, 4e-9, 164e-9), -200);
}

TEST(PhaseSpur, BadWindowOrInputFails) {
    Vec t = uneven_times(90e-9), phase = modulated_phase(t, 1e-4, 0);
    EXPECT_ERROR_WITH(phase_spur_dbc(t, phase, fref, 4e-9, 82e-9), "whole number");
    EXPECT_ERROR_WITH(phase_spur_dbc(t, phase, fref, 4e-9, 8e-9), "whole number");
    EXPECT_ERROR_WITH(phase_spur_dbc(t, phase, fref, 4e-9, 124e-9), "outside");
    EXPECT_ERROR_WITH(phase_spur_dbc(t, phase, 0, 4e-9, 84e-9), "positive");
    Vec shorter(phase.begin(), phase.end() - 1);
    EXPECT_ANY_THROW(phase_spur_dbc(t, shorter, fref, 4e-9, 84e-9));
    EXPECT_ANY_THROW(phase_spur_dbc(Vec{}, Vec{}, fref, 4e-9, 84e-9));
    phase[2000] = std::nan("");  // inside the window
    EXPECT_ANY_THROW(phase_spur_dbc(t, phase, fref, 4e-9, 84e-9));
}

TEST(Power, KnownCurrent) {
    Vec t = linspace(0, 100e-9, 1001), i;
    for (double s : t) i.push_back(-1e-3 * (1 + 0.5 * std::sin(2 * pi * fref * s)));
    EXPECT_NEAR(mean_power(t, i, 0.7, 0, 80e-9), 0.7e-3, 0.7e-6);
}

TEST(Power, WindowOutsideFails) {
    Vec t = linspace(0, 10e-9, 11), i(11, -1e-3);
    EXPECT_ERROR_WITH(mean_power(t, i, 0.7, 5e-9, 11e-9), "outside");
    EXPECT_ERROR_WITH(mean_power(t, i, 0.7, 5e-9, 5e-9), "outside");
}

TEST(MeanValue, RampBetweenSamples) {
    // v = t on [0, 10]: mean over [2.5, 7.5] is 5, over [0, 2.5] is 1.25
    Vec t = linspace(0, 10, 3), v = t;
    EXPECT_NEAR(mean_value(t, v, 2.5, 7.5), 5.0, 1e-12);
    EXPECT_NEAR(mean_value(t, v, 0, 2.5), 1.25, 1e-12);
}

TEST(Interp, HeldOutsideAndLinearInside) {
    EXPECT_DOUBLE_EQ(interp(-1, {0, 1}, {2, 4}), 2);
    EXPECT_DOUBLE_EQ(interp(0.25, {0, 1}, {2, 4}), 2.5);
    EXPECT_DOUBLE_EQ(interp(3, {0, 1}, {2, 4}), 4);
    EXPECT_ERROR_WITH(interp(0, {}, {}), "empty");
}
