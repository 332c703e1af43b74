#include "oscillator.h"

#include <algorithm>

#include "tuning.hpp"

namespace pll {

OscTable::OscTable(const std::vector<OscRow>& rows)
{
    for (const auto& row : rows)
        curves_[row.band].push_back({row.vctrl, row.freq});
    for (auto& [band, points] : curves_)
        std::sort(points.begin(), points.end(), [](const Point& a, const Point& b) { return a.vctrl < b.vctrl; });
}

const std::vector<OscTable::Point>& OscTable::curve(int band) const
{
    auto found = curves_.find(band);
    if (found == curves_.end())
        throw InputError("oscillator table has no row for band " + std::to_string(band));
    return found->second;
}

double OscTable::frequency(int band, double vctrl) const
{
    const auto& points = curve(band);
    if (vctrl <= points.front().vctrl)
        return points.front().freq;
    if (vctrl >= points.back().vctrl)
        return points.back().freq;
    auto upper = std::upper_bound(points.begin(), points.end(), vctrl,
                                  [](double v, const Point& p) { return v < p.vctrl; });
    auto lower = upper - 1;
    double share = (vctrl - lower->vctrl) / (upper->vctrl - lower->vctrl);
    return lower->freq + share * (upper->freq - lower->freq);
}

double OscTable::slope(int band, double vctrl) const
{
    // the measure library's local least-squares parabola over the band's rows nearest to vctrl
    const auto& points = curve(band);
    measure::Vec volts, freqs;
    for (const Point& p : points)
        volts.push_back(p.vctrl), freqs.push_back(p.freq);
    try {
        return measure::local_slope(volts, freqs, vctrl);
    } catch (const measure::Error& error) {
        throw InputError("oscillator table, band " + std::to_string(band) + ": " + error.what());
    }
}

std::optional<double> OscTable::lock_voltage(int band, double freq, double low, double high) const
{
    const auto& points = curve(band);
    if (points.size() < 2)
        return std::nullopt;
    for (size_t k = 1; k < points.size(); ++k) {
        const Point& a = points[k - 1];
        const Point& b = points[k];
        if ((a.freq - freq) * (b.freq - freq) > 0 || a.freq == b.freq)
            continue;
        double v = a.vctrl + (freq - a.freq) / (b.freq - a.freq) * (b.vctrl - a.vctrl);
        if (v >= low && v <= high)
            return v;
    }
    return std::nullopt;
}

std::vector<int> OscTable::bands() const
{
    std::vector<int> result;
    for (const auto& [band, points] : curves_)
        result.push_back(band);
    return result;
}

}
