#include "bands.hpp"
#include "tuning.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <numeric>
#include <optional>
#include <set>
#include <string>

namespace measure {

namespace {

std::vector<std::size_t> frequency_order(const Vec& f) {
    std::vector<std::size_t> order(f.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return f[a] < f[b]; });
    return order;
}

void need_finite(const Vec& values, const char* what) {
    for (double v : values)
        if (!std::isfinite(v)) throw Error(std::string(what) + ": a value is not finite");
}

void need_rising(const Vec& volts) {
    for (std::size_t k = 1; k < volts.size(); ++k)
        if (!(volts[k] > volts[k - 1])) throw Error("control voltages must rise");
}

constexpr double same_volts = 1e-9;

std::optional<double> lookup(const std::vector<Measured>& known, const Point& p) {
    for (const Measured& m : known)
        if (m.band == p.band && std::abs(m.vctrl - p.vctrl) < same_volts && std::abs(m.vdd - p.vdd) < same_volts)
            return m.f;
    return std::nullopt;
}

// the points of `wanted` not yet measured, each once
std::vector<Point> missing(const std::vector<Measured>& known, const std::vector<Point>& wanted) {
    std::vector<Point> out;
    for (const Point& p : wanted) {
        if (lookup(known, p)) continue;
        bool repeated = std::any_of(out.begin(), out.end(), [&](const Point& q) {
            return q.band == p.band && std::abs(q.vctrl - p.vctrl) < same_volts &&
                   std::abs(q.vdd - p.vdd) < same_volts;
        });
        if (!repeated) out.push_back(p);
    }
    return out;
}

}  // namespace

const Vec& checked(const Vec& values, const char* name) {
    if (values.empty()) throw Error(std::string(name) + ": empty");
    for (double v : values)
        if (!std::isfinite(v) || v <= 0)
            throw Error(std::string(name) + ": a value is missing, not finite or not positive");
    return values;
}

std::size_t search_band(const Vec& at_mid, double target) {
    checked(at_mid, "f(VMID)");
    if (!std::isfinite(target) || target <= 0) throw Error("target: not a positive frequency");
    std::optional<std::size_t> pick;
    for (std::size_t b = 0; b < at_mid.size(); ++b)
        if (at_mid[b] >= target && (!pick || at_mid[b] < at_mid[*pick])) pick = b;
    if (pick) return *pick;
    return std::max_element(at_mid.begin(), at_mid.end()) - at_mid.begin();
}

SearchPaths search_paths(const Vec& at_mid, double target, double low, double high) {
    checked(at_mid, "f(VMID)");
    const std::size_t codes = at_mid.size();
    if (codes < 2 || (codes & (codes - 1)) != 0)
        throw Error("f(VMID): " + std::to_string(codes) + " bands, not a power of two of at least 2");
    if (!std::isfinite(target) || target <= 0) throw Error("target: not a positive frequency");
    if (!(std::isfinite(low) && std::isfinite(high) && 0 < low && low <= 1 && 1 <= high && low < high))
        throw Error("count window: need 0 < low <= 1 <= high, low < high");
    std::set<int> counted, ends;
    const int last = static_cast<int>(codes) - 1;
    // result: the bits kept so far; band: result with the bit under test set
    auto walk = [&](auto& self, int result, int mask, int band) -> void {
        if (mask == 0) {
            counted.insert({result, std::min(result + 1, last)});
            ends.insert(result);
            return;
        }
        counted.insert(band);
        const double ratio = at_mid[band] / target;
        if (ratio >= low) self(self, band, mask >> 1, band | (mask >> 1));
        if (ratio < high) self(self, result, mask >> 1, result | (mask >> 1));
    };
    const int middle = static_cast<int>(codes / 2);
    walk(walk, 0, middle, middle);
    SearchPaths paths{{counted.begin(), counted.end()}, {ends.begin(), ends.end()}, 0};
    Vec f;
    for (int band : paths.counted) f.push_back(at_mid[band]);
    paths.reach = paths.counted[search_band(f, target)];
    return paths;
}

