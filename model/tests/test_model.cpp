#include "filter.h"
#include "linear_loop.h"
#include "loop.h"
#include "netlist.h"
#include "oscillator.h"
#include "params.h"
#include "pump.h"
#include "runs.h"
#include "params_message.h"
#include "ripple.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <sstream>
#include <string>

using namespace pll;

namespace {

const std::string root = PLL_SOURCE_DIR;

const std::string header = R"(corner tt
temp_c 25
vdd_v 0.7
rscale 1.0
cscale 1.0
fref_hz 250e6
# no push rows: the pushing of every band is unknown
pfd_reset_s 66e-12
perr_delay_s 150e-12
div_delay_s 60e-12
pump 7 20e-6 21e-6 0.1e-15
pump 15 40e-6 42e-6 0.2e-15
osc 12 0.2 3.2e9
osc 12 0.35 3.5e9
osc 12 0.5 3.8e9
vctrl_cap 0.2 100e-15
vctrl_cap 0.5 160e-15
)";

const std::string lpf_vdd = R"(* filter
.subckt lpf VCTRL VMID PRESET PRESETB VDD VSS
R1 VCTRL C1N {10k*rscale}
C1 C1N VDD {13p*cscale}
C2 VCTRL VDD {0.65p*cscale}
Npv1 VCTRL PRESET VMID VSS nmos_rvt l=40n nfin=64 $ gate
.ends lpf
)";

}

TEST(Filter, ChargeSharingSettlesWithTheSeriesTimeConstant)
{
    // 13 pF in series with 0.65 pF through 10 kOhm: 6.19 ns; 1 V on C2 shares to 1/21 V
    Filter filter{10e3, 13e-12, 0.65e-12};
    EXPECT_NEAR(filter.tau(), 6.19e-9, 0.01e-9);
    filter.vctrl = 1.0;
    filter.advance(0, 6.19e-9);
    EXPECT_NEAR(filter.vctrl - filter.vc1, std::exp(-1.0), 2e-3);
    filter.advance(0, 1e-6);
    EXPECT_NEAR(filter.vctrl, 0.65 / 13.65, 1e-9);
    EXPECT_NEAR(filter.vc1, 0.65 / 13.65, 1e-9);
}

TEST(Filter, ConstantCurrentFromRest)
{
    // 20 uA for 50 ns: 73.26 mV on the total capacitance; R1 carries C1/(C1+C2) of 20 uA, 190.5 mV, of which
    // C1/(C1+C2) shows on VCTRL and C2/(C1+C2) below it on the C1 node
    Filter filter{10e3, 13e-12, 0.65e-12};
    filter.advance(20e-6, 50e-9);
    EXPECT_NEAR(filter.vctrl, 0.07326 + 0.95238 * 0.19048, 1e-4);
    EXPECT_NEAR(filter.vc1, 0.07326 - 0.04762 * 0.19048, 1e-4);

    Filter doubled{10e3, 13e-12, 0.65e-12};
    doubled.advance(40e-6, 50e-9);
    EXPECT_NEAR(doubled.vctrl, 2 * 0.25467, 2e-4);
}

TEST(Filter, ExactSolutionMatchesSmallSteps)
{
    Filter exact{10e3, 13e-12, 0.65e-12};
    exact.vctrl = 0.1;
    exact.advance(-35e-6, 3e-9);
    // forward Euler at 1 fs
    double vctrl = 0.1, vc1 = 0;
    for (int k = 0; k < 3000000; ++k) {
        double current = (vctrl - vc1) / 10e3;
        vctrl += (-35e-6 - current) * 1e-15 / 0.65e-12;
        vc1 += current * 1e-15 / 13e-12;
    }
    EXPECT_NEAR(exact.vctrl, vctrl, 1e-5);
    EXPECT_NEAR(exact.vc1, vc1, 1e-5);
}

TEST(LinearLoop, FirstCutOfThePlan)
{
    // 40 uA, 1.2 GHz/V, N 14: crossover near 5.5 MHz, margin 65 deg less 4 of sampling delay
    LinearLoop loop{40e-6, 1.2e9, 14, 10e3, 13e-12, 0.65e-12, 4e-9};
    EXPECT_NEAR(loop.crossover_hz(), 5.5e6, 0.4e6);
    EXPECT_NEAR(loop.phase_margin_deg(), 61, 2.5);
    EXPECT_GT(loop.bandwidth_hz(), 1.4 * loop.crossover_hz());
    EXPECT_LT(loop.bandwidth_hz(), 2.0 * loop.crossover_hz());
}

TEST(LinearLoop, TrimmedLoopOfTheReview)
{
    // 20 uA at 2.45 GHz/V: crossover about 5.3 MHz, bandwidth about 8.5 MHz, margin about 61 deg;
    // 40 uA: crossover 10 MHz, bandwidth 18 MHz, margin 55 deg
    LinearLoop trimmed{20e-6, 2.45e9, 14, 10e3, 13e-12, 0.65e-12, 4e-9};
    EXPECT_NEAR(trimmed.crossover_hz(), 5.3e6, 0.5e6);
    EXPECT_NEAR(trimmed.bandwidth_hz(), 8.5e6, 1.0e6);
    EXPECT_NEAR(trimmed.phase_margin_deg(), 61, 2.5);
    LinearLoop fast{40e-6, 2.45e9, 14, 10e3, 13e-12, 0.65e-12, 4e-9};
    EXPECT_NEAR(fast.crossover_hz(), 10e6, 1e6);
    EXPECT_NEAR(fast.bandwidth_hz(), 18e6, 2e6);
    EXPECT_NEAR(fast.phase_margin_deg(), 55, 2.5);
}

