#include "move.h"

#include "bands.hpp"
#include "pump.h"
#include "tuning.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <tuple>

namespace pll {

namespace {

std::string band_name(int band)
{
    return "band " + std::to_string(band);
}

bool same(double a, double b)
{
    return std::abs(a - b) <= 1e-9 * std::max(std::abs(a), std::abs(b));
}

}

double other_end(double temp_c)
{
    if (temp_c == cold_end)
        return hot_end;
    if (temp_c == hot_end)
        return cold_end;
    throw InputError("temperature " + std::to_string(temp_c) + " C is not an end of the range (-40 or 125 C)");
}

std::vector<double> vmid_frequencies(const Params& params)
{
    const double mid = params.vdd / 2;
    std::map<int, double> at;
    for (const auto& row : params.osc)
        if (std::abs(row.vctrl - mid) < 50e-6) {
            if (at.count(row.band))
                throw InputError(params.source + ": " + band_name(row.band) + " has two 'osc' rows at VMID");
            at[row.band] = row.freq;
        }
    std::vector<double> freqs;
    for (int band = 0; band < band_count; ++band) {
        auto found = at.find(band);
        if (found == at.end())
            throw InputError(params.source + ": " + band_name(band) + " has no 'osc' row at VMID (" +
                             std::to_string(mid) + " V): the bands the search may end on are not known");
        freqs.push_back(found->second);
    }
    return freqs;
}

std::vector<HeldPair> held_pairs(const Design& near)
{
    const std::vector<double> at_mid = vmid_frequencies(near.params);
    std::vector<HeldPair> pairs;
    for (int ratio : ratios) {
        std::set<int> bands;
        for (std::size_t band : measure::lock_bands(at_mid, target_of(near.params, ratio)))
            bands.insert(int(band));
        // the cold start's band, start phase 0 (band_nN of pllmodel figures)
        ColdStartOptions start;
        start.ratio = ratio;
        ColdStart cold = cold_start(near, start);
        if (!cold.locked)
            throw InputError("cold start ratio " + std::to_string(ratio) + " at " + std::to_string(near.params.temp_c) +
                             " C does not lock: " + cold.failure);
        bands.insert(cold.band);
        for (int band : bands)
            pairs.push_back({ratio, band, table_trim(near, ratio, band)});
    }
    return pairs;
}

double held_vctrl(double vctrl, double vdd0, double vdd, double kvco, double kvdd)
{
    if (!(std::abs(kvco) > 0))
        throw InputError("the held lock needs a non-zero Kvco");
    return vctrl + (vdd - vdd0) * (1 - kvdd / kvco);
}

double reach_margin(double vctrl, double vdd0, double kvco, double kvdd)
{
    double least = never;
    for (double vdd : {measure::supply_low, measure::supply_high})
        least = std::min(least, measure::window_margin(held_vctrl(vctrl, vdd0, vdd, kvco, kvdd), vdd));
    return least;
}

FarLock far_lock(const Params& far, int band, double target)
{
    std::vector<std::pair<double, double>> rows;
    for (const auto& row : far.osc)
        if (row.band == band)
            rows.push_back({row.vctrl, row.freq});
    if (rows.empty())
        throw InputError(far.source + ": no 'osc' rows for held " + band_name(band));
    std::sort(rows.begin(), rows.end());
    const double low = measure::window_edge, high = far.vdd - measure::window_edge;
    if (rows.size() < 3 || rows.front().first > low + 1e-6 || rows.back().first < high - 1e-6)
        throw InputError(far.source + ": held " + band_name(band) + "'s " + std::to_string(rows.size()) +
                         " 'osc' rows span " + std::to_string(rows.front().first) + " .. " +
                         std::to_string(rows.back().first) + " V, not the pump's window " + std::to_string(low) +
                         " .. " + std::to_string(high) + " V");

    OscTable table(far.osc);
    if (auto vctrl = table.lock_voltage(band, target, -never, never))
        return {*vctrl, table.slope(band, *vctrl), true};

    // beyond the rows: the end segment's line from the end nearer in frequency
    const std::size_t n = rows.size();
    const bool top = std::abs(rows[n - 1].second - target) < std::abs(rows[0].second - target);
    const auto& a = top ? rows[n - 2] : rows[0];
    const auto& b = top ? rows[n - 1] : rows[1];
    const double slope = (b.second - a.second) / (b.first - a.first);
    const auto& end = top ? b : a;
    const double vctrl = slope != 0 ? end.first + (target - end.second) / slope : std::nan("");
    if (!(top ? vctrl > end.first : vctrl < end.first))
        throw InputError(far.source + ": held " + band_name(band) + ": the target " + std::to_string(target * 1e-9) +
                         " GHz lies beyond its rows and their end segment does not lead to it");
    return {vctrl, slope, false};
}

MovedPair move_pair(const Design& near, const Design& far, const HeldPair& pair)
{
    MovedPair moved;
    moved.held = pair;
    const double target = target_of(near.params, pair.ratio);
    OscTable near_table(near.params.osc);
    moved.lock_near = near_table.lock_voltage(pair.band, target, -never, never);
    moved.lock = far_lock(far.params, pair.band, target);
    moved.kvdd = kvdd_of(near.params, pair.band);
    moved.icp = pump_at(far.params, pair.trim).icp();
    if (moved.lock.inside) {
        LinearLoop loop = linear_loop(far, pair.ratio, {pair.ratio, pair.band, moved.lock.vctrl, moved.lock.kvco},
                                      pair.trim);
        moved.bandwidth = loop.bandwidth_hz();
        moved.margin = loop.phase_margin_deg();
    }
    moved.reach = reach_margin(moved.lock.vctrl, far.params.vdd, moved.lock.kvco, moved.kvdd);
    return moved;
}

void check_far(const Params& near, const Params& far)
{
    auto differs = [&](const std::string& what, const std::string& a, const std::string& b) {
        throw InputError(far.source + ": " + what + " " + b + " differs from " + near.source + "'s " + a);
    };
    if (far.corner != near.corner)
        differs("corner", near.corner, far.corner);
    for (auto [name, a, b] : {std::tuple{"vdd_v", near.vdd, far.vdd}, std::tuple{"rscale", near.rscale, far.rscale},
                              std::tuple{"cscale", near.cscale, far.cscale}, std::tuple{"fref_hz", near.fref, far.fref}})
        if (!same(a, b))
            differs(name, std::to_string(a), std::to_string(b));
    if (far.temp_c != other_end(near.temp_c))
        throw InputError(far.source + ": temp_c " + std::to_string(far.temp_c) + " is not the other end of the range from " +
                         near.source + "'s " + std::to_string(near.temp_c) + " C");
}

MoveFigures move_figures(const std::vector<MovedPair>& pairs)
{
    MoveFigures figures;
    figures.pairs = int(pairs.size());
    figures.reach_min = never;
    for (const auto& pair : pairs) {
        figures.reach_min = std::min(figures.reach_min, pair.reach);
        figures.lost += pair.lost() ? 1 : 0;
        if (!pair.bandwidth)
            continue;
        figures.bw_min = std::min(figures.bw_min.value_or(never), *pair.bandwidth);
        figures.bw_max = std::max(figures.bw_max.value_or(-never), *pair.bandwidth);
        figures.pm_min = std::min(figures.pm_min.value_or(never), *pair.margin);
    }
    return figures;
}

}
