#pragma once

#include <cmath>
#include <string>

#include "measure.hpp"

inline std::string case_file(const std::string& name) { return std::string(PLL_SOURCE_DIR) + "/tests/cases/" + name; }

inline measure::Vec linspace(double a, double b, std::size_t n) {
    measure::Vec x(n);
    for (std::size_t i = 0; i < n; ++i) x[i] = a + (b - a) * static_cast<double>(i) / static_cast<double>(n - 1);
    return x;
}

// vdd * (sin(2 pi f (t - delay)) > 0)
inline measure::Vec square(const measure::Vec& t, double f, double delay = 0.0, double vdd = 0.7) {
    const double pi = std::acos(-1.0);
    measure::Vec v;
    for (double s : t) v.push_back(std::sin(2 * pi * f * (s - delay)) > 0 ? vdd : 0.0);
    return v;
}

// EXPECT_THROW that also checks the message names what it should
#define EXPECT_ERROR_WITH(statement, text)                                                      \
    do {                                                                                         \
        try {                                                                                    \
            statement;                                                                           \
            ADD_FAILURE() << "no error from " #statement;                                       \
        } catch (const measure::Error& e) {                                                      \
            EXPECT_NE(std::string(e.what()).find(text), std::string::npos) << e.what();          \
        }                                                                                        \
    } while (0)
