#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "bands.hpp"
#include "common.hpp"
#include "io.hpp"

using namespace measure;

namespace {

const double nan_value = std::numeric_limits<double>::quiet_NaN();

Vec grid(double start, double stop, double step) {
    Vec v;
    for (int k = 0; start + k * step < stop; ++k) v.push_back(start + k * step);
    return v;
}

Vec curve_from_slopes(const Vec& slopes, double start = 3.0, double step = 0.025) {
    Vec f{start};
    double sum = 0;
    for (double s : slopes) f.push_back(start + (sum += s * step));
    return f;
}

Vec reversed(const Vec& v) { return Vec(v.rbegin(), v.rend()); }

// stands in for the simulator: f = f_mid(band) + kvco * (0.35 - (vdd - vctrl)), so f follows vdd - vctrl
struct TableBench {
    Vec f_mid;
    double kvco;
    std::size_t points = 0;
    std::vector<Measured> known;

    double frequency(int band, double vctrl, double vdd) const { return f_mid[band] + kvco * (0.35 - (vdd - vctrl)); }
    Vec table(double vdd) const {
        Vec t;
        for (std::size_t b = 0; b < f_mid.size(); ++b) t.push_back(frequency(static_cast<int>(b), vdd / 2, vdd));
        return t;
    }
    DriftPlan run(const Vec& table_mid, double vdd) {
        for (int batch = 0; batch < 100; ++batch) {
            DriftPlan plan = drift_plan(table_mid, vdd, known);
            if (plan.done()) return plan;
            for (const Point& p : plan.next) known.push_back({p.band, p.vctrl, p.vdd, frequency(p.band, p.vctrl, p.vdd)});
            points += plan.next.size();
        }
        throw Error("drift plan did not end");
    }
};

Vec evenly_stepped(int bands = 32) {
    Vec f;
    for (int b = 0; b < bands; ++b) f.push_back(5.0 - 0.1 * b);
    return f;
}

int pick(const DriftPlan& plan, double search_vdd, double target) {
    for (const Pick& p : plan.picks)
        if (p.search_vdd == search_vdd && p.target == target) return p.band;
    return -1;
}

}  // namespace

// search

TEST(Search, SlowestBandAtOrAboveTarget) {
    Vec at_mid{4.4, 4.1, 3.8, 3.6, 3.4, 3.2};
    EXPECT_EQ(search_band(at_mid, 3.5), 3u);
    EXPECT_EQ(search_band(at_mid, 3.6), 3u);
    EXPECT_EQ(search_band(at_mid, 3.61), 2u);
    EXPECT_EQ(search_band(at_mid, 3.0), 5u);
}

TEST(Search, ReadsFrequencyNotBandOrder) {
    EXPECT_EQ(search_band({3.4, 3.6, 3.8, 4.1}, 3.5), 1u);
    EXPECT_EQ(search_band({3.6, 3.4, 4.1, 3.8}, 3.5), 0u);
}

TEST(Search, LockBandsAtEitherShareOfTheTarget) {
    // 3.45 GHz is 98.6% of 3.5 less 0.03%: the search may end on it or on the 3.55 GHz band, in either order
    EXPECT_EQ(lock_bands({3.55, 3.45, 3.35}, 3.5), (std::set<std::size_t>{0, 1}));
    EXPECT_EQ(lock_bands({3.35, 3.45, 3.55}, 3.5), (std::set<std::size_t>{1, 2}));
    // 3.452 GHz lies above both shares: one band
    EXPECT_EQ(lock_bands({3.55, 3.452, 3.35}, 3.5), (std::set<std::size_t>{1}));
    // below both: the faster band alone
    EXPECT_EQ(lock_bands({3.55, 3.42, 3.35}, 3.5), (std::set<std::size_t>{0}));
    EXPECT_ERROR_WITH(lock_bands({3.55, 3.45}, -3.5), "not a positive");
    EXPECT_ERROR_WITH(lock_bands({}, 3.5), "empty");
}

TEST(Search, BeyondTheBankEndsOnTheFastestBand) { EXPECT_EQ(search_band({3.0, 3.3, 2.8}, 5.0), 1u); }

TEST(Search, RefusesEmptyTable) { EXPECT_ERROR_WITH(search_band({}, 3.5), "empty"); }

TEST(Search, RefusesNan) { EXPECT_ERROR_WITH(search_band({3.0, nan_value, 3.4}, 3.5), "not finite"); }

TEST(Search, RefusesMissingValue) {
    EXPECT_ERROR_WITH(read_table(case_file("vco_mid_empty_field.csv"), {"band", "f_ghz"}), "empty field");
}

TEST(Search, RefusesNegative) { EXPECT_ERROR_WITH(search_band({3.0, -1.0}, 3.5), "not positive"); }

TEST(Search, RefusesText) {
    EXPECT_ERROR_WITH(read_table(case_file("vco_mid_text.csv"), {"band", "f_ghz"}), "not a number: 'abc'");
}

