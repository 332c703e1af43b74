#include "linear_loop.h"

#include <cmath>
#include <stdexcept>

namespace pll {

namespace {
const double pi = 3.14159265358979323846;
}

std::complex<double> LinearLoop::open(double freq) const
{
    const std::complex<double> s(0, 2 * pi * freq);
    double series = c1 * c2 / (c1 + c2);
    auto impedance = (1.0 + s * r1 * c1) / (s * (c1 + c2) * (1.0 + s * r1 * series));
    return icp * kvco * impedance / (ratio * s) * std::exp(-s * tref / 2.0);
}

double LinearLoop::crossover_hz() const
{
    double low = 1e3, high = 1e10;
    if (std::abs(open(low)) < 1 || std::abs(open(high)) > 1)
        throw std::runtime_error("loop gain has no crossover between 1 kHz and 10 GHz");
    for (int k = 0; k < 200; ++k) {
        double mid = std::sqrt(low * high);
        (std::abs(open(mid)) > 1 ? low : high) = mid;
    }
    return std::sqrt(low * high);
}

double LinearLoop::phase_margin_deg() const
{
    double freq = crossover_hz();
    const std::complex<double> s(0, 2 * pi * freq);
    double series = c1 * c2 / (c1 + c2);
    // the phase unwrapped by terms: two integrators, the zero, the pole and the delay
    double phase = -pi + std::atan(2 * pi * freq * r1 * c1) - std::atan(2 * pi * freq * r1 * series) -
                   2 * pi * freq * tref / 2;
    return 180 + phase * 180 / pi;
}

double LinearLoop::bandwidth_hz() const
{
    auto closed = [this](double freq) {
        auto gain = open(freq);
        return std::abs(gain / (1.0 + gain));
    };
    const double half = 1 / std::sqrt(2.0);
    double previous = 1e3;
    if (closed(previous) < half)
        throw std::runtime_error("closed loop below -3 dB at 1 kHz");
    for (double freq = previous * 1.01; freq < 1e10; freq *= 1.01) {
        if (closed(freq) < half) {
            double low = previous, high = freq;
            for (int k = 0; k < 100; ++k) {
                double mid = std::sqrt(low * high);
                (closed(mid) >= half ? low : high) = mid;
            }
            return std::sqrt(low * high);
        }
        previous = freq;
    }
    throw std::runtime_error("closed loop has no -3 dB point below 10 GHz");
}

}
