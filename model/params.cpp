#include "params.h"

#include "tuning.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace pll {

[[noreturn]] void fail_record(const std::string& source, int line, const std::string& message)
{
    throw InputError(source + ":" + std::to_string(line) + ": " + message);
}

double record_number(const std::string& field, const std::string& record, const std::string& source, int line)
{
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(field, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != field.size() || !std::isfinite(value))
        fail_record(source, line, "record '" + record + "': '" + field + "' is not a number");
    return value;
}

void want_fields(const std::vector<std::string>& fields, size_t count, const std::string& source, int line)
{
    if (fields.size() != count + 1)
        fail_record(source, line,
                    "record '" + fields[0] + "' needs " + std::to_string(count) + " field(s), has " +
                        std::to_string(fields.size() - 1));
}

namespace {

int code(const std::string& field, const std::string& record, const std::string& source, int line)
{
    double value = record_number(field, record, source, line);
    if (value != std::floor(value) || value < 0 || value > 31)
        fail_record(source, line, "record '" + record + "': '" + field + "' is not a 5-bit code");
    return static_cast<int>(value);
}

}

Params parse_params(const std::string& text, const std::string& source, bool need_pump, bool need_timing)
{
    Params params;
    params.source = source;
    std::map<std::string, double*> scalars = {
        {"temp_c", &params.temp_c},         {"vdd_v", &params.vdd},
        {"rscale", &params.rscale},         {"cscale", &params.cscale},
        {"fref_hz", &params.fref},
        {"pfd_reset_s", &params.pfd_reset}, {"perr_delay_s", &params.perr_delay},
        {"div_delay_s", &params.div_delay},
    };
    std::map<std::string, int> seen;
    std::set<std::pair<int, double>> osc_points;
    std::set<int> pump_trims;

    std::istringstream in(text);
    std::string raw;
    int line = 0;
    while (std::getline(in, raw)) {
        ++line;
        auto hash = raw.find('#');
        if (hash != std::string::npos)
            raw.erase(hash);
        std::istringstream words(raw);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        const std::string& record = fields[0];
        auto want = [&](size_t count) { want_fields(fields, count, source, line); };

        if (record == "corner" || scalars.count(record)) {
            want(1);
            if (seen.count(record))
                fail_record(source, line,
                     "record '" + record + "' repeated (first on line " + std::to_string(seen[record]) + ")");
            seen[record] = line;
            if (record == "corner")
                params.corner = fields[1];
            else
                *scalars[record] = record_number(fields[1], record, source, line);
        } else if (record == "osc") {
            want(3);
            OscRow row{code(fields[1], record, source, line), record_number(fields[2], record, source, line),
                       record_number(fields[3], record, source, line)};
            if (row.freq <= 0)
                fail_record(source, line, "record 'osc': frequency must be positive");
            if (!osc_points.insert({row.band, row.vctrl}).second)
                fail_record(source, line, "record 'osc': band " + fields[1] + " at " + fields[2] + " V repeated");
            params.osc.push_back(row);
        } else if (record == "push") {
            want(4);
            PushRow row{code(fields[1], record, source, line), record_number(fields[2], record, source, line),
                        record_number(fields[3], record, source, line), record_number(fields[4], record, source, line)};
            if (row.freq <= 0 || row.vdd <= 0)
                fail_record(source, line, "record 'push': supply and frequency must be positive");
            params.push.push_back(row);
        } else if (record == "kvdd_hz_per_v") {
            fail_record(source, line, "record 'kvdd_hz_per_v': one pushing for every band is not read; give each band "
                               "its 'push' rows (band vctrl vdd freq)");
        } else if (record == "pump") {
            want(4);
            PumpRow row{code(fields[1], record, source, line), record_number(fields[2], record, source, line),
                        record_number(fields[3], record, source, line), record_number(fields[4], record, source, line)};
            if (row.up_slope <= 0 || row.dn_slope <= 0)
                fail_record(source, line, "record 'pump': slopes must be positive (amperes for each sign)");
            if (!pump_trims.insert(row.trim).second)
                fail_record(source, line, "record 'pump': trim " + fields[1] + " repeated");
            params.pump.push_back(row);
        } else if (record == "pump_seed") {
            want(5);
            double seed = record_number(fields[1], record, source, line);
            if (seed != std::floor(seed) || seed < 0 || seed > 1e9)
                fail_record(source, line, "record 'pump_seed': seed '" + fields[1] + "' is not a whole number");
            PumpSeedRow row{static_cast<int>(seed),
                            {code(fields[2], record, source, line), record_number(fields[3], record, source, line),
                             record_number(fields[4], record, source, line), record_number(fields[5], record, source, line)}};
            if (row.pump.up_slope <= 0 || row.pump.dn_slope <= 0)
                fail_record(source, line, "record 'pump_seed': slopes must be positive (amperes for each sign)");
            for (const auto& other : params.pump_seed)
                if (other.seed == row.seed)
                    fail_record(source, line, "record 'pump_seed': seed " + fields[1] + " repeated");
            params.pump_seed.push_back(row);
        } else if (record == "pump_dc") {
            want(2);
            int trim = code(fields[1], record, source, line);
            if (params.pump_dc.count(trim))
                fail_record(source, line, "record 'pump_dc': trim " + fields[1] + " repeated");
            params.pump_dc[trim] = record_number(fields[2], record, source, line);
        } else if (record == "supply_ring" || record == "supply_div" || record == "supply_out") {
            want(3);
            int band = code(fields[1], record, source, line);
            auto& rows = record == "supply_ring" ? params.supply_ring
                         : record == "supply_div" ? params.supply_div : params.supply_out;
            if (rows.count(band))
                fail_record(source, line, "record '" + record + "': band " + fields[1] + " repeated");
            rows[band] = {record_number(fields[2], record, source, line), record_number(fields[3], record, source, line)};
        } else if (record == "supply_hz") {
            want(1);
            if (seen.count(record))
                fail_record(source, line, "record 'supply_hz' repeated (first on line " + std::to_string(seen[record]) + ")");
            seen[record] = line;
            params.supply_hz = record_number(fields[1], record, source, line);
            if (!(params.supply_hz > 0))
                fail_record(source, line, "record 'supply_hz' must be positive");
        } else if (record == "vctrl_cap") {
            want(2);
            CapRow row{record_number(fields[1], record, source, line), record_number(fields[2], record, source, line)};
            if (!(row.cap > 0) || row.cap > 10e-12)
                fail_record(source, line, "record 'vctrl_cap': capacitance must lie between 0 and 10 pF (farads)");
            for (const auto& other : params.vctrl_cap)
                if (other.vctrl == row.vctrl)
                    fail_record(source, line, "record 'vctrl_cap': " + fields[1] + " V repeated");
            params.vctrl_cap.push_back(row);
        } else if (is_noise_record(record)) {
            read_noise_record(params.noise, fields, source, line);
        } else {
            fail_record(source, line, "unknown record '" + record + "'");
        }
    }

    const std::set<std::string> timing = {"pfd_reset_s", "perr_delay_s", "div_delay_s"};
    for (const auto& [name, value] : scalars)
        if (!seen.count(name) && (need_timing || !timing.count(name)))
            fail_record(source, line, "record '" + name + "' missing");
    if (!seen.count("corner"))
        fail_record(source, line, "record 'corner' missing");
    if (params.osc.empty())
        fail_record(source, line, "no 'osc' rows");
    if (need_pump && params.pump.empty())
        fail_record(source, line, "no 'pump' rows");
    if (params.vctrl_cap.empty())
        fail_record(source, line, "no 'vctrl_cap' rows (VCTRL's device capacitance)");
    check_noise_records(params.noise, source, line);
    // a band's supply answer comes whole: the ring, the dividers and the converter from one run, at a stated rate
    std::set<int> supplied;
    for (const auto* rows : {&params.supply_ring, &params.supply_div, &params.supply_out})
        for (const auto& row : *rows)
            supplied.insert(row.first);
    for (int band : supplied)
        for (const auto& [name, rows] : {std::pair<const char*, const std::map<int, SupplyAnswer>*>{"supply_ring",
                                                                                               &params.supply_ring},
                                         {"supply_div", &params.supply_div}, {"supply_out", &params.supply_out}})
            if (!rows->count(band))
                fail_record(source, line, "band " + std::to_string(band) + " has supply records but no '" + name + "'");
    if (!supplied.empty() && !seen.count("supply_hz"))
        fail_record(source, line, "'supply_*' records without 'supply_hz' (the ripple's rate they were taken at)");
    std::sort(params.vctrl_cap.begin(), params.vctrl_cap.end(),
              [](const CapRow& a, const CapRow& b) { return a.vctrl < b.vctrl; });

    for (const auto& [name, value] : scalars)
        if (name != "temp_c" && seen.count(name) && !(*value > 0))
            fail_record(source, seen[name], "record '" + name + "' must be positive");

    if (!params.push.empty()) {
        std::vector<measure::Measured> points;
        for (const PushRow& row : params.push)
            points.push_back({row.band, row.vctrl, row.vdd, row.freq});
        try {
            for (const auto& [band, fit] : measure::pushing_by_band(points, params.vdd))
                params.kvdd[band] = fit.slope;
        } catch (const measure::Error& error) {
            throw InputError(source + ": push rows: " + error.what());
        }
    }
    return params;
}

