#include "runs.h"
#include "temp_tables.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <deque>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>

using namespace pll;

namespace {

struct Outcome {
    bool pass = true;
    std::ostringstream detail;

    void expect(bool condition, const std::string& what)
    {
        if (!condition) {
            pass = false;
            detail << " [failed: " << what << "]";
        }
    }
};

std::string fixed(double value, int digits = 3)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

// the level of a logic output at a time, from the loop's record of changes
bool level_at(const Loop& loop, double time, bool LogicOut::*field)
{
    bool level = false;
    for (const auto& change : loop.changes) {
        if (change.time > time)
            break;
        level = change.codes.*field;
    }
    return level;
}

std::vector<double> rises_of(const Loop& loop, bool LogicOut::*field, bool rising = true)
{
    std::vector<double> times;
    bool level = false;
    for (const auto& change : loop.changes) {
        bool next = change.codes.*field;
        if (next != level && next == rising)
            times.push_back(change.time);
        level = next;
    }
    return times;
}

bool run_to_lock(Loop& loop, double limit)
{
    while (!loop.codes().lock && loop.time() < limit)
        loop.run_until(loop.time() + 20e-9);
    return loop.codes().lock;
}

double max_abs_error(const Loop& loop, double from, double to)
{
    Phases phases = phase_errors_of(loop, from);
    double worst = 0;
    for (size_t k = 0; k < phases.errors.size(); ++k)
        if (phases.ref[k] <= to)
            worst = std::max(worst, std::abs(phases.errors[k]));
    return worst;
}

// FAST against the state, cycle by cycle. A status read queued a quarter period after rising REF edge k is
// presented on the falling edge and returns on edge k + 1 the state held through cycle k (edge k to edge k + 1);
// FAST, a flop on the rising edge, is taken at the same quarter period, so both describe cycle k. A register
// command takes the place of one cycle's read.
class FastWatch {
public:
    static constexpr int unread = -1;    // a read that never returned
    static constexpr int command = -2;   // the cycle carried a register command
    static constexpr int bias_state = 1;
    static constexpr int off_state = 0;

    struct Cycle {
        long edge = 0;  // the rising REF edge that opens the cycle
        bool fast = false;
        int status = unread;
        int state() const { return status < 0 ? status : (status >> 3) & 7; }
    };

    explicit FastWatch(Loop& loop) : tref_(loop.tref()), first_(long(std::floor(loop.time() / tref_)) + 1)
    {
        schedule(loop, first_);
    }

    double start() const { return (first_ + 0.25) * tref_; }
    void send(const RegOp& op) { commands_.push_back(op); }

    std::deque<Cycle> cycles;

private:
    void schedule(Loop& loop, long edge)
    {
        loop.at((edge + 0.25) * tref_, [this, edge](Loop& l) {
            cycles.push_back({edge, l.codes().fast, unread});
            if (!commands_.empty()) {
                l.reg(commands_.front());
                commands_.pop_front();
                cycles.back().status = command;
            } else {
                l.reg({false, Registers::status, 0, &cycles.back().status});
            }
            schedule(l, edge + 1);
        });
    }

