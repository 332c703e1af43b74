#include <gtest/gtest.h>

#include <fstream>
#include <limits>
#include <sstream>

#include "common.hpp"
#include "measure.hpp"
#include "pump.hpp"

using namespace measure;

namespace {

std::string text_of(const std::string& path) {
    std::ifstream in(path);
    std::stringstream s;
    s << in.rdbuf();
    return s.str();
}

const char* filter = R"(* a filter as the project writes it
.subckt lpf VCTRL VMID PRESET PRESETB VDD VSS
R1 VCTRL C1N {10k*rscale}
C1 C1N VDD {13p*cscale}
C2 VCTRL VDD {0.65p*cscale} $ comment
Cw_c1n C1N VSS {cwire}
Cw_vctrl VCTRL VSS {cwire}
Npv1 VCTRL PRESET VMID VSS nmos_rvt l=40n nfin=64
Npc2 C1N PRESETB VMID VDD pmos_rvt
+ l=80n nfin=32
.ends lpf
)";

std::string with(const std::string& line) {
    std::string t = filter;
    return t.insert(t.find(".ends"), line + "\n");
}

// q = q0 + k_up (s - d_up) for s > d_up, q0 + k_dn (s + d_dn) for s < -d_dn, q0 between: a dead zone d each side
Vec dead(const Vec& skew, double up, double dn, double q0, double d_up, double d_dn) {
    Vec q;
    for (double s : skew) {
        double shifted = s > 0 ? std::max(0.0, s - d_up) : std::min(0.0, s + d_dn);
        q.push_back(q0 + (s > 0 ? up : dn) * shifted);
    }
    return q;
}

const Vec seq{0, 0, 2e-12, -2e-12, 5e-12, -5e-12, 10e-12, -10e-12, 20e-12, -20e-12,
              100e-12, -100e-12, 200e-12, -200e-12, 300e-12, -300e-12, 0, 0};

// a wave that steps through `levels` at the times `at` with 1 ps edges, starting at `from`
Vec steps(const Vec& t, double from, const Vec& at) {
    Vec v;
    for (double x : t) {
        double level = from;
        for (double a : at)
            if (x >= a + 1e-12)
                level = level == 0 ? 0.7 : 0.0;
            else if (x > a)
                level = (level == 0 ? (x - a) / 1e-12 : 1 - (x - a) / 1e-12) * 0.7;
        v.push_back(level);
    }
    return v;
}

}  // namespace

TEST(FilterCaps, EachNodesCapacitanceWithTheCornersScale) {
    FilterCaps c = filter_caps(filter, "inline", 1.1, 0.15e-15);
    EXPECT_NEAR(c.vctrl, 0.65e-12 * 1.1 + 0.15e-15, 1e-20);
    EXPECT_NEAR(c.c1node, 13e-12 * 1.1 + 0.15e-15, 1e-20);
    FilterCaps s = filter_caps(filter, "inline", 0.9, 0.0);
    EXPECT_NEAR(s.vctrl, 0.585e-12, 1e-20);
    EXPECT_NEAR(s.c1node, 11.7e-12, 1e-20);
}

TEST(FilterCaps, TheProjectsFilter) {
    FilterCaps c = read_filter_caps(std::string(PLL_SOURCE_DIR) + "/spice/lpf.sp", 1.0, 0.15e-15);
    EXPECT_NEAR(c.vctrl, 1.105e-12 + 0.15e-15, 1e-20);
    EXPECT_NEAR(c.c1node, 22.1e-12 + 0.15e-15, 1e-20);
}

TEST(FilterCaps, ACapacitorAddedToEitherSupplyCounts) {
    FilterCaps c = filter_caps(with("C3 VSS VCTRL 0.2p"), "inline", 1.0, 0.0);
    EXPECT_NEAR(c.vctrl, 0.85e-12, 1e-20);
    FilterCaps d = filter_caps(with("C4 C1N VDD c={1p*cscale}"), "inline", 2.0, 0.0);
    EXPECT_NEAR(d.c1node, 28e-12, 1e-20);
}