Vec by_band(const Vec& bands, const Vec& freqs) {
    if (bands.size() != freqs.size()) throw Error("band table: bands and frequencies differ in length");
    if (bands.empty()) throw Error("band table: empty");
    Vec f(bands.size());
    std::vector<bool> seen(bands.size(), false);
    for (std::size_t r = 0; r < bands.size(); ++r) {
        const double b = bands[r];
        if (!(b >= 0 && b < static_cast<double>(bands.size()) && b == std::floor(b)))
            throw Error("band table: row " + std::to_string(r + 1) + ": band " + std::to_string(b) +
                        " is not a code 0 .. " + std::to_string(bands.size() - 1));
        const std::size_t k = static_cast<std::size_t>(b);
        if (seen[k]) throw Error("band table: band " + std::to_string(k) + " given twice");
        seen[k] = true;
        f[k] = freqs[r];
    }
    return checked(f, "f(VMID)");
}

std::set<std::size_t> lock_bands(const Vec& at_mid, double target) {
    if (!std::isfinite(target) || target <= 0) throw Error("target: not a positive frequency");
    std::set<std::size_t> bands;
    for (double share : search_share) bands.insert(search_band(at_mid, share * target));
    return bands;
}

Steps neighbour_steps(const Vec& at_mid, std::size_t band) {
    checked(at_mid, "f(VMID)");
    if (at_mid.size() < 2) throw Error("f(VMID): a step needs two bands");
    if (band >= at_mid.size()) throw Error("band " + std::to_string(band) + ": not in the table");
    std::vector<std::size_t> order = frequency_order(at_mid);
    std::size_t place = std::find(order.begin(), order.end(), band) - order.begin();
    std::optional<double> up, down;
    if (place + 1 < order.size()) up = at_mid[order[place + 1]] - at_mid[band];
    if (place > 0) down = at_mid[band] - at_mid[order[place - 1]];
    if (!up) up = down;
    if (!down) down = up;
    if (*up <= 0 || *down <= 0)
        throw Error("band " + std::to_string(band) + ": two bands share one frequency at VMID");
    return {*up, *down};
}

double overlap_min(const Vec& low, const Vec& high, const Vec& at_mid) {
    checked(low, "f(low edge)");
    checked(high, "f(high edge)");
    checked(at_mid, "f(VMID)");
    if (low.size() != high.size() || low.size() != at_mid.size() || low.size() < 2)
        throw Error("band tables differ in length or hold fewer than two bands");
    std::vector<std::size_t> order = frequency_order(at_mid);
    double worst = std::numeric_limits<double>::infinity();
    for (std::size_t k = 0; k + 1 < order.size(); ++k) {
        std::size_t slow = order[k], fast = order[k + 1];
        double top_slow = std::max(low[slow], high[slow]), bottom_fast = std::min(low[fast], high[fast]);
        double span = std::min(std::abs(high[slow] - low[slow]), std::abs(high[fast] - low[fast]));
        if (span == 0)
            throw Error("band " + std::to_string(slow) + " or " + std::to_string(fast) + " does not tune");
        worst = std::min(worst, (top_slow - bottom_fast) / span * 100);
    }
    return worst;
}

KvcoCurve kvco_curve(const Vec& volts, const Vec& freqs) {
    checked(freqs);
    if (volts.size() != freqs.size() || volts.size() < 3)
        throw Error("a Kvco curve needs three or more finite control voltages, one a frequency");
    need_finite(volts, "control voltages");
    need_rising(volts);
    KvcoCurve curve;
    for (std::size_t i = 1; i + 1 < volts.size(); ++i) {
        curve.centres.push_back(volts[i]);
        curve.slopes.push_back((freqs[i + 1] - freqs[i - 1]) / (volts[i + 1] - volts[i - 1]));
    }
    return curve;
}

