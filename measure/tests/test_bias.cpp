#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <limits>

#include "bias.hpp"
#include "common.hpp"

using namespace measure;

namespace {

const double en = 10e-9, fast_off = 138e-9;

// outputs that settle as s (1 + a exp(-(t - en) / tau)) after EN, with a step of the tail's by `step` (a share)
// when FAST falls
Wave start_wave(const Vec& tau, const Vec& s, double a, double step, double settle_after_step = 0) {
    Wave w{"start.txt", linspace(0, 300e-9, 30001), {}, {}};
    for (std::size_t k = 0; k < tau.size(); ++k) {
        w.names.push_back("x" + std::to_string(k));
        Vec v;
        for (double t : w.time) {
            double x = t < en ? 0.0 : s[k] * (1 + a * std::exp(-(t - en) / tau[k]));
            if (k == 0 && t >= fast_off)
                x += s[k] * step * (settle_after_step > 0 ? std::exp(-(t - fast_off) / settle_after_step) : 1.0);
            v.push_back(x);
        }
        w.columns.push_back(v);
    }
    return w;
}

std::string write(const std::string& name, const std::string& text) {
    std::string path = testing::TempDir() + "/" + name;
    std::ofstream(path) << text;
    return path;
}

}  // namespace

TEST(BiasStart, KnownSettlingTime) {
    // 10% off at EN, tau 12 ns: inside 1% after tau ln 10 = 27.63 ns (a factor 2 or the wrong band would show)
    Wave w = start_wave({12e-9}, {400e-6}, 0.1, 0);
    BiasStart r = bias_start(w, {"x0"}, {400e-6}, "x0", en, fast_off, 0.01, 20e-9, 50e-9);
    EXPECT_NEAR(r.up, 12e-9 * std::log(10.0), 0.01e-9);
    EXPECT_EQ(r.last, "x0");
    // the tail's mean over 50 ns before FAST falls: 10% tau / W (exp(-78 ns / tau) - exp(-128 ns / tau))
    const double before = 10 * 12e-9 / 50e-9 * (std::exp(-78.0 / 12) - std::exp(-128.0 / 12));
    const double after = 10 * 12e-9 / 50e-9 * (std::exp(-148.0 / 12) - std::exp(-198.0 / 12));
    EXPECT_NEAR(r.settled_pct, before, 1e-6);
    EXPECT_NEAR(r.step_pct, after - before, 1e-6);
    // a band of 0.1% takes tau ln 100
    r = bias_start(w, {"x0"}, {400e-6}, "x0", en, fast_off, 0.001, 20e-9, 50e-9);
    EXPECT_NEAR(r.up, 12e-9 * std::log(100.0), 0.01e-9);
}

TEST(BiasStart, SlowestOutputInEitherOrder) {
    // the slower output sets the time whichever column comes first
    Wave w = start_wave({8e-9, 20e-9}, {400e-6, 0.35}, 0.1, 0);
    BiasStart r = bias_start(w, {"x0", "x1"}, {400e-6, 0.35}, "x0", en, fast_off, 0.01, 20e-9, 50e-9);
    EXPECT_NEAR(r.up, 20e-9 * std::log(10.0), 0.01e-9);
    EXPECT_EQ(r.last, "x1");
    BiasStart s = bias_start(w, {"x1", "x0"}, {0.35, 400e-6}, "x0", en, fast_off, 0.01, 20e-9, 50e-9);
    EXPECT_NEAR(s.up, r.up, 1e-15);
    EXPECT_EQ(s.last, "x1");
    // and a negative output (a falling approach from below its solved value) counts by magnitude
    Wave n = start_wave({20e-9}, {-0.35}, 0.1, 0);
    EXPECT_NEAR(bias_start(n, {"x0"}, {-0.35}, "x0", en, fast_off, 0.01, 20e-9, 50e-9).up, 20e-9 * std::log(10.0),
                0.01e-9);
}

TEST(BiasStart, StepWhenFastFallsKeepsItsSign) {
    // settled 0.1% high (the solved value is 0.1% below the run's), then 0.3% down when FAST falls
    Wave w = start_wave({5e-9}, {400e-6}, 0.1, -0.003);
    BiasStart r = bias_start(w, {"x0"}, {400e-6 / 1.001}, "x0", en, fast_off, 0.01, 20e-9, 50e-9);
    EXPECT_NEAR(r.settled_pct, 0.1, 1e-4);
    EXPECT_NEAR(r.after_pct, 100 * (1.001 * (1 - 0.003) - 1), 1e-4);
    EXPECT_NEAR(r.step_pct, -0.3003, 1e-4);
    // a step that leaves the band moves the time past FAST's fall
    Wave big = start_wave({5e-9}, {400e-6}, 0.1, 0.05, 10e-9);
    BiasStart b = bias_start(big, {"x0"}, {400e-6}, "x0", en, fast_off, 0.01, 20e-9, 50e-9);
    EXPECT_NEAR(b.up, fast_off - en + 10e-9 * std::log(5.0), 0.02e-9);
}

