#include "bias.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

namespace measure {

namespace {

std::string text_of(double v) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", v);
    return buffer;
}

// the last time after `from` at which |x - s| falls through band |s|; `from` when it is never out after it
double last_out(const Vec& t, const Vec& x, double s, double band, double from, const std::string& name) {
    const double limit = band * std::abs(s);
    std::size_t last = t.size();
    for (std::size_t i = 0; i < t.size(); ++i)
        if (t[i] >= from && std::abs(x[i] - s) > limit) last = i;
    if (last == t.size()) return from;
    if (last + 1 == t.size())
        throw Error(name + ": still outside " + text_of(100 * band) + "% of its solved value " + text_of(s) +
                    " at the run's end, " + text_of(t.back() * 1e9) + " ns");
    const double e0 = std::abs(x[last] - s) - limit, e1 = std::abs(x[last + 1] - s) - limit;
    return t[last] + e0 / (e0 - e1) * (t[last + 1] - t[last]);
}

bool number_of(const std::string& s, double& v) {
    if (s.empty()) return false;
    errno = 0;
    char* end = nullptr;
    v = std::strtod(s.c_str(), &end);
    return end == s.c_str() + s.size() && errno != ERANGE && std::isfinite(v);
}

std::vector<std::string> words(const std::string& line) {
    std::vector<std::string> out;
    std::istringstream in(line);
    for (std::string w; in >> w;) out.push_back(w);
    return out;
}

std::size_t row_at(const Vec& frequency, double f, const std::string& path) {
    for (std::size_t r = 0; r < frequency.size(); ++r)
        if (std::abs(frequency[r] - f) <= 1e-6 * std::abs(f)) return r;
    throw Error(path + ": no row at " + text_of(f) + " Hz");
}

}  // namespace

BiasStart bias_start(const Wave& w, const std::vector<std::string>& outputs, const Vec& solved,
                     const std::string& tail, double en, double fast_off, double band, double delay, double window) {
    if (outputs.empty() || outputs.size() != solved.size())
        throw Error("bias start: one solved value for each output");
    if (!(band > 0 && band < 1)) throw Error("bias start: the band is a share between 0 and 1");
    if (!(window > 0) || !(delay >= 0)) throw Error("bias start: the window must be positive, the delay not negative");
    if (!(en < fast_off)) throw Error("bias start: EN must rise before FAST falls");
    if (en < w.time.front() || fast_off - window < w.time.front() || fast_off + delay + window > w.time.back())
        throw Error(w.path + ": the run " + text_of(w.time.front() * 1e9) + " to " + text_of(w.time.back() * 1e9) +
                    " ns does not hold EN's edge and FAST's windows");
    BiasStart r{0, "", 0, 0, 0};
    double worst = -INFINITY;
    std::size_t k_tail = outputs.size();
    for (std::size_t k = 0; k < outputs.size(); ++k) {
        if (solved[k] == 0) throw Error("bias start: " + outputs[k] + ": its solved value is 0");
        double t = last_out(w.time, w[outputs[k]], solved[k], band, en, outputs[k]);
        if (t > worst) worst = t, r.last = outputs[k];
        if (outputs[k] == tail) k_tail = k;
    }
    if (k_tail == outputs.size()) throw Error("bias start: the tail " + tail + " is not among the outputs");
    r.up = worst - en;
    const Vec& x = w[tail];
    const double s = solved[k_tail];
    r.settled_pct = 100 * (mean_value(w.time, x, fast_off - window, fast_off) / s - 1);
    r.after_pct = 100 * (mean_value(w.time, x, fast_off + delay, fast_off + delay + window) / s - 1);
    r.step_pct = r.after_pct - r.settled_pct;
    return r;
}

std::vector<double> solved_values(const Table& op, const std::vector<std::string>& names) {
    if (op.rows() != 1)
        throw Error(op.path + ": " + std::to_string(op.rows()) + " rows, the operating point has one");
    std::vector<double> out;
    for (const std::string& name : names) out.push_back(op[name].front());
    return out;
}

