#include "noise.h"
#include "params.h"
#include "params_message.h"
#include "runs.h"

#include <gtest/gtest.h>

#include <cmath>
#include <sstream>
#include <string>

using namespace pll;

namespace {

const double pi = 3.14159265358979323846;

const std::string base = R"(corner tt
temp_c 25
vdd_v 0.7
rscale 1.0
cscale 1.0
fref_hz 250e6
pfd_reset_s 66e-12
perr_delay_s 150e-12
div_delay_s 60e-12
pump 7 20e-6 20e-6 0.1e-15
pump 15 40e-6 40e-6 0.2e-15
osc 12 0.2 3.2e9
osc 12 0.35 3.5e9
osc 12 0.5 3.8e9
vctrl_cap 0.2 1e-18
vctrl_cap 0.5 1e-18
)";

// s(x) = a + b cos 2 pi x at 20 phases (rad/C); each ring_noise row the same
std::string noise_text(double a, double b, double white, double flicker, double bias_white, double bias_flicker,
                       double cp_white = 1e-24, double cp_flicker = 0)
{
    std::ostringstream text;
    text << "ring_point 12 0.35 3.5e9\n";
    for (int k = 0; k < 20; ++k)
        text << "isf " << k / 20.0 << " " << a + b * std::cos(2 * pi * k / 20.0) << "\n";
    for (int k = 0; k < 8; ++k)
        text << "ring_noise " << k / 8.0 << " " << white << " " << flicker << " " << bias_white << " " << bias_flicker
             << "\n";
    text << "cp_noise 7 " << cp_white << " " << cp_flicker << "\n";
    return text.str();
}

NoiseRecords records_of(const std::string& text)
{
    return parse_params(base + text, "case.txt").noise;
}

// the plan's trimmed loop: 20 uA, 2.4 GHz/V, N 14, 10 kOhm, 13 pF, 0.65 pF
LinearLoop plan_loop()
{
    return {20e-6, 2.4e9, 14, 10e3, 13e-12, 0.65e-12, 4e-9};
}

}

TEST(NoiseIntegral, WhiteAndOneOverFSquaredKnownAnswers)
{
    // 1e-12 rad^2/Hz over 100 kHz .. 125 MHz: 1.249e-4 rad^2, 0.5082 ps at 3.5 GHz
    double white = integrate_log([](double) { return 1e-12; }, 100e3, 125e6);
    EXPECT_NEAR(white, 1e-12 * (125e6 - 100e3), 1e-4 * white);
    EXPECT_NEAR(jitter_of(white, 3.5e9), 0.50822e-12, 0.0005e-12);
    double walk = integrate_log([](double f) { return 1.0 / (f * f); }, 100e3, 125e6);
    EXPECT_NEAR(walk, 1 / 100e3 - 1 / 125e6, 1e-3 * walk);
    EXPECT_THROW(integrate_log([](double) { return 1.0; }, 125e6, 100e3), InputError);
    EXPECT_THROW(jitter_of(-1, 3.5e9), InputError);
}

TEST(NoisePaths, FirstOrderLoopShapesRingAndReference)
{
    // L = fc / (j f): the ring's A / f^2 through |1 / (1 + L)|^2 gives A / (f^2 + fc^2); the reference through
    // N^2 |L / (1 + L)|^2 gives N^2 S fc^2 / (f^2 + fc^2)
    const double fc = 5e6, A = 1e2, S = 1e-15, N = 14;
    OpenLoop open = [&](double f) { return std::complex<double>(0, -fc / f); };
    double ring = integrate_log([&](double f) { return A / (f * f) * vco_path(open, f); }, 100e3, 125e6);
    double ring_known = A / fc * (std::atan(125e6 / fc) - std::atan(100e3 / fc));
    EXPECT_NEAR(ring, ring_known, 2e-3 * ring_known);
    double ref = integrate_log([&](double f) { return S * ref_path(open, N, f); }, 100e3, 125e6);
    double ref_known = N * N * S * fc * (std::atan(125e6 / fc) - std::atan(100e3 / fc));
    EXPECT_NEAR(ref, ref_known, 2e-3 * ref_known);
}

TEST(NoisePaths, RingIsHighPassAndReferenceLowPass)
{
    LinearLoop loop = plan_loop();
    OpenLoop open = [&](double f) { return loop.open(f); };
    EXPECT_LT(vco_path(open, 100e3), 0.01);
    EXPECT_NEAR(vco_path(open, 125e6), 1.0, 0.15);
    EXPECT_NEAR(ref_path(open, 14, 100e3), 196, 0.05 * 196);
    EXPECT_LT(ref_path(open, 14, 125e6), 0.05 * 196);
}

TEST(NoisePaths, PumpAndResistorKnownAnswers)
{
    LinearLoop loop = plan_loop();
    // in band the pump's current is the reference's phase times Icp / 2 pi: (2 pi N / Icp)^2
    double in_band = std::pow(2 * pi * 14 / 20e-6, 2);
    EXPECT_NEAR(pump_path(loop, 1e3), in_band, 2e-3 * in_band);
    // R1 in band: the loop holds VCTRL, the output moves as 2 pi N (2 pi f) C1 / Icp
    double low = std::pow(2 * pi * 14 * 2 * pi * 1e3 * 13e-12 / 20e-6, 2);
    EXPECT_NEAR(resistor_path(loop, 1e3), low, 0.01 * low);
    // far above the loop: the divider R1, C2 alone, then Kvco / f
    double f = 1e9, w = 2 * pi * f;
    double open = std::pow(2 * pi * 2.4e9 / w, 2) / (std::pow(1 + 0.65 / 13, 2) + std::pow(w * 10e3 * 0.65e-12, 2));
    EXPECT_NEAR(resistor_path(loop, f), open, 0.01 * open);
}

