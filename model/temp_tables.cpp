#include "temp_tables.h"

#include "io.hpp"
#include "params.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace pll {

namespace {

const double same_volts = 5e-5;  // as measure::band_table

std::string volts(double v)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.3f V", v);
    return text;
}

// V of the one '# vdd_v V' comment line
double vdd_comment(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw InputError(path + ": cannot open band table");
    double vdd = 0;
    int found = 0;
    std::string line;
    for (int row = 1; std::getline(in, line); ++row) {
        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] != '#')
            continue;
        std::istringstream words(line.substr(first + 1));
        std::string key, value, extra;
        if (!(words >> key) || key != "vdd_v")
            continue;
        char* end = nullptr;
        if (words >> value)
            vdd = std::strtod(value.c_str(), &end);
        if (value.empty() || end != value.c_str() + value.size() || words >> extra || !std::isfinite(vdd) ||
            vdd <= 0)
            throw InputError(path + ":" + std::to_string(row) + ": vdd_v needs one positive number");
        ++found;
    }
    if (found != 1)
        throw InputError(path + ": " + std::to_string(found) + " '# vdd_v' comment lines, not one");
    return vdd;
}

}

double BandMid::at(int band) const
{
    auto row = f.find(band);
    if (row == f.end())
        throw InputError(path + ": band " + std::to_string(band) + " has no row at VMID " + volts(vdd / 2));
    return row->second;
}

BandMid read_band_mid(const std::string& path)
{
    BandMid table{path, vdd_comment(path), {}};
    measure::Table rows;
    try {
        rows = measure::read_table(path, {"band", "vctrl", "f_ghz"});
    } catch (const measure::Error& error) {
        throw InputError(error.what());
    }
    const double mid = table.vdd / 2;
    for (size_t r = 0; r < rows.rows(); ++r) {
        double band = rows["band"][r], f = rows["f_ghz"][r];
        std::string where = path + ": row " + std::to_string(r + 1) + ": ";
        if (band < 0 || band != std::floor(band))
            throw InputError(where + "band is not a whole number");
        if (!(f > 0))
            throw InputError(where + "frequency not positive");
        if (std::abs(rows["vctrl"][r] - mid) >= same_volts)
            continue;
        if (!table.f.emplace(int(band), f).second)
            throw InputError(where + "band " + std::to_string(int(band)) + " twice at VMID");
    }
    if (table.f.empty())
        throw InputError(path + ": no row at VMID " + volts(mid));
    return table;
}

TempTables read_temp_tables(const std::string& dir)
{
    return {read_band_mid(dir + "/tt_-40.csv"), read_band_mid(dir + "/tt_25.csv"), read_band_mid(dir + "/tt_125.csv")};
}

TempScale temp_scale(const TempTables& tables, int band)
{
    double room = tables.room.at(band);
    return {band, tables.cold.at(band) / room, tables.hot.at(band) / room};
}

}
