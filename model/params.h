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

// a parameter file's error at `line`, and a record's field read as a number (a field that is not one fails)
[[noreturn]] void fail_record(const std::string& source, int line, const std::string& message);
double record_number(const std::string& field, const std::string& record, const std::string& source, int line);
// a record (its name first) with exactly `count` fields after its name, or it fails
void want_fields(const std::vector<std::string>& fields, size_t count, const std::string& source, int line);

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

// the pump in pulses at one trim with one seed's device mismatch (a threshold offset drawn for each device of the
// detector and the pump)
struct PumpSeedRow {
    int seed;
    PumpRow pump;
};

// the devices' own capacitance on VCTRL (varactor channels, pump switches and inputs, preset gates off) at a
// control voltage, from an .ac run of those blocks at their bias point; it adds to C2
struct CapRow {
    double vctrl;
    double cap;
};

// a block's answer to a supply ripple at the ripple's rate in one band, from an open-loop run at the band's lock
// voltage with VDD - VCTRL held: the part in phase with the ripple and the part in quadrature (leading it by 90
// deg, with its rate of change), per volt of ripple
struct SupplyAnswer {
    double in_phase = 0;
    double quadrature = 0;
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
    std::vector<PumpSeedRow> pump_seed;
    std::vector<CapRow> vctrl_cap;
    NoiseRecords noise;
    double supply_hz = 0;                     // the ripple's rate of the supply answers; 0 without them
    std::map<int, SupplyAnswer> supply_ring;  // Hz/V: the ring's frequency
    std::map<int, SupplyAnswer> supply_div;   // s/V: the dividers' delay, ring edge to FB
    std::map<int, SupplyAnswer> supply_out;   // s/V: the output converter's delay, ring edge to CLKOUT
    std::string source;
};

enum class SupplyPath { ring, div, out };

// a band's answer on one path; a band without its 'supply_*' records is an InputError
const SupplyAnswer& supply_answer(const Params& params, SupplyPath path, int band);

// df/dVDD of `band` (Hz/V); a band without push rows is an InputError
double kvdd_of(const Params& params, int band);

// C_device(VCTRL): linear between the 'vctrl_cap' rows, held at the end rows beyond them
double device_cap(const Params& params, double vctrl);

// Q_device(VCTRL) = integral of C_device from the first row's voltage
double device_charge(const Params& params, double vctrl);

// pump rows are optional only for `pllmodel needs`, which runs before the pump is measured; the detector's and
// dividers' delays (pfd_reset_s, perr_delay_s, div_delay_s) only for the temperature move's far file, which
// holds the ring, the pump and VCTRL's device capacitance alone (a delay given there is still read)
Params read_params(const std::string& path, bool need_pump = true, bool need_timing = true);
Params parse_params(const std::string& text, const std::string& source, bool need_pump = true,
                    bool need_timing = true);

}
