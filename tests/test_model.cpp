// ----------------------------------------------------------------------------
// test_model.cpp   known-answer tests of the loop model
// ----------------------------------------------------------------------------
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "analog.hpp"
#include "figures.hpp"
#include "loop.hpp"
#include "solve.hpp"

using namespace reif;

namespace {

int failures = 0, checks = 0;
std::string cases;

void check(bool good, const std::string& what) {
    ++checks;
    if (!good) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void near(double got, double want, double tolerance, const std::string& what) {
    bool good = std::isfinite(got) && std::fabs(got - want) <= tolerance;
    ++checks;
    if (!good) {
        ++failures;
        std::printf("FAIL %s: got %.9g, want %.9g within %.3g\n", what.c_str(), got, want, tolerance);
    }
}

void throws(const std::function<void()>& action, const std::string& fragment, const std::string& what) {
    ++checks;
    try {
        action();
    } catch (const std::exception& error) {
        if (std::string(error.what()).find(fragment) != std::string::npos) return;
        ++failures;
        std::printf("FAIL %s: message '%s' lacks '%s'\n", what.c_str(), error.what(), fragment.c_str());
        return;
    }
    ++failures;
    std::printf("FAIL %s: no error\n", what.c_str());
}

std::string text_of(const std::string& path) {
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// Runge-Kutta reference for the filter with a preset path, independent of Filter::plan.
void integrate(double r, double c1, double c2, double current, double g_preset, double v_preset, double seconds,
               double& v, double& v1) {
    int steps = 200000;
    double h = seconds / steps;
    auto derivative = [&](double x, double y, double& dx, double& dy) {
        double through = (x - y) / r;
        dx = (current + g_preset * (v_preset - x) - through) / c2;
        dy = through / c1;
    };
    for (int i = 0; i < steps; ++i) {
        double k1x, k1y, k2x, k2y, k3x, k3y, k4x, k4y;
        derivative(v, v1, k1x, k1y);
        derivative(v + 0.5 * h * k1x, v1 + 0.5 * h * k1y, k2x, k2y);
        derivative(v + 0.5 * h * k2x, v1 + 0.5 * h * k2y, k3x, k3y);
        derivative(v + h * k3x, v1 + h * k3y, k4x, k4y);
        v += h * (k1x + 2 * k2x + 2 * k3x + k4x) / 6;
        v1 += h * (k1y + 2 * k2y + 2 * k3y + k4y) / 6;
    }
}

// ----------------------------------------------------------------------------
// Filter and regulator
// ----------------------------------------------------------------------------
void test_filter_step() {
    // current step into R, C1, C2 from rest, against the circuit's closed form
    const double r = 16e3, c1 = 50e-12, c2 = 0.6e-12, current = 7e-6;
    const double total = c1 + c2, tau = r * c1 * c2 / total;
    Filter filter;
    filter.r = r;
    filter.c1 = c1;
    filter.c2 = c2;
    double elapsed = 0;
    for (double piece : {0.1e-9, 0.3e-9, 1.7e-9, 5e-9, 13e-9}) {
        Expo v, plate;
        filter.plan(current, 0, 0, v, plate);
        filter.v = v.at(piece);
        filter.v1 = plate.at(piece);
        elapsed += piece;
        double want = current * elapsed / total + current * r * c1 * c1 / (total * total) * (1 - std::exp(-elapsed / tau));
        near(filter.v, want, 1e-12 + 1e-9 * want, "filter step at " + std::to_string(elapsed * 1e9) + " ns");
    }
    // the C1 plate carries the rest of the charge
    near(c2 * filter.v + c1 * filter.v1, current * elapsed, 1e-9 * current * elapsed, "filter step charge");

    // a 20 ns step against a Runge-Kutta run
    double v = 0, v1 = 0;
    integrate(r, c1, c2, current, 0, 0, 20e-9, v, v1);
    Filter fresh = Filter{r, c1, c2, 0, 0};
    Expo vt, pt;
    fresh.plan(current, 0, 0, vt, pt);
    near(vt.at(20e-9), v, 1e-7 * v, "filter step against Runge-Kutta");
}

void test_filter_preset() {
    // preset through 11 kOhm towards 0.9 V from 0.85 V with the plate at 0.8 V
    const double r = 16e3, c1 = 50e-12, c2 = 0.6e-12, g = 1 / 11e3;
    for (double seconds : {3e-9, 200e-9, 2e-6}) {
        Filter filter{r, c1, c2, 0.85, 0.80};
        Expo v, plate;
        filter.plan(2e-6, g, 0.9, v, plate);
        double x = 0.85, y = 0.80;
        integrate(r, c1, c2, 2e-6, g, 0.9, seconds, x, y);
        near(v.at(seconds), x, 1e-9, "preset vctrl at " + std::to_string(seconds * 1e9) + " ns");
        near(plate.at(seconds), y, 1e-9, "preset plate at " + std::to_string(seconds * 1e9) + " ns");
    }
    // settles at the preset plus I / g, with no current left in R
    Filter filter{r, c1, c2, 0.85, 0.80};
    Expo v, plate;
    filter.plan(2e-6, g, 0.9, v, plate);
    near(v.at(1e-3), 0.9 + 2e-6 * 11e3, 1e-12, "preset final value");
    near(plate.at(1e-3), 0.9 + 2e-6 * 11e3, 1e-12, "preset final plate");
}

void test_charge_packet() {
    // a packet lands on C2 and then spreads over C1 + C2
    const double charge = 1e-13;
    Filter filter{16e3, 50e-12, 0.6e-12, 0.9, 0.9};
    filter.inject(charge);
    near(filter.v - 0.9, charge / 0.6e-12, 1e-12, "packet on C2");
    Expo v, plate;
    filter.plan(0, 0, 0, v, plate);
    near(v.at(1e-6) - 0.9, charge / 50.6e-12, 1e-12, "packet spread over C1 + C2");
    near(v.at(1e-6) - 0.9, charge / 0.6e-12 * 0.6 / 50.6, 1e-12, "packet share");
}

void test_regulator() {
    // first-order pole following a ramp and an exponential
    const double rate = 6.283185307179586 * 52e6;
    Expo input;
    input.a = 0.9;
    input.b = 1e5;
    input.c[0] = 0.01;
    input.rate[0] = -2e8;
    Expo out = follow(input, -0.005, rate, 0.8);
    // Runge-Kutta on dy/dt = rate (input + shift - y)
    double y = 0.8, t = 0, h = 1e-12;
    for (int i = 0; i < 50000; ++i) {
        auto f = [&](double time, double value) { return rate * (input.at(time) - 0.005 - value); };
        double k1 = f(t, y), k2 = f(t + h / 2, y + h * k1 / 2), k3 = f(t + h / 2, y + h * k2 / 2), k4 = f(t + h, y + h * k3);
        y += h * (k1 + 2 * k2 + 2 * k3 + k4) / 6;
        t += h;
    }
    near(out.at(t), y, 1e-10, "regulator against Runge-Kutta");
    near(out.at(0), 0.8, 1e-15, "regulator start");
    // integral of the rail
    double sum = 0;
    int count = 100000;
    for (int i = 0; i < count; ++i) sum += out.at((i + 0.5) * t / count) * t / count;
    near(out.integral(t), sum, 1e-6 * sum, "rail integral");
}

// ----------------------------------------------------------------------------
// Ring and divider
// ----------------------------------------------------------------------------
void test_divider_count() {
    Table table = Table::read(cases + "/model_flat_ring.txt");
    for (int ratio : {8, 11, 12}) {
        Loop loop(table, ratio, 27, Drive::direct);
        loop.reset();
        Controls controls;
        controls.bias_en = controls.ldo_en = controls.div_rstb = true;
        controls.coarse = 1;
        controls.band = 16;
        controls.n = ratio;
        loop.set_controls(controls);
        loop.set_vctrl(0.9);
        std::vector<double> edges;
        loop.on_edge([&](const Edge& edge) { edges.push_back(edge.time_s); });
        double start = loop.time_s();
        loop.run_time(2e-6);
        double spacing = ratio / 480e6;
        long want = long(std::floor((2e-6 - 350e-12) / spacing));
        check(long(edges.size()) == want, "divided edges at N " + std::to_string(ratio) + ": " +
                                              std::to_string(edges.size()) + " of " + std::to_string(want));
        if (edges.size() < 2) continue;
        near(edges.front() - start, spacing + 350e-12, 1e-15, "first divided edge at N " + std::to_string(ratio));
        near((edges.back() - edges.front()) / (edges.size() - 1), spacing, 1e-16,
             "divided period at N " + std::to_string(ratio));
    }
}

void test_phase_sign() {
    // A reference that comes 1 ns later makes the feedback 1 ns earlier against it.
    Table table = Table::read(cases + "/model_flat_ring.txt");
    Loop loop(table, 10, 27, Drive::direct);
    loop.reset();
    Controls controls;
    controls.bias_en = controls.ldo_en = controls.div_rstb = true;
    controls.coarse = 1;
    controls.n = 10;
    loop.set_controls(controls);
    loop.set_vctrl(0.9);
    loop.run_time(100e-9);
    std::vector<Edge> edges;
    loop.on_edge([&](const Edge& edge) { edges.push_back(edge); });
    loop.set_reference_step(1e-6, 1e-9);
    loop.run_time(2e-6);
    // ring 480 MHz, N 10: 48 MHz against 50 MHz, so the error drifts 0.8333 ns a cycle
    bool found = false;
    for (size_t i = 1; i < edges.size(); ++i) {
        if (edges[i - 1].reference_s < 1e-6 && edges[i].reference_s > 1e-6 &&
            edges[i].reference_index == edges[i - 1].reference_index + 1) {
            double drift = 1 / 48e6 - 1 / 50e6;
            near(edges[i].phase_error_s - edges[i - 1].phase_error_s, drift - 1e-9, 1e-15, "reference step sign");
            found = true;
        }
    }
    check(found, "reference step seen");
}

// ----------------------------------------------------------------------------
// Phase modulation measurement
// ----------------------------------------------------------------------------
void test_tone_fit() {
    // a discrete first-order system y[k] = y[k-1] + a (x[k] - y[k-1]) against its transfer function
    const double a = 0.2, sample = 20e-9;
    for (double f : {0.3e6, 1.7e6, 4.1e6}) {
        std::vector<double> time, input, output;
        double y = 0;
        for (int k = 0; k < 6000; ++k) {
            double t = k * sample;
            double x = 50e-12 * std::sin(6.283185307179586 * f * t) + 3e-10;
            y += a * (x - y);
            if (k >= 2000) {
                time.push_back(t);
                input.push_back(x);
                output.push_back(y);
            }
        }
        std::complex<double> measured = fit_tone(time, output, f) / fit_tone(time, input, f);
        std::complex<double> z = std::polar(1.0, 6.283185307179586 * f * sample);
        std::complex<double> want = a / (1.0 - (1 - a) / z);
        near(std::abs(measured), std::abs(want), 1e-4 * std::abs(want), "first-order magnitude at " + std::to_string(f));
        near(std::arg(measured), std::arg(want), 1e-4, "first-order phase at " + std::to_string(f));
    }
    // amplitude and phase of a bare tone
    std::vector<double> time, value;
    for (int k = 0; k < 1000; ++k) {
        time.push_back(k * 1e-9);
        value.push_back(2.0 * std::cos(6.283185307179586 * 3e6 * k * 1e-9 + 0.5) + 1.0 + 1e6 * k * 1e-9);
    }
    auto tone = fit_tone(time, value, 3e6);
    near(std::abs(tone), 2.0, 1e-9, "tone amplitude");
    near(std::arg(tone), 0.5, 1e-9, "tone phase");
    throws([] { fit_tone({0, 1}, {0, 1}, 1); }, "eight points", "tone fit with two points");
}

void test_first_order_loop() {
    // C1 of 1 uF leaves the proportional path alone: H = G / (1 + G) with
    // G = K / (s (1 + s R C2) (1 + s / regulator pole)) and K = Icp R Kvco / N
    // = 1.6e6 /s (closed-loop pole 254.6 kHz).
    Table table = Table::read(cases + "/model_linear_ring.txt");
    Loop loop(table, 10, 27, Drive::direct);
    loop.reset();
    Controls controls;
    controls.bias_en = controls.ldo_en = controls.div_rstb = controls.pump_en = true;
    controls.coarse = 1;
    controls.n = 10;
    controls.icp_sel = 0;
    loop.set_controls(controls);
    loop.set_vctrl(0.9);
    loop.run_cycles(2000);
    near(loop.phase_error_s(), 0, 1e-12, "first-order loop locked at zero error");
    const double gain = 1e-6 * 16e3 * 1e9 / 10, pole = 1 / (16e3 * 0.6e-12), regulator = 6.283185307179586 * 50e6;
    for (double f : {0.1e6, 0.2546e6, 1.0e6}) {
        std::complex<double> s(0, 6.283185307179586 * f);
        std::complex<double> open = gain / (s * (1.0 + s / pole) * (1.0 + s / regulator));
        std::complex<double> want = open / (1.0 + open);
        std::complex<double> got = phase_response(loop, f, 50e-12, 400, 500);
        near(std::abs(got), std::abs(want), 0.01 * std::abs(want), "first-order loop magnitude at " + std::to_string(f));
        near(std::arg(got), std::arg(want), 0.02, "first-order loop phase at " + std::to_string(f));
    }
}

void test_load_offset() {
    // vreg = vctrl + offset(iring(vreg)) with d offset / d vreg = -0.2, so the
    // rail moves 1 / 1.2 V a volt of vctrl, and 500 MHz needs vreg = vctrl = 0.9 V.
    Table table = Table::read(cases + "/model_load_offset.txt");
    Analog analog(table);
    near(analog.rail(1, 0, 0.9, 27), 0.9, 1e-9, "rail at the balance point");
    near(analog.rail(1, 0, 0.912, 27) - 0.9, 0.010, 1e-6, "rail gain 1 / 1.2");
    near(analog.offset_slope(1, 0, 0.9, 27), -0.2, 1e-9, "offset slope");

    Loop loop(table, 10, 27, Drive::direct);
    loop.reset();
    Controls controls;
    controls.bias_en = controls.ldo_en = controls.div_rstb = controls.pump_en = true;
    controls.coarse = 1;
    controls.n = 10;
    controls.icp_sel = 6;
    loop.set_controls(controls);
    loop.set_vctrl(0.9);
    loop.run_cycles(500);
    near(kvco(loop), 1e9 / 1.2, 1e6, "Kvco through the regulator");

    // A held offset taken while a pump pulse moves the rail would leave vctrl
    // off its balance point; the linearised one settles back onto it.
    loop.set_reference_step(loop.time_s() + 100e-9, 2e-9);
    loop.run_time(30e-6);
    near(loop.vreg(), 0.9, 2e-6, "rail back at 0.9 V after a step");
    near(loop.vctrl(), 0.9, 5e-5, "vctrl back at its balance point after a step");
}

// ----------------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------------
void test_tables() {
    throws([] { Table::read(cases + "/model_no_such_table.txt"); }, "cannot be read", "missing table");
    throws([] { Table::read(cases + "/model_short_row.txt"); }, "model_short_row.txt:5: row has 1 values",
           "short row");
    throws([] { Table::read(cases + "/model_garbled.txt"); }, "model_garbled.txt:4: not a number", "garbled number");

    std::string text = text_of(cases + "/model_tt_hand.txt");
    std::string without = text.substr(0, text.find("table window")) + text.substr(text.find("table divider"));
    throws([&] { Analog analog(Table::parse(without, "no-window")); }, "no table window", "table without window");
    std::string renamed = text;
    renamed.replace(renamed.find("hyst_v"), 6, "hysteresis");
    throws([&] { Analog analog(Table::parse(renamed, "renamed")); }, "no column hyst_v", "window without hyst_v");
    throws([] { Loop loop(Table::read(cases + "/model_tt_hand.txt"), 13, 27); }, "ratio", "ratio 13");
}

void test_bank_step_order() {
    // Without a bank table the period is the quadratic through the band codes:
    // the hand table has its largest step at code 0, this one at code 30 to 31.
    Table table = Table::read(cases + "/model_convex_bank.txt");
    Analog analog(table);
    auto period = [](double b) {
        return 1.0 * (b - 16) * (b - 31) / (16.0 * 31.0) - 1.1 * b * (b - 31) / (16.0 * 15.0) +
               1.5 * b * (b - 16) / (31.0 * 15.0);
    };
    auto step = [&](int b) { return 1 - analog.ring_hz(1, b + 1, 0.9, 27) / analog.ring_hz(1, b, 0.9, 27); };
    near(step(30), (period(31) - period(30)) / period(31), 1e-7, "interpolated step at the top code");
    near(step(0), (period(1) - period(0)) / period(1), 1e-7, "interpolated step at the bottom code");
    check(step(30) > step(0), "top step larger than the bottom one");
    throws([&] { bank_lsb_share(analog); }, "no bank rows", "bank LSB without bank rows");
}

// ----------------------------------------------------------------------------
// Bank table
// ----------------------------------------------------------------------------
Table with_bank(const std::string& name) {
    return Table::parse(text_of(cases + "/model_tt_hand.txt") + "\n" + text_of(cases + "/" + name), name);
}

void test_bank_table() {
    const double a = 0.0215;
    auto lsb = [&](double b) { return (1 + a * b) / (1 + a * (b + 1)); };   // f(b + 1) / f(b) of the hand ring

    // over 3% at 7 to 8 (coarse 3, vhi), under at 15 to 16
    {
        Analog analog(with_bank("bank_carry_7_over.txt"));
        BankStep worst;
        near(bank_lsb_share(analog, &worst), 1 - 0.98 * lsb(7), 1e-7, "bank LSB at the 7 to 8 carry");
        check(worst.coarse == 3 && worst.band == 7 && worst.end == 1,
              "worst step placed at coarse " + std::to_string(worst.coarse) + ", band " + std::to_string(worst.band) +
                  ", end " + std::to_string(worst.end));
        near(worst.vctrl_v, 0.9529, 1e-9, "worst step at vhi");

        // the ring sees the whole step at vhi's rail and beyond, half of it halfway, none at vlo
        auto ratio = [&](double vreg, double temp) {
            return analog.ring_hz(3, 8, vreg, temp) / analog.ring_hz(3, 7, vreg, temp);
        };
        near(ratio(0.948, 27), 0.98 * lsb(7), 2e-6, "ring step at the carry, vhi");
        near(ratio(1.0, 27), 0.98 * lsb(7), 2e-6, "ring step at the carry, above vhi");
        near(ratio(0.895, 27), 0.99 * lsb(7), 2e-6, "ring step at the carry, halfway");
        near(ratio(0.842, 27), lsb(7), 2e-6, "ring step at the carry, vlo");
        near(ratio(0.948, -40), 0.98 * lsb(7), 2e-6, "ring step at the carry, -40 C");
        near(analog.ring_hz(3, 16, 0.948, 27) / analog.ring_hz(3, 15, 0.948, 27), lsb(15) / 0.98, 2e-6,
             "ring step back at 15 to 16");
        near(analog.ring_hz(1, 8, 0.948, 27) / analog.ring_hz(1, 7, 0.948, 27), lsb(7), 2e-6,
             "no carry step at coarse 1");
        // the band table's codes keep their rows
        near(analog.ring_hz(3, 16, 0.895, 27), 6.58184e8, 1e3, "ring at a table row with the bank rows");
        check(band_row_error(analog, Table::read(cases + "/model_tt_hand.txt")) < 0.005,
              "band rows within 0.5% with the bank rows");
    }

    // the other way round: over 3% at 15 to 16 (coarse 0, vlo), under at 7 to 8
    {
        Analog analog(with_bank("bank_carry_15_over.txt"));
        BankStep worst;
        near(bank_lsb_share(analog, &worst), 1 - lsb(15) / 1.02, 1e-7, "bank LSB at the 15 to 16 carry");
        check(worst.coarse == 0 && worst.band == 15 && worst.end == 0,
              "worst step placed at coarse " + std::to_string(worst.coarse) + ", band " + std::to_string(worst.band) +
                  ", end " + std::to_string(worst.end));
        near(worst.vctrl_v, 0.8471, 1e-9, "worst step at vlo");
        near(analog.ring_hz(0, 16, 0.842, 27) / analog.ring_hz(0, 15, 0.842, 27), lsb(15) / 1.02, 2e-6,
             "ring step at the carry, vlo");
    }

    // forced steps walk to the largest step that locks on both sides at N = 12 (coarse 1, band 2)
    double peaks[2];
    for (int carry = 0; carry < 2; ++carry) {
        Loop loop(with_bank(carry ? "bank_carry_2_over.txt" : "bank_carry_7_over.txt"), 12, 27);
        start_up(loop);
        loop.run_cycles(2000);
        check(loop.coarse() == 1 && loop.band() == 2, "hand table locks at coarse 1, band 2");
        BankStep crossed;
        peaks[carry] = forced_bank_steps(loop, &crossed);
        int band = carry ? 2 : 0;
        check(crossed.coarse == 1 && crossed.band == band && loop.band() == band,
              "forced steps cross coarse " + std::to_string(crossed.coarse) + ", band " +
                  std::to_string(crossed.band) + " and end at band " + std::to_string(loop.band()));
        near(crossed.share, carry ? 1 - 0.98 * lsb(2) : 1 - lsb(0), 1e-7, "share of the crossed step");
    }
    check(peaks[1] > 1.5 * peaks[0], "phase error after the 3.98% step (" + std::to_string(peaks[1] * 1e9) +
                                         " ns) over 1.5 times that after 2.1% (" + std::to_string(peaks[0] * 1e9) +
                                         " ns)");

    // missing, short or garbled bank rows
    Table hand = Table::read(cases + "/model_tt_hand.txt");
    throws([&] { bank_lsb_share(Analog(hand)); }, "no bank rows", "bank LSB without bank rows");
    throws(
        [&] {
            Loop loop(hand, 12, 27);
            forced_bank_steps(loop);
        },
        "no bank rows", "forced bank steps without bank rows");
    throws([&] { with_bank("bank_garbled.txt"); }, "not a number: 8x", "garbled bank code");
    throws([&] { Analog analog(with_bank("bank_missing_code.txt")); }, "no row at coarse 1, band 20",
           "bank table without one code");
    throws([&] { Analog analog(with_bank("bank_one_end.txt")); }, "coarse 0 has rows at 1 vctrl levels",
           "bank table with one window end");
    std::string text = text_of(cases + "/bank_carry_7_over.txt");
    std::string cold;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) cold += (line.rfind("27 ", 0) == 0 ? "-40" + line.substr(2) : line) + "\n";
    throws([&] { Analog analog(Table::parse(text_of(cases + "/model_tt_hand.txt") + "\n" + cold, "cold")); },
           "corner temperature", "bank rows away from the corner temperature");
}

void test_hand_table() {
    Table table = Table::read(cases + "/model_tt_hand.txt");
    Analog analog(table);
    // f = K (vreg - Vt)^1.3 / vreg / (1 + 0.0215 band): the period is linear in band
    throws([&] { bank_lsb_share(analog); }, "no bank rows", "bank LSB of the hand table, which has no bank rows");
    // rows are reproduced, also through the regulator's offset at the ring's load
    check(band_row_error(analog, table) < 0.005, "band rows through the regulator within 0.5%");
    near(analog.ring_hz(3, 16, 0.895, 27), 6.58184e8, 1e3, "ring at a table row");
    near(analog.ring_hz(2, 16, 0.895, 27), analog.ring_hz(1, 16, 0.895, 27), 1e-3, "coarse 2 is coarse 1");
    // linear in temperature between rows
    double cold = analog.ring_hz(1, 0, 0.9, -40), warm = analog.ring_hz(1, 0, 0.9, 27);
    near(analog.ring_hz(1, 0, 0.9, -6.5), 0.5 * (cold + warm), 1e-3, "ring halfway in temperature");
    // unequal values in both orders: the bank step is largest at band 0 at every vreg
    double low = analog.ring_hz(3, 0, 0.85, 27), next = analog.ring_hz(3, 1, 0.85, 27);
    near((low - next) / low, 0.0215 / 1.0215, 1e-6, "bank step at band 0");
    double pole = analog.regulator(1.5e-3, 27).pole_hz;
    near(pole, 52e6, 1, "regulator pole at 1.5 mA");
    near(analog.regulator(0.95e-3, 27).pole_hz, 41e6, 1, "regulator pole between loads");
    near(analog.regulator(1.5e-3, 27).supply_gain, std::pow(10, -45.7 / 20), 1e-9, "supply rejection");
    double up, dn;
    analog.pump(6, 0.9, 27, up, dn);
    near(up, 6.923e-6, 1e-9, "pump up at sel 6");
    analog.pump(3, 0.9, 27, up, dn);
    near(dn, 1.003e-6 * 4, 1e-9, "pump down at sel 3, between rows");
    // held at the end rows: a pole extrapolated to no load would go negative
    near(analog.regulator(0, 27).pole_hz, 30e6, 1, "regulator pole held below the lightest load");
    near(analog.regulator(5e-3, 27).pole_hz, 66e6, 1, "regulator pole held above the heaviest load");
    // pump compliance: held past the rows, zero at the rails
    analog.pump(6, 1.0, 27, up, dn);
    double held_up = up;
    analog.pump(6, 0.983, 27, up, dn);
    near(held_up, up, 1e-15, "pump held past its rows");
    analog.pump(6, 1.8, 27, up, dn);
    near(up, 0, 1e-15, "no up current at vdd");
    analog.pump(6, 1.6, 27, up, dn);
    near(up, 0.5 * held_up, 1e-15, "up current halfway from compliance to vdd");
    analog.pump(6, 0.0, 27, up, dn);
    near(dn, 0, 1e-15, "no down current at ground");
    near(analog.window(27, 1.845).vhi_v, 0.5 * (0.9529 + 1.0006), 1e-9, "window between supplies");
}

// ----------------------------------------------------------------------------
// Loop with the logic
// ----------------------------------------------------------------------------
void test_start_up() {
    Table table = Table::read(cases + "/model_tt_hand.txt");
    Loop loop(table, 12, 27);
    double lock_s = start_up(loop);
    check(lock_s > 10e-6 && lock_s < 200e-6, "lock time " + std::to_string(lock_s * 1e6) + " us");
    loop.run_cycles(2000);
    check(loop.lock() && !loop.cal_fail(), "locked with cal_fail clear");
    // The pump's ripple moves the ring a few kHz within each reference cycle, so the
    // frequency is taken over whole divided periods.
    std::vector<double> edges;
    loop.on_edge([&](const Edge& edge) { edges.push_back(edge.time_s); });
    loop.run_cycles(200);
    check(edges.size() > 100, "divided edges counted");
    if (edges.size() > 100)
        near(12.0 * (edges.size() - 1) / (edges.back() - edges.front()), 600e6, 1e3, "locked at 600 MHz");
    check(std::fabs(loop.phase_error_s()) < 50e-12, "locked phase error " + std::to_string(loop.phase_error_s()));
    check(loop.read(1) == 12, "N register reads 12");
    loop.write(1, 13);
    check(loop.read(1) == 12, "N 13 refused");
    check(loop.counts().slips >= 0, "slips counted");
}

void test_hooks() {
    Table table = Table::read(cases + "/model_tt_hand.txt");
    Loop loop(table, 12, 27);
    start_up(loop);
    loop.run_cycles(2000);

    // divided edge placed on the reference edge
    loop.align_divided_edge();
    loop.run_cycles(2);
    check(std::fabs(loop.phase_error_s()) < 20e-12, "aligned edge error " + std::to_string(loop.phase_error_s()));
    loop.run_cycles(1000);
    check(loop.lock(), "lock holds with the edges aligned");

    // hi stuck high steps the band down, one step a wait
    int band = loop.band();
    loop.clear_counts();
    loop.force_hi(Force::high);
    loop.run_cycles(250);
    check(loop.band() < band, "hi stuck high steps the band down");
    check(loop.counts().bank_steps >= 1 && loop.counts().bank_steps <= 3,
          "bank steps with hi stuck: " + std::to_string(loop.counts().bank_steps));
    loop.force_hi(Force::none);

    // lo stuck high steps it back up
    band = loop.band();
    loop.force_lo(Force::high);
    loop.run_cycles(250);
    check(loop.band() > band, "lo stuck high steps the band up");
    loop.force_lo(Force::none);
    loop.run_cycles(3000);

    // a stopped reference drops lock
    check(loop.lock(), "locked before the reference stops");
    loop.stop_reference(true);
    loop.run_time(2e-6);
    check(!loop.lock(), "lock falls with the reference stopped");
    loop.stop_reference(false);
    loop.run_cycles(10);
    check(loop.counts().reference_edges > 0, "reference runs again");
}

}  // namespace

int main(int argc, char** argv) {
    cases = argc > 1 ? argv[1] : "tests/cases";
    try {
        test_filter_step();
        test_filter_preset();
        test_charge_packet();
        test_regulator();
        test_divider_count();
        test_phase_sign();
        test_tone_fit();
        test_first_order_loop();
        test_load_offset();
        test_tables();
        test_hand_table();
        test_bank_step_order();
        test_bank_table();
        test_start_up();
        test_hooks();
    } catch (const std::exception& error) {
        std::printf("FAIL unexpected error: %s\n", error.what());
        ++failures;
    }
    std::printf("test_model: %d checks, %d failures\n", checks, failures);
    return failures ? 1 : 0;
}
