#pragma once

#include <complex>

namespace pll {

struct LinearLoop {
    double icp;   // A
    double kvco;  // Hz/V
    double ratio;
    double r1, c1, c2;
    double tref;  // sampling delay exp(-s*tref/2)

    std::complex<double> open(double freq) const;
    double crossover_hz() const;
    double phase_margin_deg() const;
    double bandwidth_hz() const;  // closed-loop -3 dB, REF phase to output phase
};

}