TEST(Search, RefusesBadTarget) {
    EXPECT_ERROR_WITH(search_band({3.0, 3.5}, nan_value), "target");
    EXPECT_ERROR_WITH(search_band({3.0, 3.5}, -3.5), "target");
}

// overlap

TEST(Overlap, KnownTable) {
    Table t = read_table(case_file("vco_bands.csv"), {"low", "mid", "high"});
    // bands 1 and 0: (4.2 - 4.0) / 0.6 = 33.3%; bands 2 and 1: (3.7 - 3.6) / 0.6 = 16.7%
    EXPECT_NEAR(overlap_min(t["low"], t["high"], t["mid"]), 100.0 / 6, 1e-9);
}

TEST(Overlap, WorstPairInEitherOrder) {
    Table t = read_table(case_file("vco_bands.csv"), {"low", "mid", "high"});
    EXPECT_NEAR(overlap_min(reversed(t["low"]), reversed(t["high"]), reversed(t["mid"])), 100.0 / 6, 1e-9);
    // here the faster pair is the worse one: (4.2 - 4.1) / 0.7
    EXPECT_NEAR(overlap_min({4.1, 3.4, 3.0}, {4.8, 4.2, 3.9}, {4.4, 3.8, 3.3}), 100.0 / 7, 1e-9);
}

TEST(Overlap, GapIsNegative) { EXPECT_NEAR(overlap_min({4.0, 3.4}, {4.6, 3.8}, {4.3, 3.6}), -0.2 / 0.4 * 100, 1e-9); }

TEST(Overlap, HoldsForFallingCurves) {
    EXPECT_NEAR(overlap_min({4.8, 4.2}, {4.0, 3.4}, {4.4, 3.8}), 0.2 / 0.8 * 100, 1e-9);
}

TEST(Overlap, RefusesUnequalLengths) {
    EXPECT_ERROR_WITH(overlap_min({4.0, 3.4}, {4.8, 4.2}, {4.4}), "differ in length");
}

TEST(Overlap, RefusesNan) { EXPECT_ERROR_WITH(overlap_min({4.0, nan_value}, {4.8, 4.2}, {4.4, 3.8}), "not finite"); }

TEST(Overlap, RefusesEmpty) { EXPECT_ERROR_WITH(overlap_min({}, {}, {}), "empty"); }

TEST(Overlap, RefusesOneBand) { EXPECT_ERROR_WITH(overlap_min({4.0}, {4.8}, {4.4}), "fewer than two"); }

TEST(Overlap, RefusesABandThatDoesNotTune) {
    EXPECT_ERROR_WITH(overlap_min({4.0, 3.8}, {4.8, 3.8}, {4.4, 3.8}), "does not tune");
}

// steps

TEST(Steps, ToTheNeighboursInFrequencyOrder) {
    Steps s = neighbour_steps({4.4, 4.1, 3.9, 3.4}, 2);
    EXPECT_NEAR(s.up, 0.2, 1e-12);
    EXPECT_NEAR(s.down, 0.5, 1e-12);
    s = neighbour_steps({3.4, 3.9, 4.1, 4.4}, 1);
    EXPECT_NEAR(s.up, 0.2, 1e-12);
    EXPECT_NEAR(s.down, 0.5, 1e-12);
}

TEST(Steps, EndBandsBorrowTheirOneStep) {
    Steps s = neighbour_steps({4.4, 4.1, 3.9}, 0);
    EXPECT_NEAR(s.up, 0.3, 1e-12);
    EXPECT_NEAR(s.down, 0.3, 1e-12);
    s = neighbour_steps({4.4, 4.1, 3.9}, 2);
    EXPECT_NEAR(s.up, 0.2, 1e-12);
    EXPECT_NEAR(s.down, 0.2, 1e-12);
}

TEST(Steps, TwoBandsAtOneFrequencyFail) {
    EXPECT_ERROR_WITH(neighbour_steps({4.0, 4.0, 3.5}, 0), "share one frequency");
    EXPECT_ERROR_WITH(neighbour_steps({4.0, 3.5}, 2), "not in the table");
}

// kvco, spread, reach, pushing

TEST(Kvco, StraightLineHasItsSlopeAndNoSpread) {
    Vec volts = grid(0.20, 0.5001, 0.025), freqs;
    for (double v : volts) freqs.push_back(3.0 + 1.2 * (v - 0.2));
    Kvco k = kvco_figures(volts, freqs, 0.35, 0.1, 0.1);
    EXPECT_NEAR(k.at_mid, 1.2, 1e-9);
    EXPECT_NEAR(k.spread_pct, 0.0, 1e-9);
}