Kvco kvco_figures(const Vec& volts, const Vec& freqs, double mid_v, double step_up, double step_down) {
    KvcoCurve curve = kvco_curve(volts, freqs);
    double k_mid = interp(mid_v, curve.centres, curve.slopes);
    if (!(k_mid > 0)) throw Error("Kvco at VMID is " + std::to_string(k_mid) + " GHz/V: not a rising curve");
    double step_v = std::max(step_up, step_down) / k_mid;
    double spread = -1;
    for (std::size_t i = 0; i < curve.centres.size(); ++i)
        if (curve.centres[i] >= mid_v - step_v - 1e-6 && curve.centres[i] <= mid_v + step_v + 1e-6)
            spread = std::max(spread, std::abs(curve.slopes[i] / k_mid - 1) * 100);
    if (spread < 0) throw Error("no grid point within one band step of VMID");
    return {k_mid, spread};
}

double kvco_ratio(const Vec& volts, const Vec& freqs, double low, double high) {
    checked(freqs);
    if (volts.size() != freqs.size()) throw Error("a Kvco curve needs one frequency a control voltage");
    need_finite(volts, "control voltages");
    need_rising(volts);
    constexpr double edge_tolerance = 1e-6;
    double least = std::numeric_limits<double>::infinity(), most = -least;
    int chords = 0;
    for (std::size_t i = 0; i + 1 < volts.size(); ++i) {
        if (volts[i] < low - edge_tolerance || volts[i + 1] > high + edge_tolerance) continue;
        double slope = (freqs[i + 1] - freqs[i]) / (volts[i + 1] - volts[i]);
        if (!(slope > 0))
            throw Error("Kvco between " + std::to_string(volts[i]) + " and " + std::to_string(volts[i + 1]) +
                        " V is not positive");
        least = std::min(least, slope), most = std::max(most, slope), ++chords;
    }
    if (chords < 2) throw Error("a Kvco ratio needs three or more points inside the window");
    return most / least;
}

double reach_steps(double f_low, double f_mid, double f_high, double step_up, double step_down) {
    checked({f_low, f_mid, f_high, step_up, step_down}, "reach inputs");
    return std::min((f_high - f_mid) / step_up, (f_mid - f_low) / step_down);
}

double pushing(double f_plus, double f_minus, double dv) {
    checked({f_plus, f_minus, dv}, "pushing inputs");
    return (f_plus - f_minus) / (2 * dv) * 1000;
}

double vctrl_for(const Vec& volts, const Vec& freqs, double target) {
    checked(freqs);
    if (volts.size() != freqs.size() || volts.size() < 2)
        throw Error("a tuning curve needs two or more finite points");
    need_finite(volts, "control voltages");
    need_rising(volts);
    if (!std::isfinite(target)) throw Error("target: not finite");
    std::size_t k = volts.size() - 1;
    for (std::size_t i = 0; i < freqs.size(); ++i)
        if (freqs[i] >= target) {
            k = i > 0 ? i : 1;
            break;
        }
    double v0 = volts[k - 1], v1 = volts[k], f0 = freqs[k - 1], f1 = freqs[k];
    if (f1 <= f0) throw Error("tuning curve does not rise where the target is");
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0);
}

double window_margin(double vctrl, double vdd) {
    return std::min(vctrl - window_edge, vdd - window_edge - vctrl);
}

