#pragma once

#include "oscillator.h"
#include "runs.h"

#include <optional>
#include <vector>

namespace pll {

// the temperature move: the logic calibrates once, at one end of the range (T), and the die then moves to the
// other end (T') with the band and the trim held; only the ring, the pump and VCTRL's device capacitance are
// taken at T', the pushing at T (the only one measured)

const int band_count = 32;
const double cold_end = -40, hot_end = 125;

// the other end of the range; a temperature that is not an end is an InputError
double other_end(double temp_c);

// a band and trim the logic may hold for a ratio
struct HeldPair {
    int ratio;
    int band;
    int trim;
};

// f(VMID) of every band 0 .. 31 from the 'osc' rows at VDD/2 (within 50 uV); a band without one fails
std::vector<double> vmid_frequencies(const Params& params);

// for each ratio: every band the search may end on at T (measure::lock_bands on the VMID rows), then the band of
// the cold start at start phase 0 if it is not among them (a cold start that does not lock fails); the trim
// from the logic's table (table_trim), never recomputed. Ordered by ratio, then band
std::vector<HeldPair> held_pairs(const Design& near);

// VDD - VCTRL is what the filter holds: at supply vdd the ring's settled pushing kvdd moves the lock by
// -kvdd dv / kvco in VCTRL - (VDD - VDD0), dv = vdd - vdd0, so VCTRL = vctrl + dv (1 - kvdd / kvco)
double held_vctrl(double vctrl, double vdd0, double vdd, double kvco, double kvdd);

// least distance of that VCTRL inside the pump's window 0.20 .. vdd - 0.20 at either end of the supply range
// (0.665 and 0.735 V, measure::supply_low and supply_high); negative outside
double reach_margin(double vctrl, double vdd0, double kvco, double kvdd);

// the target's crossing on a band's rows at T': the lowest crossing within the rows (OscTable::lock_voltage), its
// slope the local fit (OscTable::slope); beyond the rows, the end segment's line from the end row nearer in
// frequency. A band without rows, rows that do not span the pump's window, or an end segment that is flat or
// leads away from the target fail
struct FarLock {
    double vctrl = 0;
    double kvco = 0;  // Hz/V
    bool inside = false;
};
FarLock far_lock(const Params& far, int band, double target);

struct MovedPair {
    HeldPair held;
    std::optional<double> lock_near;  // the lowest crossing on T's rows, if any
    FarLock lock;
    double kvdd = 0;  // Hz/V, at T
    double icp = 0;   // A, at T' and the held trim
    std::optional<double> bandwidth, margin;  // Hz, deg: with the lock inside the rows
    double reach = 0;                         // V
    bool lost() const { return !lock.inside || reach < 0; }
};

// one held pair at T': the lock and its reach; inside the rows, the linear loop (linear_loop) with the T' pump
// at the held trim, the T' local Kvco and C2 + Cdev(T') at the lock
MovedPair move_pair(const Design& near, const Design& far, const HeldPair& pair);

// the far file against the near one: the same corner, supply, scales and REF; its temperature the other end
void check_far(const Params& near, const Params& far);

struct MoveFigures {
    std::optional<double> bw_min, bw_max, pm_min;  // over the pairs with a bandwidth; none without one
    double reach_min = 0;                          // over every pair
    int lost = 0;
    int pairs = 0;
};
MoveFigures move_figures(const std::vector<MovedPair>& pairs);

}
