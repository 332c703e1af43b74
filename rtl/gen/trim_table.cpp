#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr double kRefGhz = 0.25;
constexpr double kWindowEdge = 0.20;
// the second design review's trimmed loop: 20 uA at 2.45 GHz/V, N 14 (crossover 5.3 MHz, bandwidth 8.5 MHz), with
// the filter's impedance at 1/1.7 (spice/lpf.sp) and Icp 1.7 times higher for the same loop: 34 uA
constexpr double kIcpKvco = 34e-6 * 2.45;
constexpr double kIcpLsb = 2.5e-6;
constexpr int kTypicalRatio = 14;
constexpr int kBands = 32;
constexpr int kRatios[] = {12, 14, 16};
// the search takes a band whose frequency at VMID is at least this share of the target; the share depends on the
// ring's phase at the divider's release (window of 32.5 REF periods, the divider's first rise on its M-th CK edge)
constexpr double kSearchLow = 0.980;
constexpr double kSearchHigh = 0.986;

struct Point {
  double vctrl;
  double f_ghz;
};

struct Table {
  std::string path;
  std::string name;
  double vdd = 0;
  std::map<int, std::vector<Point>> bands;
};

struct Lock {
  double vctrl;
  double kvco;
};

[[noreturn]] void fail(const std::string& where, const std::string& what) {
  throw std::runtime_error(where + ": " + what);
}

double number(const std::string& text, const std::string& where) {
  size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    fail(where, "not a number: '" + text + "'");
  }
  if (used != text.size() || !std::isfinite(value)) fail(where, "not a number: '" + text + "'");
  return value;
}

std::string stem(const std::string& path) {
  auto slash = path.find_last_of('/');
  auto name = slash == std::string::npos ? path : path.substr(slash + 1);
  auto dot = name.rfind('.');
  return dot == std::string::npos ? name : name.substr(0, dot);
}

Table read_table(const std::string& path) {
  std::ifstream in(path);
  if (!in) fail(path, "cannot open");
  Table table{path, stem(path)};
  std::string line;
  bool header = false;
  for (int row = 1; std::getline(in, line); ++row) {
    const std::string where = path + ":" + std::to_string(row);
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty()) continue;
    if (line[0] == '#') {
      std::istringstream words(line.substr(1));
      std::string key, value;
      if (words >> key && key == "vdd_v") {
        if (!(words >> value)) fail(where, "vdd_v without a value");
        table.vdd = number(value, where);
      }
      continue;
    }
    if (!header) {
      if (line != "band,vctrl,f_ghz") fail(where, "expected the header 'band,vctrl,f_ghz'");
      header = true;
      continue;
    }
    std::vector<std::string> fields;
    std::istringstream cells(line);
    for (std::string cell; std::getline(cells, cell, ',');) fields.push_back(cell);
    if (fields.size() != 3) fail(where, "expected three fields");
    const double band = number(fields[0], where);
    const Point point{number(fields[1], where), number(fields[2], where)};
    if (band != std::floor(band) || band < 0 || band >= kBands) fail(where, "band out of 0..31");
    if (point.f_ghz <= 0) fail(where, "frequency not positive");
    table.bands[static_cast<int>(band)].push_back(point);
  }
  if (!header) fail(path, "no header line");
  if (!(table.vdd > 0.5 && table.vdd < 1.0)) fail(path, "no '# vdd_v' comment with the run's supply");
  if (static_cast<int>(table.bands.size()) != kBands) fail(path, "not every band 0..31 has rows");
  for (auto& [band, points] : table.bands) {
    std::sort(points.begin(), points.end(), [](const Point& a, const Point& b) { return a.vctrl < b.vctrl; });
    for (size_t i = 1; i < points.size(); ++i)
      if (points[i].vctrl - points[i - 1].vctrl < 1e-6)
        fail(path, "band " + std::to_string(band) + " repeats a control voltage");
    if (points.size() < 3 || points.front().vctrl > kWindowEdge + 1e-4 ||
        points.back().vctrl < table.vdd - kWindowEdge - 1e-4)
      fail(path, "band " + std::to_string(band) + " does not span the pump's window");
  }
  return table;
}

double frequency_at(const std::vector<Point>& points, double vctrl) {
  for (size_t i = 1; i < points.size(); ++i)
    if (vctrl <= points[i].vctrl + 1e-9) {
      const auto& a = points[i - 1];
      const auto& b = points[i];
      return a.f_ghz + (vctrl - a.vctrl) * (b.f_ghz - a.f_ghz) / (b.vctrl - a.vctrl);
    }
  fail("frequency_at", "control voltage beyond the table");
}

double slope_at_mid(const Table& table, int band) {
  const auto& points = table.bands.at(band);
  const double mid = table.vdd / 2;
  for (size_t i = 1; i + 1 < points.size(); ++i)
    if (std::abs(points[i].vctrl - mid) < 1e-4)
      return (points[i + 1].f_ghz - points[i - 1].f_ghz) / (points[i + 1].vctrl - points[i - 1].vctrl);
  fail(table.path, "band " + std::to_string(band) + " has no row at VMID with a neighbour on each side");
}

