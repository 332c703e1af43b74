#pragma once

#include <cmath>

namespace pll {

// R1 + C1 in parallel with C2, both capacitors to the return node; voltages are taken against that node
struct Filter {
    double r1, c1, c2;
    double vctrl = 0;  // across C2
    double vc1 = 0;    // across C1

    double tau() const { return r1 * c1 * c2 / (c1 + c2); }

    // exact solution under a constant current into VCTRL: the charge grows as I*t and the difference
    // VCTRL - VC1 relaxes to I*R1*C1/(C1+C2) with tau
    void advance(double current, double dt)
    {
        double ctotal = c1 + c2;
        double charge = c1 * vc1 + c2 * vctrl + current * dt;
        double final = current * r1 * c1 / ctotal;
        double diff = final + (vctrl - vc1 - final) * std::exp(-dt / tau());
        vctrl = (charge + c1 * diff) / ctotal;
        vc1 = (charge - c2 * diff) / ctotal;
    }

    Filter after(double current, double dt) const
    {
        Filter next = *this;
        next.advance(current, dt);
        return next;
    }
};

}
