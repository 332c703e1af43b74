#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>

namespace measure {

namespace {

void need_pairs(const Vec& t, const Vec& v, const char* what) {
    if (t.size() != v.size() || t.size() < 2)
        throw Error(std::string(what) + ": time and value must be equal arrays of two or more points");
}

void need_inside(const Vec& t, double start, double stop, const char* what) {
    if (t.empty() || !(stop > start) || start < t.front() || stop > t.back() + 1e-15)
        throw Error(std::string(what) + ": window outside the waveform");
}

}  // namespace

double interp(double x, const Vec& xp, const Vec& fp) {
    if (xp.empty() || xp.size() != fp.size()) throw Error("interp: empty or unequal arrays");
    if (x <= xp.front()) return fp.front();
    if (x >= xp.back()) return fp.back();
    std::size_t k = std::upper_bound(xp.begin(), xp.end(), x) - xp.begin();
    double slope = (fp[k] - fp[k - 1]) / (xp[k] - xp[k - 1]);
    return slope * (x - xp[k - 1]) + fp[k - 1];
}

Vec crossings(const Vec& t, const Vec& v, double level, Edge edge) {
    need_pairs(t, v, "crossings");
    Vec result;
    for (std::size_t i = 0; i + 1 < v.size(); ++i) {
        bool before = v[i] >= level, after = v[i + 1] >= level;
        bool hit = edge == Edge::rising ? (!before && after) : (before && !after);
        if (hit) result.push_back(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]));
    }
    return result;
}

double period(const Vec& edges, std::size_t skip, std::size_t cycles) {
    if (cycles == 0) throw Error("period: zero cycles");
    if (edges.size() < skip + cycles + 1)
        throw Error("period: " + std::to_string(edges.size()) + " edges, " + std::to_string(skip + cycles + 1) +
                    " needed");
    return (edges[skip + cycles] - edges[skip]) / static_cast<double>(cycles);
}

double frequency(const Vec& edges, std::size_t skip, std::size_t cycles) {
    return 1.0 / period(edges, skip, cycles);
}

Vec phase_errors(const Vec& ref, const Vec& fb) {
    if (ref.empty() || fb.empty()) throw Error("phase errors: no REF or no FB edges");
    Vec errors;
    for (double r : ref) {
        std::size_t k = std::lower_bound(fb.begin(), fb.end(), r) - fb.begin();
        double best = k < fb.size() ? fb[k] : fb.back();
        if (k > 0 && (k == fb.size() || std::abs(fb[k - 1] - r) <= std::abs(fb[k] - r))) best = fb[k - 1];
        errors.push_back(best - r);
    }
    return errors;
}

double lock_pe(const Vec& ref, const Vec& fb, std::size_t cycles) {
    if (cycles == 0 || ref.size() < cycles)
        throw Error("lock_pe: only " + std::to_string(ref.size()) + " REF edges, " + std::to_string(cycles) +
                    " needed");
    Vec last(ref.end() - static_cast<std::ptrdiff_t>(cycles), ref.end());
    double worst = 0.0;
    for (double e : phase_errors(last, fb)) worst = std::max(worst, std::abs(e));
    return worst;
}

int settle_cycles(const Vec& errors, double limit) {
    if (!(limit > 0)) throw Error("settle: the limit must be positive");
    int settle = 0;
    for (std::size_t k = 0; k < errors.size(); ++k)
        if (std::abs(errors[k]) > limit) settle = static_cast<int>(k) + 1;
    return settle;
}

Vec cycle_counts(const Vec& ref, const Vec& osc) {
    if (ref.size() < 2) throw Error("cycle count: fewer than two REF edges");
    if (osc.size() < 2 || ref.front() < osc.front() || ref.back() > osc.back())
        throw Error("cycle count: the oscillator edges do not span the REF cycles");
    Vec index(osc.size());
    for (std::size_t i = 0; i < osc.size(); ++i) index[i] = static_cast<double>(i);
    Vec counts;
    for (std::size_t k = 0; k + 1 < ref.size(); ++k)
        counts.push_back(interp(ref[k + 1], osc, index) - interp(ref[k], osc, index));
    return counts;
}

int count_error(const Vec& ref, const Vec& osc, int ratio) {
    if (ratio <= 0) throw Error("count error: the ratio must be positive");
    int worst = 0;
    for (double n : cycle_counts(ref, osc))
        worst = std::max(worst, static_cast<int>(std::abs(std::nearbyint(n) - ratio)));
    return worst;
}

std::vector<Window> centred_windows(const Vec& edges, double period) {
    std::vector<Window> windows;
    for (double e : edges) windows.push_back({e - 0.5 * period, e + 0.5 * period});
    return windows;
}

