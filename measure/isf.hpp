#pragma once

#include <array>
#include <string>
#include <vector>

#include "io.hpp"
#include "measure.hpp"

namespace measure {

// a charge kick into one node: a current pulse from start to stop, its centroid at the middle
struct Kick {
    double start, stop, charge;
};

// one kick's answer: phase of its centroid in cycles after the last rising zero crossing (0 .. 1), the crossings'
// shift (positive late), the phase shift dphi = -2 pi shift / T in radians (positive early) and dphi / charge
struct KickAnswer {
    double phase, shift, dphi, sensitivity, charge, period;
};

// each kick read from the zero crossings of v (both edges) in `lead` periods before its start and from `settle`
// periods after its stop up to the next kick's start: least squares of t = a + c [falling] + (T / 2) h + shift
// [after] over the crossings' half-period index h (m the kick's); fewer than four crossings on a side (one of each edge), a
// shift over a tenth of a period or a kick outside the wave fails
std::vector<KickAnswer> kick_answers(const Vec& t, const Vec& v, const std::vector<Kick>& kicks, double lead = 4,
                                     double settle = 3);

// gamma(x) / q_max = dphi / q at the kicks of the smallest charge, sorted by phase
struct Isf {
    Vec phase, sensitivity;  // cycles, rad/C
    double rms = 0, dc = 0;  // over a cycle, the samples joined by straight lines around it
    double linear_pct = 0;   // 100 rms(s_big - s(x_big)) / rms(s) over the larger kicks, s between the small ones
    double period = 0;
};
// at least 8 small kicks and one larger, no gap over 0.2 cycles between phases
Isf isf_of(const std::vector<KickAnswer>& answers);

// the mean of y over one cycle, y linear between the phases and across the cycle's end
double cycle_mean(const Vec& phase, const Vec& y);

// y at x (cycles) on the periodic polyline through (phase, y)
double cycle_interp(double x, const Vec& phase, const Vec& y);

// kicks as a table with columns start_s, stop_s, charge_c
std::vector<Kick> read_kicks(const std::string& path);

// a .noise run's table (frequency, then onoise_<device> densities in V/sqrt(Hz) or A/sqrt(Hz), components
// <device>_<part> beside them, onoise_spectrum the total): the squared densities of the devices of instance
// `stage` (a device path's second segment) and of every other device; the two must add to the total within 1%,
// and a negative density fails
struct NoiseGroups {
    Vec frequency, stage, others, total;  // A^2/Hz
};
NoiseGroups noise_groups(const Table& table, const std::string& stage);

// the frequencies at which each noise source is read, a decade apart (a .noise sweep 'dec 1 1e4 1e8'); the model
// joins a source's densities there log-log
constexpr std::array<double, 5> noise_decades = {1e4, 1e5, 1e6, 1e7, 1e8};
using DecadeDensity = std::array<double, noise_decades.size()>;

// a source's density at each of noise_decades from a table's rows (`what` names the source in a message): the
// frequencies rising, each decade there once (within 1e-6 of it), each density finite and positive; else fails
DecadeDensity decade_density(const Vec& frequency, const Vec& density, const std::string& what);

}  // namespace measure