TEST(Params, ReadsAGoodFile)
{
    Params params = parse_params(header, "case.txt");
    EXPECT_EQ(params.corner, "tt");
    EXPECT_DOUBLE_EQ(params.vdd, 0.7);
    EXPECT_DOUBLE_EQ(params.pfd_reset, 66e-12);
    EXPECT_EQ(params.osc.size(), 3u);
    EXPECT_EQ(params.pump.size(), 2u);
}

TEST(Params, MissingRecordFailsNamingIt)
{
    std::string text = header;
    text.erase(text.find("div_delay_s"), std::string("div_delay_s 60e-12\n").size());
    std::string message = message_of(text);
    EXPECT_NE(message.find("div_delay_s"), std::string::npos) << message;
    EXPECT_NE(message.find("missing"), std::string::npos) << message;
}

TEST(Params, RepeatedRecordFailsNamingBothLines)
{
    std::string message = message_of(header + "vdd_v 0.665\n");
    EXPECT_NE(message.find("case.txt:18"), std::string::npos) << message;
    EXPECT_NE(message.find("vdd_v"), std::string::npos) << message;
    EXPECT_NE(message.find("line 3"), std::string::npos) << message;
    EXPECT_NE(message_of(header + "osc 12 0.35 3.6e9\n").find("repeated"), std::string::npos);
    EXPECT_NE(message_of(header + "pump 7 20e-6 20e-6 0\n").find("repeated"), std::string::npos);
}

TEST(Params, GarbledRecordFailsNamingIt)
{
    std::string message = message_of(header + "osc 12 0.4 3.6GHz\n");
    EXPECT_NE(message.find("case.txt:18"), std::string::npos) << message;
    EXPECT_NE(message.find("osc"), std::string::npos) << message;
    EXPECT_NE(message_of(header + "pump 7 20e-6\n").find("needs 4"), std::string::npos);
    EXPECT_NE(message_of(header + "osc 40 0.4 3.6e9\n").find("5-bit"), std::string::npos);
    EXPECT_NE(message_of(header + "kvco 2e9\n").find("unknown record 'kvco'"), std::string::npos);
    std::string nan = header;
    nan.replace(nan.find("fref_hz 250e6"), 13, "fref_hz nan");
    EXPECT_NE(message_of(nan).find("fref_hz"), std::string::npos);
    EXPECT_THROW(read_params(root + "/tests/cases/no_such_file.txt"), InputError);
}

TEST(Netlist, ProjectFilterReturnsToVdd)
{
    FilterValues filter = read_filter(root + "/spice/lpf.sp", 1.15, 1.10);
    EXPECT_EQ(filter.ret, Return::vdd);
    EXPECT_NEAR(filter.r1, 6.762e3, 1e-6);
    EXPECT_NEAR(filter.c1, 24.31e-12, 1e-18);
    EXPECT_NEAR(filter.c2, 1.2155e-12, 1e-18);
}

TEST(Netlist, BothReturnNodes)
{
    FilterValues vdd = parse_filter(lpf_vdd, "lpf.sp", 1.0, 1.0);
    EXPECT_EQ(vdd.ret, Return::vdd);
    EXPECT_NEAR(vdd.c1, 13e-12, 1e-20);
    std::string text = lpf_vdd;
    text.replace(text.find("C1N VDD"), 7, "C1N VSS");
    text.replace(text.find("VCTRL VDD"), 9, "VCTRL VSS");
    FilterValues vss = parse_filter(text, "lpf.sp", 1.0, 1.0);
    EXPECT_EQ(vss.ret, Return::vss);
    EXPECT_NEAR(vss.r1, 10e3, 1e-9);
}

TEST(Netlist, BadFilterFails)
{
    std::string mixed = lpf_vdd;
    mixed.replace(mixed.find("VCTRL VDD"), 9, "VCTRL VSS");
    EXPECT_THROW(parse_filter(mixed, "lpf.sp", 1, 1), InputError);
    std::string garbled = lpf_vdd;
    garbled.replace(garbled.find("{13p*cscale}"), 12, "{13q*cscale}");
    EXPECT_THROW(parse_filter(garbled, "lpf.sp", 1, 1), InputError);
    std::string missing = lpf_vdd;
    missing.erase(missing.find("C2 VCTRL"), std::string("C2 VCTRL VDD {0.65p*cscale}\n").size());
    EXPECT_THROW(parse_filter(missing, "lpf.sp", 1, 1), InputError);
    std::string elsewhere = lpf_vdd;
    elsewhere.replace(elsewhere.find("C1N VDD"), 7, "C1N VMID");
    EXPECT_THROW(parse_filter(elsewhere, "lpf.sp", 1, 1), InputError);
    EXPECT_THROW(parse_filter("* nothing\n", "lpf.sp", 1, 1), InputError);
}