TEST(FilterCaps, UnknownElementsFail) {
    EXPECT_ERROR_WITH(filter_caps(with("L1 VCTRL C1N 1n"), "x.sp", 1, 0), "x.sp:11: element 'L1' not known");
    EXPECT_ERROR_WITH(filter_caps(with("C3 VCTRL C1N 1p"), "x.sp", 1, 0), "not from VCTRL or the C1 node to a supply");
    EXPECT_ERROR_WITH(filter_caps(with("R2 C1N VSS 1k"), "x.sp", 1, 0), "does not touch VCTRL");
    EXPECT_ERROR_WITH(filter_caps(with("R2 VCTRL VSS 1k"), "x.sp", 1, 0), "exactly one resistor");
    EXPECT_ERROR_WITH(filter_caps(with("Nx VCTRL VDD VSS VSS nmos_lvt"), "x.sp", 1, 0), "not a preset gate");
    EXPECT_ERROR_WITH(filter_caps(with("xsub VCTRL VDD other"), "x.sp", 1, 0), "element 'xsub' not known");
    EXPECT_ERROR_WITH(read_filter_caps(case_file("lpf_unknown.sp"), 1, 0), "element 'V1' not known");
}

TEST(FilterCaps, GarbledOrMissingFails) {
    EXPECT_ERROR_WITH(filter_caps(with("C3 VCTRL VSS {2q*cscale}"), "x.sp", 1, 0), "'2q' is not a number");
    EXPECT_ERROR_WITH(filter_caps(with("C3 VCTRL VSS {2p*vscale}"), "x.sp", 1, 0), "'vscale' is not a number");
    EXPECT_ERROR_WITH(filter_caps(with("C3 VCTRL VSS 2p m=2"), "x.sp", 1, 0), "needs two nodes and one value");
    EXPECT_ERROR_WITH(filter_caps(".subckt pfd A B\n.ends\n", "x.sp", 1, 0), "x.sp: no '.subckt lpf'");
    EXPECT_ERROR_WITH(filter_caps(".subckt lpf VCTRL VMID PRESET PRESETB VDD VSS\nR1 VCTRL N 1k\n", "x.sp", 1, 0),
                      "has no '.ends'");
    EXPECT_ERROR_WITH(filter_caps(".subckt lpf VCTRL VMID PRESET PRESETB VDD VSS\nR1 VCTRL N 1k\nC2 VCTRL VDD 1p\n.ends\n",
                                  "x.sp", 1, 0),
                      "no capacitor on the C1 node");
    EXPECT_ERROR_WITH(filter_caps(filter, "x.sp", 0, 0), "cscale must be positive");
    EXPECT_ERROR_WITH(read_filter_caps(case_file("no_such.sp"), 1, 0), "cannot open");
    EXPECT_ERROR_WITH(read_filter_caps(case_file("empty.txt"), 1, 0), "no '.subckt lpf'");
}

TEST(PumpFigures, LeadWindowsFromEachEdgeToTheNext) {
    auto w = lead_windows({5e-9, 9e-9, 13e-9}, 1.2e-9);
    ASSERT_EQ(w.size(), 2u);
    EXPECT_DOUBLE_EQ(w[0].start, 3.8e-9);
    EXPECT_DOUBLE_EQ(w[0].stop, 7.8e-9);
    EXPECT_DOUBLE_EQ(w[1].start, 7.8e-9);
    EXPECT_DOUBLE_EQ(w[1].stop, 11.8e-9);
    EXPECT_ERROR_WITH(lead_windows({5e-9}, 1e-9), "fewer than two edges");
}

