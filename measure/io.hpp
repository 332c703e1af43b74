#pragma once

#include <string>
#include <vector>

#include "measure.hpp"

namespace measure {

// ngspice wrdata: each row is time, value pairs; time is taken from the first pair
struct Wave {
    std::string path;
    Vec time;
    std::vector<std::string> names;
    std::vector<Vec> columns;
    const Vec& operator[](const std::string& name) const;
};

// fails naming the file and line: missing, empty, wrong column count, nan/inf, time not rising, bad field
Wave read_wrdata(const std::string& path, const std::vector<std::string>& names);

// a table of numbers: one header line of names, then rows; fields split by commas or blanks,
// '#' starts a comment; every row holds every column
struct Table {
    std::string path;
    std::vector<std::string> names;
    std::vector<Vec> columns;
    std::size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
    bool has(const std::string& name) const;
    const Vec& operator[](const std::string& name) const;
};

// header optional only when `header_optional`: then a first line of numbers is data
Table read_table(const std::string& path, const std::vector<std::string>& required = {},
                 bool header_optional = false);

void write_csv(const std::string& path, const std::vector<std::string>& names, const std::vector<Vec>& columns);

}  // namespace measure
