#pragma once

#include <cstddef>
#include <vector>

#include "measure.hpp"

namespace measure {

// x_k = t_0 + k T - t_k over the edges t_k in [start, stop], t_0 the first of them: the time error against an ideal
// clock of period T through the first edge, positive when an edge comes early (the model's phase / (N fref) - t at
// its k-th cycle); an interval outside (T/2, 3T/2), a lost or an extra edge, fails, as do fewer than three edges
Vec clock_time_errors(const Vec& edges, double period, double start, double stop);

// pp = max x - min x, with the indices of both
struct Spread {
    double pp = 0, high = 0, low = 0;
    std::size_t high_at = 0, low_at = 0;
};
Spread peak_to_peak(const Vec& x);

// least squares y(t) = offset + slope (t - t_mid) + sum_h [a_h sin(h w (t - t0)) + b_h cos(h w (t - t0))],
// w = 2 pi freq, h = 1 .. harmonics, t_mid the middle of the samples' span: a_h is the part in phase with a
// supply v0 + A sin(w (t - t0)) and b_h the part in quadrature (leading it by 90 deg); residual is the rms of
// y - fit. Fewer than 3 samples a coefficient (one ripple period of FB's edges, 12 at 250 MHz and 20 MHz, for
// four coefficients), a span shorter than one period, a non-finite sample or a singular
// system fails
struct HarmonicFit {
    double offset = 0, slope = 0;
    Vec in_phase, quadrature;  // a_h, b_h for h = 1 .. harmonics (index h - 1)
    double residual = 0;
    double amplitude(std::size_t h) const;  // sqrt(a_h^2 + b_h^2), h from 1
};
HarmonicFit fit_harmonics(const Vec& t, const Vec& y, double freq, double t0, std::size_t harmonics = 1);

// samples of a quantity against time
struct Samples {
    Vec t, y;
};

// f_k = 1 / (e_{k+1} - e_k) at t_k = (e_k + e_{k+1}) / 2 over the edges in [start, stop]: the instantaneous
// frequency from successive crossings; fewer than three edges, or an interval outside 0.5 .. 1.5 of the mean
// interval (a lost or extra edge), fails
Samples instantaneous_frequency(const Vec& edges, double start, double stop);

// d_k = b_k - a_j(k) at t_k = a_j(k), for each edge b_k of `to` in [start, stop], a_j(k) the latest edge of `from`
// at or before it: a path's delay at the edge that starts it. Successive pairs must start exactly `every` edges of
// `from` apart (a lost or extra edge on either side fails), as must a `to` edge without a `from` edge before it
// and fewer than three pairs
Samples paired_delays(const Vec& from, const Vec& to, std::size_t every, double start, double stop);

// the fitted periodic part p(u) = sum_h [a_h sin(h u) + b_h cos(h u)] over one period u in [0, 2 pi): pp = max p -
// min p (twice the amplitude of a lone sine; with harmonics the true swing, not the sum of amplitudes), high and
// low, and the phases u where they fall; a fit without harmonics or with a non-finite coefficient fails
struct PeriodicSpread {
    double pp = 0, high = 0, low = 0, high_at = 0, low_at = 0;
};
PeriodicSpread periodic_spread(const HarmonicFit& fit);

// a window of `duration` that holds a whole number of periods of every frequency (each count within 0.01 of a
// whole number of at least one, else it fails: REF and a 20 MHz ripple repeat together every 100 ns); returns the
// periods of the lowest frequency
int whole_windows(double duration, const Vec& frequencies);

// a model's figure against a measured one: ratio = model / measured, within = |ratio - 1| <= tolerance; a
// measured figure that is not positive, a model figure below zero or a non-finite value fails
struct Agreement {
    double ratio = 0;
    bool within = false;
};
Agreement agreement(double model, double measured, double tolerance);

}  // namespace measure