TEST(PumpFigures, DcCurrentIsTheMean) {
    EXPECT_NEAR(dc_current(40e-6, 38e-6), 39e-6, 1e-15);
    EXPECT_NEAR(dc_current(38e-6, 40e-6), 39e-6, 1e-15);
    EXPECT_ERROR_WITH(dc_current(-40e-6, 38e-6), "positive");
    EXPECT_ERROR_WITH(dc_current(40e-6, std::nan("")), "positive");
}

TEST(PumpFigures, WorstSlopeErrorIsTheLargerMagnitude) {
    EXPECT_DOUBLE_EQ(worst_slope_error_pct(-3.0, 2.0), 3.0);
    EXPECT_DOUBLE_EQ(worst_slope_error_pct(2.0, -3.0), 3.0);
    EXPECT_DOUBLE_EQ(worst_slope_error_pct(1.5, -0.5), 1.5);
    EXPECT_DOUBLE_EQ(worst_slope_error_pct(-0.5, -1.5), 1.5);
    EXPECT_ERROR_WITH(worst_slope_error_pct(std::nan(""), 1), "not finite");
}

TEST(PumpFigures, SlopesLeaveOutTheSmallSkews) {
    // a 2 ps dead zone each side: through the small skews the slope would read low
    Vec q = dead(seq, 40e-6, 36e-6, 0.05e-15, 2e-12, 2e-12);
    PumpTransfer p = pump_transfer(seq, q, 0.5e-12, 50e-12);
    // least squares through (0, q0) over 100, 200, 300 ps of k (s - 2 ps): k (1 - 2 ps * 600 ps / 140000 ps^2)
    EXPECT_NEAR(p.up_slope, 40e-6 * (1 - 2.0 * 600 / 140000), 1e-12);
    EXPECT_NEAR(p.dn_slope, 36e-6 * (1 - 2.0 * 600 / 140000), 1e-12);
    EXPECT_NEAR(p.offset, 0.05e-15, 1e-24);
    PumpTransfer all = pump_transfer(seq, q, 0.5e-12);
    EXPECT_LT(all.up_slope, p.up_slope);
    EXPECT_ERROR_WITH(pump_transfer(seq, q, 0.5e-12, 400e-12), "each sign needs a point");
    EXPECT_ERROR_WITH(pump_transfer(seq, q, 0.5e-12, -1), "negative least skew");
}

TEST(PumpFigures, DeadZoneAtFivePicoseconds) {
    // up side 1 ps of dead zone (charge 4/5 of the slope's at +5 ps), dn side 0.5 ps (9/10 at -5 ps)
    const double q0 = 0.1e-15;
    PumpTransfer p{40e-6, 36e-6, q0};
    EXPECT_NEAR(deadzone_pct(seq, dead(seq, 40e-6, 36e-6, q0, 1e-12, 0.5e-12), p, 5e-12, 1e-12), 20.0, 1e-9);
    EXPECT_NEAR(deadzone_pct(seq, dead(seq, 40e-6, 36e-6, q0, 0.5e-12, 1e-12), p, 5e-12, 1e-12), 20.0, 1e-9);
    EXPECT_NEAR(deadzone_pct(seq, dead(seq, 40e-6, 36e-6, q0, 0.25e-12, 0.5e-12), p, 5e-12, 1e-12), 10.0, 1e-9);
    EXPECT_NEAR(deadzone_pct(seq, dead(seq, 40e-6, 36e-6, q0, 0.5e-12, 0.25e-12), p, 5e-12, 1e-12), 10.0, 1e-9);
    // no dead zone, the offset taken off first: 0
    EXPECT_NEAR(deadzone_pct(seq, dead(seq, 40e-6, 36e-6, q0, 0, 0), p, 5e-12, 1e-12), 0.0, 1e-9);
    // too much charge counts as well: 5 ps giving 6 ps worth on the dn side
    Vec q = dead(seq, 40e-6, 36e-6, q0, 0, 0);
    q[5] = q0 - 36e-6 * 6e-12;
    EXPECT_NEAR(deadzone_pct(seq, q, p, 5e-12, 1e-12), 20.0, 1e-9);
}

