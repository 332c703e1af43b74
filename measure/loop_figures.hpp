#pragma once

#include <cstddef>
#include <functional>
#include <limits>

#include "io.hpp"
#include "measure.hpp"

namespace measure {

// the loop's zero-charge point: q_k = a + b e_k by least squares over the cycles with |e_k - z| <= window,
// z = -a / b; the first fit takes every cycle, each next one the cycles within the window of the last z, until
// that set stops changing. Fails after max_fits fits, on a set of fewer than `least` cycles, and on a flat line.
// b keeps its sign: a pump that pulls the wrong way gives b < 0 and still a zero
struct ZeroCharge {
    double zero = 0;   // s
    double slope = 0;  // A, charge per second of phase error
    int cycles = 0;    // in the last fit
    int fits = 0;
};
ZeroCharge zero_charge_point(const Vec& errors, const Vec& charges, double window, std::size_t least,
                             int max_fits = 20);

// fails unless the fitted slope has the pump's sign (FB lagging needs positive charge, so expected > 0) and lies
// within tolerance (a share) of the pump's expected slope
void check_zero_slope(double slope, double expected, double tolerance);

// cycles judged against the zero-charge point r: d_k = e_k - r, judged where |d_k| > margin;
// wrong where sign(q_k) != sign(d_k) (FB lagging that point needs positive charge)
struct SignJudgement {
    int positive = 0;  // judged cycles with d_k > margin
    int negative = 0;  // judged cycles with d_k < -margin
    int wrong = 0;
};
SignJudgement judge_signs(const Vec& errors, const Vec& charges, double rest, double margin);

// C = (Im(Y) - Im(Y_filter)) / w, Y = -I / V, Y_filter = j w C2 + 1 / (R1 + 1 / (j w C1)), w = 2 pi f: ngspice's
// source current flows into its + node, so the current that an ac source on VCTRL drives into the circuit is -I;
// the filter's own elements are counted by the model, the rest is the devices'
double device_capacitance(double freq, double source_current_imag, double vac, double r1, double c1, double c2);

struct LoopSettings {
    double vdd = 0, fref = 0;
    int ratio = 0;
    double c1 = 0, c2 = 0;
    double c_device = std::numeric_limits<double>::quiet_NaN();  // VCTRL's device capacitance, beside C2
    std::size_t lock_cycles = 20;   // lock_pe, spur, power, VCTRL in lock
    std::size_t count_cycles = 10;  // count_err
    double zero_window = 15e-12;    // the zero-charge line's cycles, from its zero
    std::size_t zero_least = 10;    // least cycles in that line
    double lock_limit = 20e-12;     // settle_cycles
    double judge_margin = 3e-12;    // sign judgement, from the zero-charge point
    double settle_from = -std::numeric_limits<double>::infinity();  // the settling run's first compared edge after
};

struct LoopFigures {
    double lock_pe = 0;        // s, max |e| over the last lock_cycles REF edges
    int count_err = 0;         // max |round(n) - N| over the last count_cycles REF cycles
    SignJudgement signs;       // over every compared cycle of the settling run with a whole window
    ZeroCharge zero;           // over the same cycles
    double static_offset = 0;  // s, the zero-charge point
    double spur_dbc = 0;
    double power = 0;          // W, positive
    double vctrl_lock = 0;     // V
    int settle_cycles = 0;
    Vec ref, errors;           // every REF edge and its phase error
};

// the loop deck's figures from its waveform (columns ref, fb, clkout, osc, vctrl, c1node, idd)
LoopFigures loop_figures(const Wave& wave, const LoopSettings& settings);

// the scale g in [low, high] that minimises S(g) = sum_k (m_k(g) - x_k)^2, with m(g) the model's phase errors at
// REF edges at loop gain g times its own and x the measured ones, compared by index over x's length: S on a grid of
// `points`, then golden section between the best point's neighbours; a best point at an end of the grid fails
struct GainFit {
    double scale = 0;
    double rms = 0;  // sqrt(S / K) at the fit
};
GainFit fit_gain(const std::function<Vec(double)>& model, const Vec& measured, double low, double high,
                 int points = 15);

}  // namespace measure
