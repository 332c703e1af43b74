#include "loop_figures.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>

namespace measure {

namespace {

int sign(double x) { return (x > 0) - (x < 0); }

Vec part(const Vec& v, std::size_t from, std::size_t to) {
    return Vec(v.begin() + static_cast<std::ptrdiff_t>(from), v.begin() + static_cast<std::ptrdiff_t>(to));
}

}  // namespace

ZeroCharge zero_charge_point(const Vec& errors, const Vec& charges, double window, std::size_t least, int max_fits) {
    if (errors.size() != charges.size() || errors.empty())
        throw Error("zero-charge point: phase errors and charges must be equal, non-empty arrays");
    if (!(window > 0) || least < 2 || max_fits < 1)
        throw Error("zero-charge point: the window must be positive, the least cycles at least 2");
    for (std::size_t k = 0; k < errors.size(); ++k)
        if (!std::isfinite(errors[k]) || !std::isfinite(charges[k]))
            throw Error("zero-charge point: a phase error or charge is not finite");
    std::vector<std::size_t> set(errors.size());
    for (std::size_t k = 0; k < set.size(); ++k) set[k] = k;
    ZeroCharge z;
    while (true) {
        if (set.size() < least)
            throw Error("zero-charge point: " + std::to_string(set.size()) +
                        (z.fits ? " cycles within " + std::to_string(window * 1e12) + " ps of " +
                                      std::to_string(z.zero * 1e12) + " ps"
                                : std::string(" compared cycles")) +
                        ", at least " + std::to_string(least) + " needed");
        if (z.fits == max_fits)
            throw Error("zero-charge point: the cycles within the window still change after " +
                        std::to_string(max_fits) + " fits");
        // least squares about the set's means
        double me = 0, mq = 0;
        for (std::size_t k : set) me += errors[k], mq += charges[k];
        me /= static_cast<double>(set.size()), mq /= static_cast<double>(set.size());
        double see = 0, seq = 0;
        for (std::size_t k : set) {
            see += (errors[k] - me) * (errors[k] - me);
            seq += (errors[k] - me) * (charges[k] - mq);
        }
        double slope = seq / see;
        if (!(see > 0) || !std::isfinite(slope) || slope == 0)
            throw Error("zero-charge point: the charge has no slope against the phase error over " +
                        std::to_string(set.size()) + " cycles");
        z.slope = slope, z.zero = me - mq / slope, z.cycles = static_cast<int>(set.size()), ++z.fits;
        std::vector<std::size_t> next;
        for (std::size_t k = 0; k < errors.size(); ++k)
            if (std::abs(errors[k] - z.zero) <= window) next.push_back(k);
        if (next == set) return z;
        set = next;
    }
}

void check_zero_slope(double slope, double expected, double tolerance) {
    if (!(expected > 0) || !std::isfinite(expected) || !(tolerance > 0) || !(tolerance < 1))
        throw Error("zero-charge slope: the pump's slope must be positive, the tolerance between 0 and 1");
    if (!(slope > 0))
        throw Error("zero-charge slope: " + std::to_string(slope * 1e6) +
                    " uA has the wrong sign: FB lagging must give positive charge (pump " +
                    std::to_string(expected * 1e6) + " uA)");
    if (std::abs(slope / expected - 1) > tolerance)
        throw Error("zero-charge slope: " + std::to_string(slope * 1e6) + " uA lies " +
                    std::to_string(100 * (slope / expected - 1)) + "% from the pump's " +
                    std::to_string(expected * 1e6) + " uA, outside " + std::to_string(100 * tolerance) + "%");
}

SignJudgement judge_signs(const Vec& errors, const Vec& charges, double rest, double margin) {
    if (errors.size() != charges.size() || errors.empty())
        throw Error("sign judgement: phase errors and charges must be equal, non-empty arrays");
    if (!(margin > 0) || !std::isfinite(rest)) throw Error("sign judgement: the margin must be positive");
    SignJudgement judged;
    for (std::size_t k = 0; k < errors.size(); ++k) {
        double d = errors[k] - rest;
        if (std::abs(d) <= margin) continue;
        (d > 0 ? judged.positive : judged.negative) += 1;
        if (sign(charges[k]) != sign(d)) ++judged.wrong;
    }
    return judged;
}

double device_capacitance(double freq, double source_current_imag, double vac, double r1, double c1, double c2) {
    if (!(freq > 0) || !(vac != 0) || !std::isfinite(source_current_imag) || !(r1 > 0) || !(c1 > 0) || !(c2 > 0))
        throw Error("device capacitance: frequency, ac amplitude or filter values out of range");
    const double w = 2 * std::acos(-1.0) * freq;
    const std::complex<double> j(0, 1);
    std::complex<double> filter = j * w * c2 + 1.0 / (r1 + 1.0 / (j * w * c1));
    double c = (-source_current_imag / vac - filter.imag()) / w;
    if (!(c > 0))
        throw Error("device capacitance: " + std::to_string(c * 1e15) +
                    " fF is not positive (the source current's sign, or C2 counted twice)");
    return c;
}

LoopFigures loop_figures(const Wave& w, const LoopSettings& s) {
    if (!(s.vdd > 0) || !(s.fref > 0) || s.ratio <= 0 || !(s.c1 > 0) || !(s.c2 > 0))
        throw Error(w.path + ": vdd, fref, ratio, C1 and C2 must be positive");
    if (!(s.c_device >= 0) || !std::isfinite(s.c_device))
        throw Error(w.path + ": VCTRL's device capacitance is missing or negative");
    if (s.lock_cycles == 0 || s.count_cycles == 0) throw Error(w.path + ": zero lock or count cycles");
    const Vec& t = w.time;
    LoopFigures f;
    f.ref = crossings(t, w["ref"], s.vdd / 2);
    Vec fb = crossings(t, w["fb"], s.vdd / 2), osc = crossings(t, w["osc"], 0);
    f.errors = phase_errors(f.ref, fb);
    const std::size_t n = f.ref.size(), need = std::max(s.lock_cycles, s.count_cycles) + 1;
    if (n < need) throw Error(w.path + ": " + std::to_string(n) + " REF edges, " + std::to_string(need) + " needed");

    f.lock_pe = lock_pe(f.ref, fb, s.lock_cycles);
    f.count_err = count_error(part(f.ref, n - s.count_cycles - 1, n), osc, s.ratio);

    // the settling run: every REF edge after settle_from; its charges over the edges with a whole window
    std::size_t first = 0;
    while (first < n && !(f.ref[first] > s.settle_from)) ++first;
    if (first == n) throw Error(w.path + ": no REF edge after the settling run's start");
    Vec settling = part(f.errors, first, n);
    f.settle_cycles = settle_cycles(settling, s.lock_limit);
    if (n - first < 2) throw Error(w.path + ": the settling run has no whole REF cycle");
    Vec judged_ref = part(f.ref, first, n - 1), judged_errors = part(f.errors, first, n - 1);
    Vec charges = net_charge(t, w["vctrl"], w["c1node"], s.c2 + s.c_device, s.c1,
                             centred_windows(judged_ref, 1 / s.fref));
    try {
        f.zero = zero_charge_point(judged_errors, charges, s.zero_window, s.zero_least);
    } catch (const Error& e) {
        throw Error(w.path + ": " + e.what());
    }
    f.static_offset = f.zero.zero;
    f.signs = judge_signs(judged_errors, charges, f.static_offset, s.judge_margin);

    double start = f.ref[n - s.lock_cycles - 1], stop = start + s.lock_cycles / s.fref;
    f.spur_dbc = spur_dbc(t, w["clkout"], start, s.fref, s.ratio, static_cast<int>(s.lock_cycles));
    f.power = mean_power(t, w["idd"], s.vdd, start, stop);
    if (!(f.power > 0))
        throw Error(w.path + ": mean supply power " + std::to_string(f.power * 1e3) +
                    " mW is not positive (the supply current's sign)");
    f.vctrl_lock = mean_value(t, w["vctrl"], start, stop);
    return f;
}

GainFit fit_gain(const std::function<Vec(double)>& model, const Vec& measured, double low, double high, int points) {
    if (measured.empty()) throw Error("gain fit: no measured phase errors");
    if (!(low > 0) || !(high > low) || points < 3) throw Error("gain fit: the range must be positive and rising");
    auto squares = [&](double g) {
        Vec m = model(g);
        if (m.size() < measured.size())
            throw Error("gain fit: the model gave " + std::to_string(m.size()) + " edges, " +
                        std::to_string(measured.size()) + " needed");
        double sum = 0;
        for (std::size_t k = 0; k < measured.size(); ++k) {
            if (!std::isfinite(m[k]) || !std::isfinite(measured[k])) throw Error("gain fit: a phase error is not finite");
            sum += (m[k] - measured[k]) * (m[k] - measured[k]);
        }
        return sum;
    };
    Vec grid, sums;
    for (int i = 0; i < points; ++i) {
        grid.push_back(low + (high - low) * i / (points - 1));
        sums.push_back(squares(grid.back()));
    }
    std::size_t best = std::min_element(sums.begin(), sums.end()) - sums.begin();
    if (best == 0 || best + 1 == grid.size())
        throw Error("gain fit: the best scale lies at the end of the range " + std::to_string(low) + " to " +
                    std::to_string(high));
    // golden section between the neighbours
    const double golden = (std::sqrt(5.0) - 1) / 2;
    double a = grid[best - 1], b = grid[best + 1];
    double x1 = b - golden * (b - a), x2 = a + golden * (b - a);
    double s1 = squares(x1), s2 = squares(x2);
    while (b - a > 1e-5) {
        if (s1 < s2) {
            b = x2, x2 = x1, s2 = s1;
            x1 = b - golden * (b - a), s1 = squares(x1);
        } else {
            a = x1, x1 = x2, s1 = s2;
            x2 = a + golden * (b - a), s2 = squares(x2);
        }
    }
    GainFit fit;
    fit.scale = 0.5 * (a + b);
    fit.rms = std::sqrt(squares(fit.scale) / static_cast<double>(measured.size()));
    return fit;
}

}  // namespace measure
