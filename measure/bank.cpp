#include "bank.hpp"

#include <cmath>
#include <string>

namespace measure {

BankSteps bank_steps(const Vec& periods) {
    if (periods.size() < 3)
        throw Error("bank steps: " + std::to_string(periods.size()) + " periods, band 0 and two bits at least");
    for (double t : periods)
        if (!std::isfinite(t) || t <= 0) throw Error("bank steps: a period is not finite and positive");
    BankSteps b;
    double moment = 0, norm = 0;
    for (std::size_t k = 0; k + 1 < periods.size(); ++k) {
        const double weight = std::ldexp(1.0, static_cast<int>(k));  // 2^k units
        const double step = periods[k + 1] - periods[0];
        b.steps.push_back(step);
        moment += weight * step;
        norm += weight * weight;
    }
    b.unit = moment / norm;
    if (!(b.unit > 0))
        throw Error("bank steps: the least-squares unit is not positive: the bits do not slow the ring");
    for (std::size_t k = 0; k < b.steps.size(); ++k) {
        const double share = b.steps[k] / (std::ldexp(1.0, static_cast<int>(k)) * b.unit);
        b.shares.push_back(share);
        const double err = std::abs(share - 1) * 100;
        if (err > b.err_pct) b.err_pct = err, b.worst_bit = static_cast<int>(k);
    }
    return b;
}

Vec bank_periods(const Vec& bands, const Vec& freqs, int bits) {
    if (bits < 2 || bits > 30) throw Error("bank steps: " + std::to_string(bits) + " bits, 2 to 30");
    if (bands.size() != freqs.size()) throw Error("bank table: bands and frequencies differ in length");
    if (bands.empty()) throw Error("bank table: empty");
    Vec periods(static_cast<std::size_t>(bits) + 1, 0.0);
    std::vector<bool> seen(periods.size(), false);
    for (std::size_t r = 0; r < bands.size(); ++r) {
        const double b = bands[r];
        int slot = -1;
        if (b == 0) slot = 0;
        for (int k = 0; k < bits && slot < 0; ++k)
            if (b == std::ldexp(1.0, k)) slot = k + 1;
        if (slot < 0)
            throw Error("bank table: row " + std::to_string(r + 1) + ": band " + std::to_string(b) +
                        " is not 0 or a single bit's code");
        if (seen[slot]) throw Error("bank table: band " + std::to_string(static_cast<long>(b)) + " given twice");
        if (!std::isfinite(freqs[r]) || freqs[r] <= 0)
            throw Error("bank table: row " + std::to_string(r + 1) + ": frequency not finite and positive");
        seen[slot] = true;
        periods[slot] = 1 / freqs[r];
    }
    for (std::size_t s = 0; s < seen.size(); ++s)
        if (!seen[s])
            throw Error("bank table: band " + std::to_string(s == 0 ? 0L : 1L << (s - 1)) + " missing");
    return periods;
}

}  // namespace measure