TEST(BiasStart, FailsWhenNeverUpOrGarbled) {
    Wave w = start_wave({500e-9}, {400e-6}, 0.1, 0);
    EXPECT_ERROR_WITH(bias_start(w, {"x0"}, {400e-6}, "x0", en, fast_off, 0.01, 20e-9, 50e-9), "still outside");
    Wave ok = start_wave({5e-9}, {400e-6}, 0.1, 0);
    EXPECT_ERROR_WITH(bias_start(ok, {"x0"}, {0.0}, "x0", en, fast_off, 0.01, 20e-9, 50e-9), "solved value is 0");
    EXPECT_ERROR_WITH(bias_start(ok, {"x0"}, {400e-6}, "x9", en, fast_off, 0.01, 20e-9, 50e-9), "not among");
    EXPECT_ERROR_WITH(bias_start(ok, {"x0"}, {400e-6}, "x0", en, fast_off, 0.01, 200e-9, 50e-9), "does not hold");
    EXPECT_ERROR_WITH(bias_start(ok, {"x0"}, {400e-6, 1.0}, "x0", en, fast_off, 0.01, 20e-9, 50e-9), "one solved");
    EXPECT_ERROR_WITH(bias_start(ok, {"x0"}, {400e-6}, "x0", fast_off, en, 0.01, 20e-9, 50e-9), "before FAST");
}

TEST(BiasSupply, SweepSlopeKnownAndSigned) {
    // I = 400 uA (1 - 0.05 (V - 0.7) / V): -0.05 %/10 mV; a factor 2 (half sweep) or the sign would show
    Vec v{0.69, 0.695, 0.70, 0.705, 0.71}, i;
    for (double x : v) i.push_back(400e-6 * (1 - 0.05 * (x - 0.7)));
    EXPECT_NEAR(sweep_answer_pct(v, i, 0.70), -0.05, 1e-9);
    Vec j;
    for (double x : v) j.push_back(-400e-6 * (1 - 0.05 * (x - 0.7)));  // the probe's sign does not matter
    EXPECT_NEAR(sweep_answer_pct(v, j, 0.70), -0.05, 1e-9);
    EXPECT_ERROR_WITH(sweep_answer_pct({0.69, 0.71}, {1, 1}, 0.70), "three or more");
    EXPECT_ERROR_WITH(sweep_answer_pct({0.69, 0.695, 0.71}, {1, 1, 1}, 0.70), "no row at the nominal");
    EXPECT_ERROR_WITH(sweep_answer_pct({0.71, 0.70, 0.69}, {1, 1, 1}, 0.70), "does not rise");
}

TEST(BiasSupply, WorseOfTwoMethodsInEitherOrder) {
    EXPECT_DOUBLE_EQ(worse_magnitude(-0.11, 0.05), 0.11);
    EXPECT_DOUBLE_EQ(worse_magnitude(0.05, -0.11), 0.11);
    EXPECT_DOUBLE_EQ(worse_magnitude(0.09, 0.02), 0.09);
    EXPECT_DOUBLE_EQ(worse_magnitude(0.02, 0.09), 0.09);
}

TEST(BiasSupply, AcTableWithRepeatedHeaders) {
    std::string path = write("ac.txt",
                             " frequency  i(vtp)  i(vtp)  v(x)  v(x)\n"
                             " 1.0e3  -2.0e-6  1.0e-9  0.5 0\n"
                             " frequency  i(vtp)  i(vtp)  v(x)  v(x)\n"
                             " 2.0e7  0  3.0e-6  0.1 0.2\n");
    AcTable t = read_ac(path);
    ASSERT_EQ(t.frequency.size(), 2u);
    // 1 V on VDD, 400 uA: -2 uA is -0.005 % for 10 mV; 3 uA at 90 deg is 0.0075 %
    EXPECT_NEAR(ac_answer_pct(t, "i(vtp)", 1e3, 400e-6).real(), -0.005, 1e-12);
    std::complex<double> r = ac_answer_pct(t, "i(vtp)", 20e6, 400e-6);
    EXPECT_NEAR(std::abs(r), 0.0075, 1e-12);
    EXPECT_NEAR(std::arg(r), std::acos(-1.0) / 2, 1e-12);
    EXPECT_ERROR_WITH(ac_answer_pct(t, "i(vtp)", 3e6, 400e-6), "no row at 3e+06 Hz");
    EXPECT_ERROR_WITH(ac_answer_pct(t, "i(vtq)", 1e3, 400e-6), "no vector");
}

