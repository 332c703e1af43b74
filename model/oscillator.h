#pragma once

#include "params.h"

#include <map>
#include <optional>
#include <vector>

namespace pll {

// settled frequency against VCTRL for each band at the corner's own supply
class OscTable {
public:
    explicit OscTable(const std::vector<OscRow>& rows);

    bool has(int band) const { return curves_.count(band) > 0; }
    // linear between rows, flat beyond the measured ends
    double frequency(int band, double vctrl) const;
    // df/dVCTRL from a local least-squares fit (measure::local_slope), not from a difference of rows
    double slope(int band, double vctrl) const;
    // lowest VCTRL inside [low, high] where the band gives freq, if any
    std::optional<double> lock_voltage(int band, double freq, double low, double high) const;
    std::vector<int> bands() const;

private:
    struct Point {
        double vctrl, freq;
    };
    const std::vector<Point>& curve(int band) const;
    std::map<int, std::vector<Point>> curves_;
};

}
