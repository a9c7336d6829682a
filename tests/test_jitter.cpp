// ----------------------------------------------------------------------------
// test_jitter.cpp   known answers for the jitter estimate
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include "../model/jitter.hpp"

using namespace reif;

namespace {

constexpr double pi = 3.14159265358979323846;
int failures = 0;

void check(bool good, const std::string& what) {
    if (!good) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void near(double value, double expected, double tolerance, const std::string& what) {
    bool good = std::fabs(value - expected) <= tolerance * std::fabs(expected);
    if (!good) std::printf("  %s: %.6g, expected %.6g\n", what.c_str(), value, expected);
    check(good, what);
}

void throws(const std::function<void()>& action, const std::string& what) {
    try {
        action();
    } catch (const TableError&) {
        return;
    }
    check(false, what + " did not throw");
}

std::string read(const std::string& path) {
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

LoopPoint typical() {
    LoopPoint p{};
    p.ratio = 12;
    p.ref_hz = 50e6;
    p.freq_hz = 600e6;
    p.kvco_hz_per_v = 1.8e9;
    p.icp_a = 7e-6;
    p.r_ohm = 16e3;
    p.c1_f = 50e-12;
    p.c2_f = 0.6e-12;
    p.reg_pole_hz = 30e6;
    p.temp_c = 27;
    p.vctrl_v = 0.9;
    p.coarse = 3;
    p.band = 22;
    p.icp_sel = 6;
    return p;
}

std::vector<double> grid(double low, double high, int count) {
    std::vector<double> f;
    for (int k = 0; k <= count; ++k) f.push_back(low * std::pow(high / low, double(k) / count));
    return f;
}

}  // namespace

int main(int argc, char** argv) {
    std::string cases = argc > 1 ? argv[1] : "tests/cases";

    // white floor and a 1/f^2 slope integrate to their closed forms
    {
        auto f = grid(1e3, 1e8, 50);
        std::vector<double> white(f.size(), 1e-12), slope;
        for (double x : f) slope.push_back(1e2 / (x * x));
        double expected = std::sqrt(1e-12 * (25e6 - 10e3)) / (2 * pi * 600e6) * 1e12;
        near(jitter::integrated_ps(f, white, 10e3, 25e6, 600e6), expected, 1e-6, "white floor rms");
        near(expected, 1.3262, 1e-3, "white floor closed form");
        double walk = std::sqrt(1e2 * (1 / 10e3 - 1 / 25e6)) / (2 * pi * 600e6) * 1e12;
        near(jitter::integrated_ps(f, slope, 10e3, 25e6, 600e6), walk, 1e-6, "1/f^2 rms");
        near(jitter::integrated_ps(f, white, 10e3, 25e6, 300e6), 2 * expected, 1e-6, "rms at half the carrier");
        throws([&] { jitter::integrated_ps(grid(20e3, 1e8, 10), std::vector<double>(11, 1.0), 10e3, 25e6, 6e8); },
               "integration below the samples");
        auto bad = white;
        bad[7] = -1;
        throws([&] { jitter::integrated_ps(f, bad, 10e3, 25e6, 6e8); }, "negative phase noise");
    }

    // filter: C1 + C2 at DC, R between the zero and the pole, C2 alone far above
    {
        double r = 16e3, c1 = 50e-12, c2 = 0.6e-12;
        auto low = jitter::filter_impedance(1.0, r, c1, c2);
        near(std::abs(low) * 2 * pi * 1.0 * (c1 + c2), 1.0, 1e-3, "filter at DC is C1 + C2");
        near(std::arg(low), -pi / 2, 1e-3, "filter at DC is capacitive");
        auto high = jitter::filter_impedance(10e9, r, c1, c2);
        near(std::abs(high) * 2 * pi * 10e9 * c2, 1.0, 1e-3, "filter far above the pole is C2");
        auto middle = jitter::filter_impedance(2e6, r, c1, c2);
        near(middle.real(), r, 0.1, "filter between zero and pole is R");
    }

    // loop gain: type 2 at low frequency, Icp Kvco / (N (C1 + C2) w^2)
    {
        auto p = typical();
        double f = 1e3, w = 2 * pi * f;
        auto g = jitter::open_loop_gain(p, f);
        near(std::abs(g), p.icp_a * p.kvco_hz_per_v / (p.ratio * (p.c1_f + p.c2_f) * w * w), 1e-3, "loop gain at 1 kHz");
        near(std::fabs(std::arg(g)), pi, 0.01, "loop gain phase at 1 kHz");
        auto doubled = p;
        doubled.icp_a *= 2;
        near(std::abs(jitter::open_loop_gain(doubled, 2e6)), 2 * std::abs(jitter::open_loop_gain(p, 2e6)), 1e-9,
             "loop gain follows Icp");
        auto sampled = p;
        sampled.ref_hz = 1e15;
        auto ratio = jitter::open_loop_gain(p, 2e6) / jitter::open_loop_gain(sampled, 2e6);
        near(std::abs(ratio), 1.0, 1e-9, "sampling delay keeps the gain");
        near(std::arg(ratio), -pi * 2e6 / p.ref_hz, 1e-6, "sampling delay of half a reference cycle");
    }

    // ring: constant sensitivity, and a sine whose mean cancels the flicker
    {
        std::vector<double> constant(16, 2e12), sine, shifted, white(16, 1e-24), flicker(16, 1e-18);
        for (int k = 0; k < 16; ++k) {
            sine.push_back(2e12 * std::sin(2 * pi * k / 16));
            shifted.push_back(2e12 * (1 + std::sin(2 * pi * k / 16)));
        }
        auto flat = jitter::ring_noise(constant, white, flicker, 4);
        near(flat.white, 4 * 4e24 * 1e-24 / (4 * pi * pi), 1e-9, "ring white, constant sensitivity");
        near(flat.flicker, 4 * 4e24 * 1e-18 / (4 * pi * pi), 1e-9, "ring flicker, constant sensitivity");
        auto odd = jitter::ring_noise(sine, white, flicker, 4);
        near(odd.white, 0.5 * flat.white, 1e-9, "ring white, sine sensitivity");
        check(odd.flicker < 1e-12 * flat.flicker, "ring flicker cancels for a sine sensitivity");
        near(jitter::ring_noise(shifted, white, flicker, 4).flicker, flat.flicker, 1e-9, "ring flicker from the mean");
        throws([&] { jitter::ring_noise(constant, std::vector<double>(15, 1e-24), flicker, 4); }, "ring phases differ");
    }

    // whole estimate on a synthetic table: only the regulator is loud, and the loop gain is tiny
    {
        auto table = Table::read(cases + "/jitter_regulator_only.txt");
        auto p = typical();
        p.icp_a = 1e-15;
        p.reg_pole_hz = 50e3;  // the regulator's own noise is at its output, after the pole
        auto sources = jitter_by_source(table, p, "");
        check(sources.size() == 5, "five sources");
        double expected = std::sqrt(p.kvco_hz_per_v * p.kvco_hz_per_v * 1e-16 * (1 / 10e3 - 1 / 25e6)) /
                          (2 * pi * p.freq_hz) * 1e12;
        for (const auto& source : sources) {
            if (source.name == "regulator")
                near(source.rms_ps, expected, 2e-3, "regulator alone, open loop");
            else
                check(source.rms_ps < 1e-3 * expected, source.name + " is quiet");
        }
        double moved = 0, left = 0;
        for (const auto& source : jitter_by_source(Table::read(cases + "/jitter_bias_only.txt"), p, "")) {
            if (source.name == "bias") moved = source.rms_ps;
            if (source.name == "regulator") left = source.rms_ps;
        }
        near(moved, expected, 2e-3, "regulator noise from the bias counts as bias");
        check(left < 1e-3 * expected, "nothing is left for the regulator");
        auto cold = p;
        cold.temp_c = -40;
        throws([&] { jitter_by_source(table, cold, ""); }, "a temperature the table lacks");
        auto pump = p;
        pump.icp_sel = 15;
        throws([&] { jitter_by_source(table, pump, ""); }, "an icp_sel the table lacks");
        auto none = p;
        none.kvco_hz_per_v = 0;
        throws([&] { jitter_by_source(table, none, ""); }, "zero Kvco");
    }

    // the resistor's noise is suppressed by the loop below crossover and by C2 above it
    {
        auto table = Table::read(cases + "/jitter_regulator_only.txt");
        auto p = typical();
        std::string psd = "build/test_jitter_psd.txt";
        auto sources = jitter_by_source(table, p, psd);
        auto text = read(psd);
        check(text.find("# freq_hz pump resistor regulator bias ring total") != std::string::npos, "PSD file header");
        std::istringstream lines(text);
        int rows = 0;
        for (std::string line; std::getline(lines, line);)
            if (!line.empty() && line[0] != '#') ++rows;
        check(rows > 500, "PSD file rows");
        double closed = 0;
        for (const auto& source : sources)
            if (source.name == "regulator") closed = source.rms_ps;
        p.icp_a = 1e-15;
        double open = 0;
        for (const auto& source : jitter_by_source(table, p, ""))
            if (source.name == "regulator") open = source.rms_ps;
        check(closed < 0.5 * open, "the loop suppresses the regulator's low-frequency noise");
    }

    // pump alone: white noise gated by the reset pulse is duty times as large in band
    {
        auto table = Table::read(cases + "/jitter_pump_only.txt");
        auto p = typical();
        std::string psd = "build/test_jitter_pump.txt";
        jitter_by_source(table, p, psd);
        std::ifstream file(psd);
        double f = 0, pump = 0;
        for (std::string line; std::getline(file, line);)
            if (!line.empty() && line[0] != '#') {
                std::istringstream(line) >> f >> pump;
                break;
            }
        double duty = 3e-10 * p.ref_hz;
        double in_band = std::pow(2 * pi * p.ratio / p.icp_a, 2) * duty * 1e-22;
        near(f, 10e3, 1e-9, "PSD file starts at 10 kHz");
        near(std::pow(10, pump / 10) * 2, in_band, 1e-2, "pump in band");
    }

    // garbled and incomplete tables fail
    for (const char* name : {"jitter_no_regulator.txt", "jitter_phases_differ.txt", "jitter_short_band.txt"}) {
        throws([&] { jitter_by_source(Table::read(cases + "/" + name), typical(), ""); }, name);
    }
    throws([&] { Table::read(cases + "/jitter_garbled.txt"); }, "jitter_garbled.txt");

    if (failures) {
        std::printf("test_jitter: %d failed\n", failures);
        return 1;
    }
    std::printf("test_jitter: all passed\n");
    return 0;
}