TEST(Kvco, ParabolaSpreadIsItsSlopeChangeOverOneStep) {
    Vec volts = grid(0.20, 0.5001, 0.025), freqs;
    for (double v : volts) freqs.push_back(3.0 + 1.0 * (v - 0.35) + 2.0 * (v - 0.35) * (v - 0.35));
    // slope 1 + 4 (v - 0.35); one step of 0.1 GHz is 0.1 V; grid points at +-0.1 V: 1 +- 0.4
    Kvco k = kvco_figures(volts, freqs, 0.35, 0.1, 0.05);
    EXPECT_NEAR(k.at_mid, 1.0, 1e-9);
    EXPECT_NEAR(k.spread_pct, 40.0, 1e-6);
    // the larger of the two steps sets the span, in either order
    EXPECT_NEAR(kvco_figures(volts, freqs, 0.35, 0.05, 0.1).spread_pct, 40.0, 1e-6);
    EXPECT_NEAR(kvco_figures(volts, freqs, 0.35, 0.05, 0.05).spread_pct, 20.0, 1e-6);
}

TEST(Kvco, SpreadTakesTheWorseSideInEitherOrder) {
    Vec volts = grid(0.20, 0.5001, 0.025), slopes;
    for (std::size_t k = 0; k + 1 < volts.size(); ++k) {
        double middle = (volts[k] + volts[k + 1]) / 2;
        slopes.push_back(middle < 0.3 ? 1.0 : middle < 0.4 ? 1.2 : 2.0);
    }
    // kvco 1.2 at vmid; one step of 0.12 GHz is 0.1 V; 2.0 within it: 66.7%, 1.0 on the other side: 16.7%
    for (const Vec& ordered : {slopes, reversed(slopes)}) {
        Kvco k = kvco_figures(volts, curve_from_slopes(ordered), 0.35, 0.12, 0.12);
        EXPECT_NEAR(k.at_mid, 1.2, 1e-9);
        EXPECT_NEAR(k.spread_pct, 200.0 / 3, 1e-6);
    }
}

TEST(Kvco, FallingCurveHasNoKvco) {
    Vec volts = grid(0.20, 0.5001, 0.05), freqs;
    for (double v : volts) freqs.push_back(4.0 - (v - 0.2));
    EXPECT_ERROR_WITH(kvco_figures(volts, freqs, 0.35, 0.1, 0.1), "not a rising curve");
}

TEST(KvcoCurve, RefusesTwoPoints) { EXPECT_ERROR_WITH(kvco_curve({0.2, 0.3}, {3.0, 3.1}), "three or more"); }

TEST(KvcoCurve, RefusesRepeatedVoltage) {
    EXPECT_ERROR_WITH(kvco_curve({0.2, 0.3, 0.3}, {3.0, 3.1, 3.2}), "must rise");
}

TEST(KvcoCurve, RefusesFallingVoltage) {
    EXPECT_ERROR_WITH(kvco_curve({0.3, 0.2, 0.4}, {3.1, 3.0, 3.2}), "must rise");
}

TEST(KvcoCurve, RefusesNan) { EXPECT_ERROR_WITH(kvco_curve({0.2, 0.3, 0.4}, {3.0, nan_value, 3.2}), "not finite"); }

TEST(KvcoCurve, RefusesUnequalLengths) { EXPECT_ERROR_WITH(kvco_curve({0.2, 0.3, 0.4}, {3.0, 3.1}), "three or more"); }

TEST(KvcoRatio, StraightLineIsOne) {
    Vec volts = grid(0.20, 0.5001, 0.025), freqs;
    for (double v : volts) freqs.push_back(3.0 + 1.2 * (v - 0.2));
    EXPECT_NEAR(kvco_ratio(volts, freqs, 0.20, 0.50), 1.0, 1e-9);
}

TEST(KvcoRatio, LargestOverSmallestChordInEitherOrder) {
    // chords of 25 mV from 0.175 to 0.525 V; the two outside the window are steeper and shallower than any inside
    Vec slopes{9.0, 1.2, 1.5, 2.1, 1.8, 1.4, 1.3, 0.84, 1.0, 1.1, 1.6, 1.9, 1.7, 0.1};
    Vec volts = grid(0.175, 0.5251, 0.025);
    for (const Vec& ordered : {slopes, reversed(slopes)}) {
        Vec freqs = curve_from_slopes(ordered);
        EXPECT_NEAR(kvco_ratio(volts, freqs, 0.20, 0.50), 2.1 / 0.84, 1e-9);
        EXPECT_NEAR(kvco_ratio(volts, freqs, 0.175, 0.525), 9.0 / 0.1, 1e-6);
    }
}

TEST(KvcoRatio, RefusesFlatOrFallingChord) {
    EXPECT_ERROR_WITH(kvco_ratio({0.2, 0.3, 0.4, 0.5}, {3.0, 3.1, 3.1, 3.2}, 0.2, 0.5), "not positive");
    EXPECT_ERROR_WITH(kvco_ratio({0.2, 0.3, 0.4, 0.5}, {3.0, 3.1, 3.05, 3.2}, 0.2, 0.5), "not positive");
}

TEST(KvcoRatio, RefusesTooFewPointsInTheWindow) {
    EXPECT_ERROR_WITH(kvco_ratio({0.1, 0.2, 0.5, 0.6}, {3.0, 3.1, 3.4, 3.5}, 0.2, 0.5), "three or more points");
}