Vec net_charge(const Vec& t, const Vec& vctrl, const Vec& vnode, double c2, double c1,
               const std::vector<Window>& windows) {
    need_pairs(t, vctrl, "net charge");
    need_pairs(t, vnode, "net charge");
    Vec charges;
    for (const Window& w : windows) {
        need_inside(t, w.start, w.stop, "net charge");
        double dv = interp(w.stop, t, vctrl) - interp(w.start, t, vctrl);
        double dn = interp(w.stop, t, vnode) - interp(w.start, t, vnode);
        charges.push_back(c2 * dv + c1 * dn);
    }
    return charges;
}

int sign_errors(const Vec& errors, const Vec& charges, double resolution) {
    if (errors.size() != charges.size() || errors.empty())
        throw Error("sign errors: phase errors and charges must be equal, non-empty arrays");
    auto sign = [](double x) { return (x > 0) - (x < 0); };
    int count = 0;
    for (std::size_t k = 0; k < errors.size(); ++k)
        if (std::abs(errors[k]) > resolution && sign(errors[k]) != sign(charges[k])) ++count;
    return count;
}

Vec hann(std::size_t n) {
    if (n < 2) throw Error("hann: fewer than two points");
    const double pi = std::acos(-1.0);
    Vec w(n);
    for (std::size_t i = 0; i < n; ++i) w[i] = 0.5 - 0.5 * std::cos(2 * pi * static_cast<double>(i) / (n - 1));
    return w;
}

double dft_magnitude(const Vec& x, std::size_t bin) {
    const std::size_t n = x.size();
    if (n == 0 || bin > n / 2) throw Error("dft: bin outside the spectrum");
    const double pi = std::acos(-1.0);
    std::complex<double> sum = 0;
    for (std::size_t i = 0; i < n; ++i) {
        double angle = -2 * pi * static_cast<double>((bin * i) % n) / static_cast<double>(n);
        sum += x[i] * std::polar(1.0, angle);
    }
    return std::abs(sum);
}

Vec resample(const Vec& t, const Vec& v, double start, double span, std::size_t points) {
    need_pairs(t, v, "resample");
    Vec x(points);
    for (std::size_t i = 0; i < points; ++i) x[i] = interp(start + static_cast<double>(i) * span / points, t, v);
    return x;
}

double spur_dbc(const Vec& t, const Vec& v, double start, double fref, int ratio, int cycles) {
    need_pairs(t, v, "spur");
    if (ratio < 2 || cycles < 1 || !(fref > 0)) throw Error("spur: ratio, cycles or fref out of range");
    double span = cycles / fref;
    if (start < t.front() || start + span > t.back() + 1e-15) throw Error("spur: the window lies outside the waveform");
    const std::size_t points = static_cast<std::size_t>(cycles) * ratio * 64;
    Vec x = resample(t, v, start, span, points);
    double mean = 0;
    for (double s : x) mean += s;
    mean /= points;
    Vec w = hann(points);
    for (std::size_t i = 0; i < points; ++i) x[i] = (x[i] - mean) * w[i];
    double carrier = dft_magnitude(x, static_cast<std::size_t>(cycles) * ratio);
    if (!(carrier > 0)) throw Error("spur: no carrier in the window");
    double side = std::max(dft_magnitude(x, static_cast<std::size_t>(cycles) * (ratio - 1)),
                           dft_magnitude(x, static_cast<std::size_t>(cycles) * (ratio + 1)));
    return 20 * std::log10(std::max(side, 1e-300) / carrier);
}

double phase_spur_dbc(const Vec& t, const Vec& phase, double fm, double start, double stop) {
    need_pairs(t, phase, "phase spur");
    if (!(fm > 0) || !std::isfinite(fm) || !(stop > start)) throw Error("phase spur: fm must be positive and the window not empty");
    need_inside(t, start, stop, "phase spur");
    const double span = stop - start, periods = span * fm;
    if (periods < 2 - 1e-6 || std::abs(periods - std::round(periods)) > 1e-6)
        throw Error("phase spur: the window holds " + std::to_string(periods) +
                    " periods of fm, not a whole number of at least two");
    // the window's ends and every sample inside it, each weighted as the trapezoid rule weights it
    Vec x{start};
    for (double s : t)
        if (s > start && s < stop) x.push_back(s);
    x.push_back(stop);
    // the carrier's line through the window's ends first, so that the fit sees only what is left
    const double p0 = interp(start, t, phase), rate = (interp(stop, t, phase) - p0) / span;
    const double w = 2 * std::acos(-1.0) * fm;
    double a[4][5] = {};
    for (std::size_t k = 0; k < x.size(); ++k) {
        double weight = 0.5 * ((k + 1 < x.size() ? x[k + 1] : x[k]) - (k > 0 ? x[k - 1] : x[k]));
        double u = x[k] - start, y = interp(x[k], t, phase) - p0 - rate * u;
        if (!std::isfinite(y)) throw Error("phase spur: a phase is not finite");
        const double b[4] = {1, u / span, std::cos(w * u), std::sin(w * u)};
        for (int i = 0; i < 4; ++i) {
            for (int j = 0; j < 4; ++j) a[i][j] += weight * b[i] * b[j];
            a[i][4] += weight * b[i] * y;
        }
    }
    // Gaussian elimination with partial pivoting
    for (int c = 0; c < 4; ++c) {
        int pivot = c;
        for (int r = c + 1; r < 4; ++r)
            if (std::abs(a[r][c]) > std::abs(a[pivot][c])) pivot = r;
        if (!(std::abs(a[pivot][c]) > 0)) throw Error("phase spur: the fit is singular");
        for (int j = 0; j < 5; ++j) std::swap(a[c][j], a[pivot][j]);
        for (int r = 0; r < 4; ++r) {
            if (r == c) continue;
            double f = a[r][c] / a[c][c];
            for (int j = c; j < 5; ++j) a[r][j] -= f * a[c][j];
        }
    }
    const double amplitude = std::hypot(a[2][4] / a[2][2], a[3][4] / a[3][3]);  // cycles
    if (!std::isfinite(amplitude)) throw Error("phase spur: the fit is not finite");
    const double beta = 2 * std::acos(-1.0) * amplitude;
    return 20 * std::log10(std::max(beta / 2, 1e-300));
}