DriftPlan drift_plan(const Vec& table_mid, double vdd, const std::vector<Measured>& known) {
    checked(table_mid, "f(VMID)");
    const int bands = static_cast<int>(table_mid.size());
    DriftPlan plan;

    for (double search_vdd : drift_vdd) {
        const bool at_table = std::abs(search_vdd - vdd) < 1e-6;
        std::map<int, double> at_mid;
        std::vector<int> inserted;  // first-measured order breaks frequency ties
        std::set<int> candidates;
        for (double target : targets)
            for (int shift : {0, 1})
                candidates.insert(std::clamp(static_cast<int>(search_band(table_mid, target)) + shift, 0, bands - 1));
        while (true) {
            std::vector<Point> round;
            for (int band : candidates)
                if (!at_mid.count(band)) round.push_back({band, search_vdd / 2, search_vdd, table_mid[band] * 0.85});
            for (const Point& p : round) {
                std::optional<double> f = at_table ? std::optional<double>(table_mid[p.band]) : lookup(known, p);
                if (!f) {
                    plan.next = missing(known, round);
                    return plan;
                }
                at_mid[p.band] = *f;
                inserted.push_back(p.band);
            }
            std::set<int> more;
            for (double target : targets) {
                std::optional<int> pick;
                for (int band : inserted)
                    if (at_mid[band] >= target && (!pick || at_mid[band] < at_mid[*pick])) pick = band;
                if (!pick) {
                    if (at_mid.begin()->first > 0) more.insert(at_mid.begin()->first - 1);
                    continue;
                }
                if (*pick + 1 < bands && !at_mid.count(*pick + 1)) more.insert(*pick + 1);
            }
            if (more.empty()) break;
            candidates.insert(more.begin(), more.end());
        }
        Vec f;
        std::vector<int> order;
        for (auto [band, value] : at_mid) order.push_back(band), f.push_back(value);
        for (double target : targets) plan.picks.push_back({search_vdd, target, order[search_band(f, target)]});
    }

    struct Case {
        Pick pick;
        double hold_vdd;
        Vec volts;
    };
    std::vector<Case> cases;
    std::vector<Point> grid;
    for (const Pick& pick : plan.picks) {
        double hold = pick.search_vdd == drift_vdd[0] ? drift_vdd[1] : drift_vdd[0];
        Vec volts{window_edge - 0.05, hold - window_edge + 0.05};
        cases.push_back({pick, hold, volts});
        for (double v : volts) grid.push_back({pick.band, v, hold, table_mid[pick.band] * (v < hold / 2 ? 0.75 : 0.9)});
    }
    if (plan.next = missing(known, grid); !plan.next.empty()) return plan;

    // one refining point a case, at the interpolated voltage
    std::vector<Point> refine;
    std::vector<Vec> curves;
    for (const Case& c : cases) {
        Vec freqs;
        for (double v : c.volts) freqs.push_back(*lookup(known, {c.pick.band, v, c.hold_vdd, 0}));
        double estimate = vctrl_for(c.volts, freqs, c.pick.target);
        double probe = std::min(std::max(estimate, c.volts.front() + 0.005), c.volts.back() - 0.005);
        refine.push_back({c.pick.band, probe, c.hold_vdd, table_mid[c.pick.band] * 0.8});
        curves.push_back(freqs);
    }
    if (plan.next = missing(known, refine); !plan.next.empty()) return plan;

    double worst = std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i < cases.size(); ++i) {
        std::vector<std::pair<double, double>> merged;
        for (std::size_t k = 0; k < cases[i].volts.size(); ++k) merged.push_back({cases[i].volts[k], curves[i][k]});
        merged.push_back({refine[i].vctrl, *lookup(known, refine[i])});
        std::sort(merged.begin(), merged.end());
        Vec volts, freqs;
        for (std::size_t k = 0; k < merged.size(); ++k)
            if (k == 0 || merged[k].first > merged[k - 1].first + 1e-6)
                volts.push_back(merged[k].first), freqs.push_back(merged[k].second);
        double vctrl = vctrl_for(volts, freqs, cases[i].pick.target);
        worst = std::min(worst, window_margin(vctrl, cases[i].hold_vdd));
    }
    plan.margin_mv = worst * 1000;
    return plan;
}

BandTable band_table(const std::vector<Measured>& rows, double vdd) {
    if (rows.empty()) throw Error("band table: no rows");
    if (!(vdd > 2 * window_edge)) throw Error("band table: VDD below the pump window");
    int bands = 0;
    for (const Measured& m : rows) {
        if (m.band < 0) throw Error("band table: negative band");
        bands = std::max(bands, m.band + 1);
    }
    const double at[] = {window_edge, vdd / 2, vdd - window_edge};
    const double none = std::numeric_limits<double>::quiet_NaN();
    BandTable table{Vec(bands, none), Vec(bands, none), Vec(bands, none)};
    Vec* slot[] = {&table.low, &table.mid, &table.high};
    for (const Measured& m : rows)
        for (int k = 0; k < 3; ++k)
            if (std::abs(m.vctrl - at[k]) < 5e-5) {
                double& f = (*slot[k])[m.band];
                if (!std::isnan(f))
                    throw Error("band table: band " + std::to_string(m.band) + " twice at " + std::to_string(at[k]) +
                                " V");
                f = m.f;
            }
    for (int k = 0; k < 3; ++k)
        for (int b = 0; b < bands; ++b)
            if (std::isnan((*slot[k])[b]))
                throw Error("band table: band " + std::to_string(b) + " has no point at " + std::to_string(at[k]) +
                            " V");
    return table;
}