namespace {

std::string project_filter()
{
    std::ifstream file(root + "/spice/lpf.sp");
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// the project's filter with `line` added before `.ends lpf`: the reader's message, empty if it read it
std::string added(const std::string& line)
{
    std::string text = project_filter();
    text.insert(text.find(".ends lpf"), line + "\n");
    try {
        parse_filter(text, "lpf.sp", 1, 1);
    } catch (const InputError& error) {
        return error.what();
    }
    return "";
}

}

TEST(Netlist, ProjectFilterReturnedToVssIsReadSo)
{
    // the planted fault filter_return: both capacitors to VSS, gates and wire loads as they are
    std::string text = project_filter();
    text.replace(text.find("C1 C1N VDD"), 10, "C1 C1N VSS");
    text.replace(text.find("C2 VCTRL VDD"), 12, "C2 VCTRL VSS");
    FilterValues vss = parse_filter(text, "lpf.sp", 1, 1);
    EXPECT_EQ(vss.ret, Return::vss);
    EXPECT_NEAR(vss.c1, 22.1e-12, 1e-20);
    EXPECT_NEAR(vss.c2, 1.105e-12, 1e-20);
}

TEST(Netlist, ElementsTheModelLeavesOutFail)
{
    EXPECT_EQ(added(""), "");
    // the review's case: a third capacitor on VCTRL, returned to VSS
    std::string third = added("C3 VCTRL VSS {0.65p*cscale}");
    EXPECT_NE(third.find("lpf.sp:"), std::string::npos) << third;
    EXPECT_NE(third.find("element 'C3' in '.subckt lpf' is not modelled"), std::string::npos) << third;
    for (const char* line : {
             "R2 C1N VSS 1meg",                                  // a leak from the C1 node
             "R3 VCTRL C1N 10k",                                 // a second R1
             "Cw_big VCTRL VSS {0.65p*cscale}",                  // a wire load that is not one
             "Cw_vmid VMID VSS {cwire}",                         // a wire load off the filter's nodes
             "Npv3 VCTRL PRESET VSS VSS nmos_rvt l=40n nfin=8",  // a gate to VSS, not VMID
             "Npv4 VCTRL VDD VMID VSS nmos_rvt l=40n nfin=8",    // a gate not driven by PRESET
             "Dleak VSS VCTRL dmodel",                           // a diode
             "Xextra VCTRL VSS cap_cell",                        // a subcircuit
             "Ileak VCTRL VSS 1n",                               // a current source
             "Eamp VCTRL VSS C1N VSS 1",                         // a controlled source
         }) {
        std::string message = added(line);
        EXPECT_NE(message.find("is not modelled"), std::string::npos) << line << ": '" << message << "'";
    }
    EXPECT_NE(added(".param cwire=1p").find("the model reads elements only"), std::string::npos);
    EXPECT_NE(added(".include other.sp").find("the model reads elements only"), std::string::npos);
    // a preset gate and a wire load of the kinds the filter holds are read
    EXPECT_EQ(added("Npv5 VMID PRESETB C1N VDD pmos_rvt l=80n nfin=4"), "");
    EXPECT_EQ(added("Cw_extra VSS VCTRL {cwire}"), "");
}

TEST(Tables, OscillatorAndPumpInterpolate)
{
    Params params = parse_params(header, "case.txt");
    OscTable osc(params.osc);
    EXPECT_NEAR(osc.frequency(12, 0.275), 3.35e9, 1);
    EXPECT_NEAR(osc.frequency(12, 0.6), 3.8e9, 1);
    EXPECT_NEAR(osc.slope(12, 0.3), 2e9, 1e3);
    EXPECT_THROW(osc.slope(3, 0.3), InputError);
    EXPECT_NEAR(*osc.lock_voltage(12, 3.4e9, 0.2, 0.5), 0.3, 1e-12);
    EXPECT_FALSE(osc.lock_voltage(12, 3.9e9, 0.2, 0.5));
    EXPECT_THROW(osc.frequency(3, 0.35), InputError);

    PumpGain mid = pump_at(params, 11);
    EXPECT_NEAR(mid.up_slope, 30e-6, 1e-12);
    EXPECT_NEAR(mid.dn_slope, 31.5e-6, 1e-12);
    EXPECT_NEAR(mid.offset, 0.15e-15, 1e-24);
    EXPECT_THROW(pump_at(params, 20), InputError);
    EXPECT_THROW(pump_at(params, 3), InputError);
}

TEST(Loop, PumpChargeFollowsEachSignsSlope)
{
    Params params = parse_params(header, "case.txt");
    FilterValues filter = parse_filter(lpf_vdd, "lpf.sp", 1, 1);
    for (double skew : {100e-12, -100e-12, 0.0}) {
        Loop loop(params, filter, Stimulus{});
        LogicOut codes;
        codes.bias_en = true;
        codes.hold = true;
        codes.div_rstb = true;
        codes.band = 12;
        codes.trim = 15;
        codes.mdiv = 1;
        loop.set_codes(codes);
        loop.preset_state(0.35, 8e-9 + skew);
        loop.run_until(6e-9);
        codes.hold = false;
        loop.set_codes(codes);
        double before = loop.charge();
        loop.run_until(10e-9);
        double expected = 0.2e-15 + (skew > 0 ? 40e-6 : 42e-6) * skew;
        EXPECT_NEAR(loop.charge() - before, expected, 0.01 * std::abs(expected) + 1e-19) << skew;
    }
}

TEST(Loop, PhaseStepSettlesWithTheRightSign)
{
    Design design{read_params(root + "/tests/cases/model_tt.txt"), read_filter(root + "/spice/lpf.sp", 1, 1)};
    OscTable osc(design.params.osc);
    double vctrl = *osc.lock_voltage(12, 3.5e9, 0.2, 0.5);
    // trim 13 (35 uA): about the table's Icp Kvco / N, 34 uA x 2.45 GHz/V / 14, for the filter at 1/1.7 of the first
    // cut's impedance
    StepResult step = step_run(design, 14, 12, 13, vctrl, 100e-12, 150);
    ASSERT_GE(step.phases.errors.size(), 149u);
    EXPECT_NEAR(step.phases.errors[0], 100e-12, 1e-12);
    // FB lagging pumps up: the next error is smaller and of the same sign
    EXPECT_LT(step.phases.errors[1], step.phases.errors[0]);
    EXPECT_GT(step.phases.errors[1], 0);
    // the undershoot returns on the zero's tail (R1 C1 = 130 ns)
    EXPECT_LT(std::abs(step.phases.errors.back()), 2e-12);
    EXPECT_GT(step.settle_cycles, 2);
    EXPECT_LT(step.settle_cycles, 40);
}

TEST(Loop, ColdStartTraceIsTheColdStartEdgeByEdge)
{
    // the traced run is cold_start's (same lock time, codes and VCTRL), one row a REF period from the start, FB - REF
    // only from HOLD's release on and within 20 ps at the end, VCTRL at VMID under PRESET, OUTEN only with LOCK;
    // a swapped sign of FB - REF, or codes from before the edge, fail
    Design design{read_params(root + "/tests/cases/model_tt.txt"), read_filter(root + "/spice/lpf.sp", 1, 1)};
    ColdStartOptions options;
    options.ratio = 14;
    ColdStart plain = cold_start(design, options);
    ColdStartTrace trace = cold_start_trace(design, options);
    ASSERT_TRUE(plain.locked) << plain.failure;
    EXPECT_DOUBLE_EQ(trace.result.lock_us(), plain.lock_us());
    EXPECT_EQ(trace.result.band, plain.band);
    EXPECT_EQ(trace.result.trim, plain.trim);
    EXPECT_DOUBLE_EQ(trace.result.vctrl, plain.vctrl);

    const auto& rows = trace.rows;
    double tref = 1 / design.params.fref;
    ASSERT_GT(rows.size(), size_t(options.run / tref) - 2);
    EXPECT_GE(rows.front().ref_edge, plain.start);
    EXPECT_LT(rows.front().ref_edge, plain.start + tref);
    size_t release = 0;
    while (release < rows.size() && rows[release].codes.hold)
        ++release;
    ASSERT_LT(release, rows.size());
    for (size_t k = 1; k < rows.size(); ++k)
        EXPECT_NEAR(rows[k].ref_edge - rows[k - 1].ref_edge, tref, 1e-12);
    for (size_t k = 0; k < rows.size(); ++k) {
        EXPECT_EQ(std::isnan(rows[k].phase_error), k < release || k + 1 == rows.size()) << k;
        EXPECT_TRUE(!rows[k].codes.outen || rows[k].codes.lock) << k;
    }
    EXPECT_NEAR(rows[release - 1].vctrl, design.params.vdd / 2, 5e-3);
    EXPECT_LT(std::abs(rows[rows.size() - 2].phase_error), 20e-12);
    EXPECT_NEAR(rows.back().vctrl, plain.vctrl, 1e-3);
    EXPECT_EQ(rows.back().codes.band, plain.band);
    EXPECT_TRUE(rows.back().codes.lock && rows.back().codes.outen);
    // the codes after the edge's own update
    size_t lock = 0;
    while (!rows[lock].codes.lock)
        ++lock;
    EXPECT_GE(rows[lock].ref_edge, plain.lock_rise);
    EXPECT_LT(rows[lock].ref_edge, plain.lock_rise + tref / 2);

    // FB lagging pumps up: far from lock VCTRL moves the error's way by the next edge
    int judged = 0;
    for (size_t k = release; k + 2 < rows.size(); ++k)
        if (std::abs(rows[k].phase_error) > 100e-12) {
            EXPECT_GT((rows[k + 1].vctrl - rows[k].vctrl) * rows[k].phase_error, 0) << k;
            ++judged;
        }
    EXPECT_GT(judged, 5);
}

TEST(Loop, SupplyRippleReachesTheOscillatorOnlyThroughAVssReturn)
{
    // no answer on any path: with the capacitors on VDD the control voltage follows the supply and CLKOUT stays
    // clean; on VSS the tuning element sees the ripple through Kvco (2.2 GHz/V, 10 mV at 20 MHz: about 100 ps peak
    // to peak above the loop's bandwidth)
    Params params = read_params(root + "/tests/cases/model_tt.txt");
    for (auto* rows : {&params.supply_ring, &params.supply_div, &params.supply_out})
        for (auto& row : *rows)
            row.second = {0, 0};
    std::string text = lpf_vdd;
    Design vdd{params, parse_filter(text, "lpf.sp", 1, 1)};
    text.replace(text.find("C1N VDD"), 7, "C1N VSS");
    text.replace(text.find("VCTRL VDD"), 9, "VCTRL VSS");
    Design vss{params, parse_filter(text, "lpf.sp", 1, 1)};
    OscTable osc(params.osc);
    double vctrl = *osc.lock_voltage(12, 3.5e9, 0.2, 0.5);
    EXPECT_LT(supply_jitter_preset(vdd, 14, 12, 7, vctrl), 1e-15);
    double rippled = supply_jitter_preset(vss, 14, 12, 7, vctrl);
    EXPECT_GT(rippled, 60e-12);
    EXPECT_LT(rippled, 160e-12);
    // on a VSS return the ring's own answer in phase adds to the tuning element's (f falls as VDD rises) when it
    // has the same sign and takes from it when it has the other
    params.supply_ring[12] = {-1.0e9, 0};
    Design adds{params, vss.filter};
    params.supply_ring[12] = {1.0e9, 0};
    Design takes{params, vss.filter};
    EXPECT_GT(supply_jitter_preset(adds, 14, 12, 7, vctrl), 1.2 * rippled);
    EXPECT_LT(supply_jitter_preset(takes, 14, 12, 7, vctrl), 0.8 * rippled);
    // another band's answer does not serve band 12; the settled pushing is not used for the ripple
    params.supply_ring.erase(12);
    params.kvdd[12] = 1e9;
    Design other{params, vdd.filter};
    try {
        supply_jitter_preset(other, 14, 12, 7, vctrl);
        ADD_FAILURE() << "no error for a band without its supply answer";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("no 'supply_ring' record for band 12"), std::string::npos)
            << error.what();
    }
}

