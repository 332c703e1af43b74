#pragma once

#include <cstddef>

#include "measure.hpp"

namespace measure {

// x_k = t_0 + k T - t_k over the edges t_k in [start, stop], t_0 the first of them: the time error against an ideal
// clock of period T through the first edge, positive when an edge comes early (the model's phase / (N fref) - t at
// its k-th cycle); an interval outside (T/2, 3T/2), a lost or an extra edge, fails, as do fewer than three edges
Vec clock_time_errors(const Vec& edges, double period, double start, double stop);

// pp = max x - min x, with the indices of both
struct Spread {
    double pp = 0, high = 0, low = 0;
    std::size_t high_at = 0, low_at = 0;
};
Spread peak_to_peak(const Vec& x);

}  // namespace measure