double sweep_answer_pct(const Vec& vdd, const Vec& current, double vdd_nominal) {
    if (vdd.size() != current.size() || vdd.size() < 3) throw Error("supply sweep: three or more points needed");
    for (std::size_t k = 1; k < vdd.size(); ++k)
        if (!(vdd[k] > vdd[k - 1])) throw Error("supply sweep: VDD does not rise from row to row");
    double i0 = NAN;
    for (std::size_t k = 0; k < vdd.size(); ++k)
        if (std::abs(vdd[k] - vdd_nominal) <= 1e-6) i0 = current[k];
    if (std::isnan(i0)) throw Error("supply sweep: no row at the nominal VDD " + text_of(vdd_nominal) + " V");
    if (i0 == 0) throw Error("supply sweep: the current at the nominal VDD is 0");
    double mv = 0, mi = 0;
    for (std::size_t k = 0; k < vdd.size(); ++k) mv += vdd[k], mi += current[k];
    mv /= vdd.size(), mi /= vdd.size();
    double sxy = 0, sxx = 0;
    for (std::size_t k = 0; k < vdd.size(); ++k)
        sxy += (vdd[k] - mv) * (current[k] - mi), sxx += (vdd[k] - mv) * (vdd[k] - mv);
    return 100 * 0.01 * (sxy / sxx) / i0;
}

const std::vector<std::complex<double>>& AcTable::operator[](const std::string& name) const {
    for (std::size_t k = 0; k < names.size(); ++k)
        if (names[k] == name) return columns[k];
    throw Error(path + ": no vector '" + name + "'");
}

AcTable read_ac(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot open (missing or unreadable file)");
    AcTable t{path, {}, {}, {}};
    std::vector<std::string> header;
    std::string line;
    for (std::size_t n = 1; std::getline(in, line); ++n) {
        std::vector<std::string> row = words(line);
        if (row.empty()) continue;
        const std::string where = path + ":" + std::to_string(n) + ": ";
        double first;
        if (!number_of(row[0], first)) {
            if (header.empty()) {
                if (row[0] != "frequency" || row.size() < 3 || row.size() % 2 == 0)
                    throw Error(where + "expected a header: frequency, then two columns for each vector");
                for (std::size_t k = 1; k < row.size(); k += 2) {
                    if (row[k] != row[k + 1]) throw Error(where + "vector " + row[k] + " lacks its second column");
                    t.names.push_back(row[k]);
                }
                header = row;
                t.columns.assign(t.names.size(), {});
            } else if (row != header) {
                throw Error(where + "a header that differs from the first");
            }
            continue;
        }
        if (header.empty()) throw Error(where + "data before the header");
        if (row.size() != header.size())
            throw Error(where + std::to_string(row.size()) + " columns, expected " + std::to_string(header.size()));
        Vec v(row.size());
        for (std::size_t k = 0; k < row.size(); ++k)
            if (!number_of(row[k], v[k])) throw Error(where + "not a number: '" + row[k] + "'");
        t.frequency.push_back(v[0]);
        for (std::size_t k = 0; k < t.names.size(); ++k) t.columns[k].emplace_back(v[1 + 2 * k], v[2 + 2 * k]);
    }
    if (t.frequency.empty()) throw Error(path + ": empty: no data rows");
    return t;
}

std::complex<double> ac_answer_pct(const AcTable& t, const std::string& name, double f, double idc) {
    if (idc == 0) throw Error("ac answer: the DC current is 0");
    return 100 * 0.01 * t[name][row_at(t.frequency, f, t.path)] / idc;
}

double worse_magnitude(double a, double b) { return std::max(std::abs(a), std::abs(b)); }

NoiseAt noise_at(const Table& t, double f) {
    const Vec& total = t["onoise_spectrum"];
    const std::size_t r = row_at(t["frequency"], f, t.path);
    std::vector<std::string> devices;
    for (const std::string& name : t.names)
        if (name.rfind("onoise_", 0) == 0 && name != "onoise_spectrum") devices.push_back(name);
    NoiseAt out{total[r], {}};
    double power = 0;
    for (const std::string& name : devices) {
        bool part = false;
        for (const std::string& other : devices)
            if (other != name && name.size() > other.size() + 1 && name.compare(0, other.size(), other) == 0 &&
                name[other.size()] == '_')
                part = true;
        if (part) continue;
        const double d = t[name][r];
        if (!(d >= 0)) throw Error(t.path + ": " + name + " is not a density (negative or not a number)");
        out.shares.push_back({name.substr(std::string("onoise_").size()), d});
        power += d * d;
    }
    if (out.shares.empty()) throw Error(t.path + ": no device columns (onoise_...)");
    if (!(out.total > 0)) throw Error(t.path + ": onoise_spectrum is not positive");
    if (std::abs(power / (out.total * out.total) - 1) > 0.01)
        throw Error(t.path + ": the devices' noise powers add up to " + text_of(std::sqrt(power)) + " V/sqrt(Hz), the total is " +
                    text_of(out.total));
    std::stable_sort(out.shares.begin(), out.shares.end(),
                     [](const NoiseShare& a, const NoiseShare& b) { return a.density > b.density; });
    return out;
}

