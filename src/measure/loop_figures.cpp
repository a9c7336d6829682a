// ----------------------------------------------------------------------------
// loop_figures.cpp   lock, spur and power of a loop transient
// ----------------------------------------------------------------------------
#include "loop_figures.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <stdexcept>

#include "edges.hpp"

namespace reif {

double spur_dbc(const std::vector<double>& edges, int edges_per_cycle) {
    const size_t count = edges.size();
    if (edges_per_cycle < 2 || count < static_cast<size_t>(2 * edges_per_cycle))
        throw std::runtime_error("too few edges for a spur");

    // straight-line fit t = a + b k
    double sum_k = 0, sum_t = 0, sum_kk = 0, sum_kt = 0;
    for (size_t k = 0; k < count; ++k) {
        sum_k += k;
        sum_t += edges[k];
        sum_kk += double(k) * k;
        sum_kt += k * edges[k];
    }
    const double slope = (count * sum_kt - sum_k * sum_t) / (count * sum_kk - sum_k * sum_k);
    const double offset = (sum_t - slope * sum_k) / count;

    // residual at the cycle rate
    std::complex<double> tone = 0;
    for (size_t k = 0; k < count; ++k) {
        const double residual = edges[k] - (offset + slope * k);
        tone += residual * std::polar(1.0, -2 * M_PI * double(k) / edges_per_cycle);
    }
    const double amplitude = 2 * std::abs(tone) / count;

    // PM sideband: beta / 2 with beta = 2 pi f A
    const double beta = 2 * M_PI * amplitude / slope;
    return beta > 0 ? std::max(20 * std::log10(beta / 2), -200.0) : -200.0;
}

double mean_power(const std::vector<double>& time, const std::vector<double>& current, double volts, double from,
                  double to) {
    if (!(to > from)) throw std::runtime_error("empty power window");
    if (from < time.front() || to > time.back()) throw std::runtime_error("power window outside the run");
    auto at = [&](double t) {
        auto upper = std::upper_bound(time.begin(), time.end(), t);
        if (upper == time.end()) return current.back();
        size_t i = upper - time.begin();
        if (i == 0) return current.front();
        const double share = (t - time[i - 1]) / (time[i] - time[i - 1]);
        return current[i - 1] + share * (current[i] - current[i - 1]);
    };
    double charge = 0, last_time = from, last_current = at(from);
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from || time[i] >= to) continue;
        charge += 0.5 * (last_current + current[i]) * (time[i] - last_time);
        last_time = time[i];
        last_current = current[i];
    }
    charge += 0.5 * (last_current + at(to)) * (to - last_time);
    return volts * charge / (to - from);
}

LoopFigures loop_figures(const Waves& waves, int ratio, double vdd, int cycles) {
    if (ratio < 1 || cycles < 2 || !(vdd > 0)) throw std::runtime_error("bad loop arguments");
    const double level = vdd / 2, hysteresis = 0.1 * vdd;
    const auto reference = crossings(waves.time, waves.column("ref"), level, Edge::rising, hysteresis);
    const auto feedback = crossings(waves.time, waves.column("fb"), level, Edge::rising, hysteresis);
    const auto output = crossings(waves.time, waves.column("out"), level, Edge::rising, hysteresis);
    if (reference.size() < static_cast<size_t>(cycles + 2)) throw std::runtime_error("too few reference edges");

    // window: the last whole cycles whose closing edge has room for its partner
    const double period = (reference.back() - reference.front()) / (reference.size() - 1);
    size_t last = reference.size() - 1;
    while (last > 0 && reference[last] + period / 2 > waves.time.back()) --last;
    if (last < static_cast<size_t>(2 * cycles)) throw std::runtime_error("too few reference edges for two windows");
    const size_t first = last - cycles;

    LoopFigures figures;
    figures.window_start = reference[first];
    figures.window_end = reference[last];
    figures.expected_edges = cycles * ratio;
    figures.output_edges = count_between(output, figures.window_start, figures.window_end);
    figures.counted = figures.output_edges == figures.expected_edges;
    if (!figures.counted)
        figures.why = std::to_string(figures.output_edges) + " output edges in the last " + std::to_string(cycles) +
                      " reference cycles, not " + std::to_string(figures.expected_edges);

    // phase error at the detector
    const std::vector<double> window_reference(reference.begin() + first, reference.begin() + last);
    const auto errors = phase_errors(window_reference, feedback, period);
    double worst = 0, sum = 0;
    for (double error : errors) {
        worst = std::max(worst, std::fabs(error));
        sum += error;
    }
    figures.lock_error_ps = worst * 1e12;
    figures.mean_error_ps = sum / errors.size() * 1e12;

    // the window before, to show whether the error has settled
    const std::vector<double> previous_reference(reference.begin() + first - cycles, reference.begin() + first);
    sum = 0;
    for (double error : phase_errors(previous_reference, feedback, period)) sum += error;
    figures.previous_mean_ps = sum / cycles * 1e12;

    // spur over the output edges of the window
    auto begin = std::lower_bound(output.begin(), output.end(), figures.window_start);
    const std::vector<double> window_output(begin, begin + figures.output_edges);
    if (window_output.size() >= 2) {
        figures.output_mhz = (window_output.size() - 1) / (window_output.back() - window_output.front()) * 1e-6;
    }
    if (figures.counted) figures.spur_dbc = spur_dbc(window_output, ratio);

    figures.power_mw =
        mean_power(waves.time, waves.column("isupply"), vdd, figures.window_start, figures.window_end) * 1e3;
    return figures;
}

}  // namespace reif