TEST(Params, PushRowsGiveEachBandItsPushing)
{
    // band 12: +40 MHz/V with a curvature; band 20: -90 MHz/V; VCTRL moved with VDD from 0.33 and 0.41 V
    std::string text = header;
    for (double vdd : {0.665, 0.69, 0.695, 0.705, 0.71, 0.735}) {
        double x = vdd - 0.7;
        char line[160];
        std::snprintf(line, sizeof line, "push 12 %.6f %.6f %.9e\npush 20 %.6f %.6f %.9e\n", 0.33 + x, vdd,
                      3.5e9 + 40e6 * x - 2e9 * x * x, 0.41 + x, vdd, 3.1e9 - 90e6 * x);
        text += line;
    }
    Params params = parse_params(text, "case.txt");
    EXPECT_NEAR(kvdd_of(params, 12), 40e6, 1e3);
    EXPECT_NEAR(kvdd_of(params, 20), -90e6, 1e3);
    try {
        kvdd_of(params, 13);
        ADD_FAILURE() << "no error for a band without push rows";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("no 'push' rows for band 13"), std::string::npos) << error.what();
    }
}

TEST(Params, PushRowsThatDoNotFitFail)
{
    // one side of the supply only, VDD - VCTRL not held, a missing field, the old single pushing
    std::string one_side = header + "push 12 0.33 0.70 3.5e9\npush 12 0.335 0.705 3.5e9\npush 12 0.34 0.71 3.5e9\n"
                                    "push 12 0.365 0.735 3.5e9\npush 12 0.295 0.665 3.5e9\n";
    EXPECT_NE(message_of(one_side).find("both sides"), std::string::npos) << message_of(one_side);
    std::string unheld = header + "push 12 0.33 0.69 3.5e9\npush 12 0.33 0.71 3.5e9\n";
    EXPECT_NE(message_of(unheld).find("does not hold VDD - VCTRL"), std::string::npos) << message_of(unheld);
    EXPECT_NE(message_of(header + "push 12 0.33 0.70\n").find("needs 4"), std::string::npos);
    EXPECT_NE(message_of(header + "kvdd_hz_per_v 4e7\n").find("'push' rows"), std::string::npos);
}