    double tref_;
    long first_;
    std::deque<RegOp> commands_;
};

// a run of cycles with FAST high, and the state read in the cycle after it
struct FastPulse {
    long edge = 0;
    int cycles = 0;
    int state_after = FastWatch::unread;
};

std::vector<FastPulse> fast_pulses(const FastWatch& watch)
{
    std::vector<FastPulse> pulses;
    bool high = false;
    for (const auto& cycle : watch.cycles) {
        if (cycle.fast && !high)
            pulses.push_back({cycle.edge, 0, FastWatch::unread});
        if (cycle.fast)
            ++pulses.back().cycles;
        else if (high)
            pulses.back().state_after = cycle.state();
        high = cycle.fast;
    }
    return pulses;
}

// the time of the next REF rising edge after `after`, plus a share of the period
double in_next_cycle(const Loop& loop, double after, double share)
{
    return (std::floor(after / loop.tref()) + 1 + share) * loop.tref();
}

// run until an output has a level, in steps of one REF period; false at the limit
bool run_until_level(Loop& loop, bool LogicOut::*field, bool level, double limit)
{
    while (loop.codes().*field != level && loop.time() < limit)
        loop.run_until(loop.time() + loop.tref());
    return loop.codes().*field == level;
}

// the checks that hold in every FAST case: FAST high exactly in the cycles whose state is BIAS; FAST low before
// the watch (reset and OFF); FAST changes only on a rising REF edge, or falls at once where rst_n fell (`resets`);
// a pulse that ends in a state other than OFF (the sequencer left BIAS, not cut by EN or reset) lasts 32 cycles;
// FAST low at the end; `pulses_expected` pulses in all
std::vector<FastPulse> fast_checks(const Loop& loop, const FastWatch& watch, const std::vector<double>& resets,
                                   size_t pulses_expected, Outcome& out)
{
    const double tref = loop.tref();
    int compared = 0, wrong = 0, unread = 0;
    std::string first_wrong;
    for (size_t k = 0; k < watch.cycles.size(); ++k) {
        const auto& cycle = watch.cycles[k];
        if (cycle.status == FastWatch::command)
            continue;
        if (cycle.status == FastWatch::unread) {
            // the last read may still be under way when the run stops
            unread += k + 1 < watch.cycles.size();
            continue;
        }
        ++compared;
        if (cycle.fast != (cycle.state() == FastWatch::bias_state)) {
            if (wrong++ == 0)
                first_wrong = "edge " + std::to_string(cycle.edge) + ": state " + std::to_string(cycle.state()) +
                              ", FAST " + std::to_string(cycle.fast);
        }
    }

    bool low_before = true;
    int off_edge = 0;
    bool level = false;
    for (const auto& change : loop.changes) {
        if (change.time < watch.start() && change.codes.fast)
            low_before = false;
        if (change.codes.fast == level)
            continue;
        double cycles = change.time / tref;
        bool on_rise = std::abs(cycles - std::round(cycles)) < 1e-6;
        auto at_change = [&](double t) { return std::abs(t - change.time) < 1e-15; };
        bool on_reset = !change.codes.fast && std::any_of(resets.begin(), resets.end(), at_change);
        off_edge += !on_rise && !on_reset;
        level = change.codes.fast;
    }

    std::vector<FastPulse> pulses = fast_pulses(watch);
    bool whole = true;
    out.detail << " FAST high for";
    for (const auto& pulse : pulses) {
        out.detail << " " << pulse.cycles << " cycles from edge " << pulse.edge << " (then state " << pulse.state_after
                   << ");";
        if (pulse.state_after != FastWatch::off_state && pulse.cycles != 32)
            whole = false;
    }
    out.detail << " " << compared << " cycles compared with the status register, " << wrong << " wrong";
    if (wrong > 0)
        out.detail << " (first at " << first_wrong << ")";

    out.expect(compared > 0 && unread == 0, "every cycle's status read returned");
    out.expect(wrong == 0, "FAST high exactly in the cycles whose state is BIAS");
    out.expect(low_before, "FAST low through reset and OFF");
    out.expect(off_edge == 0, "FAST changes only on a rising REF edge, or falls at once with rst_n");
    out.expect(whole, "FAST high for the 32 cycles of each whole BIAS");
    out.expect(!loop.codes().fast && !watch.cycles.empty() && !watch.cycles.back().fast, "FAST low at the end");
    out.expect(pulses.size() == pulses_expected, std::to_string(pulses_expected) + " FAST pulses");
    return pulses;
}

class Bench {
public:
    // every band of the oscillator needs its VMID row in the three tables
    Bench(Design design, TempTables tables)
        : design_(std::move(design)), osc_(design_.params.osc), tables_(std::move(tables))
    {
        for (int band : osc_.bands())
            scales_[band] = temp_scale(tables_, band);
    }

    int run()
    {
        cases_ = {
            {"cold_start_n12", [this] { return cold_start(12); }},
            {"cold_start_n14", [this] { return cold_start(14); }},
            {"cold_start_n16", [this] { return cold_start(16); }},
            {"target_above_bank", [this] { return outside_bank(true); }},
            {"target_below_bank", [this] { return outside_bank(false); }},
            {"acquisition_timeout", [this] { return acquisition_timeout(); }},
            {"slipping_loop", [this] { return slipping_loop(); }},
            {"stopped_reference", [this] { return stopped_reference(); }},
            {"perr_fb_leading", [this] { return phase_jump(1e-9); }},
            {"perr_fb_lagging", [this] { return phase_jump(-1e-9); }},
            {"lock_holds_small_error", [this] { return small_error(); }},
            {"lol_relock_gated", [this] { return lol_relock(); }},
            {"exact_count", [this] { return exact_count(); }},
            {"registers", [this] { return registers(); }},
            {"manual_codes", [this] { return manual_codes(); }},
            {"drift_cold_to_hot", [this] { return drift(true); }},
            {"drift_hot_to_cold", [this] { return drift(false); }},
            {"fast_cold_start", [this] { return fast_cold_start(); }},
            {"fast_enable_toggle", [this] { return fast_enable_toggle(); }},
            {"fast_relock", [this] { return fast_relock(); }},
            {"fast_reset", [this] { return fast_reset(); }},
        };
        int failures = 0;
        for (const auto& [name, body] : cases_) {
            Outcome outcome;
            try {
                outcome = body();
            } catch (const std::exception& error) {
                outcome.pass = false;
                outcome.detail << " [error: " << error.what() << "]";
            }
            std::printf("case %-24s %s:%s\n", name.c_str(), outcome.pass ? "pass" : "MISS",
                        outcome.detail.str().c_str());
            std::fflush(stdout);
            if (!outcome.pass) {
                ++failures;
                std::cerr << "logic_bench: failed " << name << "\n";
            }
        }
        return failures;
    }

private:
    double vmid() const { return design_.params.vdd / 2; }
    double target(int ratio) const { return target_of(design_.params, ratio); }

