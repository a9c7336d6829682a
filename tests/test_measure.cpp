// ----------------------------------------------------------------------------
// test_measure.cpp   known-answer tests of the loop measurements
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "../src/measure/edges.hpp"
#include "../src/measure/loop_figures.hpp"
#include "../src/measure/preset.hpp"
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

// Synthetic locked loop: reference at 50 MHz, feedback late by `lag`, output at
// N times with a periodic time error of `ripple` seconds amplitude.
reif::Waves synthetic_loop(int ratio, double lag, double ripple, int drop_output_edge, double supply_amps) {
    const double vdd = 1.8, reference_period = 20e-9, out_period = reference_period / ratio, step = 5e-12;
    const int cycles = 26;
    reif::Waves waves;
    for (double t = 0; t <= cycles * reference_period + 5e-9; t += step) waves.time.push_back(t);

    std::vector<double> reference_rises, feedback_rises, output_rises;
    for (int k = 0; k < cycles; ++k) {
        reference_rises.push_back(2e-9 + k * reference_period);
        feedback_rises.push_back(2e-9 + k * reference_period + lag);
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
    const auto short_count = reif::loop_figures(synthetic_loop(ratio, 0, 0, 25 * ratio - 30, 1e-3), ratio, 1.8, 20);
    check("missing output edge is not counted", !short_count.counted && short_count.output_edges == 20 * ratio - 1);

    // a wrong ratio is caught by the count
    check("wrong N is not counted", !reif::loop_figures(synthetic_loop(ratio, 0, 0, -1, 1e-3), 11, 1.8, 20).counted);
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

// Band table of a ring that follows f = base * segments / 3 * (1.7 - 0.7 band / 31) * (1 + 1.5 (v - 0.9)).
std::vector<reif::BandPoint> synthetic_bands(double base) {
    std::vector<reif::BandPoint> points;
    for (int coarse : {0, 1, 3})
        for (int band = 0; band < 32; ++band)
            for (double vctrl : {0.9, 0.846, 0.954}) {
                const int segments = 2 + (coarse & 1) + (coarse >> 1 & 1);
                points.push_back({coarse, band, vctrl,
                                  base * segments / 3.0 * (1.7 - 0.7 * band / 31.0) * (1 + 1.5 * (vctrl - 0.9))});
            }
    return points;
}

double synthetic_base(double hertz_at_coarse1_band18) { return hertz_at_coarse1_band18 / (1.7 - 0.7 * 18 / 31.0); }

void test_preset() {
    // 490 MHz at coarse 1 band 18, so 653 MHz at coarse 3 is the nearer one
    const double base = synthetic_base(490e6);
    const auto points = synthetic_bands(base);
    const auto choice = reif::search_band(points, 600e6, 18);
    check("coarse nearest the target", choice.coarse == 3);
    // 600 MHz at band 22.6: trials 18 (fast, kept), 26 (slow), 22 (fast, kept)
    check("search ends at band 22", choice.band == 22);

    const auto preset = reif::choose_preset(points, 3, 600e6, 0.846, 0.954, 12, 0.016, 2.55e6);
    check("preset band nearest the centre", preset.band == 23);
    const double f23 = base * 4 / 3.0 * (1.7 - 0.7 * 23 / 31.0);
    near("kvco of the band", preset.kvco, f23 * 1.5, 1.0);
    near("vctrl for the target", preset.vctrl, 0.9 + (600e6 / f23 - 1) / 1.5, 1e-6);
    const int units = static_cast<int>(std::lround(2 * M_PI * 12 * 2.55e6 / (f23 * 1.5 * 0.016)));
    check("icp_sel from the crossover", preset.icp_sel == units - 1 && units > 1);

    // other rings take the other coarse codes
    check("slow ring takes four segments", reif::search_band(synthetic_bands(synthetic_base(380e6)), 600e6, 18).coarse == 3);
    check("fast ring takes three segments", reif::search_band(synthetic_bands(synthetic_base(700e6)), 600e6, 18).coarse == 1);
    check("fastest ring takes two segments", reif::search_band(synthetic_bands(synthetic_base(850e6)), 600e6, 18).coarse == 0);

    throws("garbled band table fails", [] {
        std::istringstream text("1 18 0.9 nonsense\n");
        reif::read_band_points(text);
    });
    throws("missing band point fails", [] { reif::search_band({{1, 18, 0.9, 5e8}}, 600e6, 18); });

    // the search names the run it lacks, in the order the logic would make them
    std::vector<reif::BandPoint> partial;
    for (const auto& point : points)
        if (point.band == 18 && point.vctrl == 0.9) partial.push_back(point);
    std::vector<int> asked;
    for (int round = 0; round < 8; ++round) {
        try {
            reif::search_band(partial, 600e6, 18);
            break;
        } catch (const reif::MissingPoint& missing) {
            asked.push_back(missing.band);
            for (const auto& point : points)
                if (point.coarse == missing.coarse && point.band == missing.band && point.vctrl == 0.9)
                    partial.push_back(point);
        }
    }
    check("trials asked one at a time: 26 then 22", asked == std::vector<int>({26, 22}));
}

}  // namespace

int main() {
    test_crossings();
    test_phase_errors();
    test_loop();
    test_power();
    test_waves();
    test_preset();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
