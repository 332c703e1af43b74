#include "io.hpp"

#include <cerrno>
#include <cstdio>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace measure {

namespace {

std::string at(const std::string& path, std::size_t line) {
    return path + ":" + std::to_string(line) + ": ";
}

std::vector<std::string> fields(std::string line) {
    if (auto hash = line.find('#'); hash != std::string::npos) line.erase(hash);
    for (char& c : line)
        if (c == ',' || c == '\t' || c == '\r') c = ' ';
    std::istringstream in(line);
    std::vector<std::string> out;
    for (std::string field; in >> field;) out.push_back(field);
    return out;
}

// commas split fields exactly, so an empty field between two commas is an error, not skipped
std::vector<std::string> csv_fields(std::string line) {
    if (auto hash = line.find('#'); hash != std::string::npos) line.erase(hash);
    if (line.find(',') == std::string::npos) return fields(line);
    std::vector<std::string> out;
    std::size_t begin = 0;
    while (true) {
        std::size_t comma = line.find(',', begin);
        std::string field = line.substr(begin, comma == std::string::npos ? std::string::npos : comma - begin);
        auto first = field.find_first_not_of(" \t\r"), last = field.find_last_not_of(" \t\r");
        out.push_back(first == std::string::npos ? "" : field.substr(first, last - first + 1));
        if (comma == std::string::npos) break;
        begin = comma + 1;
    }
    return out;
}

bool parse(const std::string& text, double& value) {
    if (text.empty()) return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size() && errno != ERANGE;
}

double number(const std::string& text, const std::string& where) {
    double value;
    if (text.empty()) throw Error(where + "empty field");
    if (!parse(text, value)) throw Error(where + "not a number: '" + text + "'");
    if (!std::isfinite(value)) throw Error(where + "value is nan or inf: '" + text + "'");
    return value;
}

std::ifstream open(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot open (missing or unreadable file)");
    return in;
}

}  // namespace

const Vec& Wave::operator[](const std::string& name) const {
    if (name == "time") return time;
    for (std::size_t k = 0; k < names.size(); ++k)
        if (names[k] == name) return columns[k];
    throw Error(path + ": no column '" + name + "'");
}

Wave read_wrdata(const std::string& path, const std::vector<std::string>& names) {
    if (names.empty()) throw Error(path + ": no column names given");
    std::ifstream in = open(path);
    Wave wave{path, {}, names, std::vector<Vec>(names.size())};
    const std::size_t width = 2 * names.size();
    std::string line;
    for (std::size_t number_of_line = 1; std::getline(in, line); ++number_of_line) {
        std::vector<std::string> row = fields(line);
        if (row.empty()) continue;
        std::string where = at(path, number_of_line);
        if (row.size() != width)
            throw Error(where + std::to_string(row.size()) + " columns, expected " + std::to_string(width) +
                        " (time/value pairs of " + std::to_string(names.size()) + " signals)");
        Vec values;
        for (const std::string& field : row) values.push_back(number(field, where));
        if (!wave.time.empty() && !(values[0] > wave.time.back()))
            throw Error(where + "time does not increase");
        wave.time.push_back(values[0]);
        for (std::size_t k = 0; k < names.size(); ++k) wave.columns[k].push_back(values[2 * k + 1]);
    }
    if (wave.time.size() < 2)
        throw Error(path + ": " + (wave.time.empty() ? "empty: no data rows" : "only one data row"));
    return wave;
}

bool Table::has(const std::string& name) const {
    for (const std::string& n : names)
        if (n == name) return true;
    return false;
}

const Vec& Table::operator[](const std::string& name) const {
    for (std::size_t k = 0; k < names.size(); ++k)
        if (names[k] == name) return columns[k];
    throw Error(path + ": no column '" + name + "'");
}

Table read_table(const std::string& path, const std::vector<std::string>& required, bool header_optional) {
    std::ifstream in = open(path);
    Table table{path, {}, {}};
    bool have_header = false;
    std::size_t width = 0;
    std::string line;
    for (std::size_t number_of_line = 1; std::getline(in, line); ++number_of_line) {
        std::vector<std::string> row = csv_fields(line);
        if (row.empty() || (row.size() == 1 && row[0].empty())) continue;
        std::string where = at(path, number_of_line);
        if (!have_header && width == 0) {
            double ignored;
            bool numeric = parse(row[0], ignored);
            if (!numeric || !header_optional) {
                if (numeric) throw Error(where + "expected a header line of column names");
                for (const std::string& name : row)
                    if (name.empty()) throw Error(where + "empty column name");
                table.names = row;
                have_header = true;
                width = row.size();
                table.columns.assign(width, {});
                continue;
            }
            width = row.size();
            for (std::size_t k = 0; k < width; ++k) table.names.push_back("c" + std::to_string(k));
            table.columns.assign(width, {});
        }
        if (row.size() != width)
            throw Error(where + std::to_string(row.size()) + " columns, expected " + std::to_string(width));
        for (std::size_t k = 0; k < width; ++k) table.columns[k].push_back(number(row[k], where));
    }
    if (table.rows() == 0) throw Error(path + ": empty: no data rows");
    for (const std::string& name : required)
        if (!table.has(name)) throw Error(path + ": no column '" + name + "'");
    return table;
}

void write_csv(const std::string& path, const std::vector<std::string>& names, const std::vector<Vec>& columns) {
    if (names.size() != columns.size()) throw Error(path + ": names and columns differ in number");
    std::ofstream out(path);
    if (!out) throw Error(path + ": cannot write");
    for (std::size_t k = 0; k < names.size(); ++k) out << (k ? "," : "") << names[k];
    out << "\n";
    std::size_t rows = columns.empty() ? 0 : columns.front().size();
    char buffer[32];
    for (std::size_t r = 0; r < rows; ++r) {
        for (std::size_t k = 0; k < columns.size(); ++k) {
            std::snprintf(buffer, sizeof buffer, "%.17g", columns[k].at(r));
            out << (k ? "," : "") << buffer;
        }
        out << "\n";
    }
    if (!out) throw Error(path + ": write failed");
}

}  // namespace measure