TEST(PumpFigures, DeadZoneNeedsBothSigns) {
    Vec s{0, 5e-12, 100e-12, -100e-12}, q{0, 0.2e-15, 4e-15, -4e-15};
    EXPECT_ERROR_WITH(deadzone_pct(s, q, {40e-6, 40e-6, 0}, 5e-12, 1e-12), "no point within tolerance of -skew");
    EXPECT_ERROR_WITH(deadzone_pct(s, q, {40e-6, 40e-6, 0}, 5e-12, 6e-12), "tolerance < skew");
    EXPECT_ERROR_WITH(deadzone_pct({5e-12, -5e-12}, q, {40e-6, 40e-6, 0}, 5e-12, 1e-12), "equal arrays");
    EXPECT_ERROR_WITH(deadzone_pct({5e-12, -5e-12}, {0.2e-15, -0.2e-15}, {40e-6, -40e-6, 0}, 5e-12, 1e-12),
                      "not positive");
}

TEST(PumpFigures, ResetPulseIsTheOverlapOfBothSwitches) {
    const Vec t = linspace(0, 8e-9, 8001);  // 1 ps
    // cycle 1 (REF at 1 ns): UP on 1.000-1.060 ns, DN on 1.010-1.070 ns: 50 ps
    // cycle 2 (REF at 5 ns): UP on 5.000-5.045 ns, DN on 5.005-5.050 ns: 40 ps
    Vec upb = steps(t, 0.7, {1.000e-9, 1.060e-9, 5.000e-9, 5.045e-9});
    Vec dn = steps(t, 0.0, {1.010e-9, 1.070e-9, 5.005e-9, 5.050e-9});
    Vec p = reset_pulses(t, upb, dn, 0.7, {1e-9, 5e-9}, 4e-9);
    ASSERT_EQ(p.size(), 2u);
    EXPECT_NEAR(p[0], 50e-12, 0.01e-12);
    EXPECT_NEAR(p[1], 40e-12, 0.01e-12);
    EXPECT_NEAR(least_reset_pulse(t, upb, dn, 0.7, {1e-9, 5e-9}, {0, 0}, 0.5e-12, 4e-9), 40e-12, 0.01e-12);
    EXPECT_NEAR(least_reset_pulse(t, upb, dn, 0.7, {5e-9, 1e-9}, {0, 0}, 0.5e-12, 4e-9), 40e-12, 0.01e-12);
    // only the zero-skew cycles count
    EXPECT_NEAR(least_reset_pulse(t, upb, dn, 0.7, {1e-9, 5e-9}, {0, 5e-12}, 0.5e-12, 4e-9), 50e-12, 0.01e-12);
    EXPECT_ERROR_WITH(least_reset_pulse(t, upb, dn, 0.7, {1e-9}, {2e-12}, 0.5e-12, 4e-9), "no REF edge at zero skew");
    // UPB and DN read the wrong way: the overlap runs to the next cycle
    EXPECT_GT(reset_pulses(t, dn, upb, 0.7, {1e-9}, 4e-9)[0], 1e-9);
    Vec quiet(t.size(), 0.0);
    EXPECT_ERROR_WITH(reset_pulses(t, upb, quiet, 0.7, {1e-9}, 4e-9), "no DN pulse");
}

TEST(PumpFigures, SettleErrorIsTheLargerBand) {
    Vec e = pump_settle_error({41e-6, 40e-6, 40e-6}, {40e-6, 40e-6, 0}, {0.352, 0.35, 0.35}, {0.35, 0.36, 0.35}, 0.02,
                              5e-3);
    EXPECT_NEAR(e[0], 1.25, 1e-9);  // 2.5% against 2%, over 2 mV against 5 mV
    EXPECT_NEAR(e[1], 2.0, 1e-9);   // 10 mV against 5 mV
    EXPECT_TRUE(std::isinf(e[2]));  // no DN current yet
    EXPECT_NEAR(pump_settle_error({39e-6}, {40e-6}, {0.35}, {0.35}, 0.02, 5e-3)[0], 1.25, 1e-9);
    EXPECT_ERROR_WITH(pump_settle_error({1}, {1, 2}, {1}, {1}, 0.02, 5e-3), "equal");
    EXPECT_ERROR_WITH(pump_settle_error({std::nan("")}, {1}, {1}, {1}, 0.02, 5e-3), "not finite");
}

