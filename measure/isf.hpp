#pragma once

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
// `stage` (a device path's second segment) and of every other device; the two must add to the total within 1%
struct NoiseGroups {
    Vec frequency, stage, others, total;  // A^2/Hz
};
NoiseGroups noise_groups(const Table& table, const std::string& stage);

// S(f) = white + flicker / f from two points: white = S(f_white), flicker = (S(f_flicker) - white) f_flicker;
// either frequency not in the table, or S(f_flicker) below half S(f_white), fails
struct WhiteFlicker {
    double white, flicker;
};
WhiteFlicker white_flicker(const Vec& frequency, const Vec& density, double f_flicker, double f_white);

}  // namespace measure
