#pragma once

#include "noise_records.h"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace pll {

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct OscRow {
    int band;
    double vctrl;
    double freq;
};

// a settled oscillator point with VDD and VCTRL moved together from a band's lock voltage
struct PushRow {
    int band;
    double vctrl;
    double vdd;
    double freq;
};

struct PumpRow {
    int trim;
    double up_slope;
    double dn_slope;
    double offset;
};

// the devices' own capacitance on VCTRL (varactor channels, pump switches and inputs, preset gates off) at a
// control voltage, from an .ac run of those blocks at their bias point; it adds to C2
struct CapRow {
    double vctrl;
    double cap;
};

struct Params {
    std::string corner;
    double temp_c = 0;
    double vdd = 0;
    double rscale = 0;
    double cscale = 0;
    double fref = 0;
    double pfd_reset = 0;
    double perr_delay = 0;
    double div_delay = 0;
    std::vector<OscRow> osc;
    std::vector<PushRow> push;
    std::map<int, double> kvdd;  // Hz/V by band: the measure library's fit of the band's push rows
    std::vector<PumpRow> pump;
    std::map<int, double> pump_dc;
    std::vector<CapRow> vctrl_cap;
    NoiseRecords noise;
    std::string source;
};

// df/dVDD of `band` (Hz/V); a band without push rows is an InputError
double kvdd_of(const Params& params, int band);

// C_device(VCTRL): linear between the 'vctrl_cap' rows, held at the end rows beyond them
double device_cap(const Params& params, double vctrl);

// Q_device(VCTRL) = integral of C_device from the first row's voltage
double device_charge(const Params& params, double vctrl);

// pump rows are optional only for `pllmodel needs`, which runs before the pump is measured
Params read_params(const std::string& path, bool need_pump = true);
Params parse_params(const std::string& text, const std::string& source, bool need_pump = true);

}