    // the slowest band whose frequency at VMID reaches a share of the target
    int slowest_reaching(double level) const
    {
        int best = -1;
        for (int band : osc_.bands())
            if (osc_.frequency(band, vmid()) >= level)
                best = std::max(best, band);
        return best;
    }

    // the search's window closes 32.5 REF periods after the release and counts W rises from the first CK edge
    // (0 < phi <= T_CK) and the divider delay, so its threshold lies between these two shares of the target
    std::pair<int, int> expected_bands(double target) const
    {
        const double tref = 1 / design_.params.fref;
        const double tck = 2 / target;
        const double window = 32.5 * tref;
        const double count = 32 * tref;
        const double delay = design_.params.div_delay;
        double lowest = count / (window + tck - delay);
        double highest = count / (window - delay);
        return {slowest_reaching(highest * target), slowest_reaching(lowest * target)};
    }

    Outcome cold_start(int ratio)
    {
        Outcome out;
        ColdStartOptions options;
        options.ratio = ratio;
        options.run = 4e-6;
        Session session = start_session(design_, options);
        Loop& loop = *session.loop;
        loop.run_until(session.start + options.run);
        ColdStart result = evaluate(session);
        auto [band, band_low] = expected_bands(target(ratio));
        int trim = table_trim(design_, ratio, result.band);
        double vdd = design_.params.vdd;
        double margin = std::min(result.vctrl - window_margin, vdd - window_margin - result.vctrl);
        out.detail << " band " << result.band << " (search threshold " << band << " or " << band_low << "), trim " << result.trim << " (table " << trim
                   << "), lock " << fixed(result.lock_us()) << " us, VCTRL " << fixed(result.vctrl, 4)
                   << " V, window margin " << fixed(margin * 1e3, 1) << " mV";
        out.expect(result.locked, "locked: " + result.failure);
        out.expect(result.lock_us() <= 3.0, "lock within 3 us");
        out.expect(result.band == band || result.band == band_low, "band is the slowest at or above the search threshold");
        out.expect(result.trim == trim, "trim is the table's");
        out.expect(margin >= 30e-3, "VCTRL inside the window by 30 mV");
        out.expect(!result.cal_fail && !loop.codes().lol, "no CAL_FAIL or LOL");

        // OUTEN only after LOCK; HOLD released on a REF falling edge
        auto outen = rises_of(loop, &LogicOut::outen);
        auto lock = rises_of(loop, &LogicOut::lock);
        out.expect(!outen.empty() && !lock.empty() && outen.front() >= lock.front(), "OUTEN after LOCK");
        auto release = rises_of(loop, &LogicOut::hold, false);
        bool on_fall = !release.empty();
        for (double time : release) {
            double cycles = (time - 0.0) / loop.tref();
            on_fall = on_fall && std::abs(cycles - std::floor(cycles) - 0.5) < 1e-6;
        }
        out.expect(on_fall, "HOLD released on REF's falling edge");
        return out;
    }

    Outcome outside_bank(bool above)
    {
        Outcome out;
        ColdStartOptions options;
        // beyond what any band gives inside the control window
        double highest = 0, lowest = 1e30;
        for (int band : osc_.bands())
            for (double vctrl : {window_margin, design_.params.vdd - window_margin}) {
                highest = std::max(highest, osc_.frequency(band, vctrl));
                lowest = std::min(lowest, osc_.frequency(band, vctrl));
            }
        double target = above ? 1.03 * highest : 0.97 * lowest;
        options.stimulus.fref = target / 14;
        Session session = start_session(design_, options);
        Loop& loop = *session.loop;
        // the search's end band goes on to the acquisition, whose time-out sets CAL_FAIL: bias, search, trim,
        // acquisition and a margin, in REF cycles
        loop.run_until(session.start + 1000 * loop.tref());
        out.detail << " target " << fixed(target * 1e-9) << " GHz, band " << loop.codes().band << ", CAL_FAIL "
                   << loop.codes().cal_fail;
        out.detail << ", LOCK " << loop.codes().lock;
        out.expect(loop.codes().cal_fail, "CAL_FAIL set");
        out.expect(rises_of(loop, &LogicOut::outen).empty(), "OUTEN never");
        return out;
    }

    // a trim with a measured pump row, other than `avoid` where the file has another
    int measured_trim(int avoid) const
    {
        for (const auto& row : design_.params.pump)
            if (row.trim != avoid)
                return row.trim;
        return design_.params.pump.front().trim;
    }