TEST(RingNoise, WhiteKnownAnswerOverEightNodes)
{
    // constant s = 2e13 rad/C and 1e-23 A^2/Hz: S_phi(1 MHz) = 8 s^2 W / (2 pi 1e6)^2
    NoiseRecords records = records_of(noise_text(2e13, 0, 1e-23, 0, 0, 0));
    RingPhaseNoise ring = ring_phase_noise(records, 1e6);
    double known = 8 * 4e26 * 1e-23 / std::pow(2 * pi * 1e6, 2);
    EXPECT_NEAR(ring.white, known, 1e-6 * known);
    EXPECT_EQ(ring.flicker, 0);
    EXPECT_EQ(ring.bias, 0);
    // L is half the one-sided S_phi
    EXPECT_NEAR(dbc_hz(2e-10), -100, 1e-9);
}

TEST(RingNoise, FlickerAndBiasTakeTheDcPart)
{
    // s = a + b cos: only a upconverts slow noise; the bias's is common to all eight nodes
    const double a = 1e12, b = 3e13;
    NoiseRecords flicker = records_of(noise_text(a, b, 0, 1e-17, 0, 0));
    double known = 8 * a * a * 1e-17 / 1e5 / std::pow(2 * pi * 1e5, 2);
    EXPECT_NEAR(ring_phase_noise(flicker, 1e5).flicker, known, 1e-3 * known);
    NoiseRecords bias = records_of(noise_text(a, b, 0, 0, 1e-22, 1e-17));
    double common = std::pow(8 * a, 2) * (1e-22 + 1e-17 / 1e5) / std::pow(2 * pi * 1e5, 2);
    EXPECT_NEAR(ring_phase_noise(bias, 1e5).bias, common, 1e-3 * common);
    // white noise sees the whole sensitivity: mean(s^2) = a^2 + b^2 / 2
    NoiseRecords white = records_of(noise_text(a, b, 1e-23, 0, 0, 0));
    double whole = 8 * (a * a + b * b / 2) * 1e-23 / std::pow(2 * pi * 1e5, 2);
    EXPECT_NEAR(ring_phase_noise(white, 1e5).white, whole, 0.03 * whole);  // s straight between 20 samples
}

TEST(NoiseRecordsRead, MissingPartialAndGarbledFail)
{
    EXPECT_FALSE(parse_params(base, "case.txt").noise.present());
    std::string good = noise_text(1e12, 3e13, 1e-23, 1e-17, 1e-22, 1e-17);
    EXPECT_TRUE(records_of(good).present());
    auto without = [&](const std::string& record) {
        std::istringstream in(good);
        std::string kept;
        for (std::string line; std::getline(in, line);)
            if (line.rfind(record + " ", 0) != 0)
                kept += line + "\n";
        return message_of(base + kept);
    };
    EXPECT_NE(without("ring_point").find("without 'ring_point'"), std::string::npos);
    EXPECT_NE(without("cp_noise").find("without 'cp_noise'"), std::string::npos);
    EXPECT_NE(without("isf").find("8 needed"), std::string::npos);
    EXPECT_NE(without("ring_noise").find("4 needed"), std::string::npos);
    EXPECT_NE(message_of(base + good + "cp_noise 7 1e-24 0\n").find("repeated"), std::string::npos);
    EXPECT_NE(message_of(base + good + "isf 0 1e12\n").find("repeated"), std::string::npos);
    EXPECT_NE(message_of(base + good + "isf 1.2 1e12\n").find("0 .. 1"), std::string::npos);
    EXPECT_NE(message_of(base + good + "isf 0.51 x\n").find("not a number"), std::string::npos);
    EXPECT_NE(message_of(base + good + "ring_noise 0.3 1e-23 0 0\n").find("needs 5"), std::string::npos);
    EXPECT_NE(message_of(base + good + "ring_noise 0.3 -1e-23 0 0 0\n").find("negative"), std::string::npos);
    EXPECT_THROW(ring_phase_noise(NoiseRecords{}, 1e6), InputError);
}

TEST(NoiseSetup, ScalesPumpAndRingAndFailsWithoutRecords)
{
    FilterValues filter{10e3, 13e-12, 0.65e-12, Return::vdd, "lpf"};
    Design design{parse_params(base + noise_text(2e13, 0, 1e-23, 0, 0, 0, 4e-24, 1e-18), "case.txt"), filter};
    NoiseSetup setup = noise_setup(design, 16, 12, 15, 0.4);
    double duty = 66e-12 * 250e6;
    EXPECT_NEAR(setup.cp_white, 4e-24 * 2 * duty, 1e-30);        // trim 15: twice trim 7's current
    EXPECT_NEAR(setup.cp_flicker, 1e-18 * 2 * duty * duty, 1e-26);
    EXPECT_NEAR(setup.ring_scale, std::pow(4e9 / 3.5e9, 2), 1e-12);
    EXPECT_NEAR(setup.r_density, 4 * 1.380649e-23 * 298.15 * 10e3, 1e-22);
    EXPECT_NEAR(dbc_hz(setup.ref_density), -150, 1e-9);
    EXPECT_NEAR(setup.f_out, 4e9, 1);
    Jitter jitter = jitter_budget(setup);
    double sum = 0;
    for (double share : jitter.share)
        sum += share * share;
    EXPECT_NEAR(jitter.total, std::sqrt(sum), 1e-6 * jitter.total);
    Design bare{parse_params(base, "case.txt"), filter};
    EXPECT_THROW(noise_setup(bare, 14, 12, 7, 0.35), InputError);
}
