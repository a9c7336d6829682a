// ----------------------------------------------------------------------------
// compare.cpp   model against transistor traces
// ----------------------------------------------------------------------------
#include "compare.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace reif {

namespace {

double number(const std::string& word, const std::string& where) {
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != word.size() || !std::isfinite(value)) throw std::runtime_error(where + ": '" + word + "' is not a number");
    return value;
}

// points of a trace in (from, to]
std::vector<size_t> span(const Trace& trace, double from, double to) {
    std::vector<size_t> inside;
    for (size_t i = 0; i < trace.time.size(); ++i)
        if (trace.time[i] > from && trace.time[i] <= to) inside.push_back(i);
    return inside;
}

void check_cover(const Trace& trace, const std::vector<size_t>& inside, double from, double to, double period,
                 const char* which) {
    if (inside.empty()) throw std::runtime_error(std::string("trace ") + which + " has no cycle after the step");
    double last = from;
    for (size_t i : inside) {
        if (trace.time[i] - last > 1.5 * period)
            throw std::runtime_error(std::string("trace ") + which + " misses a cycle before " +
                                     std::to_string(trace.time[i] * 1e6) + " us");
        last = trace.time[i];
    }
    if (to - last > 1.5 * period)
        throw std::runtime_error(std::string("trace ") + which + " ends at " + std::to_string(last * 1e6) +
                                 " us, before " + std::to_string(to * 1e6) + " us");
}

}  // namespace

Trace read_trace(std::istream& input, const std::string& name) {
    Trace trace;
    std::string line;
    int number_of_line = 0;
    bool first = true;
    while (std::getline(input, line)) {
        ++number_of_line;
        std::istringstream row(line);
        std::vector<std::string> words;
        for (std::string word; row >> word;) words.push_back(word);
        if (words.empty() || words[0][0] == '#') continue;
        const bool header = first && words.size() == 2 && words[0] == "time_s" && std::isalpha(words[1][0]);
        first = false;
        if (header) continue;
        const std::string where = name + " line " + std::to_string(number_of_line);
        if (words.size() != 2) throw std::runtime_error(where + " has " + std::to_string(words.size()) + " fields, not 2");
        const double time = number(words[0], where);
        if (!trace.time.empty() && !(time > trace.time.back())) throw std::runtime_error(where + ": time does not rise");
        trace.time.push_back(time);
        trace.value.push_back(number(words[1], where));
    }
    if (trace.time.size() < 2) throw std::runtime_error(name + " holds fewer than two cycles");
    return trace;
}

Trace read_trace_file(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw std::runtime_error("cannot open " + path);
    return read_trace(input, path);
}

Comparison compare_traces(const Trace& a, const Trace& b, double step, double step_at, double until, double period) {
    if (!(std::fabs(step) > 0) || !(period > 0) || !(until > step_at + period))
        throw std::runtime_error("bad comparison arguments");
    const auto in_a = span(a, step_at, until);
    const auto in_b = span(b, step_at, until);
    check_cover(a, in_a, step_at, until, period, "a");
    check_cover(b, in_b, step_at, until, period, "b");
    if (in_a.size() != in_b.size())
        throw std::runtime_error("traces hold " + std::to_string(in_a.size()) + " and " + std::to_string(in_b.size()) +
                                 " cycles after the step");

    Comparison result;
    for (size_t k = 0; k < in_a.size(); ++k) {
        const size_t i = in_a[k], j = in_b[k];
        if (std::fabs(a.time[i] - b.time[j]) > period / 4)
            throw std::runtime_error("cycles at " + std::to_string(a.time[i] * 1e6) + " and " +
                                     std::to_string(b.time[j] * 1e6) + " us do not pair");
        const double pct = std::fabs(a.value[i] - b.value[j]) / std::fabs(step) * 100;
        if (pct > result.worst_pct) {
            result.worst_pct = pct;
            result.worst_time = a.time[i];
        }
    }
    result.cycles = static_cast<int>(in_a.size());
    return result;
}

Trace sample_before(const std::vector<double>& time, const std::vector<double>& value,
                    const std::vector<double>& edges, double before, double origin) {
    if (time.size() != value.size() || time.size() < 2) throw std::runtime_error("samples need two points or more");
    Trace trace;
    for (double edge : edges) {
        const double when = edge - before;
        if (when < time.front() || when > time.back()) continue;
        auto after = std::lower_bound(time.begin(), time.end(), when);
        size_t high = std::max<size_t>(1, after - time.begin());
        const size_t low = high - 1;
        const double share = (when - time[low]) / (time[high] - time[low]);
        trace.time.push_back(when - origin);
        trace.value.push_back(value[low] + share * (value[high] - value[low]));
    }
    if (trace.time.size() < 2) throw std::runtime_error("fewer than two edges inside the samples");
    return trace;
}

PullIn compare_pullin(const Trace& a, const Trace& b, double until, double period, double release_level) {
    if (!(period > 0) || !(until > period)) throw std::runtime_error("bad pull-in arguments");
    const auto in_a = span(a, -period, until);
    const auto in_b = span(b, -period, until);
    auto opening = [&](const Trace& trace, const std::vector<size_t>& inside, const char* which) {
        if (inside.empty() || trace.time[inside.front()] > 0)
            throw std::runtime_error(std::string("trace ") + which + " has no point in the cycle before the release");
        check_cover(trace, inside, trace.time[inside.front()], until, period, which);
    };
    opening(a, in_a, "a");
    opening(b, in_b, "b");
    if (in_a.size() != in_b.size())
        throw std::runtime_error("traces hold " + std::to_string(in_a.size()) + " and " + std::to_string(in_b.size()) +
                                 " cycles in the pull-in");

    PullIn result;
    result.step = release_level - a.value[in_a.back()];
    if (!(std::fabs(result.step) > 0)) throw std::runtime_error("no frequency step between the release and lock");
    for (size_t k = 0; k < in_a.size(); ++k) {
        const size_t i = in_a[k], j = in_b[k];
        if (std::fabs(a.time[i] - b.time[j]) > period / 4)
            throw std::runtime_error("points at " + std::to_string(a.time[i] * 1e6) + " and " +
                                     std::to_string(b.time[j] * 1e6) + " us do not pair");
        const double pct = std::fabs(a.value[i] - b.value[j]) / std::fabs(result.step) * 100;
        if (pct > result.worst_pct) {
            result.worst_pct = pct;
            result.worst_time = a.time[i];
        }
    }
    result.cycles = static_cast<int>(in_a.size());
    return result;
}

}  // namespace reif
