#include <gtest/gtest.h>

#include <cmath>
#include <fstream>

#include "common.hpp"
#include "isf.hpp"

using namespace measure;

namespace {

const double pi = std::acos(-1.0);
const double f0 = 3.5e9, T = 1 / f0;
const double q = 0.5e-15;

// a known sensitivity in rad/C: s(x) = S0 (0.3 + cos 2 pi x)
const double S0 = 0.01 / q;
double known(double x) { return S0 * (0.3 + std::cos(2 * pi * x)); }

struct Synthetic {
    Vec t, v;
    std::vector<Kick> kicks;
};

// v = sin(2 pi f0 t + phi(t)): phi steps by gain * s(x) * charge at each kick's centroid; kicks every 8 periods at
// phases k / count, then `big` kicks of twice the charge at the first phases
Synthetic synthetic(int count, int big = 0, double big_gain = 1.0, double spacing = 8, double drift = 0) {
    Synthetic s;
    std::vector<std::pair<double, double>> steps;  // time, dphi
    double phi = 0;
    for (int k = 0; k < count + big; ++k) {
        double x = static_cast<double>(k % count) / count;
        double charge = k < count ? q : 2 * q;
        double gain = k < count ? 1.0 : big_gain;
        // centroid where the running phase 2 pi f0 t + phi sits at x cycles past a rising crossing
        double cycle = 6 + spacing * k;
        double target = cycle + x - phi / (2 * pi), a = 0.5 * f0 * drift / T;
        double centroid = drift > 0 ? (-f0 + std::sqrt(f0 * f0 + 4 * a * target)) / (2 * a) : target / f0;
        s.kicks.push_back({centroid - 5e-12, centroid + 5e-12, charge});
        phi += gain * known(x) * charge;
        steps.push_back({centroid, phi});
    }
    double stop = (6 + spacing * (count + big) + 2) * T;
    for (double t = 0; t <= stop; t += T / 200) {
        double p = 0;
        for (const auto& [time, value] : steps)
            if (t >= time) p = value;
        s.t.push_back(t);
        // drift: the frequency moving by `drift` of itself a period
        s.v.push_back(std::sin(2 * pi * f0 * t * (1 + 0.5 * drift * t / T) + p));
    }
    return s;
}

}  // namespace

TEST(KickAnswers, KnownShiftPhaseAndSign) {
    Synthetic s = synthetic(24, 0);
    auto answers = kick_answers(s.t, s.v, s.kicks);
    ASSERT_EQ(answers.size(), 24u);
    for (int k = 0; k < 24; ++k) {
        double x = k / 24.0;
        double d = std::abs(answers[k].phase - x);
        EXPECT_LT(std::min(d, 1 - d), 2e-4) << k;
        EXPECT_NEAR(answers[k].sensitivity, known(x), 0.003 * S0) << k;
        // an advance (positive dphi) moves the crossings early
        EXPECT_EQ(answers[k].shift < 0, known(x) > 0) << k;
        EXPECT_NEAR(answers[k].period, T, 1e-4 * T);
    }
}

TEST(KickAnswers, SlowDriftIsNotAShift) {
    // the period moving 0.01% a period (the start's settling read 0.03%): each s still within 0.5%
    Synthetic s = synthetic(24, 0, 1.0, 8, 1e-4);
    auto answers = kick_answers(s.t, s.v, s.kicks);
    for (const auto& a : answers) EXPECT_NEAR(a.sensitivity, known(a.phase), 0.005 * S0) << a.phase;
}

TEST(Isf, KnownRmsAndDc) {
    Synthetic s = synthetic(24, 4);
    Isf isf = isf_of(kick_answers(s.t, s.v, s.kicks));
    ASSERT_EQ(isf.phase.size(), 24u);
    EXPECT_NEAR(isf.dc, 0.3 * S0, 0.005 * S0);
    EXPECT_NEAR(isf.rms, S0 * std::sqrt(0.09 + 0.5), 0.01 * S0);
    EXPECT_LT(isf.linear_pct, 1.0);
    EXPECT_NEAR(1 / isf.period, f0, 1e-4 * f0);
}

TEST(Isf, LargerKicksNotLinearFail) {
    Synthetic s = synthetic(24, 4, 0.75);  // twice the charge, 1.5 times the shift
    Isf isf = isf_of(kick_answers(s.t, s.v, s.kicks));
    EXPECT_GT(isf.linear_pct, 10.0);
}

