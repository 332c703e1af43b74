#pragma once

#include "linear_loop.h"
#include "loop.h"

#include <optional>
#include <string>
#include <vector>

namespace pll {

const int ratios[] = {12, 14, 16};
const double lock_limit = 20e-12;
const double window_margin = 0.20;

struct Design {
    Params params;
    FilterValues filter;
};

double target_of(const Params& params, int ratio);

// a (ratio, band) pair that holds the ratio's target inside 0.20 V .. VDD-0.20 V at this corner
struct Pair {
    int ratio;
    int band;
    double vctrl;
    double kvco;
};
std::vector<Pair> pairs_in_window(const Params& params);

// register block, as the logic maps it
struct Registers {
    static constexpr int control = 0;
    static constexpr int manual_band = 1;
    static constexpr int manual_trim = 2;
    static constexpr int status = 3;
    static constexpr int band_found = 4;
    static constexpr int trim_set = 5;
    static constexpr int lock_time = 6;
    static constexpr int last_count = 7;
    static int control_word(int ratio, bool enable, bool manual_band, bool manual_trim, bool relock);
};

// the trim that the logic's table gives for a ratio and a band, read by driving the logic
int table_trim(const Design& design, int ratio, int band);

struct Phases {
    std::vector<double> ref;     // compared REF edges
    std::vector<double> errors;  // FB - REF at each
};
Phases phase_errors_of(const Loop& loop, double from);

struct ColdStart {
    bool locked = false;
    double start = 0;      // reset release, or EN rising for a ratio written first
    double lock_rise = 0;  // LOCK rising for good
    double settled = 0;    // phase error within 20 ps from here on
    double lock_us() const;
    int band = 0, trim = 0;
    double vctrl = 0;
    bool cal_fail = false;
    std::string failure;
};

struct ColdStartOptions {
    int ratio = 14;
    int start_phase = 0;   // of eight over a ÷2 period, REF against the oscillator
    std::vector<RegOp> writes;  // before EN rises
    double run = 6e-6;     // after the start
    Stimulus stimulus;
};

struct Session {
    std::unique_ptr<LogicPort> logic;
    std::unique_ptr<Loop> loop;
    double start = 0;
    int ratio = 14;
};

// reset, for a ratio other than the reset default a control write with EN low, then EN and the whole
// calibration; the session is ready to run from `start`
Session start_session(const Design& design, const ColdStartOptions& options);
ColdStart evaluate(const Session& session);
ColdStart cold_start(const Design& design, const ColdStartOptions& options);

// the same cold start with the loop at each REF rising edge from the start: VCTRL at the first step after the
// edge, the logic's codes, and FB - REF from HOLD's release on (NaN before it)
struct TraceRow {
    double ref_edge = 0;
    double vctrl = 0;
    LogicOut codes;
    double phase_error = 0;
};
struct ColdStartTrace {
    ColdStart result;
    std::vector<TraceRow> rows;
};
ColdStartTrace cold_start_trace(const Design& design, const ColdStartOptions& options);

struct StepResult {
    Phases phases;
    int settle_cycles = 0;
};
// the pump's slopes times gain_scale, so the loop gain Icp Kvco / N scales by it; the offset stays as measured
Design scaled_gain(const Design& design, double gain_scale);
StepResult step_run(const Design& design, int ratio, int band, int trim, double vctrl, double phase_error,
                    int cycles, double gain_scale = 1.0);

// CLKOUT's time error with 10 mV peak at 20 MHz on VDD (two half-amplitude sources, the second from half a
// period later), as the difference between two runs from the same lock, one with the ripple and one without
// (identical until it starts): x(t) = phi(t) / (N fref) - t - D_out(t) at the ideal CLKOUT edges t_k (positive
// early; D_out the converter's answer), pp = max - min of x_ripple - x_none over whole 100 ns windows (25 REF
// cycles, two ripple periods) after a lead-in from the ripple's start
const double ripple_v = 10e-3;
const double ripple_hz = 20e6;
const double ripple_window = 100e-9;
struct RippleOptions {
    double lead = 1e-6;
    int windows = 10;
    bool ring = true, div = true, out = true;  // the paths of the ripple: ring frequency, FB's and CLKOUT's delays
};
struct RippleRun {
    std::vector<double> t;      // the ideal CLKOUT edges of the windows
    std::vector<double> error;  // x_ripple - x_none at each
    double pp = 0;
    double single_pp = 0;       // max - min of x_ripple alone (what one run would read)
    std::string failure;        // lock lost in the rippled run
};
struct SupplyJitter {
    double pp = 0;                               // every path
    double ring_pp = 0, div_pp = 0, out_pp = 0;  // each path alone
    std::string failure;
};
// after the cold start's lock (the ripple starts where LOCK is first seen, checked every 50 ns)
SupplyJitter supply_jitter(const Design& design, int ratio);
RippleRun ripple_run(const Design& design, int ratio, const RippleOptions& options);
// from a preset lock with fixed codes, without the logic, the ripple from 1 us; every path
double supply_jitter_preset(const Design& design, int ratio, int band, int trim, double vctrl);
RippleRun ripple_run_preset(const Design& design, int ratio, int band, int trim, double vctrl,
                            const RippleOptions& options, double ripple_start = 1e-6);

// the reference spur and the static phase error in lock, from a preset at `vctrl` with fixed codes and the design's
// pump, without the logic: after `settle`, the oscillator's phase over `cycles` whole REF cycles
// (measure::phase_spur_dbc at fref) and the mean of FB - REF at those cycles' REF edges
struct SpurRun {
    double spur_dbc = 0;
    double static_error = 0;  // s, FB - REF
};
SpurRun spur_run(const Design& design, int ratio, int band, int trim, double vctrl, double settle = 12e-6,
                 int cycles = 200);
// the same with one seed's pump in place of the measured rows: the seed's trim must be `trim`
SpurRun seed_spur_run(const Design& design, const PumpSeedRow& seed, int ratio, int band, int trim, double vctrl);

LinearLoop linear_loop(const Design& design, int ratio, const Pair& pair, int trim);

}
