#include "isf.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <map>
#include <numeric>

namespace measure {

namespace {

const double pi = 3.14159265358979323846;

struct Crossing {
    double time;
    bool falling;
};

// least squares by the normal equations, Gaussian elimination with partial pivoting
template <std::size_t N>
std::array<double, N> least_squares(const std::vector<std::array<double, N>>& rows, const Vec& y) {
    std::array<std::array<double, N + 1>, N> m{};
    for (std::size_t r = 0; r < rows.size(); ++r)
        for (std::size_t i = 0; i < N; ++i) {
            for (std::size_t j = 0; j < N; ++j) m[i][j] += rows[r][i] * rows[r][j];
            m[i][N] += rows[r][i] * y[r];
        }
    for (std::size_t c = 0; c < N; ++c) {
        std::size_t pivot = c;
        for (std::size_t r = c + 1; r < N; ++r)
            if (std::abs(m[r][c]) > std::abs(m[pivot][c])) pivot = r;
        if (std::abs(m[pivot][c]) < 1e-300) throw Error("kick answers: singular fit");
        std::swap(m[c], m[pivot]);
        for (std::size_t r = 0; r < N; ++r) {
            if (r == c) continue;
            double k = m[r][c] / m[c][c];
            for (std::size_t j = c; j <= N; ++j) m[r][j] -= k * m[c][j];
        }
    }
    std::array<double, N> x{};
    for (std::size_t i = 0; i < N; ++i) x[i] = m[i][N] / m[i][i];
    return x;
}

}  // namespace

std::vector<KickAnswer> kick_answers(const Vec& t, const Vec& v, const std::vector<Kick>& kicks, double lead,
                                     double settle) {
    if (kicks.empty()) throw Error("kick answers: no kicks");
    if (t.size() != v.size() || t.size() < 2) throw Error("kick answers: time and value must be equal arrays");
    Vec rising = crossings(t, v, 0.0, Edge::rising), falling = crossings(t, v, 0.0, Edge::falling);
    if (rising.size() < 4) throw Error("kick answers: fewer than four rising crossings");
    std::vector<Crossing> all;
    for (double c : rising) all.push_back({c, false});
    for (double c : falling) all.push_back({c, true});
    std::sort(all.begin(), all.end(), [](const Crossing& a, const Crossing& b) { return a.time < b.time; });

    // a rough period: the median interval of rising crossings
    Vec gaps;
    for (std::size_t k = 1; k < rising.size(); ++k) gaps.push_back(rising[k] - rising[k - 1]);
    std::nth_element(gaps.begin(), gaps.begin() + gaps.size() / 2, gaps.end());
    double rough = gaps[gaps.size() / 2];

    std::vector<Kick> sorted = kicks;
    std::sort(sorted.begin(), sorted.end(), [](const Kick& a, const Kick& b) { return a.start < b.start; });
    std::vector<KickAnswer> answers;
    for (std::size_t k = 0; k < sorted.size(); ++k) {
        const Kick& kick = sorted[k];
        if (!(kick.stop > kick.start) || kick.charge == 0)
            throw Error("kick answers: kick at " + std::to_string(kick.start) + " s: empty pulse or zero charge");
        if (kick.start - lead * rough < t.front() || kick.stop > t.back())
            throw Error("kick answers: kick at " + std::to_string(kick.start) + " s lies outside the wave");
        double before_from = kick.start - lead * rough, after_from = kick.stop + settle * rough;
        double after_to = k + 1 < sorted.size() ? sorted[k + 1].start : t.back();
        std::vector<Crossing> before, after;
        for (const Crossing& c : all) {
            if (c.time >= before_from && c.time < kick.start) before.push_back(c);
            if (c.time >= after_from && c.time < after_to) after.push_back(c);
        }
        auto count = [](const std::vector<Crossing>& side, bool edge) {
            return std::count_if(side.begin(), side.end(), [edge](const Crossing& c) { return c.falling == edge; });
        };
        if (before.size() < 4 || after.size() < 4 || count(before, false) < 1 || count(before, true) < 1 ||
            count(after, false) < 1 || count(after, true) < 1)
            throw Error("kick answers: kick at " + std::to_string(kick.start) +
                        " s: fewer than four crossings (one of each edge) before it or after it settles");
        // half-period index from the first rising crossing before the kick
        double origin = 0;
        for (const Crossing& c : before)
            if (!c.falling) {
                origin = c.time;
                break;
            }
        // a slow drift of the period (the start's settling) in the h^2 term, so that it is not read as a shift
        std::vector<std::array<double, 5>> rows;
        Vec y;
        double middle = std::round((kick.start - origin) / (rough / 2));
        for (const auto* side : {&before, &after})
            for (const Crossing& c : *side) {
                double h = std::round((c.time - origin) / (rough / 2));
                rows.push_back({1.0, c.falling ? 1.0 : 0.0, h / 2, side == &after ? 1.0 : 0.0,
                                (h - middle) * (h - middle) / 4});
                y.push_back(c.time - origin);
            }
        auto fit = least_squares<5>(rows, y);
        double period = fit[2], shift = fit[3];
        if (!(period > 0.5 * rough && period < 1.5 * rough))
            throw Error("kick answers: kick at " + std::to_string(kick.start) + " s: period fit failed");
        if (std::abs(shift) > 0.1 * period)
            throw Error("kick answers: kick at " + std::to_string(kick.start) + " s: shift " +
                        std::to_string(shift) + " s is over a tenth of a period, not a small kick");
        double centroid = 0.5 * (kick.start + kick.stop);
        double cycles = (centroid - origin - fit[0]) / period;
        double phase = cycles - std::floor(cycles);
        double dphi = -2 * pi * shift / period;
        answers.push_back({phase, shift, dphi, dphi / kick.charge, kick.charge, period});
    }
    return answers;
}

double cycle_mean(const Vec& phase, const Vec& y) {
    if (phase.empty() || phase.size() != y.size()) throw Error("cycle mean: empty or unequal arrays");
    double sum = 0;
    for (std::size_t k = 0; k < phase.size(); ++k) {
        std::size_t next = (k + 1) % phase.size();
        double width = next ? phase[next] - phase[k] : phase[0] + 1 - phase[k];
        sum += width * 0.5 * (y[k] + y[next]);
    }
    return sum;
}

double cycle_interp(double x, const Vec& phase, const Vec& y) {
    if (phase.empty() || phase.size() != y.size()) throw Error("cycle interp: empty or unequal arrays");
    x -= std::floor(x);
    std::size_t n = phase.size();
    std::size_t k = std::upper_bound(phase.begin(), phase.end(), x) - phase.begin();
    // between phase[k-1] and phase[k], wrapping at both ends
    double x0 = k == 0 ? phase[n - 1] - 1 : phase[k - 1], y0 = k == 0 ? y[n - 1] : y[k - 1];
    double x1 = k == n ? phase[0] + 1 : phase[k], y1 = k == n ? y[0] : y[k];
    if (x1 - x0 <= 0) return y0;
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
}

Isf isf_of(const std::vector<KickAnswer>& answers) {
    if (answers.empty()) throw Error("isf: no kicks");
    double small = answers.front().charge;
    for (const auto& a : answers) {
        if ((a.charge > 0) != (small > 0)) throw Error("isf: kicks of both signs");
        if (std::abs(a.charge) < std::abs(small)) small = a.charge;
    }
    std::vector<KickAnswer> base, big;
    for (const auto& a : answers) (std::abs(a.charge - small) <= 1e-3 * std::abs(small) ? base : big).push_back(a);
    if (base.size() < 8) throw Error("isf: " + std::to_string(base.size()) + " kicks of the smallest charge, 8 needed");
    std::sort(base.begin(), base.end(), [](const KickAnswer& a, const KickAnswer& b) { return a.phase < b.phase; });
    Isf isf;
    for (const auto& a : base) {
        isf.phase.push_back(a.phase);
        isf.sensitivity.push_back(a.sensitivity);
        isf.period += a.period / base.size();
    }
    for (std::size_t k = 0; k < base.size(); ++k) {
        double gap = (k + 1 < base.size() ? base[k + 1].phase : base[0].phase + 1) - base[k].phase;
        if (gap > 0.2) throw Error("isf: a gap of " + std::to_string(gap) + " cycles between kick phases");
        if (gap <= 0) throw Error("isf: two kicks at one phase");
    }
    Vec squares;
    for (double s : isf.sensitivity) squares.push_back(s * s);
    isf.dc = cycle_mean(isf.phase, isf.sensitivity);
    isf.rms = std::sqrt(cycle_mean(isf.phase, squares));
    if (big.empty()) throw Error("isf: no larger kick, so linearity is not checked");
    double error = 0;
    for (const auto& b : big)
        error += std::pow(b.sensitivity - cycle_interp(b.phase, isf.phase, isf.sensitivity), 2) / big.size();
    isf.linear_pct = 100 * std::sqrt(error) / isf.rms;
    return isf;
}

std::vector<Kick> read_kicks(const std::string& path) {
    Table table = read_table(path, {"start_s", "stop_s", "charge_c"});
    std::vector<Kick> kicks;
    for (std::size_t k = 0; k < table.rows(); ++k)
        kicks.push_back({table["start_s"][k], table["stop_s"][k], table["charge_c"][k]});
    return kicks;
}

NoiseGroups noise_groups(const Table& table, const std::string& stage) {
    if (!table.has("frequency") || !table.has("onoise_spectrum"))
        throw Error(table.path + ": no frequency or onoise_spectrum column");
    const std::string prefix = "onoise_";
    std::vector<std::string> devices;
    for (const auto& name : table.names) {
        if (name.rfind(prefix, 0) != 0 || name == "onoise_spectrum") continue;
        bool part = false;
        for (const auto& other : table.names)
            if (other != name && other.rfind(prefix, 0) == 0 && name.rfind(other + "_", 0) == 0) part = true;
        if (!part) devices.push_back(name);
    }
    if (devices.empty()) throw Error(table.path + ": no device noise columns");
    NoiseGroups groups;
    groups.frequency = table["frequency"];
    std::size_t n = table.rows();
    groups.stage.assign(n, 0);
    groups.others.assign(n, 0);
    bool any_stage = false;
    for (const auto& name : devices) {
        std::string path = name.substr(prefix.size());
        std::size_t first = path.find('.');
        std::size_t second = first == std::string::npos ? first : path.find('.', first + 1);
        bool in_stage = second != std::string::npos && path.substr(first + 1, second - first - 1) == stage;
        any_stage = any_stage || in_stage;
        const Vec& density = table[name];
        for (std::size_t k = 0; k < n; ++k) {
            if (density[k] < 0) throw Error(table.path + ": " + name + " is negative, not a density");
            (in_stage ? groups.stage : groups.others)[k] += density[k] * density[k];
        }
    }
    if (!any_stage) throw Error(table.path + ": no device of instance '" + stage + "'");
    for (std::size_t k = 0; k < n; ++k) {
        double total = table["onoise_spectrum"][k];
        if (total < 0) throw Error(table.path + ": onoise_spectrum is negative, not a density");
        groups.total.push_back(total * total);
        double sum = groups.stage[k] + groups.others[k];
        if (std::abs(sum - total * total) > 0.01 * total * total)
            throw Error(table.path + ": the devices' noise does not add to onoise_spectrum at " +
                        std::to_string(groups.frequency[k]) + " Hz");
    }
    return groups;
}

DecadeDensity decade_density(const Vec& frequency, const Vec& density, const std::string& what) {
    if (frequency.size() != density.size()) throw Error(what + ": frequency and density differ in length");
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        if (!std::isfinite(frequency[k]) || !std::isfinite(density[k]))
            throw Error(what + ": a frequency or density is not finite (row " + std::to_string(k + 1) + ")");
        if (k > 0 && !(frequency[k] > frequency[k - 1]))
            throw Error(what + ": frequency " + std::to_string(frequency[k]) + " Hz repeated or out of order");
    }
    DecadeDensity out{};
    for (std::size_t d = 0; d < noise_decades.size(); ++d) {
        double f = noise_decades[d];
        std::size_t found = frequency.size();
        for (std::size_t k = 0; k < frequency.size(); ++k)
            if (std::abs(frequency[k] - f) <= 1e-6 * f) found = k;
        if (found == frequency.size()) throw Error(what + ": no point at the decade " + std::to_string(f) + " Hz");
        if (!(density[found] > 0))
            throw Error(what + ": density " + std::to_string(density[found]) + " at " + std::to_string(f) +
                        " Hz is not positive (a log-log join needs it)");
        out[d] = density[found];
    }
    return out;
}

}  // namespace measure
