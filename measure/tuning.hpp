#pragma once

#include <vector>

#include <map>

#include "bands.hpp"
#include "measure.hpp"

namespace measure {

// tuning curves of one band (volts rising, one frequency each) and pushing; any unit of frequency

// the slope at `at` of the least-squares parabola through the `rows` rows nearest to `at` (all when fewer,
// at least three): f = a + b (v - at) + c (v - at)^2, slope = b
double local_slope(const Vec& volts, const Vec& freqs, double at, std::size_t rows = 5);

// adjacent segment slopes s_i = (f_{i+1} - f_i) / (v_{i+1} - v_i) and their differences d_i = s_{i+1} - s_i.
// Slopes alternate at segment i+1 when d_i and d_{i+1} differ in sign; the size is
// min(|d_i|, |d_{i+1}|) / |s_{i+1}| * 100, the smaller turn against the local (middle) slope.
// A smooth curve turns once, by a little; a zig-zag turns at every segment, both ways by much.
struct Alternation {
    double pct = 0;    // largest size over the curve, 0 when the slopes never alternate
    double at_v = 0;   // middle of the segment where it is largest
};
Alternation alternation(const Vec& volts, const Vec& freqs);

// pushing of one band at its lock point: points (vdd, f) with VDD - VCTRL held.
// slope: least-squares line over the points within `half_width` of vdd0 (three or more, on both sides);
// curvature: d2f/dvdd2 of the least-squares parabola over every point;
// drift: f(high) - f(low) at the supply range's ends, which must be among the points.
struct Pushing {
    double slope, curvature, drift;
};
Pushing pushing_fit(const Vec& vdd, const Vec& freqs, double vdd0, double half_width, double low, double high);

// the largest |slope| over bands, with its sign
double worst_pushing(const std::vector<Pushing>& bands);

// pushing as both benches and the model read it: +-10 mV around the corner's supply, range 0.665 to 0.735 V
constexpr double push_half_width = 0.010;
constexpr double supply_low = 0.665, supply_high = 0.735;

// the fit of each band in `points` (band, vctrl, vdd, f); within a band VDD - VCTRL must be one value
std::map<int, Pushing> pushing_by_band(const std::vector<Measured>& points, double vdd0);

}  // namespace measure