namespace {

// the tt bench file with every supply answer zero but `ring`, `div` and `out` in every band
Design answered(const SupplyAnswer& ring, const SupplyAnswer& div, const SupplyAnswer& out)
{
    Params params = read_params(root + "/tests/cases/model_tt_bench.txt");
    for (int band = 0; band < 32; ++band) {
        params.supply_ring[band] = ring;
        params.supply_div[band] = div;
        params.supply_out[band] = out;
    }
    return {params, read_filter(root + "/spice/lpf.sp", params.rscale, params.cscale)};
}

// the 20 MHz component of a run's time error: amplitude and phase (deg) against the ripple's sine
std::pair<double, double> component(const RippleRun& run, double origin)
{
    measure::HarmonicFit fit = measure::fit_harmonics(run.t, run.error, ripple_hz, origin);
    return {fit.amplitude(1), std::atan2(fit.quadrature[0], fit.in_phase[0]) * 180 / std::acos(-1.0)};
}

}

TEST(Loop, SupplyJitterOfTheRingAloneFollowsTheLinearLoop)
{
    // 1 GHz/V at 20 MHz, in phase, then in quadrature: 10 MHz peak, 10 / (2 pi 20) = 0.0796 cycle peak at 3.5 GHz,
    // 45.5 ps peak to peak free running, times |1 - H| = |1 / (1 + G)| at 20 MHz for the loop at the cold start's
    // codes, within 6%; swapped, the error's phase moves by +90 deg (within 5 deg): a quadrature term of the
    // wrong sign moves it by -90 deg, a pp taken from one end or halved or doubled lies outside 6%
    const double pi = std::acos(-1.0);
    Design in_phase = answered({1e9, 0}, {0, 0}, {0, 0});
    Design quadrature = answered({0, 1e9}, {0, 0}, {0, 0});
    ColdStartOptions start;
    start.ratio = 14;
    ColdStart lock = cold_start(in_phase, start);
    ASSERT_TRUE(lock.locked) << lock.failure;
    const Params& params = in_phase.params;
    OscTable osc(params.osc);
    LinearLoop loop{pump_at(params, lock.trim).icp(), osc.slope(lock.band, lock.vctrl), 14.0, in_phase.filter.r1,
                    in_phase.filter.c1, in_phase.filter.c2, 1 / params.fref};
    double free_pp = 2 * 1e9 * 10e-3 / (2 * pi * 20e6) / 3.5e9;
    EXPECT_NEAR(free_pp, 45.47e-12, 0.01e-12);
    double expected = free_pp / std::abs(1.0 + loop.open(20e6));

    SupplyJitter jitter = supply_jitter(in_phase, 14);
    EXPECT_EQ(jitter.failure, "");
    EXPECT_NEAR(jitter.pp, expected, 0.06 * expected);
    EXPECT_NEAR(jitter.ring_pp, jitter.pp, 1e-15);
    EXPECT_LT(jitter.div_pp + jitter.out_pp, 1e-15);
    EXPECT_NEAR(supply_jitter(quadrature, 14).pp, expected, 0.06 * expected);
    EXPECT_NEAR(supply_jitter_preset(in_phase, 14, lock.band, lock.trim, lock.vctrl), expected, 0.06 * expected);

    // the phase, from a preset lock (the ripple's start known)
    RippleRun a = ripple_run_preset(in_phase, 14, lock.band, lock.trim, lock.vctrl, RippleOptions{});
    RippleRun b = ripple_run_preset(quadrature, 14, lock.band, lock.trim, lock.vctrl, RippleOptions{});
    auto [amplitude_a, phase_a] = component(a, 1e-6);
    auto [amplitude_b, phase_b] = component(b, 1e-6);
    EXPECT_NEAR(2 * amplitude_a, expected, 0.06 * expected);
    EXPECT_NEAR(2 * amplitude_b, expected, 0.06 * expected);
    double turn = std::remainder(phase_b - phase_a, 360.0);
    EXPECT_NEAR(turn, 90.0, 5.0) << phase_a << " " << phase_b;
}