    // manual band and trim: the table need not hold a measured trim for a pair that no corner picks
    Session manual_session(int ratio, int band)
    {
        ColdStartOptions options;
        options.ratio = ratio;
        options.writes = {{true, Registers::manual_band, band, nullptr},
                          {true, Registers::manual_trim, measured_trim(-1), nullptr},
                          {true, Registers::control, Registers::control_word(ratio, true, true, true, false), nullptr}};
        return start_session(design_, options);
    }

    Outcome timeout_checks(Session& session, int band, Outcome out)
    {
        Loop& loop = *session.loop;
        loop.run_until(session.start + (32 + 32 + 512 + 40) * loop.tref());
        auto fail = rises_of(loop, &LogicOut::cal_fail);
        double cycles = fail.empty() ? -1 : (fail.front() - session.start) / loop.tref();
        out.detail << ", CAL_FAIL after " << fixed(cycles, 0) << " cycles, band " << loop.codes().band;
        out.expect(!fail.empty(), "CAL_FAIL set");
        out.expect(cycles > 512 + 64 && cycles < 512 + 64 + 16, "CAL_FAIL at the 512-cycle time-out");
        out.expect(rises_of(loop, &LogicOut::lock).empty(), "LOCK never");
        out.expect(rises_of(loop, &LogicOut::outen).empty(), "OUTEN never");
        out.expect(loop.codes().band == band, "band kept");
        out.expect(!loop.codes().hold, "loop closed");
        return out;
    }

    Outcome acquisition_timeout()
    {
        Outcome out;
        int band = osc_.bands().back();
        double reach = osc_.frequency(band, 2 * design_.params.vdd);
        out.detail << " band " << band << " tops out at " << fixed(reach * 1e-9) << " GHz against "
                   << fixed(target(16) * 1e-9) << " GHz";
        Session session = manual_session(16, band);
        return timeout_checks(session, band, std::move(out));
    }

    Outcome slipping_loop()
    {
        Outcome out;
        // the fastest band whose top lies below the target
        double goal = target(14);
        int band = -1;
        for (int candidate : osc_.bands())
            if (osc_.frequency(candidate, 2 * design_.params.vdd) < goal) {
                band = candidate;
                break;
            }
        if (band < 0) {
            out.expect(false, "no band tops out below the target");
            return out;
        }
        double top = osc_.frequency(band, 2 * design_.params.vdd);
        out.detail << " band " << band << " tops out " << fixed((1 - top / goal) * 100, 2) << "% below the target";
        Session session = manual_session(14, band);
        return timeout_checks(session, band, std::move(out));
    }

    Session locked(int ratio, Stimulus stimulus, Outcome& out)
    {
        ColdStartOptions options;
        options.ratio = ratio;
        options.stimulus = stimulus;
        Session session = start_session(design_, options);
        bool ok = run_to_lock(*session.loop, session.start + 4e-6);
        out.expect(ok, "first lock");
        return session;
    }

    Outcome stopped_reference()
    {
        Outcome out;
        Stimulus stimulus;
        stimulus.ref_stop = 2.6e-6;
        Session session = locked(14, stimulus, out);
        Loop& loop = *session.loop;
        loop.run_until(3.6e-6);
        auto lol = rises_of(loop, &LogicOut::lol);
        auto lock_fall = rises_of(loop, &LogicOut::lock, false);
        double delay = lol.empty() ? -1 : lol.front() - stimulus.ref_stop;
        out.detail << " LOL " << (lol.empty() ? std::string("never") : fixed(delay * 1e9, 1) + " ns after the last REF edge")
                   << ", VCTRL " << fixed(loop.vctrl(), 3) << " V";
        out.expect(!lol.empty() && delay < 300e-9, "LOL within 300 ns");
        out.expect(!lock_fall.empty() && lock_fall.back() > stimulus.ref_stop && !loop.codes().lock, "LOCK cleared");
        out.expect(loop.codes().lol, "LOL held");
        return out;
    }

    Outcome phase_jump(double step)
    {
        Outcome out;
        Stimulus stimulus;
        stimulus.ref_step_time = 2.6e-6;
        stimulus.ref_step = step;
        Session session = locked(14, stimulus, out);
        Loop& loop = *session.loop;
        out.expect(loop.time() < stimulus.ref_step_time - 200e-9, "locked 200 ns before the jump");
        loop.run_until(stimulus.ref_step_time + 1e-6);
        int flagged = 0;
        for (const auto& [time, error] : loop.perr_samples)
            if (time > stimulus.ref_step_time && time < stimulus.ref_step_time + 16 * loop.tref())
                flagged += error;
        auto lol = rises_of(loop, &LogicOut::lol);
        out.detail << (step > 0 ? " REF delayed " : " REF advanced ") << fixed(std::abs(step) * 1e9, 1)
                   << " ns: PERR in " << flagged << " of the next 16 cycles, LOL "
                   << (lol.empty() ? std::string("never") : "after " + fixed((lol.front() - stimulus.ref_step_time) * 1e9, 0) + " ns");
        out.expect(flagged >= 4, "PERR flagged");
        out.expect(!lol.empty() && lol.front() > stimulus.ref_step_time, "LOL set");
        out.expect(!loop.codes().hold, "loop stays closed");
        return out;
    }

