#pragma once

#include <string>
#include <vector>

#include "measure.hpp"

namespace measure {

// capacitance on the filter's two nodes, read from `.subckt lpf VCTRL VMID PRESET PRESETB VDD VSS`:
// every capacitor from VCTRL or from the R1-C1 node to VDD or VSS, its value times cscale, or cwire
// for `{cwire}`. The C1 node is R1's other end. Known besides: R1, and MOS preset gates from either
// node to VMID; any other element fails.
struct FilterCaps {
    double vctrl, c1node;
};
FilterCaps filter_caps(const std::string& text, const std::string& source, double cscale, double cwire);
FilterCaps read_filter_caps(const std::string& path, double cscale, double cwire);

// [e_k - lead, e_{k+1} - lead]: one REF cycle each, sampled `lead` before its edge and before the next
std::vector<Window> lead_windows(const Vec& edges, double lead);

// Icp = (Iup + Idn) / 2, both positive
double dc_current(double iup, double idn);

// max(|e_up|, |e_dn|)
double worst_slope_error_pct(double up_err_pct, double dn_err_pct);

// 100 |1 - (q - q0) / (k s)| at each point within `tol` of +at or -at, k the slope of its sign;
// the largest over both signs, each of which needs a point
double deadzone_pct(const Vec& skew, const Vec& charge, const PumpTransfer& p, double at, double tol);

// both of the pump's switches to VCTRL on: UP's while UPB is below VDD/2, DN's while DN is above it.
// For each REF edge, the overlap of the first UP and the first DN conduction that begin within half a
// period of it (negative: a gap between them)
Vec reset_pulses(const Vec& t, const Vec& upb, const Vec& dn, double vdd, const Vec& ref, double period);

// the least of reset_pulses over the REF edges whose skew lies within `zero` of 0; fails when none does
double least_reset_pulse(const Vec& t, const Vec& upb, const Vec& dn, double vdd, const Vec& ref, const Vec& skew,
                         double zero, double period);

// e = max(|iup - idn| / (idn mismatch), |dump - vctrl| / dump_band); e is infinite while idn <= 0
Vec pump_settle_error(const Vec& iup, const Vec& idn, const Vec& dump, const Vec& vctrl, double mismatch,
                      double dump_band);

// from `start` to the last fall of e through 1 in (start, stop]; the run may begin up to 1 ps after start.
// Fails when e is still above 1 at stop, and when it never exceeds 1 there (the step moved nothing) unless
// `may_stay`, which then reads 0.
double settle_time(const Vec& t, const Vec& e, double start, double stop, bool may_stay = false);

// the pump bench's settling run: power-up at 0, trim steps at `window` and 2 `window`, each judged
// over one window; trim is the worse of the two steps
struct PumpSettling {
    double power_up, trim_to, trim_back, trim;
};
PumpSettling pump_settling(const Vec& t, const Vec& e, double window);

}  // namespace measure