TEST(Loop, ConverterDelayAlonePassesWholeToClkout)
{
    // 0.1 ps/mV on the converter alone, in phase or in quadrature: 1 ps peak, 2 ps peak to peak at CLKOUT,
    // outside the loop (within 0.5%); a delay taken twice reads 4 ps
    for (SupplyAnswer out : {SupplyAnswer{1e-10, 0}, SupplyAnswer{0, -1e-10}}) {
        SupplyJitter jitter = supply_jitter(answered({0, 0}, {0, 0}, out), 14);
        EXPECT_EQ(jitter.failure, "");
        EXPECT_NEAR(jitter.pp, 2e-12, 0.01e-12);
        EXPECT_NEAR(jitter.out_pp, 2e-12, 0.01e-12);
        EXPECT_LT(jitter.ring_pp + jitter.div_pp, 1e-15);
    }
}

TEST(Loop, DividersDelayReachesClkoutThroughTheLoop)
{
    // 0.1 ps/mV on the dividers alone: FB late by 1 ps peak, which the loop answers by moving the ring's phase
    // through H = G / (1 + G) at 20 MHz: 2 ps |H(20 MHz)| at CLKOUT, within 10%; the delay taken twice reads
    // twice that. A preset lock at the cold start's band and VCTRL with trim 20, so that the loop gain does not
    // follow the product's trim table: there the model reads 9.6% under the linear figure, at the table's trim
    // 23 10.2% under
    Design design = answered({0, 0}, {1e-10, 0}, {0, 0});
    ColdStartOptions start;
    start.ratio = 14;
    ColdStart lock = cold_start(design, start);
    ASSERT_TRUE(lock.locked) << lock.failure;
    const int trim = 20;
    const Params& params = design.params;
    OscTable osc(params.osc);
    LinearLoop loop{pump_at(params, trim).icp(), osc.slope(lock.band, lock.vctrl), 14.0, design.filter.r1,
                    design.filter.c1, design.filter.c2 + device_cap(params, lock.vctrl), 1 / params.fref};
    std::complex<double> g = loop.open(20e6);
    double expected = 2e-12 * std::abs(g / (1.0 + g));
    RippleOptions dividers;
    dividers.ring = dividers.out = false;
    RippleRun div = ripple_run_preset(design, 14, lock.band, trim, lock.vctrl, dividers);
    RippleRun all = ripple_run_preset(design, 14, lock.band, trim, lock.vctrl, RippleOptions{});
    EXPECT_EQ(div.failure, "");
    EXPECT_NEAR(div.pp, expected, 0.1 * expected);
    EXPECT_NEAR(all.pp, div.pp, 1e-15);
}

TEST(Loop, TheDifferenceOfTwoRunsCancelsTheSettling)
{
    // from a preset 4 mV off the lock voltage with the ripple at once (no lead-in): one run reads the settling
    // (1.3 times the settled figure or more), the difference of the two the ripple's answer alone, within 3% of
    // the figure from a settled lock
    Design design = answered({0, 1e9}, {0, 0}, {0, 0});
    OscTable osc(design.params.osc);
    double vctrl = *osc.lock_voltage(12, 3.5e9, 0.2, 0.5);
    RippleRun settled = ripple_run_preset(design, 14, 12, 12, vctrl, RippleOptions{});
    RippleOptions early;
    early.lead = 0;
    early.windows = 2;
    RippleRun off = ripple_run_preset(design, 14, 12, 12, vctrl + 4e-3, early, 50e-9);
    EXPECT_GT(off.single_pp, 1.3 * settled.pp);
    EXPECT_NEAR(off.pp, settled.pp, 0.03 * settled.pp) << off.single_pp;
}

