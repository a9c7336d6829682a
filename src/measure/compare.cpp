// ----------------------------------------------------------------------------
// compare.cpp   model against transistor phase error traces
// ----------------------------------------------------------------------------
#include "compare.hpp"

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
        const bool header = first && words.size() == 2 && words[0] == "time_s" && words[1] == "phase_error_s";
        first = false;
        if (header) continue;
        const std::string where = name + " line " + std::to_string(number_of_line);
        if (words.size() != 2) throw std::runtime_error(where + " has " + std::to_string(words.size()) + " fields, not 2");
        const double time = number(words[0], where);
        if (!trace.time.empty() && !(time > trace.time.back())) throw std::runtime_error(where + ": time does not rise");
        trace.time.push_back(time);
        trace.error.push_back(number(words[1], where));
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
        const double pct = std::fabs(a.error[i] - b.error[j]) / std::fabs(step) * 100;
        if (pct > result.worst_pct) {
            result.worst_pct = pct;
            result.worst_time = a.time[i];
        }
    }
    result.cycles = static_cast<int>(in_a.size());
    return result;
}

}  // namespace reif