    Outcome small_error()
    {
        Outcome out;
        for (double step : {20e-12, -20e-12}) {
            Stimulus stimulus;
            stimulus.ref_step_time = 2.6e-6;
            stimulus.ref_step = step;
            Session session = locked(14, stimulus, out);
            Loop& loop = *session.loop;
            loop.run_until(stimulus.ref_step_time + 1e-6);
            int flagged = 0;
            for (const auto& [time, error] : loop.perr_samples)
                if (time > stimulus.ref_step_time)
                    flagged += error;
            out.detail << " " << fixed(step * 1e12, 0) << " ps: PERR " << flagged << " times;";
            out.expect(flagged == 0 && loop.codes().lock && !loop.codes().lol, "lock held at " + fixed(step * 1e12, 0) + " ps");
        }
        return out;
    }

    Outcome lol_relock()
    {
        Outcome out;
        Stimulus stimulus;
        stimulus.ref_step_time = 2.6e-6;
        stimulus.ref_step = 1e-9;
        Session session = locked(14, stimulus, out);
        Loop& loop = *session.loop;
        double command = stimulus.ref_step_time + 1e-6;
        loop.run_until(command);
        out.expect(loop.codes().lol, "LOL after the jump");
        out.expect(loop.codes().outen && !loop.codes().hold, "output and loop kept on LOL");
        loop.reg({true, Registers::control, Registers::control_word(14, true, false, false, true), nullptr});
        loop.run_until(command + 20e-9);
        bool relocked = run_to_lock(loop, command + 4e-6);
        out.expect(relocked, "relock");
        loop.run_until(loop.time() + 200e-9);

        // OUTEN low from the command to the new LOCK, and the band moves only while it is low
        double gate_off = never, gate_on = never;
        for (const auto& change : loop.changes)
            if (change.time > command) {
                if (!change.codes.outen && gate_off == never)
                    gate_off = change.time;
                if (change.codes.outen && gate_off != never && gate_on == never)
                    gate_on = change.time;
            }
        bool band_gated = true;
        int band = -1;
        for (const auto& change : loop.changes) {
            if (band >= 0 && change.codes.band != band && change.codes.outen)
                band_gated = false;
            band = change.codes.band;
        }
        auto locks = rises_of(loop, &LogicOut::lock);
        out.expect(gate_off < command + 3 * loop.tref(), "OUTEN off at the command");
        out.expect(gate_on != never && !locks.empty() && gate_on >= locks.back(), "OUTEN back only with LOCK");
        out.expect(band_gated, "band changes only with OUTEN off");

        // output frequency over each REF cycle in which OUTEN is on
        double worst = 0;
        for (size_t k = 0; k + 1 < loop.ref_rises.size(); ++k) {
            double from = loop.ref_rises[k], to = loop.ref_rises[k + 1];
            if (!level_at(loop, from, &LogicOut::outen) || !level_at(loop, to, &LogicOut::outen))
                continue;
            double freq = (loop.phase_at_ref[k + 1] - loop.phase_at_ref[k]) / (to - from);
            worst = std::max(worst, freq / target(14) - 1);
        }
        out.detail << " OUTEN off " << fixed((gate_off - command) * 1e9, 1) << " ns after the command, back "
                   << fixed((gate_on - command) * 1e6, 3) << " us after it; highest output frequency with OUTEN on "
                   << fixed(worst * 100, 3) << "% above the target";
        out.expect(worst <= 0.01, "no output frequency above the target +1% with OUTEN on");
        return out;
    }

    Outcome exact_count()
    {
        Outcome out;
        const int band = slowest_reaching(target(14));
        Stimulus stimulus;
        stimulus.fref = osc_.frequency(band, vmid()) / 14;
        int taken = 0;
        std::string found;
        for (int phase = 0; phase < 8; ++phase) {
            ColdStartOptions options;
            options.stimulus = stimulus;
            options.start_phase = phase;
            Session session = start_session(design_, options);
            session.loop->run_until(session.start + 2e-6);
            int result = -1;
            session.loop->reg({false, Registers::band_found, 0, &result});
            session.loop->run_until(session.loop->time() + 4 * session.loop->tref());
            taken += result == band;
            found += " " + std::to_string(result);
        }
        out.detail << " band " << band << " exactly at " << fixed(14 * stimulus.fref * 1e-9, 4)
                   << " GHz; found over eight start phases:" << found;
        out.expect(taken == 8, "band at the target taken at every start phase");
        return out;
    }

