#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

using Vec = std::vector<double>;

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Edge { rising, falling };

// y(x) on the polyline (xp, fp), held at its end values outside it
double interp(double x, const Vec& xp, const Vec& fp);

// t_c = t_i + (level - v_i) / (v_{i+1} - v_i) * (t_{i+1} - t_i), where v passes level
Vec crossings(const Vec& t, const Vec& v, double level, Edge edge = Edge::rising);

// T = (e[skip + cycles] - e[skip]) / cycles, f = 1 / T
double period(const Vec& edges, std::size_t skip, std::size_t cycles);
double frequency(const Vec& edges, std::size_t skip, std::size_t cycles);

// e_k = (FB edge nearest ref_k) - ref_k; positive when FB lags
Vec phase_errors(const Vec& ref, const Vec& fb);

// max |e_k| over the last `cycles` REF edges
double lock_pe(const Vec& ref, const Vec& fb, std::size_t cycles);

// 1 + index of the last |e_k| > limit; 0 when none is
int settle_cycles(const Vec& errors, double limit);

// n_k = phi(ref_{k+1}) - phi(ref_k), phi(t) = oscillator edge count interpolated at t
Vec cycle_counts(const Vec& ref, const Vec& osc);

// max |round(n_k) - N|
int count_error(const Vec& ref, const Vec& osc, int ratio);

struct Window {
    double start, stop;
};

// one REF period centred on each edge: [e - T/2, e + T/2]
std::vector<Window> centred_windows(const Vec& edges, double period);

// q = C2 * dV(vctrl) + C1 * dV(R1-C1 node) over each window (both capacitors return to a fixed VDD)
Vec net_charge(const Vec& t, const Vec& vctrl, const Vec& vnode, double c2, double c1,
               const std::vector<Window>& windows);

// cycles with |e_k| > resolution and sign(q_k) != sign(e_k); FB lagging needs positive charge
int sign_errors(const Vec& errors, const Vec& charges, double resolution);

// w_i = 0.5 - 0.5 cos(2 pi i / (n - 1)), symmetric
Vec hann(std::size_t n);

// |X_k| = |sum_i x_i exp(-2 pi j k i / n)|
double dft_magnitude(const Vec& x, std::size_t bin);

// x_i = v(start + i * span / points), i = 0 .. points-1
Vec resample(const Vec& t, const Vec& v, double start, double span, std::size_t points);

// Hann-windowed spectrum of `cycles` whole REF cycles from `start`, sampled 64 points an oscillator cycle,
// mean removed: 20 log10(max(|X|(c (N-1)), |X|(c (N+1))) / |X|(c N)), c = cycles
double spur_dbc(const Vec& t, const Vec& v, double start, double fref, int ratio, int cycles);

// the spur of a phase-modulated carrier from its phase phi(t) in cycles (samples in rising time, linear between
// them): phi = a + b t + c cos(w t) + s sin(w t) + rest, fitted by least squares over [start, stop], which must
// hold whole periods of fm (w = 2 pi fm); the sideband at f0 +- fm of phi's sine, beta = 2 pi sqrt(c^2 + s^2)
// radians, lies 20 log10(beta / 2) below the carrier
double phase_spur_dbc(const Vec& t, const Vec& phase, double fm, double start, double stop);

// (1 / (stop - start)) * integral of v dt, v linear between samples
double mean_value(const Vec& t, const Vec& v, double start, double stop);

// P = -VDD * mean(i): ngspice's supply branch current is negative when the supply delivers; P <= 0 is an Error
double mean_power(const Vec& t, const Vec& current, double vdd, double start, double stop);

// q(s) = q0 + k_up s for s > 0, q0 + k_dn s for s < 0: q0 the mean charge of the points with |s| <= zero,
// k = sum s (q - q0) / sum s^2 over the other points of that sign with |s| >= fit_from (least squares
// through (0, q0)); both slopes in amperes (coulomb per second of skew), positive for a pump that pulls the
// right way
struct PumpTransfer {
    double up_slope, dn_slope, offset;
};
PumpTransfer pump_transfer(const Vec& skew, const Vec& charge, double zero = 0.0, double fit_from = 0.0);

// the skew where q(s) crosses zero: -q0 / k_up when q0 < 0 (FB must lag), -q0 / k_dn when q0 > 0, 0 when
// q0 = 0; fails when that sign's slope is not positive
double zero_charge_skew(const PumpTransfer& p);

// |q0| / Icp: the charge at zero skew as an equivalent skew; Icp positive
double offset_skew(const PumpTransfer& p, double icp);

// 100 * (k / Idc - 1)
double slope_error_pct(double slope, double idc);

}  // namespace measure