TEST(KvcoRatio, RefusesGarbledCurves) {
    EXPECT_ERROR_WITH(kvco_ratio({0.2, 0.3, 0.4}, {3.0, nan_value, 3.2}, 0.2, 0.5), "not finite");
    EXPECT_ERROR_WITH(kvco_ratio({0.2, 0.3, 0.3}, {3.0, 3.1, 3.2}, 0.2, 0.5), "must rise");
    EXPECT_ERROR_WITH(kvco_ratio({0.2, 0.3, 0.4}, {3.0, 3.1}, 0.2, 0.5), "one frequency a control voltage");
}

TEST(Reach, TakesTheLesserSide) {
    // up: (3.8 - 3.5) / 0.1 = 3; down: (3.5 - 3.35) / 0.1 = 1.5
    EXPECT_NEAR(reach_steps(3.35, 3.5, 3.8, 0.1, 0.1), 1.5, 1e-9);
    EXPECT_NEAR(reach_steps(3.2, 3.5, 3.65, 0.1, 0.1), 1.5, 1e-9);
    EXPECT_NEAR(reach_steps(3.2, 3.5, 3.8, 0.2, 0.1), 1.5, 1e-9);
    EXPECT_NEAR(reach_steps(3.2, 3.5, 3.8, 0.1, 0.2), 1.5, 1e-9);
}

TEST(Reach, RefusesMissingValue) { EXPECT_ERROR_WITH(reach_steps(3.2, nan_value, 3.8, 0.1, 0.1), "reach inputs"); }

TEST(Pushing, SignAndScale) {
    EXPECT_NEAR(pushing(3.505, 3.495, 0.05), 100.0, 1e-9);
    EXPECT_NEAR(pushing(3.495, 3.505, 0.05), -100.0, 1e-9);
    EXPECT_ERROR_WITH(pushing(nan_value, 3.5, 0.05), "pushing inputs");
}

// drift margin pieces

TEST(VctrlFor, InterpolatesAndExtrapolates) {
    Vec volts{0.15, 0.35, 0.55}, freqs{3.2, 3.5, 3.9};
    EXPECT_NEAR(vctrl_for(volts, freqs, 3.5), 0.35, 1e-12);
    EXPECT_NEAR(vctrl_for(volts, freqs, 3.7), 0.45, 1e-12);
    EXPECT_NEAR(vctrl_for(volts, freqs, 3.05), 0.05, 1e-12);
    EXPECT_NEAR(vctrl_for(volts, freqs, 4.1), 0.65, 1e-12);
}

TEST(VctrlFor, RefusesGarbledCurves) {
    EXPECT_ERROR_WITH(vctrl_for({0.2, 0.4}, {3.5, 3.3}, 3.4), "does not rise");
    EXPECT_ERROR_WITH(vctrl_for({0.2}, {3.5}, 3.4), "two or more");
    EXPECT_ERROR_WITH(vctrl_for({0.2, 0.4}, {3.3, nan_value}, 3.4), "not finite");
}

TEST(WindowMargin, NearerEdgeAndNegativeOutside) {
    EXPECT_NEAR(window_margin(0.30, 0.70), 0.10, 1e-12);
    EXPECT_NEAR(window_margin(0.45, 0.70), 0.05, 1e-12);
    EXPECT_NEAR(window_margin(0.15, 0.665), -0.05, 1e-12);
    EXPECT_NEAR(window_margin(0.50, 0.665), -0.035, 1e-12);
}

TEST(Drift, MarginOfAKnownBank) {
    // 0.1 GHz steps, 1 GHz/V: a search at 0.735 V lands 0.1 GHz fast for every target, so the hold at 0.665 V needs
    // vctrl = 0.665 - 0.35 - 0.1 = 0.215 V, 15 mV inside; the search at 0.665 V lands on target, 0.385 V at 0.735 V
    TableBench bench{evenly_stepped(), 1.0};
    DriftPlan plan = bench.run(bench.table(0.70), 0.70);
    EXPECT_NEAR(plan.margin_mv, 15.0, 1e-6);
    EXPECT_EQ(pick(plan, 0.735, 3.0), 19);
    EXPECT_EQ(pick(plan, 0.665, 3.0), 20);
    EXPECT_EQ(pick(plan, 0.735, 4.0), 9);
    EXPECT_EQ(pick(plan, 0.665, 4.0), 10);
}

TEST(Drift, NegativeWithCoarseBands) {
    // 0.3 GHz steps: the search at 0.735 V for 3.5 GHz lands 0.3 GHz fast; at 0.665 V vctrl must be 0.015 V
    Vec f;
    for (int b = 0; b < 12; ++b) f.push_back(5.0 - 0.3 * b);
    for (int b = 0; b < 20; ++b) f.push_back(1.4 - 0.02 * b);
    TableBench bench{f, 1.0};
    EXPECT_NEAR(bench.run(bench.table(0.70), 0.70).margin_mv, -185.0, 1e-6);
}

