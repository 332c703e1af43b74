#pragma once

#include "params.h"

namespace pll {

struct PumpGain {
    double up_slope;  // A, charge per second of skew with FB lagging
    double dn_slope;  // A, with FB leading
    double offset;    // C a cycle at zero skew
    double icp() const { return 0.5 * (up_slope + dn_slope); }
};

// measured rows, linear in trim between them; a trim outside them is an error
PumpGain pump_at(const Params& params, int trim);

}
