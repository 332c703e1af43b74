#include "noise.h"
#include "params.h"
#include "params_message.h"
#include "runs.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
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

using Density = std::function<double(double)>;

// a density at the five decades, as a record's fields
std::string decades_of(const Density& density)
{
    std::ostringstream text;
    text.precision(10);
    for (double f : {1e4, 1e5, 1e6, 1e7, 1e8})
        text << " " << density(f);
    return text.str();
}

Density flat(double level)
{
    return [level](double) { return level; };
}

// white + flicker / f
Density white_flicker(double white, double flicker)
{
    return [white, flicker](double f) { return white + flicker / f; };
}

// s(x) = a + b cos 2 pi x at 20 phases (rad/C); row k of ring_noise the stage's and the bias's densities times
// (1 + depth cos 2 pi k / 8)
std::string noise_text(double a, double b, const Density& stage, const Density& bias, const Density& pump,
                       double depth = 0)
{
    std::ostringstream text;
    text << "ring_point 12 0.35 3.5e9\n";
    for (int k = 0; k < 20; ++k)
        text << "isf " << k / 20.0 << " " << a + b * std::cos(2 * pi * k / 20.0) << "\n";
    for (int k = 0; k < 8; ++k) {
        double scale = 1 + depth * std::cos(2 * pi * k / 8);
        text << "ring_noise " << k / 8.0 << decades_of([&](double f) { return scale * stage(f); })
             << decades_of([&](double f) { return scale * bias(f); }) << "\n";
    }
    text << "cp_noise 7" << decades_of(pump) << "\n";
    return text.str();
}