const char* bias_usage = R"(
measure bias-start WAVE --columns A,B,... --solved OP --tail NAME --en T --fast-off T [--band 0.01]
                   [--delay 20e-9] [--window 50e-9] [--vdd V --supply NAME] [--vmid NAME]
    the bias block's start from EN with FAST high: WAVE, wrdata time/value pairs of the outputs; OP, the operating
    point with EN high and FAST low (wr_vecnames, wr_singlescale: one row, the same names). Each output is out while
    it lies more than --band (a share) of its solved value from it. prints up_ns (from --en to the last time any
    output is out), up_last (the index of that output in --columns), and of the tail's column settled_pct (mean
    over the --window before --fast-off against its solved value), after_pct (over the window from --delay after
    it) and step_pct (after - settled); itail_ua (its solved value, which must be positive); with --supply
    power_uw (-I VDD at the operating point); with --vmid vmid_err_mv (its solved value less VDD/2). Fails when an
    output is still out at the run's end.

measure bias-supply DC AC --vdd V --current NAME [--record NAME] [--settled-at 1e3] [--ripple-at 20e6]
    the tails' answer to VDD: DC, a sweep (wr_vecnames, wr_singlescale: v-sweep and the probe's current, the nominal
    VDD among its rows); AC, the same probe's current for a 1 V ac source on VDD (frequency, then each vector's
    real and imaginary columns; headers may repeat). prints sweep_pct (the sweep's least-squares slope, % for
    10 mV of the current at the nominal VDD), ac_settled_pct (the real part at --settled-at, % for 10 mV),
    settled_pct (the worse magnitude of the two), ripple_pct and ripple_deg (magnitude and phase at --ripple-at);
    with --record the sweep of a second probe, record_sweep_pct.

measure bias-noise NOISE --at F [--also F1,F2,...] [--shares-out FILE]
    a .noise table (wr_vecnames, wr_singlescale: frequency, onoise_spectrum and each device's onoise_ columns) at
    rows F, F1, ...: prints vbn_noise_nv (the total at F in nV/sqrt(Hz)) and vbn_noise_nv_fN at each --also
    frequency N (Hz); --shares-out writes device,nv,share_pct at F, largest first. Fails when the devices' powers
    do not add up to the total within 1%.
)";

namespace {

struct Args {
    std::vector<std::string> positional;
    std::map<std::string, std::string> values;
    Args(int argc, char** argv, const std::set<std::string>& known) {
        for (int i = 2; i < argc; ++i) {
            std::string a = argv[i];
            if (a.rfind("--", 0) != 0) {
                positional.push_back(a);
                continue;
            }
            if (!known.count(a)) throw Error("unknown option " + a + " (see measure --help)");
            if (i + 1 >= argc) throw Error(a + ": needs a value");
            if (values.count(a)) throw Error(a + ": given twice");
            values[a] = argv[++i];
        }
    }
    void files(std::size_t n) const {
        if (positional.size() < n) throw Error("missing input file (see measure --help)");
        if (positional.size() > n) throw Error("unexpected argument " + positional[n]);
    }
    bool has(const std::string& k) const { return values.count(k) > 0; }
    std::string text(const std::string& k) const {
        auto it = values.find(k);
        if (it == values.end()) throw Error(k + ": required");
        return it->second;
    }
    double number(const std::string& k) const {
        double v;
        if (!number_of(text(k), v)) throw Error(k + ": not a number: '" + text(k) + "'");
        return v;
    }
    double number(const std::string& k, double fallback) const { return has(k) ? number(k) : fallback; }
    std::vector<std::string> list(const std::string& k) const {
        std::vector<std::string> out;
        std::stringstream in(text(k));
        for (std::string item; std::getline(in, item, ',');) {
            if (item.empty()) throw Error(k + ": empty item in '" + text(k) + "'");
            out.push_back(item);
        }
        return out;
    }
};

void figure(const char* name, double v) { std::printf("%s = %.6g\n", name, v); }

}  // namespace