double mean_value(const Vec& t, const Vec& v, double start, double stop) {
    need_pairs(t, v, "mean");
    need_inside(t, start, stop, "mean");
    // breakpoints: the window's ends and every sample inside it
    Vec x{start};
    for (double s : t)
        if (s > start && s < stop) x.push_back(s);
    x.push_back(stop);
    double area = 0, previous = interp(start, t, v);
    for (std::size_t k = 1; k < x.size(); ++k) {
        double value = interp(x[k], t, v);
        area += 0.5 * (previous + value) * (x[k] - x[k - 1]);
        previous = value;
    }
    return area / (stop - start);
}

double mean_power(const Vec& t, const Vec& current, double vdd, double start, double stop) {
    if (!(vdd > 0)) throw Error("power: VDD must be positive");
    double power = -vdd * mean_value(t, current, start, stop);
    if (!(power > 0))
        throw Error("power: " + std::to_string(power * 1e3) +
                    " mW is not positive (the supply's branch current is negative while it delivers)");
    return power;
}

PumpTransfer pump_transfer(const Vec& skew, const Vec& charge, double zero, double fit_from) {
    if (skew.size() != charge.size() || skew.empty())
        throw Error("pump transfer: skews and charges must be equal, non-empty arrays");
    double q0 = 0;
    int zeros = 0;
    for (std::size_t k = 0; k < skew.size(); ++k) {
        if (!std::isfinite(skew[k]) || !std::isfinite(charge[k])) throw Error("pump transfer: a value is not finite");
        if (std::abs(skew[k]) <= zero) q0 += charge[k], ++zeros;
    }
    if (zeros == 0) throw Error("pump transfer: no point at zero skew");
    if (!(zero >= 0)) throw Error("pump transfer: negative zero-skew tolerance");
    if (!(fit_from >= 0)) throw Error("pump transfer: negative least skew of the fit");
    q0 /= zeros;
    double up_sq = 0, up_sq_q = 0, dn_sq = 0, dn_sq_q = 0;
    for (std::size_t k = 0; k < skew.size(); ++k) {
        double s = skew[k], dq = charge[k] - q0;
        if (std::abs(s) <= zero || std::abs(s) < fit_from) continue;
        if (s > 0) up_sq += s * s, up_sq_q += s * dq;
        if (s < 0) dn_sq += s * s, dn_sq_q += s * dq;
    }
    if (up_sq == 0 || dn_sq == 0) throw Error("pump transfer: each sign needs a point");
    return {up_sq_q / up_sq, dn_sq_q / dn_sq, q0};
}

double zero_charge_skew(const PumpTransfer& p) {
    if (!std::isfinite(p.offset)) throw Error("zero-charge skew: the charge at zero skew is not finite");
    if (p.offset == 0) return 0;
    const double k = p.offset < 0 ? p.up_slope : p.dn_slope;
    if (!(k > 0) || !std::isfinite(k))
        throw Error(std::string("zero-charge skew: the ") + (p.offset < 0 ? "lagging" : "leading") +
                    " side's slope is not positive, so the charge does not cross zero there");
    return -p.offset / k;
}

double offset_skew(const PumpTransfer& p, double icp) {
    if (!(icp > 0) || !std::isfinite(icp) || !std::isfinite(p.offset))
        throw Error("offset skew: Icp must be positive and the charge at zero skew finite");
    return std::abs(p.offset) / icp;
}

double slope_error_pct(double slope, double idc) {
    if (!(idc > 0) || !std::isfinite(slope)) throw Error("slope error: the DC current must be positive");
    return 100 * (slope / idc - 1);
}

}  // namespace measure