TEST(Drift, ReusesTheTableAtASupplyEnd) {
    TableBench end{evenly_stepped(), 1.0};
    EXPECT_NEAR(end.run(end.table(0.665), 0.665).margin_mv, 15.0, 1e-6);
    TableBench nominal{evenly_stepped(), 1.0};
    nominal.run(nominal.table(0.70), 0.70);
    EXPECT_LT(end.points, nominal.points);
}

TEST(Drift, RefusesGarbledTable) {
    TableBench bench{evenly_stepped(), 1.0};
    Vec table = bench.table(0.70);
    table[4] = nan_value;
    EXPECT_ERROR_WITH(bench.run(table, 0.70), "not finite");
}

TEST(Drift, FirstBatchIsTheSearchAtTheHighSupply) {
    TableBench bench{evenly_stepped(), 1.0};
    Vec table = bench.table(0.70);
    DriftPlan plan = drift_plan(table, 0.70, {});
    ASSERT_FALSE(plan.next.empty());
    for (const Point& p : plan.next) {
        EXPECT_DOUBLE_EQ(p.vdd, 0.735);
        EXPECT_DOUBLE_EQ(p.vctrl, 0.735 / 2);
        EXPECT_DOUBLE_EQ(p.guess, table[p.band] * 0.85);
    }
    // bands picked at 0.70 V for 3.0, 3.5, 4.0 GHz and the next slower of each
    EXPECT_EQ(plan.next.size(), 6u);
}

// the bench's figures from a whole table

namespace {

// 32 bands 0.1 GHz apart, 1 GHz/V, rows at 0.20, 0.35 and 0.50 V and between them
std::vector<Measured> straight_table(double vdd, double kvco = 1.0) {
    std::vector<Measured> rows;
    Vec f = evenly_stepped();
    for (int b = 0; b < 32; ++b)
        for (double v : linspace(window_edge, vdd - window_edge, 5)) rows.push_back({b, v, vdd, f[b] + kvco * (v - vdd / 2)});
    return rows;
}

// a band's pushing points at 0.665, 0.69, 0.695, 0.705, 0.71 and 0.735 V, VCTRL = 0.35 + (VDD - 0.70):
// f = f0 + slope (vdd - 0.7) + 0.5 curvature (vdd - 0.7)^2, GHz and GHz/V
std::vector<Measured> push_points(int band, double f0, double slope, double curvature = 0) {
    std::vector<Measured> points;
    for (double vdd : {0.665, 0.69, 0.695, 0.705, 0.71, 0.735}) {
        double x = vdd - 0.70;
        points.push_back({band, 0.35 + x, vdd, f0 + slope * x + 0.5 * curvature * x * x});
    }
    return points;
}

std::vector<Measured> joined(std::vector<std::vector<Measured>> parts) {
    std::vector<Measured> all;
    for (auto& part : parts) all.insert(all.end(), part.begin(), part.end());
    return all;
}

int picked(const Vec& mid, double target) { return static_cast<int>(search_band(mid, target)); }

// pushing of +40, +50 and +60 MHz/V in the bands picked for 3.0, 3.5 and 4.0 GHz
std::vector<Measured> plain_push(const Vec& mid) {
    return joined({push_points(picked(mid, 3.0), 3.0, 0.04), push_points(picked(mid, 3.5), 3.5, 0.05),
                   push_points(picked(mid, 4.0), 4.0, 0.06)});
}

}  // namespace

TEST(VcoFigures, StraightBankKnownFigures) {
    const double vdd = 0.70;
    std::vector<Measured> table = straight_table(vdd);
    TableBench bench{evenly_stepped(), 1.0};
    bench.run(bench.table(vdd), vdd);
    Vec mid = band_table(table, vdd).mid;
    int b30 = static_cast<int>(search_band(mid, 3.0)), band35 = static_cast<int>(search_band(mid, 3.5));
    int b40 = static_cast<int>(search_band(mid, 4.0));
    // slopes +40, -70 and +60 MHz/V; curvature -2 GHz/V^2 in the 3.5 GHz band
    std::vector<Measured> push = joined({push_points(b30, 3.0, 0.04), push_points(band35, 3.5, -0.07, -2.0),
                                         push_points(b40, 4.0, 0.06)});
    VcoFigures f = vco_figures(table, vdd, push, bench.known);
    EXPECT_NEAR(f.fmin_ghz, 5.0 - 3.1 - 0.15, 1e-9);
    EXPECT_NEAR(f.fmax_ghz, 5.15, 1e-9);
    EXPECT_NEAR(f.overlap_min_pct, 0.2 / 0.3 * 100, 1e-6);  // (0.15 + 0.15 - 0.1) / 0.3
    EXPECT_NEAR(f.kvco_ghz_v, 1.0, 1e-9);
    EXPECT_NEAR(f.kvco_spread_pct, 0.0, 1e-6);
    EXPECT_NEAR(f.kvco_ratio_max, 1.0, 1e-9);
    EXPECT_NEAR(f.reach_steps, 1.5, 1e-6);
    EXPECT_NEAR(f.kvdd_mhz_v, -70.0, 1e-6);
    EXPECT_NEAR(f.pushing_mhz_v, 70.0, 1e-6);
    ASSERT_EQ(f.bands.size(), 3u);
    for (const BandPush& b : f.bands) {
        double slope = b.band == b30 ? 40 : b.band == band35 ? -70 : 60;
        EXPECT_NEAR(b.slope_mhz_v, slope, 1e-6) << b.band;
        EXPECT_NEAR(b.curvature_mhz_v2, b.band == band35 ? -2000 : 0, 1e-3) << b.band;
        EXPECT_NEAR(b.drift_mhz, slope * 0.07, 1e-6) << b.band;
    }
    EXPECT_NEAR(f.alternation_pct, 0.0, 1e-9);
    EXPECT_EQ(f.band_n14, band35);
    EXPECT_NEAR(f.drift_margin_mv, 15.0, 1e-6);
    // the points in another order give the same figures
    std::vector<Measured> backwards(push.rbegin(), push.rend());
    EXPECT_NEAR(vco_figures(table, vdd, backwards, bench.known).kvdd_mhz_v, -70.0, 1e-6);
}