int bias_start_command(int argc, char** argv) {
    Args a(argc, argv, {"--columns", "--solved", "--tail", "--en", "--fast-off", "--band", "--delay", "--window",
                        "--vdd", "--supply", "--vmid"});
    a.files(1);
    const std::vector<std::string> columns = a.list("--columns");
    const std::string tail = a.text("--tail");
    Wave w = read_wrdata(a.positional[0], columns);
    Table op = read_table(a.text("--solved"));
    const Vec solved = solved_values(op, columns);
    BiasStart r = bias_start(w, columns, solved, tail, a.number("--en"), a.number("--fast-off"),
                             a.number("--band", 0.01), a.number("--delay", 20e-9), a.number("--window", 50e-9));
    const double itail = solved_values(op, {tail}).front();
    if (!(itail > 0)) throw Error(tail + ": the tail's solved current is not positive as the probe reads it");
    figure("up_ns", r.up * 1e9);
    figure("up_last", static_cast<double>(std::find(columns.begin(), columns.end(), r.last) - columns.begin()));
    figure("settled_pct", r.settled_pct);
    figure("after_pct", r.after_pct);
    figure("step_pct", r.step_pct);
    figure("itail_ua", itail * 1e6);
    if (a.has("--supply")) {
        const double p = -a.number("--vdd") * solved_values(op, {a.text("--supply")}).front();
        if (!(p > 0)) throw Error("power: not positive (the supply's branch current is negative while it delivers)");
        figure("power_uw", p * 1e6);
    }
    if (a.has("--vmid")) figure("vmid_err_mv", (solved_values(op, {a.text("--vmid")}).front() - a.number("--vdd") / 2) * 1e3);
    return 0;
}

int bias_supply_command(int argc, char** argv) {
    Args a(argc, argv, {"--vdd", "--current", "--record", "--settled-at", "--ripple-at"});
    a.files(2);
    const std::string name = a.text("--current");
    const double vdd = a.number("--vdd");
    Table dc = read_table(a.positional[0], {"v-sweep", name});
    AcTable ac = read_ac(a.positional[1]);
    const double sweep = sweep_answer_pct(dc["v-sweep"], dc[name], vdd);
    double idc = NAN;
    for (std::size_t k = 0; k < dc.rows(); ++k)
        if (std::abs(dc["v-sweep"][k] - vdd) <= 1e-6) idc = dc[name][k];
    const double settled = ac_answer_pct(ac, name, a.number("--settled-at", 1e3), idc).real();
    const std::complex<double> ripple = ac_answer_pct(ac, name, a.number("--ripple-at", 20e6), idc);
    figure("sweep_pct", sweep);
    figure("ac_settled_pct", settled);
    figure("settled_pct", worse_magnitude(sweep, settled));
    figure("ripple_pct", std::abs(ripple));
    figure("ripple_deg", std::arg(ripple) * 180 / std::acos(-1.0));
    if (a.has("--record")) {
        Table rec = read_table(a.positional[0], {"v-sweep", a.text("--record")});
        figure("record_sweep_pct", sweep_answer_pct(rec["v-sweep"], rec[a.text("--record")], vdd));
    }
    return 0;
}

int bias_noise_command(int argc, char** argv) {
    Args a(argc, argv, {"--at", "--also", "--shares-out"});
    a.files(1);
    Table t = read_table(a.positional[0], {"frequency", "onoise_spectrum"});
    NoiseAt n = noise_at(t, a.number("--at"));
    figure("vbn_noise_nv", n.total * 1e9);
    if (a.has("--also"))
        for (const std::string& item : a.list("--also")) {
            double f;
            if (!number_of(item, f) || !(f > 0) || f != std::floor(f))
                throw Error("--also: not a whole frequency in Hz: '" + item + "'");
            std::printf("vbn_noise_nv_f%.0f = %.6g\n", f, noise_at(t, f).total * 1e9);
        }
    if (a.has("--shares-out")) {
        std::ofstream out(a.text("--shares-out"));
        if (!out) throw Error(a.text("--shares-out") + ": cannot write");
        out << "device,nv,share_pct\n";
        for (const NoiseShare& s : n.shares)
            out << s.device << "," << s.density * 1e9 << "," << 100 * s.density * s.density / (n.total * n.total) << "\n";
        if (!out) throw Error(a.text("--shares-out") + ": write failed");
    }
    return 0;
}

}  // namespace measure