// the point inside the pump's window where the band runs at the target, with the slope of that segment
std::optional<Lock> lock_point(const Table& table, int band, double target) {
  const auto& points = table.bands.at(band);
  const double low = kWindowEdge, high = table.vdd - kWindowEdge;
  for (size_t i = 1; i < points.size(); ++i) {
    const auto& a = points[i - 1];
    const auto& b = points[i];
    if (b.vctrl < low - 1e-4 || a.vctrl > high + 1e-4) continue;
    if ((target - a.f_ghz) * (target - b.f_ghz) > 0) continue;
    const double slope = (b.f_ghz - a.f_ghz) / (b.vctrl - a.vctrl);
    if (slope <= 0) fail(table.path, "band " + std::to_string(band) + " does not rise with VCTRL");
    const double vctrl = a.vctrl + (target - a.f_ghz) / slope;
    if (vctrl < low - 1e-4 || vctrl > high + 1e-4) continue;
    return Lock{vctrl, slope};
  }
  return std::nullopt;
}

// the band that the search ends on at a threshold: the slowest (highest code) band at or above it at VMID
int picked_band(const Table& table, double threshold) {
  for (int band = kBands - 1; band >= 0; --band)
    if (frequency_at(table.bands.at(band), table.vdd / 2) >= threshold) return band;
  return 0;
}

bool picks(const Table& table, double target, int band) {
  return picked_band(table, kSearchLow * target) == band || picked_band(table, kSearchHigh * target) == band;
}

struct Entry {
  int trim;
  double kvco;
  std::string source;
};

int trim_code(double icp) {
  const long code = std::lround(icp / kIcpLsb) - 1;
  return static_cast<int>(std::clamp(code, 0L, 31L));
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 3) {
    std::cerr << "usage: trim_table OUT TYPICAL.csv [CORNER.csv ...]\n";
    return 2;
  }
  try {
    std::vector<Table> tables;
    for (int i = 2; i < argc; ++i) tables.push_back(read_table(argv[i]));
    const Table& typical = tables.front();

    const double typical_target = kTypicalRatio * kRefGhz;
    const int typical_band = picked_band(typical, 0.5 * (kSearchLow + kSearchHigh) * typical_target);
    const auto reference = lock_point(typical, typical_band, typical_target);
    if (!reference)
      fail(typical.path, "band " + std::to_string(typical_band) + " does not hold " +
                             std::to_string(typical_target) + " GHz inside the window");
    const double gain = kIcpKvco / kTypicalRatio;

    // a band's trim serves wherever it holds the target: centre it between the least and greatest lock slope
    std::map<std::pair<int, int>, Entry> entries;
    for (int ratio : kRatios) {
      const double target = ratio * kRefGhz;
      for (int band = 0; band < kBands; ++band) {
        double least = 0, greatest = 0;
        std::string source;
        for (const auto& table : tables)
          if (auto lock = lock_point(table, band, target)) {
            least = least == 0 ? lock->kvco : std::min(least, lock->kvco);
            greatest = std::max(greatest, lock->kvco);
            source += (source.empty() ? "" : " ") + table.name + (picks(table, target, band) ? "*" : "");
          }
        double kvco = std::sqrt(least * greatest);
        if (source.empty()) {
          const double f_mid = frequency_at(typical.bands.at(band), typical.vdd / 2);
          kvco = slope_at_mid(typical, band) * std::pow(target / f_mid, 2);
          source = typical.name + " scaled";
        }
        if (!(kvco > 0)) fail("band " + std::to_string(band), "Kvco not positive");
        entries[{ratio, band}] = Entry{trim_code(gain * ratio / kvco), kvco, source};
      }
    }

    std::ofstream out(argv[1]);
    if (!out) fail(argv[1], "cannot write");
    out << "// generated by rtl/gen/trim_table.cpp (make trim-table) from";
    for (const auto& table : tables) out << " " << table.path;
    out << "; do not edit\n";
    char line[160];
    std::snprintf(line, sizeof line,
                  "// Icp * Kvco / N held at 34 uA * 2.45 GHz/V / 14; Kvco the geometric centre of a band's lock slopes"
                  " over the tables (* where the search picks it)\n");
    out << line;
    out << "function automatic logic [4:0] trim_lookup(input logic [1:0] ratio_code, input logic [4:0] band_code);\n";
    out << "  case ({ratio_code, band_code})\n";
    for (const auto& [key, entry] : entries) {
      const int code = key.first == 12 ? 0 : key.first == 14 ? 1 : 2;
      std::snprintf(line, sizeof line, "    {2'd%d, 5'd%d}: trim_lookup = 5'd%d;  // n%d, kvco %.2f, %s\n", code,
                    key.second, entry.trim, key.first, entry.kvco, entry.source.c_str());
      out << line;
    }
    out << "    default: trim_lookup = 5'd7;\n";
    out << "  endcase\n";
    out << "endfunction\n";
    if (!out) fail(argv[1], "write failed");
    std::cout << "typical_band_n14 = " << typical_band << "\n";
    std::cout << "kvco_ref_ghz_v = " << reference->kvco << "\n";
    std::cout << "entries = " << entries.size() << "\n";
  } catch (const std::exception& error) {
    std::cerr << "trim_table: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