TEST(VcoFigures, AlternationOfTheWorstPickedBandInEitherOrder) {
    const double vdd = 0.70;
    TableBench bench{evenly_stepped(), 1.0};
    bench.run(bench.table(vdd), vdd);
    Vec mid = band_table(straight_table(vdd), vdd).mid;
    int b30 = picked(mid, 3.0), b40 = picked(mid, 4.0);
    std::vector<Measured> push = plain_push(mid);
    // 75 mV segments: slopes 1.0, 1.1, 0.9, 1.0 (the largest turn, 0.1 and 0.2 against 0.9: 11.1%) in one
    // band and 1.0, 1.05, 1.0, 1.0 (4.8%) in another
    auto zig = [&](int large, int small) {
        std::vector<Measured> rows;
        for (const Measured& m : straight_table(vdd))
            if (m.band != large && m.band != small) rows.push_back(m);
        for (auto [band, slopes] : {std::pair{large, Vec{1.0, 1.1, 0.9, 1.0}}, std::pair{small, Vec{1.0, 1.05, 1.0, 1.0}}}) {
            double f = mid[band] - 0.15;
            rows.push_back({band, 0.20, vdd, f});
            for (int k = 0; k < 4; ++k) rows.push_back({band, 0.20 + 0.075 * (k + 1), vdd, f += slopes[k] * 0.075});
        }
        return rows;
    };
    EXPECT_NEAR(vco_figures(zig(b30, b40), vdd, push, bench.known).alternation_pct, 0.1 / 0.9 * 100, 1e-6);
    EXPECT_NEAR(vco_figures(zig(b40, b30), vdd, push, bench.known).alternation_pct, 0.1 / 0.9 * 100, 1e-6);
}

TEST(VcoFigures, KvcoRatioIsTheWorstPickedBandInEitherOrder) {
    const double vdd = 0.70;
    TableBench bench{evenly_stepped(), 1.0};
    bench.run(bench.table(vdd), vdd);
    Vec mid = band_table(straight_table(vdd), vdd).mid;
    int b30 = picked(mid, 3.0), b40 = picked(mid, 4.0);
    std::vector<Measured> push = plain_push(mid);
    // two picked bands bent: chords 0.8, 1.2 and 1.0, 1.0 (ratio 1.5), or 0.5, 1.5 and 1.0, 1.0 (ratio 3)
    auto bent = [&](int gentle, int sharp) {
        std::vector<Measured> rows;
        for (const Measured& m : straight_table(vdd))
            if (m.band != gentle && m.band != sharp) rows.push_back(m);
        for (auto [band, low] : {std::pair{gentle, 0.8}, std::pair{sharp, 0.5}}) {
            double f0 = mid[band] - 0.15, high = 2.0 - low;
            rows.push_back({band, 0.20, vdd, f0});
            rows.push_back({band, 0.275, vdd, f0 + 0.075 * low});
            rows.push_back({band, 0.35, vdd, f0 + 0.075 * 2.0});
            rows.push_back({band, 0.425, vdd, f0 + 0.075 * (2.0 + high)});
            rows.push_back({band, 0.50, vdd, f0 + 0.075 * 4.0});
        }
        return rows;
    };
    EXPECT_NEAR(vco_figures(bent(b30, b40), vdd, push, bench.known).kvco_ratio_max, 3.0, 1e-9);
    EXPECT_NEAR(vco_figures(bent(b40, b30), vdd, push, bench.known).kvco_ratio_max, 3.0, 1e-9);
}

