#pragma once

#include <complex>
#include <string>
#include <vector>

#include "io.hpp"
#include "measure.hpp"

namespace measure {

// The bias block's start from EN with FAST high. Each output x_k against its solved value s_k (the operating
// point with EN high and FAST low) is out of its band while |x_k - s_k| > band |s_k|; the time it is last out is
// where |x_k - s_k| falls through band |s_k| for the last time after `en` (en itself when it never leaves the band).
// up = max_k (t_k - en). The tail column's means over [fast_off - window, fast_off] (settled) and over
// [fast_off + delay, fast_off + delay + window] (after) against s_tail: settled_pct = 100 (mean / s - 1),
// after_pct likewise, step_pct = after_pct - settled_pct (what FAST's fall moves). Fails when an output is still
// out at the wave's end, when a solved value is 0, when the windows leave the wave or en >= fast_off.
struct BiasStart {
    double up;
    std::string last;
    double settled_pct, after_pct, step_pct;
};
BiasStart bias_start(const Wave& w, const std::vector<std::string>& outputs, const Vec& solved,
                     const std::string& tail, double en, double fast_off, double band, double delay, double window);

// the operating point's one row (ngspice wrdata with wr_vecnames and wr_singlescale): name -> value; fails unless
// the file holds exactly one data row and every name asked for
std::vector<double> solved_values(const Table& op, const std::vector<std::string>& names);

// The tails' settled answer from a DC sweep of VDD: the least-squares slope of I(V) over the sweep, as
// 100 * 0.01 * slope / I(vdd) (% for 10 mV), I(vdd) at the row whose VDD is the nominal one (within 1 uV).
// Fails with fewer than three rows, rows not rising in VDD, no row at the nominal VDD, or I(vdd) = 0.
double sweep_answer_pct(const Vec& vdd, const Vec& current, double vdd_nominal);

// an ac table: frequency, then each complex vector as two columns of one name (real, imaginary); ngspice repeats
// the header line when analyses append to one file
struct AcTable {
    std::string path;
    Vec frequency;
    std::vector<std::string> names;
    std::vector<std::vector<std::complex<double>>> columns;
    const std::vector<std::complex<double>>& operator[](const std::string& name) const;
};
AcTable read_ac(const std::string& path);

// the answer at frequency f (a row within 1e-6 relative of it, none interpolated) of the current to a 1 V ac source
// on VDD, as % for 10 mV of the DC current: 100 * 0.01 * I(f) / idc
std::complex<double> ac_answer_pct(const AcTable& t, const std::string& name, double f, double idc);

// the worse of two methods' settled answers: max(|a|, |b|)
double worse_magnitude(double a, double b);

// a .noise table (frequency, onoise_spectrum and each device's density in V/sqrt(Hz), ngspice's names
// onoise_<kind>.<path> for a device and onoise_<kind>.<path>_<part> for its parts). A device's total is a column
// that does not extend another column's name by "_part". At frequency f (a row within 1e-6 relative): the total
// and each device's share, largest first. Fails when the devices' powers do not add up to the total's within 1%.
struct NoiseShare {
    std::string device;
    double density;
};
struct NoiseAt {
    double total;
    std::vector<NoiseShare> shares;
};
NoiseAt noise_at(const Table& t, double f);

// command-line entry points, `measure bias-start`, `bias-supply` and `bias-noise`
extern const char* bias_usage;
int bias_start_command(int argc, char** argv);
int bias_supply_command(int argc, char** argv);
int bias_noise_command(int argc, char** argv);

}  // namespace measure
