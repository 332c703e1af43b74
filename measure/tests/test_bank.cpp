#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "bank.hpp"
#include "common.hpp"

using namespace measure;

namespace {

// periods T(0), T(1), T(2), T(4), T(8), T(16) of a bank whose bit k adds steps[k] units of 10 ps to 200 ps
Vec periods_of(const Vec& steps) {
    Vec t{200e-12};
    for (double s : steps) t.push_back(200e-12 + s * 10e-12);
    return t;
}

const Vec codes{0, 1, 2, 4, 8, 16};

}  // namespace

TEST(BankSteps, BinaryBankReadsZero) {
    BankSteps b = bank_steps(periods_of({1, 2, 4, 8, 16}));
    EXPECT_NEAR(b.err_pct, 0, 1e-9);
    EXPECT_NEAR(b.unit, 10e-12, 1e-24);
    ASSERT_EQ(b.steps.size(), 5u);
    for (int k = 0; k < 5; ++k) {
        EXPECT_NEAR(b.steps[k], std::ldexp(10e-12, k), 1e-24) << "bit " << k;  // T(2^k) - T(0), not the reverse
        EXPECT_NEAR(b.shares[k], 1, 1e-12) << "bit " << k;
    }
}

TEST(BankSteps, FrequenciesGoThroughThePeriod) {
    // a bank linear in the period reads 0 from its frequencies in GHz, rows in any order; linear in f it does not
    Vec t = periods_of({1, 2, 4, 8, 16}), f_ghz, bands{16, 0, 4, 1, 8, 2}, freqs;
    for (double b : bands) {
        std::size_t slot = b == 0 ? 0 : static_cast<std::size_t>(std::log2(b)) + 1;
        freqs.push_back(1e-9 / t[slot]);
    }
    Vec periods = bank_periods(bands, freqs, 5);
    EXPECT_NEAR(periods[0], 0.2, 1e-12);  // ns
    EXPECT_NEAR(periods[5], 0.36, 1e-12);
    EXPECT_NEAR(bank_steps(periods).err_pct, 0, 1e-9);
    Vec linear_f;
    for (double b : bands) linear_f.push_back(5.0 - 0.1 * b);
    EXPECT_GT(bank_steps(bank_periods(bands, linear_f, 5)).err_pct, 5);
}

TEST(BankSteps, SwapOfBitsThreeAndFour) {
    // 16 Cu on bit 3, 8 Cu on bit 4: u = 277/341, bit 3 reads 2 x 341 / 277
    BankSteps b = bank_steps(periods_of({1, 2, 4, 16, 8}));
    EXPECT_NEAR(b.err_pct, 100.0 * 405 / 277, 1e-9);
    EXPECT_EQ(b.worst_bit, 3);
    EXPECT_NEAR(b.unit, 10e-12 * 277 / 341, 1e-24);
    EXPECT_NEAR(b.shares[4], 8.0 * 341 / (16 * 277), 1e-12);
    EXPECT_NEAR(b.shares[0], 341.0 / 277, 1e-12);
}

TEST(BankSteps, FactorTwoOnOneBit) {
    // bit 2 twice its share: u = 357/341, bit 2 reads 2 x 341 / 357
    BankSteps b = bank_steps(periods_of({1, 2, 8, 8, 16}));
    EXPECT_NEAR(b.err_pct, 100.0 * 325 / 357, 1e-9);
    EXPECT_EQ(b.worst_bit, 2);
    // half its share: u = 333/341, bit 2 reads 341 / 666
    BankSteps h = bank_steps(periods_of({1, 2, 2, 8, 16}));
    EXPECT_NEAR(h.err_pct, 100.0 * (1 - 341.0 / 666), 1e-9);
    EXPECT_EQ(h.worst_bit, 2);
}

TEST(BankSteps, WorstOverTheBitsInBothOrders) {
    // bit 1 at 1.5 and bit 3 at 1.1 of binary, then the other way round
    BankSteps a = bank_steps(periods_of({1, 3, 4, 8.8, 16}));
    EXPECT_NEAR(a.err_pct, 100.0 * (1.5 * 341 / 349.4 - 1), 1e-9);
    EXPECT_EQ(a.worst_bit, 1);
    BankSteps b = bank_steps(periods_of({1, 2.2, 4, 12, 16}));
    EXPECT_NEAR(b.err_pct, 100.0 * (1.5 * 341 / 373.4 - 1), 1e-9);
    EXPECT_EQ(b.worst_bit, 3);
    // a share below 1 counts by its magnitude: bit 2 at 0.6 beats bit 1 at 1.2
    BankSteps c = bank_steps(periods_of({1, 2.4, 2.4, 8, 16}));
    EXPECT_NEAR(c.err_pct, 100.0 * (1 - 0.6 * 341 / 335.4), 1e-9);
    EXPECT_EQ(c.worst_bit, 2);
}

TEST(BankSteps, RefusesABankThatSpeedsTheRingUp) {
    EXPECT_ERROR_WITH(bank_steps(periods_of({-1, -2, -4, -8, -16})), "not positive");
}

TEST(BankSteps, RefusesGarbledPeriods) {
    const double nan_value = std::numeric_limits<double>::quiet_NaN();
    EXPECT_ERROR_WITH(bank_steps({}), "0 periods");
    EXPECT_ERROR_WITH(bank_steps({200e-12, 210e-12}), "2 periods");
    EXPECT_ERROR_WITH(bank_steps({200e-12, nan_value, 220e-12}), "not finite");
    EXPECT_ERROR_WITH(bank_steps({200e-12, 0, 220e-12}), "not finite and positive");
}

TEST(BankSteps, RefusesAnIncompleteTable) {
    const Vec f{5.0, 4.9, 4.8, 4.6, 4.2, 3.4};
    EXPECT_ERROR_WITH(bank_periods({0, 1, 2, 4, 16}, {5.0, 4.9, 4.8, 4.6, 3.4}, 5), "band 8 missing");
    EXPECT_ERROR_WITH(bank_periods({1, 2, 4, 8, 16}, {4.9, 4.8, 4.6, 4.2, 3.4}, 5), "band 0 missing");
    EXPECT_ERROR_WITH(bank_periods({0, 1, 2, 4, 8, 8}, f, 5), "band 8 given twice");
    EXPECT_ERROR_WITH(bank_periods({0, 1, 2, 3, 8, 16}, f, 5), "band 3.000000 is not 0 or a single bit's code");
    EXPECT_ERROR_WITH(bank_periods({0, 1, 2, 4, 8, 32}, f, 5), "band 32.000000 is not 0");
    EXPECT_ERROR_WITH(bank_periods({}, {}, 5), "empty");
    EXPECT_ERROR_WITH(bank_periods(codes, {5.0, 4.9, 4.8, 4.6, 4.2}, 5), "differ in length");
    EXPECT_ERROR_WITH(bank_periods(codes, {5.0, 4.9, 0.0, 4.6, 4.2, 3.4}, 5), "row 3: frequency not finite");
    EXPECT_ERROR_WITH(bank_periods(codes, {5.0, 4.9, -4.8, 4.6, 4.2, 3.4}, 5), "row 3: frequency not finite");
    EXPECT_ERROR_WITH(bank_periods(codes, f, 1), "1 bits");
}