    Outcome registers()
    {
        Outcome out;
        ColdStartOptions options;
        options.run = 3e-6;
        Session session = start_session(design_, options);
        Loop& loop = *session.loop;
        double tref = loop.tref();
        loop.run_until(session.start + options.run);
        std::map<int, int> reads;
        for (int addr = 0; addr < 8; ++addr) {
            reads[addr] = -1;
            loop.reg({false, addr, 0, &reads[addr]});
        }
        loop.run_until(loop.time() + 12 * tref);
        auto lock = rises_of(loop, &LogicOut::lock);
        auto bias = rises_of(loop, &LogicOut::bias_en);
        double lock_cycles = lock.empty() || bias.empty() ? 0 : (lock.front() - bias.front()) / tref;
        out.detail << " status " << reads[Registers::status] << ", band " << reads[Registers::band_found] << ", trim "
                   << reads[Registers::trim_set] << ", lock time " << reads[Registers::lock_time] << " (x8 cycles, "
                   << fixed(lock_cycles, 0) << " seen), last count " << reads[Registers::last_count];
        out.expect((reads[Registers::status] & 7) == 1, "status: LOCK only");
        out.expect(((reads[Registers::status] >> 3) & 7) == 5, "status: state LOCKED");
        out.expect(reads[Registers::band_found] == loop.codes().band, "band register");
        out.expect(reads[Registers::trim_set] == loop.codes().trim, "trim register");
        out.expect(std::abs(reads[Registers::lock_time] * 8 - lock_cycles) <= 12, "lock time register");
        out.expect(reads[Registers::last_count] == 32, "last count is W");
        out.expect(reads[Registers::control] == Registers::control_word(14, true, false, false, false),
                   "control reads its reset value");

        // writes and reads back; the read-only registers keep their values
        std::map<int, int> back;
        loop.reg({true, Registers::manual_band, 21, nullptr});
        loop.reg({true, Registers::manual_trim, 10, nullptr});
        loop.reg({true, Registers::band_found, 3, nullptr});
        loop.reg({true, Registers::status, 0, nullptr});
        for (int addr : {Registers::manual_band, Registers::manual_trim, Registers::band_found, Registers::status}) {
            back[addr] = -1;
            loop.reg({false, addr, 0, &back[addr]});
        }
        loop.run_until(loop.time() + 12 * tref);
        out.detail << "; wrote and read back manual band " << back[Registers::manual_band] << ", manual trim "
                   << back[Registers::manual_trim];
        out.expect(back[Registers::manual_band] == 21 && back[Registers::manual_trim] == 10, "manual codes read back");
        out.expect(back[Registers::band_found] == reads[Registers::band_found] &&
                       back[Registers::status] == reads[Registers::status],
                   "read-only registers unchanged by writes");
        out.expect(loop.codes().lock && loop.codes().band == reads[Registers::band_found],
                   "lock and band undisturbed by manual writes without the enables");
        return out;
    }

    Outcome manual_codes()
    {
        Outcome out;
        int band = slowest_reaching(target(14));
        int trim = measured_trim(table_trim(design_, 14, band));
        ColdStartOptions options;
        options.writes = {{true, Registers::manual_band, band, nullptr},
                          {true, Registers::manual_trim, trim, nullptr},
                          {true, Registers::control, Registers::control_word(14, true, true, true, false), nullptr}};
        Session session = start_session(design_, options);
        Loop& loop = *session.loop;
        bool ok = run_to_lock(loop, session.start + 4e-6);
        out.detail << " band " << loop.codes().band << ", trim " << loop.codes().trim << ", LOCK " << ok;
        out.expect(ok, "lock with manual band and trim");
        out.expect(loop.codes().band == band && loop.codes().trim == trim, "manual codes applied");
        return out;
    }

