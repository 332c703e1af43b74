#pragma once

#include "filter.h"
#include "logic_port.h"
#include "netlist.h"
#include "oscillator.h"
#include "params.h"
#include "pump.h"

#include <deque>
#include <functional>
#include <limits>
#include <map>
#include <vector>

namespace pll {

const double never = std::numeric_limits<double>::infinity();

// a ripple on VDD as two half-amplitude sines from `start`, the second from half a period later, so that
// r(t) = A/2 sin(w (t - start)) for the first half period and A sin(w (t - start)) after it (the transistor decks'
// two sources); during it the ring's frequency moves by its supply answer, kp_i r + kp_q r' / w, in place of the
// settled pushing, FB's edges by the dividers' answer and CLKOUT's by the converter's, each path only if it is on
struct Ripple {
    double amplitude = 0;
    double hz = 0;
    double start = std::numeric_limits<double>::infinity();
    bool ring = true, div = true, out = true;
    bool on(double t) const { return t >= start; }
    double level(double t) const;  // r(t)
    double rate(double t) const;   // r'(t) / w
    double answer(const SupplyAnswer& a, double t) const { return a.in_phase * level(t) + a.quadrature * rate(t); }
};

struct Stimulus {
    double fref = 0;           // defaults to the parameter file's
    double ref_start = 0;      // first REF rising edge
    double ref_stop = never;   // no REF rising edge from here on
    double osc_phase = 0;      // oscillator phase at t = 0, cycles
    double ref_step_time = never;  // REF edges from here on moved by ref_step
    double ref_step = 0;
    std::function<double(double)> vdd;              // supply against time; the corner's own when empty
    std::function<double(double, int)> freq_scale;  // oscillator frequency shift by time and band (drift cases)
    Ripple ripple;                                  // on top of vdd
};

struct RegOp {
    bool write = false;
    int addr = 0;
    int data = 0;
    int* result = nullptr;
};

int ratio_of(int mdiv);
int mdiv_of(int ratio);

// the loop between events: REF and FB edges, PFD set and reset, pump on and off, PERR sample, logic clocks
class Loop {
public:
    Loop(const Params& params, const FilterValues& values, const Stimulus& stimulus);

    // without a logic the codes stay as set here
    void attach(LogicPort* logic);
    void set_codes(const LogicOut& codes);
    LogicPins& pins() { return pins_; }
    void eval_logic();

    // the filter and oscillator at a preset state, the first FB edge at the given time
    void preset_state(double vctrl, double first_fb);
    void at(double time, std::function<void(Loop&)> action);
    // the ripple from now on (a run and its twin without ripple stay identical until it starts)
    void set_ripple(const Ripple& ripple);
    const Ripple& ripple() const { return stimulus_.ripple; }
    void reg(const RegOp& op) { reg_queue_.push_back(op); }

    void run_until(double end);

    double time() const { return time_; }
    double phase() const { return phase_; }  // oscillator cycles
    double vdd() const { return vdd_at(time_); }
    double vctrl() const;
    int ratio() const { return ratio_of(codes_.mdiv); }
    const LogicOut& codes() const { return codes_; }
    double tref() const { return 1 / stimulus_.fref; }
    // C1 v1 + C2 v + Q_device(VCTRL): the charge that the pump has put on VCTRL, up to a constant
    double charge() const
    {
        return filter_.c1 * filter_.vc1 + values_.c2 * filter_.vctrl + device_charge(params_, vctrl());
    }

    struct Change {
        double time;
        LogicOut codes;
    };
    std::vector<double> ref_rises;
    std::vector<double> fb_rises;
    std::vector<double> phase_at_ref;
    std::vector<Change> changes;
    std::vector<std::pair<double, bool>> perr_samples;
    std::function<void(double time, double phase)> on_step;

    double max_step = 20e-12;

private:
    double slow_vdd_at(double t) const { return stimulus_.vdd ? stimulus_.vdd(t) : params_.vdd; }
    double vdd_at(double t) const { return slow_vdd_at(t) + stimulus_.ripple.level(t); }
    double return_at(double t) const { return values_.ret == Return::vdd ? vdd_at(t) : 0.0; }
    double freq_at(double t, const Filter& filter) const;
    double current_now() const;
    bool advance_to(double target);
    void hold_preset(double t);
    void apply(const LogicOut& next);
    void ref_edge(bool rising);
    void fb_edge(bool rising);
    void pfd_reset();
    void perr_sample();
    void divider_release();
    void divider_edge(bool rising);

    const Params& params_;
    const FilterValues& values_;
    Stimulus stimulus_;
    OscTable osc_;
    Filter filter_;
    PumpGain pump_{};
    int pump_trim_ = -1;

    LogicPort* logic_ = nullptr;
    LogicPins pins_;
    LogicOut codes_;

    double time_ = 0;
    double phase_ = 0;

    bool ref_level_ = false;
    long ref_edges_ = 0;
    double next_ref_ = 0;
    double ref_edge_time(long edge) const;

    bool up_ = false, dn_ = false;
    double dn_set_time_ = 0;
    double reset_time_ = never;
    double perr_time_ = never;
    bool perr_lead_ = false;

    bool divider_running_ = false;
    double next_rise_phase_ = never, next_fall_phase_ = never;
    bool fb_level_ = false;
    bool fb_final_ = false;  // FB's level once the edges in flight have arrived
    std::deque<std::pair<double, bool>> fb_pending_;

    std::multimap<double, std::function<void(Loop&)>> actions_;
    std::deque<RegOp> reg_queue_;
    bool reg_active_ = false;
    RegOp reg_now_;
};

}