TEST(PumpFigures, SettleTimeIsTheLastFallThroughOne) {
    const Vec t = linspace(0, 100e-9, 101);  // 1 ns
    Vec e(t.size(), 0.5);
    e[10] = 3;  // falls through 1 at 10.8 ns
    e[30] = 2;  // and at 30.6667 ns
    EXPECT_NEAR(settle_time(t, e, 0, 50e-9), 30.0e-9 + 2.0 / 3 * 1e-9, 1e-15);
    EXPECT_NEAR(settle_time(t, e, 20e-9, 50e-9), 10.0e-9 + 2.0 / 3 * 1e-9, 1e-15);
    EXPECT_ERROR_WITH(settle_time(t, e, 40e-9, 60e-9), "never left its band");
    EXPECT_DOUBLE_EQ(settle_time(t, e, 40e-9, 60e-9, true), 0.0);
    e[60] = std::numeric_limits<double>::infinity();  // inf: settled at the next sample
    EXPECT_NEAR(settle_time(t, e, 40e-9, 80e-9), 21e-9, 1e-15);
    e[79] = e[80] = 2;
    EXPECT_ERROR_WITH(settle_time(t, e, 40e-9, 80e-9), "not settled");
    EXPECT_ERROR_WITH(settle_time(t, e, 40e-9, 80e-9, true), "not settled");
    EXPECT_ERROR_WITH(settle_time(t, e, 50e-9, 120e-9), "outside the run");
    Vec late(t.begin() + 1, t.end()), e_late(e.begin() + 1, e.end());  // first sample at 1 ns
    EXPECT_ERROR_WITH(settle_time(late, e_late, 0, 20e-9), "outside the run");
}

TEST(PumpFigures, PumpSettlingTakesTheWorseTrimStep) {
    const Vec t = linspace(0, 600e-9, 6001);  // 0.1 ns
    auto error = [&](double a, double b, double c) {
        Vec e;
        for (double x : t) {
            // each step lands just after its window opens, as the bench's 20 ps trim ramps do
            double since = x <= 200.05e-9 ? x - a : x <= 400.05e-9 ? x - 200e-9 - b : x - 400e-9 - c;
            e.push_back(since < 0 ? 2.0 : 0.5);
        }
        return e;
    };
    PumpSettling s = pump_settling(t, error(45e-9, 6e-9, 9e-9), 200e-9);
    EXPECT_NEAR(s.power_up, 45e-9, 0.1e-9);
    EXPECT_NEAR(s.trim_to, 6e-9, 0.1e-9);
    EXPECT_NEAR(s.trim_back, 9e-9, 0.1e-9);
    EXPECT_NEAR(s.trim, 9e-9, 0.1e-9);
    PumpSettling r = pump_settling(t, error(45e-9, 9e-9, 6e-9), 200e-9);
    EXPECT_NEAR(r.trim, 9e-9, 0.1e-9);
    EXPECT_NEAR(r.trim_to, 9e-9, 0.1e-9);
    // a trim step that moves nothing fails, it does not read 0
    Vec still = error(45e-9, 6e-9, 9e-9);
    for (std::size_t i = 0; i < t.size(); ++i)
        if (t[i] > 200.05e-9 && t[i] <= 400.05e-9) still[i] = 0.5;
    EXPECT_ERROR_WITH(pump_settling(t, still, 200e-9), "never left its band after the step at 200");
}
