#include "ripple.hpp"

#include <cmath>
#include <string>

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

}  // namespace measure
