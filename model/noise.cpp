#include "noise.h"

#include "oscillator.h"
#include "pump.h"
#include "runs.h"

#include "isf.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>

namespace pll {

namespace {

const double pi = 3.14159265358979323846;
const double boltzmann = 1.380649e-23;
const int phase_points = 400;

std::complex<double> filter_impedance(const LinearLoop& loop, double freq)
{
    const std::complex<double> s(0, 2 * pi * freq);
    double series = loop.c1 * loop.c2 / (loop.c1 + loop.c2);
    return (1.0 + s * loop.r1 * loop.c1) / (s * (loop.c1 + loop.c2) * (1.0 + s * loop.r1 * series));
}

}

double joined_density(const DecadeTable& table, double freq)
{
    const auto& decade = measure::noise_decades;
    const size_t last = decade.size() - 1;
    if (!(freq >= decade[0] * (1 - 1e-9) && freq <= jitter_high_hz * (1 + 1e-9)))
        throw InputError("noise table: " + std::to_string(freq) + " Hz lies outside 10 kHz .. 125 MHz");
    for (double value : table)
        if (!(value > 0))
            throw InputError("noise table: a density that is not positive cannot be joined log-log");
    // the segment from decade k to k + 1; above the top decade the last one, carried on
    size_t k = 0;
    while (k + 1 < last && freq >= decade[k + 1])
        ++k;
    double slope = std::log10(table[k + 1] / table[k]);
    return table[k] * std::pow(freq / decade[k], slope);
}

FloorAndSlow floor_and_slow(const DecadeTable& table, double freq)
{
    double floor = table.back();
    return {floor, std::max(0.0, joined_density(table, freq) - floor)};
}

RingPhaseNoise ring_phase_noise(const NoiseRecords& records, double offset)
{
    if (!records.present() || records.isf.empty() || records.ring.empty())
        throw InputError("random jitter: no noise records ('ring_point', 'isf', 'ring_noise', 'cp_noise')");
    if (!(offset > 0))
        throw InputError("random jitter: offset must be positive");
    measure::Vec isf_phase, isf_value, phase, white, slow, bias;
    for (const auto& row : records.isf)
        isf_phase.push_back(row.phase), isf_value.push_back(row.sensitivity);
    for (const auto& row : records.ring) {
        FloorAndSlow stage = floor_and_slow(row.stage, offset);
        phase.push_back(row.phase);
        white.push_back(stage.floor);
        slow.push_back(stage.slow);
        bias.push_back(joined_density(row.bias, offset));
    }
    double white_mean = 0, flicker_mean = 0, bias_mean = 0;
    for (int k = 0; k < phase_points; ++k) {
        double x = (k + 0.5) / phase_points;
        double s = measure::cycle_interp(x, isf_phase, isf_value);
        white_mean += s * s * measure::cycle_interp(x, phase, white) / phase_points;
        flicker_mean += s * std::sqrt(measure::cycle_interp(x, phase, slow)) / phase_points;
        bias_mean += s * std::sqrt(measure::cycle_interp(x, phase, bias)) / phase_points;
    }
    double w2 = std::pow(2 * pi * offset, 2);
    return {ring_nodes * white_mean / w2, ring_nodes * flicker_mean * flicker_mean / w2,
            std::pow(ring_nodes * bias_mean, 2) / w2};
}

double dbc_hz(double s_phi)
{
    return 10 * std::log10(s_phi / 2);
}

double vco_path(const OpenLoop& open, double freq)
{
    return std::norm(1.0 / (1.0 + open(freq)));
}

double ref_path(const OpenLoop& open, double ratio, double freq)
{
    auto gain = open(freq);
    return ratio * ratio * std::norm(gain / (1.0 + gain));
}

double pump_path(const LinearLoop& loop, double freq)
{
    const std::complex<double> s(0, 2 * pi * freq);
    return std::norm(2 * pi * loop.kvco * filter_impedance(loop, freq) / s / (1.0 + loop.open(freq)));
}

double resistor_path(const LinearLoop& loop, double freq)
{
    const std::complex<double> s(0, 2 * pi * freq);
    auto vctrl = 1.0 / (1.0 + loop.c2 / loop.c1 + s * loop.r1 * loop.c2);
    return std::norm(2 * pi * loop.kvco * vctrl / s / (1.0 + loop.open(freq)));
}

double integrate_log(const std::function<double(double)>& density, double low, double high, int per_decade)
{
    if (!(low > 0 && high > low) || per_decade < 1)
        throw InputError("integrate: need 0 < low < high and a grid");
    int steps = std::max(1, int(std::ceil(std::log10(high / low) * per_decade)));
    double step = std::log(high / low) / steps, sum = 0;
    double previous = density(low) * low;
    for (int k = 1; k <= steps; ++k) {
        double freq = low * std::exp(k * step), value = density(freq) * freq;
        sum += 0.5 * (previous + value) * step;
        previous = value;
    }
    return sum;
}

double jitter_of(double variance, double f_out)
{
    if (!(variance >= 0) || !(f_out > 0))
        throw InputError("jitter: negative phase variance or no output frequency");
    return std::sqrt(variance) / (2 * pi * f_out);
}

double pump_density(const NoiseSetup& setup, double freq)
{
    FloorAndSlow pump = floor_and_slow(setup.cp, freq);
    return pump.floor * setup.cp_duty + pump.slow * setup.cp_duty * setup.cp_duty;
}

std::array<double, source_count> output_noise(const NoiseSetup& setup, double freq)
{
    OpenLoop open = [&](double f) { return setup.loop.open(f); };
    std::array<double, source_count> out{};
    out[vco] = setup.ring_scale * ring_phase_noise(setup.ring, freq).total() * vco_path(open, freq);
    out[resistor] = setup.r_density * resistor_path(setup.loop, freq);
    out[pump] = pump_density(setup, freq) * pump_path(setup.loop, freq);
    out[reference] = setup.ref_density * ref_path(open, setup.loop.ratio, freq);
    out[divider] = setup.div_density * ref_path(open, setup.loop.ratio, freq);
    return out;
}

Jitter jitter_budget(const NoiseSetup& setup, double low, double high)
{
    Jitter jitter;
    double total = 0;
    for (int source = 0; source < source_count; ++source) {
        double variance = integrate_log([&](double f) { return output_noise(setup, f)[source]; }, low, high);
        jitter.share[source] = jitter_of(variance, setup.f_out);
        total += variance;
    }
    jitter.total = jitter_of(total, setup.f_out);
    return jitter;
}

NoiseSetup noise_setup(const Design& design, int ratio, int band, int trim, double vctrl)
{
    const Params& params = design.params;
    const NoiseRecords& records = params.noise;
    if (!records.present())
        throw InputError(params.source + ": no noise records ('ring_point', 'isf', 'ring_noise', 'cp_noise')");
    OscTable osc(params.osc);
    Pair pair{ratio, band, vctrl, osc.slope(band, vctrl)};
    NoiseSetup setup;
    setup.loop = linear_loop(design, ratio, pair, trim);
    setup.f_out = target_of(params, ratio);
    setup.ring = records;
    setup.ring_scale = std::pow(setup.f_out / records.f0, 2);

    double icp = pump_at(params, trim).icp(), icp_measured = pump_at(params, records.cp_trim).icp();
    double duty = params.pfd_reset * params.fref;
    if (!(duty > 0 && duty < 1))
        throw InputError(params.source + ": the reset pulse is not a share of the REF period");
    for (size_t k = 0; k < setup.cp.size(); ++k)
        setup.cp[k] = records.cp[k] * icp / icp_measured;
    setup.cp_duty = duty;

    setup.r_density = 4 * boltzmann * (params.temp_c + 273.15) * design.filter.r1;
    setup.ref_density = 2 * std::pow(10.0, ref_floor_dbc_hz / 10);
    double edge_phase = 2 * pi * params.fref * edge_jitter_s;
    setup.div_density = 2 * edge_phase * edge_phase / params.fref;
    return setup;
}

void write_noise_csv(const NoiseSetup& setup, const std::string& path)
{
    std::ofstream file(path);
    if (!file)
        throw InputError(path + ": cannot write");
    file << "f_hz";
    for (const char* name : source_names)
        file << "," << name;
    file << ",total,free_ring\n";
    int steps = int(std::ceil(std::log10(jitter_high_hz / jitter_low_hz) * 10));
    for (int k = 0; k <= steps; ++k) {
        double freq = jitter_low_hz * std::pow(jitter_high_hz / jitter_low_hz, double(k) / steps);
        auto out = output_noise(setup, freq);
        double total = 0;
        char line[64];
        std::snprintf(line, sizeof line, "%.6e", freq);
        file << line;
        for (double value : out) {
            total += value;
            std::snprintf(line, sizeof line, ",%.3f", dbc_hz(value));
            file << line;
        }
        std::snprintf(line, sizeof line, ",%.3f,%.3f\n", dbc_hz(total),
                      dbc_hz(setup.ring_scale * ring_phase_noise(setup.ring, freq).total()));
        file << line;
    }
    if (!file)
        throw InputError(path + ": write failed");
}

}