double kvdd_of(const Params& params, int band)
{
    auto found = params.kvdd.find(band);
    if (found == params.kvdd.end())
        throw InputError(params.source + ": no 'push' rows for band " + std::to_string(band) +
                         ": its pushing is not known");
    return found->second;
}

const SupplyAnswer& supply_answer(const Params& params, SupplyPath path, int band)
{
    const auto& rows = path == SupplyPath::ring ? params.supply_ring
                       : path == SupplyPath::div ? params.supply_div : params.supply_out;
    auto found = rows.find(band);
    if (found == rows.end())
        throw InputError(params.source + ": no 'supply_" +
                         (path == SupplyPath::ring ? "ring" : path == SupplyPath::div ? "div" : "out") +
                         "' record for band " + std::to_string(band) + ": its answer to the supply ripple is not known");
    return found->second;
}

double device_cap(const Params& params, double vctrl)
{
    const auto& rows = params.vctrl_cap;
    if (rows.empty())
        throw InputError(params.source + ": no 'vctrl_cap' rows (VCTRL's device capacitance)");
    if (vctrl <= rows.front().vctrl)
        return rows.front().cap;
    for (size_t k = 1; k < rows.size(); ++k)
        if (vctrl <= rows[k].vctrl) {
            double share = (vctrl - rows[k - 1].vctrl) / (rows[k].vctrl - rows[k - 1].vctrl);
            return rows[k - 1].cap + share * (rows[k].cap - rows[k - 1].cap);
        }
    return rows.back().cap;
}

double device_charge(const Params& params, double vctrl)
{
    const auto& rows = params.vctrl_cap;
    if (rows.empty())
        throw InputError(params.source + ": no 'vctrl_cap' rows (VCTRL's device capacitance)");
    if (vctrl <= rows.front().vctrl)
        return rows.front().cap * (vctrl - rows.front().vctrl);
    double charge = 0;
    for (size_t k = 1; k < rows.size(); ++k) {
        double top = std::min(vctrl, rows[k].vctrl), width = top - rows[k - 1].vctrl;
        charge += width * (rows[k - 1].cap + 0.5 * width * (rows[k].cap - rows[k - 1].cap) /
                                                 (rows[k].vctrl - rows[k - 1].vctrl));
        if (vctrl <= rows[k].vctrl)
            return charge;
    }
    return charge + rows.back().cap * (vctrl - rows.back().vctrl);
}

Params read_params(const std::string& path, bool need_pump, bool need_timing)
{
    std::ifstream file(path);
    if (!file)
        throw InputError(path + ": cannot open parameter file");
    std::stringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path, need_pump, need_timing);
}

}
