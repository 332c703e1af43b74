#include "tuning.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <string>

namespace measure {

namespace {

void need_curve(const Vec& volts, const Vec& freqs, std::size_t least, const char* what) {
    if (volts.size() != freqs.size())
        throw Error(std::string(what) + ": " + std::to_string(volts.size()) + " voltages and " +
                    std::to_string(freqs.size()) + " frequencies");
    if (volts.size() < least)
        throw Error(std::string(what) + ": " + std::to_string(volts.size()) + " points, " + std::to_string(least) +
                    " or more needed");
    for (std::size_t k = 0; k < volts.size(); ++k)
        if (!std::isfinite(volts[k]) || !std::isfinite(freqs[k]))
            throw Error(std::string(what) + ": a value is not finite");
}

void need_rising(const Vec& volts, const char* what) {
    for (std::size_t k = 1; k < volts.size(); ++k)
        if (!(volts[k] > volts[k - 1])) throw Error(std::string(what) + ": voltages must rise");
}

// least squares of f = sum_j p_j x^j, j < order; normal equations solved by Gauss with pivoting
Vec polyfit(const Vec& x, const Vec& f, int order) {
    std::vector<Vec> a(order, Vec(order + 1, 0.0));
    for (std::size_t k = 0; k < x.size(); ++k)
        for (int i = 0; i < order; ++i) {
            for (int j = 0; j < order; ++j) a[i][j] += std::pow(x[k], i + j);
            a[i][order] += std::pow(x[k], i) * f[k];
        }
    for (int c = 0; c < order; ++c) {
        int pivot = c;
        for (int r = c + 1; r < order; ++r)
            if (std::abs(a[r][c]) > std::abs(a[pivot][c])) pivot = r;
        std::swap(a[c], a[pivot]);
        if (std::abs(a[c][c]) < 1e-300) throw Error("least-squares fit: points do not fix the fit");
        for (int r = 0; r < order; ++r) {
            if (r == c) continue;
            double m = a[r][c] / a[c][c];
            for (int j = c; j <= order; ++j) a[r][j] -= m * a[c][j];
        }
    }
    Vec p(order);
    for (int i = 0; i < order; ++i) p[i] = a[i][order] / a[i][i];
    return p;
}

}  // namespace

double local_slope(const Vec& volts, const Vec& freqs, double at, std::size_t rows) {
    need_curve(volts, freqs, 3, "local slope");
    need_rising(volts, "local slope");
    if (!std::isfinite(at)) throw Error("local slope: the voltage is not finite");
    if (rows < 3) throw Error("local slope: a parabola needs three or more rows");
    std::vector<std::size_t> order(volts.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
        return std::abs(volts[a] - at) < std::abs(volts[b] - at);
    });
    order.resize(std::min(rows, order.size()));
    Vec x, f;
    for (std::size_t k : order) x.push_back(volts[k] - at), f.push_back(freqs[k]);
    return polyfit(x, f, 3)[1];
}

Alternation alternation(const Vec& volts, const Vec& freqs) {
    need_curve(volts, freqs, 2, "alternation");
    need_rising(volts, "alternation");
    Vec slopes;
    for (std::size_t i = 0; i + 1 < volts.size(); ++i)
        slopes.push_back((freqs[i + 1] - freqs[i]) / (volts[i + 1] - volts[i]));
    Alternation worst;
    for (std::size_t i = 0; i + 2 < slopes.size(); ++i) {
        double before = slopes[i + 1] - slopes[i], after = slopes[i + 2] - slopes[i + 1];
        if (!(before * after < 0)) continue;
        if (slopes[i + 1] == 0) throw Error("alternation: a flat segment has no local slope");
        double size = std::min(std::abs(before), std::abs(after)) / std::abs(slopes[i + 1]) * 100;
        if (size > worst.pct) worst = {size, (volts[i + 1] + volts[i + 2]) / 2};
    }
    return worst;
}

Pushing pushing_fit(const Vec& vdd, const Vec& freqs, double vdd0, double half_width, double low, double high) {
    need_curve(vdd, freqs, 3, "pushing");
    for (double v : {vdd0, half_width, low, high})
        if (!std::isfinite(v) || v <= 0) throw Error("pushing: supply, width and range must be positive");
    if (!(high > low)) throw Error("pushing: the supply range's high end must lie above its low end");
    constexpr double same = 1e-7;
    Vec near_x, near_f, all_x, all_f;
    int below = 0, above = 0;
    const double *f_low = nullptr, *f_high = nullptr;
    for (std::size_t k = 0; k < vdd.size(); ++k) {
        for (std::size_t j = 0; j < k; ++j)
            if (std::abs(vdd[j] - vdd[k]) < same)
                throw Error("pushing: two points at " + std::to_string(vdd[k]) + " V");
        double x = vdd[k] - vdd0;
        all_x.push_back(x), all_f.push_back(freqs[k]);
        if (std::abs(x) <= half_width + same) {
            near_x.push_back(x), near_f.push_back(freqs[k]);
            below += x < -same, above += x > same;
        }
        if (std::abs(vdd[k] - low) < same) f_low = &freqs[k];
        if (std::abs(vdd[k] - high) < same) f_high = &freqs[k];
    }
    if (near_x.size() < 3 || below == 0 || above == 0)
        throw Error("pushing: the fit needs three or more points within " + std::to_string(half_width * 1000) +
                    " mV of " + std::to_string(vdd0) + " V, on both sides");
    if (!f_low || !f_high) throw Error("pushing: no point at an end of the supply range");
    Pushing p;
    p.slope = polyfit(near_x, near_f, 2)[1];
    p.curvature = 2 * polyfit(all_x, all_f, 3)[2];
    p.drift = *f_high - *f_low;
    return p;
}

double worst_pushing(const std::vector<Pushing>& bands) {
    if (bands.empty()) throw Error("pushing: no band measured");
    double worst = 0;
    bool first = true;
    for (const Pushing& p : bands) {
        if (!std::isfinite(p.slope)) throw Error("pushing: a slope is not finite");
        if (first || std::abs(p.slope) > std::abs(worst)) worst = p.slope;
        first = false;
    }
    return worst;
}

std::map<int, Pushing> pushing_by_band(const std::vector<Measured>& points, double vdd0) {
    if (points.empty()) throw Error("pushing: no points");
    std::map<int, std::vector<Measured>> bands;
    for (const Measured& m : points) bands[m.band].push_back(m);
    std::map<int, Pushing> fits;
    for (const auto& [band, rows] : bands) {
        Vec vdd, f;
        for (const Measured& m : rows) {
            if (std::abs((m.vdd - m.vctrl) - (rows.front().vdd - rows.front().vctrl)) > 1e-6)
                throw Error("pushing: band " + std::to_string(band) + " does not hold VDD - VCTRL");
            vdd.push_back(m.vdd), f.push_back(m.f);
        }
        try {
            fits[band] = pushing_fit(vdd, f, vdd0, push_half_width, supply_low, supply_high);
        } catch (const Error& e) {
            throw Error("band " + std::to_string(band) + ": " + e.what());
        }
    }
    return fits;
}

}  // namespace measure