TEST(VcoFigures, MissingInputsFail) {
    const double vdd = 0.70;
    std::vector<Measured> table = straight_table(vdd);
    TableBench bench{evenly_stepped(), 1.0};
    bench.run(bench.table(vdd), vdd);
    Vec mid = band_table(table, vdd).mid;
    int b30 = picked(mid, 3.0), b = picked(mid, 3.5), b40 = picked(mid, 4.0);
    std::vector<Measured> push = plain_push(mid);
    std::vector<Measured> short_table(table.begin() + 1, table.end());
    EXPECT_ERROR_WITH(vco_figures(short_table, vdd, push, bench.known), "band 0 has no point at 0.2");
    std::vector<Measured> one_band = joined({push_points(b30, 3.0, 0.04), push_points(b40, 4.0, 0.06)});
    EXPECT_ERROR_WITH(vco_figures(table, vdd, one_band, bench.known), "no points in band " + std::to_string(b));
    std::vector<Measured> extra = joined({push, push_points(b + 2, 3.0, 0.04)});
    EXPECT_ERROR_WITH(vco_figures(table, vdd, extra, bench.known), "is not a band that the search locks in");
    std::vector<Measured> unheld = push;
    unheld[7].vctrl += 0.01;
    EXPECT_ERROR_WITH(vco_figures(table, vdd, unheld, bench.known), "hold VDD - VCTRL");
    std::vector<Measured> no_end = push;
    no_end.erase(no_end.begin() + 6);  // band b's point at 0.665 V
    EXPECT_ERROR_WITH(vco_figures(table, vdd, no_end, bench.known), "end of the supply range");
    EXPECT_ERROR_WITH(vco_figures(table, vdd, {}, bench.known), "no points");
    std::vector<Measured> few;
    for (const Measured& m : table)
        if (m.band != b || (std::abs(m.vctrl - 0.275) > 1e-9 && std::abs(m.vctrl - 0.425) > 1e-9)) few.push_back(m);
    EXPECT_ERROR_WITH(vco_figures(few, vdd, push, bench.known), "an alternation needs four or more");
    std::vector<Measured> partial(bench.known.begin(), bench.known.end() - 1);
    EXPECT_ERROR_WITH(vco_figures(table, vdd, push, partial), "more points needed");
}

// the search's paths

namespace {

// f = 6.0 - 0.15 band GHz over 32 codes
Vec falling_bank() {
    Vec f;
    for (int b = 0; b < 32; ++b) f.push_back(6.0 - 0.15 * b);
    return f;
}

std::vector<int> codes(std::initializer_list<int> list) { return std::vector<int>(list); }

}  // namespace

TEST(SearchPaths, OneWayWhereNoBandLiesInTheWindow) {
    // 3.55 GHz: band 16 (3.60, 101.4%) reaches, band 17 (3.45, 97.2%) does not; 18, 20, 24 are far below
    SearchPaths s = search_paths(falling_bank(), 3.55);
    EXPECT_EQ(s.counted, codes({16, 17, 18, 20, 24}));
    EXPECT_EQ(s.ends, codes({16}));
    EXPECT_EQ(s.reach, 16);
}

TEST(SearchPaths, BothWaysFromABandInTheWindow) {
    // 3.60 GHz: band 16 counts at 100%; kept, the walk tries 24, 20, 18, 17 and ends on 16; dropped, it tries
    // 8, 12, 14, 15 (all reach) and ends on 15, counting 16 as its slower neighbour
    SearchPaths s = search_paths(falling_bank(), 3.60);
    EXPECT_EQ(s.counted, codes({8, 12, 14, 15, 16, 17, 18, 20, 24}));
    EXPECT_EQ(s.ends, codes({15, 16}));
    EXPECT_EQ(s.reach, 16);
}

TEST(SearchPaths, LastStepInTheWindow) {
    // 3.45 GHz: band 17 at 100% is the last step; both ends, and 17 reaches
    SearchPaths s = search_paths(falling_bank(), 3.45);
    EXPECT_EQ(s.counted, codes({16, 17, 18, 20, 24}));
    EXPECT_EQ(s.ends, codes({16, 17}));
    EXPECT_EQ(s.reach, 17);
}

TEST(SearchPaths, SlowerNeighbourStopsAtTheLastCode) {
    // every band reaches: the walk keeps every bit and ends on 31, its own slower neighbour
    SearchPaths all = search_paths(falling_bank(), 1.0);
    EXPECT_EQ(all.counted, codes({16, 24, 28, 30, 31}));
    EXPECT_EQ(all.ends, codes({31}));
    EXPECT_EQ(all.reach, 31);
    // no band reaches: the walk ends on 0, counts 1 beside it, and the fastest counted band is band 0
    SearchPaths none = search_paths(falling_bank(), 9.0);
    EXPECT_EQ(none.counted, codes({0, 1, 2, 4, 8, 16}));
    EXPECT_EQ(none.ends, codes({0}));
    EXPECT_EQ(none.reach, 0);
}

TEST(SearchPaths, WindowEdgesExactly) {
    // two codes: the one step tests band 1; f / target exactly 0.975 counts both ways, exactly 1.01 only as reaching
    EXPECT_EQ(search_paths({4.4, 3.9}, 4.0).ends, codes({0, 1}));
    EXPECT_EQ(search_paths({4.4, 3.8999}, 4.0).ends, codes({0}));
    EXPECT_EQ(search_paths({4.4, 4.04}, 4.0).ends, codes({1}));
    EXPECT_EQ(search_paths({4.4, 4.0399}, 4.0).ends, codes({0, 1}));
    EXPECT_EQ(search_paths({4.4, 3.9}, 4.0).counted, codes({0, 1}));
    EXPECT_EQ(search_paths({4.4, 3.8999}, 4.0).counted, codes({0, 1}));
    EXPECT_EQ(search_paths({4.4, 4.04}, 4.0).counted, codes({1}));
}

