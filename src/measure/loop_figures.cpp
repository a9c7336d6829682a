// ----------------------------------------------------------------------------
// loop_figures.cpp   lock, spur and power of a loop transient
// ----------------------------------------------------------------------------
#include "loop_figures.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <stdexcept>

#include "edges.hpp"

namespace reif {

namespace {

struct Window {
    size_t first = 0;
    size_t last = 0;
    double period = 0;
};

std::vector<double> rising_edges(const Waves& waves, const std::string& name, double vdd) {
    return crossings(waves.time, waves.column(name), vdd / 2, Edge::rising, 0.1 * vdd);
}

// the last whole cycles whose closing edge has room for its partner
Window last_cycles(const std::vector<double>& reference, double run_end, int cycles, int windows) {
    if (reference.size() < static_cast<size_t>(cycles + 2)) throw std::runtime_error("too few reference edges");
    Window window;
    window.period = (reference.back() - reference.front()) / (reference.size() - 1);
    window.last = reference.size() - 1;
    while (window.last > 0 && reference[window.last] + window.period / 2 > run_end) --window.last;
    if (window.last < static_cast<size_t>(windows * cycles))
        throw std::runtime_error(windows == 1 ? "too few reference edges for the window"
                                              : "too few reference edges for two windows");
    window.first = window.last - cycles;
    return window;
}

LockFigures lock_over(const std::vector<double>& reference, const std::vector<double>& feedback,
                      const Window& window, int cycles) {
    LockFigures figures;
    figures.window_start = reference[window.first];
    figures.window_end = reference[window.last];

    // phase error at the detector
    const std::vector<double> window_reference(reference.begin() + window.first, reference.begin() + window.last);
    const auto errors = phase_errors(window_reference, feedback, window.period);
    double worst = 0, sum = 0;
    for (double error : errors) {
        worst = std::max(worst, std::fabs(error));
        sum += error;
    }
    figures.lock_error_ps = worst * 1e12;
    figures.mean_error_ps = sum / errors.size() * 1e12;

    // the window before, to show whether the error has settled
    const std::vector<double> previous_reference(reference.begin() + window.first - cycles,
                                                 reference.begin() + window.first);
    sum = 0;
    for (double error : phase_errors(previous_reference, feedback, window.period)) sum += error;
    figures.previous_mean_ps = sum / cycles * 1e12;
    return figures;
}

OutputFigures output_over(const Waves& waves, const std::vector<double>& output, double start, double end,
                          int ratio, double vdd, int cycles,
                          double (*spur)(const std::vector<double>&, int)) {
    OutputFigures figures;
    figures.expected_edges = cycles * ratio;
    figures.output_edges = count_between(output, start, end);
    figures.counted = figures.output_edges == figures.expected_edges;
    if (!figures.counted)
        figures.why = std::to_string(figures.output_edges) + " output edges in the last " + std::to_string(cycles) +
                      " reference cycles, not " + std::to_string(figures.expected_edges);

    // spur over the output edges of the window
    auto begin = std::lower_bound(output.begin(), output.end(), start);
    const std::vector<double> window_output(begin, begin + figures.output_edges);
    if (window_output.size() >= 2) {
        figures.output_mhz = (window_output.size() - 1) / (window_output.back() - window_output.front()) * 1e-6;
    }
    if (figures.counted) figures.spur_dbc = spur(window_output, ratio);

    figures.power_mw = mean_power(waves.time, waves.column("isupply"), vdd, start, end) * 1e3;
    return figures;
}

// beta / 2 of phase modulation, beta = 2 pi f A
double sideband_dbc(double amplitude, double edge_period) {
    const double beta = 2 * M_PI * amplitude / edge_period;
    return beta > 0 ? std::max(20 * std::log10(beta / 2), -200.0) : -200.0;
}

}  // namespace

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
    return sideband_dbc(amplitude, slope);
}

double spur_dbc_quadratic(const std::vector<double>& edges, int edges_per_cycle) {
    constexpr int terms = 5;
    const size_t count = edges.size();
    if (edges_per_cycle < 3) throw std::runtime_error("a tone fit needs three edges a cycle");
    if (count < static_cast<size_t>(2 * edges_per_cycle)) throw std::runtime_error("too few edges for a spur");

    // Index centred and scaled to [-1, 1], times taken from the first edge, to
    // keep the normal equations well conditioned.
    const double centre = 0.5 * (count - 1);
    std::array<std::array<double, terms + 1>, terms> normal{};
    for (size_t k = 0; k < count; ++k) {
        const double u = (k - centre) / centre;
        const double angle = 2 * M_PI * double(k) / edges_per_cycle;
        const std::array<double, terms> basis{1.0, u, u * u, std::cos(angle), std::sin(angle)};
        const double t = edges[k] - edges.front();
        for (int i = 0; i < terms; ++i) {
            for (int j = 0; j < terms; ++j) normal[i][j] += basis[i] * basis[j];
            normal[i][terms] += basis[i] * t;
        }
    }

    // Gaussian elimination, partial pivoting
    for (int column = 0; column < terms; ++column) {
        int pivot = column;
        for (int row = column + 1; row < terms; ++row)
            if (std::fabs(normal[row][column]) > std::fabs(normal[pivot][column])) pivot = row;
        if (!(std::fabs(normal[pivot][column]) > 1e-9 * count)) throw std::runtime_error("spur fit is singular");
        std::swap(normal[pivot], normal[column]);
        for (int row = 0; row < terms; ++row) {
            if (row == column) continue;
            const double share = normal[row][column] / normal[column][column];
            for (int j = column; j <= terms; ++j) normal[row][j] -= share * normal[column][j];
        }
    }
    std::array<double, terms> fit{};
    for (int i = 0; i < terms; ++i) fit[i] = normal[i][terms] / normal[i][i];

    // period per edge at the centre of the window
    const double period = fit[1] / centre;
    if (!(period > 0)) throw std::runtime_error("edge times do not advance");
    return sideband_dbc(std::hypot(fit[3], fit[4]), period);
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
    const auto reference = rising_edges(waves, "ref", vdd);
    const auto feedback = rising_edges(waves, "fb", vdd);
    const auto output = rising_edges(waves, "out", vdd);
    const Window window = last_cycles(reference, waves.time.back(), cycles, 2);

    LoopFigures figures;
    static_cast<LockFigures&>(figures) = lock_over(reference, feedback, window, cycles);
    static_cast<OutputFigures&>(figures) = output_over(waves, output, figures.window_start, figures.window_end, ratio,
                                                       vdd, cycles, spur_dbc);
    return figures;
}

LockFigures lock_figures(const Waves& waves, double vdd, int cycles) {
    if (cycles < 2 || !(vdd > 0)) throw std::runtime_error("bad lock arguments");
    const auto reference = rising_edges(waves, "ref", vdd);
    const auto feedback = rising_edges(waves, "fb", vdd);
    return lock_over(reference, feedback, last_cycles(reference, waves.time.back(), cycles, 2), cycles);
}

OutputFigures spur_figures(const Waves& waves, int ratio, double vdd, int cycles) {
    if (ratio < 3 || cycles < 2 || !(vdd > 0)) throw std::runtime_error("bad spur arguments");
    const auto reference = rising_edges(waves, "ref", vdd);
    const auto output = rising_edges(waves, "out", vdd);
    const Window window = last_cycles(reference, waves.time.back(), cycles, 1);
    return output_over(waves, output, reference[window.first], reference[window.last], ratio, vdd, cycles,
                       spur_dbc_quadratic);
}

}  // namespace reif
