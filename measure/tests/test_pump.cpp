#include <gtest/gtest.h>

#include "common.hpp"
#include "measure.hpp"

using namespace measure;

namespace {

// q = q0 + k_up s (s > 0), q0 + k_dn s (s < 0)
Vec charges(const Vec& skew, double up, double dn, double q0) {
    Vec q;
    for (double s : skew) q.push_back(q0 + (s > 0 ? up : dn) * s);
    return q;
}

const Vec skews{-300e-12, -200e-12, -100e-12, 0.0, 100e-12, 200e-12, 300e-12};

}  // namespace

TEST(PumpTransfer, EachSignsSlopeAndTheOffset) {
    PumpTransfer p = pump_transfer(skews, charges(skews, 40e-6, 36e-6, 0.1e-15));
    EXPECT_NEAR(p.up_slope, 40e-6, 1e-12);
    EXPECT_NEAR(p.dn_slope, 36e-6, 1e-12);
    EXPECT_NEAR(p.offset, 0.1e-15, 1e-22);
    // the signs swapped: the slopes swap with them
    PumpTransfer q = pump_transfer(skews, charges(skews, 36e-6, 40e-6, -0.1e-15));
    EXPECT_NEAR(q.up_slope, 36e-6, 1e-12);
    EXPECT_NEAR(q.dn_slope, 40e-6, 1e-12);
    EXPECT_NEAR(q.offset, -0.1e-15, 1e-22);
}

TEST(PumpTransfer, LeastSquaresThroughTheZeroPoint) {
    // the settled pump of the design review: -7.99, -4.04, +0.005, +4.03, +8.13 fC at -200 .. +200 ps
    Vec s{-200e-12, -100e-12, 0, 100e-12, 200e-12}, q{-7.99e-15, -4.04e-15, 0.005e-15, 4.03e-15, 8.13e-15};
    PumpTransfer p = pump_transfer(s, q);
    EXPECT_NEAR(p.up_slope, (100 * 4.025 + 200 * 8.125) / 50000 * 1e-3, 1e-12);  // 40.55 uA
    EXPECT_NEAR(p.dn_slope, (100 * 4.045 + 200 * 7.995) / 50000 * 1e-3, 1e-12);  // 40.07 uA
    EXPECT_NEAR(p.offset, 0.005e-15, 1e-24);
}

TEST(PumpTransfer, ZeroSkewWithinTolerance) {
    Vec s{-100e-12, 0.3e-12, 100e-12}, q{-4e-15, 0.2e-15, 4.4e-15};
    EXPECT_ERROR_WITH(pump_transfer(s, q), "no point at zero skew");
    PumpTransfer p = pump_transfer(s, q, 0.5e-12);
    EXPECT_NEAR(p.offset, 0.2e-15, 1e-24);
    EXPECT_NEAR(p.up_slope, 42e-6, 1e-12);
    EXPECT_NEAR(p.dn_slope, 42e-6, 1e-12);
}

TEST(PumpTransfer, GarbledInputsFail) {
    EXPECT_ERROR_WITH(pump_transfer({0, 1e-10}, {0}), "equal");
    EXPECT_ERROR_WITH(pump_transfer({}, {}), "non-empty");
    EXPECT_ERROR_WITH(pump_transfer({0, 1e-10, 2e-10}, {0, 1e-15, 2e-15}), "each sign needs a point");
    EXPECT_ERROR_WITH(pump_transfer({-1e-10, 0, 1e-10}, {-1e-15, 0, std::nan("")}), "not finite");
}

TEST(PumpTransfer, SlopeErrorAgainstDc) {
    EXPECT_NEAR(slope_error_pct(44e-6, 40e-6), 10.0, 1e-9);
    EXPECT_NEAR(slope_error_pct(36e-6, 40e-6), -10.0, 1e-9);
    EXPECT_ERROR_WITH(slope_error_pct(40e-6, 0), "positive");
}

TEST(PumpTransfer, ZeroChargeSkewOnTheOffsetsOtherSide) {
    // +0.1 fC at zero skew crosses zero with FB leading, on the 36 uA side: -2.778 ps; -0.1 fC with FB lagging,
    // on the 40 uA side: +2.5 ps (slopes taken from the right side, and the sign of the skew kept)
    PumpTransfer p = pump_transfer(skews, charges(skews, 40e-6, 36e-6, 0.1e-15));
    EXPECT_NEAR(zero_charge_skew(p), -0.1e-15 / 36e-6, 1e-18);
    PumpTransfer q = pump_transfer(skews, charges(skews, 40e-6, 36e-6, -0.1e-15));
    EXPECT_NEAR(zero_charge_skew(q), 0.1e-15 / 40e-6, 1e-18);
    EXPECT_EQ(zero_charge_skew(PumpTransfer{40e-6, 36e-6, 0.0}), 0.0);
    // the charge on that side never crosses zero
    EXPECT_ERROR_WITH(zero_charge_skew(PumpTransfer{-40e-6, 36e-6, -0.1e-15}), "lagging side's slope");
    EXPECT_ERROR_WITH(zero_charge_skew(PumpTransfer{40e-6, 0.0, 0.1e-15}), "leading side's slope");
    EXPECT_ERROR_WITH(zero_charge_skew(PumpTransfer{40e-6, 36e-6, std::nan("")}), "not finite");
}

TEST(PumpTransfer, OffsetAsAnEquivalentSkew) {
    // |q0| / Icp: 0.05 fC at 20 uA is 2.5 ps, either sign
    EXPECT_NEAR(offset_skew(PumpTransfer{40e-6, 36e-6, 0.05e-15}, 20e-6), 2.5e-12, 1e-20);
    EXPECT_NEAR(offset_skew(PumpTransfer{40e-6, 36e-6, -0.05e-15}, 20e-6), 2.5e-12, 1e-20);
    EXPECT_ERROR_WITH(offset_skew(PumpTransfer{40e-6, 36e-6, 0.05e-15}, 0), "positive");
    EXPECT_ERROR_WITH(offset_skew(PumpTransfer{40e-6, 36e-6, 0.05e-15}, -20e-6), "positive");
}
