#include "ripple.hpp"

#include <algorithm>
#include <cmath>
#include <string>
#include <utility>

namespace measure {

Vec clock_time_errors(const Vec& edges, double period, double start, double stop) {
    if (!(period > 0) || !std::isfinite(period)) throw Error("time error: the clock's period must be positive");
    if (!(stop > start)) throw Error("time error: the window's end must lie after its start");
    Vec inside;
    for (double e : edges)
        if (e >= start && e <= stop) inside.push_back(e);
    if (inside.size() < 3)
        throw Error("time error: " + std::to_string(inside.size()) + " edges in the window, at least 3 needed");
    Vec x;
    for (std::size_t k = 0; k < inside.size(); ++k) {
        if (k > 0) {
            double gap = inside[k] - inside[k - 1];
            if (gap < 0.5 * period || gap > 1.5 * period)
                throw Error("time error: edges " + std::to_string(k - 1) + " and " + std::to_string(k) +
                            " of the window lie " + std::to_string(gap / period) + " periods apart (a lost or extra edge)");
        }
        x.push_back(inside.front() + static_cast<double>(k) * period - inside[k]);
    }
    return x;
}

Spread peak_to_peak(const Vec& x) {
    if (x.empty()) throw Error("peak to peak: no values");
    Spread s;
    s.high = s.low = x.front();
    for (std::size_t k = 1; k < x.size(); ++k) {
        if (x[k] > s.high) s.high = x[k], s.high_at = k;
        if (x[k] < s.low) s.low = x[k], s.low_at = k;
    }
    s.pp = s.high - s.low;
    return s;
}

double HarmonicFit::amplitude(std::size_t h) const {
    if (h < 1 || h > in_phase.size()) throw Error("harmonic fit: no harmonic " + std::to_string(h));
    return std::hypot(in_phase[h - 1], quadrature[h - 1]);
}

HarmonicFit fit_harmonics(const Vec& t, const Vec& y, double freq, double t0, std::size_t harmonics) {
    if (t.size() != y.size()) throw Error("harmonic fit: times and values differ in length");
    if (!(freq > 0) || !std::isfinite(freq) || !std::isfinite(t0)) throw Error("harmonic fit: bad frequency or origin");
    if (harmonics < 1) throw Error("harmonic fit: at least one harmonic");
    const std::size_t n = 2 + 2 * harmonics;
    if (t.size() < 3 * n)
        throw Error("harmonic fit: " + std::to_string(t.size()) + " samples for " + std::to_string(n) + " coefficients");
    for (std::size_t i = 0; i < t.size(); ++i)
        if (!std::isfinite(t[i]) || !std::isfinite(y[i])) throw Error("harmonic fit: a sample is not a number");
    auto [lo, hi] = std::minmax_element(t.begin(), t.end());
    double span = *hi - *lo;
    if (!(span * freq >= 1.0 - 1e-9)) throw Error("harmonic fit: the samples span less than one period");

    // basis at one sample, the slope's column scaled to +-1 over the span
    const double pi = std::acos(-1.0), w = 2 * pi * freq, mid = 0.5 * (*lo + *hi);
    auto basis = [&](double time, Vec& row) {
        row[0] = 1;
        row[1] = (time - mid) / (0.5 * span);
        for (std::size_t h = 1; h <= harmonics; ++h) {
            row[2 * h] = std::sin(h * w * (time - t0));
            row[2 * h + 1] = std::cos(h * w * (time - t0));
        }
    };

    // normal equations, solved by Cholesky
    std::vector<Vec> a(n, Vec(n, 0.0));
    Vec rhs(n, 0.0), row(n);
    for (std::size_t i = 0; i < t.size(); ++i) {
        basis(t[i], row);
        for (std::size_t r = 0; r < n; ++r) {
            rhs[r] += row[r] * y[i];
            for (std::size_t c = 0; c <= r; ++c) a[r][c] += row[r] * row[c];
        }
    }
    for (std::size_t j = 0; j < n; ++j) {
        double d = a[j][j];
        for (std::size_t k = 0; k < j; ++k) d -= a[j][k] * a[j][k];
        if (!(d > 1e-9 * static_cast<double>(t.size()))) throw Error("harmonic fit: the system is singular");
        a[j][j] = std::sqrt(d);
        for (std::size_t r = j + 1; r < n; ++r) {
            double s = a[r][j];
            for (std::size_t k = 0; k < j; ++k) s -= a[r][k] * a[j][k];
            a[r][j] = s / a[j][j];
        }
    }
    Vec z(n);
    for (std::size_t r = 0; r < n; ++r) {
        double s = rhs[r];
        for (std::size_t k = 0; k < r; ++k) s -= a[r][k] * z[k];
        z[r] = s / a[r][r];
    }
    Vec x(n);
    for (std::size_t r = n; r-- > 0;) {
        double s = z[r];
        for (std::size_t k = r + 1; k < n; ++k) s -= a[k][r] * x[k];
        x[r] = s / a[r][r];
    }

    HarmonicFit fit;
    fit.offset = x[0];
    fit.slope = x[1] / (0.5 * span);
    for (std::size_t h = 1; h <= harmonics; ++h) {
        fit.in_phase.push_back(x[2 * h]);
        fit.quadrature.push_back(x[2 * h + 1]);
    }
    double sum = 0;
    for (std::size_t i = 0; i < t.size(); ++i) {
        basis(t[i], row);
        double model = 0;
        for (std::size_t r = 0; r < n; ++r) model += row[r] * x[r];
        sum += (y[i] - model) * (y[i] - model);
    }
    fit.residual = std::sqrt(sum / static_cast<double>(t.size()));
    return fit;
}

Samples instantaneous_frequency(const Vec& edges, double start, double stop) {
    if (!(stop > start)) throw Error("instantaneous frequency: the window's end must lie after its start");
    Vec inside;
    for (double e : edges)
        if (e >= start && e <= stop) inside.push_back(e);
    if (inside.size() < 3)
        throw Error("instantaneous frequency: " + std::to_string(inside.size()) + " edges in the window, at least 3");
    const double mean = (inside.back() - inside.front()) / static_cast<double>(inside.size() - 1);
    Samples s;
    for (std::size_t k = 0; k + 1 < inside.size(); ++k) {
        double gap = inside[k + 1] - inside[k];
        if (!(gap > 0.5 * mean && gap < 1.5 * mean))
            throw Error("instantaneous frequency: edges " + std::to_string(k) + " and " + std::to_string(k + 1) +
                        " of the window lie " + std::to_string(gap / mean) + " mean intervals apart (a lost or extra edge)");
        s.t.push_back(0.5 * (inside[k] + inside[k + 1]));
        s.y.push_back(1 / gap);
    }
    return s;
}

Samples paired_delays(const Vec& from, const Vec& to, std::size_t every, double start, double stop) {
    if (every < 1) throw Error("paired delays: a pair every 0 edges");
    if (!(stop > start)) throw Error("paired delays: the window's end must lie after its start");
    for (std::size_t k = 1; k < from.size(); ++k)
        if (!(from[k] > from[k - 1])) throw Error("paired delays: the starting edges do not rise in time");
    Samples s;
    std::size_t last = 0;
    for (double b : to) {
        if (b < start || b > stop) continue;
        auto after = std::upper_bound(from.begin(), from.end(), b);
        if (after == from.begin())
            throw Error("paired delays: an edge at " + std::to_string(b * 1e9) + " ns has no starting edge before it");
        std::size_t j = static_cast<std::size_t>(after - from.begin()) - 1;
        if (!s.t.empty() && j != last + every)
            throw Error("paired delays: pairs " + std::to_string(s.t.size() - 1) + " and " + std::to_string(s.t.size()) +
                        " start " + std::to_string(static_cast<long>(j) - static_cast<long>(last)) + " edges apart, not " +
                        std::to_string(every) + " (a lost or extra edge)");
        last = j;
        s.t.push_back(from[j]);
        s.y.push_back(b - from[j]);
    }
    if (s.t.size() < 3) throw Error("paired delays: " + std::to_string(s.t.size()) + " pairs in the window, at least 3");
    return s;
}

PeriodicSpread periodic_spread(const HarmonicFit& fit) {
    const std::size_t harmonics = fit.in_phase.size();
    if (harmonics < 1 || fit.quadrature.size() != harmonics) throw Error("periodic spread: a fit without harmonics");
    for (std::size_t h = 0; h < harmonics; ++h)
        if (!std::isfinite(fit.in_phase[h]) || !std::isfinite(fit.quadrature[h]))
            throw Error("periodic spread: a coefficient is not a number");
    const double pi = std::acos(-1.0);
    auto p = [&](double u) {
        double s = 0;
        for (std::size_t h = 1; h <= harmonics; ++h)
            s += fit.in_phase[h - 1] * std::sin(h * u) + fit.quadrature[h - 1] * std::cos(h * u);
        return s;
    };
    // a grid of 720 points a harmonic, then golden sections about the grid's extremes
    const std::size_t m = 720 * harmonics;
    const double du = 2 * pi / static_cast<double>(m);
    std::size_t hi = 0, lo = 0;
    double vhi = p(0), vlo = vhi;
    for (std::size_t i = 1; i < m; ++i) {
        double v = p(du * static_cast<double>(i));
        if (v > vhi) vhi = v, hi = i;
        if (v < vlo) vlo = v, lo = i;
    }
    auto refine = [&](std::size_t i, double sign) {
        const double g = 0.5 * (std::sqrt(5.0) - 1);
        double a = du * (static_cast<double>(i) - 1), b = du * (static_cast<double>(i) + 1);
        double c = b - g * (b - a), d = a + g * (b - a);
        double fc = sign * p(c), fd = sign * p(d);
        for (int k = 0; k < 80; ++k) {
            if (fc > fd) {
                b = d, d = c, fd = fc;
                c = b - g * (b - a), fc = sign * p(c);
            } else {
                a = c, c = d, fc = fd;
                d = a + g * (b - a), fd = sign * p(d);
            }
        }
        double u = 0.5 * (a + b);
        return std::pair{u, p(u)};
    };
    PeriodicSpread s;
    auto [uh, ph] = refine(hi, 1.0);
    auto [ul, pl] = refine(lo, -1.0);
    s.high = std::max(ph, vhi);
    s.low = std::min(pl, vlo);
    s.high_at = std::fmod(uh + 2 * pi, 2 * pi);
    s.low_at = std::fmod(ul + 2 * pi, 2 * pi);
    s.pp = s.high - s.low;
    return s;
}

int whole_windows(double duration, const Vec& frequencies) {
    if (!(duration > 0) || !std::isfinite(duration)) throw Error("whole windows: the window's length must be positive");
    if (frequencies.empty()) throw Error("whole windows: no frequency");
    long windows = 0;
    for (double f : frequencies) {
        if (!(f > 0) || !std::isfinite(f)) throw Error("whole windows: a frequency is not positive");
        double periods = duration * f;
        long whole = std::lround(periods);
        if (whole < 1 || std::fabs(periods - static_cast<double>(whole)) > 0.01)
            throw Error("whole windows: the window holds " + std::to_string(periods) + " periods of " +
                        std::to_string(f) + " Hz, not a whole number");
        if (windows == 0 || whole < windows) windows = whole;
    }
    return static_cast<int>(windows);
}

Agreement agreement(double model, double measured, double tolerance) {
    if (!std::isfinite(model) || !std::isfinite(measured) || !std::isfinite(tolerance))
        throw Error("agreement: a figure is not a number");
    if (!(measured > 0)) throw Error("agreement: the measured figure must be positive");
    if (model < 0) throw Error("agreement: the model's figure is negative");
    if (!(tolerance >= 0)) throw Error("agreement: the tolerance is negative");
    Agreement a;
    a.ratio = model / measured;
    a.within = std::fabs(a.ratio - 1) <= tolerance;
    return a;
}

}  // namespace measure