    // the supply and the ring's temperature together: the search at one supply end with the ring at one end of
    // the range, then 100 us of ramp to the other supply end and the other end of the range. Each band's ring is
    // scaled by its own f(VMID) in the end's oscillator bench table over its f(VMID) at 25 C (temp_scale), so the
    // search sees the end's bank and the held band moves as the tables move it
    Outcome drift(bool cold_first)
    {
        Outcome out;
        double v0 = cold_first ? 0.735 : 0.665, v1 = cold_first ? 0.665 : 0.735;
        const BandMid& from = cold_first ? tables_.cold : tables_.hot;
        const BandMid& to = cold_first ? tables_.hot : tables_.cold;
        // 100 us of ramp keeps the pump's tracking current, and so the phase error, small
        const double ramp_start = 4e-6, ramp_end = 104e-6, stop = 106e-6;
        auto ramp = [=](double t, double a, double b) {
            double share = std::clamp((t - ramp_start) / (ramp_end - ramp_start), 0.0, 1.0);
            return a + share * (b - a);
        };
        auto ends = [cold_first](const TempScale& scale) {
            return cold_first ? std::make_pair(scale.cold, scale.hot) : std::make_pair(scale.hot, scale.cold);
        };
        Stimulus stimulus;
        stimulus.vdd = [=](double t) { return ramp(t, v0, v1); };
        stimulus.freq_scale = [=, scales = scales_](double t, int band) {
            auto [s0, s1] = ends(scales.at(band));
            return ramp(t, s0, s1);
        };
        Session session = locked(14, stimulus, out);
        Loop& loop = *session.loop;
        int band = loop.codes().band;
        auto [s0, s1] = ends(scales_.at(band));
        double vctrl_start = loop.vctrl();
        loop.run_until(stop);
        double vctrl = loop.vctrl(), vdd = loop.vdd();
        double margin = std::min(vctrl - window_margin, vdd - window_margin - vctrl);
        double error = max_abs_error(loop, stop - 20 * loop.tref(), stop);
        auto lols = rises_of(loop, &LogicOut::lol);
        if (!lols.empty())
            out.detail << " LOL at " << fixed(lols.front() * 1e6) << " us (VDD " << fixed(stimulus.vdd(lols.front()), 3)
                       << " V);";
        out.detail << " band " << band << " found at " << v0 << " V x" << fixed(s0, 4) << " (" << from.path
                   << " over " << tables_.room.path << "), VCTRL " << fixed(vctrl_start, 3) << " -> " << fixed(vctrl, 3)
                   << " V at " << v1 << " V x" << fixed(s1, 4) << " (" << to.path << " over " << tables_.room.path
                   << "), window margin " << fixed(margin * 1e3, 1) << " mV, phase error " << fixed(error * 1e12, 1)
                   << " ps";
        out.expect(loop.codes().lock && rises_of(loop, &LogicOut::lol).empty(), "lock held without LOL");
        out.expect(loop.codes().band == band, "no new search");
        out.expect(margin >= 0, "VCTRL inside the window");
        out.expect(error <= lock_limit, "phase error within 20 ps");
        return out;
    }

    // FAST through a cold start: low in reset and OFF, high for the 32 cycles of BIAS from the 5th rising REF
    // edge after the release, low from SEARCH to LOCKED
    Outcome fast_cold_start()
    {
        Outcome out;
        Session session = start_session(design_, ColdStartOptions{});
        Loop& loop = *session.loop;
        FastWatch watch(loop);
        bool locked = run_to_lock(loop, session.start + 4e-6);
        loop.run_until(loop.time() + 50 * loop.tref());
        out.expect(locked, "lock");
        auto pulses = fast_checks(loop, watch, {}, 1, out);
        long fifth = long(std::floor(session.start / loop.tref())) + 5;
        out.expect(!pulses.empty() && pulses.front().edge == fifth, "FAST rises on the 5th REF edge after the release");
        return out;
    }

    // EN low 12 cycles into the cold start's BIAS, which cuts FAST with the state, and on EN's return a whole BIAS;
    // after lock EN low for 8 cycles in LOCKED, and on its return a whole BIAS again
    Outcome fast_enable_toggle()
    {
        Outcome out;
        Session session = start_session(design_, ColdStartOptions{});
        Loop& loop = *session.loop;
        FastWatch watch(loop);
        const double tref = loop.tref();
        auto set_en = [&loop](bool level) {
            loop.pins().en = level;
            loop.eval_logic();
        };
        out.expect(run_until_level(loop, &LogicOut::fast, true, session.start + 12 * tref), "FAST on the cold start");
        loop.run_until(in_next_cycle(loop, loop.time() + 11 * tref, 0.6));
        set_en(false);
        loop.run_until(loop.time() + 6 * tref);
        out.expect(!loop.codes().bias_en && !loop.codes().fast, "OFF with EN low in BIAS");
        set_en(true);
        out.expect(run_to_lock(loop, loop.time() + 4e-6), "lock after EN's return in BIAS");
        loop.run_until(in_next_cycle(loop, loop.time() + 20 * tref, 0.6));
        set_en(false);
        loop.run_until(loop.time() + 8 * tref);
        out.expect(!loop.codes().bias_en && !loop.codes().fast, "OFF with EN low in LOCKED");
        set_en(true);
        out.expect(run_to_lock(loop, loop.time() + 4e-6), "lock after EN's return in LOCKED");
        loop.run_until(loop.time() + 50 * tref);
        auto pulses = fast_checks(loop, watch, {}, 3, out);
        out.expect(pulses.size() == 3 && pulses[0].state_after == FastWatch::off_state && pulses[0].cycles < 32,
                   "the BIAS cut by EN ends FAST with the state");
        return out;
    }