TEST(BiasSupply, GarbledAcFails) {
    EXPECT_ERROR_WITH(read_ac(testing::TempDir() + "/no_such_ac.txt"), "cannot open");
    EXPECT_ERROR_WITH(read_ac(write("ac_half.txt", " frequency i(vtp)\n 1e3 1\n")), "expected a header");
    EXPECT_ERROR_WITH(read_ac(write("ac_short.txt", " frequency i(vtp) i(vtp)\n 1e3 1\n")), "2 columns, expected 3");
    EXPECT_ERROR_WITH(read_ac(write("ac_nan.txt", " frequency i(vtp) i(vtp)\n 1e3 nan 0\n")), "not a number");
    EXPECT_ERROR_WITH(read_ac(write("ac_other.txt", " frequency a a\n 1e3 1 0\n frequency b b\n")), "differs");
    EXPECT_ERROR_WITH(read_ac(write("ac_empty.txt", " frequency a a\n")), "no data rows");
}

TEST(BiasNoise, TotalAndSharesAtOneFrequency) {
    // devices a (3 and 4 in parts: 5) and r (12); total 13 nV at 1 MHz; the parts are not devices
    std::string path = write("noise.txt",
                             "frequency inoise_spectrum onoise_spectrum onoise_n.x.a onoise_n.x.a_id "
                             "onoise_n.x.a_1overf onoise_r.x.r onoise_r.x.r_thermal\n"
                             "1e5 1 26e-9 10e-9 6e-9 8e-9 24e-9 24e-9\n"
                             "1e6 1 13e-9 5e-9 3e-9 4e-9 12e-9 12e-9\n");
    NoiseAt n = noise_at(read_table(path), 1e6);
    EXPECT_NEAR(n.total, 13e-9, 1e-18);
    ASSERT_EQ(n.shares.size(), 2u);
    EXPECT_EQ(n.shares[0].device, "r.x.r");  // largest first
    EXPECT_NEAR(n.shares[0].density, 12e-9, 1e-18);
    EXPECT_EQ(n.shares[1].device, "n.x.a");
    EXPECT_NEAR(noise_at(read_table(path), 1e5).total, 26e-9, 1e-18);
    EXPECT_ERROR_WITH(noise_at(read_table(path), 1e7), "no row at");
}

TEST(BiasNoise, SharesMustAddUp) {
    // a total twice the devices' (or their powers taken as densities) fails
    std::string path = write("noise_bad.txt",
                             "frequency onoise_spectrum onoise_n.x.a onoise_r.x.r\n1e6 26e-9 5e-9 12e-9\n");
    EXPECT_ERROR_WITH(noise_at(read_table(path), 1e6), "add up");
    std::string none = write("noise_none.txt", "frequency onoise_spectrum\n1e6 26e-9\n");
    EXPECT_ERROR_WITH(noise_at(read_table(none), 1e6), "no device columns");
    std::string neg = write("noise_neg.txt", "frequency onoise_spectrum onoise_n.x.a\n1e6 5e-9 -5e-9\n");
    EXPECT_ERROR_WITH(noise_at(read_table(neg), 1e6), "not a density");
}

TEST(BiasStart, OperatingPointRow) {
    Table op = read_table(write("op.txt", " a i(vtm) v(vmid)\n 1 4.2e-4 0.345\n"));
    Vec s = solved_values(op, {"v(vmid)", "i(vtm)"});
    EXPECT_DOUBLE_EQ(s[0], 0.345);
    EXPECT_DOUBLE_EQ(s[1], 4.2e-4);
    EXPECT_ERROR_WITH(solved_values(op, {"i(vxx)"}), "no column");
    Table two = read_table(write("op2.txt", " a i(vtm)\n 1 4.2e-4\n 2 4.3e-4\n"));
    EXPECT_ERROR_WITH(solved_values(two, {"i(vtm)"}), "the operating point has one");
}
