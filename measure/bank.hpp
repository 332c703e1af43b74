#pragma once

#include <vector>

#include "measure.hpp"

namespace measure {

// the coarse bank's bit steps at one control voltage, from the ring's frequency in band 0 and in each band with
// one bit on (codes 1, 2, 4, ..., 2^(bits-1)). The period is close to linear in the bank's capacitance, so bit k
// adds dT_k = T(2^k) - T(0) and, binary, dT_k = 2^k u. The unit u is the least-squares fit through zero over the
// bits, u = sum 2^k dT_k / sum 4^k; bit k's share is dT_k / (2^k u), and err_pct the largest |share - 1| in %.
struct BankSteps {
    Vec steps;          // dT_k, seconds, bit 0 first
    Vec shares;         // dT_k / (2^k u)
    double unit = 0;    // u, seconds
    double err_pct = 0; // max over the bits of |share - 1| * 100
    int worst_bit = 0;  // the bit where it is largest (the lowest such bit)
};

// periods: T(0), T(1), T(2), T(4), ... (bits + 1 values, seconds), finite and positive. Fails on fewer than two
// bits, and on u not positive (bits that on the whole speed the ring up: not a bank that adds capacitance).
BankSteps bank_steps(const Vec& periods);

// rows (band, f) in any order, f in any unit: every code 0 and 2^k (k < bits) once, no other code; returns the
// periods 1/f in band order 0, 1, 2, 4, ... (in the reciprocal unit)
Vec bank_periods(const Vec& bands, const Vec& freqs, int bits);

}  // namespace measure
