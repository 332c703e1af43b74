#include "pump.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>

namespace measure {

namespace {

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
    return s;
}

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> out;
    for (std::string w; in >> w;) out.push_back(w);
    return out;
}

// 13p, 0.65pF, 10k, 1e-12, 2meg
double number(const std::string& text) {
    std::string s = lower(text);
    std::size_t used = 0;
    double v = 0;
    try {
        v = std::stod(s, &used);
    } catch (const std::exception&) {
        throw Error("'" + text + "' is not a number");
    }
    std::string suffix = s.substr(used);
    static const std::vector<std::pair<std::string, double>> scales{
        {"meg", 1e6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3}, {"u", 1e-6},
        {"n", 1e-9},  {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
    double scale = 1;
    for (const auto& [unit, factor] : scales)
        if (suffix.compare(0, unit.size(), unit) == 0) {
            scale = factor, suffix = suffix.substr(unit.size());
            break;
        }
    if (!suffix.empty() && suffix != "f" && suffix != "ohm")
        throw Error("'" + text + "' is not a number");
    if (!std::isfinite(v)) throw Error("'" + text + "' is not finite");
    return v * scale;
}

// a capacitor's value: a number, or {f1*f2*...} of numbers and cscale, or {cwire}
double capacitance(std::string text, double cscale, double cwire) {
    if (text.size() > 1 && text.front() == '{' && text.back() == '}')
        text = text.substr(1, text.size() - 2);
    else if (text.find_first_of("{}") != std::string::npos)
        throw Error("unbalanced braces in '" + text + "'");
    if (lower(text) == "cwire") return cwire;
    double value = 1;
    std::stringstream in(text);
    bool any = false;
    for (std::string factor; std::getline(in, factor, '*');) {
        std::string name = lower(factor);
        if (name == "cscale")
            value *= cscale;
        else if (name == "cwire")
            throw Error("'" + text + "': cwire stands alone");
        else
            value *= number(factor);
        any = true;
    }
    if (!any) throw Error("empty value");
    return value;
}

}  // namespace

FilterCaps filter_caps(const std::string& text, const std::string& source, double cscale, double cwire) {
    if (!(cscale > 0) || !std::isfinite(cscale)) throw Error(source + ": cscale must be positive");
    if (!(cwire >= 0) || !std::isfinite(cwire)) throw Error(source + ": cwire must not be negative");
    // logical lines of `.subckt lpf`, comments dropped, continuations joined
    struct Line {
        int number;
        std::vector<std::string> words;
    };
    std::vector<Line> body;
    std::vector<std::string> ports, names;
    int subckt = 0, number_of_line = 0;
    bool inside = false, ended = false;
    std::istringstream in(text);
    for (std::string raw; std::getline(in, raw);) {
        ++number_of_line;
        auto dollar = raw.find('$');
        if (dollar != std::string::npos) raw.erase(dollar);
        auto w = words_of(raw);
        if (w.empty() || w[0][0] == '*') continue;
        if (w[0][0] == '+') {
            if (inside && !body.empty()) {
                w[0].erase(0, 1);
                for (auto& x : w)
                    if (!x.empty()) body.back().words.push_back(x);
            }
            continue;
        }
        std::string head = lower(w[0]);
        if (head == ".subckt" && w.size() > 1 && lower(w[1]) == "lpf") {
            if (subckt) throw Error(source + ":" + std::to_string(number_of_line) + ": second '.subckt lpf'");
            subckt = number_of_line, inside = true;
            for (std::size_t k = 2; k < w.size(); ++k) ports.push_back(lower(w[k])), names.push_back(w[k]);
            continue;
        }
        if (!inside) continue;
        if (head == ".ends") {
            inside = false, ended = true;
            continue;
        }
        body.push_back({number_of_line, w});
    }
    if (!subckt) throw Error(source + ": no '.subckt lpf'");
    auto fail = [&](int line, const std::string& what) { return Error(source + ":" + std::to_string(line) + ": " + what); };
    if (!ended) throw fail(subckt, "'.subckt lpf' has no '.ends'");
    if (ports.size() != 6) throw fail(subckt, "'.subckt lpf' needs the ports VCTRL VMID PRESET PRESETB VDD VSS");
    const std::string &vctrl = ports[0], &vmid = ports[1], &preset = ports[2], &presetb = ports[3], &vdd = ports[4],
                      &vss = ports[5];

    // the C1 node: the other end of the one resistor on VCTRL
    std::string c1node;
    int resistors = 0;
    for (const Line& l : body) {
        if (std::tolower(static_cast<unsigned char>(l.words[0][0])) != 'r') continue;
        ++resistors;
        if (l.words.size() != 4) throw fail(l.number, "resistor '" + l.words[0] + "' needs two nodes and a value");
        std::string a = lower(l.words[1]), b = lower(l.words[2]);
        if (a != vctrl && b != vctrl) throw fail(l.number, "resistor '" + l.words[0] + "' does not touch " + names[0]);
        c1node = a == vctrl ? b : a;
    }
    if (resistors != 1) throw fail(subckt, "'.subckt lpf' needs exactly one resistor, R1, from VCTRL to the C1 node");

    FilterCaps caps{0, 0};
    bool on_vctrl = false, on_c1 = false;
    auto supply = [&](const std::string& n) { return n == vdd || n == vss || n == "0"; };
    for (const Line& l : body) {
        const auto& w = l.words;
        const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(w[0][0])));
        if (kind == 'r') continue;
        if (kind == 'c') {
            if (w.size() != 4) throw fail(l.number, "capacitor '" + w[0] + "' needs two nodes and one value");
            std::string a = lower(w[1]), b = lower(w[2]);
            std::string node = supply(a) ? b : a, other = supply(a) ? a : b;
            if (!supply(other) || (node != vctrl && node != c1node))
                throw fail(l.number, "capacitor '" + w[0] + "' is not from " + names[0] + " or the C1 node to a supply");
            std::string value = w[3];
            if (lower(value).rfind("c=", 0) == 0) value = value.substr(2);
            double c = 0;
            try {
                c = capacitance(value, cscale, cwire);
            } catch (const Error& e) {
                throw fail(l.number, "capacitor '" + w[0] + "': " + e.what());
            }
            if (!(c >= 0)) throw fail(l.number, "capacitor '" + w[0] + "' is negative");
            (node == vctrl ? caps.vctrl : caps.c1node) += c;
            (node == vctrl ? on_vctrl : on_c1) = true;
            continue;
        }
        if (kind == 'n' || kind == 'm') {
            // a preset gate: drain and source VCTRL or the C1 node and VMID, gate PRESET or PRESETB
            if (w.size() < 6) throw fail(l.number, "device '" + w[0] + "' needs four nodes and a model");
            std::string d = lower(w[1]), g = lower(w[2]), s = lower(w[3]);
            bool ends = (d == vmid && (s == vctrl || s == c1node)) || (s == vmid && (d == vctrl || d == c1node));
            if (!ends || (g != preset && g != presetb))
                throw fail(l.number, "device '" + w[0] + "' is not a preset gate from " + names[0] +
                                         " or the C1 node to " + names[1]);
            continue;
        }
        throw fail(l.number, "element '" + w[0] + "' not known in a filter");
    }
    if (!on_vctrl) throw fail(subckt, "'.subckt lpf' has no capacitor on " + names[0]);
    if (!on_c1) throw fail(subckt, "'.subckt lpf' has no capacitor on the C1 node");
    return caps;
}