TEST(SearchPaths, WindowFromTheCaller) {
    // 3.44 GHz: band 17 at 100.3% counts either way in the default window, only as reaching in 0.99 .. 1.0
    EXPECT_EQ(search_paths(falling_bank(), 3.44).ends, codes({16, 17}));
    EXPECT_EQ(search_paths(falling_bank(), 3.44, 0.99, 1.0).ends, codes({17}));
    // 3.60 GHz in 0.9 .. 1.1: bands 14 to 18 lie in the window, and every walk through them is followed
    SearchPaths wide = search_paths(falling_bank(), 3.60, 0.9, 1.1);
    EXPECT_EQ(wide.counted, codes({8, 12, 13, 14, 15, 16, 17, 18, 19, 20, 24}));
    EXPECT_EQ(wide.ends, codes({13, 14, 15, 16, 17, 18}));
}

TEST(SearchPaths, ReadsBandCodesNotFrequencyOrder) {
    // four codes, band 2 tested first: fast bank at code 2 (reaches), so the walk goes on to code 3
    EXPECT_EQ(search_paths({3.0, 3.2, 3.8, 3.4}, 3.5).counted, codes({2, 3}));
    EXPECT_EQ(search_paths({3.0, 3.2, 3.8, 3.4}, 3.5).ends, codes({2}));
    // the same frequencies under other codes: code 2 does not reach, code 1 does
    EXPECT_EQ(search_paths({3.0, 3.8, 3.4, 3.2}, 3.5).counted, codes({1, 2}));
    EXPECT_EQ(search_paths({3.0, 3.8, 3.4, 3.2}, 3.5).ends, codes({1}));
}

TEST(SearchPaths, RefusesGarbledInput) {
    EXPECT_ERROR_WITH(search_paths({}, 3.5), "empty");
    EXPECT_ERROR_WITH(search_paths({3.0, nan_value, 3.4, 3.6}, 3.5), "not finite");
    EXPECT_ERROR_WITH(search_paths({3.0, -3.2, 3.4, 3.6}, 3.5), "not positive");
    EXPECT_ERROR_WITH(search_paths({3.0, 3.2, 3.4}, 3.5), "3 bands, not a power of two");
    EXPECT_ERROR_WITH(search_paths({3.0}, 3.5), "1 bands, not a power of two");
    EXPECT_ERROR_WITH(search_paths({3.0, 3.2}, nan_value), "target");
    EXPECT_ERROR_WITH(search_paths({3.0, 3.2}, 0.0), "target");
    EXPECT_ERROR_WITH(search_paths({3.0, 3.2}, 3.5, 1.01, 0.975), "count window");
    EXPECT_ERROR_WITH(search_paths({3.0, 3.2}, 3.5, nan_value, 1.01), "count window");
    EXPECT_ERROR_WITH(search_paths({3.0, 3.2}, 3.5, 0.0, 1.01), "count window");
}

TEST(ByBand, RowsInEitherOrderGiveOneBank) {
    Table up = read_table(case_file("search_mid.csv"), {"band", "f_ghz"});
    Table down = read_table(case_file("search_mid_reversed.csv"), {"band", "f_ghz"});
    Vec a = by_band(up["band"], up["f_ghz"]), b = by_band(down["band"], down["f_ghz"]);
    ASSERT_EQ(a.size(), 32u);
    EXPECT_EQ(a, b);
    EXPECT_DOUBLE_EQ(a[0], 6.0);
    EXPECT_DOUBLE_EQ(a[17], 3.45);
    EXPECT_DOUBLE_EQ(a[31], 1.35);
    SearchPaths s = search_paths(b, 3.60);
    EXPECT_EQ(s.ends, codes({15, 16}));
}

TEST(ByBand, RefusesMissingRepeatedOrForeignCodes) {
    Table gap = read_table(case_file("search_mid_gap.csv"), {"band", "f_ghz"});
    EXPECT_ERROR_WITH(by_band(gap["band"], gap["f_ghz"]), "band 16 given twice");
    EXPECT_ERROR_WITH(by_band({0, 2}, {3.0, 3.2}), "row 2: band 2");
    EXPECT_ERROR_WITH(by_band({0, 0.5}, {3.0, 3.2}), "row 2: band 0.5");
    EXPECT_ERROR_WITH(by_band({-1, 0}, {3.0, 3.2}), "row 1: band -1");
    EXPECT_ERROR_WITH(by_band({0, 1}, {3.0}), "differ in length");
    EXPECT_ERROR_WITH(by_band({}, {}), "empty");
    EXPECT_ERROR_WITH(by_band({1, 0}, {3.0, nan_value}), "not finite");
}
