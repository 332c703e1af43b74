// a worst picked over unequal values, with the worst first and last in turn, and the signs that change an answer
#include <gtest/gtest.h>

#include <algorithm>
#include <vector>

#include "bands.hpp"
#include "common.hpp"

using namespace measure;

namespace {

// stands in for the simulator: f = f_mid(band) + kvco (vctrl - vdd / 2) + push (vdd - 0.70), GHz
struct PushedBank {
    Vec f_mid;
    double kvco, push;
    std::vector<Measured> known;

    double frequency(int band, double vctrl, double vdd) const {
        return f_mid[band] + kvco * (vctrl - vdd / 2) + push * (vdd - 0.70);
    }
    DriftPlan run(double vdd) {
        Vec table;
        for (std::size_t b = 0; b < f_mid.size(); ++b) table.push_back(frequency(static_cast<int>(b), vdd / 2, vdd));
        for (int batch = 0; batch < 100; ++batch) {
            DriftPlan plan = drift_plan(table, vdd, known);
            if (plan.done()) return plan;
            for (const Point& p : plan.next) known.push_back({p.band, p.vctrl, p.vdd, frequency(p.band, p.vctrl, p.vdd)});
        }
        throw Error("drift plan did not end");
    }
};

// 32 bands 0.1 GHz apart: 3.0, 3.5 and 4.0 GHz fall on bands 20, 15 and 10 at VMID
Vec bank() {
    Vec f;
    for (int b = 0; b < 32; ++b) f.push_back(5.0 - 0.1 * b);
    return f;
}

}  // namespace

// drift margin: least over both searches, the supply's sign deciding which end is worse

TEST(DriftWorst, FasterAtTheHighSupplyTheLowSearchIsWorse) {
    // push +0.5 GHz/V, 1 GHz/V: at 0.735 V the bands run 17.5 MHz fast, the search lands on the target's band and
    // the hold at 0.665 V needs VCTRL 17.5 mV above 0.3325 V: 115 mV inside; at 0.665 V they run 17.5 MHz slow, the
    // search lands one band (0.1 GHz) fast and the hold at 0.735 V needs VCTRL 117.5 mV below 0.3675 V: 50 mV
    PushedBank faster{bank(), 1.0, 0.5};
    EXPECT_NEAR(faster.run(0.70).margin_mv, 50.0, 1e-6);
    // the sign swapped: the high search is the worse, 0.1325 - 0.1 - 0.0175 V
    PushedBank slower{bank(), 1.0, -0.5};
    EXPECT_NEAR(slower.run(0.70).margin_mv, 15.0, 1e-6);
}

// spread, ratio and reach over the picked bands

namespace {

// every band straight at 1 GHz/V at 0.20, 0.35 and 0.50 V, except the bands in `bent`: f = f_mid + (v - 0.35)
// + c (v - 0.35)^2 on a 25 mV grid, whose slope 1 + 2 c (v - 0.35) leaves f(VMID) and the search alone
std::vector<Measured> bent_table(const std::vector<std::pair<int, double>>& bent) {
    const double vdd = 0.70;
    Vec f = bank();
    std::vector<Measured> rows;
    for (int b = 0; b < 32; ++b) {
        auto c = std::find_if(bent.begin(), bent.end(), [&](const auto& item) { return item.first == b; });
        bool picked = b == 10 || b == 15 || b == 20;
        if (c == bent.end() && !picked) {
            for (double v : {0.20, 0.35, 0.50}) rows.push_back({b, v, vdd, f[b] + (v - 0.35)});
            continue;
        }
        double bend = c == bent.end() ? 0.0 : c->second;
        for (int k = 0; k <= 12; ++k) {
            double v = 0.20 + 0.025 * k;
            rows.push_back({b, v, vdd, f[b] + (v - 0.35) + bend * (v - 0.35) * (v - 0.35)});
        }
    }
    return rows;
}

VcoFigures figures_of(const std::vector<Measured>& table) {
    PushedBank drift{bank(), 1.0, -0.5};
    drift.run(0.70);
    // each picked band's pushing points, 100 MHz/V, VDD - VCTRL held
    std::vector<Measured> push;
    for (int b : {10, 15, 20})
        for (double s : {0.665, 0.69, 0.695, 0.705, 0.71, 0.735})
            push.push_back({b, 0.35 + s - 0.70, s, bank()[b] + 0.1 * (s - 0.70)});
    return vco_figures(table, 0.70, push, drift.known);
}

}  // namespace

TEST(VcoWorst, SpreadRatioAndReachFromTheWorstPickedBandInEitherOrder) {
    // picked: bands 10, 15 and 20 (4.0, 3.5 and 3.0 GHz), steps of 0.1 GHz each side, so +-0.1 V around VMID.
    // c = +2: slopes 1 +- 0.4 there, spread 40%; chords 0.45 to 1.55 GHz/V, ratio 3.44; the window's edges at
    // f_mid -0.15 + 0.045 and +0.15 + 0.045 GHz, reach 1.05 steps. c = -1: spread 20%, ratio 1.276 / 0.725,
    // reach 1.275. band 15 straight: 0%, 1 and 1.5.
    for (auto order : {std::vector<std::pair<int, double>>{{10, 2.0}, {20, -1.0}},
                       std::vector<std::pair<int, double>>{{10, -1.0}, {20, 2.0}}}) {
        VcoFigures f = figures_of(bent_table(order));
        EXPECT_EQ(f.band_n14, 15);
        EXPECT_NEAR(f.kvco_ghz_v, 1.0, 1e-9);
        EXPECT_NEAR(f.kvco_spread_pct, 40.0, 1e-6) << "band 10 c " << order[0].second;
        EXPECT_NEAR(f.kvco_ratio_max, 1.55 / 0.45, 1e-6) << "band 10 c " << order[0].second;
        EXPECT_NEAR(f.reach_steps, 1.05, 1e-6) << "band 10 c " << order[0].second;
    }
    // the unbent bank: no spread, ratio 1, reach 1.5
    VcoFigures straight = figures_of(bent_table({}));
    EXPECT_NEAR(straight.kvco_spread_pct, 0.0, 1e-9);
    EXPECT_NEAR(straight.reach_steps, 1.5, 1e-9);
}

// power: the sign of ngspice's supply current decides it, and a power that is not positive is no figure

TEST(PowerSign, DeliveredPowerIsPositiveAndTheOtherSignFails) {
    Vec t = linspace(0, 8e-9, 81), delivered(81, -2e-3), reversed_sign(81, 2e-3), none(81, 0.0);
    EXPECT_NEAR(mean_power(t, delivered, 0.7, 0, 8e-9), 1.4e-3, 1e-12);
    EXPECT_ERROR_WITH(mean_power(t, reversed_sign, 0.7, 0, 8e-9), "not positive");
    EXPECT_ERROR_WITH(mean_power(t, none, 0.7, 0, 8e-9), "not positive");
    EXPECT_ERROR_WITH(mean_power(t, delivered, -0.7, 0, 8e-9), "VDD must be positive");
}