FilterCaps read_filter_caps(const std::string& path, double cscale, double cwire) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open");
    std::stringstream text;
    text << file.rdbuf();
    return filter_caps(text.str(), path, cscale, cwire);
}

std::vector<Window> lead_windows(const Vec& edges, double lead) {
    if (edges.size() < 2) throw Error("lead windows: fewer than two edges");
    if (!(lead >= 0)) throw Error("lead windows: negative lead");
    std::vector<Window> w;
    for (std::size_t k = 0; k + 1 < edges.size(); ++k) w.push_back({edges[k] - lead, edges[k + 1] - lead});
    return w;
}

double dc_current(double iup, double idn) {
    if (!(iup > 0) || !(idn > 0) || !std::isfinite(iup) || !std::isfinite(idn))
        throw Error("dc current: both currents must be positive");
    return 0.5 * (iup + idn);
}

double worst_slope_error_pct(double up, double dn) {
    if (!std::isfinite(up) || !std::isfinite(dn)) throw Error("slope error: not finite");
    return std::max(std::abs(up), std::abs(dn));
}

double deadzone_pct(const Vec& skew, const Vec& charge, const PumpTransfer& p, double at, double tol) {
    if (skew.size() != charge.size()) throw Error("dead zone: skews and charges must be equal arrays");
    if (!(at > 0) || !(tol >= 0) || tol >= at) throw Error("dead zone: needs 0 <= tolerance < skew");
    double worst = -1;
    bool up = false, dn = false;
    for (std::size_t k = 0; k < skew.size(); ++k) {
        const double s = skew[k];
        if (std::abs(std::abs(s) - at) > tol) continue;
        const double slope = s > 0 ? p.up_slope : p.dn_slope;
        if (!(slope > 0)) throw Error("dead zone: the slope of a sign is not positive");
        const double e = 100 * std::abs(1 - (charge[k] - p.offset) / (slope * s));
        if (!std::isfinite(e)) throw Error("dead zone: a value is not finite");
        worst = std::max(worst, e);
        (s > 0 ? up : dn) = true;
    }
    if (!up || !dn) throw Error("dead zone: no point within tolerance of " + std::string(up ? "-" : "+") + "skew");
    return worst;
}