    // the relock command from LOCKED: a whole BIAS with FAST, a new search and lock
    Outcome fast_relock()
    {
        Outcome out;
        Session session = start_session(design_, ColdStartOptions{});
        Loop& loop = *session.loop;
        FastWatch watch(loop);
        out.expect(run_to_lock(loop, session.start + 4e-6), "first lock");
        loop.run_until(loop.time() + 20 * loop.tref());
        watch.send({true, Registers::control, Registers::control_word(14, true, false, false, true), nullptr});
        loop.run_until(loop.time() + 8 * loop.tref());
        out.expect(run_to_lock(loop, loop.time() + 4e-6), "lock after the relock command");
        loop.run_until(loop.time() + 50 * loop.tref());
        auto pulses = fast_checks(loop, watch, {}, 2, out);
        out.expect(pulses.size() == 2 && pulses[1].state_after != FastWatch::off_state,
                   "the relock's BIAS runs whole");
        return out;
    }

    // rst_n low 15 cycles into BIAS (FAST falls at once), then a cold start; rst_n low again in LOCKED, then a
    // cold start once more
    Outcome fast_reset()
    {
        Outcome out;
        Session session = start_session(design_, ColdStartOptions{});
        Loop& loop = *session.loop;
        FastWatch watch(loop);
        const double tref = loop.tref();
        std::vector<double> resets, releases;
        auto pulse_reset = [&](int cycles) {
            // asserted a tenth of a period after a rising edge, released in the middle of a later cycle
            loop.run_until(in_next_cycle(loop, loop.time(), 0.1));
            resets.push_back(loop.time());
            loop.pins().rst_n = false;
            loop.eval_logic();
            bool fast_at_once = loop.codes().fast;
            loop.run_until(loop.time() + (cycles + 0.5) * tref);
            releases.push_back(loop.time());
            loop.pins().rst_n = true;
            loop.eval_logic();
            return !fast_at_once;
        };
        out.expect(run_until_level(loop, &LogicOut::fast, true, session.start + 12 * tref), "FAST on the cold start");
        loop.run_until(loop.time() + 14.5 * tref);
        out.expect(loop.codes().fast, "FAST high 15 cycles into BIAS");
        out.expect(pulse_reset(3), "FAST low as rst_n falls in BIAS");
        out.expect(run_to_lock(loop, loop.time() + 4e-6), "lock after the reset in BIAS");
        loop.run_until(loop.time() + 20 * tref);
        out.expect(pulse_reset(3), "FAST low as rst_n falls in LOCKED");
        out.expect(run_to_lock(loop, loop.time() + 4e-6), "lock after the reset in LOCKED");
        loop.run_until(loop.time() + 50 * tref);
        auto pulses = fast_checks(loop, watch, resets, 3, out);
        out.expect(pulses.size() == 3 && pulses[0].state_after == FastWatch::off_state && pulses[0].cycles == 15,
                   "the BIAS cut by rst_n ends FAST after 15 cycles");
        // each release as the cold start's: the 5th rising REF edge after it
        bool fifth = pulses.size() == 3;
        for (size_t k = 0; fifth && k < releases.size(); ++k)
            fifth = pulses[k + 1].edge == long(std::floor(releases[k] / tref)) + 5;
        out.expect(fifth, "FAST rises on the 5th REF edge after each release");
        return out;
    }

    Design design_;
    OscTable osc_;
    TempTables tables_;
    std::map<int, TempScale> scales_;
    std::vector<std::pair<std::string, std::function<Outcome()>>> cases_;
};

}

int main(int argc, char** argv)
{
    auto wall = std::chrono::steady_clock::now();
    std::string params = std::string(PLL_SOURCE_DIR) + "/tests/cases/model_tt.txt";
    std::string netlist = std::string(PLL_SOURCE_DIR) + "/spice/lpf.sp";
    std::string tables;
    const char* usage = "usage: logic_bench [--params FILE] [--netlist FILE] --tables DIR\n";
    for (int k = 1; k < argc; k += 2) {
        std::string key = argv[k];
        if (k + 1 >= argc || (key != "--params" && key != "--netlist" && key != "--tables")) {
            std::cerr << usage;
            return 2;
        }
        (key == "--params" ? params : key == "--netlist" ? netlist : tables) = argv[k + 1];
    }
    if (tables.empty()) {
        std::cerr << "logic_bench: --tables DIR is required (the oscillator bench's tt tables at -40, 25 and 125 C)\n"
                  << usage;
        return 2;
    }
    try {
        Params parsed = read_params(params);
        FilterValues filter = read_filter(netlist, parsed.rscale, parsed.cscale);
        Bench bench({parsed, filter}, read_temp_tables(tables));
        std::cerr << "logic_bench: " << params << ", filter from " << netlist << ", ring temperature from "
                  << tables << "\n";
        int failures = bench.run();
        std::printf("failures = %d\n", failures);
        std::printf("run_s = %.3f\n", std::chrono::duration<double>(std::chrono::steady_clock::now() - wall).count());
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "logic_bench: " << error.what() << "\n";
        return 1;
    }
}
