#include "runs.h"

#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <memory>

namespace pll {

namespace {
const double pi = 3.14159265358979323846;
}

double target_of(const Params& params, int ratio)
{
    return ratio * params.fref;
}

std::vector<Pair> pairs_in_window(const Params& params)
{
    OscTable osc(params.osc);
    std::vector<Pair> pairs;
    for (int ratio : ratios)
        for (int band : osc.bands()) {
            auto vctrl = osc.lock_voltage(band, target_of(params, ratio), window_margin, params.vdd - window_margin);
            if (vctrl)
                pairs.push_back({ratio, band, *vctrl, osc.slope(band, *vctrl)});
        }
    return pairs;
}

Phases phase_errors_of(const Loop& loop, double from)
{
    // a REF edge within half a period of the run's end may still wait for its FB edge
    Phases phases;
    for (double edge : loop.ref_rises)
        if (edge >= from && edge <= loop.time() - loop.tref() / 2)
            phases.ref.push_back(edge);
    if (phases.ref.empty() || loop.fb_rises.empty())
        return phases;
    phases.errors = measure::phase_errors(phases.ref, loop.fb_rises);
    return phases;
}

double ColdStart::lock_us() const
{
    return (std::max(lock_rise, settled) - start) * 1e6;
}

Session start_session(const Design& design, const ColdStartOptions& options)
{
    Session session;
    session.ratio = options.ratio;
    session.logic = make_logic();
    Stimulus stimulus = options.stimulus;
    stimulus.osc_phase = options.start_phase / 4.0;
    session.loop = std::make_unique<Loop>(design.params, design.filter, stimulus);
    Loop& loop = *session.loop;
    double tref = loop.tref();

    std::vector<RegOp> writes = options.writes;
    if (options.ratio != 14)
        writes.insert(writes.begin(),
                      {true, Registers::control, Registers::control_word(options.ratio, true, false, false, false)});
    // a falling rst_n, so that the asynchronous resets see their edge
    loop.pins().rst_n = true;
    loop.pins().en = writes.empty();
    loop.attach(session.logic.get());
    loop.pins().rst_n = false;
    loop.eval_logic();

    // reset released between REF edges, four cycles in; the register block leaves reset two edges later
    double release = 4.25 * tref;
    loop.at(release, [](Loop& l) {
        l.pins().rst_n = true;
        l.eval_logic();
    });
    session.start = release;
    if (!writes.empty()) {
        loop.at(release + 2.5 * tref, [writes](Loop& l) {
            for (const auto& op : writes)
                l.reg(op);
        });
        session.start = release + (writes.size() + 5) * tref;
        loop.at(session.start, [](Loop& l) {
            l.pins().en = true;
            l.eval_logic();
        });
    }
    loop.run_until(session.start);
    return session;
}

ColdStart evaluate(const Session& session)
{
    const Loop& loop = *session.loop;
    ColdStart result;
    result.start = session.start;
    result.band = loop.codes().band;
    result.trim = loop.codes().trim;
    result.vctrl = loop.vctrl();
    result.cal_fail = loop.codes().cal_fail;

    bool lock = false;
    for (const auto& change : loop.changes) {
        if (change.codes.lock && !lock)
            result.lock_rise = change.time;
        lock = change.codes.lock;
    }
    if (!loop.codes().lock) {
        result.failure = "LOCK is low at the end of the run";
        return result;
    }

    Phases phases = phase_errors_of(loop, session.start);
    int last_out = -1;
    for (size_t k = 0; k < phases.errors.size(); ++k)
        if (std::abs(phases.errors[k]) > lock_limit)
            last_out = int(k);
    if (last_out + 1 >= int(phases.ref.size())) {
        result.failure = "phase error outside 20 ps at the end of the run";
        return result;
    }
    result.settled = phases.ref[last_out + 1];
    result.locked = true;
    return result;
}

ColdStart cold_start(const Design& design, const ColdStartOptions& options)
{
    Session session = start_session(design, options);
    session.loop->run_until(session.start + options.run);
    return evaluate(session);
}

ColdStartTrace cold_start_trace(const Design& design, const ColdStartOptions& options)
{
    Session session = start_session(design, options);
    Loop& loop = *session.loop;
    std::vector<double> vctrl_at(loop.ref_rises.size(), std::nan(""));
    loop.on_step = [&](double, double) {
        while (vctrl_at.size() < loop.ref_rises.size())
            vctrl_at.push_back(loop.vctrl());
    };
    loop.run_until(session.start + options.run);
    loop.on_step = nullptr;

    ColdStartTrace trace;
    trace.result = evaluate(session);
    double release = never;
    for (const auto& change : loop.changes)
        if (change.time >= session.start && !change.codes.hold) {
            release = change.time;
            break;
        }
    Phases phases = release < never ? phase_errors_of(loop, release) : Phases{};

    size_t change = 0, phase = 0;
    LogicOut codes;
    for (size_t k = 0; k < vctrl_at.size(); ++k) {
        double edge = loop.ref_rises[k];
        while (change < loop.changes.size() && loop.changes[change].time <= edge)
            codes = loop.changes[change++].codes;
        TraceRow row{edge, vctrl_at[k], codes, std::nan("")};
        if (phase < phases.ref.size() && phases.ref[phase] == edge)
            row.phase_error = phases.errors[phase++];
        if (edge >= session.start)
            trace.rows.push_back(row);
    }
    return trace;
}

int table_trim(const Design& design, int ratio, int band)
{
    ColdStartOptions options;
    options.ratio = ratio;
    options.writes = {{true, Registers::manual_band, band, nullptr},
                      {true, Registers::control, Registers::control_word(ratio, true, true, false, false), nullptr}};
    Session session = start_session(design, options);
    Loop& loop = *session.loop;
    double tref = loop.tref();
    // manual band: BIAS (32 cycles), then TRIM loads the table's entry
    loop.run_until(loop.time() + 40 * tref);
    int trim = -1;
    loop.reg({false, Registers::trim_set, 0, &trim});
    loop.run_until(loop.time() + 4 * tref);
    if (trim < 0 || trim > 31 || trim != loop.codes().trim)
        throw std::runtime_error("trim register read failed for ratio " + std::to_string(ratio) + ", band " +
                                 std::to_string(band));
    return trim;
}

Design scaled_gain(const Design& design, double gain_scale)
{
    if (!(gain_scale > 0))
        throw InputError("the gain scale must be positive");
    Design scaled = design;
    for (auto& row : scaled.params.pump) {
        row.up_slope *= gain_scale;
        row.dn_slope *= gain_scale;
    }
    return scaled;
}

StepResult step_run(const Design& unscaled, int ratio, int band, int trim, double vctrl, double phase_error,
                    int cycles, double gain_scale)
{
    const Design design = scaled_gain(unscaled, gain_scale);
    Stimulus stimulus;
    Loop loop(design.params, design.filter, stimulus);
    double tref = loop.tref();
    if (std::abs(phase_error) > tref / 4)
        throw InputError("phase error beyond a quarter of the REF period");
    LogicOut codes;
    codes.bias_en = true;
    codes.hold = true;
    codes.div_rstb = true;
    codes.band = band;
    codes.trim = trim;
    codes.mdiv = mdiv_of(ratio);
    loop.set_codes(codes);
    double first = 2 * tref;
    loop.preset_state(vctrl, first + phase_error);
    // HOLD released on REF's falling edge before the first compared edge
    loop.at(first - tref / 2, [](Loop& l) {
        LogicOut c = l.codes();
        c.hold = false;
        l.set_codes(c);
    });
    loop.run_until(first + (cycles - 0.5) * tref);

    StepResult result;
    result.phases = phase_errors_of(loop, first - tref / 4);
    result.settle_cycles = measure::settle_cycles(result.phases.errors, lock_limit);
    return result;
}

namespace {

// phi at `times` from (t, phi) samples in rising time, linear between them
std::vector<double> phase_at(const std::vector<std::pair<double, double>>& samples, const std::vector<double>& times)
{
    std::vector<double> phases;
    size_t k = 1;
    for (double t : times) {
        if (samples.size() < 2 || t < samples.front().first || t > samples.back().first)
            throw std::runtime_error("supply ripple: no phase sample around " + std::to_string(t * 1e9) + " ns");
        while (k + 1 < samples.size() && samples[k].first < t)
            ++k;
        const auto& [ta, pa] = samples[k - 1];
        const auto& [tb, pb] = samples[k];
        phases.push_back(tb > ta ? pa + (pb - pa) * (t - ta) / (tb - ta) : pb);
    }
    return phases;
}

// `make` builds a fresh session and `reach` runs it to the ripple's start, which it returns; both runs are made
// alike, so they stay identical until the ripple starts
RippleRun ripple_difference(const Design& design, int ratio, const RippleOptions& options,
                            const std::function<Session()>& make, const std::function<double(Session&)>& reach)
{
    double period = 1 / (ratio * design.params.fref);
    RippleRun run;
    std::vector<std::vector<double>> x;
    for (double amplitude : {ripple_v, 0.0}) {
        Session session = make();
        Loop& loop = *session.loop;
        double start = reach(session);
        Ripple ripple;
        ripple.amplitude = amplitude;
        ripple.hz = ripple_hz;
        ripple.start = start;
        ripple.ring = options.ring;
        ripple.div = options.div;
        ripple.out = options.out;
        loop.set_ripple(ripple);
        double from = start + options.lead, to = from + options.windows * ripple_window;
        if (run.t.empty()) {
            for (int k = 0; from + k * period < to - period / 2; ++k)
                run.t.push_back(from + k * period);
        } else if (run.t.front() != from) {
            throw std::runtime_error("supply ripple: the runs with and without the ripple reach it at different times");
        }
        std::vector<std::pair<double, double>> samples{{loop.time(), loop.phase()}};
        loop.on_step = [&](double t, double phase) {
            if (t >= from - 100e-12 && t <= to + 100e-12)
                samples.push_back({t, phase});
        };
        loop.run_until(to + 50e-12);
        loop.on_step = nullptr;
        if (session.logic && amplitude != 0 && (!loop.codes().lock || loop.codes().lol))
            run.failure = "lock lost during the supply ripple";
        std::vector<double> phases = phase_at(samples, run.t), errors;
        for (size_t k = 0; k < run.t.size(); ++k) {
            double converter = ripple.out && amplitude != 0
                                   ? ripple.answer(supply_answer(design.params, SupplyPath::out, loop.codes().band),
                                                   run.t[k])
                                   : 0.0;
            errors.push_back(phases[k] * period - run.t[k] - converter);
        }
        x.push_back(errors);
    }
    double low = never, high = -never, single_low = never, single_high = -never;
    for (size_t k = 0; k < run.t.size(); ++k) {
        run.error.push_back(x[0][k] - x[1][k]);
        low = std::min(low, run.error.back());
        high = std::max(high, run.error.back());
        single_low = std::min(single_low, x[0][k]);
        single_high = std::max(single_high, x[0][k]);
    }
    run.pp = high - low;
    run.single_pp = single_high - single_low;
    return run;
}

}

RippleRun ripple_run(const Design& design, int ratio, const RippleOptions& options)
{
    ColdStartOptions start;
    start.ratio = ratio;
    std::string failure;
    auto make = [&]() { return start_session(design, start); };
    auto reach = [&](Session& session) {
        Loop& loop = *session.loop;
        double limit = session.start + 8e-6;
        while (!loop.codes().lock && loop.time() < limit)
            loop.run_until(loop.time() + 50e-9);
        if (!loop.codes().lock)
            failure = "no lock within 8 us";
        return loop.time();
    };
    RippleRun run = ripple_difference(design, ratio, options, make, reach);
    if (!failure.empty())
        run.failure = failure;
    return run;
}

SupplyJitter supply_jitter(const Design& design, int ratio)
{
    SupplyJitter result;
    RippleOptions all, ring, div, out;
    ring.div = ring.out = false;
    div.ring = div.out = false;
    out.ring = out.div = false;
    for (auto [options, pp] : {std::pair{&all, &result.pp}, std::pair{&ring, &result.ring_pp},
                               std::pair{&div, &result.div_pp}, std::pair{&out, &result.out_pp}}) {
        RippleRun run = ripple_run(design, ratio, *options);
        *pp = run.pp;
        if (result.failure.empty())
            result.failure = run.failure;
    }
    return result;
}

RippleRun ripple_run_preset(const Design& design, int ratio, int band, int trim, double vctrl,
                            const RippleOptions& options, double ripple_start)
{
    auto make = [&]() {
        Session session;
        session.ratio = ratio;
        session.loop = std::make_unique<Loop>(design.params, design.filter, Stimulus{});
        Loop& loop = *session.loop;
        double tref = loop.tref();
        LogicOut codes;
        codes.bias_en = true;
        codes.hold = true;
        codes.div_rstb = true;
        codes.band = band;
        codes.trim = trim;
        codes.mdiv = mdiv_of(ratio);
        loop.set_codes(codes);
        loop.preset_state(vctrl, 2 * tref);
        loop.at(1.5 * tref, [](Loop& l) {
            LogicOut c = l.codes();
            c.hold = false;
            l.set_codes(c);
        });
        return session;
    };
    auto reach = [&](Session& session) {
        session.loop->run_until(ripple_start);
        return ripple_start;
    };
    return ripple_difference(design, ratio, options, make, reach);
}

double supply_jitter_preset(const Design& design, int ratio, int band, int trim, double vctrl)
{
    return ripple_run_preset(design, ratio, band, trim, vctrl, RippleOptions{}).pp;
}

SpurRun spur_run(const Design& design, int ratio, int band, int trim, double vctrl, double settle, int cycles)
{
    if (!(settle > 0) || cycles < 2)
        throw InputError("spur run: the settling must be positive and the window at least two cycles");
    Loop loop(design.params, design.filter, Stimulus{});
    double tref = loop.tref();
    LogicOut codes;
    codes.bias_en = true;
    codes.hold = true;
    codes.div_rstb = true;
    codes.band = band;
    codes.trim = trim;
    codes.mdiv = mdiv_of(ratio);
    loop.set_codes(codes);
    loop.preset_state(vctrl, 2 * tref);
    loop.at(1.5 * tref, [](Loop& l) {
        LogicOut c = l.codes();
        c.hold = false;
        l.set_codes(c);
    });
    // the window from a REF edge: REF rises at whole periods
    double start = std::ceil(settle / tref) * tref, stop = start + cycles * tref;
    std::vector<double> t, phase;
    loop.on_step = [&](double time, double cycles_now) {
        if (time >= start - tref) {
            t.push_back(time);
            phase.push_back(cycles_now);
        }
    };
    loop.run_until(stop + tref);

    SpurRun run;
    run.spur_dbc = measure::phase_spur_dbc(t, phase, 1 / tref, start, stop);
    Phases phases = phase_errors_of(loop, start - tref / 4);
    int counted = 0;
    for (size_t k = 0; k < phases.errors.size(); ++k)
        if (phases.ref[k] < stop - tref / 4) {
            run.static_error += phases.errors[k];
            ++counted;
        }
    if (counted != cycles)
        throw std::runtime_error("spur run: " + std::to_string(counted) + " REF edges compared in a window of " +
                                 std::to_string(cycles) + " cycles");
    run.static_error /= counted;
    return run;
}

SpurRun seed_spur_run(const Design& design, const PumpSeedRow& seed, int ratio, int band, int trim, double vctrl)
{
    if (seed.pump.trim != trim)
        throw InputError("mismatch seed " + std::to_string(seed.seed) + " was run at trim " +
                         std::to_string(seed.pump.trim) + ", the loop locks at trim " + std::to_string(trim));
    Design seeded = design;
    seeded.params.pump.assign(1, seed.pump);
    return spur_run(seeded, ratio, band, trim, vctrl);
}

LinearLoop linear_loop(const Design& design, int ratio, const Pair& pair, int trim)
{
    return {pump_at(design.params, trim).icp(), pair.kvco, double(ratio), design.filter.r1, design.filter.c1,
            design.filter.c2 + device_cap(design.params, pair.vctrl), 1 / design.params.fref};
}

int Registers::control_word(int ratio, bool enable, bool manual_band, bool manual_trim, bool relock)
{
    return (enable ? 1 : 0) | (mdiv_of(ratio) << 1) | (manual_band ? 8 : 0) | (manual_trim ? 16 : 0) |
           (relock ? 32 : 0);
}

}