Vec reset_pulses(const Vec& t, const Vec& upb, const Vec& dn, double vdd, const Vec& ref, double period) {
    if (!(period > 0) || !(vdd > 0)) throw Error("reset pulses: period and vdd must be positive");
    Vec up_on = crossings(t, upb, vdd / 2, Edge::falling), up_off = crossings(t, upb, vdd / 2, Edge::rising);
    Vec dn_on = crossings(t, dn, vdd / 2, Edge::rising), dn_off = crossings(t, dn, vdd / 2, Edge::falling);
    // first conduction that begins within half a period of e, and its end
    auto pulse = [&](const Vec& on, const Vec& off, double e, const char* side) {
        auto a = std::lower_bound(on.begin(), on.end(), e - period / 2);
        if (a == on.end() || *a >= e + period / 2)
            throw Error(std::string("reset pulses: no ") + side + " pulse at the REF edge at " + std::to_string(e * 1e9) + " ns");
        auto b = std::upper_bound(off.begin(), off.end(), *a);
        if (b == off.end())
            throw Error(std::string("reset pulses: the ") + side + " pulse at " + std::to_string(e * 1e9) + " ns never ends");
        return Window{*a, *b};
    };
    Vec out;
    for (double e : ref) {
        Window u = pulse(up_on, up_off, e, "UP"), d = pulse(dn_on, dn_off, e, "DN");
        out.push_back(std::min(u.stop, d.stop) - std::max(u.start, d.start));
    }
    return out;
}

double least_reset_pulse(const Vec& t, const Vec& upb, const Vec& dn, double vdd, const Vec& ref, const Vec& skew,
                         double zero, double period) {
    if (ref.size() != skew.size()) throw Error("reset pulse: REF edges and skews must be equal arrays");
    Vec at_zero;
    for (std::size_t k = 0; k < ref.size(); ++k)
        if (std::abs(skew[k]) <= zero) at_zero.push_back(ref[k]);
    if (at_zero.empty()) throw Error("reset pulse: no REF edge at zero skew");
    Vec pulses = reset_pulses(t, upb, dn, vdd, at_zero, period);
    return *std::min_element(pulses.begin(), pulses.end());
}

Vec pump_settle_error(const Vec& iup, const Vec& idn, const Vec& dump, const Vec& vctrl, double mismatch,
                      double dump_band) {
    if (iup.size() != idn.size() || iup.size() != dump.size() || iup.size() != vctrl.size() || iup.empty())
        throw Error("settle error: the four signals must be equal, non-empty arrays");
    if (!(mismatch > 0) || !(dump_band > 0)) throw Error("settle error: the bands must be positive");
    Vec e(iup.size());
    for (std::size_t i = 0; i < iup.size(); ++i) {
        if (!std::isfinite(iup[i]) || !std::isfinite(idn[i]) || !std::isfinite(dump[i]) || !std::isfinite(vctrl[i]))
            throw Error("settle error: a value is not finite");
        const double e2 = std::abs(dump[i] - vctrl[i]) / dump_band;
        const double e1 = idn[i] > 0 ? std::abs(iup[i] - idn[i]) / (idn[i] * mismatch)
                                     : std::numeric_limits<double>::infinity();
        e[i] = std::max(e1, e2);
    }
    return e;
}

double settle_time(const Vec& t, const Vec& e, double start, double stop, bool may_stay) {
    if (t.size() != e.size() || t.size() < 2) throw Error("settle time: time and error must be equal arrays");
    if (!(stop > start)) throw Error("settle time: the window must end after it starts");
    // a run from initial conditions writes its first sample a few femtoseconds in
    if (start < t.front() - 1e-12 || stop > t.back()) throw Error("settle time: the window lies outside the run");
    // last sample above 1 inside (start, stop]
    std::size_t last = t.size();
    for (std::size_t i = 0; i < t.size() && t[i] <= stop; ++i)
        if (t[i] > start && e[i] > 1) last = i;
    if (!(interp(stop, t, e) <= 1))
        throw Error("settle time: not settled " + std::to_string((stop - start) * 1e9) + " ns after the step at " +
                    std::to_string(start * 1e9) + " ns");
    if (last == t.size()) {
        if (may_stay) return 0;
        throw Error("settle time: the error never left its band after the step at " + std::to_string(start * 1e9) +
                    " ns");
    }
    const double a = e[last], b = e[last + 1];
    const double crossing = std::isinf(a) ? t[last + 1] : t[last] + (a - 1) / (a - b) * (t[last + 1] - t[last]);
    return crossing - start;
}

PumpSettling pump_settling(const Vec& t, const Vec& e, double window) {
    if (!(window > 0)) throw Error("pump settling: the window must be positive");
    PumpSettling s{};
    s.power_up = settle_time(t, e, 0.0, window);
    s.trim_to = settle_time(t, e, window, 2 * window);
    s.trim_back = settle_time(t, e, 2 * window, 3 * window);
    s.trim = std::max(s.trim_to, s.trim_back);
    return s;
}

}  // namespace measure
