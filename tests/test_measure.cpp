// ----------------------------------------------------------------------------
// test_measure.cpp   known-answer tests of the loop measurements
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "../src/measure/compare.hpp"
#include "../src/measure/edges.hpp"
#include "../src/measure/loop_figures.hpp"
#include "../src/measure/waves.hpp"

namespace {

int passed = 0, failed = 0;

void check(const std::string& name, bool good) {
    (good ? passed : failed)++;
    std::printf("%s %s\n", good ? "pass" : "FAIL", name.c_str());
}

void near(const std::string& name, double value, double expected, double tolerance) {
    const bool good = std::fabs(value - expected) <= tolerance;
    if (!good) std::printf("     %s: %.9g, expected %.9g +- %.3g\n", name.c_str(), value, expected, tolerance);
    check(name, good);
}

void throws(const std::string& name, const std::function<void()>& body) {
    bool thrown = false;
    try {
        body();
    } catch (const std::exception&) {
        thrown = true;
    }
    check(name, thrown);
}

// A square wave 0..vdd with linear edges of `edge` seconds, rising at the given times.
void add_square(std::vector<double>& value, const std::vector<double>& time, const std::vector<double>& rises,
                double high_time, double edge, double vdd) {
    value.assign(time.size(), 0.0);
    for (size_t i = 0; i < time.size(); ++i) {
        double level = 0;
        for (double rise : rises) {
            const double t = time[i] - rise;
            if (t < -edge / 2 || t > high_time + edge / 2) continue;
            const double up = std::clamp((t + edge / 2) / edge, 0.0, 1.0);
            const double down = std::clamp((high_time + edge / 2 - t) / edge, 0.0, 1.0);
            level = std::max(level, std::min(up, down));
        }
        value[i] = level * vdd;
    }
}

// Synthetic locked loop: reference at 50 MHz, feedback late by `lag` (by
// `early_lag` over the first 25 cycles), output at N times with a periodic time
// error of `ripple` seconds amplitude.
reif::Waves synthetic_loop(int ratio, double lag, double ripple, int drop_output_edge, double supply_amps,
                           double early_lag = NAN) {
    const double vdd = 1.8, reference_period = 20e-9, out_period = reference_period / ratio, step = 5e-12;
    const int cycles = 46;
    if (std::isnan(early_lag)) early_lag = lag;
    reif::Waves waves;
    for (double t = 0; t <= cycles * reference_period + 5e-9; t += step) waves.time.push_back(t);

    std::vector<double> reference_rises, feedback_rises, output_rises;
    for (int k = 0; k < cycles; ++k) {
        reference_rises.push_back(2e-9 + k * reference_period);
        feedback_rises.push_back(2e-9 + k * reference_period + (k < 25 ? early_lag : lag));
    }
    for (int k = 0; k < cycles * ratio; ++k) {
        if (k == drop_output_edge) continue;
        output_rises.push_back(2.1e-9 + k * out_period + ripple * std::sin(2 * M_PI * k / ratio));
    }
    std::vector<double> reference, feedback, output;
    add_square(reference, waves.time, reference_rises, reference_period / 2, 200e-12, vdd);
    add_square(feedback, waves.time, feedback_rises, reference_period / 2, 50e-12, vdd);
    add_square(output, waves.time, output_rises, out_period / 2, 40e-12, vdd);
    waves.columns["ref"] = reference;
    waves.columns["fb"] = feedback;
    waves.columns["out"] = output;
    waves.columns["isupply"] = std::vector<double>(waves.time.size(), supply_amps);
    return waves;
}

// Output edges of `cycles` reference cycles at N x 50 MHz from `start`, with a
// tone of `dbc` at `harmonic` times the reference rate and a quadratic drift
// reaching `drift` at the last edge.
std::vector<double> toned_edges(int ratio, int cycles, double dbc, double phase, double drift, double start = 6.8e-6,
                                int harmonic = 1) {
    const double period = 20e-9 / ratio;
    const double amplitude = 2 * std::pow(10, dbc / 20) * period / (2 * M_PI);
    const int count = ratio * cycles;
    std::vector<double> edges;
    for (int k = 0; k < count; ++k) {
        const double share = double(k) / (count - 1);
        edges.push_back(start + k * period + drift * share * share +
                        amplitude * std::cos(2 * M_PI * harmonic * k / ratio + phase));
    }
    return edges;
}

// Short run started in lock: `cycles` reference edges, output edges of
// toned_edges over the whole run less `drop_output_edge`, isupply 5 mA.
reif::Waves short_run(int ratio, int cycles, double dbc, double drift, int drop_output_edge) {
    const double vdd = 1.8, reference_period = 20e-9, step = 5e-12;
    reif::Waves waves;
    for (double t = 0; t <= 2e-9 + (cycles - 1) * reference_period + 5e-9; t += step) waves.time.push_back(t);

    std::vector<double> reference_rises;
    for (int k = 0; k < cycles; ++k) reference_rises.push_back(2e-9 + k * reference_period);
    auto output_rises = toned_edges(ratio, cycles, dbc, 0.4, drift, 2.1e-9);
    if (drop_output_edge >= 0) output_rises.erase(output_rises.begin() + drop_output_edge);

    std::vector<double> reference, output;
    add_square(reference, waves.time, reference_rises, reference_period / 2, 200e-12, vdd);
    add_square(output, waves.time, output_rises, reference_period / ratio / 2, 40e-12, vdd);
    waves.columns["ref"] = reference;
    waves.columns["out"] = output;
    waves.columns["isupply"] = std::vector<double>(waves.time.size(), 5e-3);
    return waves;
}

void test_crossings() {
    std::vector<double> time, value;
    for (int i = 0; i <= 1000; ++i) {
        time.push_back(i * 1e-12);
        value.push_back(std::sin(2 * M_PI * 5e9 * time.back()));  // 200 ps period
    }
    const auto rising = reif::crossings(time, value, 0.0, reif::Edge::rising, 0.1);
    const auto falling = reif::crossings(time, value, 0.0, reif::Edge::falling, 0.1);
    check("sine: five rising edges after the start", rising.size() == 4 || rising.size() == 5);
    near("sine: rising edge at 200 ps", rising.front(), 200e-12, 0.05e-12);
    near("sine: falling edge at 100 ps", falling.front(), 100e-12, 0.05e-12);

    // ringing at the threshold counts once
    std::vector<double> ring_time{0, 1, 2, 3, 4, 5, 6}, ring_value{0, 0.95, 0.85, 0.95, 1.8, 0.2, 0};
    check("ringing gives one edge", reif::crossings(ring_time, ring_value, 0.9, reif::Edge::rising, 0.18).size() == 1);
}

void test_phase_errors() {
    const double period = 20e-9;
    std::vector<double> reference{0, period, 2 * period};
    auto errors = reif::phase_errors(reference, {30e-12, period - 70e-12, 2 * period + 10e-12}, period);
    near("feedback late is positive", errors[0], 30e-12, 1e-16);
    near("feedback early is negative", errors[1], -70e-12, 1e-16);
    throws("reference edge with no feedback edge fails", [&] { reif::phase_errors(reference, {11e-9}, period); });
}

void test_loop() {
    const int ratio = 12;
    for (double lag : {40e-12, -75e-12}) {
        const auto waves = synthetic_loop(ratio, lag, 0, -1, 5e-3);
        const auto figures = reif::loop_figures(waves, ratio, 1.8, 20);
        check("counted at N = 12, lag " + std::to_string(lag * 1e12), figures.counted);
        near("lock error is |lag|, lag " + std::to_string(lag * 1e12), figures.lock_error_ps, std::fabs(lag) * 1e12, 0.5);
        near("mean error keeps the sign", figures.mean_error_ps, lag * 1e12, 0.5);
        near("power 5 mA at 1.8 V", figures.power_mw, 9.0, 1e-6);
        near("output at 600 MHz", figures.output_mhz, 600.0, 0.01);
    }

    // one ripple of known size: 1 ps at 600 MHz is 20 log10(pi 600e6 1e-12) = -54.49 dBc
    const auto rippled = reif::loop_figures(synthetic_loop(ratio, 0, 1e-12, -1, 1e-3), ratio, 1.8, 20);
    near("spur of a 1 ps ripple", rippled.spur_dbc, -54.49, 0.2);
    const auto doubled = reif::loop_figures(synthetic_loop(ratio, 0, 2e-12, -1, 1e-3), ratio, 1.8, 20);
    near("spur of a 2 ps ripple is 6 dB up", doubled.spur_dbc - rippled.spur_dbc, 6.02, 0.2);

    // worst of unequal errors, in both orders
    const double period = 20e-9;
    std::vector<double> reference{0, period};
    auto pick = [&](std::vector<double> fb) {
        double worst = 0;
        for (double e : reif::phase_errors(reference, fb, period)) worst = std::max(worst, std::fabs(e));
        return worst;
    };
    near("worst of +30 and -70 ps", pick({30e-12, period - 70e-12}), 70e-12, 1e-16);
    near("worst of -70 and +30 ps", pick({-70e-12, period + 30e-12}), 70e-12, 1e-16);

    // a missing output edge in the window withholds the figure
    const auto short_count = reif::loop_figures(synthetic_loop(ratio, 0, 0, 45 * ratio - 30, 1e-3), ratio, 1.8, 20);
    check("missing output edge is not counted", !short_count.counted && short_count.output_edges == 20 * ratio - 1);

    // the window before the last, unequal means in both orders
    for (double early : {-30e-12, 20e-12}) {
        const double late = -early / 2;
        const auto settling = reif::loop_figures(synthetic_loop(ratio, late, 0, -1, 1e-3, early), ratio, 1.8, 20);
        near("window before the last, " + std::to_string(early * 1e12), settling.previous_mean_ps, early * 1e12, 0.5);
        near("last window, " + std::to_string(early * 1e12), settling.mean_error_ps, late * 1e12, 0.5);
    }
    throws("one window is too short a run", [&] {
        auto waves = synthetic_loop(ratio, 0, 0, -1, 1e-3);
        reif::loop_figures(waves, ratio, 1.8, 30);
    });

    // a wrong ratio is caught by the count
    check("wrong N is not counted", !reif::loop_figures(synthetic_loop(ratio, 0, 0, -1, 1e-3), 11, 1.8, 20).counted);
}

void test_spur_fit() {
    const int ratio = 12, cycles = 10;
    const double drift = 50e-12;

    // known tones over a quadratic drift, two phases
    for (double dbc : {-60.0, -40.0}) {
        for (double phase : {0.0, 1.1}) {
            const auto edges = toned_edges(ratio, cycles, dbc, phase, drift);
            near("quadratic fit, " + std::to_string(int(dbc)) + " dBc, phase " + std::to_string(phase),
                 reif::spur_dbc_quadratic(edges, ratio), dbc, 0.5);
        }
    }
    const double single = reif::spur_dbc_quadratic(toned_edges(ratio, cycles, -60, 0.4, drift), ratio);
    const double twice = reif::spur_dbc_quadratic(toned_edges(ratio, cycles, -60 + 20 * std::log10(2.0), 0.4, drift), ratio);
    near("quadratic fit, twice the tone is 6 dB up", twice - single, 6.02, 0.1);
    near("quadratic fit, two cycles", reif::spur_dbc_quadratic(toned_edges(ratio, 2, -60, 0.4, drift), ratio), -60, 0.5);

    // the drift is what the quadratic term is for
    check("drift alone is no spur", reif::spur_dbc_quadratic(toned_edges(ratio, cycles, -400, 0, drift), ratio) < -150);
    check("a straight line misreads the drifted tone",
          std::fabs(reif::spur_dbc(toned_edges(ratio, cycles, -60, 0, drift), ratio) + 60) > 0.5);
    check("second harmonic is not the tone",
          reif::spur_dbc_quadratic(toned_edges(ratio, cycles, -40, 0.3, drift, 6.8e-6, 2), ratio) < -80);

    // straight-line fit, old answers
    near("straight line, -60 dBc tone", reif::spur_dbc(toned_edges(ratio, cycles, -60, 0, 0), ratio), -60, 0.2);
    near("straight line, -40 dBc tone", reif::spur_dbc(toned_edges(ratio, cycles, -40, 1.1, 0), ratio), -40, 0.2);

    throws("quadratic fit, too few edges", [&] {
        auto edges = toned_edges(ratio, 2, -60, 0, 0);
        edges.pop_back();
        reif::spur_dbc_quadratic(edges, ratio);
    });
    throws("quadratic fit, two edges a cycle", [&] { reif::spur_dbc_quadratic(toned_edges(2, 10, -60, 0, 0), 2); });
    throws("quadratic fit, edges running back", [&] {
        auto edges = toned_edges(ratio, cycles, -60, 0, 0);
        std::reverse(edges.begin(), edges.end());
        reif::spur_dbc_quadratic(edges, ratio);
    });
}

void test_spur_figures() {
    const int ratio = 12, cycles = 10;
    const auto edges = toned_edges(ratio, 12, -60, 0.4, 50e-12, 2.1e-9);
    for (double dbc : {-60.0, -40.0}) {
        const auto figures = reif::spur_figures(short_run(ratio, 12, dbc, 50e-12, -1), ratio, 1.8, cycles);
        const std::string label = "short run, " + std::to_string(int(dbc)) + " dBc";
        check(label + ", counted", figures.counted && figures.output_edges == cycles * ratio);
        near(label + ", spur", figures.spur_dbc, dbc, 0.5);
        near(label + ", power", figures.power_mw, 9.0, 1e-6);
    }
    const auto figures = reif::spur_figures(short_run(ratio, 12, -60, 50e-12, -1), ratio, 1.8, cycles);
    near("short run, output frequency", figures.output_mhz, (cycles * ratio - 1) / (edges[119] - edges[0]) * 1e-6, 1e-3);

    // window of the last whole cycles only
    check("dropped edge before the window is counted",
          reif::spur_figures(short_run(ratio, 13, -60, 50e-12, 5), ratio, 1.8, cycles).counted);
    const auto dropped = reif::spur_figures(short_run(ratio, 12, -60, 50e-12, 60), ratio, 1.8, cycles);
    check("dropped edge in the window is not counted", !dropped.counted && dropped.output_edges == cycles * ratio - 1 &&
                                                           dropped.spur_dbc == 0 && !dropped.why.empty());
    check("wrong N is not counted", !reif::spur_figures(short_run(ratio, 12, -60, 0, -1), 11, 1.8, cycles).counted);
    throws("short run, too few cycles", [&] { reif::spur_figures(short_run(ratio, 11, -60, 0, -1), ratio, 1.8, cycles); });
    throws("short run, missing isupply", [&] {
        auto waves = short_run(ratio, 12, -60, 0, -1);
        waves.columns.erase("isupply");
        reif::spur_figures(waves, ratio, 1.8, cycles);
    });
    throws("short run, missing out", [&] {
        auto waves = short_run(ratio, 12, -60, 0, -1);
        waves.columns.erase("out");
        reif::spur_figures(waves, ratio, 1.8, cycles);
    });
}

void test_lock_figures() {
    const int ratio = 12;
    for (double early : {-30e-12, 20e-12}) {
        auto waves = synthetic_loop(ratio, -early / 2, 0, -1, 1e-3, early);
        const auto full = reif::loop_figures(waves, ratio, 1.8, 20);
        waves.columns.erase("out");
        waves.columns.erase("isupply");
        const auto lock = reif::lock_figures(waves, 1.8, 20);
        const std::string label = ", early " + std::to_string(early * 1e12);
        check("no-output lock error" + label, lock.lock_error_ps == full.lock_error_ps);
        check("no-output last mean" + label, lock.mean_error_ps == full.mean_error_ps);
        check("no-output mean before" + label, lock.previous_mean_ps == full.previous_mean_ps);
        near("no-output mean before, known" + label, lock.previous_mean_ps, early * 1e12, 0.5);
    }
    throws("no-output, one window is too short a run", [&] {
        reif::lock_figures(synthetic_loop(ratio, 0, 0, -1, 1e-3), 1.8, 30);
    });
    throws("no-output, missing fb", [&] {
        auto waves = synthetic_loop(ratio, 0, 0, -1, 1e-3);
        waves.columns.erase("fb");
        reif::lock_figures(waves, 1.8, 20);
    });
}

void test_power() {
    std::vector<double> time{0, 1e-9, 2e-9, 3e-9, 4e-9}, current{0, 2e-3, 2e-3, 0, 0};
    near("trapezoid over a pulse", reif::mean_power(time, current, 1.0, 0, 4e-9), 1.0e-3, 1e-12);
    near("window inside the samples", reif::mean_power(time, current, 1.8, 1e-9, 2e-9), 3.6e-3, 1e-12);
    throws("window past the run fails", [&] { reif::mean_power(time, current, 1.8, 1e-9, 5e-9); });
}

void test_waves() {
    std::istringstream good("time v(ref) v(fb) v(out) isupply\n0 0 0 0 1e-3\n1e-9 1.8 0 0 1e-3\n");
    const auto waves = reif::read_waves(good, {"v(ref)", "isupply"});
    near("table value", waves.column("isupply")[1], 1e-3, 0);
    throws("missing column fails", [] {
        std::istringstream text("time v(ref)\n0 0\n1 1\n");
        reif::read_waves(text, {"v(fb)"});
    });
    throws("garbled number fails", [] {
        std::istringstream text("time a\n0 0\n1 1.8x\n");
        reif::read_waves(text, {"a"});
    });
    throws("short row fails", [] {
        std::istringstream text("time a b\n0 0 0\n1 1\n");
        reif::read_waves(text, {"a"});
    });
    throws("empty table fails", [] {
        std::istringstream text("");
        reif::read_waves(text, {"a"});
    });
    throws("time running backwards fails", [] {
        std::istringstream text("time a\n0 0\n2 1\n1 1\n");
        reif::read_waves(text, {"a"});
    });
}

// Loop response to a reference step of `step` at `step_at`, midway between
// reference edges: an error of -step at the next edge, decaying from there.
reif::Trace step_response(double step, double step_at, double delay, double offset, double sign = 1) {
    const double period = 20e-9, tau = 100e-9;
    reif::Trace trace;
    for (int k = 0; k < 120; ++k) {
        const double t = 10e-9 + k * period;
        const double since = t - step_at - delay;
        trace.time.push_back(t);
        trace.value.push_back(since > 0 ? sign * (-step * std::exp(-(since - period / 2) / tau) + offset) : 0.0);
    }
    return trace;
}

void test_compare() {
    const double step = 1e-9, step_at = 1e-6, until = 2.3e-6, period = 20e-9;
    const auto base = step_response(step, step_at, 0, 0);
    auto pct = [&](const reif::Trace& a, const reif::Trace& b) {
        return reif::compare_traces(a, b, step, step_at, until, period).worst_pct;
    };
    near("identical traces differ by 0", pct(base, base), 0, 1e-12);
    const auto offset = step_response(step, step_at, 0, 0.1 * step);
    near("10% offset gives 10", pct(base, offset), 10, 1e-9);
    near("10% offset, other order", pct(offset, base), 10, 1e-9);
    near("half the step gives 50", pct(base, step_response(step, step_at, 0, 0.5 * step)), 50, 1e-9);
    check("cycles after the step", reif::compare_traces(base, base, step, step_at, until, period).cycles == 65);

    // a response two cycles late: the first stepped cycle is 100% apart
    const auto late = step_response(step, step_at, 2 * period, 0);
    near("shifted trace", pct(base, late), 100, 1e-9);
    near("shifted trace, other order", pct(late, base), 100, 1e-9);

    // swapped sign doubles the step at the first cycle
    near("swapped sign", pct(base, step_response(step, step_at, 0, 0, -1)), 200, 1e-9);

    // worst of an early and a late difference, in both orders
    auto early_bump = base, late_bump = base;
    early_bump.value[50] += 0.3 * step;
    early_bump.value[100] += 0.15 * step;
    late_bump.value[50] += 0.15 * step;
    late_bump.value[100] += 0.3 * step;
    near("worst early difference", pct(base, early_bump), 30, 1e-9);
    near("worst late difference", pct(late_bump, base), 30, 1e-9);
    near("time of the worst", reif::compare_traces(base, late_bump, step, step_at, until, period).worst_time,
         base.time[100], 1e-15);

    // differences before the step do not count
    auto before = base;
    before.value[10] += 0.9 * step;
    near("difference before the step", pct(base, before), 0, 1e-12);

    // model time grid half a cycle off does not pair
    auto skewed = base;
    for (double& t : skewed.time) t += period / 2;
    throws("unpaired time grids fail", [&] { pct(base, skewed); });

    // a missing cycle, a short trace and bad arguments fail
    auto gap = base;
    gap.time.erase(gap.time.begin() + 70);
    gap.value.erase(gap.value.begin() + 70);
    throws("missing cycle fails", [&] { pct(base, gap); });
    throws("missing cycle fails, other order", [&] { pct(gap, base); });
    auto short_trace = base;
    short_trace.time.resize(90);
    short_trace.value.resize(90);
    throws("trace ending early fails", [&] { pct(base, short_trace); });
    throws("zero step fails", [&] { reif::compare_traces(base, base, 0, step_at, until, period); });

    // trace files
    std::istringstream good("time_s phase_error_s\n# model\n1e-8 -2e-11\n3e-8 1.5e-11\n");
    const auto read = reif::read_trace(good, "good");
    near("trace value", read.value[1], 1.5e-11, 0);
    throws("garbled trace fails", [] {
        std::istringstream text("1e-8 -2e-11\n3e-8 nan\n");
        reif::read_trace(text, "garbled");
    });
    throws("trace with three fields fails", [] {
        std::istringstream text("1e-8 -2e-11 0\n3e-8 1e-12 0\n");
        reif::read_trace(text, "wide");
    });
    throws("trace with time running back fails", [] {
        std::istringstream text("3e-8 0\n1e-8 0\n");
        reif::read_trace(text, "backwards");
    });
    throws("empty trace fails", [] {
        std::istringstream text("time_s phase_error_s\n");
        reif::read_trace(text, "empty");
    });
    throws("missing trace file fails", [] { reif::read_trace_file("no_such_trace.txt"); });
}

// vctrl 1 ns before each reference edge from the cycle before the release:
// held at start up to the release, then a straight move of `move` over 700 ns,
// held after it.
reif::Trace pull_in(double start, double move, double lead = 1.5e-9) {
    const double period = 20e-9, until = 700e-9;
    reif::Trace trace;
    for (int k = 0; k < 60; ++k) {
        const double t = -lead + k * period;
        trace.time.push_back(t);
        trace.value.push_back(start - move * std::clamp(t / until, 0.0, 1.0));
    }
    return trace;
}

void test_pullin() {
    const double until = 800e-9, period = 20e-9, move = 0.06;
    const auto base = pull_in(0.98, move);
    auto pct = [&](const reif::Trace& a, const reif::Trace& b) {
        return reif::compare_pullin(a, b, until, period, a.value.front()).worst_pct;
    };
    near("identical pull-ins differ by 0", pct(base, base), 0, 1e-12);
    const auto result = reif::compare_pullin(base, base, until, period, 0.98);
    near("the step is the release level less the level at lock", result.step, move, 1e-12);
    check("points from the release to lock", result.cycles == 41);

    // model a step behind the transistors, 2 ns against 1.5 ns ahead of the edge
    near("model grid 0.5 ns off pairs", pct(base, pull_in(0.98, move, 2e-9)), 0, 0.1);

    // 3 mV over the 60 mV move
    const auto offset = pull_in(0.983, move);
    near("3 mV off is 5%", pct(base, offset), 5, 1e-9);
    near("3 mV off, other order", pct(offset, base), 5, 1e-9);

    // the move of the first trace is the scale, so a swapped pair reads apart
    const auto half = pull_in(0.98, move / 2);
    near("half the move against the whole", pct(base, half), 50, 1e-9);
    near("the whole move against half", pct(half, base), 100, 1e-9);

    // a model moving the wrong way
    near("sign error", pct(base, pull_in(0.98, -move)), 200, 1e-9);

    // worst of an early and a late difference, in both orders
    auto early_bump = base, late_bump = base;
    early_bump.value[10] += 0.3 * move;
    early_bump.value[30] += 0.15 * move;
    late_bump.value[10] += 0.15 * move;
    late_bump.value[30] += 0.3 * move;
    near("worst early difference", pct(base, early_bump), 30, 1e-9);
    near("worst late difference", pct(late_bump, base), 30, 1e-9);
    near("time of the worst pull-in point", reif::compare_pullin(base, late_bump, until, period, 0.98).worst_time,
         base.time[30], 1e-15);

    // A release with the plate 30 mV above vctrl: vctrl jumps up 21 mV, falls
    // to 17 mV under its lock level and comes back. The scale is the plate's
    // 40 mV from the lock level, not vctrl's 10 mV net move.
    auto swing = base;
    for (size_t k = 0; k < swing.value.size(); ++k) {
        const double t = swing.time[k];
        swing.value[k] = t < 0 ? 0.918 : t < 60e-9 ? 0.939 : t < 300e-9 ? 0.891 : 0.908;
    }
    const auto swing_result = reif::compare_pullin(swing, swing, until, period, 0.948);
    near("step from the release level", swing_result.step, 0.040, 1e-12);
    auto swing_off = swing;
    swing_off.value[10] += 0.004;
    auto swing_pct = [&](const reif::Trace& a, const reif::Trace& b) {
        return reif::compare_pullin(a, b, until, period, 0.948).worst_pct;
    };
    near("4 mV over the 40 mV step is 10%", swing_pct(swing, swing_off), 10, 1e-9);
    near("same, other order", swing_pct(swing_off, swing), 10, 1e-9);
    throws("a release level at the lock level fails",
           [&] { reif::compare_pullin(swing, swing, until, period, 0.908); });

    // points after lock do not count
    auto after = base;
    after.value[45] += 0.5 * move;
    near("difference after lock", pct(base, after), 0, 1e-12);

    // bad traces fail
    auto skewed = base;
    for (double& t : skewed.time) t += period / 2;
    throws("unpaired pull-in grids fail", [&] { pct(base, skewed); });
    auto gap = base;
    gap.time.erase(gap.time.begin() + 20);
    gap.value.erase(gap.value.begin() + 20);
    throws("missing pull-in cycle fails", [&] { pct(base, gap); });
    throws("missing pull-in cycle fails, other order", [&] { pct(gap, base); });
    auto short_trace = base;
    short_trace.time.resize(30);
    short_trace.value.resize(30);
    throws("pull-in trace ending before lock fails", [&] { pct(base, short_trace); });
    auto late_start = base;
    late_start.time.erase(late_start.time.begin());
    late_start.value.erase(late_start.value.begin());
    throws("no point before the release fails", [&] { pct(late_start, late_start); });
    throws("no point before the release fails, model", [&] { pct(base, late_start); });
    const auto flat = pull_in(0.98, 0);
    throws("a flat transistor trace fails", [&] { pct(flat, base); });
    throws("lock within a cycle fails", [&] { reif::compare_pullin(base, base, 10e-9, period, 0.98); });

    // vctrl trace files
    std::istringstream good("time_s vctrl_v\n-1.5e-9 0.98\n1.85e-8 0.975\n");
    near("vctrl trace value", reif::read_trace(good, "good").value[1], 0.975, 0);
}

void test_sample_before() {
    // value = 0.9 V + 1 mV/ns, sampled 1 ns ahead of edges at 10, 30 and 50 ns
    std::vector<double> time, value;
    for (int k = 0; k <= 400; ++k) {
        time.push_back(k * 0.1e-9);
        value.push_back(0.9 + 1e6 * time.back());
    }
    const auto trace = reif::sample_before(time, value, {10e-9, 30e-9, 50e-9}, 1e-9, 10.5e-9);
    check("samples inside the run only", trace.time.size() == 2);
    near("sample time from the origin", trace.time[0], -1.5e-9, 1e-18);
    near("sample value 1 ns ahead", trace.value[0], 0.909, 1e-12);
    near("second sample", trace.value[1], 0.929, 1e-12);
    near("sample between time points", reif::sample_before(time, value, {10.05e-9, 20e-9}, 1e-9, 0).value[0],
         0.90905, 1e-12);
    throws("one edge inside the run fails", [&] { reif::sample_before(time, value, {10e-9, 60e-9}, 1e-9, 0); });
    throws("too few samples fail", [&] { reif::sample_before({0.0}, {0.9}, {1e-9, 2e-9}, 0, 0); });
}

}  // namespace

int main() {
    test_crossings();
    test_phase_errors();
    test_loop();
    test_spur_fit();
    test_spur_figures();
    test_lock_figures();
    test_power();
    test_waves();
    test_compare();
    test_pullin();
    test_sample_before();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
