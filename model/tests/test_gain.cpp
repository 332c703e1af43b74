#include "netlist.h"
#include "params.h"
#include "runs.h"
#include "params_message.h"

#include "loop_figures.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <string>

using namespace pll;

namespace {

const std::string root = PLL_SOURCE_DIR;

Design tt_design() { return {read_params(root + "/tests/cases/model_tt.txt"), read_filter(root + "/spice/lpf.sp", 1, 1)}; }

const std::string base = R"(corner tt
temp_c 25
vdd_v 0.7
rscale 1.0
cscale 1.0
fref_hz 250e6
pfd_reset_s 66e-12
perr_delay_s 150e-12
div_delay_s 60e-12
pump 7 20e-6 21e-6 0.1e-15
osc 12 0.2 3.2e9
osc 12 0.5 3.8e9
)";

}

// VCTRL's device capacitance

TEST(DeviceCap, MissingRowsFail)
{
    std::string message = message_of(base);
    EXPECT_NE(message.find("no 'vctrl_cap' rows"), std::string::npos) << message;
    EXPECT_NE(message_of(base + "vctrl_cap 0.3 -1e-15\n").find("between 0 and 10 pF"), std::string::npos);
    EXPECT_NE(message_of(base + "vctrl_cap 0.3 100\n").find("between 0 and 10 pF"), std::string::npos);
    EXPECT_NE(message_of(base + "vctrl_cap 0.3 1e-13\nvctrl_cap 0.3 2e-13\n").find("repeated"), std::string::npos);
    EXPECT_NE(message_of(base + "vctrl_cap 0.3\n").find("needs 2"), std::string::npos);
}

TEST(DeviceCap, LinearBetweenRowsHeldBeyondInAnyOrder)
{
    Params params = parse_params(base + "vctrl_cap 0.5 40e-15\nvctrl_cap 0.2 160e-15\n", "case.txt");
    EXPECT_NEAR(device_cap(params, 0.35), 100e-15, 1e-21);
    EXPECT_NEAR(device_cap(params, 0.25), 140e-15, 1e-21);
    EXPECT_NEAR(device_cap(params, 0.1), 160e-15, 1e-21);
    EXPECT_NEAR(device_cap(params, 0.6), 40e-15, 1e-21);
    // its integral: 160 fF x 0.1 V below the first row, then the trapezoid
    EXPECT_NEAR(device_charge(params, 0.1), -16e-15, 1e-21);
    EXPECT_NEAR(device_charge(params, 0.35), 0.15 * 130e-15, 1e-21);
    EXPECT_NEAR(device_charge(params, 0.6), 0.3 * 100e-15 + 0.1 * 40e-15, 1e-21);
}

TEST(DeviceCap, AddsToC2InTheLinearLoop)
{
    Design design = tt_design();
    Pair pair{14, 12, 0.35, 2e9};
    LinearLoop loop = linear_loop(design, 14, pair, 15);
    EXPECT_NEAR(loop.c2, 1.105e-12 + 97.58e-15, 0.01e-15);
    LinearLoop bare = loop;
    bare.c2 = 1.105e-12;
    // more capacitance on VCTRL: the pole falls, the margin too
    EXPECT_LT(loop.phase_margin_deg(), bare.phase_margin_deg() - 0.5);
}

TEST(DeviceCap, TheStepRingsMoreWithIt)
{
    // the model's undershoot after a 90 ps step grows with the device capacitance on VCTRL
    Design design = tt_design();
    Design bare = design;
    for (auto& row : bare.params.vctrl_cap)
        row.cap = 1e-18;
    auto undershoot = [](const StepResult& r) {
        double low = 0;
        for (double e : r.phases.errors)
            low = std::min(low, e);
        return low;
    };
    double with = undershoot(step_run(design, 14, 12, 15, 0.35, 90e-12, 40));
    double without = undershoot(step_run(bare, 14, 12, 15, 0.35, 90e-12, 40));
    EXPECT_LT(with, without - 0.2e-12) << with << " " << without;
}

// the loop gain fitted against the model's own step at a scaled gain (review X8's case)

TEST(GainFit, RecoversTheModelsOwnScale)
{
    Design design = tt_design();
    for (double truth : {1.2, 0.85}) {
        auto measured = step_run(design, 14, 12, 15, 0.35, 90e-12, 41, truth).phases.errors;
        auto model = [&](double g) { return step_run(design, 14, 12, 15, 0.35, 90e-12, 41, g).phases.errors; };
        measure::GainFit fit = measure::fit_gain(model, measured, 0.5, 2.0);
        EXPECT_NEAR(fit.scale, truth, 0.01) << truth;
    }
}

TEST(GainFit, ScalesTheSlopesNotTheOffset)
{
    Design design = tt_design();
    Design scaled = scaled_gain(design, 1.5);
    for (size_t k = 0; k < design.params.pump.size(); ++k) {
        EXPECT_DOUBLE_EQ(scaled.params.pump[k].up_slope, 1.5 * design.params.pump[k].up_slope);
        EXPECT_DOUBLE_EQ(scaled.params.pump[k].dn_slope, 1.5 * design.params.pump[k].dn_slope);
        EXPECT_DOUBLE_EQ(scaled.params.pump[k].offset, design.params.pump[k].offset);
    }
    EXPECT_THROW(scaled_gain(design, 0), InputError);
    EXPECT_THROW(scaled_gain(design, -1), InputError);
}