std::string noise_text(double a, double b, const Density& stage, const Density& bias)
{
    return noise_text(a, b, stage, bias, flat(1e-24));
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

TEST(DecadeJoin, PowerLawsBetweenDecadesAndItsEnds)
{
    // a table that is a power law on each segment reads back exactly between the decades: -20 dB a decade to
    // 1 MHz, flat to 10 MHz, +10 dB a decade above
    DecadeTable table{1e-18, 1e-20, 1e-22, 1e-22, 1e-21};
    EXPECT_NEAR(joined_density(table, 3e4), 1e-18 / 9, 1e-9 * 1e-18 / 9);
    EXPECT_NEAR(joined_density(table, 2e5), 1e-20 / 4, 1e-9 * 1e-20 / 4);
    EXPECT_NEAR(joined_density(table, 4e6), 1e-22, 1e-9 * 1e-22);
    EXPECT_NEAR(joined_density(table, 5e7), 5e-22, 1e-9 * 5e-22);
    for (int k = 0; k < 5; ++k)
        EXPECT_NEAR(joined_density(table, std::pow(10.0, 4 + k)), table[k], 1e-12 * table[k]);
    // above 100 MHz the last segment's slope carries on to 125 MHz, and no further
    EXPECT_NEAR(joined_density(table, 125e6), 1.25e-21, 1e-9 * 1.25e-21);
    EXPECT_THROW(joined_density(table, 130e6), InputError);
    EXPECT_THROW(joined_density(table, 9e3), InputError);
    DecadeTable zero{1e-18, 1e-20, 0, 1e-22, 1e-21};
    EXPECT_THROW(joined_density(zero, 1e6), InputError);
    // the floor is the top decade, the slow part the rest, not below zero
    FloorAndSlow split = floor_and_slow(table, 1e5);
    EXPECT_EQ(split.floor, 1e-21);
    EXPECT_NEAR(split.slow, 1e-20 - 1e-21, 1e-30);
    EXPECT_EQ(floor_and_slow(table, 1e6).slow, 0);
}

TEST(DecadeJoin, FilteredSourceIntegratesToItsClosedForm)
{
    // the bias block's reference behind a first-order filter: S0 / (1 + (f / fc)^2), fc near 20 kHz
    const double S0 = 1e-20, fc = 20e3, f1 = 100e3, f2 = 125e6;
    Density filtered = [&](double f) { return S0 / (1 + std::pow(f / fc, 2)); };
    DecadeTable table{};
    for (int k = 0; k < 5; ++k)
        table[k] = filtered(std::pow(10.0, 4 + k));
    // the density itself over the model's band: S0 fc (atan(f2 / fc) - atan(f1 / fc))
    double known = S0 * fc * (std::atan(f2 / fc) - std::atan(f1 / fc));
    double joined = integrate_log([&](double f) { return joined_density(table, f); }, 100e3, 125e6);
    EXPECT_NEAR(joined, known, 0.02 * known);
    // as the ring's bias term with s = a everywhere: S_phi = (8 a)^2 S(f) / (2 pi f)^2, whose integral is
    // (8 a / 2 pi)^2 S0 (1 / f1 - 1 / f2 - (atan(f2 / fc) - atan(f1 / fc)) / fc)
    const double a = 2e13;
    NoiseRecords records = records_of(noise_text(a, 0, flat(1e-30), filtered));
    double ring = integrate_log([&](double f) { return ring_phase_noise(records, f).bias; }, 100e3, 125e6);
    double ring_known = std::pow(8 * a / (2 * pi), 2) * S0 *
                        (1 / f1 - 1 / f2 - (std::atan(f2 / fc) - std::atan(f1 / fc)) / fc);
    EXPECT_NEAR(ring, ring_known, 0.02 * ring_known);
    // at 1 MHz the join reads the table, where white + flicker / f through 100 kHz and 100 MHz read 2.5 times it
    EXPECT_NEAR(ring_phase_noise(records, 1e6).bias, std::pow(8 * a / (2 * pi * 1e6), 2) * filtered(1e6),
                1e-9 * ring_phase_noise(records, 1e6).bias);
    double fitted = table[4] + (table[1] - table[4]) * 1e5 / 1e6;
    EXPECT_GT(fitted / filtered(1e6), 2.4);
}

namespace {

// the old two-point form, white + flicker / f through 100 kHz and 100 MHz, of the rows that noise_text writes with
// white + flicker tables, written out here: S_phi by part at f, and the pump's effective density
struct TwoPoint {
    double a, b, white, flicker, bias_white, bias_flicker, depth;
    double s(double x) const { return a + b * std::cos(2 * pi * x); }
    double row(double x) const  // 1 + depth cos, straight between the eight rows
    {
        double k = x * 8, low = std::floor(k), t = k - low;
        return 1 + depth * ((1 - t) * std::cos(2 * pi * low / 8) + t * std::cos(2 * pi * (low + 1) / 8));
    }
    double sens(double x) const  // s straight between the 20 isf rows
    {
        double k = x * 20, low = std::floor(k), t = k - low;
        return (1 - t) * s(low / 20) + t * s((low + 1) / 20);
    }
    double s_phi(double f) const
    {
        double w_mean = 0, f_mean = 0, b_mean = 0;
        const int n = 400;
        for (int k = 0; k < n; ++k) {
            double x = (k + 0.5) / n, s = sens(x), r = row(x);
            w_mean += s * s * r * white / n;
            f_mean += s * std::sqrt(r * flicker) / n;
            b_mean += s * std::sqrt(r * (bias_white + bias_flicker / f)) / n;
        }
        double w2 = std::pow(2 * pi * f, 2);
        return (8 * w_mean + 8 * f_mean * f_mean / f + 64 * b_mean * b_mean) / w2;
    }
};

}

TEST(RingNoise, WhiteFlickerTableReadsAsTheTwoPointForm)
{
    // a ring and a pump whose sources are white + flicker / f (the tt 25 C run's sizes: the stage's corner near
    // 50 kHz, the bias's near 200 kHz, the pump's near 100 kHz), sampled at the decades: L(1 MHz) and the jitter
    // as the two-point form gave them
    TwoPoint old{1.2e12, 3.5e13, 7e-23, 3.6e-18, 3.4e-20, 7e-15, 0.5};
    Density pump = white_flicker(1e-22, 1e-17);
    std::string text = noise_text(old.a, old.b, white_flicker(old.white, old.flicker),
                                  white_flicker(old.bias_white, old.bias_flicker), pump, old.depth);
    FilterValues filter{10e3, 13e-12, 0.65e-12, Return::vdd, "lpf"};
    Design design{parse_params(base + text, "case.txt"), filter};
    NoiseSetup setup = noise_setup(design, 14, 12, 7, 0.35);
    RingPhaseNoise ring = ring_phase_noise(setup.ring, 1e6);
    EXPECT_NEAR(dbc_hz(ring.total()), dbc_hz(old.s_phi(1e6)), 0.01);

    double duty = 66e-12 * 250e6;
    double vco = integrate_log([&](double f) { return setup.ring_scale * old.s_phi(f) *
                                                      vco_path([&](double g) { return setup.loop.open(g); }, f); },
                               100e3, 125e6);
    double cp = integrate_log([&](double f) { return (1e-22 * duty + 1e-17 / f * duty * duty) *
                                                     pump_path(setup.loop, f); }, 100e3, 125e6);
    // W + F / f is convex in log-log, so its join between the decades lies above it, most near a corner (17% in
    // density at most, mid-decade); over the band that adds 1.2% to the ring's share here, the bias's corner lying
    // between 100 kHz and 1 MHz where the loop passes the ring
    Jitter jitter = jitter_budget(setup);
    double ring_old = jitter_of(vco, setup.f_out), pump_old = jitter_of(cp, setup.f_out);
    EXPECT_GT(jitter.share[Source::vco], 0.999 * ring_old);
    EXPECT_LT(jitter.share[Source::vco], 1.02 * ring_old);
    EXPECT_NEAR(jitter.share[Source::pump], pump_old, 0.005 * pump_old);
}

TEST(JitterBand, KnownOutputPhaseNoiseOver100kHzTo125MHz)
{
    // a loop without gain passes the ring as it is; the ring's stage white falls as 1 / f^2 (its variance sits at
    // the band's low edge) and its bias, rising as f^2, gives a flat S_phi (its variance sits at the high edge):
    //   variance = 8 (a / 2 pi)^2 W (1 / 100 kHz - 1 / 125 MHz) + (8 a / 2 pi)^2 B0 / (10 kHz)^2 (125 MHz - 100 kHz)
    const double a = 2e13, W = 1e-23, B0 = 1e-29;
    std::string text = noise_text(a, 0, flat(W), [&](double f) { return B0 * std::pow(f / 1e4, 2); }, flat(1e-40));
    FilterValues filter{10e3, 13e-12, 0.65e-12, Return::vdd, "lpf"};
    Design design{parse_params(base + text, "case.txt"), filter};
    NoiseSetup setup = noise_setup(design, 14, 12, 7, 0.35);
    setup.loop.icp = 1e-30;
    setup.ring_scale = 1;
    setup.r_density = setup.ref_density = setup.div_density = 0;
    double low = 8 * std::pow(a / (2 * pi), 2) * W * (1 / 100e3 - 1 / 125e6);
    double high = std::pow(8 * a / (2 * pi), 2) * B0 / 1e8 * (125e6 - 100e3);
    ASSERT_GT(low, 0.3 * (low + high));  // either edge moved shows
    ASSERT_GT(high, 0.3 * (low + high));
    Jitter jitter = jitter_budget(setup);
    EXPECT_NEAR(jitter.share[Source::vco], jitter_of(low + high, setup.f_out), 5e-4 * jitter.share[Source::vco]);
    EXPECT_NEAR(jitter.total, jitter.share[Source::vco], 1e-6 * jitter.total);
    EXPECT_NEAR(setup.f_out, 3.5e9, 1);
}

TEST(RingNoise, WhiteKnownAnswerOverEightNodes)
{
    // constant s = 2e13 rad/C and 1e-23 A^2/Hz: S_phi(1 MHz) = 8 s^2 W / (2 pi 1e6)^2
    NoiseRecords records = records_of(noise_text(2e13, 0, flat(1e-23), flat(1e-40)));
    RingPhaseNoise ring = ring_phase_noise(records, 1e6);
    double known = 8 * 4e26 * 1e-23 / std::pow(2 * pi * 1e6, 2);
    EXPECT_NEAR(ring.white, known, 1e-6 * known);
    EXPECT_EQ(ring.flicker, 0);
    EXPECT_LT(ring.bias, 1e-15 * known);
    // L is half the one-sided S_phi
    EXPECT_NEAR(dbc_hz(2e-10), -100, 1e-9);
}

TEST(RingNoise, FlickerAndBiasTakeTheDcPart)
{
    // s = a + b cos: only a upconverts the slow noise; the bias's is common to all eight nodes. The stage's slow
    // part is its density less its 100 MHz floor: F / f - F / 100 MHz
    const double a = 1e12, b = 3e13;
    NoiseRecords flicker = records_of(noise_text(a, b, white_flicker(0, 1e-17), flat(1e-40)));
    double known = 8 * a * a * (1e-17 / 1e5 - 1e-17 / 1e8) / std::pow(2 * pi * 1e5, 2);
    EXPECT_NEAR(ring_phase_noise(flicker, 1e5).flicker, known, 1e-3 * known);
    NoiseRecords bias = records_of(noise_text(a, b, flat(1e-40), white_flicker(1e-22, 1e-17)));
    double common = std::pow(8 * a, 2) * (1e-22 + 1e-17 / 1e5) / std::pow(2 * pi * 1e5, 2);
    EXPECT_NEAR(ring_phase_noise(bias, 1e5).bias, common, 1e-3 * common);
    // white noise sees the whole sensitivity: mean(s^2) = a^2 + b^2 / 2
    NoiseRecords white = records_of(noise_text(a, b, flat(1e-23), flat(1e-40)));
    double whole = 8 * (a * a + b * b / 2) * 1e-23 / std::pow(2 * pi * 1e5, 2);
    EXPECT_NEAR(ring_phase_noise(white, 1e5).white, whole, 0.03 * whole);  // s straight between 20 samples
}

TEST(NoiseRecordsRead, MissingPartialAndGarbledFail)
{
    EXPECT_FALSE(parse_params(base, "case.txt").noise.present());
    std::string good = noise_text(1e12, 3e13, white_flicker(1e-23, 1e-17), white_flicker(1e-22, 1e-17));
    NoiseRecords read = records_of(good);
    ASSERT_TRUE(read.present());
    EXPECT_NEAR(read.ring[3].stage[2], 1e-23 + 1e-17 / 1e6, 1e-32);
    EXPECT_NEAR(read.ring[3].bias[4], 1e-22 + 1e-17 / 1e8, 1e-31);
    EXPECT_NEAR(read.cp[0], 1e-24, 1e-34);
    auto kept = [&](const std::string& record) {
        std::istringstream in(good);
        std::string text;
        for (std::string line; std::getline(in, line);)
            if (line.rfind(record + " ", 0) != 0)
                text += line + "\n";
        return text;
    };
    auto without = [&](const std::string& record) { return message_of(base + kept(record)); };
    auto says = [&](const std::string& added, const std::string& text) {
        std::string message = message_of(base + good + added);
        EXPECT_NE(message.find(text), std::string::npos) << added << " gave '" << message << "'";
    };
    EXPECT_NE(without("ring_point").find("without 'ring_point'"), std::string::npos);
    EXPECT_NE(without("cp_noise").find("without 'cp_noise'"), std::string::npos);
    EXPECT_NE(without("isf").find("8 needed"), std::string::npos);
    EXPECT_NE(without("ring_noise").find("4 needed"), std::string::npos);
    says("cp_noise 7 1 1 1 1 1\n", "repeated");
    says("isf 0 1e12\n", "repeated");
    says("isf 1.2 1e12\n", "0 .. 1");
    says("isf 0.51 x\n", "not a number");
    says("ring_noise 0 1 1 1 1 1 1 1 1 1 1\n", "repeated");
    // the old white + flicker form, a missing decade, a garbled, non-finite, negative or zero density
    says("ring_noise 0.3 1e-23 0 1e-22 1e-17\n", "old white + flicker form");
    says("cp_noise 7 1e-22 1e-17\n", "old white + flicker form");
    says("ring_noise 0.3 1 1 1 1 1 1 1 1 1\n", "needs 11");
    says("ring_noise 0.3 1 1 1 1 1 1 1 1 1 1 1\n", "needs 11");
    says("ring_noise 0.3 1 1 x 1 1 1 1 1 1 1\n", "not a number");
    says("ring_noise 0.3 1 1 1 1 1 1 1 nan 1 1\n", "not a number");
    says("ring_noise 0.3 1 1 1 1 1 1 1 1 1 inf\n", "not a number");
    says("ring_noise 0.3 -1e-23 1 1 1 1 1 1 1 1 1\n", "negative");
    says("ring_noise 0.3 1 1 1 1 1 1 1 0 1 1\n", "zero");
    says("cp_noise 8 1 1 1 1\n", "needs 6");
    std::string negative_pump = message_of(base + kept("cp_noise") + "cp_noise 8 1 1 -1 1 1\n");
    EXPECT_NE(negative_pump.find("negative"), std::string::npos);
    EXPECT_THROW(ring_phase_noise(NoiseRecords{}, 1e6), InputError);
}

TEST(NoiseSetup, ScalesPumpAndRingAndFailsWithoutRecords)
{
    FilterValues filter{10e3, 13e-12, 0.65e-12, Return::vdd, "lpf"};
    Design design{parse_params(base + noise_text(2e13, 0, flat(1e-23), flat(1e-40), white_flicker(4e-24, 1e-18)),
                               "case.txt"),
                  filter};
    NoiseSetup setup = noise_setup(design, 16, 12, 15, 0.4);
    double duty = 66e-12 * 250e6;
    EXPECT_NEAR(setup.cp_duty, duty, 1e-12);
    // trim 15: twice trim 7's current; its floor (the 100 MHz density) x duty, its slow part x duty^2
    double floor = 2 * (4e-24 + 1e-26), slow = 2 * (1e-18 / 1e6) - 2 * 1e-26;
    EXPECT_NEAR(setup.cp[4], floor, 1e-36);
    EXPECT_NEAR(pump_density(setup, 1e6), floor * duty + slow * duty * duty, 1e-9 * pump_density(setup, 1e6));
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