TEST(Params, SupplyRecordsMissingOrGarbledFail)
{
    std::string whole = header + "supply_hz 2e7\nsupply_ring 12 -2.77e7 7.9e7\nsupply_div 12 -5e-11 0\n"
                                 "supply_out 12 -1e-10 0\n";
    Params params = parse_params(whole, "case.txt");
    EXPECT_NEAR(supply_answer(params, SupplyPath::ring, 12).quadrature, 7.9e7, 1);
    EXPECT_NEAR(supply_answer(params, SupplyPath::out, 12).in_phase, -1e-10, 1e-20);
    EXPECT_THROW(supply_answer(params, SupplyPath::div, 13), InputError);
    std::string no_out = header + "supply_hz 2e7\nsupply_ring 12 -2.77e7 7.9e7\nsupply_div 12 -5e-11 0\n";
    EXPECT_NE(message_of(no_out).find("no 'supply_out'"), std::string::npos) << message_of(no_out);
    std::string no_rate = header + "supply_ring 12 1 2\nsupply_div 12 1 2\nsupply_out 12 1 2\n";
    EXPECT_NE(message_of(no_rate).find("without 'supply_hz'"), std::string::npos) << message_of(no_rate);
    EXPECT_NE(message_of(whole + "supply_ring 12 1 2\n").find("repeated"), std::string::npos);
    EXPECT_NE(message_of(whole + "supply_div 13 abc 0\n").find("not a number"), std::string::npos);
    EXPECT_NE(message_of(whole + "supply_out 13 1e-10\n").find("needs 3"), std::string::npos);
    EXPECT_NE(message_of(whole + "supply_hz 2e7\n").find("repeated"), std::string::npos);
    // a ripple at another rate than the answers' fails
    Design design{params, parse_filter(lpf_vdd, "lpf.sp", 1, 1)};
    Stimulus stimulus;
    stimulus.ripple.amplitude = 0.01;
    stimulus.ripple.hz = 10e6;
    stimulus.ripple.start = 0;
    EXPECT_THROW(Loop(design.params, design.filter, stimulus), InputError);
}

namespace {

// the loop held at a fixed frequency (HOLD on, no preset), the divider under test
Loop held_loop(const Params& params, const FilterValues& filter, double vctrl)
{
    Loop loop(params, filter, Stimulus{});
    LogicOut codes;
    codes.bias_en = true;
    codes.hold = true;
    codes.div_rstb = false;
    codes.band = 12;
    codes.trim = 15;
    codes.mdiv = 1;
    loop.set_codes(codes);
    loop.preset_state(vctrl, 1.0);
    return loop;
}

}

TEST(Loop, DividerRestartsOnTheMthDivideByTwoEdge)
{
    Params params = parse_params(header, "case.txt");
    FilterValues filter = parse_filter(lpf_vdd, "lpf.sp", 1, 1);
    // 3.5 GHz at 0.35 V: 0.2857 ns a cycle
    for (double release : {10.03e-9, 10.2e-9}) {
        Loop loop = held_loop(params, filter, 0.35);
        LogicOut codes = loop.codes();
        codes.div_rstb = true;
        loop.set_codes(codes);
        loop.run_until(2e-9);
        codes.div_rstb = false;
        loop.set_codes(codes);
        loop.run_until(release);
        // FB goes high in reset, on the next ÷2 edge
        ASSERT_EQ(loop.fb_rises.size(), 1u);
        EXPECT_NEAR(loop.fb_rises[0], 2 * std::ceil(3.5e9 * 2e-9 / 2) / 3.5e9 + 60e-12, 1e-13);
        codes.div_rstb = true;
        loop.set_codes(codes);
        loop.run_until(release + 10e-9);
        double phase = 3.5e9 * release;
        double first = (2 * std::ceil(phase / 2) + 14 - 2) / 3.5e9 + 60e-12;
        ASSERT_GE(loop.fb_rises.size(), 3u);
        auto after = std::find_if(loop.fb_rises.begin(), loop.fb_rises.end(), [&](double t) { return t > release; });
        ASSERT_NE(after, loop.fb_rises.end());
        EXPECT_NEAR(*after, first, 1e-13) << release;
        EXPECT_NEAR(*(after + 1) - *after, 14 / 3.5e9, 1e-13);
    }
}

TEST(Loop, PerrFlagsBothSignsOutsideItsWindow)
{
    // 150 ps sample, 66 ps reset pulse: FB lagging is flagged beyond 84 ps, FB leading beyond 150 ps
    Params params = parse_params(header, "case.txt");
    FilterValues filter = parse_filter(lpf_vdd, "lpf.sp", 1, 1);
    for (auto [skew, flagged] : {std::pair{100e-12, true}, {70e-12, false}, {0.0, false}, {-120e-12, false},
                                 {-200e-12, true}, {-1e-9, true}, {1e-9, true}}) {
        Loop loop = held_loop(params, filter, 0.35);
        LogicOut codes = loop.codes();
        codes.div_rstb = true;
        loop.set_codes(codes);
        loop.preset_state(0.35, 8e-9 + skew);
        loop.run_until(6e-9);
        codes.hold = false;
        loop.set_codes(codes);
        loop.run_until(8.5e-9);
        ASSERT_FALSE(loop.perr_samples.empty());
        EXPECT_EQ(loop.perr_samples.back().second, flagged) << skew;
        EXPECT_NEAR(loop.perr_samples.back().first, 8e-9 + 150e-12, 1e-15);
    }
}

