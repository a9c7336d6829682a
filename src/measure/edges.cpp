// ----------------------------------------------------------------------------
// edges.cpp   threshold crossings and phase error
// ----------------------------------------------------------------------------
#include "edges.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace reif {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                              Edge edge, double hysteresis) {
    if (time.size() != value.size()) throw std::runtime_error("time and value differ in length");
    const double sign = edge == Edge::rising ? 1.0 : -1.0;
    std::vector<double> found;
    bool armed = sign * (value.front() - level) < 0;
    for (size_t i = 1; i < time.size(); ++i) {
        const double before = sign * (value[i - 1] - level);
        const double after = sign * (value[i] - level);
        if (!armed && after < -hysteresis) armed = true;
        if (armed && before < 0 && after >= 0) {
            const double share = before / (before - after);
            found.push_back(time[i - 1] + share * (time[i] - time[i - 1]));
            armed = false;
        }
    }
    return found;
}

std::vector<double> phase_errors(const std::vector<double>& reference, const std::vector<double>& feedback,
                                 double period) {
    if (feedback.empty()) throw std::runtime_error("no feedback edges");
    std::vector<double> errors;
    for (double edge : reference) {
        auto after = std::lower_bound(feedback.begin(), feedback.end(), edge);
        double best = INFINITY;
        if (after != feedback.end()) best = *after - edge;
        if (after != feedback.begin() && std::fabs(*(after - 1) - edge) < std::fabs(best)) best = *(after - 1) - edge;
        if (!(std::fabs(best) < period / 2))
            throw std::runtime_error("reference edge at " + std::to_string(edge * 1e9) + " ns has no feedback edge");
        errors.push_back(best);
    }
    return errors;
}

int count_between(const std::vector<double>& edges, double from, double to) {
    return static_cast<int>(std::lower_bound(edges.begin(), edges.end(), to) -
                            std::lower_bound(edges.begin(), edges.end(), from));
}

}  // namespace reif