TEST(Isf, FewKicksGapsAndNoLargerKickFail) {
    Synthetic few = synthetic(6, 2);
    EXPECT_ERROR_WITH(isf_of(kick_answers(few.t, few.v, few.kicks)), "8 needed");
    Synthetic plain = synthetic(24, 0);
    EXPECT_ERROR_WITH(isf_of(kick_answers(plain.t, plain.v, plain.kicks)), "linearity");
    auto answers = kick_answers(plain.t, plain.v, plain.kicks);
    std::vector<KickAnswer> gap;
    for (const auto& a : answers)
        if (a.phase < 0.5) gap.push_back(a);
    gap.push_back(answers[1]), gap.back().charge = 2 * q;
    EXPECT_ERROR_WITH(isf_of(gap), "gap");
}

TEST(KickAnswers, CloseKicksOutsideKicksAndEmptyFail) {
    Synthetic close = synthetic(10, 0, 1.0, 4);  // 4 periods apart: no room to settle and read
    EXPECT_ERROR_WITH(kick_answers(close.t, close.v, close.kicks), "fewer than four crossings");
    Synthetic s = synthetic(10);
    std::vector<Kick> late = s.kicks;
    late.back().start = s.t.back() + 1e-9, late.back().stop = late.back().start + 1e-11;
    EXPECT_ERROR_WITH(kick_answers(s.t, s.v, late), "outside the wave");
    EXPECT_ERROR_WITH(kick_answers(s.t, s.v, {}), "no kicks");
    std::vector<Kick> zero = s.kicks;
    zero[3].charge = 0;
    EXPECT_ERROR_WITH(kick_answers(s.t, s.v, zero), "zero charge");
}

TEST(KickAnswers, LargeShiftIsNotSmall) {
    // a step of 0.8 rad is an eighth of a period: not a small kick
    Synthetic s = synthetic(10);
    Synthetic big = s;
    for (std::size_t i = 0; i < s.t.size(); ++i) {
        double phase = 2 * pi * f0 * s.t[i];
        big.v[i] = std::sin(phase + (s.t[i] > s.kicks[4].stop ? 0.8 : 0.0));
    }
    EXPECT_ERROR_WITH(kick_answers(big.t, big.v, big.kicks), "not a small kick");
}

TEST(CycleMean, KnownMeanAndWrap) {
    Vec x{0.1, 0.35, 0.6, 0.85}, y{1, 3, 1, 3};
    EXPECT_NEAR(cycle_mean(x, y), 2.0, 1e-12);
    EXPECT_NEAR(cycle_interp(0.975, x, y), 2.0, 1e-12);  // halfway from 0.85 to 1.1
    EXPECT_NEAR(cycle_interp(1.225, x, y), 2.0, 1e-12);
    EXPECT_ERROR_WITH(cycle_mean({}, {}), "empty");
}

TEST(ReadKicks, GoodMissingAndGarbled) {
    std::string good = testing::TempDir() + "/test_kicks_good.csv";
    std::ofstream(good) << "start_s,stop_s,charge_c\n1e-9,1.01e-9,5e-16\n";
    auto kicks = read_kicks(good);
    ASSERT_EQ(kicks.size(), 1u);
    EXPECT_DOUBLE_EQ(kicks[0].charge, 5e-16);
    EXPECT_THROW(read_kicks(case_file("no_such_kicks.csv")), Error);
    std::string bad = testing::TempDir() + "/test_kicks_bad.csv";
    std::ofstream(bad) << "start_s,stop_s,charge_c\n1e-9,x,5e-16\n";
    EXPECT_THROW(read_kicks(bad), Error);
    std::string columns = testing::TempDir() + "/test_kicks_columns.csv";
    std::ofstream(columns) << "start_s,charge_c\n1e-9,5e-16\n";
    EXPECT_ERROR_WITH(read_kicks(columns), "stop_s");
}