VcoFigures vco_figures(const std::vector<Measured>& table, double vdd, const std::vector<Measured>& push,
                       const std::vector<Measured>& drift) {
    Vec all;
    for (const Measured& m : table) all.push_back(m.f);
    checked(all, "band table");
    BandTable bt = band_table(table, vdd);
    VcoFigures fig{};
    fig.fmin_ghz = *std::min_element(all.begin(), all.end());
    fig.fmax_ghz = *std::max_element(all.begin(), all.end());
    fig.overlap_min_pct = overlap_min(bt.low, bt.high, bt.mid);

    std::set<std::size_t> picked;
    for (double target : targets) picked.insert(search_band(bt.mid, target));
    const std::size_t band35 = search_band(bt.mid, 3.5);
    double spread = 0, ratio = 0, reach = std::numeric_limits<double>::infinity();
    for (std::size_t band : picked) {
        std::vector<std::pair<double, double>> curve;
        for (const Measured& m : table)
            if (m.band == static_cast<int>(band)) curve.push_back({m.vctrl, m.f});
        std::sort(curve.begin(), curve.end());
        Vec volts, freqs;
        for (auto [v, f] : curve) volts.push_back(v), freqs.push_back(f);
        Steps steps = neighbour_steps(bt.mid, band);
        Kvco k = kvco_figures(volts, freqs, vdd / 2, steps.up, steps.down);
        if (band == band35) fig.kvco_ghz_v = k.at_mid;
        spread = std::max(spread, k.spread_pct);
        ratio = std::max(ratio, kvco_ratio(volts, freqs, window_edge, vdd - window_edge));
        reach = std::min(reach, reach_steps(bt.low[band], bt.mid[band], bt.high[band], steps.up, steps.down));
    }
    fig.kvco_spread_pct = spread;
    fig.kvco_ratio_max = ratio;
    fig.reach_steps = reach;
    fig.band_n14 = static_cast<int>(band35);

    double alternating = 0;
    for (std::size_t band : picked) {
        std::vector<std::pair<double, double>> curve;
        for (const Measured& m : table)
            if (m.band == static_cast<int>(band)) curve.push_back({m.vctrl, m.f});
        if (curve.size() < 4)
            throw Error("band " + std::to_string(band) + ": " + std::to_string(curve.size()) +
                        " rows, an alternation needs four or more");
        std::sort(curve.begin(), curve.end());
        Vec volts, freqs;
        for (auto [v, f] : curve) volts.push_back(v), freqs.push_back(f);
        alternating = std::max(alternating, alternation(volts, freqs).pct);
    }
    fig.alternation_pct = alternating;

    std::set<std::size_t> locking;
    for (double target : targets)
        for (std::size_t band : lock_bands(bt.mid, target)) locking.insert(band);
    std::map<int, Pushing> fits = pushing_by_band(push, vdd);
    for (std::size_t band : locking)
        if (!fits.count(static_cast<int>(band)))
            throw Error("pushing: no points in band " + std::to_string(band) + ", which the search may lock in");
    std::vector<Pushing> worst;
    for (const auto& [band, p] : fits) {
        if (!locking.count(static_cast<std::size_t>(band)))
            throw Error("pushing: band " + std::to_string(band) + " is not a band that the search locks in");
        fig.bands.push_back({band, p.slope * 1000, p.curvature * 1000, p.drift * 1000});
        worst.push_back(p);
    }
    fig.kvdd_mhz_v = worst_pushing(worst) * 1000;
    fig.pushing_mhz_v = std::abs(fig.kvdd_mhz_v);

    DriftPlan plan = drift_plan(bt.mid, vdd, drift);
    if (!plan.done())
        throw Error("drift: " + std::to_string(plan.next.size()) + " more points needed than the drift table holds");
    fig.drift_margin_mv = plan.margin_mv;
    return fig;
}

}  // namespace measure
