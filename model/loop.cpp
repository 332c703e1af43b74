#include "loop.h"

#include <algorithm>
#include <cmath>

namespace pll {

int ratio_of(int mdiv)
{
    switch (mdiv) {
    case 0: return 12;
    case 1: return 14;
    case 2: return 16;
    }
    throw std::runtime_error("mdiv " + std::to_string(mdiv) + " selects no ratio");
}

int mdiv_of(int ratio)
{
    switch (ratio) {
    case 12: return 0;
    case 14: return 1;
    case 16: return 2;
    }
    throw InputError("ratio " + std::to_string(ratio) + " is not 12, 14 or 16");
}

namespace {
const double pi = 3.14159265358979323846;
}

double Ripple::level(double t) const
{
    if (!(amplitude != 0) || t < start)
        return 0;
    double u = t - start;
    return (u < 0.5 / hz ? 0.5 : 1.0) * amplitude * std::sin(2 * pi * hz * u);
}

double Ripple::rate(double t) const
{
    if (!(amplitude != 0) || t < start)
        return 0;
    double u = t - start;
    return (u < 0.5 / hz ? 0.5 : 1.0) * amplitude * std::cos(2 * pi * hz * u);
}

void Loop::set_ripple(const Ripple& ripple)
{
    if (ripple.amplitude != 0) {
        if (!(params_.supply_hz > 0))
            throw InputError(params_.source + ": no 'supply_hz': the supply answers at the ripple's rate are not known");
        if (std::abs(ripple.hz - params_.supply_hz) > 1e-9 * params_.supply_hz)
            throw InputError("a ripple at " + std::to_string(ripple.hz) + " Hz, the supply answers at " +
                             std::to_string(params_.supply_hz) + " Hz");
    }
    stimulus_.ripple = ripple;
}

Loop::Loop(const Params& params, const FilterValues& values, const Stimulus& stimulus)
    : params_(params), values_(values), stimulus_(stimulus), osc_(params.osc),
      filter_{values.r1, values.c1, values.c2 + device_cap(params, params.vdd / 2)}
{
    if (stimulus_.fref <= 0)
        stimulus_.fref = params.fref;
    phase_ = stimulus_.osc_phase;
    next_ref_ = ref_edge_time(0);
    next_rise_phase_ = 2 * std::ceil(phase_ / 2);
    Ripple ripple = stimulus_.ripple;
    stimulus_.ripple = Ripple{};
    set_ripple(ripple);
}

void Loop::attach(LogicPort* logic)
{
    logic_ = logic;
    eval_logic();
}

void Loop::set_codes(const LogicOut& codes)
{
    apply(codes);
}

void Loop::eval_logic()
{
    if (logic_)
        apply(logic_->eval(pins_));
}

void Loop::preset_state(double vctrl, double first_fb)
{
    filter_.vctrl = filter_.vc1 = vctrl - return_at(time_);
    double freq = freq_at(time_, filter_);
    divider_running_ = true;
    next_rise_phase_ = phase_ + freq * (first_fb - params_.div_delay - time_);
    next_fall_phase_ = next_rise_phase_ - 2 * std::ceil(ratio() / 4.0);
    fb_final_ = true;
    fb_pending_.clear();
}

void Loop::at(double time, std::function<void(Loop&)> action)
{
    actions_.emplace(time, std::move(action));
}

double Loop::vctrl() const
{
    if (codes_.preset)
        return vdd_at(time_) / 2;
    return return_at(time_) + filter_.vctrl;
}

double Loop::freq_at(double t, const Filter& filter) const
{
    if (!codes_.bias_en)
        return 0;
    double supply = vdd_at(t);
    double control = codes_.preset ? supply / 2 : return_at(t) + filter.vctrl;
    // the tuning element sees VDD - VCTRL; the table is taken at the corner's own supply
    double table_vctrl = control - (supply - params_.vdd);
    double scale = stimulus_.freq_scale ? stimulus_.freq_scale(t, codes_.band) : 1.0;
    // settled pushing for the slow supply; the ring's answer at the ripple's rate for the ripple
    double slow = slow_vdd_at(t);
    double pushed = slow == params_.vdd ? 0 : kvdd_of(params_, codes_.band) * (slow - params_.vdd);
    const Ripple& ripple = stimulus_.ripple;
    if (ripple.ring && ripple.amplitude != 0 && ripple.on(t))
        pushed += ripple.answer(supply_answer(params_, SupplyPath::ring, codes_.band), t);
    return scale * osc_.frequency(codes_.band, table_vctrl) + pushed;
}

double Loop::current_now() const
{
    if (!codes_.bias_en || codes_.preset || !(up_ || dn_))
        return 0;
    if (pump_trim_ != codes_.trim) {
        auto& self = const_cast<Loop&>(*this);
        self.pump_ = pump_at(params_, codes_.trim);
        self.pump_trim_ = codes_.trim;
    }
    // both on for the reset pulse carries the offset; one side alone carries its slope
    double current = up_ && dn_ ? pump_.offset / params_.pfd_reset : up_ ? pump_.up_slope : -pump_.dn_slope;
    double control = vctrl();
    double supply = vdd_at(time_);
    if ((control >= supply && current > 0) || (control <= 0 && current < 0))
        return 0;
    return current;
}

void Loop::hold_preset(double t)
{
    if (codes_.preset)
        filter_.vctrl = filter_.vc1 = vdd_at(t) / 2 - return_at(t);
    double supply = vdd_at(t);
    double control = return_at(t) + filter_.vctrl;
    if (control > supply)
        filter_.vctrl = supply - return_at(t);
    else if (control < 0)
        filter_.vctrl = -return_at(t);
}

bool Loop::advance_to(double target)
{
    while (time_ < target) {
        filter_.c2 = values_.c2 + device_cap(params_, vctrl());
        double step = std::min(max_step, target - time_);
        bool last = step == target - time_;
        double current = current_now();
        Filter middle = filter_.after(current, step / 2);
        Filter end = filter_.after(current, step);
        double f0 = freq_at(time_, filter_);
        double fm = freq_at(time_ + step / 2, middle);
        double f1 = freq_at(time_ + step, end);
        double gained = step / 6 * (f0 + 4 * fm + f1);
        double threshold = std::min(next_rise_phase_, next_fall_phase_);

        if (gained > 0 && phase_ + gained >= threshold) {
            // f as a parabola through the three points, its integral solved for the divider's threshold
            double b = (4 * fm - 3 * f0 - f1) / step;
            double c = 2 * (f0 + f1 - 2 * fm) / (step * step);
            auto gain = [&](double tau) { return f0 * tau + b * tau * tau / 2 + c * tau * tau * tau / 3; };
            double need = threshold - phase_;
            double low = 0, high = step;
            double tau = step * need / gained;
            for (int k = 0; k < 60; ++k) {
                double error = gain(tau) - need;
                (error < 0 ? low : high) = tau;
                if (std::abs(error) < 1e-12)
                    break;
                double rate = f0 + b * tau + c * tau * tau;
                double next = rate > 0 ? tau - error / rate : 0.5 * (low + high);
                tau = next > low && next < high ? next : 0.5 * (low + high);
            }
            filter_.advance(current, tau);
            time_ += tau;
            phase_ = threshold;
            hold_preset(time_);
            divider_edge(threshold == next_rise_phase_);
            if (on_step)
                on_step(time_, phase_);
            return false;
        }

        filter_ = end;
        time_ = last ? target : time_ + step;
        phase_ += gained;
        hold_preset(time_);
        if (on_step)
            on_step(time_, phase_);
    }
    return true;
}

void Loop::run_until(double end)
{
    while (time_ < end) {
        bool ref_due = ref_level_ || next_ref_ < stimulus_.ref_stop;
        double next = end;
        if (ref_due)
            next = std::min(next, next_ref_);
        if (!fb_pending_.empty())
            next = std::min(next, fb_pending_.front().first);
        next = std::min({next, reset_time_, perr_time_});
        if (!actions_.empty())
            next = std::min(next, actions_.begin()->first);
        if (!advance_to(next))
            continue;

        if (!fb_pending_.empty() && fb_pending_.front().first <= time_) {
            bool rising = fb_pending_.front().second;
            fb_pending_.pop_front();
            fb_edge(rising);
        } else if (reset_time_ <= time_) {
            pfd_reset();
        } else if (ref_due && next_ref_ <= time_) {
            ref_edge(!ref_level_);
        } else if (perr_time_ <= time_) {
            perr_sample();
        } else if (!actions_.empty() && actions_.begin()->first <= time_) {
            auto action = actions_.begin()->second;
            actions_.erase(actions_.begin());
            action(*this);
        }
    }
}

double Loop::ref_edge_time(long edge) const
{
    double base = stimulus_.ref_start + edge * tref() / 2;
    return base >= stimulus_.ref_step_time ? base + stimulus_.ref_step : base;
}

void Loop::ref_edge(bool rising)
{
    if (rising) {
        ref_rises.push_back(time_);
        phase_at_ref.push_back(phase_);
        perr_lead_ = false;
        if (!codes_.hold) {
            // a DN that led REF by more than the sample delay is flagged too
            perr_lead_ = dn_ && time_ - dn_set_time_ >= params_.perr_delay;
            if (!up_) {
                up_ = true;
                if (dn_)
                    reset_time_ = time_ + params_.pfd_reset;
            }
        }
        perr_time_ = time_ + params_.perr_delay;
        ref_level_ = true;
        next_ref_ = ref_edge_time(++ref_edges_);
        pins_.ref_clk = true;
        eval_logic();
        if (reg_active_ && !reg_now_.write && reg_now_.result)
            *reg_now_.result = codes_.rdata;
    } else {
        ref_level_ = false;
        next_ref_ = ref_edge_time(++ref_edges_);
        reg_active_ = false;
        pins_.sel = pins_.we = false;
        if (!reg_queue_.empty()) {
            reg_now_ = reg_queue_.front();
            reg_queue_.pop_front();
            reg_active_ = true;
            pins_.sel = true;
            pins_.we = reg_now_.write;
            pins_.addr = reg_now_.addr;
            pins_.wdata = reg_now_.data;
        }
        pins_.ref_clk = false;
        eval_logic();
    }
}

void Loop::fb_edge(bool rising)
{
    fb_level_ = rising;
    if (rising) {
        fb_rises.push_back(time_);
        if (!codes_.hold && !dn_) {
            dn_ = true;
            dn_set_time_ = time_;
            if (up_)
                reset_time_ = time_ + params_.pfd_reset;
        }
    }
    pins_.fb_clk = rising;
    eval_logic();
}

void Loop::pfd_reset()
{
    up_ = dn_ = false;
    reset_time_ = never;
}

void Loop::perr_sample()
{
    perr_time_ = never;
    bool error = !codes_.hold && (perr_lead_ || up_ || dn_);
    perr_samples.push_back({time_, error});
    pins_.perr = error;
    eval_logic();
}

// the TSPC counter restarts on the first CK (÷2) rising edge after RSTB rises and gives FB's first rise on the
// M-th CK edge; ÷2 rising edges fall on even oscillator phases, and FB is high while RSTB is low
void Loop::divider_release()
{
    int ratio = this->ratio();
    double first_ck = 2 * std::ceil(phase_ / 2);
    divider_running_ = true;
    next_rise_phase_ = first_ck + ratio - 2;
    next_fall_phase_ = fb_final_ ? next_rise_phase_ - 2 * std::ceil(ratio / 4.0) : never;
}

void Loop::divider_edge(bool rising)
{
    // the dividers' delay, and its answer to the ripple at the ring edge that starts it
    const Ripple& ripple = stimulus_.ripple;
    double delay = params_.div_delay;
    if (ripple.div && ripple.amplitude != 0 && ripple.on(time_))
        delay += ripple.answer(supply_answer(params_, SupplyPath::div, codes_.band), time_);
    fb_pending_.push_back({time_ + delay, rising});
    fb_final_ = rising;
    if (!divider_running_) {
        next_rise_phase_ = never;
        return;
    }
    int ratio = this->ratio();
    if (rising) {
        next_fall_phase_ = next_rise_phase_ + 2 * std::floor(ratio / 4.0);
        next_rise_phase_ += ratio;
    } else {
        next_fall_phase_ = never;
    }
}

void Loop::apply(const LogicOut& next)
{
    LogicOut previous = codes_;
    codes_ = next;
    if (next == previous)
        return;
    if (next.hold && !previous.hold) {
        up_ = dn_ = false;
        reset_time_ = never;
    }
    if (next.preset)
        hold_preset(time_);
    if (previous.div_rstb && !next.div_rstb) {
        // the reset state sets FB on the next CK edge
        divider_running_ = false;
        next_fall_phase_ = never;
        next_rise_phase_ = fb_final_ ? never : 2 * std::ceil(phase_ / 2);
    }
    if (!previous.div_rstb && next.div_rstb)
        divider_release();
    LogicOut quiet = previous;
    quiet.rdata = next.rdata;
    if (quiet != next)
        changes.push_back({time_, next});
}

}