namespace {

// a .noise table at the decades: a stage load (thermal), a stage pair (its part beside it, white + flicker) and two
// devices of the rest, one of them behind a first-order filter at 20 kHz
Table noise_table(double bias_scale = 1.0) {
    Table t{"memory", {"frequency", "onoise_spectrum", "onoise_r.xst.r1", "onoise_r.xst.r1_thermal",
                       "onoise_n.xst.nin2", "onoise_n.xst.nin2_1overf", "onoise_n.xbias.nd", "onoise_riref"},
            {}};
    Vec f{1e4, 1e5, 1e6, 1e7, 1e8}, r1(5, 5e-12), pair, bias, iref(5, 1e-12), total;
    for (double x : f) {
        pair.push_back(std::sqrt(1e-24 + 1e-19 / x));
        bias.push_back(std::sqrt(9e-22 / (1 + std::pow(x / 2e4, 2))));
    }
    for (int k = 0; k < 5; ++k)
        total.push_back(std::sqrt(r1[k] * r1[k] + pair[k] * pair[k] + bias[k] * bias[k] / bias_scale / bias_scale +
                                  iref[k] * iref[k]));
    t.columns = {f, total, r1, r1, pair, Vec(5, 0.0), bias, iref};
    return t;
}

}  // namespace

TEST(NoiseGroups, StageAgainstTheRest) {
    NoiseGroups g = noise_groups(noise_table(), "xst");
    ASSERT_EQ(g.frequency.size(), 5u);
    EXPECT_NEAR(g.stage[4], 25e-24 + 1e-24 + 1e-27, 1e-30);
    EXPECT_NEAR(g.others[4], 9e-22 / (1 + 25e6) + 1e-24, 1e-30);
    EXPECT_NEAR(g.stage[1], 25e-24 + 1e-24 + 1e-24, 1e-30);
    EXPECT_NEAR(g.others[0], 9e-22 / 1.25 + 1e-24, 1e-30);
    EXPECT_ERROR_WITH(noise_groups(noise_table(), "xnone"), "no device of instance");
    // a total the devices do not add to: a device missing from the table
    EXPECT_ERROR_WITH(noise_groups(noise_table(2.0), "xst"), "does not add");
    Table bare = noise_table();
    bare.names[1] = "inoise_spectrum";
    EXPECT_ERROR_WITH(noise_groups(bare, "xst"), "onoise_spectrum");
    // a negative density is garbled, though its square would pass
    Table negative = noise_table();
    negative.columns[4][2] = -negative.columns[4][2];
    EXPECT_ERROR_WITH(noise_groups(negative, "xst"), "negative");
}

TEST(DecadeDensity, EachDecadeReadAndBadTablesFail) {
    // a sweep of two points a decade: each decade's own value, the points between left out
    Vec f, s;
    for (int k = 0; k <= 8; ++k) {
        f.push_back(1e4 * std::pow(10.0, k / 2.0));
        s.push_back(1e-20 / (1 + std::pow(f.back() / 2e4, 2)));
    }
    DecadeDensity d = decade_density(f, s, "filtered");
    for (int k = 0; k < 5; ++k) EXPECT_DOUBLE_EQ(d[k], s[2 * k]) << "decade " << k;
    // the five decades of the noise deck's sweep, and the table of its groups
    NoiseGroups g = noise_groups(noise_table(), "xst");
    DecadeDensity stage = decade_density(g.frequency, g.stage, "stage");
    EXPECT_DOUBLE_EQ(stage[2], g.stage[2]);
    EXPECT_NEAR(stage[0], 26e-24 + 1e-23, 1e-30);

    Vec missing = f, missing_s = s;  // no 1 MHz
    missing.erase(missing.begin() + 4), missing_s.erase(missing_s.begin() + 4);
    EXPECT_ERROR_WITH(decade_density(missing, missing_s, "filtered"), "no point at the decade 1000000");
    Vec repeated = f;
    repeated[5] = repeated[4];
    EXPECT_ERROR_WITH(decade_density(repeated, s, "filtered"), "repeated or out of order");
    Vec swapped = f;
    std::swap(swapped[3], swapped[4]);
    EXPECT_ERROR_WITH(decade_density(swapped, s, "filtered"), "repeated or out of order");
    for (double bad : {std::nan(""), HUGE_VAL}) {
        Vec garbled = s;
        garbled[6] = bad;
        EXPECT_ERROR_WITH(decade_density(f, garbled, "filtered"), "not finite");
    }
    for (double bad : {-1e-22, 0.0}) {
        Vec wrong = s;
        wrong[6] = bad;
        EXPECT_ERROR_WITH(decade_density(f, wrong, "filtered"), "not positive");
    }
    EXPECT_ERROR_WITH(decade_density(f, Vec(3, 1e-22), "filtered"), "differ in length");
    // a frequency off its decade by more than 1e-6 is not that decade
    Vec off = f;
    off[8] = 1.00001e8;
    EXPECT_ERROR_WITH(decade_density(off, s, "filtered"), "no point at the decade 100000000");
}