// the Verilated logic's FAST pin, driven edge by edge without the loop: low in reset and OFF, high from the 5th
// rising REF edge after the release for the 32 cycles of BIAS, low after; and a change of FAST alone is a change of
// the outputs, which the loop records
TEST(LogicPort, FastRisesWithBiasAndFallsAfterIt)
{
    auto logic = make_logic();
    LogicPins pins;
    pins.rst_n = true;
    logic->eval(pins);
    pins.rst_n = false;
    EXPECT_FALSE(logic->eval(pins).fast);
    std::vector<int> high;  // rising edges after the release with FAST high after them
    for (int edge = 1; edge <= 60; ++edge) {
        pins.ref_clk = true;
        LogicOut out = logic->eval(pins);
        if (out.fast)
            high.push_back(edge);
        pins.ref_clk = false;
        EXPECT_EQ(logic->eval(pins).fast, out.fast) << "FAST moved on the falling edge after edge " << edge;
        if (edge == 1) {
            pins.rst_n = true;  // released between the 1st and the 2nd edge
            EXPECT_FALSE(logic->eval(pins).fast);
        }
    }
    ASSERT_EQ(high.size(), 32u);
    EXPECT_EQ(high.front(), 6);
    EXPECT_EQ(high.back(), 37);

    LogicOut a, b;
    b.fast = true;
    EXPECT_NE(a, b);
}

// the spur of a pump whose charge at zero skew is q: in lock UP (or DN) alone for s = |q| / I, then both for the
// reset pulse t_r carrying -q; C2 (with the devices' own) takes each pulse, so VCTRL moves by Q(t) / C2 for the
// pulses' length and the ring gains A = Kvco |q| (s + t_r) / (2 C2) cycles a REF period: a phase sawtooth whose
// first harmonic is 2 A / (2 pi) cycles, sidebands 20 log10(A) below the carrier
TEST(Spur, SeedOffsetGivesTheSawtoothsSideband)
{
    Design design{read_params(root + "/tests/cases/model_tt.txt"), read_filter(root + "/spice/lpf.sp", 1, 1)};
    OscTable osc(design.params.osc);
    double vctrl = *osc.lock_voltage(12, 3.5e9, 0.2, 0.5);
    double kvco = (osc.frequency(12, vctrl + 1e-3) - osc.frequency(12, vctrl - 1e-3)) / 2e-3;
    double c2 = design.filter.c2 + device_cap(design.params, vctrl);
    const double up = 20e-6, dn = 22e-6, reset = design.params.pfd_reset;
    for (double q : {-0.2e-15, 0.3e-15, -0.05e-15}) {
        PumpSeedRow seed{3, {7, up, dn, q}};
        SpurRun run = seed_spur_run(design, seed, 14, 12, 7, vctrl);
        double side = q < 0 ? up : dn;
        double s = std::abs(q) / side;
        double a = kvco * std::abs(q) * (s + reset) / (2 * c2);
        EXPECT_NEAR(run.spur_dbc, 20 * std::log10(a), 0.5) << q;
        // FB lags (positive) where the offset pumps down: UP makes up for it
        EXPECT_NEAR(run.static_error, -q / side, 0.02e-12) << q;
    }
    // a pump without offset: far below
    EXPECT_LT(seed_spur_run(design, PumpSeedRow{4, {7, up, dn, 0}}, 14, 12, 7, vctrl).spur_dbc, -150);
    // a seed run at another trim than the loop's fails
    EXPECT_THROW(seed_spur_run(design, PumpSeedRow{5, {9, up, dn, 0}}, 14, 12, 7, vctrl), InputError);
}

TEST(Params, PumpSeedRecords)
{
    Params params = parse_params(header + "pump_seed 1 7 2.0e-05 2.2e-05 -1e-16\npump_seed 2 7 2.1e-05 2.2e-05 1e-16\n",
                                 "case.txt");
    ASSERT_EQ(params.pump_seed.size(), 2u);
    EXPECT_EQ(params.pump_seed[1].seed, 2);
    EXPECT_EQ(params.pump_seed[1].pump.trim, 7);
    EXPECT_DOUBLE_EQ(params.pump_seed[1].pump.offset, 1e-16);
    EXPECT_THROW(parse_params(header + "pump_seed 1 7 2e-5 2e-5 0\npump_seed 1 7 2e-5 2e-5 0\n", "case.txt"), InputError);
    EXPECT_THROW(parse_params(header + "pump_seed 1 7 -2e-5 2e-5 0\n", "case.txt"), InputError);
    EXPECT_THROW(parse_params(header + "pump_seed 1.5 7 2e-5 2e-5 0\n", "case.txt"), InputError);
    EXPECT_THROW(parse_params(header + "pump_seed 1 7 2e-5 2e-5\n", "case.txt"), InputError);
}
