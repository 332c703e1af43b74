#pragma once

#include <cstddef>
#include <set>
#include <vector>

#include "measure.hpp"

namespace measure {

// frequencies in GHz, voltages in V

constexpr double window_edge = 0.20;  // pump window: edge .. VDD - edge
constexpr double targets[] = {3.0, 3.5, 4.0};
constexpr double drift_vdd[] = {0.735, 0.665};

// finite, positive, non-empty; else Error
const Vec& checked(const Vec& values, const char* name = "frequencies");

// the band a counting search picks: the slowest band with f(VMID) >= target; the fastest if none reaches
std::size_t search_band(const Vec& at_mid, double target);

// the logic's band search for a target at VMID, at_mid by band code (2^k codes): k steps of successive
// approximation from the middle code, a code's bit kept when its band counts as reaching the target; then the
// found band and its slower neighbour (code + 1, the last code at most) are counted for the trim. A band with
// count_low <= f / target < count_high may count either way: both ways are followed. The logic's count window
// closes half a REF period after its 32nd edge, so it takes a band from about 98.5% of the target (98.6% counted as
// reaching in the model at ff -40 C), and one CK period's count in the window is 0.45%.
struct SearchPaths {
    std::vector<int> counted, ends;  // codes the search may count, codes it may end on; ascending, each once
    int reach;                       // of the counted bands, the one search_band picks
};
constexpr double count_low = 0.975, count_high = 1.01;
SearchPaths search_paths(const Vec& at_mid, double target, double low = count_low, double high = count_high);

// f(VMID) by band code from rows (band, f) in any order; every code 0 .. n-1 once
Vec by_band(const Vec& bands, const Vec& freqs);
// the logic's search ends on a band whose f(VMID) is at least this share of the target; the share depends on the
// ring's phase at the divider's release (the trim table's generator uses the same range)
constexpr double search_share[] = {0.980, 0.986};
// the bands the logic's search may end on for a target: search_band at each share
std::set<std::size_t> lock_bands(const Vec& at_mid, double target);

// f(VMID) step to the faster and to the slower neighbour in frequency order; an end band uses its one step
struct Steps {
    double up, down;
};
Steps neighbour_steps(const Vec& at_mid, std::size_t band);

// over adjacent bands by f(VMID): min of (top of slower - bottom of faster) / (narrower span) * 100
double overlap_min(const Vec& low, const Vec& high, const Vec& at_mid);

// k_i = (f_{i+1} - f_{i-1}) / (v_{i+1} - v_{i-1}) at each inner point v_i
struct KvcoCurve {
    Vec centres, slopes;
};
KvcoCurve kvco_curve(const Vec& volts, const Vec& freqs);

// k(VMID) interpolated; spread = max |k_i / k(VMID) - 1| * 100 over |v_i - VMID| <= max(step) / k(VMID)
struct Kvco {
    double at_mid, spread_pct;
};
Kvco kvco_figures(const Vec& volts, const Vec& freqs, double mid_v, double step_up, double step_down);

// largest over smallest chord slope between adjacent points with low <= v <= high
double kvco_ratio(const Vec& volts, const Vec& freqs, double low, double high);

// min((f_high - f_mid) / step_up, (f_mid - f_low) / step_down)
double reach_steps(double f_low, double f_mid, double f_high, double step_up, double step_down);

// (f(+dv) - f(-dv)) / (2 dv) * 1000, in MHz/V
double pushing(double f_plus, double f_minus, double dv);

// v for f = target on the polyline, extended linearly beyond its ends
double vctrl_for(const Vec& volts, const Vec& freqs, double target);

// min(v - edge, VDD - edge - v); negative outside
double window_margin(double vctrl, double vdd);

// one oscillator point: guess is a frequency the run's step is sized from, at or below the real one
struct Point {
    int band;
    double vctrl, vdd, guess;
};
struct Measured {
    int band;
    double vctrl, vdd, f;
};

// supply drift: search at one supply end, hold the band at the other, and find VCTRL for each target.
// The plan replays the search from the points measured so far; `next` is the batch to measure next,
// empty when the margin (mV, least over searches and targets) is known.
struct Pick {
    double search_vdd, target;
    int band;
};
struct DriftPlan {
    std::vector<Point> next;
    std::vector<Pick> picks;
    double margin_mv = 0;
    bool done() const { return next.empty(); }
};
DriftPlan drift_plan(const Vec& table_mid, double vdd, const std::vector<Measured>& known);

// oscillator bench figures from its table (band, vctrl, f) at the corner's VDD, the pushing points of every
// band that the logic's search may lock in for a target (lock_bands; VDD and VCTRL moved together from the
// band's lock voltage, see pushing_by_band) and the drift points. kvdd_mhz_v: those bands' slope of the largest
// magnitude, signed; pushing_mhz_v: its magnitude; alternation_pct: the largest alternation over the picked
// bands' rows (four or more a band)
struct BandPush {
    int band;
    double slope_mhz_v, curvature_mhz_v2, drift_mhz;
};
struct VcoFigures {
    double fmin_ghz, fmax_ghz, overlap_min_pct, kvco_ghz_v, kvco_spread_pct, kvco_ratio_max, reach_steps,
        kvdd_mhz_v, pushing_mhz_v, alternation_pct;
    int band_n14;
    double drift_margin_mv;
    std::vector<BandPush> bands;
};
struct BandTable {
    Vec low, mid, high;  // f at edge, VDD/2, VDD - edge, by band
};
BandTable band_table(const std::vector<Measured>& rows, double vdd);
VcoFigures vco_figures(const std::vector<Measured>& table, double vdd, const std::vector<Measured>& push,
                       const std::vector<Measured>& drift);

}  // namespace measure
